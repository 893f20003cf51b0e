* clamp_loop: loop gain of a comparator's clamp, opened at the gate of clamp kp
* Included by benches/clamp_loop.tcl, which opens the comparator, sets dd (the
* difference into the summing nodes, in A) and adds the loop-gain measurement.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f
xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias

* SUMMING NODES: a copy on a memory device at zero input, and sources standing in
* for the bank, which return the copy's current plus or minus half the difference
.param icopy=7.5u
imem vdd gate dc {2*icopy}
xmem gate gate vss vss sg13_lv_nmos w=5.6u l=2.7u ng=2 m=1
xcopy vss gate gate vbnc xp xn mem_copy
ibankp vdd xp dc {icopy + dd/2}
ibankn vdd xn dc {icopy - dd/2}
xwp xp vss cparasitic C=10f
xwn xn vss cparasitic C=10f

* OPENED CLAMP, Tian's probe between its driver and its gate
xcomp vdd vss xp xn vdd t vbn driven opened comparator_open
vinj driven opened dc 0 ac 0
iinj 0 opened dc 0 ac 0

.control
set num_threads=1
set probe_x = "driven"
set probe_y = "opened"
set ac_args = "dec 20 1e4 1e11"
op
let pair_mv = (v(xp) - v(xn))*1e3
echo "clamp: pair difference $&pair_mv mV"
.endc
