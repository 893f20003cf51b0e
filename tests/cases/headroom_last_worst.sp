headroom: the last NMOS in the list has the least margin
* expect margin_mv = 113.2 +- 0.5
* expect-text headroom: least margin at xm2 at
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* BIAS, |vgs| 0.7 V on every device
vsup sup 0 1.2
vgn gn 0 0.7
vgp gp 0 0.5
* |vds| 0.8 V, 0.35 V and 0.6 V, vdss 237.5 mV, 236.8 mV and 271.9 mV in the tt model,
* so the least margin is 350 - 236.8 = 113.2 mV on xm2.
vd1 d1 0 0.8
vd2 d2 0 0.35
vdp dp 0 0.6

* DEVICES, 1 um by 0.13 um
xm1 d1 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xm2 d2 gn 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 dp gp sup sup sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save @n.xm1.nsg13_lv_nmos[vds] @n.xm1.nsg13_lv_nmos[vdss] @n.xm2.nsg13_lv_nmos[vds] @n.xm2.nsg13_lv_nmos[vdss]
save @n.xp1.nsg13_lv_pmos[vds] @n.xp1.nsg13_lv_pmos[vdss]
set nmos_devices = ( xm1 xm2 )
set pmos_devices = ( xp1 )
set sample_times = ( 1n 3n )
tran 20p 4n
.endc
.include ../../benches/measure/headroom.inc
.end
