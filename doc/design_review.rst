Design review
=============

The plan was reviewed before design work, by reviewers who worked concrete cases
through it by hand. A second review of the plan added cases 10 to 13. Cases 14 to 16
came out of simulation of the first cut, changed the architecture, and were put
through the same review. Cases 17 to 23 came from a review of the first cut on
transistors (its netlists, benches and a clean-clone run), and cases 24 to 29 from a
review of the changed comparator, worked by hand from the specification and the
changed plan alone. Cases 30 to 33 came from a review of fe61bb6 (its netlists,
benches, a clean-clone run and a seeded sequence of 40 conversions), and cases 34 to
43 from a review of the comparator that replaced the clamp loop, worked by hand from
the specification and that changed plan alone. Each row names the run or row of the sign-off configuration
that covers it. Rows of the configuration are run by ``signoff run signoff/citmora.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Latches drove the summing nodes to the rails. At ss_cold in hold at ±16 uA the
       copies, cascodes and bank outputs fell out of saturation, and a copy entering
       triode moved the held gates and the other comparators' thresholds by about 2 uA.
     - high
     - Each summing node is held by a clamp with a dead zone (an inverter driving a
       complementary follower pair). The latch sits behind an input pair on the summing
       nodes and regenerates on its own nodes.
     - ``headroom`` row (track and hold, comparators live); ``threshold_*`` and
       ``steps_codes`` rows on the whole quantizer
   * - 2
     - The mismatch budget was not referred to the input, counted two devices where four
       set each threshold, and took gm at the wrong corner. The copies alone gave 0.62 to
       0.72 uA against the 0.6666 uA limit.
     - high
     - Budget redone at ss_cold. Memory devices of 15 um² and copies of half that, each
       its own instance, k = 1/2, bank devices of 45 um², latch input pair of 2 um².
     - ``mismatch_*`` rows at tt and ss_cold (30 samples)
   * - 3
     - At ss_cold and 1.08 V a short transmission gate at the gate common mode does not
       conduct, and a latch reset at mid-rail sits in the same dead band.
     - high
     - NMOS gate switches with L from a Vt(L) sweep at ss_cold. The latch resets to vdd.
     - ``runs/vt_sweep`` (0.5 um is the shortest length with 0.15 V of overdrive; 0.6 um
       is used); ``decisions`` and ``steps_codes`` rows at ss_cold; ``hold_error``
   * - 4
     - Dummies only on the gates left the drain half of the switch charge on the sensed
       common mode, so the CMFB settled off and each leg carried about 3 uA more than the
       bank.
     - high
     - Half-size dummies on the drain side too, driven by p1b. settle_ns reads the sensed
       common mode 0.1 ns before each fall of phi1.
     - ``cmfb_startup``, ``hold_error`` and ``headroom`` rows
   * - 5
     - The CMFB bench's hold state had floating gates, so its operating point came from
       tunnelling against leakage and described a loop that never exists.
     - high
     - The bench gives each gate its drain voltage for the operating point and leaves it
       floating over the sweep. A 1 TOhm resistor, as first planned, still moved the hold
       operating point by 3% (see failure notes), so an inductor does it. The bench checks
       the memory current against its track value and the amplifier output against the
       rails, and prints no figure without a unity crossing.
     - ``cmfb_phase_margin`` row at hold = 1
   * - 6
     - A latch released inside the switch transient weights the uncancelled charge as a
       steady 0.75 uA at the ±12 uA thresholds.
     - medium
     - rst is released about 0.4 ns after phi1 falls (0.39 ns at tt, 0.59 ns at ss),
       from p1b through a kit delay cell.
     - ``threshold_*`` rows; ``hold_error`` read from the release
   * - 7
     - A CMFB steering all of J needed 22 to 33 pF for 60 degrees in hold and then slewed
       too slowly to start up in time.
     - medium
     - The CMFB steers part of J. Because the source's 50 kOhm return carries 1 to 6 uA of
       common-mode current, the steered part is sized for up to 8 uA of the 15 uA. The
       compensation cmim is 1.6 pF to vss, so that the steered part starts fully on.
     - ``cmfb_phase_margin`` and ``cmfb_startup`` rows
   * - 8
     - No bench checked the hold against an input that changes during hold.
     - medium
     - The hold bench steps the input by 4 uA 1 ns into a hold.
     - ``hold_error`` row (conversion 11 of the bench)
   * - 9
     - Three conversions a trial to 0.02 uA made the threshold search too slow for CI.
     - medium
     - One conversion a trial from the DC point at the trial's input, to 0.05 uA, and a
       second conversion at the same input where the trial may end the search. Only
       second conversions bound the answer, so it has been through a real start of a
       track phase.
     - CI run time, given in the notes of the change that lands it
   * - 10
     - Each trial of the threshold search used alterparam and reset, which redraw the
       kit's mismatch parameters, so one sample tested many circuits and the sigma rows
       read low.
     - high
     - Trials change the input with alter and never reset. The search reads a bias line
       that the input does not move (vbn) at every trial's DC point and refuses to print
       thresholds if it moved by more than 1 uV from the first trial's.
     - ``thresholds`` bench; measurement tests under tests/cases
   * - 11
     - A late comparator decision near a threshold, with unequal path delays through
       bubble correction and encoding, could register a code several levels wrong.
     - high
     - The encoder registers t[3:0] directly at the fall of phi2, corrects and encodes the
       registered bits, and registers the code at the next fall. The code comes one
       period later. The flow constraint on the arrival of t is not built yet.
     - ``steps_codes`` row; the flow's constraint is on the pending list
   * - 12
     - No planned run holds the extracted comparison cell to the decision and held-current
       rows, so layout asymmetry (1 fF more coupling from p1 to one gate gives about
       0.4 uA) would pass on the symmetrical schematic.
     - high
     - Not built yet. An analog configuration for comparison_cell, with steps and hold
       at every corner on its extracted netlist and its comparator moved to each
       threshold in turn, comes with the layout.
     - pending list, ``layout/comparison_cell``
   * - 13
     - The decision bench only stepped upward, so falling decisions were never tested.
     - medium
     - The steps bench runs the eight levels up and then back down, two conversions each
       (the first after the step and one settled), and counts every conversion in both
       directions.
     - ``decisions`` and ``steps_codes`` rows at every corner
   * - 14
     - In simulation, a bank fixed at k·J while the copies' common mode followed the memory
       cell's square law (and its copy-to-memory drain voltage) put a common-mode current
       of 0.2 to 1 uA on both summing nodes of a comparator. Both clamps then saturated the
       same way, the differential signal near a threshold vanished, and with the latch on
       the clamp outputs the input pair was starved at 0.1 V.
     - high
     - A fifth copy of the memory cell feeds the bank's common-mode reference, so each bank
       output carries k times the copies' own common mode. The threshold offsets are
       sourced from vbp and sunk through a replica diode so that each pair adds no common
       mode. The latch input pair moved to the summing nodes.
     - ``steps_codes`` and ``decisions`` rows; ``threshold_*`` rows
   * - 15
     - With 80 um² bank devices the common-mode mirror node carried about 5 pF and lagged
       the copies by 5 to 8 ns, so the first conversion after a step could be wrong.
     - medium
     - Bank devices of L = 3 um and 45 um², a compromise between the mirror's speed and
       the bank's share of threshold mismatch.
     - ``decisions`` row at ss_cold
   * - 16
     - In simulation, the threshold offsets, narrow PMOS against a wide reference, moved
       with the process corner, and the ±12 uA thresholds spread from -11.5 to -13.4 uA,
       which left ff_cold 0.7 uA of margin in the steps bench.
     - high
     - The reference and the threshold sources are whole numbers of one 0.68 um finger;
       the sinks are 8 um long.
     - ``decisions`` and ``steps_codes`` rows at ff_cold
   * - 17
     - Each summing node of a comparator was clamped on its own. Copy and bank mismatch
       leave a common-mode current of a few hundred nA on both nodes, both clamps then
       sat on the same side, and the comparator decided on the sign of one node's
       current. With mismatch, a comparator alone tripped at a difference of twice the
       common-mode current.
     - high
     - The comparator now has a common-mode path of its own (an rppd from each
       summing node to a replica-inverter node) and a clamp across the pair (two NMOS
       from xp to xn), driven by a pair that sees only xp - xn. A path between the two
       nodes can never reverse the sign of xp - xn and carries no common mode. The
       latch input pair keeps a bias current in reset, so its channel charge is not
       drawn from the summing nodes at release.
     - ``mismatch_*`` rows at tt and ss_cold; ``runs/mismatch_budget``
   * - 18
     - Threshold mismatch rows missed at ss_cold (0.79 uA on the -12 uA threshold).
     - high
     - Case 17 fixes the interaction. The copies set the remaining floor (gm times
       sigma VT of copy against memory, about 0.39 uA referred to the input).
     - ``mismatch_*`` rows; ``runs/mismatch_budget``
   * - 19
     - The steps bench moved the input 4 uA at a time, so the first conversion after a
       large step was never measured.
     - medium
     - A step-residue bench steps the input by 4, 8, 16 and 32 uA both ways and prints
       the residue of the first conversion, referred to the input. It is a stretch row
       of the project's own at 1.5 uA for 32 uA.
     - ``step_residue_32`` row (stretch)
   * - 20
     - CMFB phase margin in hold was 56.9 degrees at ss_cold, 1.9 degrees over the limit
       before any wiring of the drawn cell.
     - medium
     - An rppd of about 8 kOhm in series with the compensation cmim adds a zero near
       unity gain. Hold margin is 70.6 degrees at ss_cold on the schematic, and 69.0 with
       the extracted cell's wiring capacitance in place of the estimates
       (runs/cmfb_extracted; the loop is not opened in the extracted netlist).
     - ``cmfb_phase_margin`` row (schematic cells) and runs/cmfb_extracted
   * - 21
     - Headroom was 9.5 mV at ss_cold.
     - medium
     - The CMFB input pair is 12/2 um for a lower Vgs, and the summing nodes' common
       mode is set by the comparator's replica node. The headroom bench now also reads
       the clamp-control tails and a zero-input point.
     - ``headroom`` row
   * - 22
     - The pending list held a fifth planted fault with no basis in the specification.
     - low
     - The row is gone. The layout fault and a circuit fault come with this change.
     - ``faults`` check
   * - 23
     - ``make``, the main job, ended with an error on a clean clone, because ngspice
       prints the code line with a leading quote.
     - high
     - The print step reads the code line with or without the quote, fails when it
       finds none, and runs in ``make test`` on the ramp log of the sign-off run.
     - CI, through ``make test``
   * - 24
     - Review of the changed comparator: with a common-mode resistor of 190 kOhm, the
       node pole was slower than the track phase and the first conversion after a
       step across a threshold could be decided on the previous level.
     - high
     - The common-mode resistors were made 100 kOhm, which halved the node time
       constant. On the extracted cell that was still too slow (a wrong first decision
       after a 4 uA step at tt, ff_cold and ss_hot, doc/failures.md), and they were made
       50 kOhm; the latch offset is then about 0.16 uA referred to the input. At 50 kOhm
       one wrong first decision after a step stayed at ss_hot and ss_cold, and they are
       now 42.5 kOhm, the largest of those tried that cleared it (doc/failures.md).
     - ``decisions`` and ``steps_codes`` rows, extracted
   * - 25
     - Review: the summing nodes' common mode moves with the common-mode current times
       the resistor, and the headroom bench never ran at zero input.
     - high
     - 100 kOhm resistors (42.5 kOhm since the cell was drawn), the replica node raised
       to about 0.56 V at ss_cold, and a zero-input point in the headroom bench.
     - ``headroom`` row
   * - 26
     - Review: the clamp loop's stability was not shown. A bench of its own then found
       margins down to -16 degrees with a real copy on the summing nodes.
     - medium
     - The clamp is driven by a resistively loaded pair and an inverter with a
       Miller capacitor and nulling resistor (39 fF and 26 kOhm since the cell was
       drawn; doc/failures.md has the attempts and the open margin at ff_cold). A
       command bench opens the loop at the clamp's gate and measures it by Tian's
       method at seven differences from 0.3 to 12 uA.
     - ``clamp_phase_margin`` row (the project's own, 45 degrees)
   * - 27
     - Review: the drawn cell's estimated wire loads were removed from the schematics,
       so the schematic runs read optimistic.
     - medium
     - The locked rows simulate the extracted cell, which brings its own loads. The
       schematic parts keep their estimates in the quantizer netlist. Runs with
       ``--schematic`` are used for design only.
     - every locked row, extracted
   * - 28
     - Review: the comparator-alone mismatch figures came from ideal current sources
       with 20 fF loads.
     - low
     - Those runs only guided the design. The figures quoted are the quantizer's own
       threshold searches.
     - ``mismatch_*`` rows
   * - 29
     - Review: the clamp-control loads hung on vbp, the bank's gate line, and their
       switching kicked the threshold sources.
     - low
     - The loads are rppd resistors to vdd, and the comparator has no bias line but vbn.
     - ``thresholds`` and ``steps`` rows
   * - 30
     - Review of fe61bb6: the summing nodes remembered the previous conversion. On a
       seeded sequence the transistors gave 16 to 25 wrong codes of 40 over the four
       corners, the model 9 to 16, because the nodes kept about 0.3 of each step at the
       decision against the memory's 0.12.
     - high
     - The clamp loop is gone. While p1 is high the nodes are tied to the replica level
       and shorted, so each conversion starts from zero, and in hold they settle
       through 85 kOhm. The step residue bench reads the residue at the decision, and
       the model carries what the nodes add as a second state (doc/failures.md).
     - ``decision_residue_excess`` row (the project's, every corner);
       ``model_sequence_codes`` row (the project's, every corner)
   * - 31
     - Review of fe61bb6: the clamp loop had 36.5 degrees of phase margin at ss_cold,
       and its rest level against its drivers' trip did not track supply and process.
     - medium
     - No loop is left to open. The clamp bench and its row were removed with the
       clamp, so no sample can conduct through a clamp at rest.
     - none needed; the comparator has no clamp (doc/failures.md)
   * - 32
     - Review of fe61bb6: headroom missed at five crossings of the ranges, and the
       device that ran out of margin was not read.
     - medium
     - Every device's margin was read at each crossing. The copy cascodes at the hot
       crossings and a bank cascode at sf_hot ran out, and the two cascode bias diodes
       were widened (doc/failures.md). ``make crossings`` records every crossing.
     - ``headroom_crossings`` row of signoff/crossings.toml (the project's, nine
       crossings, in CI); ``headroom_30`` row at ss_cold; runs/crossings/result.txt
   * - 33
     - Review of fe61bb6: power of 0.631 mW at tt, two thirds of it in the comparators.
     - low
     - The comparator without the clamp loop draws less, even with its tail doubled for
       speed on the drawn cell.
     - ``power`` row
   * - 34
     - Review of the reset comparator: sp, sn and eq have little overdrive at slow and
       1.08 V, with c near 0.56 V, so the reset in track could be slow and leave part of
       the last difference.
     - high
     - Shorter switches were tried and held the nodes worse at ss_hot. At 1u/0.5u and
       2u/0.5u the residue at the decision stays at the copy's own after full-scale
       steps, which the bench checks at every corner.
     - ``decision_residue_excess`` row at every corner; ``steps_codes`` and
       ``decisions`` rows
   * - 35
     - Review: the comparator's offset is not budgeted, the latch uses short devices, and
       its offset is referred to the input through the nodes' gain at release.
     - high
     - Shown right. The 30-sample rows miss at tt (0.645 to 0.779 uA, CI of b66f55d) and
       are pending. The comparators alone give up to 0.70 uA (8 samples at tt), and the
       attempts are in doc/failures.md.
     - ``mismatch_*`` rows (30 samples, tt and ss_cold); runs/mismatch_budget
   * - 36
     - Review: little time from the decision to phi2's fall at ss before extraction, and
       the rst edges were not defined.
     - high
     - It was too little on the drawn cell at ss_hot. The tail was doubled and p1, p1b
       are driven by buf_8 and inv_4, which leaves 0.21 ns at ss_hot, extracted. rst rises
       one gate after p1b falls and falls after three delay cells (clock_driver).
     - ``cell_decisions`` row (extracted, every corner); ``decisions`` row
   * - 37
     - Review: the level c leaves a narrow window between the reset switches'
       overdrive and the input pair's tail.
     - medium
     - The replica inverter is kept. The input pair's and the copies' margins are read
       by the headroom bench at ss_cold and at every crossing.
     - ``headroom_30`` row; ``headroom_crossings`` row
   * - 38
     - Review: both latch outputs could rise together during a slow decision, open the
       tail switch early and start the equalizer mid-decision.
     - high
     - No change. No decision at 2 uA from a threshold has been wrong at any corner,
       and the threshold search decides at far smaller overdrives.
     - ``decisions``, ``cell_decisions`` and ``threshold_*`` rows (the threshold
       search decides at overdrives far below 2 uA)
   * - 39
     - Review: after a decision the nodes may sit away from c for the rest of the hold,
       out of the window the headroom bench reads.
     - medium
     - The post-decision equalizer shorts the nodes. The copies' current over the whole
       hold is what matters, and the hold bench reads it from the latch's release to
       phi2's fall.
     - ``hold_error`` row (every corner); ``headroom`` rows
   * - 40
     - Review: kickback at the latch's release and at the tail switch's opening.
     - medium
     - The tail runs in reset too, so the pair takes no charge at release. The opening
       of the tail switch happens after the decision.
     - ``threshold_*``, ``mismatch_*`` and ``hold_error`` rows
   * - 41
     - Review: 120 MS/s cannot hold with the release fixed by delay cells.
     - medium
     - The 120 MS/s row is a stretch row. The bench scores registered codes from the
       first conversion after each step.
     - ``decisions_120`` row (stretch)
   * - 42
     - Review: the model must carry the residue of the previous sample and a decision
       delay that grows near a threshold, and no row holds the release time.
     - medium
     - The model carries the copy's settle fraction, the nodes' state and a delay table
       against overdrive. A later release is seen by the decisions rows and the model's
       sequence row.
     - ``model_sequence_codes`` and ``model_threshold_*`` rows
   * - 43
     - Review: the post-decision equalizer devices share the names da and db with the
       latch nodes.
     - low
     - No change. Device and net names live apart in the netlist, and LVS matches the
       drawn cell.
     - ``lvs`` check of signoff/comparison_cell.toml
   * - 44
     - The documents named no steps stimulus, headroom read times or source return, and
       reversed iref's current.
     - low
     - Named in the README and datasheet, with large steps and decision headroom at
       fs_hot as failing cases.
     - ``steps`` and ``headroom`` benches
