# Readings of the model bench's block simulations, each raising an error on a missing
# or garbled input.

# Numbers of every line "KEY n1 n2 ...", each with exactly count numbers.
proc lines_of {log key count} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        set numbers [lrange $words 1 end]
        if {[llength $numbers] != $count} {
            error "garbled $key line: $line"
        }
        foreach number $numbers {
            if {![string is double -strict $number] || $number != $number || abs($number) >= 1e29} {
                error "unread value in $key line: $line"
            }
        }
        lappend found $numbers
    }
    if {![llength $found]} {
        error "no $key line"
    }
    return $found
}

# The four DC thresholds, in uA, by comparator.
proc dc_thresholds {log} {
    set thresholds [dict create]
    foreach row [lines_of $log dc_threshold 2] {
        lassign $row index value
        if {$index ni {0 1 2 3} || [dict exists $thresholds $index]} {
            error "dc_threshold for comparator $index"
        }
        dict set thresholds $index $value
    }
    if {[dict size $thresholds] != 4} {
        error "[dict size $thresholds] of 4 DC thresholds"
    }
    return [lmap index {0 1 2 3} {dict get $thresholds $index}]
}

# Held-current error against input, {level error} pairs in uA, in rising order. The
# copy's gain comes from the settled currents at -16 and +16 uA.
proc hold_table {log} {
    set rows [lsort -real -index 0 [lines_of $log hold 3]]
    set levels [lmap row $rows {lindex $row 0}]
    if {[lsort -unique -real $levels] ne $levels} {
        error "a hold level is read twice"
    }
    set low [lsearch -real -exact $levels -16]
    set high [lsearch -real -exact $levels 16]
    if {$low < 0 || $high < 0} {
        error "the hold levels lack -16 or +16 uA"
    }
    set gain [expr {([lindex $rows $high 1] - [lindex $rows $low 1])/32.0}]
    if {$gain <= 0} {
        error "the copy does not follow the input"
    }
    set table {}
    foreach row $rows {
        lassign $row level before after
        lappend table [list $level [expr {($after - $before)/$gain}]]
    }
    return [list $gain $table]
}

# Linear between the table's levels, flat beyond them, as the model does.
proc hold_error_at {table input} {
    lassign [lindex $table 0] level error
    if {$input <= $level} {
        return $error
    }
    foreach row [lrange $table 1 end] {
        lassign $row next next_error
        if {$input <= $next} {
            return [expr {$error + ($next_error - $error)*($input - $level)/($next - $level)}]
        }
        set level $next
        set error $next_error
    }
    return $error
}

# Decision delay in ns against overdrive (to three digits), from trials at center - overdrive and
# center + overdrive. Each overdrive keeps the slower of its two decisions.
proc delay_table {log center} {
    set delays [dict create]
    foreach row [lines_of $log delay 4] {
        lassign $row level phi high low
        set decided [expr {min($high, $low)}]
        if {$phi >= 1 || $decided >= 1} {
            error "no decision or no phi2 edge at $level uA"
        }
        set overdrive [format %.3g [expr {abs($level - $center)}]]
        set delay [expr {($decided - $phi)*1e9}]
        if {$delay <= 0} {
            error "a decision before phi2 rose at $level uA"
        }
        if {![dict exists $delays $overdrive] || $delay > [dict get $delays $overdrive]} {
            dict set delays $overdrive $delay
        }
    }
    if {[dict size $delays] < 2} {
        error "fewer than two overdrives"
    }
    set table {}
    foreach overdrive [lsort -real [dict keys $delays]] {
        if {$overdrive <= 0} {
            error "a delay trial on the threshold itself"
        }
        lappend table [list $overdrive [dict get $delays $overdrive]]
    }
    return $table
}

# Fraction of a step left at the end of one track phase.
proc settle_fraction {start stepped settled} {
    if {$start == $settled} {
        error "the step moved nothing"
    }
    set fraction [expr {($stepped - $settled)/($start - $settled)}]
    if {$fraction < 0 || $fraction >= 1} {
        error "settled fraction $fraction outside 0 to 1"
    }
    return $fraction
}

# The row of a table whose first number is level, or an error naming what lacks it.
proc row_at {rows level what} {
    set row [lsearch -inline -real -index 0 $rows $level]
    if {$row eq ""} {
        error "no $what at $level uA"
    }
    return $row
}

# Mean settle fraction of the copy over full-scale steps. Each step is {landing start
# stepped}: the copy current at the DC point and at the end of the first track phase;
# the settled current is the hold table's "before" at the landing level.
proc copy_fraction {steps holds} {
    set landings [lmap step $steps {lindex $step 0}]
    if {[llength [lsort -unique -real $landings]] != [llength $landings]} {
        error "a step lands twice on one level"
    }
    set sum 0.0
    foreach step $steps {
        lassign $step landing start stepped
        set settled [lindex [row_at $holds $landing "hold reading"] 1]
        set sum [expr {$sum + [settle_fraction $start $stepped $settled]}]
    }
    return [expr {$sum/[llength $steps]}]
}

