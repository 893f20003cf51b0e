# Shared by the test scripts whose cases are files of expectations.

# The reason a run's exit status is wrong, or "".
proc status_reason {must_fail status output} {
    if {$must_fail && $status == 0} {
        return "exit status 0, expected a failure"
    }
    if {!$must_fail && $status != 0} {
        return "exit status $status: [lindex [split $output \n] end]"
    }
    return {}
}

# The first expectation that the output breaks, or "". Each is {value NAME VALUE TOL},
# {absent NAME} or {text TEXT}.
proc figures_reason {expectations output} {
    foreach expectation $expectations {
        lassign $expectation kind figure value tolerance
        set printed [regexp -all -inline -line "^[regsub -all {\W} $figure {\\&}] = (\\S+)\$" $output]
        switch -- $kind {
            value {
                if {[llength $printed] != 2} {
                    return "$figure printed [expr {[llength $printed] / 2}] times, expected once"
                }
                set got [lindex $printed 1]
                if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                    return "$figure = $got, expected $value +- $tolerance"
                }
            }
            absent {
                if {[llength $printed]} {
                    return "$figure = [lindex $printed 1] printed, expected none"
                }
            }
            text {
                if {[string first $figure $output] < 0} {
                    return "no line contains \"$figure\""
                }
            }
        }
    }
    return {}
}

# Runs run_case on each named case, or on every case file, prints a line each and the
# count, and exits non-zero on a failure or when no case ran.
proc run_cases {cases_dir extension names} {
    if {[llength $names]} {
        set cases [lmap name $names {file join $cases_dir $name.$extension}]
    } else {
        set cases [lsort [glob -nocomplain -directory $cases_dir *.$extension]]
    }
    set passed 0
    set failed 0
    foreach case $cases {
        set name [file rootname [file tail $case]]
        if {![file exists $case]} {
            set reason "no case $case"
        } else {
            set reason [run_case $case]
        }
        if {$reason eq ""} {
            incr passed
            puts "PASS $name"
        } else {
            incr failed
            puts "FAIL $name: $reason"
        }
        flush stdout
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}
