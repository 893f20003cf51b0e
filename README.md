# Citmora

Citmora is a five-level switched-current flash quantizer for the delta-sigma modulator of
a wearable ultrasound receiver, on IHP SG13G2 (sg13_lv devices, rppd and cmim). It takes a
differential current of ±16 uA and returns a registered 3-bit code (000 to 100) at 80 MS/s
from 1.08 to 1.32 V and 0 to 70 C, untrimmed. Its one technique is a fully differential
NMOS current memory cell with half-size dummy switches on both gates and both drains, held
at its common mode by a CMFB loop. Everything else is plain.

Each comparator compares the difference of its two summing-node currents. While p1 is
high both summing nodes are tied to a replica-inverter level and shorted together, so
every conversion starts from zero. In hold the copy and bank currents charge them
through an 85 kOhm rppd each, and the latch is released after three kit delay cells.
Once it has decided, the nodes are shorted again and its tail is switched off, so the
copies keep their current and headroom to the end of the hold. The memory cell, its
CMFB amplifier, one copy and the -12 uA comparator form the comparison cell, which is
drawn in Magic and simulated extracted in every locked row.

```
 iinp, iinn ──► mem_core ──gp,gn──┬──► mem_copy ──xp0,xn0──► comparator ──t0─┐
 (Mp, Mn, gate switches,          ├──► mem_copy ──xp1,xn1──► comparator ──t1─┤
  dummies, J, CM sense)           ├──► mem_copy ──xp2,xn2──► comparator ──t2─┼─► encoder ──► code[2:0]
        ▲  vcms                   ├──► mem_copy ──xp3,xn3──► comparator ──t3─┘
        │   ▼                     └──► mem_copy ──cm──► thr_bank ──► xp0..3, xn0..3
      cmfb_ota ◄── vcmref
 iref ──► bias ──► vbp vbn vbnc vbpc vcmref          phi1, phi2 ──► clock_driver ──► p1 p1b rst clkd
```

## Results

The datasheet for a modulator designer, with the model, the noise estimate and the
power by block, is doc/datasheet.md.

The figures below are from one run: `.ci/run` on a clean clone of commit b66f55d with an
empty HOME, 2026-12-25, which ended SIGNOFF OPEN for signoff/citmora.toml (only rows of
signoff/pending failed) and SIGNOFF PASS for signoff/comparison_cell.toml and
signoff/crossings.toml; the figures are that run's spec/values.csv of each configuration,
and the threshold sigmas, which the run reports as no value because of one stopped
sample, are computed from its run logs. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V,
70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C); the worst value over the corners
a row is judged at is given.

