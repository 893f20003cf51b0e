v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODES} -60 -130 0 0 0.3 0.3 {}
T {COPIES} -60 140 0 0 0.3 0.3 {}
T {copy, one finger of the memory device, k = 1/2} -40 350 0 0 0.2 0.2 {}
T {copy, k = 1/2} 300 350 0 0 0.2 0.2 {}
T {cascode, wide for a low Vdsat at the summing node;
L 0.6 um, as at 0.3 um the copy followed the summing
nodes' swing (hold error 0.32 uA at ff_cold)} -40 80 0 0 0.2 0.2 {}
T {cascode} 300 80 0 0 0.2 0.2 {}
N 20 240 20 210 {lab=cp}
N 20 300 20 330 {lab=vss}
N -20 270 -40 270 {lab=gp}
N 20 270 20 300 {lab=vss}
N 360 240 360 210 {lab=cn}
N 360 300 360 330 {lab=vss}
N 320 270 300 270 {lab=gn}
N 360 270 360 300 {lab=vss}
N 20 -30 20 -60 {lab=op}
N 20 30 20 60 {lab=cp}
N -20 0 -40 0 {lab=vbnc}
N 20 0 110 0 {lab=vss}
N 360 -30 360 -60 {lab=on}
N 360 30 360 60 {lab=cn}
N 320 0 300 0 {lab=vbnc}
N 360 0 450 0 {lab=vss}
C {iopin.sym} -260 0 0 0 {name=p1 lab=vss}
C {ipin.sym} -260 40 0 0 {name=p2 lab=gp}
C {ipin.sym} -260 80 0 0 {name=p3 lab=gn}
C {ipin.sym} -260 120 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -260 160 0 0 {name=p5 lab=op}
C {iopin.sym} -260 200 0 0 {name=p6 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=cp l=2.7u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 lab=cp}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -40 270 0 0 {name=l3 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 270 0 0 {name=cn l=2.7u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l4 lab=cn}
C {lab_pin.sym} 360 330 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 300 270 0 0 {name=l6 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=kp l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=op}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=cp}
C {lab_pin.sym} -40 0 0 0 {name=l9 lab=vbnc}
C {lab_pin.sym} 110 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=kn l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l11 lab=on}
C {lab_pin.sym} 360 60 0 1 {name=l12 lab=cn}
C {lab_pin.sym} 300 0 0 0 {name=l13 lab=vbnc}
C {lab_pin.sym} 450 0 0 1 {name=l14 lab=vss}
