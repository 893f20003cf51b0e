* model_settle: the memory's residue of a full-scale step at the end of one track phase
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVEL, -16 uA at the DC point, +16 uA from 0.1 ns
vlevel level 0 pwl(0 -16 0.1n -16 0.2n 16)

.control
set num_threads=1
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
let tperv = @vtper[dc]
let tread = tperv - 3.6n - 0.1n
tran 20p $&tread
let dcopy = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
let start = dcopy[0]
let stepped = 1e30
meas tran stepped find dcopy at=$&tread
echo "settle $&start $&stepped"
.endc
