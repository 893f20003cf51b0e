* The drawn cell, flat and renumbered: every device found by its nets, fingers together
* devices
* expect-line xmem.xmp xq.xcell.x3 xq.xcell.x17
* expect-line xmem.xmn xq.xcell.x9 xq.xcell.x22
* expect-line xmem.xjfp xq.xcell.x0 xq.xcell.x11 xq.xcell.x25
* expect-line xmem.xjfn xq.xcell.x6 xq.xcell.x14 xq.xcell.x29
* expect-line xmem.xjsp xq.xcell.x8 xq.xcell.x20
* expect-line xmem.xjsn xq.xcell.x12 xq.xcell.x27
* expect-line xcmfb.xmt xq.xcell.x16
* expect-line xcopy.xcp xq.xcell.x5
* expect-line xcopy.xcn xq.xcell.x31
* expect-line xcopy.xkp xq.xcell.x19 xq.xcell.x34
* expect-line xcopy.xkn xq.xcell.x2 xq.xcell.x33
.subckt comparison_cell vdd vss iinp iinn p1 p1b rst vbp vbn vbnc vcmref xp xn t gp gn
X0 iinp vbp vdd vdd sg13_lv_pmos ad=0.1292p pd=1.06u as=0.2312p ps=2.04u w=0.68u l=3u
X1 iinp p1 gp vss sg13_lv_nmos w=4u l=0.6u
X2 xcopy_cn vbnc xn vss sg13_lv_nmos w=4u l=0.6u
* the memory transistors in two fingers, the first with drain and source swapped
X3 vss gp iinp vss sg13_lv_nmos w=2.8u l=2.7u
X4 gp p1b gp vss sg13_lv_nmos w=2u l=0.6u
X5 xcopy_cp gp vss vss sg13_lv_nmos w=2.8u l=2.7u
X6 vdd vbp iinn vdd sg13_lv_pmos w=0.68u l=3u
X7 xcomp_da xn xcomp_tl vss sg13_lv_nmos w=2u l=0.5u
X8 iinp vcmfb vdd vdd sg13_lv_pmos w=0.68u l=3u
X9 iinn gn vss vss
+ sg13_lv_nmos w = 2.8u l = 2.7u
X10 xcomp_tk vbn vss vss sg13_lv_nmos w=6u l=2u
X11 vdd vbp iinp vdd sg13_lv_pmos w=0.68u l=3u
X12 iinn vcmfb vdd vdd sg13_lv_pmos w=0.68u l=3u
X13 xcomp_db xp xcomp_tl vss sg13_lv_nmos w=2u l=0.5u
X14 iinn vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X15 xcmfb_da vcms xcmfb_tail vss sg13_lv_nmos w=12u l=2u
X16 vss vbn xcmfb_tail vss sg13_lv_nmos w=6u l=2u
X17 iinp gp vss vss sg13_lv_nmos w=2.8u l=2.7u
X18 vcmfb vcmref xcmfb_tail vss sg13_lv_nmos w=12u l=2u
X19 xp vbnc xcopy_cp vss sg13_lv_nmos w=4u l=0.6u
X20 vdd vcmfb iinp vdd sg13_lv_pmos w=0.68u l=3u
X21 iinn p1 gn vss sg13_lv_nmos w=4u l=0.6u
X22 vss gn iinn vss sg13_lv_nmos w=2.8u l=2.7u
X23 xp p1 xcomp_c vss sg13_lv_nmos w=1u l=0.5u
X24 xcomp_tl xcomp_ken xcomp_tk vss sg13_lv_nmos w=2u l=0.13u
X25 iinp vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X26 xcomp_c p1 xn vss sg13_lv_nmos w=1u l=0.5u
X27 vdd vcmfb iinn vdd sg13_lv_pmos w=0.68u l=3u
X28 iinp p1b iinp vss sg13_lv_nmos w=2u l=0.6u
X29 iinn vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X30 iinp vcms vss rppd w=0.5u l=200u
X31 xcopy_cn gn vss vss sg13_lv_nmos w=2.8u l=2.7u
X32 xcmfb_vcz vss cap_cmim w=32u l=32u
* the copy cascodes in two fingers, the second of kn with drain and source swapped
X33 xn vbnc xcopy_cn vss sg13_lv_nmos w=4u l=0.6u
X34 xp vbnc xcopy_cp vss sg13_lv_nmos w=4u l=0.6u
C0 iinp vss 12.3f
.ends
