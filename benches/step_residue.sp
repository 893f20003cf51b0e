* step_residue: first conversion after input steps of 4 to 32 uA, up and down, comparators live
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, three conversions each, in uA
* Each pair of steps runs between levels symmetric about 0 uA. At ss_hot a fourth
* conversion moves a level by 0.02 uA at most, so three are enough to settle it.
vlevel level 0 pwl(0 -2 {3*tper-1p} -2 {3*tper} 2 {6*tper-1p} 2 {6*tper} -2 {9*tper-1p} -2
+ {9*tper} -4 {12*tper-1p} -4 {12*tper} 4 {15*tper-1p} 4 {15*tper} -4 {18*tper-1p} -4
+ {18*tper} -8 {21*tper-1p} -8 {21*tper} 8 {24*tper-1p} 8 {24*tper} -8 {27*tper-1p} -8
+ {27*tper} -16 {30*tper-1p} -16 {30*tper} 16 {33*tper-1p} 16 {33*tper} -16)

.control
set num_threads=1
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
let tperv = @vtper[dc]
set tper = "$&tperv"
let stop = 36*tperv
tran 50p $&stop
let dcopy = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]

* STEPS, first conversion after each, read against the last one at its level
set step_names = ( up_4 down_4 up_8 down_8 up_16 down_16 up_32 down_32 )
let step_first = vector(8)
let step_first[0] = 3
let step_first[1] = 6
let step_first[2] = 12
let step_first[3] = 15
let step_first[4] = 21
let step_first[5] = 24
let step_first[6] = 30
let step_first[7] = 33
let step_settled = step_first + 2
set worst_steps = ( up_32 down_32 )
set worst_name = "residue_32_ua"
set gain_low = 29
set gain_high = 32
set gain_span_ua = 32
.endc
.include benches/measure/step_residue.inc
.end
