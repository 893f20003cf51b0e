* GUIDES for the threshold search: each comparator's latch differential, qa - qb, one
* for each threshold. The drawn comparator's nets have the names of its extracted
* netlist, so a run with --schematic takes runs/mismatch_budget/thresholds.sp instead.
bg0 g0 0 v = v(xq.xcell.xcomp_qa) - v(xq.xcell.xcomp_qb)
bg1 g1 0 v = v(xq.xcomp1.qa) - v(xq.xcomp1.qb)
bg2 g2 0 v = v(xq.xcomp2.qa) - v(xq.xcomp2.qb)
bg3 g3 0 v = v(xq.xcomp3.qa) - v(xq.xcomp3.qb)
