v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MEMORY} -60 -130 0 0 0.3 0.3 {}
T {GATE SWITCHES} 280 -130 0 0 0.3 0.3 {}
T {GATE DUMMIES} 620 -130 0 0 0.3 0.3 {}
T {DRAIN DUMMIES} 960 -130 0 0 0.3 0.3 {}
T {FIXED J} 1300 -130 0 0 0.3 0.3 {}
T {STEERED J} 1640 -130 0 0 0.3 0.3 {}
T {CM SENSE} 1980 -130 0 0 0.3 0.3 {}
T {memory, 15 um2 trades mismatch against the input
time constant} -40 80 0 0 0.2 0.2 {}
T {memory, matched to mp} -40 350 0 0 0.2 0.2 {}
T {gate switch, L from the Vt(L) sweep for 0.15 V
overdrive at ss_cold} 300 80 0 0 0.2 0.2 {}
T {gate switch} 300 350 0 0 0.2 0.2 {}
T {half-size dummy, gate side} 640 80 0 0 0.2 0.2 {}
T {half-size dummy, gate side} 640 350 0 0 0.2 0.2 {}
T {half-size dummy, drain side} 980 80 0 0 0.2 0.2 {}
T {half-size dummy, drain side} 980 350 0 0 0.2 0.2 {}
T {fixed part of J, 8 uA} 1320 80 0 0 0.2 0.2 {}
T {fixed part of J, 8 uA} 1320 350 0 0 0.2 0.2 {}
T {steered part of J, covers the source's common-mode
current} 1660 80 0 0 0.2 0.2 {}
T {steered part of J} 1660 350 0 0 0.2 0.2 {}
T {CM sense, about 100 kOhm keeps the input gain near
0.82} 2000 80 0 0 0.2 0.2 {}
T {CM sense} 2000 350 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=iinp}
N 20 30 20 60 {lab=vss}
N -20 0 -40 0 {lab=gp}
N 20 0 20 30 {lab=vss}
N 20 240 20 210 {lab=iinn}
N 20 300 20 330 {lab=vss}
N -20 270 -40 270 {lab=gn}
N 20 270 20 300 {lab=vss}
N 360 -30 360 -60 {lab=iinp}
N 360 30 360 60 {lab=gp}
N 320 0 300 0 {lab=p1}
N 360 0 450 0 {lab=vss}
N 360 240 360 210 {lab=iinn}
N 360 300 360 330 {lab=gn}
N 320 270 300 270 {lab=p1}
N 360 270 450 270 {lab=vss}
N 700 -30 700 -60 {lab=gp}
N 700 30 700 60 {lab=gp}
N 660 0 640 0 {lab=p1b}
N 700 0 790 0 {lab=vss}
N 700 240 700 210 {lab=gn}
N 700 300 700 330 {lab=gn}
N 660 270 640 270 {lab=p1b}
N 700 270 790 270 {lab=vss}
N 1040 -30 1040 -60 {lab=iinp}
N 1040 30 1040 60 {lab=iinp}
N 1000 0 980 0 {lab=p1b}
N 1040 0 1130 0 {lab=vss}
N 1040 240 1040 210 {lab=iinn}
N 1040 300 1040 330 {lab=iinn}
N 1000 270 980 270 {lab=p1b}
N 1040 270 1130 270 {lab=vss}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=iinp}
N 1340 0 1320 0 {lab=vbp}
N 1380 0 1380 -30 {lab=vdd}
N 1380 240 1380 210 {lab=vdd}
N 1380 300 1380 330 {lab=iinn}
N 1340 270 1320 270 {lab=vbp}
N 1380 270 1380 240 {lab=vdd}
N 1720 -30 1720 -60 {lab=vdd}
N 1720 30 1720 60 {lab=iinp}
N 1680 0 1660 0 {lab=vcmfb}
N 1720 0 1720 -30 {lab=vdd}
N 1720 240 1720 210 {lab=vdd}
N 1720 300 1720 330 {lab=iinn}
N 1680 270 1660 270 {lab=vcmfb}
N 1720 270 1720 240 {lab=vdd}
N 2040 -30 2040 -60 {lab=iinp}
N 2040 30 2040 60 {lab=vcms}
N 2040 240 2040 210 {lab=iinn}
N 2040 300 2040 330 {lab=vcms}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -260 80 0 0 {name=p3 lab=iinp}
C {iopin.sym} -260 120 0 0 {name=p4 lab=iinn}
C {opin.sym} -260 160 0 0 {name=p5 lab=gp}
C {opin.sym} -260 200 0 0 {name=p6 lab=gn}
C {ipin.sym} -260 240 0 0 {name=p7 lab=p1}
C {ipin.sym} -260 280 0 0 {name=p8 lab=p1b}
C {ipin.sym} -260 320 0 0 {name=p9 lab=vcmfb}
C {ipin.sym} -260 360 0 0 {name=p10 lab=vbp}
C {opin.sym} -260 400 0 0 {name=p11 lab=vcms}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=mp l=2.7u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=iinp}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=mn l=2.7u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l4 lab=iinn}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 270 0 0 {name=l6 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=sp l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l7 lab=iinp}
C {lab_pin.sym} 360 60 0 1 {name=l8 lab=gp}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=p1}
C {lab_pin.sym} 450 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 270 0 0 {name=sn l=0.6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l11 lab=iinn}
C {lab_pin.sym} 360 330 0 1 {name=l12 lab=gn}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 450 270 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=dgp l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 1 {name=l15 lab=gp}
C {lab_pin.sym} 700 60 0 1 {name=l16 lab=gp}
C {lab_pin.sym} 640 0 0 0 {name=l17 lab=p1b}
C {lab_pin.sym} 790 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 0 {name=dgn l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l19 lab=gn}
C {lab_pin.sym} 700 330 0 1 {name=l20 lab=gn}
C {lab_pin.sym} 640 270 0 0 {name=l21 lab=p1b}
C {lab_pin.sym} 790 270 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=ddp l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=l23 lab=iinp}
C {lab_pin.sym} 1040 60 0 1 {name=l24 lab=iinp}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=p1b}
C {lab_pin.sym} 1130 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 270 0 0 {name=ddn l=0.6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l27 lab=iinn}
C {lab_pin.sym} 1040 330 0 1 {name=l28 lab=iinn}
C {lab_pin.sym} 980 270 0 0 {name=l29 lab=p1b}
C {lab_pin.sym} 1130 270 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=jfp l=3u w=7.48u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=l32 lab=iinp}
C {lab_pin.sym} 1320 0 0 0 {name=l33 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 270 0 0 {name=jfn l=3u w=7.48u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1380 330 0 1 {name=l35 lab=iinn}
C {lab_pin.sym} 1320 270 0 0 {name=l36 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=jsp l=3u w=5.44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l38 lab=iinp}
C {lab_pin.sym} 1660 0 0 0 {name=l39 lab=vcmfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 270 0 0 {name=jsn l=3u w=5.44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1720 330 0 1 {name=l41 lab=iinn}
C {lab_pin.sym} 1660 270 0 0 {name=l42 lab=vcmfb}
C {sg13g2_pr/rppd.sym} 2040 0 0 0 {name=rsp w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 2040 -60 0 1 {name=l43 lab=iinp}
C {lab_pin.sym} 2040 60 0 1 {name=l44 lab=vcms}
C {sg13g2_pr/rppd.sym} 2040 270 0 0 {name=rsn w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 2040 210 0 1 {name=l45 lab=iinn}
C {lab_pin.sym} 2040 330 0 1 {name=l46 lab=vcms}
