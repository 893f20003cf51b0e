headroom: xm2 listed after xm1 but not saved
* expect-absent margin_mv
* expect-text headroom: a margin could not be read
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* BIAS, |vgs| 0.7 V on every device
vsup sup 0 1.2
vgn gn 0 0.7
vgp gp 0 0.5
vd1 d1 0 0.6
vd2 d2 0 0.35
vdp dp 0 0.6

* DEVICES, 1 um by 0.13 um
xm1 d1 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 d2 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 dp gp sup sup sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
* xm2 is listed after xm1, so the margin vector left from xm1 must not stand in for it.
save @n.xm1.nsg13_lv_nmos[vds] @n.xm1.nsg13_lv_nmos[vdss]
save @n.xp1.nsg13_lv_pmos[vds] @n.xp1.nsg13_lv_pmos[vdss]
set nmos_devices = ( xm1 xm2 )
set pmos_devices = ( xp1 )
set sample_times = ( 1n 3n )
tran 20p 4n
.endc
.include ../../benches/measure/headroom.inc
.end
