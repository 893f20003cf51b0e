* Search of the four thresholds to a bracket of 0.05 uA at most. Needs shell variables
* tper (the end of a conversion from the DC point, phi2 falling at tper - 0.25 ns),
* period, vhalf and drawnode, a DC source vlevel driving node level in uA, the
* decisions v(t0) to v(t3), and a guide v(g0) to v(g3) for each comparator: its latch's
* differential, of which only the magnitude is used.
*
* A trial starts from the DC point at its input, inside a track phase, and converts
* once. Where it may end the search it goes on to a second conversion at the same
* input, which starts with phi1 rising on the first decision. Only second conversions
* bound the answer, so every answer has been through a real start of a track phase,
* and no earlier input level is in it: the DC point has the input fully settled, which
* the track phase after a step of the input does not reach.
*
* A threshold is the middle of the narrowest pair of second conversions whose decisions
* differ. First conversions only place trials, and a trial converts twice when its first
* decision closes the bracket of first decisions to 0.05 uA or when the guide puts it
* within 0.06 uA of the threshold. Once a second decision differs from its first, the
* first ones place no more trials and every later trial of that threshold converts twice.
*
* A latch regenerating from a difference d reaches 0.5 V at a time tc that grows as
* -tau*ln|d|, so exp(-tc/tau), signed by the decision, grows about linearly with the
* input's distance from the threshold, and is zero there; tau comes from the first
* trial's rise from 0.1 to 0.5 V. In a second conversion tc is taken after the latch has
* reset below 0.1 V. The next trial goes to the secant of the last two trials' guides,
* or halfway across the bracket where the secant is of no use (the wrong slope, outside
* the bracket, or after eight trials), and never within 0.04 uA of a bracket's end: it
* then goes 0.045 uA inside it, to close the bracket. The second trial goes 0.3 uA
* from the first, or nearer where the slope of the last secant, kept from the threshold
* before, puts the threshold nearer. With that slope the first trial can also convert
* twice. A threshold left open after 20 trials fails the search.
*
* The input is changed with alter and never with reset, so every trial of a run keeps
* one mismatch draw. To show that, drawnode is a node that the input does not move (a
* bias line), and its DC voltage in every trial is compared with the first trial's.
.control
set search_ok = 1
let given = $?tper + $?period + $?vhalf + $?drawnode
if given lt 4
  set search_ok = 0
  echo "threshold search: tper, period, vhalf or drawnode is not set"
else
  let tmv = $tper - 0.25n
  let periodv = $period
  if tmv le 0
    set search_ok = 0
    echo "threshold search: tper of $tper is too short"
  end
  if periodv lt $tper
    set search_ok = 0
    echo "threshold search: a period of $period is shorter than the first conversion"
  end
end

