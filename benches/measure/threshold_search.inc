* Bisection of the four thresholds to 0.05 uA, one conversion a trial from the
* DC point at the trial's input. Needs shell variables tper (the end of the
* conversion, phi2 falling at tper - 0.25 ns), vhalf and drawnode,
* a DC source vlevel driving node level in uA, and v(t3) to v(t0).
* The input is changed with alter and never with reset, so every trial of a run
* keeps one mismatch draw. The DC voltage of drawnode is compared between the
* first trial and a repeat of it at the end to show that.
.control
set tm = "$tper"
let tmv = $tper - 0.3n
set tread = "$&tmv"
set search_ok = 1
set k = 0
foreach nominal -12 -4 4 12
  let lowv = $nominal - 3.2
  let highv = $nominal + 3.2
  set low = "$&lowv"
  set high = "$&highv"
  let gap = $high - $low
  while gap gt 0.05
    let midv = ($low + $high)/2
    set mid = "$&midv"
    alter vlevel dc = $mid
    tran 20p $tm
    if $k eq 0
      if $?first_level eq 0
        set first_level = "$mid"
        let first_draw = v($drawnode)[0]
        set first_draw = "$&first_draw"
      end
    end
    let bit = -1
    meas tran bit find v(t$k) at=$tread
    if bit lt -0.5
      set search_ok = 0
    end
    if bit gt $vhalf
      set high = "$mid"
    else
      set low = "$mid"
    end
    let gap = $high - $low
  end
  let thrv = ($low + $high)/2
  set thr$k = "$&thrv"
  let kv = $k + 1
  set k = "$&kv"
end

* same draw in the last trial as in the first
alter vlevel dc = $first_level
tran 20p $tm
let draw_shift = abs(v($drawnode)[0] - $first_draw)
if draw_shift gt 1u
  set search_ok = 0
  echo "threshold search: the DC point moved by $&draw_shift V between trials"
end
.endc
