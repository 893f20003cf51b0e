set root [file normalize [file join [file dirname [info script]] ..]]
set corners {tt ss_hot ss_cold ff_cold}
set nominal {-12.0 -4.0 4.0 12.0}
set out [file join $root build runs linearity]
set result [file join $root runs linearity result.txt]

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

# Transition levels by direction, {up {t0 t1 t2 t3} down {...}}, from the model's log.
# Each direction must cross each threshold exactly once, in order.
proc transitions {log} {
    set found [dict create up {} down {}]
    foreach line [split $log \n] {
        if {![regexp {^transition\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> direction from to level]} {
            continue
        }
        if {$direction ni {up down} || ![string is integer -strict $from] || ![string is integer -strict $to]
                || ![string is double -strict $level]} {
            error "garbled line: $line"
        }
        if {($direction eq "up" && $to != $from + 1) || ($direction eq "down" && $to != $from - 1)} {
            error "code $from to $to going $direction"
        }
        dict lappend found $direction [list [expr {min($from, $to)}] $level]
    }
    set levels [dict create]
    foreach direction {up down} {
        set rows [lsort -integer -index 0 [dict get $found $direction]]
        if {[lmap row $rows {lindex $row 0}] ne {0 1 2 3}} {
            error "going $direction the transitions are [lmap row $rows {lindex $row 0}], not 0 to 3 once each"
        }
        dict set levels $direction [lmap row $rows {lindex $row 1}]
    }
    return $levels
}

# Widths of codes 1 to 3 and the worst distance of a transition from its nominal.
proc summary {levels nominal} {
    set widths {}
    set worst 0.0
    foreach direction {up down} {
        set at [dict get $levels $direction]
        foreach code {1 2 3} {
            lappend widths [expr {[lindex $at $code] - [lindex $at $code-1]}]
        }
        foreach level $at target $nominal {
            set worst [expr {max($worst, abs($level - $target))}]
        }
    }
    return [list $widths $worst]
}

if {[lindex $argv 0] eq "--selftest"} {
    set log "transition up 0 1 -11.9\ntransition up 1 2 -4.1\nnoise\ntransition up 2 3 4.0\ntransition up 3 4 12.3\n"
    append log "transition down 4 3 12.2\ntransition down 3 2 3.9\ntransition down 2 1 -4.2\ntransition down 1 0 -12.0\n"
    lassign [summary [transitions $log] $nominal] widths worst
    set expected {7.8 8.1 8.3 7.8 8.1 8.3}
    foreach a $widths b $expected {
        if {abs($a - $b) > 1e-9} { fail "selftest: widths $widths, expected $expected" }
    }
    if {abs($worst - 0.3) > 1e-9} { fail "selftest: worst $worst, expected 0.3" }
    # the worst first, going down
    lassign [summary [transitions [string map {"down 1 0 -12.0" "down 1 0 -12.5"} $log]] $nominal] widths worst
    if {abs($worst - 0.5) > 1e-9} { fail "selftest: worst $worst, expected 0.5" }
    foreach {name broken} [list missing [string map {"transition up 2 3 4.0\n" ""} $log] \
            garbled [string map {"up 2 3 4.0" "up 2 3 4.0x"} $log] \
            skipped [string map {"up 1 2 -4.1" "up 1 3 -4.1"} $log]] {
        if {![catch {transitions $broken}]} { fail "selftest: a $name transition was accepted" }
    }
    puts "linearity selftest: widths, worst error and broken logs behave"
    exit 0
}

# PARAMETERS, from the model bench at each corner
file delete -force $out
file mkdir $out
set sim [file join $out sim]
if {[catch {exec signoff sim [file join $root signoff citmora.toml] model --corner [join $corners ,] \
        -j [llength $corners] --out $sim >& [file join $out signoff.log]}]} {
    fail "signoff sim failed, see [file join $out signoff.log]"
}

# TRANSFER CURVE, one corner at a time
source [file join $root benches icarus.tcl]
set sources [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/model_linearity.sv} {file join $root $source}]
set lines [list "run [clock format [clock seconds] -format %Y-%m-%d -gmt 1], the model's transfer curve, 0.01 uA steps up and back down;\
parameters from `signoff sim signoff/citmora.toml model` at each corner" \
    "corner    code widths 1 2 3 going up, then down (uA)         worst transition from nominal (uA)"]
foreach corner $corners {
    set dir [file join $sim spec model $corner]
    if {![file readable [file join $dir model_params.txt]]} {
        fail "no model parameters for $corner in $dir"
    }
    if {[catch {icarus_run $dir model_linearity $sources} log]} {
        fail "$corner: $log"
    }
    if {[string first "model_linearity: done" $log] < 0} {
        fail "the model's ramp at $corner did not end: $log"
    }
    if {[catch {summary [transitions $log] $nominal} figures]} {
        fail "$corner: $figures"
    }
    lassign $figures widths worst
    lappend lines [format "%-9s %s    %.3f" $corner [join [lmap width $widths {format %.3f $width}] " "] $worst]
}
file mkdir [file dirname $result]
set handle [open $result w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
