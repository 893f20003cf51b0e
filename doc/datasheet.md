# Citmora datasheet

Citmora is a five-level switched-current flash quantizer for a delta-sigma modulator on
IHP SG13G2. It samples a differential input current of ±16 uA at 80 MS/s and returns a
registered 3-bit code from 0 to 4, with thresholds at -12, -4, +4 and +12 uA. It needs no
trim.

The input is held on a fully differential NMOS current memory cell. Half-size dummy
switches on both memory gates cancel the switches' charge, and a CMFB loop holds the
pair's common mode. Four copies of the held current meet a cascoded PMOS bank that
subtracts the threshold currents. Each difference goes to a regenerative comparator,
whose thermometer output is corrected for single bubbles, encoded and registered. The
memory cell, its CMFB amplifier, one copy and the -12 uA comparator form the comparison
cell, which is drawn (doc/comparison_cell.png, 4627.5 um2) and simulated extracted.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iinp, iinn | input | Differential input current, iin = iinp - iinn, ±16 uA full scale, common mode held by the memory cell's CMFB |
| iref | input | 10 uA drawn out of iref by a current sink on the bench |
| phi1 | input | Track while high, hold from its fall |
| phi2 | input | Latches released while high, rises 0.35 ns after phi1 falls |
| rst_n | input | Asynchronous reset of the encoder registers, active low |
| code2..code0 | output | Registered code, 000 to 100 |
| t3..t0 | output | Comparator outputs (thermometer code), valid while phi2 is high |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Conversion rate | 80 MS/s (phi1 low 3.4 ns, phi2 high 2.9 ns, 100 ps edges) |
| Input source | 50 kOhm in parallel with 200 fF on each leg, returned to vdd/2 |
| Reference | 10 uA drawn out of iref by a current sink on the bench |

The code of the input held at phi1's fall is registered at the next fall of phi2 into
the encoder's input register, and leaves the output register one clock period later.
It is valid 15.75 ns (1.26 clock periods) after the sampling edge, so a modulator sees
two clock edges of latency.

## Results

Figures come from the clean-clone CI run of commit b66f55d (2026-12-25) unless a row
names another run. "Quantizer, cell extracted" is the whole quantizer with the comparison
cell's extraction and every other block from its schematic. "Extracted" is the drawn
cell alone. "Schematic" is a bench on schematic cells only. "Model" is the real-number
model with parameters from its block benches at the same corner. The threshold sigmas
are computed from that run's logs, because one ss_cold sample stopped and the run gives
those rows no value.

| Row | Limit | Typical (tt) | Worst | Corner of worst | Source |
|---|---|---|---|---|---|
| Ramp, codes out of order | 0 | 0 | 0 | tt | quantizer, cell extracted |
| Wrong codes at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 | 0 | every corner | quantizer, cell extracted |
| Wrong comparator decisions at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 | 0 | every corner | quantizer, cell extracted |
| Wrong decisions of the drawn comparator moved to -4, +4, +12 uA | 0 | 0 | 0 | every corner | extracted |
| Wrong codes at 120 MS/s (stretch), phi1 low 3.4 ns with phi2 timed as at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 | 0 | every corner | quantizer, cell extracted |
| Thresholds | ±1 uA of nominal | -12.20, -4.02, 4.02, 12.07 uA | the same | tt | quantizer, cell extracted |
| Threshold sigma, 30 samples (missed, pending) | 0.6666 uA | 0.645 to 0.779 uA | 0.779 uA (+4 uA) | tt | quantizer, cell extracted |
| Threshold sigma at ss_cold, 29 samples (pending) | 0.6666 uA | | 0.682 uA (+4 uA) | ss_cold | quantizer, cell extracted |
| Held-current error, a schematic copy | 0.3 uA | 0.105 uA | 0.114 uA | ss_hot | quantizer, cell extracted |
| Held-current error, the drawn copy | 0.3 uA | 0.030 uA | 0.050 uA | ff_cold | extracted |
| Held-current error (stretch) | 0.15 uA | 0.105 uA | 0.114 uA | ss_hot | quantizer, cell extracted |
| CMFB phase margin, track and hold | 55 deg | 71.9 deg | 70.6 deg | ss_cold, hold | schematic |
| CMFB phase margin with the drawn cell's wiring | 55 deg | | 69.0 deg | ss_cold, hold | schematic with extracted capacitances (runs/cmfb_extracted, 2026-12-24, on the earlier comparator) |
| CMFB start-up after the supply ramp | 500 ns | 310.8 ns | 348.3 ns | ff_cold | quantizer, cell extracted |
| Headroom at full-scale input, read at the end of track and at the end of hold | 0 mV | | 24.8 mV | ss_cold | quantizer, cell extracted |
| Headroom at the nine crossings (ours), read at the end of track and at the end of hold | 0 mV | | 5.1 mV | fs_hot | quantizer, cell extracted |
| Power, encoder included | 1.0 mW | 0.558 mW | 0.558 mW | tt | quantizer, cell extracted |
| Model against transistor thresholds | 0.5 uA | 0.114 uA | 0.139 uA | ff_cold | model |
| Model thresholds | ±1 uA of nominal | -12.09, -4.00, 4.02, 12.05 uA | -12.28 uA (-12 uA) | ff_cold | model |
| Codes differing from the transistors, 40 new levels (ours, pending) | 2 | 1 | 4 | ss_hot | model and quantizer, cell extracted |
| Step residue after a 32 uA step, in the copy (stretch) | 1.5 uA | 3.72 uA | 4.88 uA | ss_hot | quantizer, cell extracted |
| Residue at the decision beyond the copy's, 32 uA step (ours) | 0.5 uA | -0.067 uA | -0.010 uA | ss_hot | quantizer, cell extracted |
| Substrate tie distance (LU.b) | 20 um | | 13.78 um | layout | extracted |
| Space beside wide lines, margin over the rule | 0 um | | 1.0 um | layout | extracted |
| DRC, LVS, extraction | clean | clean | clean | layout | extracted |

