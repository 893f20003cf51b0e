set root [file normalize [file join [file dirname [info script]] ..]]
set cases_dir [file join $root tests cases logic]

# ONE CASE
# The driver reads the log alone (--log). A figure case must exit 0 and print exactly
# that one figure line. A failing case must exit non-zero with one line that holds the
# given words and no figure.
proc run_case {name driver outcome text} {
    global root cases_dir
    set log [file join $cases_dir $name]
    if {![file readable $log]} {
        return "cannot read $log"
    }
    set script [file join $root benches $driver.tcl]
    set status 0
    if {[catch {exec [info nameofexecutable] $script --log $log 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "the driver did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [regexp -all -inline -line {^[A-Za-z_][\w.]* = \S+$} $output]

    if {$outcome eq "figure"} {
        if {$status != 0} {
            return "exit status $status: [lindex [split $output \n] end]"
        }
        if {$figures ne [list $text]} {
            return "printed [llength $figures] figure lines ([join $figures {; }]), expected '$text'"
        }
        return ""
    }
    if {$status == 0} {
        return "exit status 0, expected a failure"
    }
    if {[llength $figures]} {
        return "a failed run printed [join $figures {; }]"
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 1} {
        return "the reason takes [llength $lines] lines"
    }
    if {[string first $text $output] < 0} {
        return "the reason ([string trim $output]) does not say '$text'"
    }
    return ""
}

# CASES
set handle [open [file join $cases_dir cases.txt] r]
set table [split [read $handle] \n]
close $handle

set passed 0
set failed 0
foreach line $table {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(encoder_bench|reset_test)\s+(figure|fails)\s+(.*\S)\s*$} $line -> name driver outcome text]} {
        puts "FAIL cases.txt: unreadable line ($line)"
        incr failed
        continue
    }
    set problem [run_case $name $driver $outcome $text]
    if {$problem eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $problem"
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed || $passed == 0} {
    exit 1
}
