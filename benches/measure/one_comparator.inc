* Wrong decisions of one comparator just before phi2 falls.
* Needs tper, nconv, vhalf, levels (the input in uA, one entry for every
* per_level conversions), threshold (its threshold in uA) and the shell
* variables per_level and decision, the latter naming the comparator's output
* node in the transient. Leaves wrong_decisions.
.control
let bit_ok = 1
let wrong_decisions = 0
let n = 0
let nread = 0
if $?per_level
  let nread = nconv
  if $per_level lt 1 or length(levels)*$per_level lt nconv
    echo "one comparator: per_level $per_level and the levels do not cover $&nconv conversions"
    let nread = 0
  end
else
  echo "one comparator: per_level is not set"
end
while n lt nread
  let level = levels[floor(n/$per_level)]
  let tm = (n + 1)*tper - 0.3n
  let bit = -1
  meas tran bit find v($decision) at=$&tm
  if bit lt -0.5
    let bit_ok = 0
  end
  let high = bit gt vhalf
  let wrong = high ne (level gt threshold)
  let wrong_decisions = wrong_decisions + wrong
  echo "conversion $&n level $&level decision $&high wrong $&wrong"
  let n = n + 1
end
if nread eq nconv
  if bit_ok eq 1
    echo "wrong_decisions = $&wrong_decisions"
  else
    echo "one comparator: its output $decision could not be read"
  end
end
.endc
