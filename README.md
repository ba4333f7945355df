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

    make lock     # the loop bench at tt, on N = 29.6875: settling run, ten-cycle transistor run and
                  # the model's agreement; writes doc/lock_tt.png (the settling run)
    make test     # unit tests of the measurement code (the command that .ci/run calls)

Other targets: `make netlist` and `make rtl` build the netlists and the logic, `make ripple` runs the
regulator's ripple sweep, and `make signoff` runs the whole sign-off.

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
| detector_tail_margin | at least 50 mV | 387 mV (ss_hot) | pfdcp bench, schematic |
| detector_overlap | at most 0.25 | 0.178 (ss_hot) | pfdcp bench, schematic |
| static_phase_error | at most 25 ps | 5.5 ps (20 samples at tt) | pfdcp_mc bench, schematic |
| lock_tt | at most 25 ps | 24.2 ps | loop bench at tt, settling run, schematic (behavioural oscillator and divider) |
| lock | at most 25 ps | 24.2 ps (tt), 8.5 ps (ff_cold); no figure at ss_hot, unmet | loop bench, settling run, schematic |
| lock_cycles_count | 0 | 0 at tt; no figure at ss_hot and ff_cold, unmet | loop bench, ten-cycle run, schematic |
| lock_cycles_sign | 0 | 0 at tt; no figure at ss_hot and ff_cold, unmet | loop bench, ten-cycle run, schematic |
| model_agreement | at most 20% | 18.1% (tt), 8.8% (ff_cold); no figure at ss_hot | loop bench, model against the settling run |
| power | at most 90 mW | 59.2 mW (56.8 mW simulated, 2.4 mW logic budget) | loop bench at tt, ten-cycle run, schematic |
| model rows, logic and flow rows | | see the model and logic benches | |

Other figures of the same run: DTC LSB 0.46 ps and INL 0.42 ps peak to peak at tt (0.68 ps at ss_hot);
the detector's charge step at zero phase, 232 ps of equivalent phase at tt (182 to 319 ps over the
corners); the error sign followed 12 of 12 steps of ±0.5, ±2 and ±20 ps at every corner; no point of
the full-period sweep had the wrong sign; the divider's LV MOS terminals reach 1.53 V at tt and 1.61 V
at ff_cold against the 1.32 V rating.

The loop rows come from `signoff sim signoff/polfrac.toml loop --corner X` (schematic, 2026-12-22), whose
figures name their run:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl | 7, 0.544 V | 3, 0.565 V | 12, 0.549 V |
| start_error_mhz (secant) | 0.04 | -0.02 | 0.13 |
| settling run: residual_ps, from | 24.2, from 153.1 ps | no figure: 5 of 131 cycles paired | 8.5, from 152.4 ps |
| agreement_pct (model) | 18.1 | no figure | 8.8 |
| ten-cycle run: phase_cycle1_ps, phase_cycle10_ps | 29.4, -7.4 | no figure: 1 of 10 cycles paired | start fails |
| count_errors, sign_errors, bbpd_errors | 0, 0, 0 | no figure | no figure |
| power_mw | 59.2 | no figure | no figure |
| cpu_s: blocks, settling, ten-cycle, whole bench | 164, 308, 389, 874 | 175, 239, 329, 755 | 196, 317, 16, 542 |

At tt the settling run stays within 25 ps from cycle 30 on and ends in a 16-cycle pattern of up to 24 ps,
against the model's 9 ps from the same measured curves; the detector's step at zero (row
detector_zero_step, pending) is the likely cause. At ss_hot the DTC swallows the divider's one-period
pulses: in the ten-cycle run on transistors all 11 divider edges came, and only the first reached the
detector. At ff_cold the ten-cycle run's start fails. Both are in the design failures of the closed loop. The 400 ns run of the whole deck (1766 s of one core, about 29 s a
reference cycle) set the two-run plan.

The two plots are written by `make lock` and `make plots` from the runs named above.

![lock transient at tt](doc/lock_tt.png)

![tuning curves](doc/tuning.png)

## Notes on the closed-loop bench

