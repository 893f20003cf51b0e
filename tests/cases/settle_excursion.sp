settle: the settled common mode leaves the 10 mV band for one sample
* expect settle_ns = 146.3 +- 0.01

* REFERENCE
vref ref 0 0.6

* SENSED, settled from the sample at 106.3 ns, then 30 mV off from 150 ns to 160 ns
* The sample at 156.3 ns restarts the count, so the next one at 166.3 ns is taken.
vbump bump 0 pwl(0 0 150n 0 150.1n 30m 159.9n 30m 160n 0)
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n) + v(bump)

.control
set num_threads=1
set tper = "10n"
set t_ready = "20n"
set nperiods = 30
tran 0.1n 300n 0 0.1n
let sensed = v(cm)
let reference = v(ref)
.endc
.include ../../benches/measure/settle_time.inc
.end
