* Stand-in for the quantizer in the step_residue cases: the comparators' reset line,
* their summing nodes and the copies' currents, drawn from the input with a known
* residue in the first conversion after each step. Instantiate it as xq, so that the
* nodes read are xq.rst, xq.xp0 .. xq.xp3 and xq.xn0 .. xq.xn3.
*
* A conversion is 10 ns and phi1 falls 6.4 ns into it. The input is held for three
* conversions at each level, conversions 0 to 29:
*   -16 16 -16 -14 -10 14 10 -2 6 2 uA
* Four steps carry a residue in their first conversion: 16 uA in conversion 3 (dup32,
* cup32), -16 in 6 (ddown32, cdown32), 6 in 24 (dup8, cup8) and 2 in 27 (ddown4, cdown4).
*
* RELEASE: rst falls 0.4 ns after phi1 in even conversions and 1.3 ns after it in odd
* ones, and rises 0.1 ns before the conversion ends. In conversion skip it stays high.
*
* SUMMING NODES: within 0.1 ns of the release, comparator k's difference xpk - xnk is
* g_k*(level - thr_k + d), with d the decision residue of that conversion (0 but in
* the four first conversions); elsewhere it is 2*g_k*(level - thr_k) + 4*g_k*d, so a
* read at another time doubles a residue. Gains g_k are -0.016, -0.018, +0.012 and
* -0.02 V/uA; the common mode moves from conversion to conversion.
*
* COPIES: node copyk carries a_k*(level + c) in uA, with a_k = 0.5, 0.45, 0.4, 0.35 and
* c the copy's residue of that conversion, until phi1 falls, and a_k*(level + 2*c) after.
*
* B sources hold no value past the ends of a pwl, they go on along its last piece, so
* every pwl has points beyond the conversions read.
.subckt quantizer_stub dup32=0 ddown32=0 dup8=0 ddown4=0 cup32=0 cdown32=0 cup8=0 cdown4=0 skip=-1
bconv conv 0 v = floor(time/10n)
bphase phase 0 v = time - 10n*floor(time/10n)
blevel level 0 v = pwl(floor(time/30n), -1,-16, 0,-16, 1,16, 2,-16, 3,-14, 4,-10, 5,14, 6,10, 7,-2, 8,6, 9,2, 20,2)
bd d 0 v = pwl(v(conv), -1,0, 2,0, 3,{dup32}, 4,0, 5,0, 6,{ddown32}, 7,0, 23,0, 24,{dup8}, 25,0, 26,0, 27,{ddown4}, 28,0, 40,0)
bc c 0 v = pwl(v(conv), -1,0, 2,0, 3,{cup32}, 4,0, 5,0, 6,{cdown32}, 7,0, 23,0, 24,{cup8}, 25,0, 26,0, 27,{cdown4}, 28,0, 40,0)

* RELEASE
btrel trel 0 v = 6.8n + 0.9n*(v(conv) - 2*floor(v(conv)/2))
brst rst 0 v = (v(phase) >= v(trel) && v(phase) < 9.9n && v(conv) != {skip}) ? 0 : 1.2
bat at 0 v = abs(v(phase) - v(trel)) < 0.1n ? 1 : 0

* SUMMING NODES
bcm cm 0 v = 0.5 + 0.004*v(conv)
bs0 s0 0 v = v(at) > 0.5 ? -0.016*(v(level) + 12 + v(d)) : -0.032*(v(level) + 12) - 0.064*v(d)
bs1 s1 0 v = v(at) > 0.5 ? -0.018*(v(level) + 4 + v(d)) : -0.036*(v(level) + 4) - 0.072*v(d)
bs2 s2 0 v = v(at) > 0.5 ? 0.012*(v(level) - 4 + v(d)) : 0.024*(v(level) - 4) + 0.048*v(d)
bs3 s3 0 v = v(at) > 0.5 ? -0.02*(v(level) - 12 + v(d)) : -0.04*(v(level) - 12) - 0.08*v(d)
bxp0 xp0 0 v = v(cm) + v(s0)/2
bxn0 xn0 0 v = v(cm) - v(s0)/2
bxp1 xp1 0 v = v(cm) + v(s1)/2
bxn1 xn1 0 v = v(cm) - v(s1)/2
bxp2 xp2 0 v = v(cm) + v(s2)/2
bxn2 xn2 0 v = v(cm) - v(s2)/2
bxp3 xp3 0 v = v(cm) + v(s3)/2
bxn3 xn3 0 v = v(cm) - v(s3)/2

* COPIES, in uA
bheld held 0 v = v(level) + (v(phase) < 6.4n ? v(c) : 2*v(c))
bcopy0 copy0 0 v = 0.5*v(held)
bcopy1 copy1 0 v = 0.45*v(held)
bcopy2 copy2 0 v = 0.4*v(held)
bcopy3 copy3 0 v = 0.35*v(held)
.ends quantizer_stub
