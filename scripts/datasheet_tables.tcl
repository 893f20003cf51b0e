set root [file normalize [file join [file dirname [info script]] ..]]
set thresholds {m12 m4 p4 p12}
set corner_order {tt ss_hot ss_cold ff_cold}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set usage "usage: tclsh scripts/datasheet_tables.tcl RUN --commit ID --cmfb RERUN ?--date YYYY-MM-DD? ?--out DIR?\
| --selftest"

proc fail {message} {
    puts stderr "datasheet_tables: [lindex [split $message \n] 0]"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc is_number {text} {
    global number
    return [regexp "^$number\$" $text]
}

# Deck lines with their '+' continuations joined.
proc deck_lines {deck} {
    set lines {}
    foreach line [split $deck \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Last value of a '.param NAME=VALUE' or 'let NAME = VALUE' line, as ngspice takes it.
proc deck_value {deck kind name} {
    global number
    set found {}
    foreach line [deck_lines $deck] {
        if {$kind eq "param" && [regexp "^\\.param\\s+$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            set found $value
        }
        if {$kind eq "let" && [regexp "^let\\s+$name\\s*=\\s*($number)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "the deck sets no $name"
    }
    return $found
}

# Conversion n samples its input when phi1 falls, at (n + 1)*tper - 3.6 ns. A deck
# that moves this edge is refused rather than misread.
proc check_timing {deck} {
    if {[string first "pulse(\{vdd\} 0 \{tper-3.6n-tshift\}" $deck] < 0} {
        error "phi1 does not fall at tper-3.6n-tshift in this deck"
    }
    if {[deck_value $deck param tshift] != 0} {
        error "the deck moves phi1 by tshift"
    }
}

# Time in seconds of a SPICE expression in tper, such as {12*tper-3.6n+1n}.
proc spice_time {text tper} {
    set text [string trim $text "{}"]
    set text [string map [list tper "($tper)"] $text]
    regsub -all {([0-9.])f\M} $text {\1e-15} text
    regsub -all {([0-9.])p\M} $text {\1e-12} text
    regsub -all {([0-9.])n\M} $text {\1e-9} text
    regsub -all {([0-9.])u\M} $text {\1e-6} text
    if {![regexp {^[-+*/(). 0-9eE]+$} $text]} {
        error "cannot read the time '$text'"
    }
    return [expr "double($text)"]
}

# Value of the deck's 'vlevel level 0 pwl(...)' source at time t.
proc pwl_level {deck t tper} {
    set points {}
    foreach line [deck_lines $deck] {
        if {[regexp {^vlevel\s+level\s+0\s+pwl\((.*)\)\s*$} $line -> body]} {
            set points $body
        }
    }
    if {[llength $points] < 2 || [llength $points] % 2} {
        error "the deck has no input source 'vlevel level 0 pwl(...)'"
    }
    set previous {}
    foreach {time value} $points {
        set time [spice_time $time $tper]
        if {![is_number $value]} {
            error "the input source has the level '$value'"
        }
        if {$previous ne "" && $time < [lindex $previous 0]} {
            error "the input source goes back in time at $time s"
        }
        if {$t <= $time} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous time0 value0
            if {$time == $time0} {
                return $value
            }
            return [expr {$value0 + ($value - $value0)*($t - $time0)/($time - $time0)}]
        }
        set previous [list $time $value]
    }
    return [lindex $previous 1]
}

# TABLE ROWS

# Rows {conversion level code} of the ramp. read_codes.inc reads the code of
# conversion n at (n + 2)*tper, after the encoder's register, so codes[n]
# belongs to the level held through period n.
proc ramp_rows {deck log} {
    global number
    check_timing $deck
    if {[string first "let tm = (n + 2)*tper" $deck] < 0} {
        error "the deck does not read code n at (n + 2)*tper"
    }
    if {![regexp "blevel level 0 v = ($number) \\+ ($number)\\*min\\(floor\\(time/\\{tper\\} \\+ 1e-3\\),\
            \\{2\\*nup\\} - floor\\(time/\\{tper\\} \\+ 1e-3\\)\\)" $deck -> start step]} {
        error "the deck has no ramp source of the form 'START + STEP*min(n, 2*nup - n)'"
    }
    set turn [deck_value $deck param nup]
    set count [deck_value $deck let nconv]

    set lines [regexp -all -inline -line {^"?codes [^\n]*$} $log]
    if {[llength $lines] != 1} {
        error "the log has [llength $lines] code lines, not one"
    }
    set codes [string trim [string range [string trimleft [lindex $lines 0] \"] 5 end] "\" \t\r"]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "the code line holds '$code'"
        }
    }
    if {[llength $codes] != $count} {
        error "the code line holds [llength $codes] codes, the deck converts $count"
    }

    set rows {}
    set n 0
    foreach code $codes {
        lappend rows [list $n [format %g [expr {$start + $step*min($n, 2*$turn - $n)}]] $code]
        incr n
    }
    return $rows
}

# Dict threshold name -> value from one search log.
proc threshold_values {log} {
    global thresholds number
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^thr_(\w+)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {$name ni $thresholds || ![is_number $value]} {
                error "garbled threshold line '$line'"
            }
            if {[dict exists $values $name]} {
                error "thr_$name is printed twice"
            }
            dict set values $name $value
        }
    }
    foreach name $thresholds {
        if {![dict exists $values $name]} {
            error "no thr_$name line"
        }
    }
    set order [lmap name $thresholds {dict get $values $name}]
    if {[lsort -real $order] ne $order} {
        error "thresholds out of order: $order"
    }
    return $values
}

# Rows {corner sample m12 m4 p4 p12}, nominal runs first.
proc threshold_rows {folder} {
    global thresholds
    set nominal {}
    set samples {}
    foreach path [glob -nocomplain -directory $folder -type d *] {
        set name [file tail $path]
        if {[catch {threshold_values [read_text [file join $path run.log]]} values]} {
            error "thresholds/$name: $values"
        }
        set row [lmap which $thresholds {dict get $values $which}]
        if {[regexp {^(\w+)_sample_([0-9]+)$} $name -> corner sample]} {
            lappend samples [list $corner $sample {*}$row]
        } else {
            lappend nominal [list $name nominal {*}$row]
        }
    }
    if {![llength $samples]} {
        error "no mismatch samples under $folder"
    }
    set nominal [corner_sort $nominal]
    set samples [corner_sort [lsort -integer -index 1 $samples]]
    return [concat $nominal $samples]
}

# Sample sigma of each threshold and corner must equal the run's own values.csv,
# which proves each column is the threshold it is named for.
proc check_sigmas {rows values} {
    global thresholds
    set checked 0
    foreach line [split $values \n] {
        if {![regexp {^mismatch_(\w+),"(\w+), sigma of ([0-9]+) samples",([^,]+),} $line -> which corner count sigma]} {
            continue
        }
        set column [expr {[lsearch $thresholds $which] + 2}]
        set list {}
        foreach row $rows {
            if {[lindex $row 0] eq $corner && [lindex $row 1] ne "nominal"} {
                lappend list [lindex $row $column]
            }
        }
        if {[llength $list] != $count} {
            error "values.csv has $count samples of thr_$which at $corner, the logs [llength $list]"
        }
        set mean [expr {[tcl::mathop::+ {*}$list]/double($count)}]
        set sum 0.0
        foreach value $list {
            set sum [expr {$sum + ($value - $mean)**2}]
        }
        set own [expr {sqrt($sum/($count - 1))}]
        if {abs($own - $sigma) > 1e-6*max(1.0, abs($sigma))} {
            error "sigma of thr_$which at $corner is $own from the logs, $sigma in values.csv"
        }
        incr checked
    }
    if {!$checked} {
        error "values.csv has no mismatch rows"
    }
}

# Rows {conversion sampled_ua hold_end_ua error_ua} of one hold log. The level is
# read 0.1 ns before phi1 falls and again 0.25 ns before the period ends, where
# hold_error.inc stops judging.
proc hold_rows {deck log} {
    global number
    check_timing $deck
    if {![regexp {set held = \(([ 0-9]+)\)} $deck -> held]} {
        error "the deck sets no list of held conversions"
    }
    set tper [expr {1.0/[deck_value $deck param fs]}]
    if {![regexp -line {^error_ua = } $log]} {
        error "no error_ua line, so the bench did not finish its reading"
    }
    set errors [dict create]
    foreach line [split $log \n] {
        if {[string match "hold: conversion *" $line]} {
            if {![regexp "^hold: conversion (\[0-9\]+) error ($number) uA\\s*\$" $line -> n value]} {
                error "garbled line '$line'"
            }
            dict set errors $n $value
        }
    }
    if {[lsort -integer [dict keys $errors]] ne [lsort -integer $held]} {
        error "the log judges conversions [dict keys $errors], the deck [string trim $held]"
    }
    set rows {}
    foreach n $held {
        set sampled [pwl_level $deck [expr {($n + 1)*$tper - 3.7e-9}] $tper]
        set hold_end [pwl_level $deck [expr {($n + 1)*$tper - 0.25e-9}] $tper]
        lappend rows [list $n [format %g $sampled] [format %g $hold_end] [dict get $errors $n]]
    }
    return $rows
}

# Rows {direction step_ua residue_ua}, each step up and down.
proc residue_rows {log} {
    set rows {}
    foreach line [split $log \n] {
        if {[regexp {^residue_(up|down)_([0-9]+)\s*=\s*(\S*)\s*$} $line -> direction step value]} {
            if {![is_number $value]} {
                error "garbled line '$line'"
            }
            lappend rows [list $direction $step $value]
        }
    }
    if {![llength $rows]} {
        error "no residue lines"
    }
    foreach step [lsort -unique [lmap row $rows {lindex $row 1}]] {
        set directions [lsort [lmap row [lsearch -all -inline -index 1 $rows $step] {lindex $row 0}]]
        if {$directions ne {down up}} {
            error "the $step uA step is there as '$directions', not once up and once down"
        }
    }
    return [lsort -integer -index 1 [lsort -index 0 -decreasing $rows]]
}

proc phase_margin {log} {
    global number
    set margins {}
    foreach line [split $log \n] {
        if {[regexp "^pm_deg = ($number)\\s*\$" $line -> margin]} {
            lappend margins $margin
        }
    }
    if {[llength $margins] != 1} {
        error "[llength $margins] pm_deg lines, not one"
    }
    return [lindex $margins 0]
}

# Rows {frequency magnitude phase} of a wrdata of gain_mag and gain_phase.
proc loop_rows {text} {
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![is_number [lindex $fields 0]] || ![is_number [lindex $fields 1]]
                || ![is_number [lindex $fields 3]] || [lindex $fields 0] != [lindex $fields 2]} {
            error "garbled wrdata line '$line'"
        }
        if {[lindex $fields 1] <= 0} {
            error "loop gain magnitude [lindex $fields 1] at [lindex $fields 0] Hz"
        }
        lappend rows [list [lindex $fields 0] [lindex $fields 1] [lindex $fields 3]]
    }
    if {[llength $rows] < 2} {
        error "the wrdata holds [llength $rows] points"
    }
    return $rows
}

# Phase margin where the magnitude first falls through 1, interpolated linearly in
# frequency as ngspice's meas does, so it can be held against the printed pm_deg.
proc curve_margin {rows} {
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low - m0 p0
        lassign $high - m1 p1
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {($m0 - 1.0)/($m0 - $m1)}]
            return [expr {180.0 + $p0 + ($p1 - $p0)*$fraction}]
        }
    }
    error "the loop gain never falls through unity"
}

