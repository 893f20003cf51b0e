# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are
from runs of the benches named, at the corner named, on the schematic.

## Bias reference node and the iref pin
The first bias cell tied the reference diode to the iref pin and used vbp for the
mirrors, with nothing joining the two, so every mirror was off (vcmref at 0.12 V).
A subcircuit cannot give one net two port names. An rppd of about 1 kOhm now joins the
pin to the diode node.

## Copy ratio from unequal widths
Copies of W = 2.5 um on a memory device of W = 5 um carried 0.43 of the memory current
instead of 0.5, a 13% error from narrow-width effects. The memory device is now two
fingers of the copy's width (ng = 2), which gave 0.4977 at tt.

## Wide single-finger PMOS
A 40 um PMOS drawn as one finger carried less current than a 20 um one at the same bias,
so the bank's common-mode mirror gave its outputs twice the intended current. The kit's
model is not meant for fingers that wide. Every device now has fingers of 10 um or less.

## Common-mode current on the summing nodes
With the bank fixed at k·J, the copies' common mode followed the memory cell's square law
and their drain voltage, and both summing nodes of a comparator took 0.2 to 1 uA of the
same sign. Both clamps then saturated the same way, the difference between them near a
threshold fell to millivolts, and the latch, whose input pair sat on the clamp outputs,
was starved at 0.1 V. The tt step test gave wrong codes two conversions after a step.
A fifth copy now sets the bank's common mode, the threshold offsets are sourced and sunk
in matched pairs, and the input pair moved to the summing nodes. This changed the
architecture and is case 14 of the design review.

## Slow common-mode mirror
Bank devices of 80 um² put about 5 pF on the common-mode mirror node, which then lagged
the copies by 5 to 8 ns. Devices of 45 um² (L = 3 um) are the compromise in use.

## Hold operating point of the CMFB bench
A 1 TOhm resistor from gate to drain, as planned, left the memory current in hold 3% off
its track value at tt, and 100 MOhm left it 20% off at ff_cold, because the dummies are
on in hold and their gate tunnelling charges the gates. The bench now uses an inductor,
which sets the operating point exactly and is open over the ac sweep.

## CMFB phase margin in hold
With a 0.6 pF compensation capacitor the hold loop had 54.8 degrees at tt. At 1.2 pF it
had 66.6 degrees, which fell to 50 degrees at ss_cold once the CMFB input pair was
widened for headroom (below). The capacitor is now 1.6 pF.

## Headroom of the threshold sources and the CMFB tail
At ss_cold, full-scale input, the threshold sources behind the bank cascodes had about
-5 mV of margin, and the CMFB tail -80 mV. The threshold sources now drain straight into
the summing nodes, and the CMFB input pair (6/2 um) and its tail and bias diode (6/2 um)
were widened for lower Vgs and Vdsat.

## CMFB start-up
With the compensation capacitor to vdd, the CMFB output rode up with the supply ramp and
sat near vdd, with the steered part of J off. The track loop has a low gain, so the
sensed common mode was only 25 mV low and the capacitor discharged slowly. It took
610.8 ns at tt to come within 10 mV. The capacitor now goes to vss and is 1.6 pF, so
the output starts low, the steered part starts fully on, and the large error that makes
charges the capacitor quickly. 285.8 ns at tt, and the hold margin rose to 56 to 63
degrees over the corners.

## Threshold spread over the corners
The ±12 uA thresholds sat at -11.5, -12.5 and -13.4 uA at ss_cold, tt and ff_cold (DC
crossing of the summing nodes), and ff_cold gave two wrong codes in the steps bench. The
threshold offsets were drawn as 0.57 um PMOS against a 9.5 um single-finger reference,
so narrow-width effects changed their ratio with the process corner, and the matching
sinks took 6 to 9% more than their replica through channel-length modulation at L = 2 um.
The reference and every mirror on vbp are now fingers of 0.68 um, each threshold source
is a whole number of those fingers, and the sinks and their diode are 8 um long. The
crossings moved to -11.65 to -12.02 uA over the four corners, and ff_cold decides every
step right.

