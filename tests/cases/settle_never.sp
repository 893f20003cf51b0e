settle: the sensed common mode ends 20 mV off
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
set nperiods = 30
tran 0.1n 300n 0 0.1n
let sensed = v(cm)
let reference = v(ref)
.endc
.include ../../benches/measure/settle_time.inc
.end
