* The drawn cell without the tail of its CMFB amplifier
* expect-fail
* expect-text no NMOS with drain xcmfb_tail, gate vbn and source vss in the drawn comparison_cell, where the schematic has xcmfb.xmt
.subckt comparison_cell vdd vss iinp iinn p1 p1b rst vbp vbpc vbn vbnc vcmref xp xn t gp gn
X0 iinp vbp vdd vdd sg13_lv_pmos ad=0.1292p pd=1.06u as=0.2312p ps=2.04u w=0.68u l=3u
X1 iinp p1 gp vss sg13_lv_nmos w=4u l=0.6u
X2 xcopy_cn vbnc xn vss sg13_lv_nmos w=4u l=0.3u
* the memory transistors in two fingers, the first with drain and source swapped
X3 vss gp iinp vss sg13_lv_nmos w=2.8u l=2.7u
X4 gp p1b gp vss sg13_lv_nmos w=2u l=0.6u
X5 xcopy_cp gp vss vss sg13_lv_nmos w=2.8u l=2.7u
X6 vdd vbp iinn vdd sg13_lv_pmos w=0.68u l=3u
X7 xcomp_da xn xcomp_tl vss sg13_lv_nmos w=4u l=0.5u
X8 iinp vcmfb vdd vdd sg13_lv_pmos w=0.68u l=3u
X9 iinn gn vss vss
+ sg13_lv_nmos w = 2.8u l = 2.7u
X11 vdd vbp iinp vdd sg13_lv_pmos w=0.68u l=3u
X12 iinn vcmfb vdd vdd sg13_lv_pmos w=0.68u l=3u
X13 xcomp_db xp xcomp_tl vss sg13_lv_nmos w=4u l=0.5u
X14 iinn vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X15 xcmfb_da vcms xcmfb_tail vss sg13_lv_nmos w=12u l=2u
X17 iinp gp vss vss sg13_lv_nmos w=2.8u l=2.7u
X18 vcmfb vcmref xcmfb_tail vss sg13_lv_nmos w=12u l=2u
X19 xp vbnc xcopy_cp vss sg13_lv_nmos w=4u l=0.3u
X20 vdd vcmfb iinp vdd sg13_lv_pmos w=0.68u l=3u
X21 iinn p1 gn vss sg13_lv_nmos w=4u l=0.6u
X22 vss gn iinn vss sg13_lv_nmos w=2.8u l=2.7u
X23 xcomp_op xp xcomp_sn vss sg13_lv_nmos w=2u l=0.5u
X25 iinp vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X26 xcomp_on xn xcomp_sn vss sg13_lv_nmos w=2u l=0.5u
X27 vdd vcmfb iinn vdd sg13_lv_pmos w=0.68u l=3u
X28 iinp p1b iinp vss sg13_lv_nmos w=2u l=0.6u
X29 iinn vbp vdd vdd sg13_lv_pmos w=0.68u l=3u
X30 iinp vcms vss rppd w=0.5u l=200u
X31 xcopy_cn gn vss vss sg13_lv_nmos w=2.8u l=2.7u
X32 xcmfb_vcz vss cap_cmim w=32u l=32u
C0 iinp vss 12.3f
.ends
