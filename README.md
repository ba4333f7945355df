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

    make lock     # the loop bench at tt, on N = 29.6875: settling run, ten-cycle transistor run and
                  # the model's agreement; writes doc/lock_tt.png (the settling run)
    make test     # unit tests of the measurement code (the command that .ci/run calls)

Other targets: `make netlist` and `make rtl` build the netlists and the logic, `make slice` times a
50 ns slice of the whole transistor deck at tt and ss_hot, `make ripple` runs the regulator's ripple
sweep, `make dtc_curve` records the DTC's 54-code curve at tt in `doc/dtc_curve_tt.csv`, `make crossings`
runs the block benches at crossed corners (Crossed corners, in the documents), and `make signoff` runs the whole sign-off.
Other targets: `make netlist` and `make rtl` build the netlists and the logic, `make ripple` runs the
regulator's ripple sweep, and `make signoff` runs the whole sign-off.

## Results

Figures from the sign-off run of this revision (`signoff run signoff/polfrac.toml` in a clean clone,
2026-12-22), all on schematics with estimated wire loads; no block is drawn yet. The model rows come
from `signoff sim signoff/polfrac.toml model` at each corner. The output buffer's
rows come from `signoff sim signoff/polfrac.toml outbuf` at each corner, after its bench was moved onto
the regulator. Worst is the worst of tt, ss_hot and ff_cold unless a corner is named.

| row | limit | figure | source |
|---|---|---|---|
| vco_low_edge | at most 4.35 GHz | 4.283 GHz (ff_cold) | vco bench, schematic |
| vco_high_edge | at least 4.56 GHz | 4.644 GHz (ss_hot) | vco bench, schematic |
| vco_band_overlap | at least 25% | 45.9% (ss_hot) | vco bench, schematic |
| vco_hbt_vce | at most 1.4 V | 0.936 V (ff_cold) | vco bench, schematic |
| vco_mos_stress | at most 1.32 V | 1.268 V (ff_cold) | vco bench, schematic |
| divider_max_input | at least 5.0 GHz | 6.0 GHz (ss_hot) | div bench, schematic |
| divider_hbt_vce | at most 1.4 V | 1.390 V (tt) | div bench, schematic |
| divider_mos_stress | at most 1.32 V | 1.376 V (ff_cold), unmet; 1.313 V at tt | div bench, schematic |
| output_swing | at least 800 mVppd | 943 mVppd (ss_hot) | outbuf bench, schematic |
| output_rise | at most 45 ps | 39.6 ps (ss_hot) | outbuf bench, schematic |
| output_duty | 47 to 53% | 50.0% | outbuf bench, schematic |
| output_hbt_vce | at most 1.4 V | 1.248 V (ff_cold) | outbuf bench, schematic |
| regulator_psrr | at least 30 dB | 31.1 dB (ss_hot) | ldo bench, schematic |
| dtc_range | at least 276 ps | 296.2 ps (ff_cold) | dtc bench, schematic |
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
| reference_spur | at most -42 dBc | -106.3 dBc (ff_cold) | model bench, schematic blocks |
| jitter | at most 1.5 ps rms | 0.531 ps (ss_hot), an estimate | model bench, schematic blocks |
| fractional_spur | at most -40 dBc | -17.3 dBc (ss_hot), unmet | model bench, schematic blocks |
| lock_time | at most 30 us | 28.77 us (ss_hot) | model bench with the RTL, schematic blocks |
| loop_bandwidth | 0.8 to 1.25 MHz | 8.58 to 18.02 MHz, unmet | model bench, schematic blocks |
| phase_margin | at least 50 deg | -7.8 deg (ss_hot), unmet | model bench, schematic blocks |
| model_agreement, logic and flow rows | | not in this run | |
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
the full-period sweep had the wrong sign; the divider's LV MOS terminals reach 1.376 V at ff_cold
against the 1.32 V rating (1.313 V at tt). The lock run at tt started 210 ps from lock, used band 7,
vctrl 0.613 V, a measured oscillator gain of 162.5 MHz/V and a DTC gain of 491, and its transient took
1766 s of one core for 400 ns, about 29 s a reference cycle. A settling run of 2 to 4 us would take 2.4 to
4.8 hours at tt, so the full settling needs the behavioural run with ten transistor cycles that the
plan provides (not built yet). `make slice` (not run for this revision) times a 50 ns slice at tt and
ss_hot.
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

