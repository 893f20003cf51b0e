* Loop gain by Tian's method at a break point with a probe voltage source vinj
* (+ at the driving side x, - at the load side y) and a current source iinj into y.
* Needs the node names in shell variables probe_x and probe_y, and an ac analysis
* frequency range in ac_args. Leaves loop_gain (complex) and prints pm_deg where
* the gain crosses unity, and nothing where it never does or where the caller
* has set state_ok to 0.
.control
if $?state_ok eq 0
  set state_ok = 1
end
alter vinj ac = 1
alter iinj ac = 0
ac $ac_args
let tv = -v($probe_x)/v($probe_y)
set voltage_plot = "$curplot"
alter vinj ac = 0
alter iinj ac = 1
ac $ac_args
let ix = -i(vinj)
let iy = i(vinj) + 1
let ti = ix/iy
let tv2 = {$voltage_plot}.tv
let loop_gain = (tv2*ti - 1)/(tv2 + ti + 2)
let gain_mag = mag(loop_gain)
let gain_phase = cph(loop_gain)*180/pi
let dc_gain = gain_mag[0]
let dc_phase = gain_phase[0]
echo "cmfb: loop gain at the lowest frequency $&dc_gain, phase $&dc_phase deg"
let f_unity = -1
if abs(dc_phase) lt 90
  meas ac f_unity when gain_mag=1 fall=1
else
  echo "cmfb: the loop is positive feedback at low frequency"
end
if f_unity gt 0
  let phase_unity = 0
  meas ac phase_unity find gain_phase at=$&f_unity
  let pm = 180 + phase_unity
  echo "cmfb: unity gain at $&f_unity Hz, phase margin $&pm deg"
  if $state_ok eq 1
    echo "pm_deg = $&pm"
  end
else
  echo "cmfb: the loop gain never crosses unity, no phase margin"
end
.endc
