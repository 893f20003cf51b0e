set root [file normalize [file join [file dirname [info script]] ..]]
set parts {reset ramp random bubbles}
set time_limit 600

proc fail {message} {
    puts "encoder_bench: $message"
    exit 1
}

# LOG READING
# Returns {checks failures} from the bench's own lines, or raises an error that says
# what is wrong with the log. Every part must have checked something and the summary
# must agree with the parts.
proc read_log {text} {
    global parts
    foreach line [split $text \n] {
        if {[regexp {^(FATAL|ERROR|VVP error)} $line]} {
            error "the simulator stopped: [string trim $line]"
        }
    }

    set summaries [regexp -all -inline -line {^encoder_bench: summary.*$} $text]
    if {[llength $summaries] == 0} {
        error "the bench ended without its summary"
    }
    if {[llength $summaries] > 1} {
        error "the log holds [llength $summaries] summary lines"
    }
    set summary [lindex $summaries 0]
    if {![regexp {^encoder_bench: summary checks = (\d+) failures = (\d+)$} $summary -> checks failures]} {
        error "unreadable summary ($summary)"
    }
    scan $checks %d checks
    scan $failures %d failures

    set part_checks 0
    set part_failures 0
    foreach line [regexp -all -inline -line {^encoder_bench: part .*$} $text] {
        if {![regexp {^encoder_bench: part (\S+) checks = (\d+) failures = (\d+)$} $line -> part count missed]
                || [lsearch -exact $parts $part] < 0} {
            error "unreadable part line ($line)"
        }
        if {[info exists seen($part)]} {
            error "part $part is reported twice"
        }
        set seen($part) 1
        scan $count %d count
        scan $missed %d missed
        if {$count == 0} {
            error "part $part checked no code"
        }
        incr part_checks $count
        incr part_failures $missed
    }
    foreach part $parts {
        if {![info exists seen($part)]} {
            error "part $part is missing from the log"
        }
    }
    if {$part_checks != $checks || $part_failures != $failures} {
        error "the summary ($checks checks, $failures failures) disagrees with its parts ($part_checks, $part_failures)"
    }
    return [list $checks $failures]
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
        set dir [file join $root build encoder_bench]
    }
    file mkdir $dir
    set program [file join $dir encoder_bench.vvp]
    set log [file join $dir simulation.log]
    file delete -force $program $log

    # COMPILE
    set params [file join $root tests cases encoder model_params.txt]
    set sources {}
    foreach source {model/citmora_quantizer.sv rtl/encoder.sv benches/encoder_bench.sv} {
        lappend sources [file join $root $source]
    }
    foreach source [list {*}$sources $params] {
        if {![file readable $source]} {
            fail "cannot read $source"
        }
    }
    set compile_log [file join $dir compile.log]
    if {[catch {exec iverilog -g2012 -s encoder_bench -o $program -DMODEL_PARAMS="$params" {*}$sources >& $compile_log} message]} {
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
    fail "usage: tclsh benches/encoder_bench.tcl ?--log SIMULATION_LOG?"
}

if {[catch {read_log $text} result]} {
    fail "$result, see $log"
}
lassign $result checks failures
puts "encoder_bench: $checks codes checked"
puts "failures = $failures"
