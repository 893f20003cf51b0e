# Stops the build with a clear message when a tool or the kit is missing.
set missing {}
foreach tool {ngspice xschem yosys magic signoff iverilog vvp} {
    if {[auto_execok $tool] eq ""} { lappend missing $tool }
}
if {[llength $missing]} {
    puts stderr "error: not found on PATH: [join $missing {, }]"
    exit 1
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "error: PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2"
    exit 1
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
foreach need {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/xschem/xschemrc libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib} {
    if {![file exists [file join $kit $need]]} {
        puts stderr "error: the kit under PDK_ROOT lacks $need"
        exit 1
    }
}
