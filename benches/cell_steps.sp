* cell_steps: the drawn comparator moved to the -4, +4 or +12 uA threshold
.param fs=80e6
.param tper={1/fs}
.param place=1
.include spice/comparison_cell.spice
.include build/xschem/bias.spice
.include build/xschem/clock_driver.spice
.include build/xschem/mem_copy.spice
.include build/xschem/comparator.spice
.include build/xschem/thr_bank.spice
.include build/encoder/encoder.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
iref iref 0 10u
rref iref 0 1meg
cref iref 0 50f

* CLOCKS, 100 ps edges through 200 Ohm
vphi1 phi1_s 0 pulse({vdd} 0 {tper-3.6n} 100p 100p {3.4n} {tper})
vphi2 phi2_s 0 pulse(0 {vdd} {tper-3.25n} 100p 100p {2.9n} {tper})
vrstn rstn_s 0 pwl(0 0 5n 0 5.1n {vdd})
rphi1 phi1_s phi1 200
rphi2 phi2_s phi2 200
rrstn rstn_s rst_n 200
vtper tper 0 {tper}

* INPUT, a Norton source on each leg
bip mid iinp i = 0.5e-6*v(level)
bin mid iinn i = -0.5e-6*v(level)
rsp iinp mid 50k
rsn iinn mid 50k
csp iinp mid 200f
csn iinn mid 200f

* LEVELS, 2 uA below and above the threshold, two conversions each
vthreshold thr 0 {8*place-12}
vlevel level 0 pwl(0 {8*place-14} {2*tper-1p} {8*place-14} {2*tper} {8*place-10}
+ {4*tper-1p} {8*place-10} {4*tper} {8*place-14})

* QUANTIZER
xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias
xclk vdd vss phi1 phi2 p1 p1b rst clkd clock_driver
xcell vdd vss iinp iinn p1 p1b rst vbp vbn vbnc vcmref xp0 xn0 t0 gp gn comparison_cell
xcopy1 vss gp gn vbnc xp1 xn1 mem_copy
xcomp1 vdd vss xp1 xn1 rst t1 vbn p1 comparator
xcopy2 vss gp gn vbnc xp2 xn2 mem_copy
xcomp2 vdd vss xp2 xn2 rst t2 vbn p1 comparator
xcopy3 vss gp gn vbnc xp3 xn3 mem_copy
xcomp3 vdd vss xp3 xn3 rst t3 vbn p1 comparator
xcopycm vss gp gn vbnc cm cm mem_copy

* BANK AND ENCODER, swapped
* The drawn pair (xp0, xn0, t0) trades places with the schematic pair on bank
* output numbered place, so the encoder still gets its bits in threshold order.
.if (place == 1)
xbank vdd vss vbp vbpc cm xp3 xp2 xp0 xp1 xn3 xn2 xn0 xn1 thr_bank
xenc clkd rst_n t3 t2 t0 t1 code2 code1 code0 vdd vss encoder
.elseif (place == 2)
xbank vdd vss vbp vbpc cm xp3 xp0 xp1 xp2 xn3 xn0 xn1 xn2 thr_bank
xenc clkd rst_n t3 t0 t1 t2 code2 code1 code0 vdd vss encoder
.elseif (place == 3)
xbank vdd vss vbp vbpc cm xp0 xp2 xp1 xp3 xn0 xn2 xn1 xn3 thr_bank
xenc clkd rst_n t0 t2 t1 t3 code2 code1 code0 vdd vss encoder
.endif

* ESTIMATED WIRING, schematic parts
xwgp gp vss cparasitic C=15f
xwgn gn vss cparasitic C=15f
xwp1 xp1 vss cparasitic C=10f
xwn1 xn1 vss cparasitic C=10f
xwp2 xp2 vss cparasitic C=10f
xwn2 xn2 vss cparasitic C=10f
xwp3 xp3 vss cparasitic C=10f
xwn3 xn3 vss cparasitic C=10f
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(t0)
let tper = @vtper[dc]
let threshold = @vthreshold[dc]
let nconv = 6
let vhalf = @vdd[dc]/2

* Any other place leaves the bank and the encoder out, so stop before simulating.
if threshold ne -4 and threshold ne 4 and threshold ne 12
  echo "cell_steps: place must be 1, 2 or 3"
  quit 1
end

let levels = vector(3)
let levels[0] = threshold - 2
let levels[1] = threshold + 2
let levels[2] = threshold - 2
set per_level = 2
set decision = t0
let stop = (nconv + 0.2)*tper
tran 50p $&stop
.endc
.include benches/measure/one_comparator.inc
.end
