# `tclsh flow/run_flow.tcl --parse DIR` reads the reports of a finished flow alone.

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_timeout_s 1200
set session_timeout_s 600
# Corner name and the kit's Liberty file, as in flow/config.mk.
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
# No real slack in a 12.5 ns design comes near this; the timer's "no path" does.
set largest_slack_ns 1000.0

proc fail {reason} {
    puts "run_flow: $reason"
    exit 1
}

# REPORTS
# Every report ends in a line written only once its session has finished, so a
# crash or a cut file never reads as a short, clean report.
proc report_lines {dir name} {
    set path [file join $dir $name]
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set handle [open $path r]
    set lines [lmap line [split [read $handle] \n] {string trim $line}]
    close $handle
    return [lsearch -all -inline -not -exact $lines ""]
}

proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# CORNER.rpt: "corner NAME", OpenSTA's "worst slack max X" (setup, recovery) and
# "worst slack min X" (hold, removal) in either order, "end of report".
proc corner_slack {dir corner} {
    global largest_slack_ns
    set lines [report_lines $dir $corner.rpt]
    if {[lindex $lines 0] ne "corner $corner"} {
        fail "$corner.rpt does not begin with 'corner $corner'"
    }
    if {[lindex $lines end] ne "end of report"} {
        fail "$corner.rpt is cut short: no 'end of report'"
    }
    set slack [dict create]
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value] || ![is_number $value]} {
            fail "$corner.rpt: unparsed line '$line'"
        }
        if {[dict exists $slack $kind]} {
            fail "$corner.rpt: two '$kind' slacks"
        }
        if {abs($value) >= $largest_slack_ns} {
            fail "$corner.rpt: $kind slack $value ns, no constrained path"
        }
        dict set slack $kind $value
    }
    foreach kind {max min} {
        if {![dict exists $slack $kind]} {
            fail "$corner.rpt: no '$kind' slack"
        }
    }
    return [expr {min([dict get $slack max], [dict get $slack min])}]
}

# drc.rpt: the checker's markers, each "violation type: T" followed by its
# "srcs:", "bbox = ..." and perhaps "comment:" lines, then "end of report: N markers" with the
# database's own count, which must agree.
proc route_violations {dir} {
    set lines [report_lines $dir drc.rpt]
    if {![regexp {^end of report: ([0-9]+) markers$} [lindex $lines end] -> stated]} {
        fail "drc.rpt is cut short: no 'end of report: N markers'"
    }
    set markers 0
    foreach line [lrange $lines 0 end-1] {
        if {[string match "violation type: ?*" $line]} {
            incr markers
        } elseif {$markers == 0 || ![regexp {^(srcs:|bbox = |comment:)} $line]} {
            fail "drc.rpt: unparsed line '$line'"
        }
    }
    if {$markers != $stated} {
        fail "drc.rpt lists $markers markers, the database $stated"
    }
    return $markers
}

proc print_figures {dir} {
    set violations [route_violations $dir]
    set slow [corner_slack $dir slow]
    set fast [corner_slack $dir fast]
    puts "route_violations = $violations"
    puts [format "slack_slow_ns = %.4f" $slow]
    puts [format "slack_fast_ns = %.4f" $fast]
}

# RUNNING
# Runs a command under a time limit with its output in a log; fails on a non-zero exit.
proc run_logged {what limit log args} {
    if {[catch {exec timeout -k 30 $limit {*}$args >& $log} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "$what did not start: $message"
        }
        set status [lindex $code 2]
        if {$status == 124} {
            fail "$what timed out after $limit s, see $log"
        }
        set last [lindex [lsearch -all -inline -regexp [split [read_text $log] \n] {\S}] end]
        fail "$what failed (exit $status), see $log: $last"
    }
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One corner's timing: the flow's final database and parasitics, the committed
# SDC with its derates, a propagated clock.
set timing_session {
read_liberty {@LIB@}
read_db {@RESULTS@/6_final.odb}
read_sdc {@SDC@}
set_propagated_clock [all_clocks]
read_spef {@RESULTS@/6_final.spef}
set report {@REPORT@}
set handle [open $report w]
puts $handle "corner @CORNER@"
close $handle
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} > {@PATHS@}
set handle [open $report a]
puts $handle "end of report"
close $handle
}

# The detailed router's checker on the final database, fill cells included.
set drc_session {
read_db {@RESULTS@/6_final.odb}
drt::check_drc -output_file {@REPORT@}
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
set handle [open {@REPORT@} a]
puts $handle "end of report: [$category getMarkerCount] markers"
close $handle
}

proc run_flow {} {
    global root corners flow_timeout_s session_timeout_s timing_session drc_session env
    foreach tool {make timeout yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "no $tool on PATH"
        }
    }
    set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file isfile [file join $flow_home Makefile]]} {
        fail "no ORFS Makefile in $flow_home"
    }
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set lib_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    dict for {corner lib} $corners {
        if {![file isfile [file join $lib_dir $lib]]} {
            fail "no Liberty file $lib_dir/$lib"
        }
    }

    set work [expr {[info exists env(SIGNOFF_DIR)] ? [file join $env(SIGNOFF_DIR) flow] : [file join $root build flow]}]
    set work [file normalize $work]
    file delete -force $work
    file mkdir $work
    set figures [file join $work figures]
    file mkdir $figures

    # One job: an enclosing make's job server is not passed on.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain env($name)
    }
    set start [clock milliseconds]
    run_logged "the flow" $flow_timeout_s [file join $work flow.log] \
        make -C $flow_home -j1 DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1
    set results [file join $work results ihp-sg13g2 encoder base]
    foreach name {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $name]]} {
            fail "the flow left no $name in $results"
        }
    }

    set script [file join $figures drc.tcl]
    write_text $script [string map [list @RESULTS@ $results @REPORT@ [file join $figures drc.rpt]] $drc_session]
    run_logged "the final DRC check" $session_timeout_s [file join $figures drc.log] \
        openroad -exit -no_init -no_splash -threads 1 $script
    dict for {corner lib} $corners {
        set script [file join $figures $corner.tcl]
        write_text $script [string map [list @LIB@ [file join $lib_dir $lib] @RESULTS@ $results \
            @SDC@ [file join $root flow constraints.sdc] @CORNER@ $corner \
            @REPORT@ [file join $figures $corner.rpt] @PATHS@ [file join $figures ${corner}_paths.rpt]] \
            $timing_session]
        run_logged "timing at $corner" $session_timeout_s [file join $figures $corner.log] \
            openroad -exit -no_init -no_splash -threads 1 $script
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    puts "run_flow: flow and measurement took $seconds s; reports in $figures"
    print_figures $figures
}

# MAIN
if {[lindex $argv 0] eq "--parse"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh flow/run_flow.tcl \[--parse DIR\]"
    }
    print_figures [lindex $argv 1]
} elseif {[llength $argv] == 0} {
    run_flow
} else {
    fail "usage: tclsh flow/run_flow.tcl \[--parse DIR\]"
}