proc corner_sort {rows} {
    return [lsort -command {apply {{a b} {
        global corner_order
        set i [lsearch $corner_order [lindex $a 0]]
        set j [lsearch $corner_order [lindex $b 0]]
        if {$i < 0} { set i [llength $corner_order] }
        if {$j < 0} { set j [llength $corner_order] }
        return [expr {$i - $j}]
    }}} $rows]
}

proc corners_in {folder} {
    set corners [lmap path [glob -nocomplain -directory $folder -type d *] {file tail $path}]
    if {![llength $corners]} {
        error "no corner folders under $folder"
    }
    return [lmap row [corner_sort [lmap corner $corners {list $corner}]] {lindex $row 0}]
}

proc table {first columns rows} {
    set text "$first\n[join $columns { }]\n"
    foreach row $rows {
        append text [join $row { }] \n
    }
    return $text
}

# TABLES

proc make_tables {run commit date rerun out} {
    set spec [file join $run spec]
    set report [read_text [file join $run report.json]]
    if {![regexp {"name": "citmora"} $report] || ![regexp {"verdict": "\w+"} $report]} {
        error "$run holds no finished run of the configuration citmora"
    }
    set source "CI run of $commit ($date)"
    set made "made by scripts/datasheet_tables.tcl"
    set tables [dict create]

    # RAMP
    set folder [file join $spec ramp tt]
    if {[catch {ramp_rows [read_text [file join $folder run.sp]] [read_text [file join $folder run.log]]} rows]} {
        error "ramp/tt: $rows"
    }
    dict set tables ramp.txt [table "$source, ramp at tt: registered code of each conversion against its input\
level, $made" {conversion level_ua code} $rows]

    # THRESHOLDS
    set rows [threshold_rows [file join $spec thresholds]]
    check_sigmas $rows [read_text [file join $spec values.csv]]
    set nominal {}
    set sampled {}
    foreach row $rows {
        lassign $row corner sample
        if {$sample eq "nominal"} {
            lappend nominal $corner
        } elseif {$corner ni $sampled} {
            lappend sampled $corner
        }
    }
    dict set tables threshold_samples.txt [table "$source, threshold search: the four thresholds of the nominal run\
at [join $nominal { and }] and of each mismatch sample at [join $sampled { and }], $made" \
        {corner sample thr_m12_ua thr_m4_ua thr_p4_ua thr_p12_ua} $rows]

    # HOLD
    set rows {}
    foreach corner [corners_in [file join $spec hold]] {
        set folder [file join $spec hold $corner]
        if {[catch {hold_rows [read_text [file join $folder run.sp]] [read_text [file join $folder run.log]]} found]} {
            error "hold/$corner: $found"
        }
        foreach row $found {
            lappend rows [list $corner {*}$row]
        }
    }
    dict set tables hold_error.txt [table "$source, hold bench: held-current error referred to the input against the\
level sampled and the level at the end of the hold, $made" {corner conversion sampled_ua hold_end_ua error_ua} $rows]

    # STEP RESIDUE
    set rows {}
    foreach corner [corners_in [file join $spec step_residue]] {
        if {[catch {residue_rows [read_text [file join $spec step_residue $corner run.log]]} found]} {
            error "step_residue/$corner: $found"
        }
        foreach row $found {
            lappend rows [list $corner {*}$row]
        }
    }
    dict set tables step_residue.txt [table "$source, step_residue bench: residue of the first conversion after each\
step in the copy, referred to the input, $made" {corner direction step_ua residue_ua} $rows]

    # CMFB LOOP
    set states [glob -nocomplain -directory [file join $rerun spec cmfb] -type d *_hold_0]
    if {[llength $states] != 1} {
        error "$rerun/spec/cmfb must hold exactly one corner's hold_0 folder"
    }
    regexp {^(.*)_hold_0$} [file tail [lindex $states 0]] -> corner
    set curves [dict create]
    set margins {}
    foreach hold {0 1} {
        set name ${corner}_hold_$hold
        set mine [file join $rerun spec cmfb $name]
        set theirs [file join $spec cmfb $name]
        set deck [read_text [file join $mine run_curve.sp]]
        set added [regexp -all -inline -line {^wrdata .*$} $deck]
        if {$added ne [list "wrdata loop_gain.txt gain_mag gain_phase"]} {
            error "cmfb/$name: run_curve.sp must add exactly 'wrdata loop_gain.txt gain_mag gain_phase'"
        }
        regsub -line {^wrdata .*\n} $deck {} deck
        if {$deck ne [read_text [file join $theirs run.sp]]} {
            error "cmfb/$name: run_curve.sp is not the run's run.sp with a wrdata line"
        }
        if {[catch {
            set margin [phase_margin [read_text [file join $mine run_curve.log]]]
            set printed [phase_margin [read_text [file join $theirs run.log]]]
            set rows [loop_rows [read_text [file join $mine loop_gain.txt]]]
            set own [curve_margin $rows]
        } message]} {
            error "cmfb/$name: $message"
        }
        if {$margin != $printed} {
            error "cmfb/$name: the rerun prints pm_deg = $margin, the run $printed"
        }
        if {abs($own - $margin) > 0.05} {
            error "cmfb/$name: the curve gives a margin of [format %.3f $own] deg, the log $margin"
        }
        dict set curves $hold $rows
        lappend margins $margin
    }
    if {[lmap row [dict get $curves 0] {lindex $row 0}] ne [lmap row [dict get $curves 1] {lindex $row 0}]} {
        error "cmfb: track and hold curves are on different frequencies"
    }
    set rows {}
    foreach track [dict get $curves 0] hold [dict get $curves 1] {
        lassign $track frequency track_mag track_phase
        lassign $hold - hold_mag hold_phase
        lappend rows [list [format %.6g $frequency] [format %.3f [expr {20*log10($track_mag)}]] \
            [format %.2f $track_phase] [format %.3f [expr {20*log10($hold_mag)}]] [format %.2f $hold_phase]]
    }
    lassign $margins track_margin hold_margin
    dict set tables cmfb_loop.txt [table "Hand rerun at $corner of signoff's cmfb deck from the $source, with a wrdata\
of the loop gain: phase margin $track_margin deg in track (hold=0) and $hold_margin deg in hold (hold=1), as the run\
prints, $made" {frequency_hz track_db track_deg hold_db hold_deg} $rows]

    # Nothing is written before every table has been read.
    dict for {name text} $tables {
        write_text [file join $out $name] $text
    }
    return [lmap name [dict keys $tables] {file join $out $name}]
}

