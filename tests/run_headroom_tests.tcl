set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] case_runner.tcl]
set cases_dir [file join $root tests cases headroom]
set work [file join $root build tests headroom]
set script [file join $root benches headroom.tcl]

# ONE CASE
# The case is the netlist handed to the bench as $SIGNOFF_NETLIST. Its comment lines
# may hold: devices (list the drawn cell's devices and stop), netlist none,
# expect-line TEXT (a whole line), expect-text TEXT and expect-fail.
proc run_case {case} {
    global root work script
    set name [file rootname [file tail $case]]
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set netlist $case
    set options {}
    set expectations {}
    set must_fail 0
    set handle [open $case r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {![regexp {^\*\s*(\S+)\s*(.*?)\s*$} $line -> word rest]} {
            continue
        }
        switch -- $word {
            devices { lappend options --devices }
            netlist {
                if {$rest ne "none"} {
                    return "malformed: $line"
                }
                set netlist [file join $folder none.spice]
            }
            expect-line { lappend expectations [list line $rest] }
            expect-text { lappend expectations [list text $rest] }
            expect-fail { set must_fail 1 }
        }
    }
    if {[llength $expectations] == 0} {
        return "no expect-line or expect-text, so the case cannot be checked"
    }

    # The bench finds the project's includes through ngspice's sourcepath, as under signoff.
    close [open [file join $folder header.spice] w]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_DIR) $folder

    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$options 2>@1} output details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "the bench did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open [file join $folder output.txt] w]
    puts $handle $output
    close $handle

    set reason [status_reason $must_fail $status $output]
    if {$reason ne ""} {
        return $reason
    }
    if {$must_fail && [regexp -line {^margin_mv\s*=} $output]} {
        return "margin_mv printed by a run that failed"
    }
    set printed [split $output \n]
    foreach expectation $expectations {
        lassign $expectation kind text
        switch -- $kind {
            line {
                if {[lsearch -exact $printed $text] < 0} {
                    return "no line \"$text\""
                }
            }
            text {
                if {[string first $text $output] < 0} {
                    return "no line contains \"$text\""
                }
            }
        }
    }
    return {}
}

# MAIN
set ::env(PDK) ihp-sg13g2
file mkdir $work
run_cases $cases_dir spice $argv
