thresholds: the clock period is not given
* expect-absent thr_m12
* expect-absent thr_m4
* expect-absent thr_p4
* expect-absent thr_p12
* expect-text threshold search: tper, period, vhalf or drawnode is not set

* INPUT, in uA, set by each trial
vlevel level 0 dc 0

* COMPARATORS, ideal at known thresholds in uA
bt0 t0 0 v = 1.2*(v(level) > -11.3)
bt1 t1 0 v = 1.2*(v(level) > -4.6)
bt2 t2 0 v = 1.2*(v(level) > 3.9)
bt3 t3 0 v = 1.2*(v(level) > 12.7)

* GUIDES, a latch's differential: regenerating from the input's distance to the
* threshold with a 0.5 ns time constant from the start of each 10 ns conversion,
* positive below it, saturating at 1.1 V
bg0 g0 0 v = 1.1*tanh(0.05*(-11.3 - v(level))*exp((time - 10n*floor(time/10n))/0.5n))
bg1 g1 0 v = 1.1*tanh(0.05*(-4.6 - v(level))*exp((time - 10n*floor(time/10n))/0.5n))
bg2 g2 0 v = 1.1*tanh(0.05*(3.9 - v(level))*exp((time - 10n*floor(time/10n))/0.5n))
bg3 g3 0 v = 1.1*tanh(0.05*(12.7 - v(level))*exp((time - 10n*floor(time/10n))/0.5n))

* MISMATCH NODE, fixed
vdraw draw 0 0.4
rdraw draw 0 1k

.control
set num_threads=1
set tper = "10n"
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

* No analysis has run, and ngspice -b would then fail on the deck as a whole.
quit 0
.endc
.end
