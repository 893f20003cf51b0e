* ramp: slow ramp across full scale and back, codes in order
.param fs=80e6
.param nup=80
.include benches/quantizer_bench.spice

* LEVEL, -20 uA to +20 uA and back in 0.5 uA steps, one a conversion
blevel level 0 v = -20 + 0.5*min(floor(time/{tper} + 1e-3), {2*nup} - floor(time/{tper} + 1e-3))

.control
set num_threads=1
save v(code2) v(code1) v(code0)
let tper = @vtper[dc]
let nconv = 161
let nturn = 80
let vhalf = @vdd[dc]/2
let stop = (nconv + 2.2)*tper
tran 50p $&stop
.endc
.include benches/measure/read_codes.inc
.include benches/measure/order_errors.inc
.end