Source: "extracted" is the comparison cell's Magic extraction alone. "Quantizer, cell
extracted" is the whole quantizer with the comparison cell (memory cell, CMFB amplifier,
one copy and the -12 uA comparator) extracted and every other cell from its schematic;
each run's cells.spice opens with the extracted cell, and signoff's own table labels these
rows "on the schematic". "Schematic" is a bench that opens schematic cells only.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Ramp, codes out of order or missing | 0 | 0 codes | tt | quantizer, cell extracted | met |
| Steps, wrong registered codes at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 codes | all four corners | quantizer, cell extracted | met |
| Steps, wrong comparator decisions at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 | all four corners | quantizer, cell extracted | met |
| Steps at 120 MS/s (stretch), phi1 low 3.4 ns with phi2 timed as at 80 MS/s, 4 uA steps across each threshold, levels 2 uA either side | 0 | 0 codes | all four corners | quantizer, cell extracted | met |
| Threshold at -12, -4, +4, +12 uA | ±1 uA | -12.20, -4.02, 4.02, 12.07 uA | tt | quantizer, cell extracted | met |
| Threshold sigma, -12 uA | 0.6666 uA | 0.729 uA | tt (0.649 at ss_cold, 29 samples) | quantizer, cell extracted | missed (pending) |
| Threshold sigma, -4 uA | 0.6666 uA | 0.722 uA | tt (0.633 at ss_cold) | quantizer, cell extracted | missed (pending) |
| Threshold sigma, +4 uA | 0.6666 uA | 0.779 uA | tt (0.682 at ss_cold) | quantizer, cell extracted | missed (pending) |
| Threshold sigma, +12 uA | 0.6666 uA | 0.645 uA | tt (0.545 at ss_cold) | quantizer, cell extracted | met at 30 samples, pending with the others |
| Held-current error | 0.3 uA | 0.114 uA | ss_hot | quantizer, cell extracted (a schematic copy is read) | met |
| Held-current error of the drawn copy | 0.3 uA | 0.050 uA | ff_cold | extracted (cell_hold) | met |
| Held-current error (stretch) | 0.15 uA | 0.114 uA | ss_hot | quantizer, cell extracted | met |
| CMFB phase margin, track and hold | 55 deg | 70.6 deg | ss_cold, hold | schematic (the bench opens mem_core and cmfb_ota) | met |
| CMFB start-up after the supply ramp | 500 ns | 348.3 ns | ff_cold | quantizer, cell extracted | met |
| Headroom at full-scale input, read at the end of track and at the end of hold | 0 mV | 24.8 mV | ss_cold | quantizer, cell extracted | met |
| Headroom at ss_cold (the project's), read at the end of track and at the end of hold | 30 mV | 24.8 mV | ss_cold | quantizer, cell extracted | missed (pending) |
| Headroom at the nine crossings (the project's), read at the end of track and at the end of hold | 0 mV | 5.1 mV | fs_hot | quantizer, cell extracted | met |
| Power, encoder included | 1.0 mW | 0.558 mW | tt | quantizer, cell extracted | met |
| Step residue after 32 uA, in the copy (stretch, the project's) | 1.5 uA | 4.88 uA | ss_hot | quantizer, cell extracted | missed |
| Residue at the decision beyond the copy's after 32 uA (the project's) | 0.5 uA | -0.010 uA | ss_hot | quantizer, cell extracted | met |
| Decisions of the drawn comparator at -4, +4, +12 uA | 0 | 0 | all four corners | extracted (cell_steps) | met |
| Farthest N+ from a substrate tie (LU.b) | 20 um | 13.78 um | drawn cell | layout | met |
| Wide-line spacing, least margin over the rule | 0 um | 1.0 um | drawn cell | layout | met |
| DRC, LVS, extraction of the comparison cell | clean | clean, 4627.5 um2 | drawn cell | layout | met |
| Model against transistor thresholds | 0.5 uA | 0.139 uA | ff_cold (0.114 at tt) | model | met |
| Model thresholds (the project's) | ±1 uA | -12.28 uA (the -12 uA one) | ff_cold | model | met |
| Codes differing between model and transistors, 40 new levels (the project's) | 2 | 4 codes | ss_hot (1 at tt, 0 at ss_cold and ff_cold) | model and quantizer, cell extracted | missed (pending) |
| Encoder bench around the model | 0 | 0 failures | one run | Icarus | met |
| Encoder outputs unknown after reset | 0 | 0 bits | one run | Icarus | met |
| Encoder route violations, OpenROAD flow | 0 | 0 | one run | flow | met |
| Encoder slack, slow and fast, 5% derate | 0 ns | 0.143 and 0.140 ns | one run | flow | met |

The planted faults (CMFB compensation, threshold source, encoder bubble, memory dummies
drawn full width) were all caught in that run.

The step residues are the first conversion's error after a step, referred to the input,
the worst of the up and down steps. The input's time constant at ss_hot (runs/input_tau,
run again on 2026-12-25 with the changed copies and bias) is 4.90 ns from the 63% point
of a 1 uA step and 4.04 ns from the -3 dB point.
The CMFB bench opens the schematic cells with estimated wiring. With the extracted cell's
wiring capacitance on vcmfb, vcms, gp, gn and the drains instead (runs/cmfb_extracted, a
hand run on a copy of the bench, 2026-12-24), the margin is 69.0 degrees at ss_cold in
hold; a loop opened in the extracted netlist itself has not been run.

At the crossings of the specification's ranges (`make crossings`,
runs/crossings/result.txt, 2026-12-25, on the circuit of 29c2fbc, the drawn cell
extracted) every row of the short benches and of the drawn cell's benches is met at all
nine crossings: steps at 80 and 120 MS/s, CMFB margin (62.9 degrees or more), start-up
(423.3 ns at most), headroom read at the end of track and at the end of hold (5.1 mV at
fs_hot at least), the held-current error (0.118 uA at most, 0.047 uA for the drawn copy)
and the drawn comparator's decisions. Our 30 mV headroom row, set for ss_cold, reads
below 30 mV at fs_cold, fs_hot, sf_cold and ss_hot_bcs as well. The run shared the
machine with a CI run and had no time-outs. One case fails: during the comparators'
decision the copy cascodes leave saturation at fs_hot, down to -28.8 mV in a schematic
copy 2.0 ns after phi1 falls and -15.4 mV in the drawn copy 2.5 ns after (a hand run of
the headroom bench at fs_hot with reads added 1.0, 1.5, 2.0 and 2.5 ns after each
sampling edge, quantizer with the cell extracted, on fb7750e, 2026-12-25). The same reads
at ss_cold give a least margin of 22.9 mV.

The mismatch budget by cell group (8 samples a group, mismatch switched off in every
other group, schematic cells) was run for the comparators alone with the threshold
search that starts each answer on a real track phase. On the comparator of a73e4f7 it
gives 0.44 to 0.48, 0.32 to 0.36, 0.18 to 0.20 and 0.20 to 0.24 uA at the -12, -4, +4 and
+12 uA thresholds (tt and ss_cold). On the reset comparator, with the latch released
after three delay cells, it gives 0.44, 0.70, 0.44 and 0.32 uA at tt; ss_cold was not
run. The comparators' share rose, against the issue's aim, and is why the threshold sigma
is pending (doc/failures.md). runs/mismatch_budget/result.txt still holds the whole budget
of 2026-12-24 on the earlier comparator.

### CPU time of CI

The whole `.ci/run` (build, the project's own tests and the three sign-off
configurations, measured as user plus system time of all its children by
`/usr/bin/time -v`) took 14,415 CPU-seconds in the run above, 40 min 32 s on 8 cores,
while a few hand simulations shared the machine. That is over our budget of 10,500
CPU-seconds. The clean-clone run of ea8572d, before this comparator, took 8,776.

The run folders' wall times, summed by bench (`make cpu`), show where the time goes. They
overstate CPU time, since the configurations run side by side with up to sixteen
simulations on eight cores.

| Bench | Runs | ea8572d, s | b66f55d, s |
|---|---|---|---|
| thresholds | 61 | 3,310 | 5,899 |
| steps | 8 | 2,606 | 2,246 |
| model_sequence | 4 | | 1,482 |
| ramp | 1 | 1,005 | 1,124 |
| cell_steps | 12 | 1,273 | 1,049 |
| startup | 4 | 648 | 1,006 |
| headroom at the crossings | 9 | | 989 |
| step_residue | 4 | 692 | 948 |
| model | 4 | 409 | 745 |
| fault threshold_source_short | 8 | 392 | 608 |
| hold | 4 | 401 | 425 |
| cell_hold | 4 | 304 | 355 |
| power, flow, headroom, clamp, cmfb, encoder, reset, rules, layout, other faults | | 280 | 283 |
| all | | 11,320 | 17,206 |

Most of the rise is the threshold search, whose every answer now comes from a second
conversion that starts on a real track phase (runs/threshold_track/result.txt), the
model's sequence of 40 conversions at each corner, and headroom at the nine crossings.
The model's sequence has a bench of its own, so the planted threshold fault, which runs
the model bench, does not run it.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides
ngspice, xschem, Yosys and the kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then the open items are listed in signoff/pending,
and the configuration prints SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, maps the encoder onto the kit's standard cells, draws the comparison cell, and runs the main job, the ramp at the typical corner, printing its code sequence; 18 min 54 s (1,136 CPU-seconds) on a clean clone of 859889d with a new, empty HOME (2026-12-25), most of it the ramp, which says so as it starts and prints nothing more until it ends |
| `make test` | The project's own tests (tests/run_tests.tcl), then `signoff run` on every configuration in signoff/, then prints the ramp's code sequence from the log of that run; 41 min on 8 cores in the run above |

`make cpu` sums the wall times of the last sign-off's run folders by bench.
`make lock` copies the locked limits into signoff/ (they are never edited), and `make runs`
renews the records under runs/, which are kept outside CI. `make crossings` runs the short
benches and the drawn cell's benches once at the crossings of the specification's ranges
(runs/crossings/corners.toml) and records signoff's verdict on each of their rows in
runs/crossings/result.txt. signoff/crossings.toml runs the headroom bench at the same
crossings in every CI run. Both `make` and `make test` print the code sequence through `make ramp-codes`, which reads the
ramp's log from RAMP_LOG and fails when the log holds no code line.

## Sources

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| spice/ | comparison_cell and quantizer, hand-written SPICE |
| layout/ | comparison_cell.tcl, the Magic script of the drawn cell, and rules.py, the project's own measure of two kit rules |
| rtl/ | The encoder in SystemVerilog; scripts/synth_encoder.tcl maps it with Yosys |
| model/ | The real-number SystemVerilog model of the quantizer, with the encoder inside |
| flow/ | The encoder's run through the kit's stock OpenROAD flow, its constraints and its measure |
| benches/ | One ngspice deck a bench, the model bench (model.tcl) and the encoder's benches in Icarus; benches/measure/ holds the measurements the decks include |
| signoff/ | citmora.toml, comparison_cell.toml (the drawn cell, kind analog), crossings.toml (headroom at the crossings), the locked limits, and the pending list |
| tests/ | Tests of the measurements on synthetic signals, the rules script on small drawn layouts, the headroom bench's device search, the encoder's transistor-level smoke deck, and the planted faults (tests/faults) |
| runs/ | Recorded runs: the gate switch's Vt against L at ss_cold, the input time constant at ss_hot, the short benches at the crossings, the mismatch budget by cell group, the CMFB margin with the drawn cell's wiring, the threshold search's speed, the model's transfer curve, the noise estimate and the power by block |
| doc/ | The datasheet, the design review table and the design failure notes |

The six analog schematics were first typed out by a short script from a SPICE listing of
the first cut. That script is not kept, and the schematics have been edited as schematics
since. The comparator's schematic was written again by hand for its second design, and
for its third the nine added devices were placed by a short script that is not kept. The
encoder's SPICE netlist and the layout's GDS are made by the build and never committed.

Tcl is the project's script language. The rules script (layout/rules.py) and the layout's
EXTBlock pass and picture are Python, because Tcl cannot read a GDS without Magic, and
KLayout's Python ($PYTHON_EXE, which .ci/run checks) reads it and has exact polygon and
edge-pair operations.

## Open items

Every part of the specification is built. signoff/pending holds three items, each
with its figure and reason:
- The threshold sigma (locked rows mismatch_*), missed at tt by the comparator that
  replaced the clamp loop. Its input pair and latch offset is referred to the input
  through the summing nodes' integration before the latch is released, and the five
  sizings and timings tried are in doc/failures.md.
- Our own 30 mV of headroom at ss_cold, which the drawn copy misses.
- Our own row holding the model to the transistors on a sequence of new levels, missed
  at ss_hot by one or two codes.

The whole `.ci/run` is over our budget of 10,500 CPU-seconds (section above), mostly
from the threshold search's second conversions and the model sequence.
