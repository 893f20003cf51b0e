set root [file normalize [file join [file dirname [info script]] ..]]
source [file join [file dirname [info script]] case_runner.tcl]
set cases_dir [file join $root tests cases rules]
set work [file join $root build tests rules]
set script [file join $root layout rules.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Layer numbers of the kit's layer map (sg13g2.map), drawing datatypes.
set layers {
    Activ 1/0 nSD 7/0 nSDblock 7/21 pSD 14/0 NWell 31/0 PWellblock 46/21 DigiSub 60/0 IND 27/0
    Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal2 134/0
}

# GDSII WRITER: one cell "top" of boundaries, database unit 1 nm.
proc record {type {data ""}} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc write_gds {path boxes} {
    set zeros [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    # UNITS: 1e-3 user units per database unit, 1e-9 m per database unit, as GDSII reals.
    set units [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]
    set out [record 0x0002 [binary format S 600]][record 0x0102 $zeros][record 0x0206 [gds_string lib]]
    append out [record 0x0305 $units][record 0x0502 $zeros][record 0x0606 [gds_string top]]
    foreach box $boxes {
        lassign $box layer datatype x1 y1 x2 y2
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {round($v * 1000)}}] x1 y1 x2 y2
        append out [record 0x0800] [record 0x0D02 [binary format S $layer]] [record 0x0E02 [binary format S $datatype]]
        append out [record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] [record 0x1100]
    }
    append out [record 0x0700] [record 0x0400]
    set handle [open $path wb]
    puts -nonewline $handle $out
    close $handle
}

# ONE CASE
# Case lines: box LAYER X1 Y1 X2 Y2 (um), only tie|space, cell NAME,
# gds missing|garbled|cut, netlist TEXT, expect NAME = VALUE +- TOL,
# expect-absent NAME, expect-text TEXT and expect-fail.
proc run_case {case} {
    global layers work script python
    set name [file rootname [file tail $case]]
    set gds [file join $work $name.gds]
    file delete -force $gds
    set boxes {}
    set options {}
    set expectations {}
    set gds_kind drawn
    set must_fail 0
    set handle [open $case r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set word [lindex $line 0]
        switch -- $word {
            box {
                lassign $line - layer x1 y1 x2 y2
                if {[dict exists $layers $layer]} {
                    set layer [dict get $layers $layer]
                }
                if {![regexp {^(\d+)/(\d+)$} $layer -> number datatype]} {
                    return "unknown layer in: $line"
                }
                lappend boxes [list $number $datatype $x1 $y1 $x2 $y2]
            }
            only { lappend options --only [lindex $line 1] }
            cell { lappend options --cell [lindex $line 1] }
            gds { set gds_kind [lindex $line 1] }
            netlist {
                set netlist [file join $work $name.spice]
                set handle [open $netlist w]
                puts $handle [string trim [string range $line 7 end]]
                close $handle
                lappend options --netlist $netlist
            }
            expect {
                if {![regexp {^expect\s+(\S+)\s*=\s*(\S+)\s*\+-\s*(\S+)$} $line -> figure value tolerance]} {
                    return "malformed: $line"
                }
                lappend expectations [list value $figure $value $tolerance]
            }
            expect-absent { lappend expectations [list absent [lindex $line 1]] }
            expect-text { lappend expectations [list text [string trim [string range $line 11 end]]] }
            expect-fail { set must_fail 1 }
            default { return "unknown line: $line" }
        }
    }
    switch -- $gds_kind {
        drawn { write_gds $gds $boxes }
        missing {}
        garbled {
            expr {srand(7)}
            set handle [open $gds wb]
            puts -nonewline $handle [binary format c* [lmap i [lrepeat 4096 0] {expr {int(rand() * 256) - 128}}]]
            close $handle
        }
        cut {
            write_gds $gds $boxes
            set size [file size $gds]
            set handle [open $gds rb]
            set data [read $handle [expr {$size / 2}]]
            close $handle
            set handle [open $gds wb]
            puts -nonewline $handle $data
            close $handle
        }
        default { return "unknown gds kind $gds_kind" }
    }
    set status 0
    if {[catch {exec $python $script $gds {*}$options 2>@1} output options_out]} {
        set code [lindex [dict get $options_out -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            return "rules.py did not run: $output"
        }
        set status [lindex [dict get $options_out -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open [file join $work $name.log] w]
    puts $handle $output
    close $handle
    set reason [status_reason $must_fail $status $output]
    if {$reason ne ""} {
        return $reason
    }
    return [figures_reason $expectations $output]
}

# MAIN
file mkdir $work
run_cases $cases_dir txt $argv
