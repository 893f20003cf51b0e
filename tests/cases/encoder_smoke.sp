Encoder smoke test on transistors
* expect encoder_smoke_errors = 0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/encoder/encoder.spice
.temp 27
.option seed=1
.param vsup=1.2

* SUPPLY AND CONTROL
vvdd vdd 0 {vsup}
vvss vss 0 0
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vsup})
* clkd rises at 12.25 ns, where phi2 falls, and falls at 9.25 ns, where phi2 rises
vclk clkd 0 pulse(0 {vsup} 12.2n 100p 100p 9.4n 12.5n)

* THERMOMETER SAMPLES
* Samples t3..t0: 0000 0001 0011 0111 1111 1011 0010 1101 0000 0101.
* Each bit returns to zero 0.25 ns after phi1 rises, as the comparator latches
* reset, which leaves the input flops about 0.5 ns of hold after clkd.
vt3 t3 0 pwl(0 0
+ 60.4n 0 60.5n {vsup} 62.7n {vsup} 62.8n 0
+ 72.9n 0 73n {vsup} 75.2n {vsup} 75.3n 0
+ 97.9n 0 98n {vsup} 100.2n {vsup} 100.3n 0)

vt2 t2 0 pwl(0 0
+ 47.9n 0 48n {vsup} 50.2n {vsup} 50.3n 0
+ 60.4n 0 60.5n {vsup} 62.7n {vsup} 62.8n 0
+ 97.9n 0 98n {vsup} 100.2n {vsup} 100.3n 0
+ 122.9n 0 123n {vsup} 125.2n {vsup} 125.3n 0)

vt1 t1 0 pwl(0 0
+ 35.4n 0 35.5n {vsup} 37.7n {vsup} 37.8n 0
+ 47.9n 0 48n {vsup} 50.2n {vsup} 50.3n 0
+ 60.4n 0 60.5n {vsup} 62.7n {vsup} 62.8n 0
+ 72.9n 0 73n {vsup} 75.2n {vsup} 75.3n 0
+ 85.4n 0 85.5n {vsup} 87.7n {vsup} 87.8n 0)

vt0 t0 0 pwl(0 0
+ 22.9n 0 23n {vsup} 25.2n {vsup} 25.3n 0
+ 35.4n 0 35.5n {vsup} 37.7n {vsup} 37.8n 0
+ 47.9n 0 48n {vsup} 50.2n {vsup} 50.3n 0
+ 60.4n 0 60.5n {vsup} 62.7n {vsup} 62.8n 0
+ 72.9n 0 73n {vsup} 75.2n {vsup} 75.3n 0
+ 97.9n 0 98n {vsup} 100.2n {vsup} 100.3n 0
+ 122.9n 0 123n {vsup} 125.2n {vsup} 125.3n 0)
xenc clkd rst_n t3 t2 t1 t0 code2 code1 code0 vdd vss encoder
cload2 code2 0 5f
cload1 code1 0 5f
cload0 code0 0 5f

.control
set num_threads=1
tran 10p 142n

* CODES
* Sample n is taken by the clkd edge at 12.25 ns + n periods and its code is
* read about 2 ns after the following edge.
compose expected values 0 1 2 3 4 3 1 4 0 2
let errors = 0
meas tran r0 find v(code0) at=4n
meas tran r1 find v(code1) at=4n
meas tran r2 find v(code2) at=4n
let code = (r0 gt 0.6) + 2*(r1 gt 0.6) + 4*(r2 gt 0.6)
echo "reset code = $&code"
if code ne 0
  let errors = errors + 1
end
let n = 0
while n < 10
  let at_sample = n*12.5n + 12.25n
  let at_code = (n + 2)*12.5n + 2n
  meas tran s0 find v(t0) at=$&at_sample
  meas tran s1 find v(t1) at=$&at_sample
  meas tran s2 find v(t2) at=$&at_sample
  meas tran s3 find v(t3) at=$&at_sample
  meas tran r0 find v(code0) at=$&at_code
  meas tran r1 find v(code1) at=$&at_code
  meas tran r2 find v(code2) at=$&at_code
  let b3 = s3 gt 0.6
  let b2 = s2 gt 0.6
  let b1 = s1 gt 0.6
  let b0 = s0 gt 0.6
  let code = (r0 gt 0.6) + 2*(r1 gt 0.6) + 4*(r2 gt 0.6)
  let want = expected[n]
  echo "sample $&n t = $&b3$&b2$&b1$&b0 code = $&code expected = $&want"
  if code ne want
    let errors = errors + 1
  end
  let n = n + 1
end
echo "encoder_smoke_errors = $&errors"
.endc

.end
