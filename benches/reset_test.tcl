set root [file normalize [file join [file dirname [info script]] ..]]
set time_limit 600

proc fail {message} {
    puts "reset_test: $message"
    exit 1
}

# LOG READING
# Returns {edges held unknown_outputs}, or raises an error that says what is wrong with
# the log. A run that saw no clkd edge, or none with reset held, has checked nothing.
proc read_log {text} {
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|ERROR|VVP error)} $line]} {
            error "the simulator stopped: [string trim $line]"
        }
    }
    set summaries [regexp -all -inline -line {^reset_test: summary.*$} $text]
    if {[llength $summaries] == 0} {
        error "the test ended without its summary"
    }
    if {[llength $summaries] > 1} {
        error "the log holds [llength $summaries] summary lines"
    }
    set summary [lindex $summaries 0]
    if {![regexp {^reset_test: summary edges = (\d+) held = (\d+) unknown_outputs = (\d+)$} $summary -> edges held unknown]} {
        error "unreadable summary ($summary)"
    }
    scan $edges %d edges
    scan $held %d held
    scan $unknown %d unknown
    if {$edges == 0} {
        error "the test saw no clkd edge"
    }
    if {$held == 0} {
        error "reset was held through no clkd edge"
    }
    if {$held > $edges} {
        error "the summary counts $held edges in reset out of $edges"
    }
    return [list $edges $held $unknown]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A log given with --log is read alone, without a simulation.
if {[llength $argv] == 2 && [lindex $argv 0] eq "--log"} {
    set log [lindex $argv 1]
    if {[catch {read_file $log} text]} {
        fail "cannot read $log"
    }
} elseif {[llength $argv] == 0} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build reset_test]
    }
    file mkdir $dir
    set program [file join $dir reset_test.vvp]
    set log [file join $dir simulation.log]
    file delete -force $program $log

    # COMPILE
    set sources {}
    foreach source {rtl/encoder.sv benches/reset_test.sv} {
        lappend sources [file join $root $source]
    }
    foreach source $sources {
        if {![file readable $source]} {
            fail "cannot read $source"
        }
    }
    set compile_log [file join $dir compile.log]
    if {[catch {exec iverilog -g2012 -s reset_test -o $program {*}$sources >& $compile_log} message]} {
        set first [lindex [regexp -inline -line {^\S.*$} [read_file $compile_log]] 0]
        fail "compilation failed ([string trim [expr {$first ne "" ? $first : $message}]]), see $compile_log"
    }

    # SIMULATE
    if {[catch {exec timeout $time_limit vvp -n $program >& $log} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "the simulation ran past $time_limit s, see $log"
        }
        set said [lindex [regexp -inline -line {^(FATAL|ERROR).*$} [read_file $log]] 0]
        if {$said eq ""} {
            set said [lindex [split [string trim $message] \n] end]
        }
        fail "the simulation failed ([string trim $said]), see $log"
    }
    set text [read_file $log]
} else {
    fail "usage: tclsh benches/reset_test.tcl ?--log SIMULATION_LOG?"
}

if {[catch {read_log $text} result]} {
    fail "$result, see $log"
}
lassign $result edges held unknown
puts "reset_test: $edges clkd edges read, $held of them in reset"
puts "unknown_outputs = $unknown"
