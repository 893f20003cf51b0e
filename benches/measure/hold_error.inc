* Held-current error of a copy, referred to the input.
* Needs the vector dcopy (differential copy current, A) in the transient and shell
* variables tper, held (the conversions to judge), and gain_low, gain_high and
* gain_span_ua (two settled conversions and their input difference, for the gain
* from iin to dcopy). Each conversion n is judged from the latches' release,
* 0.4 ns after phi1 falls, to phi2 falling, against dcopy 0.1 ns before phi1 falls.
.control
set hold_ok = 1
let tfall_low = ($gain_low + 1)*$tper - 3.6n - 0.1n
let tfall_high = ($gain_high + 1)*$tper - 3.6n - 0.1n
let ref_low = 1
let ref_high = 1
meas tran ref_low find dcopy at=$&tfall_low
meas tran ref_high find dcopy at=$&tfall_high
let gain = (ref_high - ref_low)/($gain_span_ua*1e-6)
echo "hold: copy gain from iin $&gain"
if gain lt 0.05
  set hold_ok = 0
  echo "hold: the copy does not follow the input"
end
let worst = 0
foreach n $held
  let tfall = ($n + 1)*$tper - 3.6n
  let tref = tfall - 0.1n
  let tstart = tfall + 0.4n
  let tend = ($n + 1)*$tper - 0.25n
  let held_ref = 1
  let held_max = 1
  let held_min = 1
  meas tran held_ref find dcopy at=$&tref
  meas tran held_max max dcopy from=$&tstart to=$&tend
  meas tran held_min min dcopy from=$&tstart to=$&tend
  if held_ref eq 1 or held_max eq 1 or held_min eq 1
    set hold_ok = 0
  end
  let err = max(abs(held_max - held_ref), abs(held_min - held_ref))/gain*1e6
  echo "hold: conversion $n error $&err uA"
  if err gt worst
    let worst = err
  end
end
if $hold_ok eq 1
  echo "error_ua = $&worst"
else
  echo "hold: a current could not be read"
end
.endc
