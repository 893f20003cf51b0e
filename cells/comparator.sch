v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-MODE RESET} -60 -130 0 0 0.3 0.3 {}
T {EQUALIZERS AND LOAD} 280 -130 0 0 0.3 0.3 {}
T {LATCH} 1300 -130 0 0 0.3 0.3 {}
T {OUTPUT} 2320 -130 0 0 0.3 0.3 {}
T {TAIL SWITCH} 2660 -130 0 0 0.3 0.3 {}
T {DUMMIES} 3000 -130 0 0 0.3 0.3 {}
T {ties xp to c while p1 is high, so each
conversion starts from zero; L 0.5 um
for 0.1 V of overdrive at ss_cold} -40 80 0 0 0.2 0.2 {}
T {ties xn to c} -40 350 0 0 0.2 0.2 {}
T {shorts xp to xn once t or tb rises, so the
nodes of a decided comparator stop swinging
and the copies keep their headroom} 300 80 0 0 0.2 0.2 {}
T {same, on tb} 300 350 0 0 0.2 0.2 {}
T {85 kOhm to c gives 6 to 7 mV per uA
of input at the latch's release at tt.
A lower value refers the latch's offset
to the input at a higher current} 680 80 0 0 0.2 0.2 {}
T {same} 680 350 0 0 0.2 0.2 {}
T {shorts xp to xn while p1 is high, so
no difference is left from the last
conversion when the track phase ends} 1000 80 0 0 0.2 0.2 {}
T {replica inverter, holds c near
0.56 V at ss_cold, between the copy
cascodes' floor and the bank's ceiling} -40 620 0 0 0.2 0.2 {}
T {replica inverter} -40 890 0 0 0.2 0.2 {}
T {enable inverter} 1320 80 0 0 0.2 0.2 {}
T {enable inverter} 1320 350 0 0 0.2 0.2 {}
T {biased in reset too, so the input
pair takes no charge from xp, xn at
release. 48 um in four 12 um fingers,
as drawn, for a decision 0.7 ns before
phi2 falls at ss_hot, extracted} 1320 620 0 0 0.2 0.2 {}
T {input pair, 4 um2 for offset} 1320 890 0 0 0.2 0.2 {}
T {input pair} 1320 1160 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 80 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 350 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 620 0 0 0.2 0.2 {}
T {cross-coupled latch} 1660 890 0 0 0.2 0.2 {}
T {reset to vdd} 2000 80 0 0 0.2 0.2 {}
T {reset to vdd} 2000 350 0 0 0.2 0.2 {}
T {reset to vdd} 2000 620 0 0 0.2 0.2 {}
T {reset to vdd} 2000 890 0 0 0.2 0.2 {}
T {output inverter} 2340 80 0 0 0.2 0.2 {}
T {output inverter} 2340 350 0 0 0.2 0.2 {}
T {balancing load on qb} 2340 620 0 0 0.2 0.2 {}
T {balancing load on qb} 2340 890 0 0 0.2 0.2 {}
T {opens the tail once t or tb rises. A
decided latch has no path to vdd, so the
tail pulled da, db and tl to ground and
the input pair's gates drew charge off
xp and xn (hold error 0.32 uA at ff_cold)} 2680 80 0 0 0.2 0.2 {}
T {nor of t and tb for the tail switch} 2680 350 0 0 0.2 0.2 {}
T {nor, series pmos} 2680 620 0 0 0.2 0.2 {}
T {nor, pull-downs} 2680 890 0 0 0.2 0.2 {}
T {nor, pull-down on tb} 2680 1160 0 0 0.2 0.2 {}
T {half-size dummy on xp, whose channel
equals the halves of sp's and eq's
channels that land on xp when p1 falls} 3020 80 0 0 0.2 0.2 {}
T {same on xn} 3020 350 0 0 0.2 0.2 {}
T {local inverse of p1 for the dummies, so
they turn on one gate delay after the
switches turn off, as in the memory cell} 3020 620 0 0 0.2 0.2 {}
T {same, pull-down} 3020 890 0 0 0.2 0.2 {}
N 20 510 20 480 {lab=vdd}
N 20 570 20 600 {lab=c}
N -20 540 -40 540 {lab=c}
N 20 540 20 510 {lab=vdd}
N 20 780 20 750 {lab=c}
N 20 840 20 870 {lab=vss}
N -20 810 -40 810 {lab=c}
N 20 810 20 840 {lab=vss}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=en}
N 1340 0 1320 0 {lab=rst}
N 1380 0 1380 -30 {lab=vdd}
N 1380 240 1380 210 {lab=en}
N 1380 300 1380 330 {lab=vss}
N 1340 270 1320 270 {lab=rst}
N 1380 270 1380 300 {lab=vss}
N 1380 510 1380 480 {lab=tk}
N 1380 570 1380 600 {lab=vss}
N 1340 540 1320 540 {lab=vbn}
N 1380 540 1380 570 {lab=vss}
N 1380 780 1380 750 {lab=da}
N 1380 840 1380 870 {lab=tl}
N 1340 810 1320 810 {lab=xn}
N 1380 810 1470 810 {lab=vss}
N 1380 1050 1380 1020 {lab=db}
N 1380 1110 1380 1140 {lab=tl}
N 1340 1080 1320 1080 {lab=xp}
N 1380 1080 1470 1080 {lab=vss}
N 1720 -30 1720 -60 {lab=qa}
N 1720 30 1720 60 {lab=da}
N 1680 0 1660 0 {lab=qb}
N 1720 0 1810 0 {lab=vss}
N 1720 240 1720 210 {lab=qb}
N 1720 300 1720 330 {lab=db}
N 1680 270 1660 270 {lab=qa}
N 1720 270 1810 270 {lab=vss}
N 1720 510 1720 480 {lab=vdd}
N 1720 570 1720 600 {lab=qa}
N 1680 540 1660 540 {lab=qb}
N 1720 540 1720 510 {lab=vdd}
N 1720 780 1720 750 {lab=vdd}
N 1720 840 1720 870 {lab=qb}
N 1680 810 1660 810 {lab=qa}
N 1720 810 1720 780 {lab=vdd}
N 2060 -30 2060 -60 {lab=vdd}
N 2060 30 2060 60 {lab=qa}
N 2020 0 2000 0 {lab=en}
N 2060 0 2060 -30 {lab=vdd}
N 2060 240 2060 210 {lab=vdd}
N 2060 300 2060 330 {lab=qb}
N 2020 270 2000 270 {lab=en}
N 2060 270 2060 240 {lab=vdd}
N 2060 510 2060 480 {lab=vdd}
N 2060 570 2060 600 {lab=da}
N 2020 540 2000 540 {lab=en}
N 2060 540 2060 510 {lab=vdd}
N 2060 780 2060 750 {lab=vdd}
N 2060 840 2060 870 {lab=db}
N 2020 810 2000 810 {lab=en}
N 2060 810 2060 780 {lab=vdd}
N 2400 -30 2400 -60 {lab=vdd}
N 2400 30 2400 60 {lab=t}
N 2360 0 2340 0 {lab=qa}
N 2400 0 2400 -30 {lab=vdd}
N 2400 240 2400 210 {lab=t}
N 2400 300 2400 330 {lab=vss}
N 2360 270 2340 270 {lab=qa}
N 2400 270 2400 300 {lab=vss}
N 2400 510 2400 480 {lab=vdd}
N 2400 570 2400 600 {lab=tb}
N 2360 540 2340 540 {lab=qb}
N 2400 540 2400 510 {lab=vdd}
N 2400 780 2400 750 {lab=tb}
N 2400 840 2400 870 {lab=vss}
N 2360 810 2340 810 {lab=qb}
N 2400 810 2400 840 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -260 80 0 0 {name=p3 lab=xp}
C {iopin.sym} -260 120 0 0 {name=p4 lab=xn}
C {ipin.sym} -260 160 0 0 {name=p5 lab=rst}
C {opin.sym} -260 200 0 0 {name=p6 lab=t}
C {ipin.sym} -260 240 0 0 {name=p7 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=cp l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=lb5 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lb6 lab=c}
C {lab_pin.sym} -40 540 0 0 {name=lb7 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=cn l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=lb8 lab=c}
C {lab_pin.sym} 20 870 0 1 {name=lb9 lab=vss}
C {lab_pin.sym} -40 810 0 0 {name=lb10 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=e1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=lb48 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=lb49 lab=en}
C {lab_pin.sym} 1320 0 0 0 {name=lb50 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 270 0 0 {name=e2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=lb51 lab=en}
C {lab_pin.sym} 1380 330 0 1 {name=lb52 lab=vss}
C {lab_pin.sym} 1320 270 0 0 {name=lb53 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=t l=2u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 1 {name=lb54 lab=tk}
C {lab_pin.sym} 1380 600 0 1 {name=lb55 lab=vss}
C {lab_pin.sym} 1320 540 0 0 {name=lb56 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 810 0 0 {name=a1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=lb57 lab=da}
C {lab_pin.sym} 1380 870 0 1 {name=lb58 lab=tl}
C {lab_pin.sym} 1320 810 0 0 {name=lb59 lab=xn}
C {lab_pin.sym} 1470 810 0 1 {name=lb60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1080 0 0 {name=a2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1020 0 1 {name=lb61 lab=db}
C {lab_pin.sym} 1380 1140 0 1 {name=lb62 lab=tl}
C {lab_pin.sym} 1320 1080 0 0 {name=lb63 lab=xp}
C {lab_pin.sym} 1470 1080 0 1 {name=lb64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=l1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=lb65 lab=qa}
C {lab_pin.sym} 1720 60 0 1 {name=lb66 lab=da}
C {lab_pin.sym} 1660 0 0 0 {name=lb67 lab=qb}
C {lab_pin.sym} 1810 0 0 1 {name=lb68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 270 0 0 {name=l2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 1 {name=lb69 lab=qb}
C {lab_pin.sym} 1720 330 0 1 {name=lb70 lab=db}
C {lab_pin.sym} 1660 270 0 0 {name=lb71 lab=qa}
C {lab_pin.sym} 1810 270 0 1 {name=lb72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 540 0 0 {name=l3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 480 0 1 {name=lb73 lab=vdd}
C {lab_pin.sym} 1720 600 0 1 {name=lb74 lab=qa}
C {lab_pin.sym} 1660 540 0 0 {name=lb75 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 810 0 0 {name=l4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=lb76 lab=vdd}
C {lab_pin.sym} 1720 870 0 1 {name=lb77 lab=qb}
C {lab_pin.sym} 1660 810 0 0 {name=lb78 lab=qa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=r1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -60 0 1 {name=lb79 lab=vdd}
C {lab_pin.sym} 2060 60 0 1 {name=lb80 lab=qa}
C {lab_pin.sym} 2000 0 0 0 {name=lb81 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 270 0 0 {name=r2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 210 0 1 {name=lb82 lab=vdd}
C {lab_pin.sym} 2060 330 0 1 {name=lb83 lab=qb}
C {lab_pin.sym} 2000 270 0 0 {name=lb84 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 540 0 0 {name=r3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 480 0 1 {name=lb85 lab=vdd}
C {lab_pin.sym} 2060 600 0 1 {name=lb86 lab=da}
C {lab_pin.sym} 2000 540 0 0 {name=lb87 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 810 0 0 {name=r4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 750 0 1 {name=lb88 lab=vdd}
C {lab_pin.sym} 2060 870 0 1 {name=lb89 lab=db}
C {lab_pin.sym} 2000 810 0 0 {name=lb90 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=o1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -60 0 1 {name=lb91 lab=vdd}
C {lab_pin.sym} 2400 60 0 1 {name=lb92 lab=t}
C {lab_pin.sym} 2340 0 0 0 {name=lb93 lab=qa}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 270 0 0 {name=o2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 210 0 1 {name=lb94 lab=t}
C {lab_pin.sym} 2400 330 0 1 {name=lb95 lab=vss}
C {lab_pin.sym} 2340 270 0 0 {name=lb96 lab=qa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 540 0 0 {name=o3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 480 0 1 {name=lb97 lab=vdd}
C {lab_pin.sym} 2400 600 0 1 {name=lb98 lab=tb}
C {lab_pin.sym} 2340 540 0 0 {name=lb99 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 810 0 0 {name=o4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 750 0 1 {name=lb100 lab=tb}
C {lab_pin.sym} 2400 870 0 1 {name=lb101 lab=vss}
C {lab_pin.sym} 2340 810 0 0 {name=lb102 lab=qb}
N 0 -30 0 -60 {lab=xp}
N 0 30 0 60 {lab=c}
N -40 0 -60 0 {lab=p1}
N 0 0 90 0 {lab=vss}
N 0 240 0 210 {lab=xn}
N 0 300 0 330 {lab=c}
N -40 270 -60 270 {lab=p1}
N 0 270 90 270 {lab=vss}
N 360 -30 360 -60 {lab=xp}
N 360 30 360 60 {lab=xn}
N 320 0 300 0 {lab=t}
N 360 0 450 0 {lab=vss}
N 360 240 360 210 {lab=xp}
N 360 300 360 330 {lab=xn}
N 320 270 300 270 {lab=tb}
N 360 270 450 270 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=sp l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -60 0 1 {name=lb1 lab=xp}
C {lab_pin.sym} 0 60 0 1 {name=lb2 lab=c}
C {lab_pin.sym} -60 0 0 0 {name=lb111 lab=p1}
C {lab_pin.sym} 90 0 0 1 {name=lb112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 270 0 0 {name=sn l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 210 0 1 {name=lb3 lab=xn}
C {lab_pin.sym} 0 330 0 1 {name=lb4 lab=c}
C {lab_pin.sym} -60 270 0 0 {name=lb113 lab=p1}
C {lab_pin.sym} 90 270 0 1 {name=lb114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=da l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=lb11 lab=xp}
C {lab_pin.sym} 360 60 0 1 {name=lb12 lab=xn}
C {lab_pin.sym} 300 0 0 0 {name=lb13 lab=t}
C {lab_pin.sym} 450 0 0 1 {name=lb16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 270 0 0 {name=db l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=lb14 lab=xp}
C {lab_pin.sym} 360 330 0 1 {name=lb15 lab=xn}
C {lab_pin.sym} 300 270 0 0 {name=lb17 lab=tb}
C {lab_pin.sym} 450 270 0 1 {name=lb18 lab=vss}
C {ipin.sym} -260 280 0 0 {name=p8 lab=p1}
N 700 -30 700 -60 {lab=xp}
N 700 30 700 60 {lab=c}
N 700 240 700 210 {lab=xn}
N 700 300 700 330 {lab=c}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=rcp w=0.5u l=170u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 700 -60 0 1 {name=lb115 lab=xp}
C {lab_pin.sym} 700 60 0 1 {name=lb116 lab=c}
C {sg13g2_pr/rppd.sym} 700 270 0 0 {name=rcn w=0.5u l=170u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 700 210 0 1 {name=lb117 lab=xn}
C {lab_pin.sym} 700 330 0 1 {name=lb118 lab=c}
N 1040 -30 1040 -60 {lab=xp}
N 1040 30 1040 60 {lab=xn}
N 1000 0 980 0 {lab=p1}
N 1040 0 1130 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=eq l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=lb119 lab=xp}
C {lab_pin.sym} 1040 60 0 1 {name=lb120 lab=xn}
C {lab_pin.sym} 980 0 0 0 {name=lb121 lab=p1}
C {lab_pin.sym} 1130 0 0 1 {name=lb122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=ks l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -30 2720 -60 {lab=tl}
N 2720 30 2720 60 {lab=tk}
N 2680 0 2660 0 {lab=ken}
C {lab_pin.sym} 2720 -60 0 1 {name=lb200 lab=tl}
C {lab_pin.sym} 2720 60 0 1 {name=lb201 lab=tk}
C {lab_pin.sym} 2660 0 0 0 {name=lb202 lab=ken}
N 2720 0 2810 0 {lab=vss}
C {lab_pin.sym} 2810 0 0 1 {name=lb203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 540 0 0 {name=n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 510 2720 480 {lab=vdd}
N 2720 570 2720 600 {lab=kx}
N 2680 540 2660 540 {lab=t}
C {lab_pin.sym} 2720 480 0 1 {name=lb210 lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=lb211 lab=kx}
C {lab_pin.sym} 2660 540 0 0 {name=lb212 lab=t}
N 2720 540 2720 510 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 810 0 0 {name=n2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 780 2720 750 {lab=kx}
N 2720 840 2720 870 {lab=ken}
N 2680 810 2660 810 {lab=tb}
C {lab_pin.sym} 2720 750 0 1 {name=lb220 lab=kx}
C {lab_pin.sym} 2720 870 0 1 {name=lb221 lab=ken}
C {lab_pin.sym} 2660 810 0 0 {name=lb222 lab=tb}
N 2720 810 2810 810 {lab=vdd}
C {lab_pin.sym} 2810 810 0 1 {name=lb223 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 270 0 0 {name=n3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 240 2720 210 {lab=ken}
N 2720 300 2720 330 {lab=vss}
N 2680 270 2660 270 {lab=t}
C {lab_pin.sym} 2720 210 0 1 {name=lb230 lab=ken}
C {lab_pin.sym} 2720 330 0 1 {name=lb231 lab=vss}
C {lab_pin.sym} 2660 270 0 0 {name=lb232 lab=t}
N 2720 270 2720 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1080 0 0 {name=n4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 1050 2720 1020 {lab=ken}
N 2720 1110 2720 1140 {lab=vss}
N 2680 1080 2660 1080 {lab=tb}
C {lab_pin.sym} 2720 1020 0 1 {name=lb240 lab=ken}
C {lab_pin.sym} 2720 1140 0 1 {name=lb241 lab=vss}
C {lab_pin.sym} 2660 1080 0 0 {name=lb242 lab=tb}
N 2720 1080 2720 1110 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 0 0 0 {name=yp l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 -30 3060 -60 {lab=xp}
N 3060 30 3060 60 {lab=xp}
N 3020 0 3000 0 {lab=p1bl}
C {lab_pin.sym} 3060 -60 0 1 {name=lb250 lab=xp}
C {lab_pin.sym} 3060 60 0 1 {name=lb251 lab=xp}
C {lab_pin.sym} 3000 0 0 0 {name=lb252 lab=p1bl}
N 3060 0 3150 0 {lab=vss}
C {lab_pin.sym} 3150 0 0 1 {name=lb253 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 270 0 0 {name=yn l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 240 3060 210 {lab=xn}
N 3060 300 3060 330 {lab=xn}
N 3020 270 3000 270 {lab=p1bl}
C {lab_pin.sym} 3060 210 0 1 {name=lb260 lab=xn}
C {lab_pin.sym} 3060 330 0 1 {name=lb261 lab=xn}
C {lab_pin.sym} 3000 270 0 0 {name=lb262 lab=p1bl}
N 3060 270 3150 270 {lab=vss}
C {lab_pin.sym} 3150 270 0 1 {name=lb263 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 540 0 0 {name=ip l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 510 3060 480 {lab=vdd}
N 3060 570 3060 600 {lab=p1bl}
N 3020 540 3000 540 {lab=p1}
C {lab_pin.sym} 3060 480 0 1 {name=lb270 lab=vdd}
C {lab_pin.sym} 3060 600 0 1 {name=lb271 lab=p1bl}
C {lab_pin.sym} 3000 540 0 0 {name=lb272 lab=p1}
N 3060 540 3060 510 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 810 0 0 {name=in l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 780 3060 750 {lab=p1bl}
N 3060 840 3060 870 {lab=vss}
N 3020 810 3000 810 {lab=p1}
C {lab_pin.sym} 3060 750 0 1 {name=lb280 lab=p1bl}
C {lab_pin.sym} 3060 870 0 1 {name=lb281 lab=vss}
C {lab_pin.sym} 3000 810 0 0 {name=lb282 lab=p1}
N 3060 810 3060 840 {lab=vss}
