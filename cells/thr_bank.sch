v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Index k: 0 is the -12 uA threshold, 1 is -4 uA, 2 is +4 uA, 3 is +12 uA} -300 -220 0 0 0.3 0.3 {}
T {CM REFERENCE} -60 -130 0 0 0.3 0.3 {}
T {SINK REFERENCE} -60 410 0 0 0.3 0.3 {}
T {THRESHOLD 0} 280 -130 0 0 0.3 0.3 {}
T {THRESHOLD 1} 960 -130 0 0 0.3 0.3 {}
T {THRESHOLD 2} 1640 -130 0 0 0.3 0.3 {}
T {THRESHOLD 3} 2320 -130 0 0 0.3 0.3 {}
T {takes both outputs of the common-mode copy, 2*k*J} -40 80 0 0 0.2 0.2 {}
T {cascode, matches the outputs' source voltage} -40 350 0 0 0.2 0.2 {}
T {k*J, follows the copies' common mode} 300 80 0 0 0.2 0.2 {}
T {k*J} 640 80 0 0 0.2 0.2 {}
T {k*J} 980 80 0 0 0.2 0.2 {}
T {k*J} 1320 80 0 0 0.2 0.2 {}
T {k*J} 1660 80 0 0 0.2 0.2 {}
T {k*J} 2000 80 0 0 0.2 0.2 {}
T {k*J} 2340 80 0 0 0.2 0.2 {}
T {k*J} 2680 80 0 0 0.2 0.2 {}
T {cascode} 300 350 0 0 0.2 0.2 {}
T {cascode} 640 350 0 0 0.2 0.2 {}
T {cascode} 980 350 0 0 0.2 0.2 {}
T {cascode} 1320 350 0 0 0.2 0.2 {}
T {cascode} 1660 350 0 0 0.2 0.2 {}
T {cascode} 2000 350 0 0 0.2 0.2 {}
T {cascode} 2340 350 0 0 0.2 0.2 {}
T {cascode} 2680 350 0 0 0.2 0.2 {}
T {replica of one threshold unit into the sink diode} -40 620 0 0 0.2 0.2 {}
T {sink diode, so each sink matches its source} -40 890 0 0 0.2 0.2 {}
T {adds k*g*6 uA, three units, into the output because behind the cascode it had no headroom at ss_cold} 640 620 0 0 0.2 0.2 {}
T {takes k*g*6 uA, three units} 300 620 0 0 0.2 0.2 {}
T {adds k*g*2 uA, into the output} 1320 620 0 0 0.2 0.2 {}
T {takes k*g*2 uA} 980 620 0 0 0.2 0.2 {}
T {adds k*g*2 uA, into the output} 1660 620 0 0 0.2 0.2 {}
T {takes k*g*2 uA} 2000 620 0 0 0.2 0.2 {}
T {adds k*g*6 uA, three units, into the output} 2340 620 0 0 0.2 0.2 {}
T {takes k*g*6 uA, three units} 2680 620 0 0 0.2 0.2 {}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=scm}
N -20 0 -40 0 {lab=cm}
N 20 0 20 -30 {lab=vdd}
N 20 240 20 210 {lab=scm}
N 20 300 20 330 {lab=cm}
N -20 270 -40 270 {lab=vbpc}
N 20 270 110 270 {lab=vdd}
N 360 -30 360 -60 {lab=vdd}
N 360 30 360 60 {lab=sp0}
N 320 0 300 0 {lab=cm}
N 360 0 360 -30 {lab=vdd}
N 700 -30 700 -60 {lab=vdd}
N 700 30 700 60 {lab=sn0}
N 660 0 640 0 {lab=cm}
N 700 0 700 -30 {lab=vdd}
N 1040 -30 1040 -60 {lab=vdd}
N 1040 30 1040 60 {lab=sp1}
N 1000 0 980 0 {lab=cm}
N 1040 0 1040 -30 {lab=vdd}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=sn1}
N 1340 0 1320 0 {lab=cm}
N 1380 0 1380 -30 {lab=vdd}
N 1720 -30 1720 -60 {lab=vdd}
N 1720 30 1720 60 {lab=sp2}
N 1680 0 1660 0 {lab=cm}
N 1720 0 1720 -30 {lab=vdd}
N 2060 -30 2060 -60 {lab=vdd}
N 2060 30 2060 60 {lab=sn2}
N 2020 0 2000 0 {lab=cm}
N 2060 0 2060 -30 {lab=vdd}
N 2400 -30 2400 -60 {lab=vdd}
N 2400 30 2400 60 {lab=sp3}
N 2360 0 2340 0 {lab=cm}
N 2400 0 2400 -30 {lab=vdd}
N 2740 -30 2740 -60 {lab=vdd}
N 2740 30 2740 60 {lab=sn3}
N 2700 0 2680 0 {lab=cm}
N 2740 0 2740 -30 {lab=vdd}
N 360 240 360 210 {lab=sp0}
N 360 300 360 330 {lab=bp0}
N 320 270 300 270 {lab=vbpc}
N 360 270 450 270 {lab=vdd}
N 700 240 700 210 {lab=sn0}
N 700 300 700 330 {lab=bn0}
N 660 270 640 270 {lab=vbpc}
N 700 270 790 270 {lab=vdd}
N 1040 240 1040 210 {lab=sp1}
N 1040 300 1040 330 {lab=bp1}
N 1000 270 980 270 {lab=vbpc}
N 1040 270 1130 270 {lab=vdd}
N 1380 240 1380 210 {lab=sn1}
N 1380 300 1380 330 {lab=bn1}
N 1340 270 1320 270 {lab=vbpc}
N 1380 270 1470 270 {lab=vdd}
N 1720 240 1720 210 {lab=sp2}
N 1720 300 1720 330 {lab=bp2}
N 1680 270 1660 270 {lab=vbpc}
N 1720 270 1810 270 {lab=vdd}
N 2060 240 2060 210 {lab=sn2}
N 2060 300 2060 330 {lab=bn2}
N 2020 270 2000 270 {lab=vbpc}
N 2060 270 2150 270 {lab=vdd}
N 2400 240 2400 210 {lab=sp3}
N 2400 300 2400 330 {lab=bp3}
N 2360 270 2340 270 {lab=vbpc}
N 2400 270 2490 270 {lab=vdd}
N 2740 240 2740 210 {lab=sn3}
N 2740 300 2740 330 {lab=bn3}
N 2700 270 2680 270 {lab=vbpc}
N 2740 270 2830 270 {lab=vdd}
N 20 510 20 480 {lab=vdd}
N 20 570 20 600 {lab=vdr}
N -20 540 -40 540 {lab=vbp}
N 20 540 20 510 {lab=vdd}
N 20 780 20 750 {lab=vdr}
N 20 840 20 870 {lab=vss}
N -20 810 -40 810 {lab=vdr}
N 20 810 20 840 {lab=vss}
N 700 510 700 480 {lab=vdd}
N 700 570 700 600 {lab=bn0}
N 660 540 640 540 {lab=vbp}
N 700 540 700 510 {lab=vdd}
N 360 510 360 480 {lab=bp0}
N 360 570 360 600 {lab=vss}
N 320 540 300 540 {lab=vdr}
N 360 540 360 570 {lab=vss}
N 1380 510 1380 480 {lab=vdd}
N 1380 570 1380 600 {lab=bn1}
N 1340 540 1320 540 {lab=vbp}
N 1380 540 1380 510 {lab=vdd}
N 1040 510 1040 480 {lab=bp1}
N 1040 570 1040 600 {lab=vss}
N 1000 540 980 540 {lab=vdr}
N 1040 540 1040 570 {lab=vss}
N 1720 510 1720 480 {lab=vdd}
N 1720 570 1720 600 {lab=bp2}
N 1680 540 1660 540 {lab=vbp}
N 1720 540 1720 510 {lab=vdd}
N 2060 510 2060 480 {lab=bn2}
N 2060 570 2060 600 {lab=vss}
N 2020 540 2000 540 {lab=vdr}
N 2060 540 2060 570 {lab=vss}
N 2400 510 2400 480 {lab=vdd}
N 2400 570 2400 600 {lab=bp3}
N 2360 540 2340 540 {lab=vbp}
N 2400 540 2400 510 {lab=vdd}
N 2740 510 2740 480 {lab=bn3}
N 2740 570 2740 600 {lab=vss}
N 2700 540 2680 540 {lab=vdr}
N 2740 540 2740 570 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 80 0 0 {name=p3 lab=vbp}
C {ipin.sym} -260 120 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -260 160 0 0 {name=p5 lab=cm}
C {opin.sym} -260 200 0 0 {name=p6 lab=bp3}
C {opin.sym} -260 240 0 0 {name=p7 lab=bp2}
C {opin.sym} -260 280 0 0 {name=p8 lab=bp1}
C {opin.sym} -260 320 0 0 {name=p9 lab=bp0}
C {opin.sym} -260 360 0 0 {name=p10 lab=bn3}
C {opin.sym} -260 400 0 0 {name=p11 lab=bn2}
C {opin.sym} -260 440 0 0 {name=p12 lab=bn1}
C {opin.sym} -260 480 0 0 {name=p13 lab=bn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=mcm l=3u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=scm}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 270 0 0 {name=mcmc l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l4 lab=scm}
C {lab_pin.sym} 20 330 0 1 {name=l5 lab=cm}
C {lab_pin.sym} -40 270 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 110 270 0 1 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=up0 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=l9 lab=sp0}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=un0 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 60 0 1 {name=l12 lab=sn0}
C {lab_pin.sym} 640 0 0 0 {name=l13 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=up1 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1040 60 0 1 {name=l15 lab=sp1}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=un1 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=l18 lab=sn1}
C {lab_pin.sym} 1320 0 0 0 {name=l19 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=up2 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1720 60 0 1 {name=l21 lab=sp2}
C {lab_pin.sym} 1660 0 0 0 {name=l22 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=un2 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2060 60 0 1 {name=l24 lab=sn2}
C {lab_pin.sym} 2000 0 0 0 {name=l25 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=up3 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -60 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2400 60 0 1 {name=l27 lab=sp3}
C {lab_pin.sym} 2340 0 0 0 {name=l28 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 0 {name=un3 l=3u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -60 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2740 60 0 1 {name=l30 lab=sn3}
C {lab_pin.sym} 2680 0 0 0 {name=l31 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 270 0 0 {name=cp0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l32 lab=sp0}
C {lab_pin.sym} 360 330 0 1 {name=l33 lab=bp0}
C {lab_pin.sym} 300 270 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 450 270 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 270 0 0 {name=cn0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l36 lab=sn0}
C {lab_pin.sym} 700 330 0 1 {name=l37 lab=bn0}
C {lab_pin.sym} 640 270 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 790 270 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 270 0 0 {name=cp1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l40 lab=sp1}
C {lab_pin.sym} 1040 330 0 1 {name=l41 lab=bp1}
C {lab_pin.sym} 980 270 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1130 270 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 270 0 0 {name=cn1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l44 lab=sn1}
C {lab_pin.sym} 1380 330 0 1 {name=l45 lab=bn1}
C {lab_pin.sym} 1320 270 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1470 270 0 1 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 270 0 0 {name=cp2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=l48 lab=sp2}
C {lab_pin.sym} 1720 330 0 1 {name=l49 lab=bp2}
C {lab_pin.sym} 1660 270 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 1810 270 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 270 0 0 {name=cn2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 210 0 1 {name=l52 lab=sn2}
C {lab_pin.sym} 2060 330 0 1 {name=l53 lab=bn2}
C {lab_pin.sym} 2000 270 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 2150 270 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 270 0 0 {name=cp3 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 210 0 1 {name=l56 lab=sp3}
C {lab_pin.sym} 2400 330 0 1 {name=l57 lab=bp3}
C {lab_pin.sym} 2340 270 0 0 {name=l58 lab=vbpc}
C {lab_pin.sym} 2490 270 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 270 0 0 {name=cn3 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 210 0 1 {name=l60 lab=sn3}
C {lab_pin.sym} 2740 330 0 1 {name=l61 lab=bn3}
C {lab_pin.sym} 2680 270 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 2830 270 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=dr l=3u w=0.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=vdr}
C {lab_pin.sym} -40 540 0 0 {name=l66 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=dd l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l67 lab=vdr}
C {lab_pin.sym} 20 870 0 1 {name=l68 lab=vss}
C {lab_pin.sym} -40 810 0 0 {name=l69 lab=vdr}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 540 0 0 {name=dn0 l=3u w=2.04u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 480 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 700 600 0 1 {name=l71 lab=bn0}
C {lab_pin.sym} 640 540 0 0 {name=l72 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 540 0 0 {name=dp0 l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 480 0 1 {name=l73 lab=bp0}
C {lab_pin.sym} 360 600 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 300 540 0 0 {name=l75 lab=vdr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 540 0 0 {name=dn1 l=3u w=0.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1380 600 0 1 {name=l77 lab=bn1}
C {lab_pin.sym} 1320 540 0 0 {name=l78 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 540 0 0 {name=dp1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 480 0 1 {name=l79 lab=bp1}
C {lab_pin.sym} 1040 600 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 980 540 0 0 {name=l81 lab=vdr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 540 0 0 {name=dp2 l=3u w=0.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 480 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1720 600 0 1 {name=l83 lab=bp2}
C {lab_pin.sym} 1660 540 0 0 {name=l84 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 540 0 0 {name=dn2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 480 0 1 {name=l85 lab=bn2}
C {lab_pin.sym} 2060 600 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2000 540 0 0 {name=l87 lab=vdr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 540 0 0 {name=dp3 l=3u w=2.04u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 480 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2400 600 0 1 {name=l89 lab=bp3}
C {lab_pin.sym} 2340 540 0 0 {name=l90 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 540 0 0 {name=dn3 l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 480 0 1 {name=l91 lab=bn3}
C {lab_pin.sym} 2740 600 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2680 540 0 0 {name=l93 lab=vdr}
