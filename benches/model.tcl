set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_procs.tcl]
source [file join $root benches icarus.tcl]
source [file join $root benches ngspice.tcl]

proc fail {message} {
    puts "model: $message"
    exit 1
}

foreach name {NETLIST HEADER DIR} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; signoff runs this bench"
    }
}
set dir $::env(SIGNOFF_DIR)

# A deck of the header, the netlist, control and netlist lines, and the bench's includes.
proc simulate {name lines includes} {
    global dir root
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* model bench, $name"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    foreach line $lines {
        puts $handle $line
    }
    foreach include $includes {
        puts $handle ".include \"[file join $root $include]\""
    }
    puts $handle ".end"
    close $handle

    if {[catch {ngspice_run $dir $deck [file join $dir $name.log]} log]} {
        fail "$name: $log"
    }
    return $log
}

# BLOCKS
set blocks [simulate blocks {} {benches/model_blocks.sp}]
if {[catch {
    set dc [dc_thresholds $blocks]
    lassign [hold_table $blocks] gain hold
} message]} {
    fail "blocks: $message"
}

# The -4 uA comparator's balance in held terms, and trials either side of it.
set balance [expr {[lindex $dc 1] - [hold_error_at $hold [lindex $dc 1]]}]
set levels {}
foreach overdrive {0.03 0.3 3} {
    lappend levels [format %.4f [expr {$balance - $overdrive}]] [format %.4f [expr {$balance + $overdrive}]]
}
set log [simulate delay [list .control "set delay_levels = ( $levels )" .endc] {benches/model_delay.sp}]
if {[catch {delay_table $log $balance} delays]} {
    fail "delay: $delays"
}

set log [simulate settle {} {benches/model_settle.sp}]
if {[catch {
    lassign [lindex [lines_of $log settle 2] 0] start stepped
    set settled [lindex [lsearch -inline -real -index 0 [lines_of $blocks hold 3] 16] 1]
    set settle [settle_fraction $start $stepped $settled]
} message]} {
    fail "settle: $message"
}

# PARAMETERS
set parameters [file join $dir model_params.txt]
set handle [open $parameters w]
foreach index {0 1 2 3} value $dc {
    puts $handle [format "threshold %d %.4f" $index $value]
}
foreach row $hold {
    puts $handle [format "hold %g %.4f" {*}$row]
}
foreach row $delays {
    puts $handle [format "delay %g %.4f" {*}$row]
}
puts $handle [format "settle %.4f 0" $settle]
close $handle
puts "model: copy gain [format %.4f [expr {$gain*1e6}]] uA/uA, parameters in $parameters"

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
set log [simulate thresholds {".param fs=80e6"} {benches/quantizer_bench.spice
    benches/measure/threshold_guides.inc benches/measure/threshold_bench.inc}]
if {[catch {figures_of $log $names} transistor]} {
    fail "transistor search: $transistor"
}

puts "model: transistor thresholds $transistor uA"
foreach name $names value $model {
    puts "$name = $value"
}
puts "threshold_error_ua = [format %.4f [worst_difference $model $transistor]]"
