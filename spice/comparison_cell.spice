* Citmora comparison cell: memory cell, its CMFB, one copy and one comparator

.subckt comparison_cell vdd vss iinp iinn p1 p1b rst vbp vbn vbnc vcmref xp xn t gp gn
xmem vdd vss iinp iinn gp gn p1 p1b vcmfb vbp vcms mem_core
xcmfb vdd vss vcms vcmref vbn vcmfb cmfb_ota
xcopy vss gp gn vbnc xp xn mem_copy
xcomp vdd vss xp xn rst t vbn p1 comparator
.ends comparison_cell
