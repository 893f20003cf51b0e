* Wrong decisions of one comparator just before phi2 falls.
* Needs tper, nconv, vhalf, levels (the input in uA, one entry for every four
* conversions), threshold (its threshold in uA) and the variable decision, which
* names the comparator's output node in the transient. Leaves wrong_decisions.
.control
let bit_ok = 1
let wrong_decisions = 0
let n = 0
while n lt nconv
  let level = levels[floor(n/4)]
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
if bit_ok eq 1
  echo "wrong_decisions = $&wrong_decisions"
else
  echo "one comparator: its output $decision could not be read"
end
.endc
