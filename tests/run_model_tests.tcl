set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_procs.tcl]
source [file join $root benches icarus.tcl]
set work [file join $root build tests model]
file mkdir $work

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $detail"
        incr failed
    }
}

# A case whose script must return expected, within tolerance where it is a number.
proc expect {name script expected {tolerance 1e-9}} {
    if {[catch {uplevel 1 $script} got]} {
        report $name 0 "raised \"$got\""
        return
    }
    if {[llength $expected] != [llength $got]} {
        report $name 0 "got $got, expected $expected"
        return
    }
    foreach a $got b $expected {
        if {[string is double -strict $b]} {
            set ok [expr {[string is double -strict $a] && abs($a - $b) <= $tolerance}]
        } else {
            set ok [expr {$a eq $b}]
        }
        if {!$ok} {
            report $name 0 "got $got, expected $expected"
            return
        }
    }
    report $name 1 {}
}

# A case whose script must raise an error.
proc refuse {name script} {
    if {[catch {uplevel 1 $script} got]} {
        report $name 1 {}
    } else {
        report $name 0 "returned $got instead of failing"
    }
}

# BLOCK READINGS
set dc_log "dc_threshold 2 3.9\nnoise\ndc_threshold 0 -11.3\ndc_threshold 3 12.7\ndc_threshold 1 -4.6\n"
expect dc_known {dc_thresholds $dc_log} {-11.3 -4.6 3.9 12.7}
refuse dc_missing {dc_thresholds "dc_threshold 0 -11.3\ndc_threshold 1 -4.6\ndc_threshold 3 12.7\n"}
refuse dc_twice {dc_thresholds "$dc_log\ndc_threshold 1 -4.5\n"}
refuse dc_garbled {dc_thresholds [string map {3.9 3.9x} $dc_log]}
refuse dc_unread {dc_thresholds [string map {3.9 1e+30} $dc_log]}
refuse dc_short_line {dc_thresholds [string map {"dc_threshold 2 3.9" "dc_threshold 2"} $dc_log]}

# Gain 0.5 uA/uA, and the held copy 0.1 uA above its track value at -16 and 0 uA,
# 0.05 uA below it at +16 uA: errors 0.2, 0.2 and -0.1 uA at the input.
set hold_log "hold 16 8e-6 7.95e-6\nhold -16 -8e-6 -7.9e-6\nhold 0 0 0.1e-6\n"
expect hold_known {concat {*}[lindex [hold_table $hold_log] 1]} {-16 0.2 0 0.2 16 -0.1} 1e-9
expect hold_gain {lindex [hold_table $hold_log] 0} 0.5e-6 1e-15
refuse hold_no_full_scale {hold_table "hold -16 -8e-6 -7.9e-6\nhold 0 0 0.1e-6\n"}
refuse hold_inverted {hold_table "hold 16 -8e-6 -7.9e-6\nhold -16 8e-6 7.95e-6\n"}
refuse hold_twice {hold_table "$hold_log\nhold 0 0 0\n"}
set table {{-16 0.2} {0 0.2} {16 -0.1}}
expect hold_between {hold_error_at $table 8} 0.05
expect hold_below {hold_error_at $table -20} 0.2
expect hold_above {hold_error_at $table 20} -0.1

# Trials at -4 -+ 0.1 and -+ 1 uA; the slower of each pair is kept, whichever side it is.
set delay_log [join {
    "delay -4.1 1e-9 1 2.2e-9"
    "delay -3.9 1e-9 2.0e-9 1"
    "delay -5 1e-9 1 1.6e-9"
    "delay -3 1e-9 1.7e-9 1"
} \n]
expect delay_known {concat {*}[delay_table $delay_log -4]} {0.1 1.2 1 0.7} 1e-9
expect delay_other_order {concat {*}[delay_table [string map {2.2e-9 1.9e-9 1.7e-9 1.5e-9} $delay_log] -4]} \
    {0.1 1.0 1 0.6} 1e-9
refuse delay_no_decision {delay_table [string map {"1 2.2e-9" "1 1"} $delay_log] -4}
refuse delay_before_phi2 {delay_table [string map {2.2e-9 0.5e-9} $delay_log] -4}
refuse delay_one_overdrive {delay_table "delay -4.1 1e-9 1 2.2e-9\ndelay -3.9 1e-9 2.0e-9 1\n" -4}

expect settle_known {settle_fraction -8e-6 4e-6 8e-6} 0.25
refuse settle_no_step {settle_fraction 8e-6 4e-6 8e-6}
refuse settle_overshoot {settle_fraction -8e-6 9e-6 8e-6}