The first conversion after a larger step keeps the step residue (Step residue, below) and
is decided wrong where that exceeds the 2 uA margin, for example after a step from +16 to
-14 uA at every corner (a hand run of a copy of the steps bench with steps from ±16 uA to
2 uA beyond a threshold, quantizer with the cell extracted, on fb7750e, 2026-12-25).

The drawn copy holds its current better than a schematic copy read in the same
quantizer (0.050 against 0.114 uA). The reset comparator's offset, referred to the
input through the summing nodes' integration before the latch's release, is what keeps
the threshold sigma over its limit (doc/failures.md).

### Step residue

The step_residue bench steps the input by 8, 16 and 32 uA, up and down, and reads the
first conversion after each step against the last one at the same level, referred to the
input and positive where the first conversion reads above the settled level. The 8 and
16 uA steps land 2 uA beyond the threshold they are read at (+12 uA after a step up, -12
uA after a step down), the full-scale steps 4 uA beyond it, so each residue pushes toward
the wrong decision. Each step is read twice. At the decision, the bench reads the
comparator's summing-node difference v(xp) - v(xn) at its latch release, found in every
conversion as the fall of the comparators' reset line through vdd/2, and converts it
through the gain of the same nodes, read the same way, at settled levels 2 uA each side of
that threshold. In the copy, it reads a copy's differential current 0.1 ns before phi1
falls, through the copies' gain from -16 to +16 uA (for the drawn -12 uA comparator, whose
copy is inside the extraction, another copy on the same held gates). The stretch row
step_residue_32 holds the copy's residue after the 32 uA steps; the row
decision_residue_excess holds, after the same steps, how far the residue at the decision
exceeds the copy's in the same conversion, which is what the summing nodes add. The plot
shows the copy's residues.

The encoder is checked around the model and through the kit's flow (the clean-clone CI
run of b66f55d, 2026-12-25):

| Row | Limit | Figure | Source |
|---|---|---|---|
| Encoder bench around the model (ramp, random levels, every single bubble, reset) | 0 failures | 0 of 927 checks | Icarus |
| Outputs unknown at a clock edge after reset | 0 bits | 0 | Icarus |
| Detailed-route violations | 0 | 0 | OpenROAD flow |
| Worst setup or hold slack, slow and fast Liberty corners, 5% derate | 0 ns | 0.143 and 0.140 ns | OpenROAD flow |

## Curves

The plots are made by scripts/plots.py (`make plots`) from the tables in runs/datasheet/,
which scripts/datasheet_tables.tcl took from the run folders of the 4f5fa4a CI run. The
CMFB curves come from signoff's deck of that run, rerun by hand with the loop gain
written out.

| Plot | Shows |
|---|---|
| doc/plots/ramp.png | Code against input on the ramp at tt, up and back down |
| doc/plots/thresholds.png | The four thresholds of the 30 mismatch samples at tt and ss_cold |
| doc/plots/hold_error.png | Held-current error against input at the four corners |
| doc/plots/cmfb_loop.png | CMFB loop gain and phase at ss_cold, track and hold |
| doc/plots/step_residue.png | Residue of the first conversion in the copy against step size, up and down |
| doc/comparison_cell.png | The drawn comparison cell |

## Model

model/citmora_quantizer.sv is a real-number SystemVerilog model for the modulator's
simulations. Its input iin is a real in uA, and t and code are plain logic, so the
project's encoder and a modulator's own logic connect to it directly. It reads a
parameter file (PARAMS) that the model bench writes at each corner:
- the four thresholds, from a DC sweep of the quantizer in track with the latches reset;
- the held-current error against input, from one conversion at each of five levels;
- the decision delay against overdrive, from one comparator at three overdrives;
- the fraction of a full-scale step left in the copy at the end of one track phase (settle);
- the fraction that the summing nodes add to it at the latch release (node).

