# polfrac

polfrac is a fractional-N clock synthesiser IP for IHP SG13G2. It makes a 4.35 to 4.56 GHz sampling
clock from a 150 MHz reference with a type-II charge-pump loop of 1 MHz bandwidth. A first-order
accumulator sets divide values of 29.0 to 30.4, and a DTC delays each divider edge by the accumulator's
residue, so the phase detector sees only small errors. The detector is a pair of negative-edge
resettable ratioed latches with two reset paths: an inverter from each output that holds the other
below the pump switch's turn-on, and a NOR on both inputs. The oscillator, CML divider cells and output
buffer run from an on-chip regulator fed by the 3.3 V rail; the CMOS blocks run from 1.2 V.

```
 refin ─► refbuf ─ref──────────────────────────► pulse ─► pfd ─up/dn─► cp ─► lf ─vctrl─► vco ─► outbuf ─► outp/outn
                 │                                         ▲  └─up, rst─► bbpd ─sign        │
                 │ clk                                     │                                │
                 ▼                                         │                                │
 logic ──p1 p0──────────────────────► divider ─div─► dtc ─► pulse                           │
  accumulator ─code[9:0]──────────────────────────────▲          ◄──────────────────────────┘
 vddh 3.3 V ─► ldo ─vreg 2.5 V─► vco, CML divider cells, converters, outbuf; iref ─► cp
```

Leaf cells are xschem schematics in `xschem/`. The divider chain (`spice/divider.spice`), the
detector-and-pump group (`spice/pfdcp.spice`) and the top (`spice/polfrac.spice`) are SPICE
subcircuits. The accumulator is SystemVerilog in `rtl/`. Benches are ngspice decks in `benches/`; the
closed-loop bench is `polfrac/loop.py`. The datasheet is `doc/datasheet.rst`.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with its XSPICE code models and
the Icarus co-simulation library, xschem, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and
pytest, and the sign-off command `signoff`. `signoff run signoff/polfrac.toml` judges every row of the
specification; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending`.

## Use

    make lock     # the closed loop on transistors at tt, on N = 29.6875; prints residual_ps and
                  # writes doc/lock_tt.png
    make test     # unit tests of the measurement code (the command that .ci/run calls)

Other targets: `make netlist` and `make rtl` build the netlists and the logic, `make slice` times a
50 ns slice of the whole transistor deck at tt and ss_hot, `make ripple` runs the regulator's ripple
sweep, and `make signoff` runs the whole sign-off.

## Results

RESULTS_TABLE

## Notes on the closed-loop bench

The loop bench starts from preset codes and voltages. It first measures, at the corner, the oscillator
frequency at two held tuning voltages of a band and the DTC's full-scale delay, and sets the band,
vctrl and DTC gain from them. The divider chain has no DC operating point, so its node voltages come
from a 10 ns power-up run of the chain alone; the regulator's slow nodes come from its operating point
at full load. A 16 ns run then places the reference 150 ps ahead of the divider at the detector, and
the lock run follows. The logic's power is not simulated: `power_mw` adds the 2.4 mW of the logic's
budget to the simulated power of both rails, until the flow gives a figure.
