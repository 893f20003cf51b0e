* steps: input stepped and held 2 uA from each threshold, up and back down
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, two conversions each, in uA
vlevel level 0 pwl(0 -14 {2*tper-1p} -14 {2*tper} -10 {4*tper-1p} -10 {4*tper} -6 {6*tper-1p} -6
+ {6*tper} -2 {8*tper-1p} -2 {8*tper} 2 {10*tper-1p} 2 {10*tper} 6 {12*tper-1p} 6 {12*tper} 10
+ {14*tper-1p} 10 {14*tper} 14 {16*tper-1p} 14 {16*tper} 10 {18*tper-1p} 10 {18*tper} 6
+ {20*tper-1p} 6 {20*tper} 2 {22*tper-1p} 2 {22*tper} -2 {24*tper-1p} -2 {24*tper} -6
+ {26*tper-1p} -6 {26*tper} -10 {28*tper-1p} -10 {28*tper} -14)

.control
set num_threads=1
save v(t3) v(t2) v(t1) v(t0) v(code2) v(code1) v(code0)
let tper = @vtper[dc]
let nconv = 30
let vhalf = @vdd[dc]/2
let levels = vector(15)
let levels[0] = -14
let levels[1] = -10
let levels[2] = -6
let levels[3] = -2
let levels[4] = 2
let levels[5] = 6
let levels[6] = 10
let levels[7] = 14
let levels[8] = 10
let levels[9] = 6
let levels[10] = 2
let levels[11] = -2
let levels[12] = -6
let levels[13] = -10
let levels[14] = -14
set per_level = 2
let stop = (nconv + 2.2)*tper
tran 50p $&stop
.endc
.include benches/measure/read_codes.inc
.include benches/measure/decisions.inc
.end
