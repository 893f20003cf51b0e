* hold: held-current error of a copy outside the drawn cell, comparators live
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, two conversions each, then 0 uA stepped to 4 uA 1 ns into the hold of conversion 11
vlevel level 0 pwl(0 -16 {2*tper-1p} -16 {2*tper} -8 {4*tper-1p} -8 {4*tper} 0 {6*tper-1p} 0
+ {6*tper} 8 {8*tper-1p} 8 {8*tper} 16 {10*tper-1p} 16 {10*tper} 0
+ {12*tper-3.6n+1n} 0 {12*tper-3.6n+1.1n} 4)

.control
set num_threads=1
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
let tperv = @vtper[dc]
set tper = "$&tperv"
let stop = 13*tperv
tran 20p $&stop
let dcopy = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
set held = ( 1 3 5 7 9 11 )
set gain_low = 1
set gain_high = 9
set gain_span_ua = 32
.endc
.include benches/measure/hold_error.inc
.end
