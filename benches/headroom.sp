* headroom: least saturation margin at zero and full-scale input, track and hold, comparators live
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, zero for one conversion, then -16 uA for two and +16 uA for two
vlevel level 0 pwl(0 0 {tper-1p} 0 {tper} -16 {3*tper-1p} -16 {3*tper} 16)

.control
let tperv = @vtper[dc]
* end of track and end of the decision window
* The first conversion starts from the operating point at zero input, so it is read at once.
* Each full-scale level is read on its second conversion, after the step has settled.
let t1 = tperv - 3.7n
let t2 = tperv - 0.3n
let t3 = 3*tperv - 3.7n
let t4 = 3*tperv - 0.3n
let t5 = 5*tperv - 3.7n
let t6 = 5*tperv - 0.3n
set sample_times = ( $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 )
let stop = 5*tperv
tran 20p $&stop
.endc
