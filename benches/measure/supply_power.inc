* Mean supply power over whole clock periods.
* Needs shell variables tper, first_period and periods, the vdd source vdd and
* i(vdd) in the transient.
.control
let t_from = $first_period*$tper
let t_to = ($first_period + $periods)*$tper
let supply = -i(vdd)
let mean_current = -1
meas tran mean_current avg supply from=$&t_from to=$&t_to
let vdd_value = @vdd[dc]
if mean_current gt 0
  let total_mw = mean_current*vdd_value*1e3
  echo "total_mw = $&total_mw"
else
  echo "power: the supply current could not be read"
end
.endc
