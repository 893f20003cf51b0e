set root [file normalize [file join [file dirname [info script]] ..]]

# The model's parameters, from this corner's block runs.
source [file join $root benches model_parameters.tcl]

proc listed {conversions} {
    return [expr {[llength $conversions] ? [join $conversions] : "none"}]
}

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
