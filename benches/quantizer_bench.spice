* Bench around the quantizer: supplies, reference, clocks and the input source.
* The deck sets fs and drives node level with the input current in uA. A deck may
* set tshift to bring the first fall of phi1 earlier than one period.
.include spice/quantizer.spice
.include spice/comparison_cell.spice
.include build/encoder/encoder.spice
.param tper={1/fs}
.param tshift=0

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f

* CLOCKS, 100 ps edges through 200 Ohm
vphi1 phi1_s 0 pulse({vdd} 0 {tper-3.6n-tshift} 100p 100p {3.4n} {tper})
vphi2 phi2_s 0 pulse(0 {vdd} {tper-3.25n-tshift} 100p 100p {2.9n} {tper})
vrstn rstn_s 0 pwl(0 0 5n 0 5.1n {vdd})
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200
rrstn rstn_s rst_n 200
vtper tper 0 {tper}
vtshift tshift 0 {tshift}

* INPUT, a Norton source on each leg
bip mid iinp i = 0.5e-6*v(level)
bin mid iinn i = -0.5e-6*v(level)
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f

xq vdd vss iinp iinn iref phi1 phi2 rst_n code2 code1 code0 t3 t2 t1 t0 quantizer
.option method=gear reltol=1e-4