# SELF TEST

# A small run of known answers, in the layout of a signoff run folder.
proc fake_run {run rerun} {
    write_text [file join $run report.json] "{\n \"version\": \"1.6c\",\n \"name\": \"citmora\",\n \"verdict\": \"OPEN\"\n}\n"
    set clocks [join {
        ".param fs=80e6" ".param tper={1/fs}" ".param tshift=0"
        "vphi1 phi1_s 0 pulse({vdd} 0 {tper-3.6n-tshift} 100p 100p {3.4n} {tper})" ""
    } \n]

    # ramp of 7 conversions from -2 uA, turning at the fourth
    set deck "* ramp\n.param nup=3\n$clocks"
    append deck "blevel level 0 v = -2 + 0.5*min(floor(time/\{tper\} + 1e-3), \{2*nup\} - floor(time/\{tper\} + 1e-3))\n"
    append deck ".control\nlet nconv = 7\nlet tm = (n + 2)*tper + 0.75n\n.endc\n.end\n"
    write_text [file join $run spec ramp tt run.sp] $deck
    write_text [file join $run spec ramp tt run.log] "c2 = 5.9e-08\n\"codes 0 0 1 3 2 1 0\"\norder_errors = 0\n"

    # thresholds, printed out of order
    foreach {name m12 m4 p4 p12} {
        tt -12.0 -4.0 4.0 12.0
        tt_sample_1 -12.5 -4.25 3.5 11.5
        tt_sample_2 -11.5 -3.75 4.5 12.5
        ss_cold_sample_1 -12.0 -4.5 3.0 12.0
        ss_cold_sample_2 -11.0 -4.0 4.0 13.0
    } {
        write_text [file join $run spec thresholds $name run.log] \
            "threshold search: 14 trials\nthr_p12 = $p12\nthr_m4 = $m4\nthr_m12 = $m12\nthr_p4 = $p4\n"
    }
    set values "row,where,value,unit,netlist\n"
    foreach {which tt ss_cold} {m12 1.0 1.0 m4 0.5 0.5 p4 1.0 1.0 p12 1.0 1.0} {
        append values "mismatch_$which,\"tt, sigma of 2 samples\",[expr {$tt/sqrt(2)}],uA,schematic\n"
        append values "mismatch_$which,\"ss_cold, sigma of 2 samples\",[expr {$ss_cold/sqrt(2)}],uA,schematic\n"
    }
    write_text [file join $run spec values.csv] $values

    # hold: conversion 2 moves to 8 uA, and 4 uA arrives during the hold of conversion 3
    set deck "* hold\n$clocks"
    append deck "vlevel level 0 pwl(0 -16 \{2*tper-1p\} -16 \{2*tper\} 8\n+ \{4*tper-3.6n+1n\} 8 \{4*tper-3.6n+1.1n\} 4)\n"
    append deck ".control\nset held = ( 1 2 3 )\n.endc\n.end\n"
    write_text [file join $run spec hold tt run.sp] $deck
    write_text [file join $run spec hold tt run.log] [join {
        "hold: copy gain from iin 0.38" "hold: conversion 1 error 0.1 uA" "hold: conversion 2 error 0.2 uA"
        "hold: conversion 3 error 0.03 uA" "error_ua = 0.2" ""
    } \n]

    # The residues at the decision are printed beside the copy's and stay out of the table.
    write_text [file join $run spec step_residue tt run.log] [join {
        "step_residue: comparator 0 summing-node gain -16 mV/uA at the release, copy gain 0.38"
        "residue_down_16 = 1.6" "residue_up_8 = -0.8" "residue_down_8 = 0.9" "residue_up_16 = -1.5"
        "decision_residue_up_8 = -2.7" "decision_residue_down_8 = 2.5" "decision_residue_up_16 = -3.2"
        "decision_residue_down_16 = 3.1" "residue_32_ua = 1.6" "decision_residue_32_ua = 3.2"
        "decision_excess_32_ua = 1.7" ""
    } \n]

    # cmfb: the margin falls between 1 and 10 MHz, 180 - 60 - 40*2/3 deg
    foreach hold {0 1} {
        set deck "* cmfb\n.param hold=$hold\n.control\nac dec 1 1e5 1e8\n.endc\n.end\n"
        write_text [file join $run spec cmfb ss_cold_hold_$hold run.sp] $deck
        write_text [file join $run spec cmfb ss_cold_hold_$hold run.log] "cmfb: unity gain\npm_deg = 93.3333\n"
        write_text [file join $rerun spec cmfb ss_cold_hold_$hold run_curve.sp] \
            [string map {".endc\n.end" "wrdata loop_gain.txt gain_mag gain_phase\n.endc\n.end"} $deck]
        write_text [file join $rerun spec cmfb ss_cold_hold_$hold run_curve.log] "pm_deg = 93.3333\n"
        write_text [file join $rerun spec cmfb ss_cold_hold_$hold loop_gain.txt] [join {
            " 1.0e+05  1.0e+01  1.0e+05 -10.0" " 1.0e+06  2.0e+00  1.0e+06 -60.0"
            " 1.0e+07  5.0e-01  1.0e+07 -100.0" " 1.0e+08  1.0e-01  1.0e+08 -150.0" ""
        } \n]
    }
}

