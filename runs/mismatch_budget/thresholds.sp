* thresholds on the schematic comparison cell, for the mismatch budget
.param fs=80e6
.include benches/quantizer_bench.spice

* GUIDES for the search, as in benches/measure/threshold_guides.inc, with the
* schematic's names of the comparison cell's comparator
bg0 g0 0 v = v(xq.xcell.xcomp.qa) - v(xq.xcell.xcomp.qb)
bg1 g1 0 v = v(xq.xcomp1.qa) - v(xq.xcomp1.qb)
bg2 g2 0 v = v(xq.xcomp2.qa) - v(xq.xcomp2.qb)
bg3 g3 0 v = v(xq.xcomp3.qa) - v(xq.xcomp3.qb)

.include benches/measure/threshold_bench.inc
.end
