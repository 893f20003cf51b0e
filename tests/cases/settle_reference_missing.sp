settle: no reference vector
* expect-absent settle_ns
* expect-text startup:

* REFERENCE
vref ref 0 0.6

* SENSED
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n)

.control
set num_threads=1
set tper = "10n"
set t_ready = "20n"
set nperiods = 30
tran 0.1n 300n 0 0.1n
let sensed = v(cm)
.endc
.include ../../benches/measure/settle_time.inc
.end
