# Citmora

Citmora is a five-level switched-current flash quantizer for the delta-sigma modulator of
a wearable ultrasound receiver, on IHP SG13G2 (sg13_lv devices, rppd and cmim). It takes a
differential current of ±16 uA and returns a registered 3-bit code (000 to 100) at 80 MS/s
from 1.08 to 1.32 V and 0 to 70 C, untrimmed. Its one technique is a fully differential
NMOS current memory cell with half-size dummy switches on both gates and both drains, held
at its common mode by a CMFB loop. Everything else is plain.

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

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on this machine, besides
ngspice, xschem, Yosys and the kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. Until then the open items are listed in signoff/pending,
and the configuration prints SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, maps the encoder onto the kit's standard cells, and runs the main job, the ramp at the typical corner, printing its code sequence |
| `make test` | The project's own tests (tests/run_tests.tcl), then `signoff run` on every configuration in signoff/ |

`make lock` copies the locked limits into signoff/ (they are never edited), and `make runs`
renews the records under runs/, which are kept outside CI.

## Sources

| Folder | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| spice/ | comparison_cell and quantizer, hand-written SPICE |
| rtl/ | The encoder in SystemVerilog; scripts/synth_encoder.tcl maps it with Yosys |
| benches/ | One ngspice deck a bench; benches/measure/ holds the measurements they include |
| signoff/ | citmora.toml, the locked limits, and the pending list |
| tests/ | Tests of the measurements, on synthetic signals, and the encoder's transistor-level smoke deck |
| runs/ | Recorded runs: the gate switch's Vt against L at ss_cold, the input time constant at ss_hot |
| doc/ | The design review table and the design failure notes |

The six analog schematics were first typed out by a short script from a SPICE listing of
the first cut. That script is not kept, and the schematics have been edited as schematics
since. The clock driver was drawn in xschem. The encoder's SPICE netlist is made by the
build and is never committed.

## Not built yet

The real-number model, the encoder's self-checking bench, its reset test in Icarus, its
run through the kit's OpenROAD flow, the Magic layout of the comparison cell with its
analog configuration, and the planted faults are not built yet. Each stands in
signoff/pending. The specification asks for a script of the project's own that measures
the kit's rules LU.b and the wide-line spacing; it belongs with the layout and is not
written yet.