# SETTLING IN THE COPY AND AT THE LATCH RELEASE
# Copy settled at -+8 uA: the step up leaves 0.25, the step down 0.15.
set holds {{-16 -8e-6 -7.9e-6} {16 8e-6 7.95e-6}}
expect copy_known {copy_fraction {{16 -8e-6 4e-6} {-16 8e-6 -5.6e-6}} $holds} 0.2
expect copy_other_order {copy_fraction {{-16 8e-6 -5.6e-6} {16 -8e-6 4e-6}} $holds} 0.2
refuse copy_no_settled {copy_fraction {{8 -8e-6 4e-6}} $holds}
refuse copy_twice {copy_fraction {{16 -8e-6 4e-6} {16 -8e-6 4e-6}} $holds}

# Summing nodes at -5 mV/uA on the +12 uA comparator (-20 mV settled at 16 uA) and
# -6 mV/uA on the -12 uA one (24 mV settled at -16 uA). The step up reads 12 mV
# (0.2 of 32 uA left), the step down -4.8 mV (0.15 left).
set nodes {{-16 0.024 0.2} {-8 -0.024 0.16} {8 -0.1 0.02} {16 -0.15 -0.02}}
set up {16 -0.1 0.012}
set down {-16 -0.0048 0.15}
expect decision_known {decision_fraction [list $up $down] $nodes} 0.175
expect decision_other_order {decision_fraction [list $down $up] $nodes} 0.175
expect decision_up {decision_fraction [list $up] $nodes} 0.2
expect decision_down {decision_fraction [list $down] $nodes} 0.15
refuse decision_no_gain_level {decision_fraction [list $up] [lreplace $nodes 2 2]}
refuse decision_flat {decision_fraction [list $up] {{8 -0.1 0.02} {16 -0.15 0.02}}}
refuse decision_not_full_scale {decision_fraction {{8 -0.1 0.012}} $nodes}
refuse decision_twice {decision_fraction [list $up $up] $nodes}
expect node_none {node_fraction 0.1 0.1} 0.0
expect node_known {node_fraction 0.28 0.1} 0.2
expect node_less {node_fraction 0.01 0.1} -0.1
refuse node_settle_out {node_fraction 0.28 1.0}
refuse node_out {node_fraction 1.5 0.1}

# SEQUENCE READINGS
expect levels_known {sequence_levels "# comment\n-14\n14\n\n2\n"} {-14 14 2}
refuse levels_repeat {sequence_levels "-14\n14\n14\n"}
refuse levels_not_allowed {sequence_levels "-14\n12\n"}
refuse levels_garbled {sequence_levels "-14\n1x\n"}
refuse levels_empty {sequence_levels "# nothing\n"}
expect ideal_codes {lmap level {-14 -10 -6 -2 2 6 10 14} {ideal_code $level}} {0 1 1 2 2 3 3 4}

set sequence_log [join {
    "conversion 0 level -14 code 0 expected 0 wrong bits 0"
    "noise"
    "conversion 1 level 14 code 3 expected 4 wrong bits 1"
    "\"conversion 2 level -2 code 2 expected 2 wrong bits 0\""
    "wrong_decisions = 1"
    "wrong_codes = 1"
} \n]
expect transistor_known {transistor_codes $sequence_log {-14 14 -2}} {0 3 2}
refuse transistor_short {transistor_codes $sequence_log {-14 14 -2 6}}
refuse transistor_other_level {transistor_codes $sequence_log {-14 10 -2}}
refuse transistor_twice {transistor_codes "$sequence_log\nconversion 1 level 14 code 4 expected 4 wrong bits 0" {-14 14 -2}}
refuse transistor_garbled {transistor_codes [string map {"code 3" "code x"} $sequence_log] {-14 14 -2}}
refuse transistor_unread {transistor_codes [string map {"wrong_codes = 1" "decisions: a bit or a code could not be read"} $sequence_log] {-14 14 -2}}
expect model_codes_known {model_codes "x\nmodel_sequence: codes 0 4 2\n" 3} {0 4 2}
refuse model_codes_short {model_codes "model_sequence: codes 0 4\n" 3}
refuse model_codes_twice {model_codes "model_sequence: codes 0 4 2\nmodel_sequence: codes 0 4 2\n" 3}
refuse model_codes_missing {model_codes "model_sequence: done\n" 3}
expect differing_known {differing_conversions {0 3 2 4} {0 4 2 3}} {1 3}
expect differing_none {differing_conversions {0 3 2} {0 3 2}} {}
refuse differing_lengths {differing_conversions {0 3 2} {0 3}}
expect wrong_known {wrong_conversions {0 3 2 1} {-14 14 -2 -10}} {1}

# The committed sequence is the generator's output.
set generated [exec tclsh [file join $root scripts random_levels.tcl] --print]
expect sequence_generated {string equal $generated [string trimright [read_file [file join $root tests cases random_levels.txt]] \n]} 1
expect sequence_shape {
    set levels [sequence_levels [read_file [file join $root tests cases random_levels.txt]]]
    list [llength $levels] [llength [lsort -unique $levels]]
} {40 8}

