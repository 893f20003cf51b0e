set root [file normalize [file join [file dirname [info script]] ..]]
set cases_dir [file join $root tests cases]
set work_root [file join $root build tests]
set misses_file [file join $root tests known_misses.txt]
set selftest 0
set only {}
set case_timeout 600

proc usage {} {
    puts stderr "usage: tclsh tests/run_tests.tcl ?--selftest? ?--cases DIR? ?--work DIR? ?--misses FILE? ?CASE ...?"
    exit 2
}

# OPTIONS
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    switch -- $arg {
        --selftest { set selftest 1 }
        --cases - --work - --misses {
            incr i
            if {$i >= [llength $argv]} { usage }
            set value [file normalize [lindex $argv $i]]
            switch -- $arg {
                --cases { set cases_dir $value }
                --work { set work_root $value }
                --misses { set misses_file $value }
            }
        }
        default {
            if {[string match -* $arg]} { usage }
            lappend only $arg
        }
    }
}

# EXPECTATIONS
# Returns a list of {kind name value tolerance}, or raises an error naming the bad line.
proc read_expectations {deck} {
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    set expectations {}
    foreach line $lines {
        if {![regexp {^\*\s*(expect(?:-absent|-text)?)\s+(.*?)\s*$} $line -> kind body]} {
            continue
        }
        switch -- $kind {
            expect {
                if {![regexp {^(\S+)\s*=\s*(\S+?)(?:\s*\+-\s*(\S+))?$} $body -> name value tolerance]
                        || ![string is double -strict $value]
                        || ($tolerance ne "" && ![string is double -strict $tolerance])} {
                    error "malformed expectation: $line"
                }
                if {$tolerance eq ""} {
                    set tolerance [expr {1e-6*max(1.0, abs($value))}]
                }
                lappend expectations [list expect $name $value $tolerance]
            }
            expect-absent {
                if {[llength $body] != 1} {
                    error "malformed expectation: $line"
                }
                lappend expectations [list absent $body {} {}]
            }
            expect-text {
                lappend expectations [list text {} $body {}]
            }
        }
    }
    return $expectations
}

# Every printed "name = value" line for one figure, value as printed.
proc figure_values {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc is_number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # Tcl reads NaN and Inf as doubles, ngspice prints them for a failed division.
    return [expr {$text == $text && abs($text) < 1e300}]
}

# Returns {} when every expectation holds, else the first reason it does not.
proc check_expectations {expectations log} {
    foreach expectation $expectations {
        lassign $expectation kind name value tolerance
        switch -- $kind {
            expect {
                set printed [figure_values $log $name]
                if {[llength $printed] == 0} {
                    return "$name not printed, expected $value"
                }
                foreach got $printed {
                    if {![is_number $got]} {
                        return "$name printed as \"$got\", expected $value"
                    }
                    if {abs($got - $value) > $tolerance} {
                        return "$name = $got, expected $value +- $tolerance"
                    }
                }
            }
            absent {
                set printed [figure_values $log $name]
                if {[llength $printed]} {
                    return "$name = [lindex $printed 0] printed, expected no figure"
                }
            }
            text {
                if {[string first $value $log] < 0} {
                    return "no line contains \"$value\""
                }
            }
        }
    }
    return {}
}

