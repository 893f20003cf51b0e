* steps: input stepped and held 2 uA from each threshold, up and back down
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, four conversions each, in uA
vlevel level 0 pwl(0 -14 {4*tper-1p} -14 {4*tper} -10 {8*tper-1p} -10 {8*tper} -6 {12*tper-1p} -6
+ {12*tper} -2 {16*tper-1p} -2 {16*tper} 2 {20*tper-1p} 2 {20*tper} 6 {24*tper-1p} 6 {24*tper} 10
+ {28*tper-1p} 10 {28*tper} 14 {32*tper-1p} 14 {32*tper} 14 {36*tper-1p} 14 {36*tper} 10
+ {40*tper-1p} 10 {40*tper} 6 {44*tper-1p} 6 {44*tper} 2 {48*tper-1p} 2 {48*tper} -2 {52*tper-1p} -2
+ {52*tper} -6 {56*tper-1p} -6 {56*tper} -10 {60*tper-1p} -10 {60*tper} -14)

.control
set num_threads=1
save v(t3) v(t2) v(t1) v(t0) v(code2) v(code1) v(code0)
let tper = @vtper[dc]
let nconv = 64
let vhalf = @vdd[dc]/2
let levels = vector(16)
let levels[0] = -14
let levels[1] = -10
let levels[2] = -6
let levels[3] = -2
let levels[4] = 2
let levels[5] = 6
let levels[6] = 10
let levels[7] = 14
let levels[8] = 14
let levels[9] = 10
let levels[10] = 6
let levels[11] = 2
let levels[12] = -2
let levels[13] = -6
let levels[14] = -10
let levels[15] = -14
let stop = (nconv + 2.2)*tper
tran 50p $&stop
.endc
.include benches/measure/read_codes.inc
.include benches/measure/decisions.inc
.end
