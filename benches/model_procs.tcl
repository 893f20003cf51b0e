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
