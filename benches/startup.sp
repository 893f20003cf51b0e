* startup: supply and reference ramp from zero in 200 ns with the clock running
.param fs=80e6
.param tper={1/fs}
.param tramp=200n
.include spice/quantizer.spice
.include spice/comparison_cell.spice
.include build/encoder/encoder.spice

* SUPPLIES AND REFERENCE, ramped
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
bmid mid 0 v = v(vdd)/2
iref iref 0 pwl(0 0 {tramp} 10u)
rref iref 0 1meg
cref iref 0 50f

* CLOCKS, at the ramping supply, 100 ps edges through 200 Ohm
vclk1 clk1 0 pulse(1 0 {tper-3.6n} 100p 100p {3.4n} {tper})
vclk2 clk2 0 pulse(0 1 {tper-3.25n} 100p 100p {2.9n} {tper})
bphi1 phi1_s 0 v = v(vdd)*v(clk1)
bphi2 phi2_s 0 v = v(vdd)*v(clk2)
brstn rstn_s 0 v = v(vdd)*(time > 250n)
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200
rrstn rstn_s rst_n 200
vtper tper 0 {tper}
vtramp tramp 0 {tramp}

* INPUT, Norton source on each leg at zero input
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f

xq vdd vss iinp iinn iref phi1 phi2 rst_n code2 code1 code0 t3 t2 t1 t0 quantizer
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(xq.xcell.vcms) v(xq.vcmref) v(vdd)
let tperv = @vtper[dc]
set tper = "$&tperv"
let readyv = 0.99*@vtramp[dc]
set t_ready = "$&readyv"

set t_end = 1u
set sensed_node = "xq.xcell.vcms"
set reference_node = "xq.vcmref"

* Steps of up to 100 ps and 8 periods in band give the same figure as 50 ps steps
* over the whole 1 us at tt and ff_cold. In that run the common mode's tail decayed
* steadily with about 110 ns, from 9.3 mV on entering the band to under 1 mV.
set tstep = 100p
set held_periods = 8
.endc
.include benches/measure/settle_run.inc
.include benches/measure/settle_time.inc
.end
