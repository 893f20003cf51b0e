step_residue: residues of -0.8, 0.4, -1.2 and 2 uA at a gain of 0.5, the larger 32 uA one later
* expect residue_up_4 = -0.8 +- 0.01
* expect residue_down_4 = 0.4 +- 0.01
* expect residue_up_32 = -1.2 +- 0.01
* expect residue_down_32 = 2 +- 0.01
* expect residue_32_ua = 2 +- 0.01

* INPUT, -2 2 -2 -16 16 -16 uA for three conversions each
blevel level 0 v = pwl(floor(time/30n), -1,-2, 0,-2, 1,2, 2,-2, 3,-16, 4,16, 5,-16, 10,-16)

* RESIDUES, in uA at the input, from 4 ns into the first conversion after each step
* They double from 6.4 ns, just after phi1 falls, so a read in hold is off by 2.
vglitch glitch 0 pwl(0 0 33.99n 0 34n -0.8 36.39n -0.8 36.4n -1.6 39.99n -1.6 40n 0
+ 63.99n 0 64n 0.4 66.39n 0.4 66.4n 0.8 69.99n 0.8 70n 0
+ 123.99n 0 124n -1.2 126.39n -1.2 126.4n -2.4 129.99n -2.4 130n 0
+ 153.99n 0 154n 2 156.39n 2 156.4n 4 159.99n 4 160n 0)

* COPY, in uA
bcopy copy 0 v = 0.5*(v(level) + v(glitch))

.control
set num_threads=1
set tper = "10n"
tran 20p 182n 0 20p
let dcopy = v(copy)*1e-6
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
