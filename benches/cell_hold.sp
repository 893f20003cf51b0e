* cell_hold: held-current error of a copy beside the drawn comparison cell
.param fs=80e6
.param tper={1/fs}
.include spice/comparison_cell.spice
.include build/xschem/bias.spice
.include build/xschem/clock_driver.spice
.include build/xschem/mem_copy.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f

* CLOCKS, 100 ps edges through 200 Ohm
vphi1 phi1_s 0 pulse({vdd} 0 {tper-3.6n} 100p 100p {3.4n} {tper})
vphi2 phi2_s 0 pulse(0 {vdd} {tper-3.25n} 100p 100p {2.9n} {tper})
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200
vtper tper 0 {tper}

* INPUT, a Norton source on each leg
bip mid iinp i = 0.5e-6*v(level)
bin mid iinn i = -0.5e-6*v(level)
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f

* LEVELS, two conversions each, then 0 uA stepped to 4 uA 1 ns into the hold of conversion 11
vlevel level 0 pwl(0 -16 {2*tper-1p} -16 {2*tper} -8 {4*tper-1p} -8 {4*tper} 0 {6*tper-1p} 0
+ {6*tper} 8 {8*tper-1p} 8 {8*tper} 16 {10*tper-1p} 16 {10*tper} 0
+ {12*tper-3.6n+1n} 0 {12*tper-3.6n+1.1n} 4)

xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias
xclk vdd vss phi1 phi2 p1 p1b rst clkd clock_driver
xcell vdd vss iinp iinn p1 p1b rst vbp vbn vbnc vcmref mid mid t gp gn comparison_cell

* COPIES on gp and gn as in the quantizer, the first one measured, with every
* summing node held at mid supply
xcopy1 vss gp gn vbnc mid mid mem_copy
xcopy2 vss gp gn vbnc mid mid mem_copy
xcopy3 vss gp gn vbnc mid mid mem_copy
xcopycm vss gp gn vbnc mid mid mem_copy
.option method=gear reltol=1e-4

.control
set num_threads=1
save @n.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xcopy1.xcn.nsg13_lv_nmos[ids]
let tperv = @vtper[dc]
set tper = "$&tperv"
let stop = 13*tperv
tran 20p $&stop
let dcopy = @n.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xcopy1.xcn.nsg13_lv_nmos[ids]
set held = ( 1 3 5 7 9 11 )
set gain_low = 1
set gain_high = 9
set gain_span_ua = 32
.endc
.include benches/measure/hold_error.inc
.end
