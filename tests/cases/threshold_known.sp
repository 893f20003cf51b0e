thresholds: four clocked comparators at -11.3, -4.6, 3.9 and 12.7 uA
* expect thr_m12 = -11.3 +- 0.03
* expect thr_m4 = -4.6 +- 0.03
* expect thr_p4 = 3.9 +- 0.03
* expect thr_p12 = 12.7 +- 0.03

* INPUT, in uA, set by each trial
vlevel level 0 dc 0

* CLOCK, a 10 ns period that tracks while p1 is high and holds from 2 to 9.8 ns
vp1 p1 0 pulse(1 0 2n 10p 10p 7.8n 10n)

* SAMPLE of the input, held while p1 is low
s1 level held p1 0 track
chold held 0 1p
.model track sw vt=0.5 ron=1 roff=1e15

* COMPARATORS at known thresholds in uA, deciding in hold and cleared in track
bt0 t0 0 v = 1.2*(v(held) > -11.3)*(v(p1) < 0.5)
bt1 t1 0 v = 1.2*(v(held) > -4.6)*(v(p1) < 0.5)
bt2 t2 0 v = 1.2*(v(held) > 3.9)*(v(p1) < 0.5)
bt3 t3 0 v = 1.2*(v(held) > 12.7)*(v(p1) < 0.5)

* GUIDES, a latch's differential: regenerating in hold from the held input's distance
* to the threshold with a 0.5 ns time constant, positive below it, saturating at 1.1 V
bhold hold_ns 0 v = 1e9*(time - 2n - 10n*floor((time - 2n)/10n))
bg0 g0 0 v = (v(p1) < 0.5)*1.1*tanh(0.05*(-11.3 - v(held))*exp(v(hold_ns)/0.5))
bg1 g1 0 v = (v(p1) < 0.5)*1.1*tanh(0.05*(-4.6 - v(held))*exp(v(hold_ns)/0.5))
bg2 g2 0 v = (v(p1) < 0.5)*1.1*tanh(0.05*(3.9 - v(held))*exp(v(hold_ns)/0.5))
bg3 g3 0 v = (v(p1) < 0.5)*1.1*tanh(0.05*(12.7 - v(held))*exp(v(hold_ns)/0.5))

* MISMATCH NODE, fixed
vdraw draw 0 0.4
rdraw draw 0 1k

.control
set num_threads=1
set tper = "10n"
set period = "10n"
set vhalf = "0.6"
set drawnode = "draw"
.endc
.include ../../benches/measure/threshold_search.inc
.control
if $search_ok eq 1
  echo "thr_m12 = $thr0"
  echo "thr_m4 = $thr1"
  echo "thr_p4 = $thr2"
  echo "thr_p12 = $thr3"
else
  echo "thresholds: a trial could not be read"
end
.endc
.end
