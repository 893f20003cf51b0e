headroom: the PMOS drops into triode between the two sample times
* expect margin_mv = -112.5 +- 0.5
* expect-text headroom: least margin at xp1 at 3
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* BIAS, |vgs| 0.7 V on every device
vsup sup 0 1.2
vgn gn 0 0.7
vgp gp 0 0.5
* NMOS margins 363 mV and 563 mV. The PMOS |vds| steps from 0.6 V to 0.15 V at 2 ns,
* where vdss is 262.5 mV in the tt model, so the margin at 3 ns is 150 - 262.5 = -112.5 mV.
vd1 d1 0 0.6
vd2 d2 0 0.8
vdp dp 0 pwl(0 0.6 2n 0.6 2.1n 1.05)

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
