one comparator: its output node missing
* expect-absent wrong_decisions
* expect-text one comparator: its output t could not be read

* LEVEL, 2 6 6 2 uA for four conversions each
blevel level 0 v = pwl(floor(time/40n), -1,2, 0,2, 1,6, 2,6, 3,2, 10,2)

* COMPARATOR, on another node
bt other 0 v = 1.2*(v(level) > 4)

.control
set num_threads=1
let tper = 10n
let nconv = 16
let vhalf = 0.6
let threshold = 4
let levels = vector(4)
set per_level = 4
let levels[0] = 2
let levels[1] = 6
let levels[2] = 6
let levels[3] = 2
set decision = t
tran 0.1n 170n 0 0.1n
.endc
.include ../../benches/measure/one_comparator.inc
.end