# Mean fraction of a full-scale step left at the latch release. Each step is {landing
# node0 node3}: the summing-node differences (V) of the -12 and +12 uA comparators in
# the first conversion after a step from -landing to landing. A step is read at the
# comparator its landing lies 4 uA beyond, through the gain of its summing nodes from
# the settled readings (nodes, {level node0 node3}) at the landing and 8 uA inside it.
proc decision_fraction {steps nodes} {
    set landings [lmap step $steps {lindex $step 0}]
    if {[llength [lsort -unique -real $landings]] != [llength $landings]} {
        error "a step lands twice on one level"
    }
    set sum 0.0
    foreach step $steps {
        set landing [lindex $step 0]
        if {abs($landing) != 16} {
            error "a step lands at $landing uA, not full scale"
        }
        set column [expr {$landing > 0 ? 2 : 1}]
        set inner [expr {$landing > 0 ? $landing - 8 : $landing + 8}]
        set settled [lindex [row_at $nodes $landing "summing-node reading"] $column]
        set gain [expr {([lindex [row_at $nodes $landing "summing-node reading"] $column]
            - [lindex [row_at $nodes $inner "summing-node reading"] $column])/($landing - $inner)}]
        if {abs($gain) < 1e-3} {
            error "the summing nodes do not follow the input at $landing uA"
        }
        set first [lindex $step $column]
        set sum [expr {$sum + ($first - $settled)/($gain*(-2.0*$landing))}]
    }
    return [expr {$sum/[llength $steps]}]
}

# Fraction of the previous conversion that the summing nodes add at the release, on
# top of the copy's: the two fractions settle in cascade.
proc node_fraction {decision settle} {
    if {$settle < 0 || $settle >= 1} {
        error "settle fraction $settle outside 0 to 1"
    }
    set fraction [expr {($decision - $settle)/(1.0 - $settle)}]
    if {$fraction <= -1 || $fraction >= 1} {
        error "summing-node fraction $fraction outside -1 to 1"
    }
    return $fraction
}

# Figures "NAME = number" of a log, in the order of names.
proc figures_of {log names} {
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*\"?$name = (\\S+?)\"?\\s*\$" $log]
        if {[llength $found] != 2} {
            error "[expr {[llength $found]/2}] lines of $name"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value || abs($value) >= 1e29} {
            error "$name printed as $value"
        }
        lappend values $value
    }
    return $values
}

proc worst_difference {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "threshold lists of [llength $first] and [llength $second]"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# LEVEL SEQUENCE
# The eight levels 2 uA from a threshold, and the code each one must give.
proc sequence_allowed {} {
    return {-14 -10 -6 -2 2 6 10 14}
}

proc ideal_code {level} {
    set code 0
    foreach threshold {-12 -4 4 12} {
        if {$level > $threshold} {
            incr code
        }
    }
    return $code
}

# Levels of a sequence file, one a line, with "#" starting a comment line. Every level
# is one of the allowed eight and differs from the one before.
proc sequence_levels {text} {
    set levels {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is integer -strict $line] || $line ni [sequence_allowed]} {
            error "level \"$line\" is not one of [sequence_allowed] uA"
        }
        if {[llength $levels] && $line == [lindex $levels end]} {
            error "level $line repeats at conversion [llength $levels]"
        }
        lappend levels [expr {int($line)}]
    }
    if {[llength $levels] < 2} {
        error "a sequence of [llength $levels] levels"
    }
    return $levels
}

# Codes of the quantizer's sequence deck by conversion, from its lines "conversion N
# level L code C expected E wrong bits W". Every conversion of levels must appear once
# with its own level, and the deck's wrong_codes line must be there, which it prints
# only when every bit and code was read.
proc transistor_codes {log levels} {
    set codes [dict create]
    foreach line [split $log \n] {
        if {![string match "conversion *" [string trim $line {" }]]} {
            continue
        }
        if {![regexp {^"?conversion (\d+) level (\S+) code (\d+) expected \d+ wrong bits \d+"?\s*$} $line -> n level code]} {
            error "garbled conversion line: $line"
        }
        if {$n >= [llength $levels] || [dict exists $codes $n]} {
            error "conversion $n is out of the sequence or read twice"
        }
        if {![string is double -strict $level] || $level != [lindex $levels $n]} {
            error "conversion $n ran at $level uA, not [lindex $levels $n]"
        }
        if {$code > 4} {
            error "conversion $n gave code $code"
        }
        dict set codes $n $code
    }
    if {[dict size $codes] != [llength $levels]} {
        error "[dict size $codes] of [llength $levels] conversions read"
    }
    figures_of $log wrong_codes
    return [lmap n [lsort -integer [dict keys $codes]] {dict get $codes $n}]
}

# Codes of the model's sequence bench, from its one line "model_sequence: codes ...".
proc model_codes {output count} {
    set found [regexp -all -inline -line {^model_sequence: codes(( \d+)*)\s*$} $output]
    if {[llength $found] != 3} {
        error "[expr {[llength $found]/3}] code lines from the model"
    }
    set codes [string trim [lindex $found 1]]
    if {[llength $codes] != $count} {
        error "[llength $codes] model codes for $count conversions"
    }
    foreach code $codes {
        if {$code > 4} {
            error "the model gave code $code"
        }
    }
    return [lmap code $codes {expr {int($code)}}]
}

# Conversions at which two code lists differ.
proc differing_conversions {first second} {
    if {[llength $first] != [llength $second] || ![llength $first]} {
        error "code lists of [llength $first] and [llength $second]"
    }
    set differing {}
    set n 0
    foreach a $first b $second {
        if {$a != $b} {
            lappend differing $n
        }
        incr n
    }
    return $differing
}

# Conversions whose code is not the ideal code of its level.
proc wrong_conversions {codes levels} {
    return [differing_conversions $codes [lmap level $levels {ideal_code $level}]]
}
