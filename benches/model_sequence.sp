* model_sequence: the quantizer on a new level every conversion
* benches/model.tcl writes the input source vlevel and the vector levels ahead of this deck.
.param fs=80e6
.include benches/quantizer_bench.spice

.control
set num_threads=1
save v(t3) v(t2) v(t1) v(t0) v(code2) v(code1) v(code0)
let tper = @vtper[dc]
let nconv = length(levels)
let vhalf = @vdd[dc]/2
set per_level = 1
let stop = (nconv + 2.2)*tper
tran 50p $&stop
.endc
.include benches/measure/read_codes.inc
.include benches/measure/decisions.inc
