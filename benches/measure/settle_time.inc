* Settling of the sensed common mode after the supply ramp.
* Needs shell variables tper, t_ready (when vdd reaches 99%), nperiods and the
* vectors sensed and reference in the transient. The two are compared 0.1 ns
* before each phi1 fall; settle_ns runs from t_ready to the first such sample
* after which every sample stays within 10 mV.
.control
set settle_ok = 1
let settled_from = -1
let n = 0
while n lt $nperiods
  let ts = (n + 1)*$tper - 3.6n - 0.1n
  if ts gt $t_ready
    let s_value = -1e3
    let r_value = -1e3
    meas tran s_value find sensed at=$&ts
    meas tran r_value find reference at=$&ts
    if s_value lt -900 or r_value lt -900
      set settle_ok = 0
    end
    if abs(s_value - r_value) gt 10m
      let settled_from = -1
    else
      if settled_from lt 0
        let settled_from = ts
      end
    end
  end
  let n = n + 1
end
if settled_from lt 0
  echo "startup: the common mode never settled within 10 mV"
else
  let settle = (settled_from - $t_ready)*1e9
  if settle lt 0
    let settle = 0
  end
  if $settle_ok eq 1
    echo "settle_ns = $&settle"
  else
    echo "startup: a sample could not be read"
  end
end
.endc
