* headroom: least saturation margin at full-scale input, track and hold, comparators live
.param fs=80e6
.include benches/quantizer_bench.spice

* LEVELS, -16 uA for two conversions, then +16 uA for two
vlevel level 0 pwl(0 -16 {2*tper-1p} -16 {2*tper} 16)

.control
set num_threads=1
save @n.xq.xcell.xmem.xmp.nsg13_lv_nmos[vds] @n.xq.xcell.xmem.xmp.nsg13_lv_nmos[vdss] @n.xq.xcell.xmem.xmn.nsg13_lv_nmos[vds] @n.xq.xcell.xmem.xmn.nsg13_lv_nmos[vdss]
save @n.xq.xcell.xcmfb.xmt.nsg13_lv_nmos[vds] @n.xq.xcell.xcmfb.xmt.nsg13_lv_nmos[vdss] @n.xq.xcell.xcopy.xcp.nsg13_lv_nmos[vds] @n.xq.xcell.xcopy.xcp.nsg13_lv_nmos[vdss]
save @n.xq.xcell.xcopy.xcn.nsg13_lv_nmos[vds] @n.xq.xcell.xcopy.xcn.nsg13_lv_nmos[vdss] @n.xq.xcell.xcopy.xkp.nsg13_lv_nmos[vds] @n.xq.xcell.xcopy.xkp.nsg13_lv_nmos[vdss]
save @n.xq.xcell.xcopy.xkn.nsg13_lv_nmos[vds] @n.xq.xcell.xcopy.xkn.nsg13_lv_nmos[vdss] @n.xq.xcopy1.xcp.nsg13_lv_nmos[vds] @n.xq.xcopy1.xcp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy1.xcn.nsg13_lv_nmos[vds] @n.xq.xcopy1.xcn.nsg13_lv_nmos[vdss] @n.xq.xcopy1.xkp.nsg13_lv_nmos[vds] @n.xq.xcopy1.xkp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy1.xkn.nsg13_lv_nmos[vds] @n.xq.xcopy1.xkn.nsg13_lv_nmos[vdss] @n.xq.xcopy2.xcp.nsg13_lv_nmos[vds] @n.xq.xcopy2.xcp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy2.xcn.nsg13_lv_nmos[vds] @n.xq.xcopy2.xcn.nsg13_lv_nmos[vdss] @n.xq.xcopy2.xkp.nsg13_lv_nmos[vds] @n.xq.xcopy2.xkp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy2.xkn.nsg13_lv_nmos[vds] @n.xq.xcopy2.xkn.nsg13_lv_nmos[vdss] @n.xq.xcopy3.xcp.nsg13_lv_nmos[vds] @n.xq.xcopy3.xcp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy3.xcn.nsg13_lv_nmos[vds] @n.xq.xcopy3.xcn.nsg13_lv_nmos[vdss] @n.xq.xcopy3.xkp.nsg13_lv_nmos[vds] @n.xq.xcopy3.xkp.nsg13_lv_nmos[vdss]
save @n.xq.xcopy3.xkn.nsg13_lv_nmos[vds] @n.xq.xcopy3.xkn.nsg13_lv_nmos[vdss] @n.xq.xcopycm.xcp.nsg13_lv_nmos[vds] @n.xq.xcopycm.xcp.nsg13_lv_nmos[vdss]
save @n.xq.xcopycm.xcn.nsg13_lv_nmos[vds] @n.xq.xcopycm.xcn.nsg13_lv_nmos[vdss] @n.xq.xcopycm.xkp.nsg13_lv_nmos[vds] @n.xq.xcopycm.xkp.nsg13_lv_nmos[vdss]
save @n.xq.xcopycm.xkn.nsg13_lv_nmos[vds] @n.xq.xcopycm.xkn.nsg13_lv_nmos[vdss] @n.xq.xbank.xdd.nsg13_lv_nmos[vds] @n.xq.xbank.xdd.nsg13_lv_nmos[vdss]
save @n.xq.xbank.xdp0.nsg13_lv_nmos[vds] @n.xq.xbank.xdp0.nsg13_lv_nmos[vdss] @n.xq.xbank.xdp1.nsg13_lv_nmos[vds] @n.xq.xbank.xdp1.nsg13_lv_nmos[vdss]
save @n.xq.xbank.xdn2.nsg13_lv_nmos[vds] @n.xq.xbank.xdn2.nsg13_lv_nmos[vdss] @n.xq.xbank.xdn3.nsg13_lv_nmos[vds] @n.xq.xbank.xdn3.nsg13_lv_nmos[vdss]
save @n.xq.xbias.xmrep.nsg13_lv_nmos[vds] @n.xq.xbias.xmrep.nsg13_lv_nmos[vdss] @n.xq.xbias.xmbn2.nsg13_lv_nmos[vds] @n.xq.xbias.xmbn2.nsg13_lv_nmos[vdss]
save @n.xq.xbias.xmbc2.nsg13_lv_nmos[vds] @n.xq.xbias.xmbc2.nsg13_lv_nmos[vdss] @n.xq.xbias.xmbp1.nsg13_lv_nmos[vds] @n.xq.xbias.xmbp1.nsg13_lv_nmos[vdss]
save @n.xq.xcell.xmem.xjfp.nsg13_lv_pmos[vds] @n.xq.xcell.xmem.xjfp.nsg13_lv_pmos[vdss] @n.xq.xcell.xmem.xjfn.nsg13_lv_pmos[vds] @n.xq.xcell.xmem.xjfn.nsg13_lv_pmos[vdss]
save @n.xq.xcell.xmem.xjsp.nsg13_lv_pmos[vds] @n.xq.xcell.xmem.xjsp.nsg13_lv_pmos[vdss] @n.xq.xcell.xmem.xjsn.nsg13_lv_pmos[vds] @n.xq.xcell.xmem.xjsn.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xmcm.nsg13_lv_pmos[vds] @n.xq.xbank.xmcm.nsg13_lv_pmos[vdss] @n.xq.xbank.xmcmc.nsg13_lv_pmos[vds] @n.xq.xbank.xmcmc.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xdr.nsg13_lv_pmos[vds] @n.xq.xbank.xdr.nsg13_lv_pmos[vdss] @n.xq.xbank.xup0.nsg13_lv_pmos[vds] @n.xq.xbank.xup0.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xun0.nsg13_lv_pmos[vds] @n.xq.xbank.xun0.nsg13_lv_pmos[vdss] @n.xq.xbank.xcp0.nsg13_lv_pmos[vds] @n.xq.xbank.xcp0.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xcn0.nsg13_lv_pmos[vds] @n.xq.xbank.xcn0.nsg13_lv_pmos[vdss] @n.xq.xbank.xup1.nsg13_lv_pmos[vds] @n.xq.xbank.xup1.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xun1.nsg13_lv_pmos[vds] @n.xq.xbank.xun1.nsg13_lv_pmos[vdss] @n.xq.xbank.xcp1.nsg13_lv_pmos[vds] @n.xq.xbank.xcp1.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xcn1.nsg13_lv_pmos[vds] @n.xq.xbank.xcn1.nsg13_lv_pmos[vdss] @n.xq.xbank.xup2.nsg13_lv_pmos[vds] @n.xq.xbank.xup2.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xun2.nsg13_lv_pmos[vds] @n.xq.xbank.xun2.nsg13_lv_pmos[vdss] @n.xq.xbank.xcp2.nsg13_lv_pmos[vds] @n.xq.xbank.xcp2.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xcn2.nsg13_lv_pmos[vds] @n.xq.xbank.xcn2.nsg13_lv_pmos[vdss] @n.xq.xbank.xup3.nsg13_lv_pmos[vds] @n.xq.xbank.xup3.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xun3.nsg13_lv_pmos[vds] @n.xq.xbank.xun3.nsg13_lv_pmos[vdss] @n.xq.xbank.xcp3.nsg13_lv_pmos[vds] @n.xq.xbank.xcp3.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xcn3.nsg13_lv_pmos[vds] @n.xq.xbank.xcn3.nsg13_lv_pmos[vdss] @n.xq.xbank.xdn0.nsg13_lv_pmos[vds] @n.xq.xbank.xdn0.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xdn1.nsg13_lv_pmos[vds] @n.xq.xbank.xdn1.nsg13_lv_pmos[vdss] @n.xq.xbank.xdp2.nsg13_lv_pmos[vds] @n.xq.xbank.xdp2.nsg13_lv_pmos[vdss]
save @n.xq.xbank.xdp3.nsg13_lv_pmos[vds] @n.xq.xbank.xdp3.nsg13_lv_pmos[vdss] @n.xq.xbias.xmr.nsg13_lv_pmos[vds] @n.xq.xbias.xmr.nsg13_lv_pmos[vdss]
save @n.xq.xbias.xmj.nsg13_lv_pmos[vds] @n.xq.xbias.xmj.nsg13_lv_pmos[vdss] @n.xq.xbias.xmbn1.nsg13_lv_pmos[vds] @n.xq.xbias.xmbn1.nsg13_lv_pmos[vdss]
save @n.xq.xbias.xmbc1.nsg13_lv_pmos[vds] @n.xq.xbias.xmbc1.nsg13_lv_pmos[vdss] @n.xq.xbias.xmbp2.nsg13_lv_pmos[vds] @n.xq.xbias.xmbp2.nsg13_lv_pmos[vdss]
set nmos_devices = ( xq.xcell.xmem.xmp xq.xcell.xmem.xmn xq.xcell.xcmfb.xmt xq.xcell.xcopy.xcp xq.xcell.xcopy.xcn xq.xcell.xcopy.xkp xq.xcell.xcopy.xkn xq.xcopy1.xcp xq.xcopy1.xcn xq.xcopy1.xkp xq.xcopy1.xkn xq.xcopy2.xcp xq.xcopy2.xcn xq.xcopy2.xkp xq.xcopy2.xkn xq.xcopy3.xcp xq.xcopy3.xcn xq.xcopy3.xkp xq.xcopy3.xkn xq.xcopycm.xcp xq.xcopycm.xcn xq.xcopycm.xkp xq.xcopycm.xkn xq.xbank.xdd xq.xbank.xdp0 xq.xbank.xdp1 xq.xbank.xdn2 xq.xbank.xdn3 xq.xbias.xmrep xq.xbias.xmbn2 xq.xbias.xmbc2 xq.xbias.xmbp1 )
set pmos_devices = ( xq.xcell.xmem.xjfp xq.xcell.xmem.xjfn xq.xcell.xmem.xjsp xq.xcell.xmem.xjsn xq.xbank.xmcm xq.xbank.xmcmc xq.xbank.xdr xq.xbank.xup0 xq.xbank.xun0 xq.xbank.xcp0 xq.xbank.xcn0 xq.xbank.xup1 xq.xbank.xun1 xq.xbank.xcp1 xq.xbank.xcn1 xq.xbank.xup2 xq.xbank.xun2 xq.xbank.xcp2 xq.xbank.xcn2 xq.xbank.xup3 xq.xbank.xun3 xq.xbank.xcp3 xq.xbank.xcn3 xq.xbank.xdn0 xq.xbank.xdn1 xq.xbank.xdp2 xq.xbank.xdp3 xq.xbias.xmr xq.xbias.xmj xq.xbias.xmbn1 xq.xbias.xmbc1 xq.xbias.xmbp2 )
let tperv = @vtper[dc]
* end of track and end of the decision window, second conversion at each level
let t1 = 2*tperv - 3.7n
let t2 = 2*tperv - 0.3n
let t3 = 4*tperv - 3.7n
let t4 = 4*tperv - 0.3n
set sample_times = ( $&t1 $&t2 $&t3 $&t4 )
let stop = 4*tperv
tran 20p $&stop
.endc
.include benches/measure/headroom.inc
.end
