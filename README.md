# polfrac

polfrac is a fractional-N clock synthesiser IP for IHP SG13G2. It makes a 4.35 to 4.56 GHz sampling
clock from a 150 MHz reference with a type-II charge-pump loop of 1 MHz bandwidth. A first-order
accumulator sets divide values of 29.0 to 30.4, and a DTC delays each divider edge by the accumulator's
residue, so the phase detector sees only small errors. The detector is a pair of negative-edge
resettable ratioed latches with two reset paths: a NOR on both inputs, and a hold from each side that
keeps the later latch from setting once the other has set. Near zero phase both latches set and both
outputs pulse, so the detector is linear through zero; beyond the hold's delay only the leading output
pulses, which cuts the overlap during capture. The oscillator, CML divider cells and output buffer run
from an on-chip regulator fed by the 3.3 V rail; the CMOS blocks and the logic run from 1.2 V.

```
 refin ─► refbuf ─ref──────────────────────────► pulse ─► pfd ─up/dn─► cp ─► lf ─vctrl─► vco ─► outbuf ─► outp/outn
                 │                                         ▲  └─up/dn, rst─► bbpd ─sign     │
                 │ clk                                     │                                │
                 ▼                                         │                                │
 logic ──p1 p0──────────────────────► divider ─div─► dtc ─► pulse                           │
  seq, band search, accum, LMS ─code[9:0]─────────────▲          ◄──────────────────────────┘
 vddh 3.3 V ─► ldo ─vreg 2.5 V─► vco, CML divider cells, converters, outbuf; iref ─► cp
```

Leaf cells are xschem schematics in `xschem/`. The divider chain (`spice/divider.spice`), the
detector-and-pump group (`spice/pfdcp.spice`) and the top (`spice/polfrac.spice`) are SPICE
subcircuits. The logic is SystemVerilog in `rtl/`. Benches are ngspice decks in `benches/` and command
benches in `polfrac/`: the closed-loop bench `polfrac/loop.py`, the loop model `polfrac/model.py` and
its bench `polfrac/model_bench.py`, and the logic's benches. The datasheet, the register map, the design
review, the design failures and the crossed corners are in `doc/`.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library, xschem, Icarus Verilog, Python 3 with numpy, scipy, matplotlib,
pytest and cocotb 2.1, and the sign-off command `signoff`. `signoff run signoff/polfrac.toml` judges every
row of the specification; its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row not met
or not built yet with its figure and reason. `.ci/run` builds everything, runs the tests and runs
`signoff run` on every configuration in `signoff/`.

## Use

    make lock     # the loop bench at tt, on N = 29.6875: settling run, ten-cycle transistor run and
                  # the model's agreement; prints residual_ps and writes doc/lock_tt.png
    make test     # unit tests of the measurement code (the command that .ci/run calls)

| target | what it does |
|---|---|
| `make netlist`, `make rtl` | netlists from the schematics, the logic for Icarus |
| `make signoff` | the whole sign-off of `signoff/polfrac.toml` |
| `make noise` | the model bench at tt, with its plot of phase noise by source (`doc/noise_tt.png`) |
| `make curve` | the detector-and-pump charge curve at tt, 0.5 ps steps within 30 ps and 5 ps to 200 ps |
| `make dtc_curve` | the DTC's curve at tt from 54 codes and each bit, into `doc/dtc_curve_tt.csv` |
| `make ripple` | the regulator's rejection against ripple frequency |
| `make crossings` | the block benches at corners outside the specification's three |
| `make stress` | the divider and oscillator benches' VCE and LV MOS checks, written again from the netlists |
| `make plots` | tuning curves from the last sign-off run |

@@RESULTS@@
