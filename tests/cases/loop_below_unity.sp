loop: one pole, dc gain 0.5
* expect-absent pm_deg
* expect-text cmfb: the loop gain never crosses unity

* AMPLIFIER, 10 uS into 50 kOhm, so a loop gain of 0.5
gamp x 0 y 0 10u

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