## Block bench run times

The rows of the oscillator, divider, DTC, regulator and output buffer above come from
`signoff sim signoff/polfrac.toml BENCH --corner X`, one at a time, with each corner's vdd and vddh
applied. CPU seconds of one core:

| bench | tt | ss_hot | ff_cold | bound |
|---|---|---|---|---|
| vco | 19.1 | 19.4 | 20.3 | 240 |
| div | 198.9 | 155.2 | 226.0 | 240 |
| dtc | 6.9 | 6.9 | 6.5 | 120 |
| ldo | 2.9 | 3.1 | 3.5 | 60 |
| ldo_ripple | 1.1 | 1.1 | 1.2 | 60 |
| outbuf | 4.4 | 4.6 | 5.0 | 60 |

`make dtc_curve` (54 codes and each bit, one transient a code) took 90 s at tt.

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

## Notes on the model bench

The model bench (`python3 -m polfrac.model_bench`, bench `model`) measures every block at the corner
through the sign-off netlist: the loop filter, the pump's DC currents, about 50 points of the charge
curve, 19 DTC codes including each bit, 16 oscillator points fitted to all bands, and the regulator's
start-up from its enable. It then prints its rows as below.

| figure | run |
|---|---|
| jitter_ps | the noise estimate at N = 29.6875 (pump, resistor, reference path and DTC from .noise, the oscillator from its impulse sensitivity), through the closed loop with the pump code that the logic sets; an estimate, not noise seen in a run |
| lock_time_us | the RTL in Icarus around the model from reset on N = 29.0, 29.6875 and 30.4, regulator start-up, band search and gain measurement included; the worst |
| frac_spur_dbc | nine channels in one Icarus run: N = 29.0031, 29.9969 and 30.0031, offsets of +100 kHz and -50 kHz from N = 30, and the middle channel's band forced to 0.31 and 0.84 V with the mismatch run's worst offset (5.5 ps, pfdcp_mc at tt) either way; after 3000 periods of calibration, lock and LMS in the RTL, the largest tone at the accumulator's offsets in the output phase over 4096 to 16384 periods |
| bw_mhz, pm_deg | the lowest and highest channel of every band, with the band and pump code that the logic chooses; the curve's gain over the in-lock errors of each sweep run and of an integer channel, blurred by the jitter estimate; the lowest and highest bandwidth are both printed |
| ref_spur_dbc | the charge curve's 150 MHz component at the lock point of the same channels, with the mismatch offset either way and the currents' change with vctrl, through the filter and the oscillator gain |

The sweep's runs start with the regulator settled, since the spur does not depend on it. The model
takes band search's choice as the band nearest the channel at the window centre and the pump code by
the gain measurement's rule. On the three cold-start channels at each corner the bands agree with
the RTL's; the pump codes agree in eight of nine, and at N = 30.4 at ss_hot the RTL set 5 where the
rule gives 4. The pump has
no trim input, so the logic's offset trim moves nothing and the model gives it no current.

CPU seconds of one core a corner (the bench's own count, ngspice and Icarus included):

| corner | blocks | noise | logic | total |
|---|---|---|---|---|
| tt | 131 | 83 | 66 | 280 |
| ss_hot | 131 | 79 | 56 | 267 |
| ff_cold | 133 | 76 | 58 | 267 |

The circuit fault that moves a model row (`dtc_bit9_capacitors`) draws the eight bit-9 unit
capacitors at the DTC's first tap 2.3 um long instead of 1.15 um. On a patched copy the DTC steps by
32.3 ps from code 511 to 512 at tt instead of 1.0 ps, and the model bench at tt gives -24.1 dBc
(-23.4 dBc without the fault), with the near-integer channels' largest tones moved from the limit
cycle near 12 MHz to their fractional offsets at -24.1 to -24.5 dBc (-27.1 to -31.0 dBc without it).
The worst figure hardly moves because the detector's limit cycle already sets it, so the fault is not
counted as caught until the detector is linear. With the linear curve of the model study the same
fault DTC curve gives -22.5 dBc against -45.9 dBc at tt.

`make noise` runs the bench at tt and copies its plot of phase noise by source.

![phase noise by source at tt, model estimate](doc/noise_tt.png)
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
