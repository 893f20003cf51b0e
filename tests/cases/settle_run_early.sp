settle run: 500 mV decaying with a 20 ns time constant, decided 16 periods after it settles
* expect settle_ns = 86.3 +- 0.01
* expect run_end_ns = 260 +- 0.2

* REFERENCE
vref ref 0 0.6

* SENSED, within 10 mV from the sample at 106.3 ns; the sixteenth sample after
* t_ready - 160 ns is the one at 256.3 ns, so the check at 260 ns ends the run.
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n)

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
