settle: 500 mV decaying with a 20 ns time constant from t_ready
* expect settle_ns = 86.3 +- 0.01

* REFERENCE
vref ref 0 0.6

* SENSED, within 10 mV from 20 ns + 20 ns*ln(50) = 98.2 ns
* The samples fall at 6.3 ns + n*10 ns, so the first one settled is at 106.3 ns.
bsensed cm 0 v = 0.6 + 0.5*exp(-max(time - 20n, 0)/20n)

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
