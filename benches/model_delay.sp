* model_delay: decision delay of one comparator against its overdrive
* benches/model.tcl sets delay_levels, the trials' inputs in uA, before this deck.
.param fs=80e6
.include benches/quantizer_bench.spice

* Every trial starts from the DC point in track, so phi1 falls 0.5 ns in.
.param tshift={1/fs-4.1n}

vlevel level 0 dc 0

.control
set num_threads=1
let tperv = @vtper[dc] - @vtshift[dc]
set tper = "$&tperv"
let vhalfv = @vdd[dc]/2
set vhalf = "$&vhalfv"

* DECISION DELAY
* From phi2 rising to the first of the comparator's two outputs rising past mid-supply.
save v(phi2) v(t1) v(xq.xcomp1.tb)
foreach level $delay_levels
  alter vlevel dc = $level
  tran 20p $tper
  let tphi = vecmin(time + 1*(v(phi2) lt $vhalf))
  let thigh = vecmin(time + 1*(v(t1) lt $vhalf))
  let tlow = vecmin(time + 1*(v(xq.xcomp1.tb) lt $vhalf))
  echo "delay $level $&tphi $&thigh $&tlow"
end
.endc
