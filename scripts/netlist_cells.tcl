proc fail {message} {
    puts stderr "netlist_cells: $message"
    exit 1
}

# ENVIRONMENT
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file readable $rcfile]} {
    fail "no xschemrc at $rcfile"
}
if {[auto_execok xschem] eq ""} {
    fail "xschem is not on the PATH"
}
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
    fail "HOME is not set"
}
# The kit's xschemrc sources its helper scripts from $PDK_ROOT/$PDK, so a
# PDK variable left over from another kit must not reach xschem.
set ::env(PDK) ihp-sg13g2
# xschem fails without its user folder, which a fresh machine does not have.
file mkdir [file join $::env(HOME) .xschem]

if {[llength $argv] == 0} {
    fail "usage: tclsh scripts/netlist_cells.tcl cells/NAME.sch ..."
}
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out

# NETLIST EACH CELL
foreach schematic $argv {
    set schematic [file normalize $schematic]
    if {![file readable $schematic]} {
        fail "cannot read $schematic"
    }
    set cell [file rootname [file tail $schematic]]
    set netlist [file join $out $cell.spice]
    file delete $netlist

    set command [list xschem -n -s -q -x --rcfile $rcfile -o $out \
        --tcl {set undo_type memory; set top_is_subckt 1} $schematic]
    if {[catch {exec {*}$command 2>@1} log options]} {
        set status [lindex [dict get $options -errorcode] end]
        fail "xschem exited with status $status on $cell.sch\n$log"
    }
    if {![file exists $netlist]} {
        fail "xschem wrote no netlist for $cell.sch\n$log"
    }

    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt ${cell}(\\s|\$)" $text]} {
        file delete $netlist
        fail "$cell.spice has no .subckt $cell line"
    }
    if {![regexp -line {^\.ends} $text]} {
        file delete $netlist
        fail "$cell.spice has no .ends line"
    }
    # xschem can exit 0 with a symbol missing and only leave a comment for it.
    if {[string match "*IS MISSING*" $text]} {
        file delete $netlist
        fail "$cell.spice refers to a missing symbol"
    }
    puts "netlisted $cell -> [file join build xschem $cell.spice]"
}
