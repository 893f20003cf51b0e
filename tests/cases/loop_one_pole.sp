loop: one pole, dc gain 100 and pole at 1 MHz
* expect pm_deg = 90.573 +- 0.1

* AMPLIFIER, 2 mS into 50 kOhm, so a loop gain of 100
* |T| = 1 at sqrt(100^2 - 1) MHz, so pm = 180 - atan(99.995) = 90.573 deg
gamp x 0 y 0 2m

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
