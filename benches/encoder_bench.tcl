set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches icarus.tcl]
set parts {reset ramp random bubbles}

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
    set params [file join $root tests cases encoder model_params.txt]
    if {![file readable $params]} {
        fail "cannot read $params"
    }
    set sources [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/encoder_bench.sv} {file join $root $source}]
    if {[catch {icarus_run $dir encoder_bench $sources [list MODEL_PARAMS="$params"]} text]} {
        fail $text
    }
    set log [file join $dir encoder_bench.log]
} else {
    fail "usage: tclsh benches/encoder_bench.tcl ?--log SIMULATION_LOG?"
}

if {[catch {read_log $text} result]} {
    fail "$result, see $log"
}
lassign $result checks failures
puts "encoder_bench: $checks codes checked"
puts "failures = $failures"
