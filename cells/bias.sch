v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -60 -130 0 0 0.3 0.3 {}
T {REPLICA} 280 -130 0 0 0.3 0.3 {}
T {VBN} 620 -130 0 0 0.3 0.3 {}
T {VBNC} 960 -130 0 0 0.3 0.3 {}
T {VBPC} 1300 -130 0 0 0.3 0.3 {}
T {DECOUPLING} -60 410 0 0 0.3 0.3 {}
T {reference diode at 10 uA, L=3u for matching;
14 fingers of 0.68 um, the threshold sources' unit} -40 80 0 0 0.2 0.2 {}
T {about 1 kOhm, isolates the pin from the mirror
node} -40 350 0 0 0.2 0.2 {}
T {J of 15 uA into the replica} 300 80 0 0 0.2 0.2 {}
T {replica of one memory device, sets vcmref} 300 350 0 0 0.2 0.2 {}
T {5 uA for the vbn diode} 640 80 0 0 0.2 0.2 {}
T {vbn diode, shaped like the CMFB tail} 640 350 0 0 0.2 0.2 {}
T {5 uA for the copy cascode bias} 980 80 0 0 0.2 0.2 {}
T {weak diode puts the copy drains near 0.3 V;
0.8 um balances the copy cascodes at fs_hot
against the copies at ss_cold} 980 350 0 0 0.2 0.2 {}
T {5 uA sink for the bank cascode bias} 1320 350 0 0 0.2 0.2 {}
T {sets the bank sources' drain level; 2 um keeps
the bank cascodes in saturation at sf_hot} 1320 80 0 0 0.2 0.2 {}
T {decoupling} -40 620 0 0 0.2 0.2 {}
T {decoupling} 300 620 0 0 0.2 0.2 {}
T {decoupling} 640 620 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=vbp}
N -20 0 -40 0 {lab=vbp}
N 20 0 20 -30 {lab=vdd}
N 0 240 0 210 {lab=vbp}
N 0 300 0 330 {lab=iref}
N 360 -30 360 -60 {lab=vdd}
N 360 30 360 60 {lab=vcmref}
N 320 0 300 0 {lab=vbp}
N 360 0 360 -30 {lab=vdd}
N 360 240 360 210 {lab=vcmref}
N 360 300 360 330 {lab=vss}
N 320 270 300 270 {lab=vcmref}
N 360 270 360 300 {lab=vss}
N 700 -30 700 -60 {lab=vdd}
N 700 30 700 60 {lab=vbn}
N 660 0 640 0 {lab=vbp}
N 700 0 700 -30 {lab=vdd}
N 700 240 700 210 {lab=vbn}
N 700 300 700 330 {lab=vss}
N 660 270 640 270 {lab=vbn}
N 700 270 700 300 {lab=vss}
N 1040 -30 1040 -60 {lab=vdd}
N 1040 30 1040 60 {lab=vbnc}
N 1000 0 980 0 {lab=vbp}
N 1040 0 1040 -30 {lab=vdd}
N 1040 240 1040 210 {lab=vbnc}
N 1040 300 1040 330 {lab=vss}
N 1000 270 980 270 {lab=vbnc}
N 1040 270 1040 300 {lab=vss}
N 1380 240 1380 210 {lab=vbpc}
N 1380 300 1380 330 {lab=vss}
N 1340 270 1320 270 {lab=vbn}
N 1380 270 1380 300 {lab=vss}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=vbpc}
N 1340 0 1320 0 {lab=vbpc}
N 1380 0 1380 -30 {lab=vdd}
N 0 510 0 480 {lab=vbp}
N 0 570 0 600 {lab=vdd}
N 340 510 340 480 {lab=vbpc}
N 340 570 340 600 {lab=vdd}
N 680 510 680 480 {lab=vbnc}
N 680 570 680 600 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 80 0 0 {name=p3 lab=iref}
C {opin.sym} -260 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -260 160 0 0 {name=p5 lab=vbnc}
C {opin.sym} -260 200 0 0 {name=p6 lab=vbp}
C {opin.sym} -260 240 0 0 {name=p7 lab=vbpc}
C {opin.sym} -260 280 0 0 {name=p8 lab=vcmref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mr l=3u w=9.52u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=vbp}
C {sg13g2_pr/rppd.sym} 0 270 0 0 {name=rin w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 0 210 0 1 {name=l4 lab=vbp}
C {lab_pin.sym} 0 330 0 1 {name=l5 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=mj l=3u w=13.6u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=l7 lab=vcmref}
C {lab_pin.sym} 300 0 0 0 {name=l8 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 270 0 0 {name=mrep l=2.7u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l9 lab=vcmref}
C {lab_pin.sym} 360 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 300 270 0 0 {name=l11 lab=vcmref}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=mbn1 l=3u w=4.76u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 700 60 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 0 {name=mbn2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 700 330 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 640 270 0 0 {name=l17 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=mbc1 l=3u w=4.76u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1040 60 0 1 {name=l19 lab=vbnc}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 270 0 0 {name=mbc2 l=4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 1040 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 980 270 0 0 {name=l23 lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 270 0 0 {name=mbp1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l24 lab=vbpc}
C {lab_pin.sym} 1380 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1320 270 0 0 {name=l26 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=mbp2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=l28 lab=vbpc}
C {lab_pin.sym} 1320 0 0 0 {name=l29 lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=cd1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 480 0 1 {name=l30 lab=vbp}
C {lab_pin.sym} 0 600 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 340 540 0 0 {name=cd2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 480 0 1 {name=l32 lab=vbpc}
C {lab_pin.sym} 340 600 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 680 540 0 0 {name=cd3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 480 0 1 {name=l34 lab=vbnc}
C {lab_pin.sym} 680 600 0 1 {name=l35 lab=vss}