At phi1's fall the model holds iin plus the held-current error plus the previous value's
unsettled fraction. The comparators see that held value through the summing nodes, which
are reset to the comparator's common-mode level while p1 is high and charge through their
resistive load until the latch is released, three kit delay cells after phi1 falls. What the reset
leaves of the previous conversion is modelled as a second one-pole state that settles in
cascade with the copy, seen = held + node·(previous seen − held). Each comparator decides
on seen at phi2's rise after its delay, and a decision later than phi2's fall is lost.
OFFSET_M12 to OFFSET_P12 shift the thresholds, and SIGMA_UA with SEED draws random offsets
for Monte Carlo, where 0.55 to 0.78 uA matches the transistors' sigma (CI of b66f55d). The model's transfer
curve at every corner (`make linearity`, runs/linearity/result.txt, 2026-12-24, with
parameters from the model bench's earlier nine hold levels and five overdrives, before the
summing nodes were modelled) gives code widths of 7.84 to 8.20 uA and transitions within
0.30 uA of nominal.

We take node from the same full-scale steps as settle, -16 to +16 uA and back. The model
bench reads the summing-node difference of the +12 uA comparator (step up) and of the -12
uA comparator (step down) at the latch release in the first conversion after the step,
and refers it to the input through the gain of the same nodes between settled
conversions at the landing level and 8 uA inside it. The fraction left there is the two
fractions in cascade, 1 − (1 − settle)(1 − node). At tt on the schematic a step leaves
0.121 in the copy and 0.118 at the release, so node is -0.004 (the run of the table below).
The reset clears the nodes, and the memory cell sets the residue.

The model bench also runs a sequence of 40 conversions with a new level every conversion,
each level 2 uA from a threshold (tests/cases/random_levels.txt, written by
scripts/random_levels.tcl with a fixed seed). It runs once on the whole quantizer and once
on the model with the parameters just taken, and the row model_sequence_codes holds the
number of registered codes that differ to at most 2. The sequence is never used to fit
the model. Since the clean-clone CI run of b66f55d the sequence is its own bench,
model_sequence, which takes the parameters the same way. The table comes from that run.

| Corner | settle | node | Codes that differ | Wrong codes of the transistors |
|---|---|---|---|---|
| tt | 0.121 | -0.004 | 1 of 40 (conversion 15) | 8 (conversions 1, 9, 11, 26, 27, 33, 34, 35) |
| ss_hot | 0.158 | -0.003 | 4 of 40 (6, 13, 20, 25) | 9 (also 15) |
| ss_cold | 0.108 | -0.003 | 0 of 40 | 6 (1, 26, 27, 33, 34, 35) |
| ff_cold | 0.099 | -0.003 | 0 of 40 | 8 (as at tt) |

The wrong codes of both follow the large steps, whose unsettled part exceeds the 2 uA
margin. At ss_hot the model is wrong at four conversions where the transistors are right,
each after a step of 12 to 24 uA that leaves the input a few tenths of a uA from a
threshold. That row is pending.

## Noise and power

ngspice has no periodic noise analysis, so the noise is an estimate from .noise in
track at 0 uA (runs/noise/result.txt, on the deck of the 4f5fa4a run). The -4 uA
comparator's summing nodes carry 0.86 mV rms from 1 kHz to 10 GHz, which is 0.088 uA rms
referred to the input through the low-frequency gain. That was small beside the 0.45 to
0.57 uA threshold sigma of that comparator. The latches' own noise at the decision is not included.

The power at tt is 0.558 mW in the CI run of b66f55d. On the earlier comparator it was
0.631 mW, which split by block as follows (runs/power_split/result.txt, the power deck
of the 4f5fa4a run with a 0 V source in each block's supply); the split has not been
run again:

| Block | Power |
|---|---|
| Three schematic comparators | 0.306 mW |
| Comparison cell (memory, CMFB, copy, comparator) | 0.125 mW |
| Threshold bank | 0.098 mW |
| Bias | 0.050 mW |
| Clock driver | 0.026 mW |
| Encoder | 0.025 mW |

## Not checked

- The threshold sigma misses its limit at tt and at +4 uA at ss_cold, and one ss_cold
  sample stops with a time step too small. Both are pending (doc/failures.md).
- Headroom at ss_cold is 24.8 mV against our own 30 mV, pending. Every crossing of the
  specification's ranges keeps at least 5.1 mV in CI, read at the end of track and at the
  end of hold. Failing: during the comparators' decision the copy cascodes leave
  saturation at fs_hot, down to -28.8 mV (a hand run of the headroom bench with reads
  added 1.0 to 2.5 ns after each sampling edge, quantizer with the cell extracted, on
  fb7750e, 2026-12-25); the same reads give a least margin of 22.9 mV at ss_cold.
- The power split below and the noise estimate were recorded on the earlier comparator.
- The CMFB loop has not been opened in the extracted netlist itself.
- Noise is not simulated in transient, because ngspice's devices are silent there.
- The two ping-pong memory cells that could double the rate are not designed.