* TIMING OF THE TWO CONVERSIONS
if $search_ok eq 1
  set tm = "$&tmv"
  let tmv = $tper - 0.3n
  set tread = "$&tmv"
  let tmv = $tper + $period - 0.25n
  set tend = "$&tmv"
  let tmv = $tper + $period - 0.3n
  set tread2 = "$&tmv"

  * TRIALS
  let trials = 0
  let seconds = 0
  let first_draw = 0
  let draw_shift = 0
  let slope = 0
  set k = 0
  foreach nominal -12 -4 4 12
    let lo = $nominal - 3.2
    let hi = $nominal + 3.2
    let plo = lo
    let phi = hi
    let x = $nominal
    let ntr = 0
    let tau = -1
    let xp = 0
    let fp = 0
    let trust = 1
    let gap = hi - lo
    while gap gt 0.05
      if ntr ge 20
        set search_ok = 0
        echo "threshold search: threshold $k still open after 20 trials"
        break
      end
      set xs = "$&x"
      alter vlevel dc = $xs
      delete all
      save v(t0) v(t1) v(t2) v(t3) v(g0) v(g1) v(g2) v(g3) v($drawnode)

      * ngspice warns that this stop's breakpoint is in the past, since the last
      * trial's transient is still open, and the stop acts all the same. The mirror
      * form, stop when tm lt time, made ngspice-45 crash here.
      stop when time > $tm
      tran 50p $tend 0 250p
      let ntr = ntr + 1
      let trials = trials + 1
      let draw = v($drawnode)[0]
      if trials eq 1
        let first_draw = draw
      end
      if abs(draw - first_draw) gt draw_shift
        let draw_shift = abs(draw - first_draw)
      end

      * FIRST CONVERSION
      let bit = -1
      meas tran bit find v(t$k) at=$tread
      if bit lt -0.5
        set search_ok = 0
        echo "threshold search: decision t$k could not be read"
        break
      end
      let gv = 1e30
      meas tran gv find v(g$k) at=$tread
      if gv gt 1e29
        set search_ok = 0
        echo "threshold search: guide g$k could not be read"
        break
      end

      * guide: the time at which the latch differential first reaches 0.5 V, found
      * between the two samples around it (the read stands for none)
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

      * second conversion where this trial may end the search
      let second = 0
      if trust lt 0.5
        let second = 1
      else
        if bit gt $vhalf
          if x lt phi
            let phi = x
          end
        else
          if x gt plo
            let plo = x
          end
        end
        if phi - plo le 0.05
          let second = 1
        end
        if ntr gt 1
          let dslope = (f - fp)*(x - xp)
          if dslope gt 0
            let slope = (f - fp)/(x - xp)
          end
        end
        if slope gt 0
          if abs(f/slope) le 0.06
            let second = 1
          end
        end
      end

      if second gt 0.5
        delete all
        resume
        let seconds = seconds + 1
        let bit2 = -1
        meas tran bit2 find v(t$k) at=$tread2
        if bit2 lt -0.5
          set search_ok = 0
          echo "threshold search: decision t$k could not be read in a second conversion"
          break
        end
        let gv = 1e30
        meas tran gv find v(g$k) at=$tread2
        if gv gt 1e29
          set search_ok = 0
          echo "threshold search: guide g$k could not be read in a second conversion"
          break
        end

        * guide: the first rise to 0.5 V after the latch has reset below 0.1 V
        let gm = abs(v(g$k))
        let early = 1*(time le $tm)
        let treset = vecmin(time + 1*(gm ge 0.1) + early)
        let tc = $tread2
        let ti = vecmin(time + 1*(gm lt 0.5) + 1*(time lt treset) + early)
        if ti lt $tread2
          let tq = vecmax(time*(time lt ti))
          let gi = vecmax(gm*(time eq ti))
          let gq = vecmax(gm*(time eq tq))
          let tc = ti
          if gi gt gq
            let tc = tq + (0.5 - gq)*(ti - tq)/(gi - gq)
          end
        end
        let f = exp(($tread2 - tc)/tau) - 1
        if bit2 lt $vhalf
          let f = -f
        end

        if bit2 gt $vhalf
          if x lt hi
            let hi = x
          end
        else
          if x gt lo
            let lo = x
          end
        end
        let agree = (bit gt $vhalf) eq (bit2 gt $vhalf)
        if agree lt 0.5
          let trust = 0
        end
        if trust lt 0.5
          let plo = lo
          let phi = hi
        end
        let bit = bit2
      end
      let gap = hi - lo
      if gap le 0.05
        break
      end

      * next trial, at the open end of a placement bracket that first decisions have
      * closed, so that it converts twice there
      if phi - plo le 0.05
        let e = plo
        if hi gt phi
          let e = phi
        end
      else
        let e = (plo + phi)/2
        if ntr eq 1
          if bit gt $vhalf
            let e = x - 0.3
          else
            let e = x + 0.3
          end
          if slope gt 0
            if abs(f/slope) lt 0.3
              let e = x - f/slope
            end
          end
        else
          let dslope = (f - fp)*(x - xp)
          if dslope gt 0
            let e = x - f*(x - xp)/(f - fp)
          end
        end
        if ntr ge 8
          let e = (plo + phi)/2
        end
        if e le plo
          let e = (plo + phi)/2
        end
        if e ge phi
          let e = (plo + phi)/2
        end
        let below = e - plo
        let above = phi - e
        if below lt 0.04
          let e = plo + 0.045
        else
          if above lt 0.04
            let e = phi - 0.045
          else
            let e = e + 0.015
          end
        end
      end
      let xp = x
      let fp = f
      let x = e
    end
    if $search_ok eq 0
      break
    end
    let thrv = (lo + hi)/2
    set thr$k = "$&thrv"
    let kv = $k + 1
    set k = "$&kv"
  end

  * SAME DRAW IN EVERY TRIAL
  if $search_ok eq 1
    if draw_shift gt 1u
      set search_ok = 0
      echo "threshold search: the DC point moved by $&draw_shift V between trials"
    else
      echo "threshold search: $&trials trials, $&seconds with a second conversion, drawnode within $&draw_shift V"
    end
  end
end
.endc
