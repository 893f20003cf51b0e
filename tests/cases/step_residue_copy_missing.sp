step_residue: no dcopy vector
* expect-absent residue_32_ua
* expect-absent residue_up_4
* expect-text step_residue: a current could not be read

* INPUT, -2 2 -2 -16 16 -16 uA for three conversions each
blevel level 0 v = pwl(floor(time/30n), -1,-2, 0,-2, 1,2, 2,-2, 3,-16, 4,16, 5,-16, 10,-16)

* COPY, in uA
bcopy copy 0 v = 0.5*v(level)

.control
set num_threads=1
set tper = "10n"
tran 20p 182n 0 20p
set step_names = ( up_4 down_4 up_32 down_32 )
let step_first = vector(4)
let step_first[0] = 3
let step_first[1] = 6
let step_first[2] = 12
let step_first[3] = 15
let step_settled = step_first + 2
set worst_steps = ( up_32 down_32 )
set worst_name = "residue_32_ua"
set gain_low = 11
set gain_high = 14
set gain_span_ua = 32
.endc
.include ../../benches/measure/step_residue.inc
.end
