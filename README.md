# Citmora

Citmora is a five-level switched-current flash quantizer for the delta-sigma modulator of
a wearable ultrasound receiver, on IHP SG13G2 (sg13_lv devices, rppd and cmim). It takes a
differential current of ±16 uA and returns a registered 3-bit code (000 to 100) at 80 MS/s
from 1.08 to 1.32 V and 0 to 70 C, untrimmed. Its one technique is a fully differential
NMOS current memory cell with half-size dummy switches on both gates and both drains, held
at its common mode by a CMFB loop. Everything else is plain.

Each comparator compares the difference of its two summing-node currents. A 42.5 kOhm
rppd from each summing node to a replica-inverter node carries the pair's common-mode
current, and a clamp between the two nodes limits their difference at large inputs
without ever carrying common mode or reversing the sign. The memory cell, its CMFB
amplifier, one copy and the -12 uA comparator form the comparison cell, which is drawn
in Magic and simulated extracted in every locked row.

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

All figures are from the schematic (no layout is extracted yet), from the clean-clone CI
run of commit 4a21247 on 2026-12-24 (`signoff run signoff/citmora.toml`, spec/table.md of
that run). Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and
ff_cold (1.32 V, 0 C). The worst value over the corners a row is judged at is given.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Ramp, codes out of order or missing | 0 | 0 codes | tt | met, schematic |
| Steps, wrong registered codes at 80 MS/s | 0 | 0 codes | all four corners | met, schematic |
| Steps, wrong comparator decisions at 80 MS/s | 0 | 0 | all four corners | met, schematic |
| Steps at 120 MS/s (stretch) | 0 | 8 codes | ss_cold | missed, schematic |
| Threshold at -12, -4, +4, +12 uA | ±1 uA | -11.925, -3.975, 3.975, 11.925 uA | tt | met, schematic |
| Threshold sigma, -4 uA | 0.6666 uA | 0.517 uA | ss_cold, 30 samples | met, schematic |
| Threshold sigma, +12 uA | 0.6666 uA | 0.624 uA | ss_cold, 30 samples | met, schematic |
| Threshold sigma, +4 uA | 0.6666 uA | 0.723 uA | ss_cold, 30 samples | missed, schematic (pending) |
| Threshold sigma, -12 uA | 0.6666 uA | 0.794 uA | ss_cold, 30 samples | missed, schematic (pending) |
| Held-current error | 0.3 uA | 0.174 uA | ss_cold | met, schematic |
| Held-current error (stretch) | 0.15 uA | 0.174 uA | ss_cold | missed, schematic |
| CMFB phase margin, track and hold | 55 deg | 56.9 deg | ss_cold, hold | met, schematic |
| CMFB start-up after the supply ramp | 500 ns | 335.8 ns | ff_cold | met, schematic |
| Headroom at full-scale input | 0 mV | 9.5 mV | ss_cold | met, schematic |
| Power, encoder included | 1.0 mW | 0.327 mW | tt | met, schematic |
| Model, encoder bench, reset test, flow | | not measured | | not built yet (pending) |

The run took 22 min 42 s on 8 cores, of which the specification rows took 1,319 s.

Since that run the comparator was redesigned and the comparison cell drawn; the table
above is not yet renewed. Figures from this work, each from the bench and corner named in
doc/failures.md: on the extracted cell with the clamp loads of 47.5 um, threshold sigma at
ss_cold over 8 samples 0.35 to 0.56 uA, headroom 16.2 mV at ss_cold and -22.3 mV at
ff_cold, one wrong code at ss_cold in the steps bench, one wrong decision at ss_hot in
cell_steps; DRC and LVS of the drawn cell pass (4945 um2). The full run of 2026-12-24 on the
57.5 um loads met every transistor row at tt, and at ss_cold missed the mismatch rows
(1.56 to 2.07 uA) and steps (one code); step residue at 32 uA was 5.03 uA at ss_hot
(stretch, 1.5 uA). The open rows are in signoff/pending.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides
ngspice, xschem, Yosys and the kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then the open items are listed in signoff/pending,
and the configuration prints SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, maps the encoder onto the kit's standard cells, and runs the main job, the ramp at the typical corner, printing its code sequence |
| `make test` | The project's own tests (tests/run_tests.tcl), then `signoff run` on every configuration in signoff/, then prints the ramp's code sequence from the log of that run |

`make lock` copies the locked limits into signoff/ (they are never edited), and `make runs`
renews the records under runs/, which are kept outside CI. `make crossings` runs the short
benches once at the crossings of the specification's ranges (runs/crossings/crossings.toml)
and records signoff's verdict on each of their rows in runs/crossings/result.txt. Both
`make` and `make test` print the code sequence through `make ramp-codes`, which reads the
ramp's log from RAMP_LOG and fails when the log holds no code line.

## Sources

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| spice/ | comparison_cell and quantizer, hand-written SPICE |
| layout/ | comparison_cell.tcl, the Magic script of the drawn cell, and rules.py, the project's own measure of two kit rules |
| rtl/ | The encoder in SystemVerilog; scripts/synth_encoder.tcl maps it with Yosys |
| benches/ | One ngspice deck a bench; benches/measure/ holds the measurements they include |
| signoff/ | citmora.toml, comparison_cell.toml (the drawn cell, kind analog), the locked limits, and the pending list |
| tests/ | Tests of the measurements on synthetic signals, the rules script on small drawn layouts, the headroom bench's device search, the encoder's transistor-level smoke deck, and the planted faults (tests/faults) |
| runs/ | Recorded runs: the gate switch's Vt against L at ss_cold, the input time constant at ss_hot, the short benches at the crossings, and the mismatch budget by cell group |
| doc/ | The design review table and the design failure notes |

The six analog schematics were first typed out by a short script from a SPICE listing of
the first cut. That script is not kept, and the schematics have been edited as schematics
since. The comparator's schematic was written again by hand for its second design. The
encoder's SPICE netlist and the layout's GDS are made by the build and never committed.

Tcl is the project's script language. The rules script (layout/rules.py) and the layout's
EXTBlock pass and picture are Python, because Tcl cannot read a GDS without Magic, and
KLayout's Python ($PYTHON_EXE, which .ci/run checks) reads it and has exact polygon and
edge-pair operations.

## Not built yet

The real-number model, the encoder's self-checking bench, its reset test in Icarus, its
run through the kit's OpenROAD flow, and the two planted faults that come with them (one
that moves a figure of the model, one in the encoder) are not built yet. Each stands in
signoff/pending.
