* Residue of the first conversion after each input step, referred to the input, read
* two ways: at the decision, from the summing nodes of the comparator that the step
* lands next to, and in the copy, from a copy's differential current.
*
* Needs, in the transient of a bench that instantiates the quantizer as xq:
* - v(xq.rst), the comparators' reset line, and the vector vhalf (V): a latch is
*   released where v(xq.rst) falls through vhalf;
* - v(xq.xpK) and v(xq.xnK), the summing nodes of each comparator K read (0 to 3);
* - a vector dcopyK (A) for each comparator K read: the differential current of a copy
*   on the memory cell's held gates;
* - the shell variable tper, the clock period in seconds;
* - the shell variable step_names, and the vectors step_first, step_settled and
*   step_comp in its order: the first conversion after each step, a settled conversion
*   at the same level, and the comparator read;
* - the vectors decide_low and decide_high (one entry for each comparator, 0 to 3): two
*   settled conversions whose levels lie decide_span_ua (a shell variable, uA) apart
*   about that comparator's threshold, the higher level in decide_high; an entry may
*   be -1 for a comparator no step reads;
* - the shell variables copy_low, copy_high and copy_span_ua: the same for the copies;
* - the shell variables worst_steps, worst_name, decision_worst_name and excess_name.
*
* Conversion n's phi1 falls at (n+1)*tper - 3.6 ns. Its copy current is read 0.1 ns
* before that, as the copy's residue has always been read. Its latches are released
* where v(xq.rst) first falls through vhalf after phi1 falls and before the conversion
* ends at (n+1)*tper; the release is found by a measure in every conversion read, not
* assumed. The summing-node difference v(xq.xpK) - v(xq.xnK) is read there.
*
* A residue is the first conversion's reading less the settled conversion's, through
* the gain from the two settled levels, in uA at the input: positive where the first
* conversion reads above the settled level. Printed for each step NAME:
*   residue_NAME           the copy's residue, read through the copy's gain (A/A)
*   decision_residue_NAME  the residue at the decision, through the gain of that
*                          comparator's summing nodes (V/uA) at the release
* and over worst_steps:
*   worst_name             the largest magnitude of the copy's residue
*   decision_worst_name    the largest magnitude of the residue at the decision
*   excess_name            the largest |decision residue| - |copy residue| of a step
* If a release, a node, a copy current or a gain cannot be read, a line says which and
* no figure is printed.
.control
set residue_ok = 1

* STEPS AND COMPARATORS
let nsteps = length(step_first)
if length(step_settled) ne nsteps or length(step_comp) ne nsteps or $#step_names ne nsteps
  echo "step_residue: step_names, step_first, step_settled and step_comp differ in length"
  set residue_ok = 0
  let nsteps = 0
end
if length(decide_low) ne 4 or length(decide_high) ne 4
  echo "step_residue: decide_low and decide_high need one entry for each comparator"
  set residue_ok = 0
  let nsteps = 0
end
let used = vector(4)*0
let i = 0
while i lt nsteps
  let k = step_comp[i]
  let first = step_first[i]
  let settled = step_settled[i]
  if k lt 0 or k gt 3 or k ne floor(k) or settled le first
    echo "step_residue: step $&i reads comparator $&k at conversions $&first and $&settled"
    set residue_ok = 0
  else
    let used[k] = 1
    if decide_low[k] lt 0 or decide_high[k] lt 0
      echo "step_residue: no settled levels for the gain of comparator $&k"
      set residue_ok = 0
    end
  end
  let i = i + 1
end

* READS
* Each read is a conversion and a comparator: the first and settled conversion of
* each step, then for each comparator read the two levels of its summing nodes' gain
* and the two levels of its copy's gain.
let nreads = 2*nsteps + 16
let read_conv = vector(nreads)*0 - 1
let read_comp = vector(nreads)*0
let i = 0
while i lt nsteps
  let read_conv[2*i] = step_first[i]
  let read_conv[2*i + 1] = step_settled[i]
  let read_comp[2*i] = step_comp[i]
  let read_comp[2*i + 1] = step_comp[i]
  let i = i + 1
end
let k = 0
while k lt 4
  if used[k] eq 1
    let base = 2*nsteps + 4*k
    let read_conv[base] = decide_low[k]
    let read_conv[base + 1] = decide_high[k]
    let read_conv[base + 2] = $copy_low
    let read_conv[base + 3] = $copy_high
    let read_comp[base] = k
    let read_comp[base + 1] = k
    let read_comp[base + 2] = k
    let read_comp[base + 3] = k
  end
  let k = k + 1
