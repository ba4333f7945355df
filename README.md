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
sweep, `make dtc_curve` records the DTC's 54-code curve at tt in `doc/dtc_curve_tt.csv`, `make crossings`
runs the block benches at crossed corners (Crossed corners, in the documents), and `make signoff` runs the whole sign-off.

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