The loop bench (`signoff sim signoff/polfrac.toml loop --corner X`, `python3 -m polfrac.loop`) makes two
runs at each corner, because the whole transistor deck costs about 29 s of one core a reference cycle and
settling takes about 1 us.

Before the runs it measures, at the corner:

- the oscillator, loaded as in the loop (regulator, output buffer into 250 fF, divider input and current,
  wires): a band from two short runs, then a 200 ns run at that band, since the varactor and bank bias
  nodes settle with time constants near 100 ns and a 12 ns run reads about 18 MHz low at tt. Short runs
  with those nodes preset then give a secant search for the vctrl within 0.5 MHz of the channel, and two
  more points 0.12 V either side for the settling run's fitted curve;
- the tuning input's capacitance at 1 MHz (about 0.34 pF at tt), which loads vctrl in the settling run and
  is added to the third pole's capacitor in the model;
- the divider chain at the channel's frequency and the tank's swing: its delay from the input's crossing
  to div, its fall time, and its modulus window from p changes placed 0.2 to 1.2 ns before its edges (the
  shortest lead that still set the next period's modulus); the same run gives the chain's state;
- the loop filter, the pump's DC currents, the detector-and-pump charge curve on 37 points (fine only
  within 5 ps of zero) and the DTC curve, which set the model's blocks and the DTC gain.

The settling run has a behavioural oscillator (XSPICE `d_osc`, the fitted curve of the band in use) and
divider (a counter in the logic's Icarus co-simulation, whose output is retimed by a flip-flop clocked by
the oscillator, with the chain's delay, fall time and modulus window); every other block is on
transistors: refbuf, both pulse cells, pfd, bbpd, cp, lf, dtc, and the regulator with its pump reference,
loaded by the oscillator's measured current. The accumulator runs through `d_cosim`. It starts at the found
vctrl with the divider 150 ps late at the detector, on N = 29.6875, and runs 130 reference cycles; its time
step is set by the edges and the event queue, with a 100 ps ceiling and XSPICE's trtol of 1 (with SPICE's
7 the divider lost oscillator edges; the run fails on any slip of a tank period). `icarus_reversals`
counts the times that Icarus could not step back after a rejected analog step (0 at tt and ff_cold, 77 at
ss_hot); the flip-flop keeps div's edges on the oscillator's own timing when that happens.
`residual_ps` is the largest phase error at the detector over its last 20 cycles.

Both runs start the DTC from its state after five divider pulses at code 0, and the reference high with its
buffer's coupled input preset to that half's level: the operating point leaves the DTC's off plates at 0 V,
which swallowed the first pulses at ss_hot, and the buffer at its switching point, which gave a false
detector edge. The reference's first fall, half a period before the detector's first edge, is the logic's
first clock, so the accumulator sets p and the code for the first paired edge.

The ten-cycle run is the whole transistor deck for ten reference cycles, started at the same vctrl with the
oscillator's slow nodes at their settled values, the divider chain in the state of its own run, and the
reference placed 30 ps ahead of the divider's first edge at the detector (a short run of the same deck
finds that edge). It prints `start_error_mhz` (the secant's last point against the channel),
`phase_cycle1_ps` and `phase_cycle10_ps`, `count_errors` (periods whose count of tank cycles differs from
28 + p held at the period's first edge), `sign_errors` (cycles whose net charge into the filter, from its
capacitors' voltages, has the wrong sign against the corner's zero-charge point from its charge curve),
`bbpd_errors` (the sign output 2.5 ns after the pair against the error's sign) and `power_mw`.

`agreement_pct` compares the model (`polfrac/model.py` with the blocks measured above) with the settling
run on the same phase step: the model starts from the run's filter voltages and first phase error, with
the accumulator's sequence, and the figure is the largest difference between the two phase-error
trajectories over the 130 cycles, as a percentage of the first error.

The logic's power is not simulated: `power_mw` adds the 2.4 mW of the logic's budget to the simulated
power of both rails in the ten-cycle run, until the flow gives a figure. `cpu_s_blocks`,
`cpu_s_settling` and `cpu_s_cycles` give the CPU time of each part, and `cpu_s` the whole bench.
