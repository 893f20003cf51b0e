# Icarus runs for the benches: raise an error that says what went wrong.

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Compiles sources (paths) with top module top into dir, runs the program there with
# a time limit, and returns the simulation's output. defines is a list of NAME=VALUE.
proc icarus_run {dir top sources {defines {}} {time_limit 600}} {
    file mkdir $dir
    set program [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    set compile_log [file join $dir $top.compile.log]
    file delete -force $program $log
    # Icarus crashes on a missing source rather than naming it.
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read $source"
        }
    }

    # COMPILE
    set options [lmap define $defines {string cat -D $define}]
    if {[catch {exec iverilog -g2012 -s $top -o $program {*}$options {*}$sources >& $compile_log} message]} {
        set first [lindex [regexp -inline -line {^\S.*$} [read_file $compile_log]] 0]
        error "compilation failed ([string trim [expr {$first ne "" ? $first : $message}]]), see $compile_log"
    }

    # SIMULATE
    set here [pwd]
    cd $dir
    set status [catch {exec timeout $time_limit vvp -n $program >& $log} message details]
    cd $here
    if {$status} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "the simulation ran past $time_limit s, see $log"
        }
        set said [lindex [regexp -inline -line {^(FATAL|ERROR).*$} [read_file $log]] 0]
        if {$said eq ""} {
            set said [lindex [split [string trim $message] \n] end]
        }
        error "the simulation failed ([string trim $said]), see $log"
    }
    return [read_file $log]
}
