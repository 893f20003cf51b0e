settle run: the sensed node not named
* expect-absent run_end_ns
* expect-absent settle_ns
* expect-text settle run: sensed_node is not set

* REFERENCE
vref ref 0 0.6

* SENSED
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n)

.control
set num_threads=1
set tper = "10n"
set t_ready = "20n"
set t_end = "1u"
set tstep = "0.1n"
set held_periods = 16
set reference_node = "ref"

* A simulation of its own, so that ngspice ends normally without the run
op
.endc
.include ../../benches/measure/settle_run.inc
.include ../../benches/measure/settle_time.inc
.end
