# Input-referred noise of the quantizer in track, from .noise on signoff's threshold deck.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set source_run [lindex $argv 0]
set label [expr {[llength $argv] > 1 ? [lindex $argv 1] : $source_run}]
if {$source_run eq "" || ![file readable [file join $source_run run.sp]]} {
    puts stderr "usage: tclsh runs/noise/noise.tcl SIGNOFF_THRESHOLDS_RUN_FOLDER ?LABEL?"
    exit 2
}
set out [file join $root build runs noise]
file delete -force $out
file mkdir $out
file copy [file join $source_run cells.spice] $out
file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $out

# The circuit of the threshold deck at 0 uA, without its search. KLU is left out,
# because ngspice's .noise fails with it.
set handle [open [file join $source_run run.sp] r]
set text [read $handle]
close $handle
set circuit [string range $text 0 [expr {[string first "\n.control" $text] - 1}]]
if {$circuit eq "" || ![regsub -line {^(\.option .*)\mklu\M} $circuit {\1} circuit]} {
    puts stderr "noise: no circuit or no klu option in [file join $source_run run.sp]"
    exit 1
}
set handle [open [file join $out noise.sp] w]
puts $handle $circuit
puts $handle {
* AC input between the legs, beside the bench's Norton sources
iac iinp iinn dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e3 1e3
let gain = mag(v(xq.xp1) - v(xq.xn1))
set gain = "$&gain"
noise v(xq.xp1, xq.xn1) iac dec 20 1e3 1e10 1
setplot noise2
let output_rms = onoise_total
let input_rms_ua = onoise_total/$gain*1e6
echo "noise: output_rms_v $&output_rms gain_ohm $gain input_rms_ua $&input_rms_ua"
.endc
.end}
close $handle
cd $out
exec env PDK=ihp-sg13g2 ngspice -b noise.sp > noise.log 2>@1
set handle [open noise.log r]
set log [read $handle]
close $handle
if {![regexp -line {^noise: output_rms_v (\S+) gain_ohm (\S+) input_rms_ua (\S+)$} $log -> output gain rms]
        || ![string is double -strict $rms] || $gain <= 0} {
    puts stderr "noise: no figure, see [file join $out noise.log]"
    exit 1
}
set line "run [clock format [clock seconds] -format %Y-%m-%d -gmt 1], .noise on signoff's threshold deck of $label\
at 0 uA in track (runs/noise/noise.tcl): the -4 uA comparator's summing nodes carry $output V rms\
from 1 kHz to 10 GHz, over a gain of $gain Ohm from the input at 1 kHz, so $rms uA rms at the input"
set handle [open [file join $root runs noise result.txt] w]
puts $handle $line
close $handle
puts $line
