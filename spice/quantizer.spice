* Citmora five-level switched-current quantizer

.subckt quantizer vdd vss iinp iinn iref phi1 phi2 rst_n code2 code1 code0 t3 t2 t1 t0
xbias vdd vss iref vbn vbnc vbp vbpc vcmref bias
xclk vdd vss phi1 phi2 p1 p1b rst clkd clock_driver

* threshold -12 uA, in the drawn core
xcell vdd vss iinp iinn p1 p1b rst vbp vbn vbnc vcmref xp0 xn0 t0 gp gn comparison_cell

* thresholds -4, +4 and +12 uA
xcopy1 vss gp gn vbnc xp1 xn1 mem_copy
xcomp1 vdd vss xp1 xn1 rst t1 vbn p1 comparator
xcopy2 vss gp gn vbnc xp2 xn2 mem_copy
xcomp2 vdd vss xp2 xn2 rst t2 vbn p1 comparator
xcopy3 vss gp gn vbnc xp3 xn3 mem_copy
xcomp3 vdd vss xp3 xn3 rst t3 vbn p1 comparator

* common-mode copy, the bank's reference
xcopycm vss gp gn vbnc cm cm mem_copy
xbank vdd vss vbp vbpc cm xp3 xp2 xp1 xp0 xn3 xn2 xn1 xn0 thr_bank

* ESTIMATED WIRING, schematic parts
* The drawn cell's own nets get their loads from its extraction.
xwgp gp vss cparasitic C=15f
xwgn gn vss cparasitic C=15f
xwp1 xp1 vss cparasitic C=10f
xwn1 xn1 vss cparasitic C=10f
xwp2 xp2 vss cparasitic C=10f
xwn2 xn2 vss cparasitic C=10f
xwp3 xp3 vss cparasitic C=10f
xwn3 xn3 vss cparasitic C=10f

xenc clkd rst_n t3 t2 t1 t0 code2 code1 code0 vdd vss encoder
.ends quantizer
