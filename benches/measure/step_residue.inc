* Residue of the first conversion after each input step, referred to the input.
* Needs the vector dcopy (differential copy current, A) in the transient, shell
* variables tper, step_names, worst_steps, worst_name, gain_low, gain_high and
* gain_span_ua (as for the held-current error), and vectors step_first and
* step_settled holding, in the order of step_names, the first conversion after
* each step and a settled conversion at the same level. Conversion n is read
* 0.1 ns before phi1 falls. A residue is positive where the first conversion
* reads above the settled one. The largest magnitude among worst_steps is
* printed under worst_name.
.control
set residue_ok = 1

* GAIN, from two settled levels
let tread_low = ($gain_low + 1)*$tper - 3.6n - 0.1n
let tread_high = ($gain_high + 1)*$tper - 3.6n - 0.1n
let ref_low = 1
let ref_high = 1
meas tran ref_low find dcopy at=$&tread_low
meas tran ref_high find dcopy at=$&tread_high
let gain = (ref_high - ref_low)/($gain_span_ua*1e-6)
echo "step_residue: copy gain from iin $&gain"
if ref_low eq 1 or ref_high eq 1 or gain lt 0.05
  set residue_ok = 0
  echo "step_residue: the copy does not follow the input"
end

* RESIDUES
let k = 0
foreach name $step_names
  let first = step_first[k]
  let settled = step_settled[k]
  let tread_first = (first + 1)*$tper - 3.6n - 0.1n
  let tread_settled = (settled + 1)*$tper - 3.6n - 0.1n
  let copy_first = 1
  let copy_settled = 1
  meas tran copy_first find dcopy at=$&tread_first
  meas tran copy_settled find dcopy at=$&tread_settled
  if copy_first eq 1 or copy_settled eq 1 or settled le first
    set residue_ok = 0
  end
  let residue_{$name} = (copy_first - copy_settled)/gain*1e6
  let k = k + 1
end

* WORST OF THE CHOSEN STEPS
let worst = -1
foreach name $worst_steps
  let magnitude = abs(residue_{$name})
  if magnitude gt worst
    let worst = magnitude
  end
end

if $residue_ok eq 1
  foreach name $step_names
    let value = residue_{$name}
    echo "residue_$name = $&value"
  end
  echo "$worst_name = $&worst"
else
  echo "step_residue: a current could not be read"
end
.endc
