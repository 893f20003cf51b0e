v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-MODE PATH} -60 -130 0 0 0.3 0.3 {}
T {CLAMP CONTROL} 280 -130 0 0 0.3 0.3 {}
T {CLAMP DRIVERS} 620 -130 0 0 0.3 0.3 {}
T {CLAMP ACROSS THE PAIR} 960 -130 0 0 0.3 0.3 {}
T {LATCH} 1300 -130 0 0 0.3 0.3 {}
T {OUTPUT} 2320 -130 0 0 0.3 0.3 {}
T {42.5 kOhm each: 50 kOhm left the nodes
a time constant of about 6 ns at ss_hot,
too slow after a step; 35 kOhm raised the
threshold sigma, as the comparators' offsets
are referred to the input through them} -40 80 0 0 0.2 0.2 {}
T {common-mode path} -40 350 0 0 0.2 0.2 {}
T {replica inverter, holds c near
0.56 V at ss_cold, between the copy
cascodes' floor and the bank's ceiling} -40 620 0 0 0.2 0.2 {}
T {replica inverter} -40 890 0 0 0.2 0.2 {}
T {25 kOhm: rests far enough above the
drivers' trip at ss_cold that the clamp is
off at rest under mismatch (57.5 um left
thresholds stuck at ss_cold)} 300 80 0 0 0.2 0.2 {}
T {load} 300 350 0 0 0.2 0.2 {}
T {pair sees xp - xn only, wide for a
low Vgs so that its tail keeps margin} 300 620 0 0 0.2 0.2 {}
T {pair sees xp - xn only} 300 890 0 0 0.2 0.2 {}
T {tail, four times the vbn diode, so that
the Miller capacitor slews fast after a
full-scale step} 300 1160 0 0 0.2 0.2 {}
T {pmos 0.7 um puts the trip under the
loads' rest level at ss_cold, so the clamp
is off at rest, and above their floor} 640 80 0 0 0.2 0.2 {}
T {clamp driver} 640 350 0 0 0.2 0.2 {}
T {clamp driver} 640 620 0 0 0.2 0.2 {}
T {clamp driver} 640 890 0 0 0.2 0.2 {}
T {carries the difference,
never the common mode} 980 80 0 0 0.2 0.2 {}
T {Miller capacitor with a nulling
resistor, 39 fF and 26 kOhm. Larger
slows the handover after a full-scale
step past the headroom limit, smaller
leaves the clamp loop under 45 degrees;
36 kOhm left 44 degrees at ff_cold} 980 900 0 0 0.2 0.2 {}
T {carries the difference,
never the common mode} 980 350 0 0 0.2 0.2 {}
T {enable inverter} 1320 80 0 0 0.2 0.2 {}
T {enable inverter} 1320 350 0 0 0.2 0.2 {}
T {biased in reset too, so the input
pair takes no charge from xp, xn
at release; 24 um for a decision
within 2.5 ns at ss_hot when drawn} 1320 620 0 0 0.2 0.2 {}
T {input pair, 2 um2 for offset} 1320 890 0 0 0.2 0.2 {}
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
N 0 -30 0 -60 {lab=xp}
N 0 30 0 60 {lab=c}
N 0 240 0 210 {lab=xn}
N 0 300 0 330 {lab=c}
N 20 510 20 480 {lab=vdd}
N 20 570 20 600 {lab=c}
N -20 540 -40 540 {lab=c}
N 20 540 20 510 {lab=vdd}
N 20 780 20 750 {lab=c}
N 20 840 20 870 {lab=vss}
N -20 810 -40 810 {lab=c}
N 20 810 20 840 {lab=vss}
N 360 -30 360 -60 {lab=vdd}
N 360 30 360 60 {lab=op}
N 360 240 360 210 {lab=vdd}
N 360 300 360 330 {lab=on}
N 360 510 360 480 {lab=op}
N 360 570 360 600 {lab=sn}
N 320 540 300 540 {lab=xp}
N 360 540 450 540 {lab=vss}
N 360 780 360 750 {lab=on}
N 360 840 360 870 {lab=sn}
N 320 810 300 810 {lab=xn}
N 360 810 450 810 {lab=vss}
N 360 1050 360 1020 {lab=sn}
N 360 1110 360 1140 {lab=vss}
N 320 1080 300 1080 {lab=vbn}
N 360 1080 360 1110 {lab=vss}
N 700 -30 700 -60 {lab=vdd}
N 700 30 700 60 {lab=opb}
N 660 0 640 0 {lab=op}
N 700 0 700 -30 {lab=vdd}
N 700 240 700 210 {lab=opb}
N 700 300 700 330 {lab=vss}
N 660 270 640 270 {lab=op}
N 700 270 700 300 {lab=vss}
N 700 510 700 480 {lab=vdd}
N 700 570 700 600 {lab=onb}
N 660 540 640 540 {lab=on}
N 700 540 700 510 {lab=vdd}
N 700 780 700 750 {lab=onb}
N 700 840 700 870 {lab=vss}
N 660 810 640 810 {lab=on}
N 700 810 700 840 {lab=vss}
N 1040 -30 1040 -60 {lab=xp}
N 1040 30 1040 60 {lab=xn}
N 1000 0 980 0 {lab=opb}
N 1040 0 1130 0 {lab=vss}
N 1040 240 1040 210 {lab=xp}
N 1040 300 1040 330 {lab=xn}
N 1000 270 980 270 {lab=onb}
N 1040 270 1130 270 {lab=vss}
N 1040 510 1040 480 {lab=op}
N 1040 570 1040 600 {lab=mzp}
N 1040 780 1040 750 {lab=mzp}
N 1040 840 1040 870 {lab=opb}
N 1200 510 1200 480 {lab=on}
N 1200 570 1200 600 {lab=mzn}
N 1200 780 1200 750 {lab=mzn}
N 1200 840 1200 870 {lab=onb}
N 1380 -30 1380 -60 {lab=vdd}
N 1380 30 1380 60 {lab=en}
N 1340 0 1320 0 {lab=rst}
N 1380 0 1380 -30 {lab=vdd}
N 1380 240 1380 210 {lab=en}
N 1380 300 1380 330 {lab=vss}
N 1340 270 1320 270 {lab=rst}
N 1380 270 1380 300 {lab=vss}
N 1380 510 1380 480 {lab=tl}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rcp w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 0 -60 0 1 {name=lb1 lab=xp}
C {lab_pin.sym} 0 60 0 1 {name=lb2 lab=c}
C {sg13g2_pr/rppd.sym} 0 270 0 0 {name=rcn w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 0 210 0 1 {name=lb3 lab=xn}
C {lab_pin.sym} 0 330 0 1 {name=lb4 lab=c}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=cp l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=lb5 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=lb6 lab=c}
C {lab_pin.sym} -40 540 0 0 {name=lb7 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 810 0 0 {name=cn l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=lb8 lab=c}
C {lab_pin.sym} 20 870 0 1 {name=lb9 lab=vss}
C {lab_pin.sym} -40 810 0 0 {name=lb10 lab=c}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=lp w=0.5u l=47.5u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 360 -60 0 1 {name=lb11 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=lb12 lab=op}
C {sg13g2_pr/rppd.sym} 360 270 0 0 {name=ln w=0.5u l=47.5u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 360 210 0 1 {name=lb14 lab=vdd}
C {lab_pin.sym} 360 330 0 1 {name=lb15 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 540 0 0 {name=dp l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 480 0 1 {name=lb17 lab=op}
C {lab_pin.sym} 360 600 0 1 {name=lb18 lab=sn}
C {lab_pin.sym} 300 540 0 0 {name=lb19 lab=xp}
C {lab_pin.sym} 450 540 0 1 {name=lb20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 810 0 0 {name=dn l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=lb21 lab=on}
C {lab_pin.sym} 360 870 0 1 {name=lb22 lab=sn}
C {lab_pin.sym} 300 810 0 0 {name=lb23 lab=xn}
C {lab_pin.sym} 450 810 0 1 {name=lb24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1080 0 0 {name=dt l=2u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1020 0 1 {name=lb25 lab=sn}
C {lab_pin.sym} 360 1140 0 1 {name=lb26 lab=vss}
C {lab_pin.sym} 300 1080 0 0 {name=lb27 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=ip1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 1 {name=lb28 lab=vdd}
C {lab_pin.sym} 700 60 0 1 {name=lb29 lab=opb}
C {lab_pin.sym} 640 0 0 0 {name=lb30 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 270 0 0 {name=ip2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=lb31 lab=opb}
C {lab_pin.sym} 700 330 0 1 {name=lb32 lab=vss}
C {lab_pin.sym} 640 270 0 0 {name=lb33 lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 540 0 0 {name=in1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 480 0 1 {name=lb34 lab=vdd}
C {lab_pin.sym} 700 600 0 1 {name=lb35 lab=onb}
C {lab_pin.sym} 640 540 0 0 {name=lb36 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 810 0 0 {name=in2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=lb37 lab=onb}
C {lab_pin.sym} 700 870 0 1 {name=lb38 lab=vss}
C {lab_pin.sym} 640 810 0 0 {name=lb39 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=kp l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -60 0 1 {name=lb40 lab=xp}
C {lab_pin.sym} 1040 60 0 1 {name=lb41 lab=xn}
C {lab_pin.sym} 980 0 0 0 {name=lb42 lab=opb}
C {lab_pin.sym} 1130 0 0 1 {name=lb43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 270 0 0 {name=kn l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=lb44 lab=xp}
C {lab_pin.sym} 1040 330 0 1 {name=lb45 lab=xn}
C {lab_pin.sym} 980 270 0 0 {name=lb46 lab=onb}
C {lab_pin.sym} 1130 270 0 1 {name=lb47 lab=vss}
C {sg13g2_pr/rppd.sym} 1040 540 0 0 {name=zp w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 1040 480 0 1 {name=lb103 lab=op}
C {lab_pin.sym} 1040 600 0 1 {name=lb104 lab=mzp}
C {sg13g2_pr/cap_cmim.sym} 1040 810 0 0 {name=mp model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=lb105 lab=mzp}
C {lab_pin.sym} 1040 870 0 1 {name=lb106 lab=opb}
C {sg13g2_pr/rppd.sym} 1200 540 0 0 {name=zn w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 1200 480 0 1 {name=lb107 lab=on}
C {lab_pin.sym} 1200 600 0 1 {name=lb108 lab=mzn}
C {sg13g2_pr/cap_cmim.sym} 1200 810 0 0 {name=mn model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=lb109 lab=mzn}
C {lab_pin.sym} 1200 870 0 1 {name=lb110 lab=onb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=e1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -60 0 1 {name=lb48 lab=vdd}
C {lab_pin.sym} 1380 60 0 1 {name=lb49 lab=en}
C {lab_pin.sym} 1320 0 0 0 {name=lb50 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 270 0 0 {name=e2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=lb51 lab=en}
C {lab_pin.sym} 1380 330 0 1 {name=lb52 lab=vss}
C {lab_pin.sym} 1320 270 0 0 {name=lb53 lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 540 0 0 {name=t l=2u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 480 0 1 {name=lb54 lab=tl}
C {lab_pin.sym} 1380 600 0 1 {name=lb55 lab=vss}
C {lab_pin.sym} 1320 540 0 0 {name=lb56 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 810 0 0 {name=a1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=lb57 lab=da}
C {lab_pin.sym} 1380 870 0 1 {name=lb58 lab=tl}
C {lab_pin.sym} 1320 810 0 0 {name=lb59 lab=xn}
C {lab_pin.sym} 1470 810 0 1 {name=lb60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1080 0 0 {name=a2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1020 0 1 {name=lb61 lab=db}
C {lab_pin.sym} 1380 1140 0 1 {name=lb62 lab=tl}
C {lab_pin.sym} 1320 1080 0 0 {name=lb63 lab=xp}
C {lab_pin.sym} 1470 1080 0 1 {name=lb64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=l1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -60 0 1 {name=lb65 lab=qa}
C {lab_pin.sym} 1720 60 0 1 {name=lb66 lab=da}
C {lab_pin.sym} 1660 0 0 0 {name=lb67 lab=qb}
C {lab_pin.sym} 1810 0 0 1 {name=lb68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 270 0 0 {name=l2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
