set root [file normalize [file join [file dirname [info script]] ..]]

# The model's parameters, from this corner's block runs.
source [file join $root benches model_parameters.tcl]

# MODEL THRESHOLDS
set names {thr_m12 thr_m4 thr_p4 thr_p12}
set sources [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/model_thresholds.sv} {file join $root $source}]
if {[catch {icarus_run $dir model_thresholds $sources} output]} {
    fail "the model's search: $output"
}
if {[string first "model_thresholds: done" $output] < 0} {
    fail "the model's search did not end: [string trim $output]"
}
if {[catch {figures_of $output $names} model]} {
    fail "model search: $model"
}

# TRANSISTOR THRESHOLDS, the quantizer's own search at this corner
# The drawn comparator's latch nodes have other names in its extraction than in its
# schematic, so the guides follow the netlist signoff hands over.
set handle [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
if {[regexp -line {^xcomp vdd vss xp xn rst t vbn p1 comparator\s*$} $netlist]} {
    set guides [list "bg0 g0 0 v = v(xq.xcell.xcomp.qa) - v(xq.xcell.xcomp.qb)"]
    foreach k {1 2 3} {
        lappend guides "bg$k g$k 0 v = v(xq.xcomp$k.qa) - v(xq.xcomp$k.qb)"
    }
    set log [simulate thresholds [list ".param fs=80e6" {*}$guides] {benches/quantizer_bench.spice
        benches/measure/threshold_bench.inc}]
} else {
    set log [simulate thresholds {".param fs=80e6"} {benches/quantizer_bench.spice
        benches/measure/threshold_guides.inc benches/measure/threshold_bench.inc}]
}
if {[catch {figures_of $log $names} transistor]} {
    fail "transistor search: $transistor"
}

puts "model: transistor thresholds $transistor uA"
foreach name $names value $model {
    puts "$name = $value"
}
puts "threshold_error_ua = [format %.4f [worst_difference $model $transistor]]"
