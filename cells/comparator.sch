v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLAMP, XP SIDE} -60 -130 0 0 0.3 0.3 {}
T {CLAMP, XN SIDE} -60 410 0 0 0.3 0.3 {}
T {LATCH} 960 -130 0 0 0.3 0.3 {}
T {OUTPUT} 2320 -130 0 0 0.3 0.3 {}
T {clamp amplifier, long to limit its standing
current} -40 80 0 0 0.2 0.2 {}
T {clamp amplifier, trip point near 0.55 V} -40 350 0 0 0.2 0.2 {}
T {clamp follower, sources current into xp} 300 80 0 0 0.2 0.2 {}
T {clamp follower, sinks current from xp, strong
enough to hold xp below the bank's limit} 300 350 0 0 0.2 0.2 {}
T {clamp amplifier} -40 620 0 0 0.2 0.2 {}
T {clamp amplifier} -40 890 0 0 0.2 0.2 {}
T {clamp follower} 300 620 0 0 0.2 0.2 {}
T {clamp follower} 300 890 0 0 0.2 0.2 {}
T {estimated summing-node wiring} 640 80 0 0 0.2 0.2 {}
T {estimated summing-node wiring} 640 620 0 0 0.2 0.2 {}
T {enable inverter} 980 620 0 0 0.2 0.2 {}
T {enable inverter} 980 890 0 0 0.2 0.2 {}
T {latch tail} 1320 890 0 0 0.2 0.2 {}
T {input pair on the summing nodes, 2 um2 for offset} 1320 620 0 0 0.2 0.2 {}
T {latch input pair} 1660 620 0 0 0.2 0.2 {}
T {cross-coupled latch} 1320 350 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 350 0 0 0.2 0.2 {}
T {cross-coupled latch} 1320 80 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 80 0 0 0.2 0.2 {}
T {reset to vdd} 980 80 0 0 0.2 0.2 {}
T {reset to vdd} 2000 80 0 0 0.2 0.2 {}
T {reset to vdd} 980 350 0 0 0.2 0.2 {}
T {reset to vdd} 2000 350 0 0 0.2 0.2 {}
T {output inverter} 2340 80 0 0 0.2 0.2 {}
T {output inverter} 2340 350 0 0 0.2 0.2 {}
T {balancing load on qb} 2680 80 0 0 0.2 0.2 {}
T {balancing load on qb} 2680 350 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=op}
N -20 0 -40 0 {lab=xp}
N 20 0 20 -30 {lab=vdd}
N 20 240 20 210 {lab=op}
N 20 300 20 330 {lab=vss}
N -20 270 -40 270 {lab=xp}
N 20 270 20 300 {lab=vss}
N 360 -30 360 -60 {lab=vdd}
N 360 30 360 60 {lab=xp}
N 320 0 300 0 {lab=op}
N 360 0 450 0 {lab=vss}
N 360 240 360 210 {lab=xp}
N 360 300 360 330 {lab=vss}
N 320 270 300 270 {lab=op}
N 360 270 450 270 {lab=vdd}
N 20 510 20 480 {lab=vdd}
N 20 570 20 600 {lab=on}
N -20 540 -40 540 {lab=xn}
N 20 540 20 510 {lab=vdd}
N 20 780 20 750 {lab=on}
N 20 840 20 870 {lab=vss}
N -20 810 -40 810 {lab=xn}
N 20 810 20 840 {lab=vss}
N 360 510 360 480 {lab=vdd}
N 360 570 360 600 {lab=xn}
N 320 540 300 540 {lab=on}
N 360 540 450 540 {lab=vss}
N 360 780 360 750 {lab=xn}
N 360 840 360 870 {lab=vss}
N 320 810 300 810 {lab=on}
N 360 810 450 810 {lab=vdd}
N 680 -30 680 -60 {lab=xp}
N 680 30 680 60 {lab=vss}
N 680 510 680 480 {lab=xn}
N 680 570 680 600 {lab=vss}
N 1040 510 1040 480 {lab=vdd}
N 1040 570 1040 600 {lab=en}
N 1000 540 980 540 {lab=rst}
N 1040 540 1040 510 {lab=vdd}
N 1040 780 1040 750 {lab=en}
N 1040 840 1040 870 {lab=vss}
N 1000 810 980 810 {lab=rst}
N 1040 810 1040 840 {lab=vss}
N 1380 780 1380 750 {lab=tl}
N 1380 840 1380 870 {lab=vss}
N 1340 810 1320 810 {lab=en}
N 1380 810 1380 840 {lab=vss}
N 1380 510 1380 480 {lab=da}
N 1380 570 1380 600 {lab=tl}
N 1340 540 1320 540 {lab=xn}
N 1380 540 1470 540 {lab=vss}
N 1720 510 1720 480 {lab=db}
N 1720 570 1720 600 {lab=tl}
N 1680 540 1660 540 {lab=xp}
N 1720 540 1810 540 {lab=vss}
N 1380 240 1380 210 {lab=qa}
N 1380 300 1380 330 {lab=da}
N 1340 270 1320 270 {lab=qb}
N 1380 270 1470 270 {lab=vss}
N 1720 240 1720 210 {lab=qb}
N 1720 300 1720 330 {lab=db}
N 1680 270 1660 270 {lab=qa}
N 1720 270 1810 270 {lab=vss}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=qa}
N 1340 0 1320 0 {lab=qb}
N 1380 0 1380 -30 {lab=vdd}
N 1720 -30 1720 -60 {lab=vdd}
N 1720 30 1720 60 {lab=qb}
N 1680 0 1660 0 {lab=qa}
N 1720 0 1720 -30 {lab=vdd}
N 1040 -30 1040 -60 {lab=vdd}
N 1040 30 1040 60 {lab=qa}
N 1000 0 980 0 {lab=en}
N 1040 0 1040 -30 {lab=vdd}
N 2060 -30 2060 -60 {lab=vdd}
N 2060 30 2060 60 {lab=qb}
N 2020 0 2000 0 {lab=en}
N 2060 0 2060 -30 {lab=vdd}
N 1040 240 1040 210 {lab=vdd}
N 1040 300 1040 330 {lab=da}
N 1000 270 980 270 {lab=en}
N 1040 270 1040 240 {lab=vdd}
N 2060 240 2060 210 {lab=vdd}
N 2060 300 2060 330 {lab=db}
N 2020 270 2000 270 {lab=en}
N 2060 270 2060 240 {lab=vdd}
N 2400 -30 2400 -60 {lab=vdd}
N 2400 30 2400 60 {lab=t}
N 2360 0 2340 0 {lab=qa}
N 2400 0 2400 -30 {lab=vdd}
N 2400 240 2400 210 {lab=t}
N 2400 300 2400 330 {lab=vss}
N 2360 270 2340 270 {lab=qa}
N 2400 270 2400 300 {lab=vss}
N 2740 -30 2740 -60 {lab=vdd}
N 2740 30 2740 60 {lab=tb}
N 2700 0 2680 0 {lab=qb}
N 2740 0 2740 -30 {lab=vdd}
N 2740 240 2740 210 {lab=tb}
N 2740 300 2740 330 {lab=vss}
N 2700 270 2680 270 {lab=qb}
N 2740 270 2740 300 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -260 80 0 0 {name=p3 lab=xp}
C {iopin.sym} -260 120 0 0 {name=p4 lab=xn}
C {ipin.sym} -260 160 0 0 {name=p5 lab=rst}
C {opin.sym} -260 200 0 0 {name=p6 lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=ip l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=op}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=inp l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l4 lab=op}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -40 270 0 0 {name=l6 lab=xp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=fnp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=l8 lab=xp}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=op}
C {lab_pin.sym} 450 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 270 0 0 {name=fpp l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 360 330 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=op}
C {lab_pin.sym} 450 270 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=in l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=on}
C {lab_pin.sym} -40 540 0 0 {name=l17 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=inn l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l18 lab=on}
C {lab_pin.sym} 20 870 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -40 810 0 0 {name=l20 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 540 0 0 {name=fnn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 480 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 360 600 0 1 {name=l22 lab=xn}
C {lab_pin.sym} 300 540 0 0 {name=l23 lab=on}
C {lab_pin.sym} 450 540 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 810 0 0 {name=fpn l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 360 870 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 300 810 0 0 {name=l27 lab=on}
C {lab_pin.sym} 450 810 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 680 0 0 0 {name=cxp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 -60 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 680 60 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 540 0 0 {name=cxn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 480 0 1 {name=l31 lab=xn}
C {lab_pin.sym} 680 600 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 540 0 0 {name=e1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 480 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1040 600 0 1 {name=l34 lab=en}
C {lab_pin.sym} 980 540 0 0 {name=l35 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 810 0 0 {name=e2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l36 lab=en}
C {lab_pin.sym} 1040 870 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 980 810 0 0 {name=l38 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 810 0 0 {name=t l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l39 lab=tl}
C {lab_pin.sym} 1380 870 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1320 810 0 0 {name=l41 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=a1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 1 {name=l42 lab=da}
C {lab_pin.sym} 1380 600 0 1 {name=l43 lab=tl}
C {lab_pin.sym} 1320 540 0 0 {name=l44 lab=xn}
C {lab_pin.sym} 1470 540 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=a2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 480 0 1 {name=l46 lab=db}
C {lab_pin.sym} 1720 600 0 1 {name=l47 lab=tl}
C {lab_pin.sym} 1660 540 0 0 {name=l48 lab=xp}
C {lab_pin.sym} 1810 540 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 270 0 0 {name=l1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l50 lab=qa}
C {lab_pin.sym} 1380 330 0 1 {name=l51 lab=da}
C {lab_pin.sym} 1320 270 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 1470 270 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 270 0 0 {name=l2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 1720 330 0 1 {name=l55 lab=db}
C {lab_pin.sym} 1660 270 0 0 {name=l56 lab=qa}
C {lab_pin.sym} 1810 270 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=l3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=l59 lab=qa}
C {lab_pin.sym} 1320 0 0 0 {name=l60 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=l4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l62 lab=qb}
C {lab_pin.sym} 1660 0 0 0 {name=l63 lab=qa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=r1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1040 60 0 1 {name=l65 lab=qa}
C {lab_pin.sym} 980 0 0 0 {name=l66 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=r2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -60 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2060 60 0 1 {name=l68 lab=qb}
C {lab_pin.sym} 2000 0 0 0 {name=l69 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 270 0 0 {name=r3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1040 330 0 1 {name=l71 lab=da}
C {lab_pin.sym} 980 270 0 0 {name=l72 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 270 0 0 {name=r4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 210 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2060 330 0 1 {name=l74 lab=db}
C {lab_pin.sym} 2000 270 0 0 {name=l75 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=o1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -60 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2400 60 0 1 {name=l77 lab=t}
C {lab_pin.sym} 2340 0 0 0 {name=l78 lab=qa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 270 0 0 {name=o2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 210 0 1 {name=l79 lab=t}
C {lab_pin.sym} 2400 330 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2340 270 0 0 {name=l81 lab=qa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=o3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -60 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2740 60 0 1 {name=l83 lab=tb}
C {lab_pin.sym} 2680 0 0 0 {name=l84 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 270 0 0 {name=o4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 210 0 1 {name=l85 lab=tb}
C {lab_pin.sym} 2740 330 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2680 270 0 0 {name=l87 lab=qb}
