* power: supply power with the input alternating between -14 uA and +14 uA
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVEL, changing sign each conversion
blevel level 0 v = 14*(2*(floor(time/{tper} + 1e-3) - 2*floor((time/{tper} + 1e-3)/2)) - 1)

.control
set num_threads=1
save i(vdd)
let tperv = @vtper[dc]
set tper = "$&tperv"
set first_period = 4
set periods = 16
let stop = 20*tperv
tran 50p $&stop
.endc
.include benches/measure/supply_power.inc
.end
