settle run: the sensed common mode ends 20 mV off, so the run goes to its end
* expect run_end_ns = 400 +- 0.01
* expect-absent settle_ns
* expect-text startup: the common mode never settled within 10 mV

* REFERENCE
vref ref 0 0.6

* SENSED
bsensed cm 0 v = 0.62 + 0.5*exp(-max(time - 20n, 0)/20n)

.control
set num_threads=1
set tper = "10n"
set t_ready = "20n"
set t_end = "400n"
set tstep = "0.1n"
set held_periods = 16
set sensed_node = "cm"
set reference_node = "ref"
.endc
.include ../../benches/measure/settle_run.inc
.include ../../benches/measure/settle_time.inc
.end
