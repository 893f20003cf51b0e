hold: -0.2 uA then +0.6 uA in the hold of conversion 3 at a gain of 2
* expect error_ua = 0.3 +- 0.001

* INPUT, -16 0 16 uA for two conversions each
blevel level 0 v = pwl(floor(time/20n), -1,-16, 0,-16, 1,0, 2,16, 5,16)

* GLITCHES, -0.2 uA and +0.6 uA in one hold window, so 0.3 uA at the input
vglitch glitch 0 pwl(0 0 37n 0 37.5n -0.2 38n 0 38.5n 0.6 39n 0)

* COPY, in uA
bcopy copy 0 v = 2*v(level) + v(glitch)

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
