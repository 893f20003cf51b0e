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
    "settle 0.15 0"
} \n]\n
expect model_known {model_search model_known $parameters} {-11.8 -5.1 3.4 12.2} 0.01
refuse model_garbled {model_search model_garbled [string map {"hold 16 0.5" "hold 16 x"} $parameters]}
refuse model_threshold_missing {model_search model_threshold_missing [string map {"threshold 2 3.9" ""} $parameters]}
# A decision slower than phi2's 2.9 ns is never registered, so no threshold is found
# inside the search's range and it ends at the range's top.
expect model_slow_decision {model_search model_slow_decision [string map {"delay 1 0.8" "delay 1 3.5" "delay 0.01 2.0" "delay 0.01 4.0"} $parameters]} \
    {-8.8 -0.8 7.2 15.2} 0.01

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
