* input_tau: time constant of the memory cell input at ss_hot
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include build/xschem/bias.spice
.include build/xschem/mem_core.spice
.include build/xschem/cmfb_ota.spice
.include build/xschem/mem_copy.spice
.temp 70
.param vdd=1.08

* SUPPLIES, REFERENCE AND SWITCHES IN TRACK
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f
vp1 p1 0 {vdd}
vp1b p1b 0 0

* INPUT, Norton source on each leg
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f
* The source across the legs drives iin = 2*istep, so its ac value is 0.5.
istep iinn iinp dc 0 ac 0.5 pulse(0 0.5u 1n 10p 10p 1 2)

* CELL AND CMFB
xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias
xmem vdd vss iinp iinn gp gn p1 p1b vcmfb vbp vcms mem_core
xota vdd vss vcms vcmref vbn vcmfb cmfb_ota

* LOADS, the measured copy and four more
vxp xp 0 0.6
vxn xn 0 0.6
vsum xsum 0 0.6
xc1 vss gp gn vbnc xp xn mem_copy
xc2 vss gp gn vbnc xsum xsum mem_copy
xc3 vss gp gn vbnc xsum xsum mem_copy
xc4 vss gp gn vbnc xsum xsum mem_copy
xc5 vss gp gn vbnc xsum xsum mem_copy
.option method=gear reltol=1e-4 noinit

.control
set num_threads=1
echo "input_tau: ss_hot at 1.08 V and 70 C, tau budget 4.8 ns"

* AC
ac dec 50 1e5 1e10
let gain = mag(i(vxp) - i(vxn))
let corner = gain[0]/sqrt(2)
meas ac f3db when gain=corner fall=1
let tau_ac = floor(1e12/(2*pi*f3db) + 0.5)/1000
echo "input_tau: tau $&tau_ac ns from the -3 dB frequency"

* SETTLED VALUES, iin from 0 to 4 uA
dc istep 0 2u 0.5u
let copy = i(vxp) - i(vxn)
let settled = copy - copy[0]
set dcplot = "$curplot"
let gain = floor(1e3*abs(settled[1])/1u + 0.5)/1000
echo "input_tau: gain $&gain from iin to the differential copy current"

* 1 UA STEP
tran 5p 40n
let rise = (i(vxp) - i(vxn) - {$dcplot}.copy[0])/{$dcplot}.settled[1]
meas tran t63 when rise=0.632 rise=1
let tau_tran = floor(1e12*(t63 - 1n) + 0.5)/1000
echo "input_tau: tau $&tau_tran ns from the 63% point of a 1 uA step"

* 4 UA STEP
alter @istep[pulse] = [ 0 2u 1n 10p 10p 1 2 ]
tran 5p 40n
let rise = (i(vxp) - i(vxn) - {$dcplot}.copy[0])/{$dcplot}.settled[4]
meas tran rise9 find rise at=10n
let residual = floor(4000*(1 - rise9) + 0.5)/1000
echo "input_tau: residual $&residual uA in iin, 9.0 ns after a 4 uA step"
.endc
.end
