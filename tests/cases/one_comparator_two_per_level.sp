one comparator: two conversions a level, high in conversion 1 at 2 uA
* expect wrong_decisions = 1

* LEVEL, 2 6 2 uA for two conversions each
blevel level 0 v = pwl(floor(time/20n), -1,2, 0,2, 1,6, 2,2, 10,2)

* COMPARATOR
bt t 0 v = 1.2*((v(level) > 4) + (time > 10n)*(time < 20n))

.control
set num_threads=1
let tper = 10n
let nconv = 6
let vhalf = 0.6
let threshold = 4
let levels = vector(3)
set per_level = 2
let levels[0] = 2
let levels[1] = 6
let levels[2] = 2
set decision = t
tran 0.1n 70n 0 0.1n
.endc
.include ../../benches/measure/one_comparator.inc
.end
