step_residue: the larger residues after the up step, the larger excess after the down step
* The up step's decision and copy residues have opposite signs: its excess is
* |4.5| - |-3| = 1.5, not |4.5 - -3| = 7.5.
* expect residue_up_32 = -3 +- 0.01
* expect residue_down_32 = 0.5 +- 0.01
* expect residue_up_8 = 0.2 +- 0.01
* expect residue_down_4 = -0.4 +- 0.01
* expect decision_residue_up_32 = 4.5 +- 0.01
* expect decision_residue_down_32 = 3 +- 0.01
* expect decision_residue_up_8 = 1.5 +- 0.01
* expect decision_residue_down_4 = -0.7 +- 0.01
* expect residue_32_ua = 3 +- 0.01
* expect decision_residue_32_ua = 4.5 +- 0.01
* expect decision_excess_32_ua = 2.5 +- 0.01

* The stand-in quantizer and its sequence of levels are described in the stub. Steps:
* up_32 (-16 to 16 uA, comparator 3), down_32 (16 to -16, comparator 0), up_8 (-2 to 6,
* comparator 2) and down_4 (6 to 2, comparator 2). The release alternates between 0.4 and
* 1.3 ns after phi1 falls, and a summing-node or copy read at another time doubles a residue.
.include step_residue/quantizer_stub.inc
xq quantizer_stub dup32=4.5 cup32=-3 ddown32=3 cdown32=0.5 dup8=1.5 cup8=0.2 ddown4=-0.7 cdown4=-0.4

.control
set num_threads=1
set tper = "10n"
tran 20p 301n 0 20p
let vhalf = 0.6
let dcopy0 = v(xq.copy0)*1e-6
let dcopy2 = v(xq.copy2)*1e-6
let dcopy3 = v(xq.copy3)*1e-6
set step_names = ( up_32 down_32 up_8 down_4 )
let step_first = vector(4)
let step_first[0] = 3
let step_first[1] = 6
let step_first[2] = 24
let step_first[3] = 27
let step_settled = step_first + 2
let step_comp = vector(4)
let step_comp[0] = 3
let step_comp[1] = 0
let step_comp[2] = 2
let step_comp[3] = 2
let decide_low = vector(4)
let decide_low[0] = 11
let decide_low[1] = -1
let decide_low[2] = 29
let decide_low[3] = 20
let decide_high = vector(4)
let decide_high[0] = 14
let decide_high[1] = -1
let decide_high[2] = 26
let decide_high[3] = 17
set decide_span_ua = 4
set copy_low = 2
set copy_high = 5
set copy_span_ua = 32
set worst_steps = ( up_32 down_32 )
set worst_name = "residue_32_ua"
set decision_worst_name = "decision_residue_32_ua"
set excess_name = "decision_excess_32_ua"
.endc
.include ../../benches/measure/step_residue.inc
.end
