set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches icarus.tcl]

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
    set sources [lmap source {rtl/encoder.sv benches/reset_test.sv} {file join $root $source}]
    if {[catch {icarus_run $dir reset_test $sources {}} text]} {
        fail $text
    }
    set log [file join $dir reset_test.log]
} else {
    fail "usage: tclsh benches/reset_test.tcl ?--log SIMULATION_LOG?"
}

if {[catch {read_log $text} result]} {
    fail "$result, see $log"
}
lassign $result edges held unknown
puts "reset_test: $edges clkd edges read, $held of them in reset"
puts "unknown_outputs = $unknown"
