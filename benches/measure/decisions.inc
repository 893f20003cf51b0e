* Wrong thermometer bits just before phi2 falls, and wrong registered codes.
* Needs tper, nconv, vhalf, levels (the input in uA, one entry for every
* per_level conversions), the shell variable per_level, codes and read_ok, and
* v(t3) to v(t0) in the transient.
.control
let bits_ok = 1
let wrong_decisions = 0
let wrong_codes = 0
let n = 0
let nread = 0
if $?per_level
  let nread = nconv
  if $per_level lt 1 or length(levels)*$per_level lt nconv
    echo "decisions: per_level $per_level and the levels do not cover $&nconv conversions"
    let nread = 0
  end
else
  echo "decisions: per_level is not set"
end
while n lt nread
  let level = levels[floor(n/$per_level)]
  let expected = (level gt -12) + (level gt -4) + (level gt 4) + (level gt 12)
  let tm = (n + 1)*tper - 0.3n
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  meas tran b0 find v(t0) at=$&tm
  meas tran b1 find v(t1) at=$&tm
  meas tran b2 find v(t2) at=$&tm
  meas tran b3 find v(t3) at=$&tm
  if b0 lt -0.5 or b1 lt -0.5 or b2 lt -0.5 or b3 lt -0.5
    let bits_ok = 0
  end
  let wrong = ((b0 gt vhalf) ne (level gt -12)) + ((b1 gt vhalf) ne (level gt -4))
  let wrong = wrong + ((b2 gt vhalf) ne (level gt 4)) + ((b3 gt vhalf) ne (level gt 12))
  let wrong_decisions = wrong_decisions + wrong
  let wrong_codes = wrong_codes + (codes[n] ne expected)
  let code = codes[n]
  echo "conversion $&n level $&level code $&code expected $&expected wrong bits $&wrong"
  let n = n + 1
end
if nread eq nconv
  if bits_ok eq 1 and read_ok eq 1
    echo "wrong_decisions = $&wrong_decisions"
    echo "wrong_codes = $&wrong_codes"
  else
    echo "decisions: a bit or a code could not be read"
  end
end
.endc
