# Power by block: signoff's power deck again, with a 0 V source in each block's supply.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set source_run [lindex $argv 0]
set label [expr {[llength $argv] > 1 ? [lindex $argv 1] : $source_run}]
if {$source_run eq "" || ![file readable [file join $source_run run.sp]]} {
    puts stderr "usage: tclsh runs/power_split/split.tcl SIGNOFF_POWER_RUN_FOLDER ?LABEL?"
    exit 2
}
set out [file join $root build runs power_split]
file delete -force $out
file mkdir $out
file copy [file join $source_run cells.spice] $out
file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $out

# AMMETERS
set blocks {xbias bias xclk clock_driver xcell comparison_cell xcomp1 comparators xcomp2 comparators
    xcomp3 comparators xbank thr_bank xenc encoder}
set handle [open [file join $source_run run.sp] r]
set lines [split [read $handle] \n]
close $handle
set deck {}
set inside 0
set found 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "quantizer"} {
        set inside 1
        lappend deck $line
        foreach group [lsort -unique [dict values $blocks]] {
            lappend deck "vm_$group vdd vdd_$group 0"
        }
        continue
    }
    if {$inside && [lindex $words 0] eq ".ends"} {
        set inside 0
    }
    if {$inside && [dict exists $blocks [lindex $words 0]]} {
        set index [lsearch -exact $words vdd]
        if {$index < 1} {
            puts stderr "no vdd on [lindex $words 0]"
            exit 1
        }
        lset words $index "vdd_[dict get $blocks [lindex $words 0]]"
        set line [join $words]
        incr found
    }
    if {[regexp -nocase {^\s*save\s} $line]} {
        continue
    }
    if {[regexp {^\s*echo "total_mw} $line]} {
        lappend deck $line
        foreach group [lsort -unique [dict values $blocks]] {
            lappend deck "let p_$group = 0" "meas tran p_$group avg i(v.xq.vm_$group) from=\$&t_from to=\$&t_to" \
                "let p_$group = p_$group*vdd_value*1e3" "echo \"block $group \$&p_$group mW\""
        }
        continue
    }
    lappend deck $line
}
if {$found != [dict size $blocks]} {
    puts stderr "found $found of [dict size $blocks] blocks in the quantizer"
    exit 1
}
set handle [open [file join $out power_split.sp] w]
puts $handle [join $deck \n]
close $handle
cd $out
exec env PDK=ihp-sg13g2 ngspice -b power_split.sp > power_split.log 2>@1
set handle [open power_split.log r]
set log [read $handle]
close $handle
set result [list "run [clock format [clock seconds] -format %Y-%m-%d -gmt 1], signoff's power deck of $label,\
with a 0 V source in each block's supply (runs/power_split/split.tcl), tt, 80 MS/s"]
foreach line [split $log \n] {
    if {[regexp {^(total_mw = \S+|block \S+ \S+ mW)} $line -> text]} {
        lappend result $text
    }
}
if {[llength $result] != 2 + [llength [lsort -unique [dict values $blocks]]]} {
    puts stderr "power_split: the log lacks a figure, see [file join $out power_split.log]"
    exit 1
}
set handle [open [file join $root runs power_split result.txt] w]
puts $handle [join $result \n]
close $handle
puts [join $result \n]
