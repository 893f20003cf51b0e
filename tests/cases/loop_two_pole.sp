loop: poles at 1 MHz and 100 MHz, dc gain 100
* expect pm_deg = 52.56 +- 0.3

* AMPLIFIER, unity stage with a 100 MHz pole, then 2 mS into 50 kOhm
* |T| = 1 at 78.61 MHz, so pm = 180 - atan(78.61) - atan(0.7861) = 52.56 deg
gstage 0 m y 0 1m
rm m 0 1k
cm m 0 1.59155p
gamp x 0 m 0 2m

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
