* Transient that ends once the settling figure is decided: the sensed node has been
* within 10 mV of the reference at every sample (0.1 ns before each phi1 fall) for
* held_periods periods after t_ready, checked every 4 periods, or the run reaches
* t_end. Needs shell variables tper, t_ready, t_end, tstep, held_periods,
* sensed_node and reference_node. Leaves nperiods, the samples inside the run, and
* the vectors sensed and reference for settle_time.inc, and prints run_end_ns.
.control
set settle_run_ok = 1
if $?tper eq 0
  echo "settle run: tper is not set"
  set settle_run_ok = 0
end
if $?t_ready eq 0
  echo "settle run: t_ready is not set"
  set settle_run_ok = 0
end
if $?t_end eq 0
  echo "settle run: t_end is not set"
  set settle_run_ok = 0
end
if $?tstep eq 0
  echo "settle run: tstep is not set"
  set settle_run_ok = 0
end
if $?held_periods eq 0
  echo "settle run: held_periods is not set"
  set settle_run_ok = 0
end
if $?sensed_node eq 0
  echo "settle run: sensed_node is not set"
  set settle_run_ok = 0
end
if $?reference_node eq 0
  echo "settle run: reference_node is not set"
  set settle_run_ok = 0
end
if $settle_run_ok eq 1
  let held = $held_periods*$tper
  let t_check = $t_ready + held
  let decided = 0
  let started = 0
  while decided eq 0
    if t_check lt $t_end
      stop when time > $&t_check
    end
    if started eq 0
      tran $tstep $t_end
      let started = 1
    else
      resume
    end
    delete all
    let t_last = time[length(time) - 1]
    if t_last ge $t_end
      let decided = 1
    end

    * every sample of the last held_periods periods, newest first
    let in_band = 1
    let n = floor((t_last + 3.7n)/$tper) - 1
    let t_sample = (n + 1)*$tper - 3.7n
    while t_sample gt t_last - held
      let s_value = -1e3
      let r_value = -1e3
      meas tran s_value find v($sensed_node) at=$&t_sample
      meas tran r_value find v($reference_node) at=$&t_sample
      if s_value lt -900 or r_value lt -900 or abs(s_value - r_value) gt 10m
        let in_band = 0
      end
      let n = n - 1
      let t_sample = (n + 1)*$tper - 3.7n
    end
    if in_band eq 1 and t_last - held ge $t_ready
      let decided = 1
    end
    let t_check = t_check + 4*$tper
  end
  let nperiodsv = floor((t_last + 3.7n)/$tper)
  set nperiods = "$&nperiodsv"
  let sensed = v($sensed_node)
  let reference = v($reference_node)
  let run_end = t_last*1e9
  echo "run_end_ns = $&run_end"
end
.endc