# NGSPICE ERRORS
# These mean the deck itself did not run, whatever the expectations say.
set fatal_patterns {
    {Error on line}
    {Could not find include file}
    {Simulation interrupted due to error}
    {Circuit not parsed}
    {simulation(s) aborted}
    {Timestep too small}
    {couldn't be loaded}
    {fatal error}
}

proc run_case {deck work} {
    global fatal_patterns case_timeout
    set name [file rootname [file tail $deck]]

    if {[catch {read_expectations $deck} expectations]} {
        return [list FAIL $expectations]
    }
    set positive 0
    foreach expectation $expectations {
        if {[lindex $expectation 0] ne "absent"} { incr positive }
    }
    if {$positive == 0} {
        return [list FAIL "no expect or expect-text line, so the deck cannot be checked"]
    }

    file delete -force $work
    file mkdir $work
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    if {[string first PDK_ROOT $text] >= 0} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            return [list FAIL "the deck needs the kit and PDK_ROOT is not set"]
        }
        set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file readable $spiceinit]} {
            return [list FAIL "no kit .spiceinit at $spiceinit"]
        }
        file copy $spiceinit [file join $work .spiceinit]
    }

    set log_file [file join $work run.log]
    set command [list ngspice -b $deck]
    set timed [expr {[auto_execok timeout] ne ""}]
    if {$timed} {
        set command [list timeout $case_timeout {*}$command]
    }
    set here [pwd]
    cd $work
    set status 0
    if {[catch {exec {*}$command >& $log_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            cd $here
            return [list FAIL "ngspice did not start: $message"]
        }
    }
    cd $here

    set handle [open $log_file r]
    set log [read $handle]
    close $handle
    if {$timed && $status == 124} {
        return [list FAIL "ngspice timed out after $case_timeout s"]
    }
    if {$status != 0} {
        return [list FAIL "ngspice exited with status $status, see [file join $work run.log]"]
    }
    foreach pattern $fatal_patterns {
        if {[string first $pattern $log] >= 0} {
            return [list FAIL "ngspice reported \"$pattern\", see [file join $work run.log]"]
        }
    }

    set reason [check_expectations $expectations $log]
    if {$reason ne ""} {
        return [list FAIL $reason]
    }
    return [list PASS {}]
}

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set handle [open $path r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

# SELF-CHECK
# Runs this runner on three decks of its own: a right expectation must pass, and a
# wrong one and a deck that cannot run must fail, with a non-zero exit status.
proc run_selftest {} {
    global root work_root
    set base [file join $work_root selftest]
    file delete -force $base
    file mkdir [file join $base cases]

    # One divider, 0.5 mA, judged against a right and a wrong expectation.
    set divider {v1 a 0 1
r1 a 0 2k
.control
set num_threads=1
op
let current = -i(v1)*1e3
echo "current_ma = $&current"
.endc
.end
}
    set decks [list \
        selftest_right "runner self-check, right expectation\n* expect current_ma = 0.5\n$divider" \
        selftest_wrong "runner self-check, wrong expectation\n* expect current_ma = 1 +- 0.01\n$divider" \
        selftest_broken {runner self-check, deck that cannot run
* expect-absent current_ma
* expect-text current_ma
.include no_such_file.inc
v1 a 0 1
r1 a 0 2k
.control
op
.endc
.end
}]
    foreach {name text} $decks {
        set handle [open [file join $base cases $name.sp] w]
        puts -nonewline $handle $text
        close $handle
    }
    set misses [file join $base known_misses.txt]
    close [open $misses w]

    set command [list [info nameofexecutable] [file join $root tests run_tests.tcl] \
        --cases [file join $base cases] --work [file join $base work] --misses $misses]
    set log_file [file join $base run.log]
    set status 0
    if {[catch {exec {*}$command >& $log_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            puts "selftest: FAIL, the runner did not start: $message"
            return 1
        }
        set status [lindex $code 2]
    }
    set handle [open $log_file r]
    set output [read $handle]
    close $handle

    set problems {}
    set lines [split [string trim $output] \n]
    if {$status == 0} {
        lappend problems "exit status 0 with a wrong expectation"
    }
    if {[lsearch -glob $lines "PASS selftest_right*"] < 0} {
        lappend problems "the right expectation did not pass"
    }
    if {[lsearch -glob $lines "FAIL selftest_wrong*"] < 0} {
        lappend problems "the wrong expectation did not fail"
    }
    if {[lsearch -glob $lines "FAIL selftest_broken*"] < 0} {
        lappend problems "the deck that cannot run did not fail"
    }
    if {[lindex $lines end] ne "1 passed, 2 failed"} {
        lappend problems "closing line \"[lindex $lines end]\""
    }
    if {[llength $problems]} {
        puts $output
        puts "selftest: FAIL, [join $problems {; }]"
        return 1
    }
    puts "selftest: PASS, a wrong expectation and a broken deck fail with exit status $status"
    return 0
}

# MAIN
# The kit's .spiceinit loads its models from $PDK_ROOT/$PDK, so a PDK left over
# from another kit must not reach ngspice.
set ::env(PDK) ihp-sg13g2

if {$selftest} {
    exit [run_selftest]
}

if {[auto_execok ngspice] eq ""} {
    puts "FAIL ngspice is not on the PATH"
    puts "0 passed, 1 failed"
    exit 1
}

set decks [lsort [glob -nocomplain -directory $cases_dir *.sp]]
if {[llength $only]} {
    set chosen {}
    foreach name $only {
        set deck [file join $cases_dir $name.sp]
        if {![file exists $deck]} {
            puts stderr "run_tests: no case $name in $cases_dir"
            exit 2
        }
        lappend chosen $deck
    }
    set decks $chosen
}
set misses [read_misses $misses_file]

set passed 0
set failed 0
set known 0
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    lassign [run_case $deck [file join $work_root $name]] result reason
    if {$result eq "PASS"} {
        incr passed
        if {[dict exists $misses $name]} {
            puts "PASS $name, still listed as a known miss"
        } else {
            puts "PASS $name"
        }
    } else {
        incr failed
        if {[dict exists $misses $name]} {
            incr known
            puts "FAIL $name: $reason (known miss: [dict get $misses $name])"
        } else {
            puts "FAIL $name: $reason"
        }
    }
    flush stdout
}

if {$known} {
    puts "$known of the failures are known misses"
}
puts "$passed passed, $failed failed"
if {[llength $decks] == 0 || $failed > $known} {
    exit 1
}
exit 0
