v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR LOAD} -60 -130 0 0 0.3 0.3 {}
T {INPUT PAIR} -60 140 0 0 0.3 0.3 {}
T {TAIL} -60 410 0 0 0.3 0.3 {}
T {COMPENSATION} 620 -130 0 0 0.3 0.3 {}
T {input pair, wide and long for a low Vgs, so the
tail keeps 80 mV of margin at ss_cold} -40 350 0 0 0.2 0.2 {}
T {input pair} 300 350 0 0 0.2 0.2 {}
T {tail, 5 uA, wide for a low Vdsat at ss_cold} -40 620 0 0 0.2 0.2 {}
T {mirror load} -40 80 0 0 0.2 0.2 {}
T {mirror load} 300 80 0 0 0.2 0.2 {}
T {zero near unity gain, lifts the hold
margin from 57 to 70 degrees at ss_cold} 640 80 0 0 0.2 0.2 {}
T {dominant pole on the output, to vss so that vcmfb starts low and turns the steered part on at power-up} 640 350 0 0 0.2 0.2 {}
N 20 240 20 210 {lab=da}
N 20 300 20 330 {lab=tail}
N -20 270 -40 270 {lab=vcms}
N 20 270 110 270 {lab=vss}
N 360 240 360 210 {lab=vcmfb}
N 360 300 360 330 {lab=tail}
N 320 270 300 270 {lab=vcmref}
N 360 270 450 270 {lab=vss}
N 20 510 20 480 {lab=tail}
N 20 570 20 600 {lab=vss}
N -20 540 -40 540 {lab=vbn}
N 20 540 20 570 {lab=vss}
N 20 -30 20 -60 {lab=vdd}
N 20 30 20 60 {lab=da}
N -20 0 -40 0 {lab=da}
N 20 0 20 -30 {lab=vdd}
N 360 -30 360 -60 {lab=vdd}
N 360 30 360 60 {lab=vcmfb}
N 320 0 300 0 {lab=da}
N 360 0 360 -30 {lab=vdd}
N 680 -30 680 -60 {lab=vcmfb}
N 680 30 680 60 {lab=vcz}
N 680 240 680 210 {lab=vcz}
N 680 300 680 330 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -260 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -260 80 0 0 {name=p3 lab=vcms}
C {ipin.sym} -260 120 0 0 {name=p4 lab=vcmref}
C {ipin.sym} -260 160 0 0 {name=p5 lab=vbn}
C {opin.sym} -260 200 0 0 {name=p6 lab=vcmfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=m1 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 lab=da}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -40 270 0 0 {name=l3 lab=vcms}
C {lab_pin.sym} 110 270 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 270 0 0 {name=m2 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l5 lab=vcmfb}
C {lab_pin.sym} 360 330 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 300 270 0 0 {name=l7 lab=vcmref}
C {lab_pin.sym} 450 270 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=mt l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -40 540 0 0 {name=l11 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=m3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l13 lab=da}
C {lab_pin.sym} -40 0 0 0 {name=l14 lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=m4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 360 60 0 1 {name=l16 lab=vcmfb}
C {lab_pin.sym} 300 0 0 0 {name=l17 lab=da}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=rz w=0.5u l=16u model=rppd body=vss spiceprefix=X b=0 m=1 value="expr( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )"}
C {lab_pin.sym} 680 -60 0 1 {name=l18 lab=vcmfb}
C {lab_pin.sym} 680 60 0 1 {name=l19 lab=vcz}
C {sg13g2_pr/cap_cmim.sym} 680 270 0 0 {name=cc model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 210 0 1 {name=l20 lab=vcz}
C {lab_pin.sym} 680 330 0 1 {name=l21 lab=vss}
