Design review
=============

The plan was reviewed before design work, by reviewers who worked concrete cases
through it by hand. A second review of the plan added cases 10 to 13. Cases 14 to 16
came out of simulation of the first cut, changed the architecture, and were put
through the same review. Each row names the run or row of the sign-off configuration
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
     - One conversion a trial from the DC point at the trial's input, to 0.05 uA. Each
       trial starts 0.5 ns before phi1 falls, because the DC point already is the end of
       the track phase.
     - CI run time, given in the notes of the change that lands it
   * - 10
     - Each trial of the threshold search used alterparam and reset, which redraw the
       kit's mismatch parameters, so one sample tested many circuits and the sigma rows
       read low.
     - high
     - Trials change the input with alter and never reset. The search repeats its first
       trial at the end and refuses to print thresholds if the DC voltage of the memory
       gate moved by more than 1 uV.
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
     - The steps bench runs the eight levels up and then back down, four conversions each,
       and counts every conversion in both directions.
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
