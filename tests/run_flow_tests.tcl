set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] case_runner.tcl]
set cases_dir [file join $root tests cases flow]
set work [file join $root build tests flow]
set script [file join $root flow run_flow.tcl]
set figure_names {route_violations slack_slow_ns slack_fast_ns}

# ONE CASE
# Case lines: NAME.rpt TEXT (a line of that report), empty NAME.rpt, run flow
# (the flow mode, with its work in the case's folder), env NAME VALUE,
# expect NAME = VALUE +- TOL, expect-text TEXT and expect-fail.
proc run_case {case} {
    global work script figure_names
    set name [file rootname [file tail $case]]
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set reports [dict create]
    set mode parse
    set environment [dict create]
    set expectations {}
    set must_fail 0
    set handle [open $case r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set word [lindex [split $line] 0]
        set rest [string trim [string range $line [string length $word] end]]
        if {[string match *.rpt $word]} {
            dict lappend reports $word $rest
            continue
        }
        switch -- $word {
            empty { dict set reports $rest {} }
            run {
                if {$rest ne "flow"} {
                    return "malformed: $line"
                }
                set mode flow
            }
            env { dict set environment [lindex $rest 0] [lindex $rest 1] }
            expect {
                if {![regexp {^expect\s+(\S+)\s*=\s*(\S+)\s*\+-\s*(\S+)$} $line -> figure value tolerance]} {
                    return "malformed: $line"
                }
                lappend expectations [list value $figure $value $tolerance]
            }
            expect-text { lappend expectations [list text $rest] }
            expect-fail { set must_fail 1 }
            default { return "unknown line: $line" }
        }
    }
    if {[llength $expectations] == 0} {
        return "no expect or expect-text, so the case cannot be checked"
    }
    dict for {report report_lines} $reports {
        set handle [open [file join $folder $report] w]
        foreach report_line $report_lines {
            puts $handle $report_line
        }
        close $handle
    }

    if {$mode eq "parse"} {
        set command [list [info nameofexecutable] $script --parse $folder]
    } else {
        set command [list [info nameofexecutable] $script]
        dict set environment SIGNOFF_DIR $folder
    }
    set saved [dict create]
    dict for {variable value} $environment {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
        }
        set ::env($variable) $value
    }
    set status 0
    set ran [catch {exec {*}$command 2>@1} output details]
    dict for {variable value} $environment {
        unset -nocomplain ::env($variable)
        if {[dict exists $saved $variable]} {
            set ::env($variable) [dict get $saved $variable]
        }
    }
    if {$ran} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "run_flow.tcl did not run: $output"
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
    if {$must_fail} {
        foreach figure $figure_names {
            if {[regexp -line "^$figure = " $output]} {
                return "$figure printed by a run that failed"
            }
        }
        if {[llength [split [string trim $output] \n]] != 1} {
            return "a failure printed more than one line"
        }
    }
    return [figures_reason $expectations $output]
}

# MAIN
file mkdir $work
run_cases $cases_dir txt $argv
