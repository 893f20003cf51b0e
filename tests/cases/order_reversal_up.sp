order: one reversal on the up slope, 2 then 1 at conversions 3 and 4
* expect order_errors = 1
* expect-text codes 0 0 1 2 1 2 3 3 4 4 4 3 3 2 2 1 1 0 0

* CODE OF CONVERSION N, registered from (n + 2) tper
bcount count 0 v = pwl(floor(time/10n) - 2, -10,0,
+ 0,0, 1,0, 2,1, 3,2, 4,1, 5,2, 6,3, 7,3, 8,4, 9,4,
+ 10,4, 11,3, 12,3, 13,2, 14,2, 15,1, 16,1, 17,0, 18,0, 30,0)

* BINARY BITS OF THE COUNT
bcode2 code2 0 v = 1.2*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))
bcode1 code1 0 v = 1.2*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))
bcode0 code0 0 v = 1.2*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))

.control
set num_threads=1
let tper = 10n
let nconv = 19
let nturn = 9
let vhalf = 0.6
tran 0.1n 220n 0 0.1n
.endc
.include ../../benches/measure/read_codes.inc
.include ../../benches/measure/order_errors.inc
.end
