* The threshold bench around the quantizer, after benches/quantizer_bench.spice and
* the deck's guides g0 to g3: the input source, the trial's timing, the search and
* its figures.

* Every trial starts from the DC point in track, so phi1 falls 0.5 ns in.
.param tshift={1/fs-4.1n}

vlevel level 0 dc 0

* Every trial's operating point ends in gmin stepping, so the plain Newton try,
* which never converges here, is skipped, and gmin steps down by 4 at first rather
* than 10, which takes a fifth fewer iterations here. Source stepping alone failed in
* 12 of 60 mismatch runs. A time-step tolerance of 20 rather than 7 takes a tenth less
* time than 10 at tt, with the same thresholds within the 0.05 uA bracket, and 100
* moved the -4 uA threshold by 0.11 uA.
.option noopiter gminfactor=4 trtol=20

* The reference pin gets 1 pF, as a reference line has. With the bench's 50 fF alone,
* trials of sample 30 at ss_cold and sample 19 at tt stopped with a time step too small
* at iref, at a tolerance of 20 and of 10. The trials start from the DC point, which the
* capacitor does not move.
ciref_line iref 0 1p

.control
set num_threads=1
let tperv = @vtper[dc] - @vtshift[dc]
set tper = "$&tperv"
let periodv = @vtper[dc]
set period = "$&periodv"
let vhalfv = @vdd[dc]/2
set vhalf = "$&vhalfv"
set drawnode = "xq.vbn"

* Keep the encoder in reset through the second conversion too, as in the first, since
* only the decisions are read.
alter @vrstn[pwl] = [ 0 0 1 0 ]
.endc
.include benches/measure/threshold_search.inc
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
