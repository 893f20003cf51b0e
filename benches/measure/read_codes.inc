* Registered codes, one a conversion.
* Needs tper, nconv and vhalf, and v(code2), v(code1), v(code0) in the transient.
* The code of conversion n is read 0.75 ns after the clock edge that registers it,
* two phi2 edges after its thermometer sample. Leaves codes and read_ok.
.control
let codes = vector(nconv)
let read_ok = 1
let n = 0
while n lt nconv
  let tm = (n + 2)*tper + 0.75n
  let c2 = -1
  let c1 = -1
  let c0 = -1
  meas tran c2 find v(code2) at=$&tm
  meas tran c1 find v(code1) at=$&tm
  meas tran c0 find v(code0) at=$&tm
  if c2 lt -0.5 or c1 lt -0.5 or c0 lt -0.5
    let read_ok = 0
  end
  let code = 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
  let codes[$&n] = $&code
  let n = n + 1
end
.endc
