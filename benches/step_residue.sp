* step_residue: first conversion after input steps of 8, 16 and 32 uA, up and down, read at the decision and in the copy
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, in uA, three conversions each unless marked
* Each step lands next to the comparator it is read at, with the residue pushing toward
* the wrong side: a step up 2 uA above a threshold, a step down 2 uA below one. The
* full-scale steps land 4 uA beyond the +12 and -12 uA thresholds. The levels 2 uA each
* side of -12 and +12 uA give those comparators' gains, and -16 and +16 uA the copies'.
*   conversions  level  role
*    0 -  2      -16    copies' gain, low
*    3 -  6       16    up_32 (4 conversions), read at +12 uA; copies' gain, high
*    7 - 10      -16    down_32 (4 conversions), read at -12 uA
*   11 - 12       -6    (2 conversions)
*   13 - 15      -14    down_8, read at -12 uA; gain of -12 uA, low
*   16 - 18      -10    gain of -12 uA, high
*   19 - 20        2    (2 conversions)
*   21 - 23      -14    down_16, read at -12 uA
*   24 - 25       -2    (2 conversions)
*   26 - 28       14    up_16, read at +12 uA; gain of +12 uA, high
*   29 - 31       10    gain of +12 uA, low
*   32 - 33        6    (2 conversions)
*   34 - 36       14    up_8, read at +12 uA
* A settled level is read at the last conversion at that level. The full-scale steps
* get four conversions and a level that only starts a step gets two, so that every
* step starts from a level the copy has settled to.
vlevel level 0 pwl(0 -16 {3*tper-1p} -16 {3*tper} 16 {7*tper-1p} 16 {7*tper} -16 {11*tper-1p} -16
+ {11*tper} -6 {13*tper-1p} -6 {13*tper} -14 {16*tper-1p} -14 {16*tper} -10 {19*tper-1p} -10
+ {19*tper} 2 {21*tper-1p} 2 {21*tper} -14 {24*tper-1p} -14 {24*tper} -2 {26*tper-1p} -2
+ {26*tper} 14 {29*tper-1p} 14 {29*tper} 10 {32*tper-1p} 10 {32*tper} 6 {34*tper-1p} 6
+ {34*tper} 14)

.control
set num_threads=1
* Comparator 0 (-12 uA) is the drawn cell's, whose copy has no stable device name in
* the extraction; every copy sits on the same held gates, so its copy current is read
* from xcopy1's.
save v(xq.rst) v(xq.xp0) v(xq.xn0) v(xq.xp3) v(xq.xn3)
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
save @n.xq.xcopy3.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy3.xcn.nsg13_lv_nmos[ids]
let tperv = @vtper[dc]
set tper = "$&tperv"
let stop = 37*tperv
tran 50p $&stop
let vhalf = @vdd[dc]/2
let dcopy0 = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
let dcopy3 = @n.xq.xcopy3.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy3.xcn.nsg13_lv_nmos[ids]

* STEPS: first conversion, settled conversion and comparator read
set step_names = ( up_8 down_8 up_16 down_16 up_32 down_32 )
let step_first = vector(6)
let step_settled = vector(6)
let step_comp = vector(6)
let step_first[0] = 34
let step_settled[0] = 36
let step_comp[0] = 3
let step_first[1] = 13
let step_settled[1] = 15
let step_comp[1] = 0
let step_first[2] = 26
let step_settled[2] = 28
let step_comp[2] = 3
let step_first[3] = 21
let step_settled[3] = 23
let step_comp[3] = 0
let step_first[4] = 3
let step_settled[4] = 6
let step_comp[4] = 3
let step_first[5] = 7
let step_settled[5] = 10
let step_comp[5] = 0

* GAINS: the summing nodes' from 2 uA each side of the threshold, the copies' from full scale
* The summing nodes' difference follows a straight line through these levels out to 4 uA
* from the threshold. In a hand run of this deck at tt on the schematic, the settled
* difference at 16 uA (+12 uA comparator) and -16 uA (-12 uA comparator) lay within
* 0.2 mV of the line, at 6.0 and 6.7 mV per uA.
let decide_low = vector(4)*0 - 1
let decide_high = vector(4)*0 - 1
let decide_low[0] = 15
let decide_high[0] = 18
let decide_low[3] = 31
let decide_high[3] = 28
set decide_span_ua = 4
set copy_low = 2
set copy_high = 6
set copy_span_ua = 32

set worst_steps = ( up_32 down_32 )
set worst_name = "residue_32_ua"
set decision_worst_name = "decision_residue_32_ua"
set excess_name = "decision_excess_32_ua"
.endc
.include benches/measure/step_residue.inc
.end
