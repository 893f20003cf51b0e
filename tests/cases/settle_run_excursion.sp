settle run: the settled common mode leaves the 10 mV band for one sample
* expect settle_ns = 146.3 +- 0.01
* expect run_end_ns = 340 +- 0.2

* REFERENCE
vref ref 0 0.6

* SENSED, settled from the sample at 106.3 ns, then 30 mV off from 150 ns to 160 ns
* Sixteen samples in band from 166.3 ns end the run at the check at 340 ns.
vbump bump 0 pwl(0 0 150n 0 150.1n 30m 159.9n 30m 160n 0)
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n) + v(bump)

.control
set num_threads=1
set tper = "10n"
set t_ready = "20n"
set t_end = "1u"
set tstep = "0.1n"
set held_periods = 16
set sensed_node = "cm"
set reference_node = "ref"
.endc
.include ../../benches/measure/settle_run.inc
.include ../../benches/measure/settle_time.inc
.end
