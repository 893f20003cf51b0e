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
