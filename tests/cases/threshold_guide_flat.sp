thresholds: guides that say nothing, so the decisions alone must find the thresholds
* expect thr_m12 = -11.3 +- 0.03
* expect thr_m4 = -4.6 +- 0.03
* expect thr_p4 = 3.9 +- 0.03
* expect thr_p12 = 12.7 +- 0.03

* INPUT, in uA, set by each trial
vlevel level 0 dc 0

* COMPARATORS, ideal at known thresholds in uA
bt0 t0 0 v = 1.2*(v(level) > -11.3)
bt1 t1 0 v = 1.2*(v(level) > -4.6)
bt2 t2 0 v = 1.2*(v(level) > 3.9)
bt3 t3 0 v = 1.2*(v(level) > 12.7)

* GUIDES, at full swing from the start whatever the input, so they say nothing
bg0 g0 0 v = 1.1
bg1 g1 0 v = 1.1
bg2 g2 0 v = 1.1
bg3 g3 0 v = 1.1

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
