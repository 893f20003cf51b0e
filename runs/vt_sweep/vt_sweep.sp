* vt_sweep: gate switch threshold against its length at ss_cold
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0
.param vdd=1.08 jleg=15u gain=0.82

* MEMORY DEVICE at the largest leg current
vdd vdd 0 {vdd}
ileg 0 gate {jleg + 8u*gain}
xmem gate gate 0 0 sg13_lv_nmos w=5.6u l=2.7u ng=2

* SWITCHES, drain and source on a copy of the gate voltage
egate source 0 gate 0 1
xl130 source vdd source 0 sg13_lv_nmos w=1u l=0.13u
xl180 source vdd source 0 sg13_lv_nmos w=1u l=0.18u
xl250 source vdd source 0 sg13_lv_nmos w=1u l=0.25u
xl300 source vdd source 0 sg13_lv_nmos w=1u l=0.3u
xl350 source vdd source 0 sg13_lv_nmos w=1u l=0.35u
xl400 source vdd source 0 sg13_lv_nmos w=1u l=0.4u
xl500 source vdd source 0 sg13_lv_nmos w=1u l=0.5u
xl600 source vdd source 0 sg13_lv_nmos w=1u l=0.6u
xl800 source vdd source 0 sg13_lv_nmos w=1u l=0.8u
xl1000 source vdd source 0 sg13_lv_nmos w=1u l=1.0u

.control
set num_threads=1
op
let vgate = floor(1000*v(gate) + 0.5)/1000
let ileg = floor(100e6*@ileg[current] + 0.5)/100
let minimum = 0.15
let vswitch = v(vdd)
echo "vt_sweep: memory gate at $&vgate V for $&ileg uA, switch gate at $&vswitch V"
echo "vt_sweep: L/um	vth/V	vov/V	gon/(uS/um)"
let shortest = 0

* ngspice would read $len.nsg13_lv_nmos as one variable name, so the device name
* is built in a variable first. At zero drain voltage gds is the on conductance.
foreach len 130 180 250 300 350 400 500 600 800 1000
  set dev = "@n.xl$len"
  let length = $len/1000
  let vth = {$dev}.nsg13_lv_nmos[vth]
  let vov = floor(1000*(v(vdd) - v(gate) - vth) + 0.5)/1000
  let vth = floor(1000*vth + 0.5)/1000
  let gon = floor(10e6*{$dev}.nsg13_lv_nmos[gds] + 0.5)/10
  echo "vt_sweep: $&length	$&vth	$&vov	$&gon"
  if vov ge minimum and shortest eq 0
    let shortest = length
  end
end
if shortest gt 0
  echo "vt_sweep: shortest L with $&minimum V of overdrive is $&shortest um"
else
  echo "vt_sweep: no L gives $&minimum V of overdrive"
end
.endc
.end
