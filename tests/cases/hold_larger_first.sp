hold: glitches of -0.3 uA in conversion 3 and +0.1 uA in conversion 5 at a gain of 0.5
* expect error_ua = 0.6 +- 0.001

* INPUT, -16 0 16 uA for two conversions each
blevel level 0 v = pwl(floor(time/20n), -1,-16, 0,-16, 1,0, 2,16, 5,16)

* GLITCHES, peaks in the hold windows from 36.8 ns to 39.75 ns and from 56.8 ns to 59.75 ns
* Referred to the input at a gain of 0.5 they are 0.6 uA and 0.2 uA.
vglitch glitch 0 pwl(0 0 37n 0 38n -0.3 39n 0 57n 0 58n 0.1 59n 0)

* COPY, in uA
bcopy copy 0 v = 0.5*v(level) + v(glitch)

.control
set num_threads=1
set tper = "10n"
tran 20p 62n 0 20p
let dcopy = v(copy)*1e-6
set held = ( 1 3 5 )
set gain_low = 1
set gain_high = 5
set gain_span_ua = 32
.endc
.include ../../benches/measure/hold_error.inc
.end
