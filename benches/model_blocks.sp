* model_blocks: DC thresholds, held-current error and summing-node gain of the quantizer's blocks
.param fs=80e6
.include benches/quantizer_bench.spice

* Every trial starts from the DC point in track, so phi1 falls 0.5 ns in.
.param tshift={1/fs-4.1n}

vlevel level 0 dc 0

.control
set num_threads=1
let tperv = @vtper[dc] - @vtshift[dc]
set tper = "$&tperv"
let vhalf = @vdd[dc]/2

* DC THRESHOLDS
* In track with the latches reset, a threshold is where its summing nodes balance.
save v(xq.xp0) v(xq.xn0) v(xq.xp1) v(xq.xn1) v(xq.xp2) v(xq.xn2) v(xq.xp3) v(xq.xn3)
dc vlevel -16 16 0.1
let k = 0
while k lt 4
  set kk = "$&k"
  let balance = v(xq.xp$kk) - v(xq.xn$kk)
  let crossing = 1e30
  meas dc crossing when balance=0 cross=1
  echo "dc_threshold $kk $&crossing"
  let k = k + 1
end

* HELD-CURRENT ERROR AND SUMMING NODES
* The copy current 0.1 ns before phi1 falls, and its mean around the latches' release.
* The summing-node differences of the -12 and +12 uA comparators are read where the
* reset line falls through mid-supply, which releases the latches.
save @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids] v(xq.rst)
foreach level -16 -8 0 8 16
  alter vlevel dc = $level
  tran 20p $tper
  let dcopy = @n.xq.xcopy1.xcp.nsg13_lv_nmos[ids] - @n.xq.xcopy1.xcn.nsg13_lv_nmos[ids]
  let before = 1e30
  let after = 1e30
  meas tran before find dcopy at=0.4n
  meas tran after avg dcopy from=0.9n to=1.4n
  echo "hold $level $&before $&after"
  let release = -1
  let node0 = 1e30
  let node3 = 1e30
  meas tran release when v(xq.rst)=$&vhalf fall=1 from=0.5n
  if release gt 0
    let difference0 = v(xq.xp0) - v(xq.xn0)
    let difference3 = v(xq.xp3) - v(xq.xn3)
    meas tran node0 find difference0 at=$&release
    meas tran node3 find difference3 at=$&release
  end
  echo "node $level $&node0 $&node3"
end
.endc
