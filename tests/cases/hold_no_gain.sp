hold: the copy stays at 1 uA whatever the input
* expect-absent error_ua
* expect-text hold: the copy does not follow the input

* INPUT, -16 0 16 uA for two conversions each
blevel level 0 v = pwl(floor(time/20n), -1,-16, 0,-16, 1,0, 2,16, 5,16)

* GLITCH, in conversion 3
vglitch glitch 0 pwl(0 0 37n 0 38n 0.1 39n 0)

* COPY, in uA
bcopy copy 0 v = 1 + v(glitch)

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
