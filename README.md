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
                 │                                         ▲  └─up/dn, rst─► bbpd ─sign     │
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

Figures from the sign-off run of this revision (`signoff run signoff/polfrac.toml` in a clean clone,
2026-12-22), all on schematics with estimated wire loads; no block is drawn yet. The output buffer's
rows come from `signoff sim signoff/polfrac.toml outbuf` at each corner, after its bench was moved onto
the regulator. Worst is the worst of tt, ss_hot and ff_cold unless a corner is named.

| row | limit | figure | source |
|---|---|---|---|
| vco_low_edge | at most 4.35 GHz | 4.283 GHz (ff_cold) | vco bench, schematic |
| vco_high_edge | at least 4.56 GHz | 4.644 GHz (ss_hot) | vco bench, schematic |
| vco_band_overlap | at least 25% | 45.9% (ss_hot) | vco bench, schematic |
| vco_hbt_vce | at most 1.4 V | 0.936 V (ff_cold) | vco bench, schematic |
| divider_max_input | at least 5.0 GHz | 6.0 GHz (ss_hot) | div bench, schematic |
| divider_hbt_vce | at most 1.4 V | 1.376 V (ff_cold) | div bench, schematic |
| output_swing | at least 800 mVppd | 943 mVppd (ss_hot) | outbuf bench, schematic |
| output_rise | at most 45 ps | 39.6 ps (ss_hot) | outbuf bench, schematic |
| output_duty | 47 to 53% | 50.0% | outbuf bench, schematic |
| output_hbt_vce | at most 1.4 V | 1.248 V (ff_cold) | outbuf bench, schematic |
| regulator_psrr | at least 30 dB | 31.1 dB (ss_hot) | ldo bench, schematic |
| dtc_range | at least 276 ps | 296.4 ps (ff_cold) | dtc bench, schematic |
| detector_dead_zone | at most 1 ps | 0 ps | pfdcp bench, schematic |
| detector_zero_step | at most 2 ps | 1.90 ps (ff_cold) | pfdcp bench, schematic |
| detector_linear_range | at least 30 ps | 110 ps (ff_cold) | pfdcp bench, schematic |
| error_sign | at most 0 | 1 (tt, ss_hot), unmet | pfdcp bench, schematic |
| detector_tail_margin | at least 50 mV | 537 mV (ss_hot) | pfdcp bench, schematic |
| detector_overlap | at most 0.25 | 0.239 (ff_cold) | pfdcp bench, schematic |
| static_phase_error | at most 25 ps | 19.7 ps (20 samples at ss_hot) | pfdcp_mc bench, schematic |
| lock_tt | at most 25 ps | 81.1 ps, unmet | loop bench at tt, schematic, 400 ns run |
| lock | at most 25 ps | 81.1 ps at tt; ss_hot and ff_cold gave no figure | loop bench, schematic |
| power | at most 90 mW | 59.0 mW (56.6 mW simulated, 2.4 mW logic budget) | loop bench at tt, schematic |
| model rows, model_agreement, logic and flow rows | | not built | |

Other figures of the same run: DTC LSB 0.46 ps and INL 0.42 ps peak to peak at tt (0.68 ps at ss_hot);
the detector's charge step at zero phase, 232 ps of equivalent phase at tt (182 to 319 ps over the
corners); the error sign followed 12 of 12 steps of ±0.5, ±2 and ±20 ps at every corner; no point of
the full-period sweep had the wrong sign; the divider's LV MOS terminals reach 1.53 V at tt and 1.61 V
at ff_cold against the 1.32 V rating. The lock run at tt started 210 ps from lock, used band 7,
vctrl 0.613 V, a measured oscillator gain of 162.5 MHz/V and a DTC gain of 491, and its transient took
1766 s of one core for 400 ns, about 29 s a reference cycle. A settling run of 2 to 4 us would take 2.4 to
4.8 hours at tt, so the full settling needs the behavioural run with ten transistor cycles that the
plan provides (not built yet). `make slice` (not run for this revision) times a 50 ns slice at tt and
ss_hot.

The two plots are written by `make lock` and `make plots` from the runs named above.

![lock transient at tt](doc/lock_tt.png)

![tuning curves](doc/tuning.png)

## CPU time of the detector benches

One core, `signoff sim -j 1 signoff/polfrac.toml BENCH --corner CORNER`, schematic.

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| pfdcp (53-point curve, sign steps, full-period sweep, comparison detector) | 154 s | 159 s | 154 s |
| pfdcp_mc (20 samples) | 298 s | 291 s | 276 s |

## Notes on the closed-loop bench

The loop bench starts from preset codes and voltages. It first measures, at the corner, the oscillator
frequency at two held tuning voltages of a band and the DTC's full-scale delay, and sets the band,
vctrl and DTC gain from them. The divider chain has no DC operating point, so its node voltages come
from a 10 ns power-up run of the chain alone; the regulator's slow nodes come from its operating point
at full load. A 16 ns run then places the reference 150 ps ahead of the divider at the detector, and
the lock run follows. The logic's power is not simulated: `power_mw` adds the 2.4 mW of the logic's
budget to the simulated power of both rails, until the flow gives a figure.
