* model_settle: the first conversion after a full-scale step, in the copy and at the decision
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVEL, -16 uA at the DC point and +16 uA from 0.1 ns, mirrored with vdirection at -1
vdirection direction 0 dc 1
vramp ramp 0 pwl(0 -16 0.1n -16 0.2n 16)
blevel level 0 v = v(direction)*v(ramp)

.control
set num_threads=1
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
save v(xq.rst) v(xq.xp0) v(xq.xn0) v(xq.xp3) v(xq.xn3)
let tperv = @vtper[dc]
let vhalf = @vdd[dc]/2
let tfall = tperv - 3.6n
let tread = tfall - 0.1n
let tstop = tperv - 0.25n

* COPY AT THE END OF TRACK, SUMMING NODES AT THE LATCH RELEASE
foreach direction 1 -1
  alter vdirection dc = $direction
  tran 20p $&tstop
  let landing = 16*($direction)
  let dcopy = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
  let start = dcopy[0]
  let stepped = 1e30
  meas tran stepped find dcopy at=$&tread
  echo "settle $&landing $&start $&stepped"
  let release = -1
  let node0 = 1e30
  let node3 = 1e30
  meas tran release when v(xq.rst)=$&vhalf fall=1 from=$&tfall to=$&tstop
  if release gt 0
    let difference0 = v(xq.xp0) - v(xq.xn0)
    let difference3 = v(xq.xp3) - v(xq.xn3)
    meas tran node0 find difference0 at=$&release
    meas tran node3 find difference3 at=$&release
  end
  echo "first $&landing $&node0 $&node3"
end
.endc
