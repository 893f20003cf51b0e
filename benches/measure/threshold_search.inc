* Search of the four thresholds to a bracket of 0.05 uA at most, one conversion a
* trial from the DC point at the trial's input. Needs shell variables tper (the end
* of the conversion, phi2 falling at tper - 0.25 ns), vhalf and drawnode, a DC
* source vlevel driving node level in uA, the decisions v(t0) to v(t3), and a guide
* v(g0) to v(g3) for each comparator: its latch's differential, of which only the
* magnitude is used.
*
* The decisions alone set the answer: a threshold is the middle of the narrowest
* pair of trials whose decisions differ, as in a bisection. The guide only chooses
* where the next trial goes. A latch regenerating from a difference d reaches 0.5 V at
* a time tc that grows as -tau*ln|d|, so exp(-tc/tau), signed by the decision, grows
* about linearly with the input's distance from the threshold, and is zero there;
* tau comes from the first trial's rise from 0.1 to 0.5 V. The next trial goes to the
* secant of the last two trials' guides, or halfway across the bracket where the
* secant is of no use (the wrong slope, outside the bracket, or after eight trials),
* and never within 0.04 uA of a bracket's end: it then goes 0.045 uA inside it, to
* close the bracket. A threshold left open after 14 trials fails the search.
*
* The input is changed with alter and never with reset, so every trial of a run
* keeps one mismatch draw. To show that, drawnode is a node that the input does
* not move (a bias line), and its DC voltage in every trial is compared with the
* first trial's.
*
* Each trial's transient ends 50 ps after the read. Its steps are at most 50 ps,
* since the guide only places trials and the decisions at the read set the answer.
.control
let tmv = $tper - 0.25n
set tm = "$&tmv"
let tmv = $tper - 0.3n
set tread = "$&tmv"
set search_ok = 1
let trials = 0
let first_draw = 0
let draw_shift = 0
set k = 0
foreach nominal -12 -4 4 12
  let lo = $nominal - 3.2
  let hi = $nominal + 3.2
  let x = $nominal
  let ntr = 0
  let tau = -1
  let xp = 0
  let fp = 0
  let gap = hi - lo
  while gap gt 0.05
    if ntr ge 14
      set search_ok = 0
      echo "threshold search: threshold $k still open after 14 trials"
      break
    end
    set xs = "$&x"
    alter vlevel dc = $xs
    tran 50p $tm
    let ntr = ntr + 1
    let trials = trials + 1
    let draw = v($drawnode)[0]
    if trials eq 1
      let first_draw = draw
    end
    if abs(draw - first_draw) gt draw_shift
      let draw_shift = abs(draw - first_draw)
    end
    let bit = -1
    meas tran bit find v(t$k) at=$tread
    if bit lt -0.5
      set search_ok = 0
      echo "threshold search: decision t$k could not be read"
      break
    end

    * guide: the time at which the latch differential first reaches 0.5 V, found
    * between the two samples around it (a time past the read stands for none)
    let gv = 1e30
    meas tran gv find v(g$k) at=$tread
    if gv gt 1e29
      set search_ok = 0
      echo "threshold search: guide g$k could not be read"
      break
    end
    let gm = abs(v(g$k))
    let tc = $tread
    let ti = vecmin(time + 1*(gm lt 0.5))
    if ti lt $tread
      let tq = vecmax(time*(time lt ti))
      let gi = vecmax(gm*(time eq ti))
      let gq = vecmax(gm*(time eq tq))
      let tc = ti
      if gi gt gq
        let tc = tq + (0.5 - gq)*(ti - tq)/(gi - gq)
      end
    end
    * the latch's regeneration time constant, from 0.1 to 0.5 V in the first trial
    if tau lt 0
      let tau = 0.1n
      let ti = vecmin(time + 1*(gm lt 0.1))
      if ti lt tc
        let tq = vecmax(time*(time lt ti))
        let gi = vecmax(gm*(time eq ti))
        let gq = vecmax(gm*(time eq tq))
        let tlow = ti
        if gi gt gq
          let tlow = tq + (0.1 - gq)*(ti - tq)/(gi - gq)
        end
        if tc gt tlow
          let tau = (tc - tlow)/ln(5)
        end
      end
    end
    * the distance to the threshold goes as exp(-tc/tau), signed by the decision
    let f = exp(($tread - tc)/tau) - 1
    if bit lt $vhalf
      let f = -f
    end

    if bit gt $vhalf
      let hi = x
    else
      let lo = x
    end
    let gap = hi - lo
    if gap le 0.05
      break
    end

    * next trial
    let e = (lo + hi)/2
    if ntr eq 1
      if bit gt $vhalf
        let e = x - 0.3
      else
        let e = x + 0.3
      end
    else
      let dslope = (f - fp)*(x - xp)
      if dslope gt 0
        let e = x - f*(x - xp)/(f - fp)
      end
    end
    if ntr ge 8
      let e = (lo + hi)/2
    end
    if e le lo
      let e = (lo + hi)/2
    end
    if e ge hi
      let e = (lo + hi)/2
    end
    let below = e - lo
    let above = hi - e
    if below lt 0.04
      let e = lo + 0.045
    else
      if above lt 0.04
        let e = hi - 0.045
      else
        let e = e + 0.015
      end
    end
    let xp = x
    let fp = f
    let x = e
    let gap = hi - lo
  end
  if $search_ok eq 0
    break
  end
  let thrv = (lo + hi)/2
  set thr$k = "$&thrv"
  let kv = $k + 1
  set k = "$&kv"
end

* same draw in every trial
if $search_ok eq 1
  if draw_shift gt 1u
    set search_ok = 0
    echo "threshold search: the DC point moved by $&draw_shift V between trials"
  else
    echo "threshold search: $&trials trials, drawnode within $&draw_shift V"
  end
end
.endc