proc expect {what got wanted} {
    if {$got ne $wanted} {
        fail "selftest: $what is '$got', expected '$wanted'"
    }
}

proc table_row {text key} {
    foreach line [lrange [split $text \n] 2 end] {
        if {[string match "$key *" $line]} {
            return $line
        }
    }
    return {}
}

proc selftest {} {
    global env
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_tables.[pid]]
    file delete -force $scratch
    set run [file join $scratch run]
    set rerun [file join $scratch rerun]
    set out [file join $scratch out]
    fake_run $run $rerun
    if {[catch {make_tables $run abc1234 2026-01-01 $rerun $out} message]} {
        fail "selftest: the good run fails: $message"
    }

    # known answers: the turn, both ends, conversion order, columns, dB and timing
    set ramp [read_text [file join $out ramp.txt]]
    expect "ramp source line" [string match "CI run of abc1234 (2026-01-01), ramp at tt*" $ramp] 1
    expect "first ramp row" [table_row $ramp 0] "0 -2 0"
    expect "ramp turn" [table_row $ramp 3] "3 -0.5 3"
    expect "ramp going down" [table_row $ramp 4] "4 -1 2"
    expect "last ramp row" [table_row $ramp 6] "6 -2 0"
    set samples [read_text [file join $out threshold_samples.txt]]
    expect "nominal thresholds" [table_row $samples "tt nominal"] "tt nominal -12.0 -4.0 4.0 12.0"
    expect "ss_cold sample 1" [table_row $samples "ss_cold 1"] "ss_cold 1 -12.0 -4.5 3.0 12.0"
    set hold [read_text [file join $out hold_error.txt]]
    expect "hold of conversion 1" [table_row $hold "tt 1"] "tt 1 -16 -16 0.1"
    expect "hold of conversion 2" [table_row $hold "tt 2"] "tt 2 8 8 0.2"
    expect "hold of conversion 3" [table_row $hold "tt 3"] "tt 3 8 4 0.03"
    set residue [read_text [file join $out step_residue.txt]]
    expect "residue rows" [lrange [split $residue \n] 2 end-1] {{tt up 8 -0.8} {tt down 8 0.9} {tt up 16 -1.5} {tt down 16 1.6}}
    set loop [read_text [file join $out cmfb_loop.txt]]
    expect "first loop row" [table_row $loop 100000] "100000 20.000 -10.00 20.000 -10.00"
    expect "loop source line" [regexp {^Hand rerun at ss_cold .* 93.3333 deg in hold} $loop] 1

    # broken runs, each must stop the script with a one-line reason
    set cases {
        "missing ramp log" {file delete [file join $run spec ramp tt run.log]}
        "garbled code" {write_text [file join $run spec ramp tt run.log] "codes 0 0 1 x 2 1 0\n"}
        "short code line" {write_text [file join $run spec ramp tt run.log] "codes 0 0 1 3 2 1\n"}
        "moved sampling edge" {write_text [file join $run spec ramp tt run.sp] [string map {3.6n 2.6n} [read_text [file join $run spec ramp tt run.sp]]]}
        "missing threshold" {write_text [file join $run spec thresholds tt_sample_2 run.log] "thr_m12 = -11.5\nthr_m4 = -3.75\nthr_p4 = 4.5\n"}
        "halved threshold" {write_text [file join $run spec thresholds tt_sample_2 run.log] "thr_m12 = -11.5\nthr_m4 = -3.75\nthr_p4 = 2.25\nthr_p12 = 12.5\n"}
        "garbled hold error" {write_text [file join $run spec hold tt run.log] "hold: conversion 1 error nan uA\nhold: conversion 2 error 0.2 uA\nhold: conversion 3 error 0.03 uA\nerror_ua = 0.2\n"}
        "unfinished hold" {write_text [file join $run spec hold tt run.log] "hold: conversion 1 error 0.1 uA\nhold: a current could not be read\n"}
        "empty residue log" {write_text [file join $run spec step_residue tt run.log] ""}
        "other margin" {write_text [file join $run spec cmfb ss_cold_hold_1 run.log] "pm_deg = 70.1\n"}
        "truncated curve" {write_text [file join $rerun spec cmfb ss_cold_hold_0 loop_gain.txt] " 1.0e+05  1.0e+01  1.0e+05\n"}
        "other configuration" {write_text [file join $run report.json] "{\"name\": \"other\", \"verdict\": \"OPEN\"}\n"}
    }
    foreach {name breakage} $cases {
        file delete -force $run $rerun $out
        fake_run $run $rerun
        eval $breakage
        set status [catch {exec [info nameofexecutable] [info script] $run --commit abc1234 --cmfb $rerun --out $out} message]
        if {!$status} {
            fail "selftest: a $name was accepted"
        }
        if {[llength [split [string trim $message] \n]] != 1 || ![string match "datasheet_tables: *" $message]} {
            fail "selftest: a $name gives '$message', not one line"
        }
        if {[file exists $out]} {
            fail "selftest: a $name still wrote tables"
        }
    }
    file delete -force $scratch
    puts "datasheet_tables selftest: known tables right, [expr {[llength $cases]/2}] broken runs refused"
}

# MAIN

if {[lindex $argv 0] eq "--selftest"} {
    selftest
    exit 0
}
set options [dict create --commit {} --cmfb {} --date {} --out [file join $root runs datasheet]]
set run [lindex $argv 0]
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $options $name] || $value eq ""} {
        fail $usage
    }
    dict set options $name $value
}
if {$run eq "" || [string match -* $run] || [dict get $options --commit] eq "" || [dict get $options --cmfb] eq ""} {
    fail $usage
}
set date [dict get $options --date]
if {$date eq ""} {
    if {[catch {file mtime [file join $run report.json]} seconds]} {
        fail "cannot read [file join $run report.json]"
    }
    set date [clock format $seconds -format %Y-%m-%d -gmt 1]
}
if {[catch {make_tables $run [dict get $options --commit] $date [dict get $options --cmfb] [dict get $options --out]} written]} {
    fail $written
}
foreach path $written {
    puts "wrote $path"
}
