set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/spice/sg13g2_stdcell.spice
set out $root/build/encoder
file mkdir $out

# READ AND MAP
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/encoder.sv --top encoder
yosys hierarchy -check -top encoder
yosys synth -top encoder -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# TIES AND BUFFERS
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
# Buffer any port-to-port alias, which write_spice would emit as a jumper source.
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys rename -enumerate -pattern net_% w:*
yosys rename -enumerate -pattern cell_% t:*
yosys check -assert -mapped
yosys tee -o $out/stat.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr $out/encoder.v

# CELL PORT ORDER
# The Liberty pins come in a different order from the kit subcircuits and have
# no supplies, so the cell views are rebuilt from the .subckt lines.
set subckt_ports [dict create]
set handle [open $cell_spice r]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set subckt_ports $name [regexp -all -inline {\S+} $ports]
    }
}
close $handle

set stubs $out/cells_spice_order.v
set handle [open $stubs w]
dict for {name ports} $subckt_ports {
    puts $handle "module $name ([join $ports {, }]);"
    foreach port $ports { puts $handle "  inout $port;" }
    puts $handle "endmodule"
}
close $handle
yosys read_verilog -lib -overwrite $stubs

# SUPPLY PINS
yosys cd encoder
yosys add -inout vdd 1
yosys add -inout vss 1
foreach cell [split [string trim [yosys tee -q -s result.string select -list t:sg13g2_*]] \n] {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VDD vdd
    yosys connect -port $cell VSS vss
}
yosys cd
yosys check -assert
# Clear the top flag, otherwise write_spice leaves the top level flat.
yosys setattr -mod -unset top encoder
set raw $out/encoder_raw.spice
yosys write_spice -big_endian -neg vss -pos vdd $raw

# BUS BITS AND CHECKS
set handle [open $raw r]
set lines [split [read -nonewline $handle] \n]
close $handle
set netlist {}
foreach line $lines {
    if {![string match {\**} $line]} {
        regsub -all {([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)} $line {\1\2} line
        regsub -nocase {^\.subckt} $line .subckt line
        regsub -nocase {^\.ends} $line .ends line
    }
    lappend netlist $line
}

set header ".subckt encoder clkd rst_n t3 t2 t1 t0 code2 code1 code0 vdd vss"
if {[lsearch -exact $netlist $header] < 0} {
    error "encoder.spice: subcircuit header is not '$header'"
}
foreach line $netlist {
    if {[regexp {^[Vv]} $line] || [regexp {_NC} $line]} {
        error "encoder.spice: jumper or unconnected pin in '$line'"
    }
    if {[regexp {^X\S+\s.*\s(\S+)$} $line -> type] && ![dict exists $subckt_ports $type]} {
        error "encoder.spice: $type is not a kit cell"
    }
}

set handle [open $out/encoder.spice w]
puts $handle [join $netlist \n]
close $handle
file delete $raw $stubs