## Comparator decided on one node's current
In the first cut each summing node had its own clamp (an inverter and a complementary
follower pair to the rails). With copy and bank mismatch, both nodes of a comparator
carried a common-mode current of a few hundred nA, both clamps sat on the same side, and
the difference between xp and xn collapsed. The comparator alone, with mismatch and a
common-mode current icm into both nodes, tripped at a difference of about 2*icm (runs of
the comparator with ideal current sources at tt, 8 seeds). The comparator now has a
common-mode path to a replica-inverter node and a clamp across the pair, driven by a pair
that sees only the difference. Its trip then moved by tens of nA per uA of common-mode
current. This changed the architecture and is case 17 of the design review.

## Clamp control that never steered
The first clamp-control pair had a tail of exactly two loads, so both outputs sat in
triode and nothing steered. With the tail at about 1.3 loads at ss_cold the outputs hovered
near the driver's trip point and the clamp barely turned on (the pair reached 490 mV at
ss_cold, +16 uA). Moving the loads to vbpc, mirrored from the same reference as the tail,
fixed the ratio but not the loop (below).

## Latch charge drawn from the summing nodes
With the latch tail switched by en, the input pair's channel charge appeared at the release
and was drawn from the summing nodes, which then had only the 100 kOhm common-mode path.
Their common mode sagged 40 to 90 mV in the decision window and copy cascodes left
saturation at ss_cold. The tail is now biased from vbn and conducts in reset too. Once the
latch has resolved, no branch above the tail conducts, so it sits at zero current and zero
Vds. The headroom bench leaves it out for that reason (case 21 of the design review).

## Clamp loop unstable
A bench that opens the clamp loop at the clamp's gate (Tian's method, a real copy on the
summing nodes) found margins from -16 to 26 degrees with the pair on current-source loads
and a skewed inverter. Attempts, each run on that bench at the four corners:
- a Miller capacitor of 20 fF across the inverter gave 59 degrees, but the 1.43 uA loads
  slewed it so slowly that the clamp handed over 15 ns late after a full-scale step, and
  headroom fell to -189 mV (-151 mV with 5 fF);
- a quarter of the control current, or stacks of two and four reference-length devices,
  gave 68 degrees or more where the clamp engaged, but at ff_cold or ss_cold the tail to
  load ratio inverted and the clamp never engaged;
- resistive degeneration of the pair widened the dead zone and left 0 to 38 degrees;
- a resistively loaded pair driving the clamp directly gave 85 degrees or more, but its
  gain is capped near 14 by the 0.5 V resting drop, so the pair reached 300 to 440 mV at
  12 uA, outside the summing nodes' window of about +-105 mV at ss_cold.
The design kept is the resistively loaded pair followed by a balanced inverter, with a
Miller capacitor and a nulling resistor across the inverter (48 fF, 36 kOhm). It gave 45
degrees or more at every corner and difference on the schematic, held the pair within 45
to 103 mV at 12 uA, and handed over fast enough after a full-scale step for the headroom
row. The margin and the headroom pull against each other through the capacitor: 56 fF
gave 49 degrees and -42 mV of headroom. Its sizes changed again once the cell was drawn
(the two entries below).

## CMFB tail and copy cascodes at ss_cold
The CMFB tail kept 7 mV at ss_cold and the copy cascodes 26 mV once the comparator clamp
moved. The CMFB input pair went from 6/2 um to 12/2 um, which lowers its Vgs, and the
comparator's replica node c was raised to about 0.56 V at ss_cold, between the copy
cascodes' floor and the bank cascodes' ceiling. The clamp-control pair is 8/0.5 um for the
same reason on its own tail.

## CMFB hold margin
The hold-state margin was 56.9 degrees at ss_cold. A series rppd of about 8 kOhm with the
compensation cmim adds a zero near unity gain, which gave 70.6 degrees at ss_cold and 72 to
76 degrees elsewhere in hold.

## Layout of the comparison cell
- Magic's cap_cmim generator limits w and l to 30 um, so the 32 by 32 um compensation
  capacitor is drawn as four 16 by 16 um plates in parallel. LVS compares the total area.
- The CMFB tail reached into the routing channel until the row height followed the tallest
  device of the row.
- en and rst first coupled more into xn than into xp. Their tracks now run at equal
  distance from both sides, with jumpers on both sides, which brought the coupling within
  about 0.1 fF.
- A copy measured through a source on its drain counted capacitive current and read
  1.6 uA of held-current error. The cell's bench reads the device current, as the hold
  bench does.
- Magic writes rppd without the EXTBlock layer, and LVS then finds no resistor. The build
  adds it over each rppd body.

