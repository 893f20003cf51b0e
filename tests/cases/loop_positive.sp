loop: one pole, dc gain 100 with positive feedback
* expect-absent pm_deg
* expect-text cmfb: the loop is positive feedback at low frequency

* AMPLIFIER, 2 mS into 50 kOhm, non-inverting
gamp 0 x y 0 2m

* BREAK POINT, 50 kOhm at x and at y, 1 MHz pole at x
rx x 0 100k
cx x 0 3.18310p
ry y 0 100k
vinj x y dc 0 ac 0
iinj 0 y dc 0 ac 0

.control
set num_threads=1
set probe_x = "x"
set probe_y = "y"
set ac_args = "dec 20 1e3 1e10"
.endc
.include ../../benches/measure/loop_gain.inc
.end
