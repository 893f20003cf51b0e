* No comparison cell in the netlist, before its layout key: the bench's own schematic
* devices
* expect-line xmem.xmp xq.xcell.xmem.xmp
.subckt mem_copy vss gp gn vbnc op on
Xcp cp gp vss vss sg13_lv_nmos w=2.8u l=2.7u ng=1 m=1
Xcn cn gn vss vss sg13_lv_nmos w=2.8u l=2.7u ng=1 m=1
Xkp op vbnc cp vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
Xkn on vbnc cn vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1
.ends mem_copy