# FIGURES AND THE WORST DIFFERENCE
set figure_log "thr_m12 = -11.8\nnoise\n\"thr_m4 = -5.1\"\n"
expect figures_known {figures_of $figure_log {thr_m12 thr_m4}} {-11.8 -5.1}
refuse figures_missing {figures_of $figure_log {thr_m12 thr_p4}}
refuse figures_twice {figures_of "$figure_log\nthr_m12 = -11.7\n" {thr_m12}}
refuse figures_garbled {figures_of "thr_m12 = nan\n" {thr_m12}}
expect worst_first {worst_difference {1.0 2.0 3.0} {1.4 2.1 3.0}} 0.4
expect worst_last {worst_difference {1.0 2.0 3.0} {1.1 2.0 2.3}} 0.7
refuse worst_lengths {worst_difference {1.0 2.0} {1.0}}

# THE MODEL AND ITS SEARCH
# Thresholds at -11.3, -4.6, 3.9 and 12.7 uA with the held value 0.5 uA above the
# input put the searched thresholds 0.5 uA lower.
proc model_search {name parameters} {
    global root work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir model_params.txt] w]
    puts -nonewline $handle $parameters
    close $handle
    set output [icarus_run $dir model_thresholds \
        [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/model_thresholds.sv} {file join $root $source}]]
    if {[string first "model_thresholds: done" $output] < 0} {
        error "the model's search did not end: $output"
    }
    return [figures_of $output {thr_m12 thr_m4 thr_p4 thr_p12}]
}
set parameters [join {
    "threshold 0 -11.3" "threshold 1 -4.6" "threshold 2 3.9" "threshold 3 12.7"
    "hold -16 0.5" "hold 16 0.5"
    "delay 0.01 2.0" "delay 1 0.8"
    "settle 0.15 0" "node 0.1 0"
} \n]\n
expect model_known {model_search model_known $parameters} {-11.8 -5.1 3.4 12.2} 0.01
refuse model_garbled {model_search model_garbled [string map {"hold 16 0.5" "hold 16 x"} $parameters]}
refuse model_threshold_missing {model_search model_threshold_missing [string map {"threshold 2 3.9" ""} $parameters]}
# A decision slower than phi2's 2.9 ns is never registered, so no threshold is found
# inside the search's range and it ends at the range's top.
expect model_slow_decision {model_search model_slow_decision [string map {"delay 1 0.8" "delay 1 3.5" "delay 0.01 2.0" "delay 0.01 4.0"} $parameters]} \
    {-8.8 -0.8 7.2 15.2} 0.01

refuse model_node_missing {model_search model_node_missing [string map {"node 0.1 0" ""} $parameters]}

# THE MODEL ON A SEQUENCE
# Nominal thresholds, no held-current error and fast decisions. From -14 uA, 14 uA is
# seen at 14 - 28*(1 - (1 - settle)*(1 - node)): at 0 uA with either fraction at 0.5,
# 7 uA with one at 0.25, and 28 uA with node at -0.5. Back at -14 uA it is then seen
# at -7, -8.75 and -35 uA, and 14 uA once more at 3.5 uA with a fraction at 0.5.
proc model_sequence_codes {name settle node levels} {
    global root work
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir model_params.txt] w]
    puts $handle [join [list "threshold 0 -12" "threshold 1 -4" "threshold 2 4" "threshold 3 12" \
        "hold -16 0" "hold 16 0" "delay 0.01 0.5" "delay 1 0.4" "settle $settle 0" "node $node 0"] \n]
    close $handle
    set handle [open [file join $dir levels.txt] w]
    puts $handle [join $levels \n]
    close $handle
    set output [icarus_run $dir model_sequence \
        [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/model_sequence.sv} {file join $root $source}]]
    return [model_codes $output [llength $levels]]
}
expect sequence_settled {model_sequence_codes sequence_settled 0 0 {-14 14 -14 14}} {0 4 0 4}
expect sequence_node_half {model_sequence_codes sequence_node_half 0 0.5 {-14 14 -14 14}} {0 2 1 2}
expect sequence_settle_half {model_sequence_codes sequence_settle_half 0.5 0 {-14 14 -14 14}} {0 2 1 2}
expect sequence_node_quarter {model_sequence_codes sequence_node_quarter 0 0.25 {-14 14 -14}} {0 3 1}
expect sequence_node_negative {model_sequence_codes sequence_node_negative 0 -0.5 {-14 14 -14}} {0 4 0}
refuse sequence_node_out {model_sequence_codes sequence_node_out 0 1.0 {-14 14}}
refuse sequence_no_levels {model_sequence_codes sequence_no_levels 0 0 {}}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