end

* A failed measure keeps its old value, so each starts from one no reading can give.
let read_sum = vector(nreads)*0
let read_copy = vector(nreads)*0
let delay_min = 1
let delay_max = -1
let j = 0
while j lt nreads
  if read_conv[j] ge 0
    let n = read_conv[j]
    let k = read_comp[j]
    set kk = "$&k"
    let tfall = (n + 1)*$tper - 3.6n
    let tend = (n + 1)*$tper
    let tcopy = tfall - 0.1n
    let trelease = -1
    meas tran trelease when v(xq.rst)=$&vhalf fall=1 from=$&tfall to=$&tend
    if trelease lt 0
      echo "step_residue: no latch release (rst fall) in conversion $&n"
      set residue_ok = 0
    else
      let delay = trelease - tfall
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
      let xp_read = 1e30
      let xn_read = 1e30
      meas tran xp_read find v(xq.xp$kk) at=$&trelease
      meas tran xn_read find v(xq.xn$kk) at=$&trelease
      if xp_read gt 1e29 or xn_read gt 1e29
        echo "step_residue: the summing nodes of comparator $kk could not be read in conversion $&n"
        set residue_ok = 0
      else
        let read_sum[j] = xp_read - xn_read
      end
    end
    let copy_read = 1
    meas tran copy_read find dcopy$kk at=$&tcopy
    if copy_read eq 1
      echo "step_residue: the copy current dcopy$kk could not be read in conversion $&n"
      set residue_ok = 0
    else
      let read_copy[j] = copy_read
    end
  end
  let j = j + 1
end

* GAINS
* The summing nodes' gain is in V/uA and may have either sign; below 1 mV/uA the
* nodes do not follow the input. The copy's is in A/A.
let decide_gain = vector(4)*0
let copy_gain = vector(4)*0
if $residue_ok eq 1
  let k = 0
  while k lt 4
    if used[k] eq 1
      let base = 2*nsteps + 4*k
      let decide_gain[k] = (read_sum[base + 1] - read_sum[base])/$decide_span_ua
      let copy_gain[k] = (read_copy[base + 3] - read_copy[base + 2])/($copy_span_ua*1e-6)
      let gain_mv = decide_gain[k]*1e3
      let gain_copy = copy_gain[k]
      echo "step_residue: comparator $&k summing-node gain $&gain_mv mV/uA at the release, copy gain $&gain_copy"
      if abs(decide_gain[k]) lt 1e-3
        echo "step_residue: the summing nodes of comparator $&k do not follow the input"
        set residue_ok = 0
      end
      if copy_gain[k] lt 0.05
        echo "step_residue: the copy read for comparator $&k does not follow the input"
        set residue_ok = 0
      end
    end
    let k = k + 1
  end
end

* RESIDUES
if $residue_ok eq 1
  let delay_min_ns = delay_min*1e9
  let delay_max_ns = delay_max*1e9
  echo "step_residue: latches released $&delay_min_ns to $&delay_max_ns ns after phi1 falls"
  let i = 0
  foreach name $step_names
    let k = step_comp[i]
    let residue_{$name} = (read_copy[2*i] - read_copy[2*i + 1])/copy_gain[k]*1e6
    let decision_{$name} = (read_sum[2*i] - read_sum[2*i + 1])/decide_gain[k]
    let first_mv = read_sum[2*i]*1e3
    let settled_mv = read_sum[2*i + 1]*1e3
    echo "step_residue: $name read at comparator $&k, summing nodes $&first_mv mV first, $&settled_mv mV settled"
    let i = i + 1
  end

  * WORST OF THE CHOSEN STEPS
  let worst = -1
  let decision_worst = -1
  let excess = -1e30
  foreach name $worst_steps
    let magnitude = abs(residue_{$name})
    let decision_magnitude = abs(decision_{$name})
    if magnitude gt worst
      let worst = magnitude
    end
    if decision_magnitude gt decision_worst
      let decision_worst = decision_magnitude
    end
    if decision_magnitude - magnitude gt excess
      let excess = decision_magnitude - magnitude
    end
  end

  foreach name $step_names
    let value = residue_{$name}
    echo "residue_$name = $&value"
  end
  foreach name $step_names
    let value = decision_{$name}
    echo "decision_residue_$name = $&value"
  end
  echo "$worst_name = $&worst"
  echo "$decision_worst_name = $&decision_worst"
  echo "$excess_name = $&excess"
else
  echo "step_residue: a residue could not be read, no figures"
end
.endc
