decisions: five levels for four conversions each, read as if two
* expect-absent wrong_decisions
* expect-absent wrong_codes
* expect-text decisions: per_level 2 and the levels do not cover 20 conversions

* LEVEL, -14 -8 0 8 14 uA for four conversions each
blevel level 0 v = pwl(floor(time/40n), -1,-14, 0,-14, 1,-8, 2,0, 3,8, 4,14, 10,14)

* COMPARATORS
bt0 t0 0 v = 1.2*(v(level) > -12)
bt1 t1 0 v = 1.2*(v(level) > -4)
bt2 t2 0 v = 1.2*(v(level) > 4)
bt3 t3 0 v = 1.2*(v(level) > 12)

* CODES, the count of each level from two periods later
bcount count 0 v = pwl(floor((time - 20n)/40n), -1,0, 0,0, 1,1, 2,2, 3,3, 4,4, 10,4)
bcode2 code2 0 v = 1.2*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))
bcode1 code1 0 v = 1.2*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))
bcode0 code0 0 v = 1.2*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))

.control
set num_threads=1
let tper = 10n
let nconv = 20
let vhalf = 0.6
let levels = vector(5)
set per_level = 2
let levels[0] = -14
let levels[1] = -8
let levels[2] = 0
let levels[3] = 8
let levels[4] = 14
tran 0.1n 230n 0 0.1n
.endc
.include ../../benches/measure/read_codes.inc
.include ../../benches/measure/decisions.inc
.end
