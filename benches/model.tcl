set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_procs.tcl]
source [file join $root benches icarus.tcl]
source [file join $root benches ngspice.tcl]

proc fail {message} {
    puts "model: $message"
    exit 1
}

proc listed {conversions} {
    return [expr {[llength $conversions] ? [join $conversions] : "none"}]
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

# SETTLING, in the copy and at the latch release
set log [simulate settle {} {benches/model_settle.sp}]
if {[catch {
    set settle [copy_fraction [lines_of $log settle 3] [lines_of $blocks hold 3]]
    set decision [decision_fraction [lines_of $log first 3] [lines_of $blocks node 3]]
    set node [node_fraction $decision $settle]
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
puts $handle [format "node %.4f 0" $node]
close $handle
puts "model: copy gain [format %.4f [expr {$gain*1e6}]] uA/uA, parameters in $parameters"
puts "model: a full-scale step leaves [format %.4f $settle] in the copy and [format %.4f $decision]\
    at the latch release, so the summing nodes keep [format %.4f $node]"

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

# SEQUENCE, a new level every conversion, on the transistors and on the model
set case [file join $root tests cases random_levels.txt]
if {[catch {sequence_levels [read_file $case]} levels]} {
    fail "sequence: $levels"
}
set count [llength $levels]

set points "0 [lindex $levels 0]"
for {set n 1} {$n < $count} {incr n} {
    append points " {$n*tper-1p} [lindex $levels [expr {$n - 1}]] {$n*tper} [lindex $levels $n]"
}
set lines {}
set words [regexp -all -inline {\S+} $points]
for {set i 0} {$i < [llength $words]} {incr i 8} {
    lappend lines "[expr {$i ? "+" : "vlevel level 0 pwl("}] [join [lrange $words $i [expr {$i + 7}]]]"
}
lappend lines "+ )" .control "let levels = vector($count)"
for {set n 0} {$n < $count} {incr n} {
    lappend lines "let levels\[$n\] = [lindex $levels $n]"
}
lappend lines .endc
set log [simulate sequence $lines {benches/model_sequence.sp}]
if {[catch {transistor_codes $log $levels} transistor]} {
    fail "sequence on the transistors: $transistor"
}

set handle [open [file join $dir levels.txt] w]
puts $handle [join $levels \n]
close $handle
set sources [lmap source {model/citmora_quantizer.sv rtl/encoder.sv benches/model_sequence.sv} {file join $root $source}]
if {[catch {icarus_run $dir model_sequence $sources} output]} {
    fail "the model's sequence: $output"
}
if {[catch {model_codes $output $count} model]} {
    fail "sequence on the model: $model"
}

set differing [differing_conversions $transistor $model]
puts "model: sequence of $count levels from tests/cases/random_levels.txt"
puts "model: levels       $levels"
puts "model: ideal codes  [lmap level $levels {ideal_code $level}]"
puts "model: transistors  $transistor"
puts "model: model        $model"
puts "model: transistors wrong at conversions [listed [wrong_conversions $transistor $levels]]"
puts "model: model wrong at conversions [listed [wrong_conversions $model $levels]]"
puts "model: codes differ at conversions [listed $differing]"
puts "sequence_differences = [llength $differing]"
