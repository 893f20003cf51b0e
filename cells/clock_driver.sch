v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -100 0 0 0.3 0.3 {}
T {P1 AND DUMMY PHASE} -120 -100 0 0 0.3 0.3 {}
T {COMPARATOR RESET} -120 380 0 0 0.3 0.3 {}
T {ENCODER CLOCK} -120 760 0 0 0.3 0.3 {}
T {buf_8, for a fast p1 edge into the memory switches and the comparators'
reset switches and local inverters. A fast edge splits the channel charge
evenly, which the half-size dummies rely on. With buf_4 and inv_2 the held
current still moved 0.4 ns after phi1 fell at tt (hold error 0.27 uA)} 120 -60 0 0 0.2 0.2 {}
T {estimated route to the two memory switches} 160 40 0 0 0.2 0.2 {}
T {inv_4 driven from p1, so the dummies turn on one gate delay after
the switches turn off (four 1/0.3 dummies, route and rst logic)} 120 120 0 0 0.2 0.2 {}
T {estimated route to the four dummies} 160 220 0 0 0.2 0.2 {}
T {three dlygate4sd3_1 delay the rst release, so the summing nodes have integrated the
held current before the latches sample them. With two, the comparators' share of the
threshold sigma rose by about a sixth (8 samples at tt)} 120 380 0 0 0.2 0.2 {}
T {nand2_2 of p1b and its delayed copy, so rst rises one gate
after p1b falls and falls only after the delay. nand2_1 gave
a 110 ps rst fall into the comparators} 120 520 0 0 0.2 0.2 {}
T {estimated route to the four comparators} 180 600 0 0 0.2 0.2 {}
T {inv_1 turns the phi2 fall into the clkd rise} -60 850 0 0 0.2 0.2 {}
T {buf_2 for the seven encoder flop clocks (about 20 fF)} 340 850 0 0 0.2 0.2 {}
C {devices/iopin.sym} -480 -60 0 0 {name=pin1 lab=vdd}
C {devices/iopin.sym} -480 -20 0 0 {name=pin2 lab=vss}
C {devices/ipin.sym} -480 20 0 0 {name=pin3 lab=phi1}
C {devices/ipin.sym} -480 60 0 0 {name=pin4 lab=phi2}
C {devices/opin.sym} -400 100 0 0 {name=pin5 lab=p1}
C {devices/opin.sym} -400 140 0 0 {name=pin6 lab=p1b}
C {devices/opin.sym} -400 180 0 0 {name=pin7 lab=rst}
C {devices/opin.sym} -400 220 0 0 {name=pin8 lab=clkd}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 0 0 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 40 0 2 0 {name=l2 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cpara.sym} 120 60 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 120 90 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 180 0 0 {name=xp1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 180 0 0 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 40 180 2 0 {name=l6 sig_type=std_logic lab=p1b}
C {sg13g2_pr/cap_cpara.sym} 120 240 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 120 210 0 0 {name=l7 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 120 270 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 440 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 440 0 0 {name=l9 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} 40 440 2 0 {name=l10 sig_type=std_logic lab=p1b_delay1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 440 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 160 440 0 0 {name=l20 sig_type=std_logic lab=p1b_delay1}
C {devices/lab_pin.sym} 240 440 2 0 {name=l21 sig_type=std_logic lab=p1b_delay2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 400 440 0 0 {name=xdelay3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 440 0 0 {name=l22 sig_type=std_logic lab=p1b_delay2}
C {devices/lab_pin.sym} 440 440 2 0 {name=l23 sig_type=std_logic lab=p1b_delayed}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 560 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -60 540 0 0 {name=l11 sig_type=std_logic lab=p1b}
C {devices/lab_pin.sym} -60 580 0 0 {name=l12 sig_type=std_logic lab=p1b_delayed}
C {devices/lab_pin.sym} 60 560 2 0 {name=l13 sig_type=std_logic lab=rst}
C {sg13g2_pr/cap_cpara.sym} 140 620 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 140 590 0 0 {name=l14 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 140 650 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 820 0 0 {name=xphi2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -40 820 0 0 {name=l16 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 40 820 2 0 {name=l17 sig_type=std_logic lab=phi2b}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 820 0 0 {name=xclkd VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 820 0 0 {name=l18 sig_type=std_logic lab=phi2b}
C {devices/lab_pin.sym} 440 820 2 0 {name=l19 sig_type=std_logic lab=clkd}