## Drawn comparator decided late and on a stale difference
On the extracted cell the comparator moved to the -4, +4 and +12 uA thresholds (bench
cell_steps) decided wrong once at each place at tt and ff_cold, and on all eight
conversions above the threshold at ss_hot. Waveforms read at the decision (the ss_hot,
place 1 run, rerun by hand with the latch and clamp nodes saved) showed two causes:
- The latch's always-on tail of 12 um left qa between 0.45 and 0.55 V 2.3 ns after rst
  fell, right in direction but not resolved, since the drawn latch nodes carry about
  10 fF of wiring. The tail is now 24 um, and the latch resolves within about 1.5 ns.
- After that, the first conversion after each 4 uA step was still wrong: xp - xn went from
  +85 mV only to +21 mV by the end of track, with the clamp off. Halving the clamp's
  width, the Miller capacitor or both left the trajectory unchanged; 100 kOhm in parallel
  with each common-mode resistor fixed it. The summing nodes' own time constant, 100 kOhm
  times their capacitance (mostly the clamp-control pair's gates), was about 5 ns and
  added to the input's. The common-mode resistors are now 50 kOhm (rppd 100 um), which
  still gives about 40 mV at 2 uA from a threshold.

## Clamp drive after a full-scale step, drawn cell
With the 50 kOhm path, the extracted cell lost its headroom at +16 uA (-115 mV at ss_cold
on the copy cascode, then on the bank's): the clamp engaged a period late. Read on the
load and driver nodes, onb crept up over 8 ns, because the Miller capacitor takes the
pair's current while the driver output moves, so the slew is the tail current less the
load's, over the capacitor. The schematic at the same sizes engaged about 6 ns sooner.
Attempts, each on the headroom bench at the four corners and the clamp bench:
- driver pmos 1 to 2 um: -115 mV at ss_cold;
- tail 16 um on the 60 kOhm loads: the clamp engaged in time, but the loads then rested
  below the drivers' trip at ss_cold and ss_hot, so the clamp conducted at rest and the
  clamp bench found no loop to open;
- Miller capacitor 48 to 32 fF: -108 mV at ss_cold and 42 degrees at ss_cold;
- tail 24 um with 30 kOhm loads (same rest level, twice the slew current): -10 mV at
  ss_cold on a schematic comparator's tail and -29 mV at ss_hot; then the replica pmos
  5 to 6 um (c about 10 mV higher): -4 and -20 mV;
- an rst track beside xp and xn in the latch channel coupled 1.3 fF into each and pulled
  their common mode down about 25 mV at every release. rst now runs between qa and qb,
  with the quiet vbn beside xp and xn and a second vbn track balancing qb; 0.36 fF remain;
- the clamp-control pair 8 to 10 um and the copy cascode bias diode 0.5 to 0.6 um, which
  lowers vbnc about 13 mV: headroom met at every corner, 12.2 mV at ss_cold;
- 23 kOhm loads: headroom -32 mV at ff_cold and 27 degrees at ff_cold; a driver pmos of
  0.5 um: 37 degrees at ff_cold and one wrong decision at each place at ss_hot.
That left two open points: the clamp loop's margin at ff_cold, 44.4 degrees at 6 uA against
the project's 45, and at ss_cold the loads rested just under the drivers' trip, so the
clamp conducted at rest (1.96 mV across the pair at 0.3 uA on the clamp bench, about
6.5 kOhm) and the bench found no loop to open. On the clamp bench at ff_cold and ss_cold:
a nulling resistor of 100 um gave 25 degrees at ff_cold, one of 50 um gave 55 degrees,
and a driver pmos of 0.7 um moved the trip under the rest level at ss_cold (97 degrees
there, the loop closing at every difference). The design kept has both: driver pmos
0.7 um, nulling resistor 50 um (about 26 kOhm), Miller capacitor 39 fF, loads 30 kOhm,
control tail 24 um, pair 10/0.5 um. Before the full run it gave 52 to 150 degrees on the
clamp bench at the four corners, 15.2 mV of headroom at ss_cold and no wrong decision in
cell_steps at tt, ss_hot and ff_cold, on the extracted cell.

## Thresholds stuck at ss_cold under mismatch
The full run of the design above (signoff run signoff/citmora.toml, 2026-12-24, 29 min
52 s) met the four mismatch rows at tt (0.40 to 0.55 uA) but read 1.56 to 2.07 uA at
ss_cold. The sample thresholds showed why: several schematic comparators sat at the edge of
the search bracket (-0.825, 7.175, 15.175 uA), that is, they never changed state within
3.2 uA of their threshold. At ss_cold the clamp loads (30 kOhm) rested within a few tens of
mV of the drivers' trip (op 0.53 V against a trip near 0.55 V; opb 0.86 V at a 0.3 uA
difference), so with the drivers' own mismatch (about 15 mV on their 0.5/0.13 um nmos) one
clamp conducted at rest and the pair's difference collapsed. Loads of 47.5 um (about 25 kOhm)
rest higher: the thresholds bench at ss_cold with 8 samples read 0.35, 0.41, 0.55 and
0.56 uA, and 42.5 um gave the same. The cost, from runs at ss_cold and ff_cold: headroom
-22.3 mV at ff_cold (42.5 um: -77 mV at ss_cold), one wrong code at ss_cold in the steps
bench, one wrong decision at ss_hot in cell_steps, and a clamp-loop margin of 33.9 degrees
at ss_cold. The locked headroom row is judged at ss_cold alone, where it is met (17.4 mV on
the design of the next entry), so the ff_cold figure stays a recorded miss of the project's
own bench, not a row; the wrong decisions are the next entry's subject, and the clamp-loop
margin stands in the pending list. The clamp's rest level against its drivers'
trip has to hold over corners and mismatch at once, and resistor loads against an inverter
trip do not track each other over supply and process; that is the cause left to fix.

## First decision after a step, drawn comparator
The clean-clone CI run of 81859e6 gave one wrong code and one wrong decision at ss_hot in
the steps bench, and `signoff sim steps` at ss_hot and ss_cold gave the same: conversion 4,
the first at -10 uA after four at -14 uA, decided by the drawn -12 uA comparator (t0).
Read at the decision (the ss_hot run again by hand with the comparator's nodes saved):
the memory gates had settled to within 15% of the 4 uA step when phi1 fell, about 0.6 uA,
so the held value was about 1.4 uA over the threshold. xp0 - xn0, though, had only moved
from +42 mV to -0.6 mV when rst fell, falling at about 5.5 mV/ns through the whole track
phase, and crossed to -10 mV only after the latch had started; the clamp was off throughout
(opb and onb at 0 V). The summing nodes' own time constant, the 50 kOhm common-mode
resistors times the nodes' capacitance (mostly the clamp-control pair's gates), about 6 ns
at ss_hot on the extracted cell, came on top of the input's.
Attempts, each with steps at ss_hot and ss_cold on the extracted cell:
- 35 kOhm (rppd 70 um): no wrong code, at tt and ff_cold as well; but threshold sigma over
  8 samples rose to 0.59 to 0.82 uA at tt and ss_cold;
- 25 kOhm (50 um): no wrong code; thresholds not run;
- 42.5 kOhm (85 um): no wrong code; 8 samples gave 0.45 to
  0.68 uA at tt and ss_cold, against 0.36 to 0.57 uA for 50 kOhm on the same 8 samples at tt.
The sigma grows as the resistors shrink because the comparators' voltage offsets are
referred to the input through them: sample 7's +12 uA threshold read 13.29, 13.61 and
13.89 uA at 50, 42.5 and 35 kOhm.
Kept: 42.5 kOhm. On it (separate `signoff sim` runs of 2026-12-24, extracted cell): steps
met at the four corners, cell_decisions met in signoff/comparison_cell.toml, headroom
17.4 mV at ss_cold, threshold sigma over 30 samples 0.45 to 0.57 uA at tt and ss_cold, and
the clamp loop 36.5 degrees at ss_cold (33.9 on 50 kOhm).

## Threshold search guided at a fixed time
The first guided threshold search read each latch's differential at the time it first
reached 0.1 V in the first trial, and placed trials at the secant's zero. On sample 2 at
tt it took 34 trials, more than the 29 of a bisection: read there, the drawn latch had not
yet started to regenerate, and its differential crossed zero about 0.1 uA from where the
decision changed, because the cross-coupled pair's own offset acts later. The guide is now
the time at which the differential reaches 0.5 V, whose exponential, signed by the
decision, is zero exactly at the threshold (13 to 22 trials over 8 samples).

## Model decision delay from rounded overdrives
The first model bench gave the model's -4 uA threshold at -3.60 uA against -4.02 uA on
the transistors at tt. The delay trials sat at the balance plus and minus each overdrive,
and rounding kept 0.029998 and 0.030002 uA as two rows of the delay table. Their slope in
the log of the overdrive was -148 ns per e-fold, so below 0.03 uA the model's decisions
came after phi2 fell and were lost. Overdrives are now kept to three digits, and both
trials of a pair give one row, the slower. The model then agreed within 0.07 uA at tt.

## Model bench on the schematic
The model bench's transistor threshold search stopped at its first operating point when
run with --schematic ("Transient op failed, timestep too small", a singular matrix at
xq.xcell.xcomp_qa). Its guide for the drawn comparator named that comparator's latch
nodes as in the extraction, so on the schematic the guide's source hung on a node of its
own. The bench now takes the schematic names when the netlist holds the schematic cell.

## Encoder flow
- The first run of flow/run_flow.tcl stopped with PDN-0185: the automatic core was too
  narrow for the platform's TopMetal1 supply straps. The core is now fixed at 60.48 um
  in flow/config.mk.
- The latches decide in about 0.6 to 1.5 ns after phi2 rises (the model bench's delay
  table, 0.6 to 1.0 ns at tt), so t settles about 1.4 ns before phi2 falls. The flow
  takes t at the period less 1.0 ns, which leaves the slow corner 0.14 ns of setup slack
  once hold repair has put delay cells on t.

## Sign-off CPU time
A clean-clone CI run of fe61bb6 took 11,679 CPU-seconds, too much for a two-core machine
within CI's time. We shortened the benches in three steps, each measured by a clean-clone
`.ci/run` under `/usr/bin/time -v`:
- e44d4fa: two conversions at each level in steps and cell_steps, threshold trials that
  end 50 ps after the read with 50 ps steps and no repeated trial, and a start-up run
  that ends once its figure is decided gave 9,635 CPU-seconds. The threshold bench took
  the largest share, a third of every trial spent in gmin stepping.
- Two tries did not help. Source stepping alone for the trials' operating points took a
  third of the iterations at tt, but failed in 12 of the 60 mismatch runs ("Transient op
  failed, timestep too small"). A search guide whose zero was the latch's balance rather
  than its 0.5 V crossing at the read took 271 trials on 14 samples at ss_cold, against
  268 before. Steps of 50 ps in the hold bench moved its held-current error at tt from
  0.086 to 0.098 uA, so that bench keeps 20 ps.
- ea8572d: gmin stepping from a factor of 4 and a time-step tolerance of 10 in the
  threshold trials, and 8 periods in band with 100 ps steps in the start-up run, gave
  8,776 CPU-seconds, under our budget of 9,000 and over our aim of 8,000.

## Summing nodes that remembered the last conversion
On a seeded sequence with a new level every conversion, the transistors gave 16 to 25
wrong codes of 40 over the four corners, where the model gave 9 to 16. The summing nodes
of the comparator with 42.5 kOhm common-mode resistors and a clamp loop kept about 0.3
of each step at the latch's release, because their time constant (5 to 6 ns at ss_hot)
was close to the 8.9 ns track phase. We replaced the clamp loop rather than shorten that
time constant:
- While p1 is high, sp and sn tie xp and xn to the replica level c and eq shorts them,
  so each conversion starts from zero difference.
- In hold each node settles through 85 kOhm to c, and the latch is released after three
  kit delay cells, about 2.1 ns after phi1 falls at ss_hot.
- Once the latch has decided, da and db short xp to xn.
On the schematic at tt (signoff sim of step_residue, this change) the residue at the
decision after a 32 uA step was 2.98 uA against 3.09 uA in the copy, so the nodes add
nothing to the memory's own residue. The clamp bench and its phase-margin row went with
the clamp loop.

## Hold error from the decided latch
The first cut of the new comparator held its copy current to 0.32 uA at ff_cold, over
the 0.3 uA limit (hold bench, schematic). Hand runs that saved the summing nodes showed
three causes:
- A decided latch has no path to vdd, so the tail pulled da, db and tl to ground, and
  the input pair's gates drew charge off xp and xn. Their common mode fell from 0.72 to
  0.50 V within 1.5 ns of the decision.
- The 4/0.3 um copy cascodes let the copy current follow the nodes' swing.
- sp, sn and eq dropped the nodes' common mode by about 90 mV when p1 fell.
We open the tail with a switch driven by nor(t, tb), made the cascodes 8/0.6 um, and
added half-size dummies on xp and xn, driven by a local inverse of p1. The hold error
at ff_cold went from 0.32 to 0.11 uA, and the worst of the four corners is now 0.21 uA
at ss_cold (signoff sim of hold, schematic, after the bias change below). Tried and
dropped:
- Without the equalizer after the decision the error at ff_cold rose to 0.54 uA.
- Reset switches of 0.13 um length gave 0.30 uA at ss_hot, because at 1.08 V and c
  near 0.58 V they no longer held the nodes together in track.
- A stronger equalizer after the decision (3/0.3 um) changed nothing.

## Headroom at the crossings
With the new comparator, the headroom bench at the nine crossings (schematic) missed at
fs_hot (-45.9 mV), ss_hot_bcs (-50.0), ff_hot_lv (-5.8) and sf_hot (-6.1). Reading every
device's margin showed the copy cascodes out of saturation at the three hot crossings and
the bank cascode of the +12 uA threshold at sf_hot. The copy cascode gate vbnc comes from
a weak long diode whose overdrive grows with temperature faster than the cascodes' own,
so the copy drains rose too far at 70 C. We widened that diode from 0.6 to 0.8 um and the
bank cascode diode from 1.5 to 2 um. At 0.9 um alone the hot crossings had 25 mV but the
copies at ss_cold only 21 mV. After the change every one of the ten corners has at least
6.4 mV (fs_hot) at the end of track and at the end of hold, and ss_cold has 37.0 mV (hand
runs of the headroom deck at each corner, schematic). With the drawn cell extracted
(clean-clone CI of b66f55d) the crossings keep 5.1 mV or more, and ss_cold has 24.8 mV,
set by the drawn copy, below our own 30 mV.

## Threshold search from the DC point
Every trial of the threshold search started from the DC point inside a track phase, 0.5 ns
before phi1 fell. Once the comparator reset its summing nodes while p1 is high, that start
left out everything that acts when a track phase begins. A first fix ran the whole search
as one transient and altered the input between conversions (stop, alter and resume), one
conversion a trial. On the circuit of a73e4f7 at tt it read -3.66, 4.34 and 12.34 uA where
the old search read -4.02, 4.02 and 12.08 uA (runs/threshold_track/result.txt). More than
a quarter of a step of the input is still in the next conversion's decision, and the
8 uA jump from one threshold to the next reached several trials on. Each trial now
starts from the DC point at its input, and a trial that may end the search goes on to a
second conversion at the same input, whose decision alone bounds the answer. That gives
the old search's thresholds within 0.038 uA on a73e4f7 (nominal and two mismatch samples
at tt) and the same ones on 7c07b0b (nominal at tt). With a time-step tolerance of 30 a
trial at ss_cold stopped with a time step too small, so the trials run at 20.

## Drawn reset-to-c comparator decides late
The first drawing of the comparator with summing-node reset, resistive load and tail
switch made two wrong decisions in every run of cell_steps (all four corners, all three
places): the latch had not resolved at the sampling instant. Two causes, found on the
extracted netlist at tt and ss_hot, place 1:
- The tail, drawn as four fingers of 6 um, carried about 30% less than the schematic's
  single 24 um finger (the model: 73 against 101 uA at Vgs 0.4 V, Vds 0.31 V, tt).
- The latch nets carried 16 fF of wiring each (qa, da), from jumpers at the cell's edge
  running beside each other and from tracks on channel levels far from their rows.

The tail is now two fingers of 12 um, as in the earlier drawing; the latch's nets jump
beside its column and take the channel levels next to its rows, and the input row
stands on its foot, which brought qa from 16.5 to 5.9 fF and da from 15.7 to 6.6 fF.
tt and ff_cold then decide every step right.

ss_hot and ss_cold still make two wrong decisions at each place. At ss_hot, place 1,
the drawn t0 crosses vdd/2 12.66 ns into the conversion, against the sampling at
12.2 ns; the schematic crosses at 11.91 ns. rst falls 0.17 ns later on the drawn cell
(the memory cell's p1b wiring slows the edge into the delay chain), and the latch takes
1.36 ns from en to t0 against 0.85 ns. Edits of the extracted netlist of a cut that
crossed at 12.59 ns: the tail as one 24 um finger 12.39 ns; also the pair and ks as
single fingers 12.31 ns; also no wiring on t and tb 12.14 ns; also none on qa, qb, da
and db 11.85 ns. The drawing could not close this alone. On the extracted netlist at
ss_hot, place 1, a tail of twice the width crossed at 12.02 ns, two delay cells for rst
instead of three at 12.14 ns, and both at 11.50 ns (hand runs of the cell_steps deck).
The tail is now 48 um in four 12 um fingers, drawn and in the schematic. Two delay
cells cost offset (below), so rst is released after three, and p1 and p1b are driven
by buf_8 and inv_4. At ss_hot, place 1, rst then falls 2.08 ns after phi1 and t0 crosses
vdd/2 at 11.93 to 11.99 ns, 0.21 ns or more before the read (hand run of the cell_steps
deck, extracted). The cell's sign-off passed with no wrong decision at any corner or
place.

## Offset of the reset comparator
With rst after two delay cells and the 48 um tail, the 30-sample threshold sigma of the
whole quantizer was 0.63 to 1.03 uA at tt (clean-clone CI of bda6cf9), over the 0.6666 uA
limit. The comparators alone (mismatch on the comparator only, 8 samples at tt) gave
0.42 to 0.78 uA, against 0.20 to 0.48 uA for the comparator of a73e4f7 with the same
search. Splitting the comparator's devices showed the input pair and latch alone at 0.39
to 0.66 uA, the reset switches, dummies and loads at 0.05 to 0.09 uA and the tail, switch,
resets and outputs at 0.06 to 0.08 uA. Their voltage offset is referred to the input
through the nodes' integration before the release, so an earlier release raises it.
Three delay cells gave 0.32 to 0.70 uA, a 24 um tail with three cells 0.24 to 0.58 uA
(too late at ss_hot on the drawn cell), a 12 um input pair 0.31 to 0.68 uA and a latch of
twice the width 0.32 to 0.65 uA. We kept three delay cells and the 48 um tail. The
clean-clone CI of b66f55d then gave 0.645 to 0.779 uA at tt, still over the limit at
three thresholds, and the rows are pending.

## Drawn latch leaned to qa
One cut put the latch's en track beside qb in the B channel, with c beside qa over only
2 um: 1.35 fF from en to qb against 0.56 fF to qa. en rises at every release and kicked
qb up, so the latch leaned to qa, and ff_cold decided the first conversion after each
step down wrong (places 1 and 2) with 6 mV the other way at the release. qa and qb now
run between two empty levels, and their couplings to en, t and tb agree within 0.1 fF.

## Open failures
- Threshold mismatch: with the reset comparator the 30-sample sigma is 0.645 to 0.779 uA
  at tt and 0.545 to 0.682 uA at ss_cold (29 samples), over the 0.6666 uA limit at tt for
  three thresholds and at +4 uA at ss_cold (clean-clone CI of b66f55d). It is pending.
  The entry on the comparator's offset above has the attempts. What is left to try is
  more gain before the release at the same timing, for example less capacitance on the
  summing nodes or a preamplifier, or a latch offset that is smaller in volts.
- One threshold run of 60 (sample 16 at ss_cold in that CI run, sample 30 at ss_cold and
  sample 19 at tt in earlier runs) stops with a time step too small at iref. A 1 pF
  capacitor on the reference pin in the threshold trials cleared the last two by hand
  but not the first. The cause at iref is not found.
- Headroom at ss_cold is 24.8 mV against our own 30 mV (pending), set by the drawn copy.
  The crossings keep 5.1 mV or more at the end of track and at the end of hold (fs_hot,
  signoff/crossings.toml in that run); during the decision the copy cascodes leave
  saturation at fs_hot (datasheet, Not checked). Its cause has not been read from the
  waveforms, and nothing is changed for it, since no requirement binds fs_hot.
- Model on the sequence: 4 codes of 40 differ at ss_hot, against our 2 (pending).
- CPU time: the clean-clone `.ci/run` of b66f55d took 14,415 CPU-seconds, over our budget
  of 10,500. The threshold search's second conversions take the thresholds bench from
  about 3,300 to 5,900 s of summed wall time, and the model sequence adds about 1,500 s.
- Input time constant: runs/input_tau (run of 2026-12-25) gives 4.90 ns at ss_hot from the
  63% point of a 1 uA step, over the 4.8 ns budget, and 4.04 ns from the -3 dB point. A
  4 uA step settles to 0.535 uA within the 9.0 ns track phase, inside the 0.65 uA
  settling budget.
