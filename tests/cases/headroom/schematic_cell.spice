* The comparison cell as a schematic (signoff sim --schematic): instance paths
* devices
* expect-line xmem.xmp xq.xcell.xmem.xmp
* expect-line xmem.xjsn xq.xcell.xmem.xjsn
* expect-line xcmfb.xmt xq.xcell.xcmfb.xmt
* expect-line xcopy.xkn xq.xcell.xcopy.xkn
.subckt mem_copy vss gp gn vbnc op on
Xcp cp gp vss vss sg13_lv_nmos w=2.8u l=2.7u ng=1 m=1
Xcn cn gn vss vss sg13_lv_nmos w=2.8u l=2.7u ng=1 m=1
Xkp op vbnc cp vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xkn on vbnc cn vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
.ends mem_copy
.subckt comparison_cell vdd vss iinp iinn p1 p1b rst vbp vbpc vbn vbnc vcmref xp xn t gp gn
xmem vdd vss iinp iinn gp gn p1 p1b vcmfb vbp vcms mem_core
xcmfb vdd vss vcms vcmref vbn vcmfb cmfb_ota
xcopy vss gp gn vbnc xp xn mem_copy
xcomp vdd vss xp xn rst t vbn vbpc comparator
.ends comparison_cell
