polfrac datasheet
=================

Design
------

polfrac is a type-II charge-pump fractional-N synthesiser for IHP SG13G2. An LC oscillator of
cross-coupled npn13G2 transistors covers 4.08 to 4.84 GHz at tt in 16 bands of a binary cap_cmim
bank, tuned within a band by MOS varactors on vctrl. The oscillator drives a two-stage CML output
buffer and a divider chain of four 2/3 cells (two HBT CML cells, then two static CMOS cells), which counts
29, 30 or 31. The chain's output rises with the third cell's mod-out, three or more oscillator periods early,
and falls with the first cell's, so that its falling edge keeps the first cell's timing and the DTC passes
it at every code. A prescaler divides the second cell's output by 8 for the frequency count, and its three
flip-flops' state (q2b, q1 and q0) is brought out, so that the logic counts single edges. A first-order accumulator, clocked by the 150 MHz reference, sets the modulus and
a 10-bit DTC code each reference cycle. The DTC is an inverter chain with switched MIM loads; it delays
the divider's edge by the accumulator's residue times a gain that LMS calibrates against the error sign.

Both detector inputs pass through the same pulse cell, which makes a low-going pulse of about 0.66 ns
on each falling edge. The phase detector is a pair of negative-edge resettable ratioed latches with
buffered outputs. A shared NOR of both inputs sets each side's reset node, which holds until that side's
own input returns high. Near zero phase both latches set, both outputs pulse and the NOR resets them,
so the net charge follows the phase error. A hold in series with each set stack, two inverters after
the other side has set, only blocks the later latch from setting; it never clears a set latch, so the
linear range ends at the hold's own delay (117 to 235 ps over the corners, pfdcp bench, extracted). A
latch that stays set across a cycle slip gives frequency detection. The error-sign flip-flop latches a
request from each output, lets a mutex decide which rose first, and holds that decision in a sign latch
until the next one; the requests clear at a delayed copy of the detector's reset. A latch beside the detector
holds that reset for the logic as reset_event. The reset sets it, and it is cleared from 1.0 to 2.0 ns after
each rising edge of ref (ff_cold to ss_hot, schematic) until ref falls, so the logic's clock tree has sampled it
first and the next reset, which follows ref's fall, finds it cleared. Since the reset fires only where both
input pulses overlap, reset_event is high only for phase errors within about 376 ps either way at ff_cold,
475 ps at tt and 676 ps at ss_hot (model bench's window run, detector extracted). The pump steers a current of
12.5 uA times (8 + code) with a replica amplifier that holds the dump node at vcp. Its source array is
biased by a replica loop, an always-on copy of one up and one down unit whose middle node an amplifier
holds at vcp, so the up current follows the down current over vcp 0.30 to 0.85 V (within 1.5% of Icp
at every corner and code, pump alone in DC, schematic). Its up and dn inputs carry equal gates, so
both detector outputs rise alike for the error sign. A hold input drives its output to about 0.575 V,
0.41 V or 0.74 V for calibration. An offset trim beside the pump adds a static current into vcp of about 1/6400 of
the pump current a code (33 nA at pump code 8 and tt), over codes -128 to 127 in two's complement, a
positive code sourcing. Its binary source units and cascoded sink units are steered between vcp and a
return and never switched off, so code 0 gives at most 0.033 nA at every corner. One code moves the lock
point by 0.76 to 0.82 ps over the corners, and the range reaches 83 to 95 ps either way (pfdcp bench,
detector and pump extracted, revisions 536253b and 03753a6). The loop filter is rppd and cap_cmim: 6.3 kOhm with 95 pF, 7.3 pF, and a third
pole of 3 kOhm and 1 pF.

The regulator takes the 3.3 V rail to 2.5 V for the oscillator, CML cells, converters and output
buffer. It has an sg13_hv_pmos pass device of 6 mm, a bandgap reference, a PI error amplifier and
735 pF of output capacitance, and it supplies the pump's 20 uA reference as the bandgap voltage across
an rppd of the loop resistor's type: 18.10, 20.13 and 22.53 uA at ss_hot, tt and ff_cold into the pump's
input device (model bench, schematic).

The blocks and their connections:

::

     refin ─► refbuf ─ref──────────────────────────► pulse ─► pfd ─up/dn─► cp ─► lf ─vctrl─► vco ─► outbuf ─► outp/outn
                     │                                         ▲  ├─up/dn, rst─► bbpd ─sign     │
                     │ clk                                     │  └─rst, ref─► event_latch      │
                     ▼                                         │                ─reset_event    │
     logic ──p1 p0──────────────────────► divider ─div─► dtc ─► pulse                           │
      seq, band search, accum, LMS ─code[9:0]─────────────▲          ◄──────────────────────────┘
           ◄─pre, prescaler2..0─── divider (prescaler)
           ◄─sign, reset_event──── detector
     vddh 3.3 V ─► ldo ─vreg 2.5 V─► vco, CML divider cells, converters, outbuf; iref ─► cp

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - vddh, the regulator's rail
     - 3.135 to 3.465 V
   * - vdd, CMOS blocks and logic
     - 1.14 to 1.26 V
   * - junction temperature
     - -40 to 105 C
   * - reference
     - 150 MHz through 50 ohm, 50 ps edges
   * - output
     - 4.35 to 4.56 GHz, N = 29.0 to 30.4, CML into 250 fF a side
   * - corners simulated
     - tt (1.2 V, 3.3 V, 27 C), ss_hot (ss, 1.14 V, 3.135 V, 105 C, slow passives and HBT),
       ff_cold (ff, 1.26 V, 3.465 V, -40 C, fast passives and HBT)

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - refin
     - in
     - 150 MHz reference, 0 to 1.2 V with 50 ps edges from 50 ohm
   * - outp, outn
     - out
     - CML clock, 250 fF a side
   * - ref
     - out
     - buffered reference, the logic's clock
   * - pre
     - out
     - count clock, the oscillator divided by 32 at modulus 28
   * - prescaler2 to prescaler0
     - out
     - prescaler state, which rises by one for each counted edge while pre_en is high and holds while it is
       low; pre rises as it passes from 3 to 4
   * - sign
     - out
     - error sign, high when the reference leads
   * - reset_event
     - out
     - high from the detector's reset in a period until the clear after the next rising edge of ref
   * - p1, p0
     - in
     - modulus bits: the divider counts 28 + 2 p1 + p0
   * - code9 to code0
     - in
     - DTC code
   * - band3 to band0
     - in
     - oscillator band, 0 the highest frequency
   * - icp3 to icp0
     - in
     - pump current code
   * - hold, hsel1, hsel0
     - in
     - pump output held at 0.575 V (00), 0.43 V (01) or 0.73 V (10)
   * - trim7 to trim0
     - in
     - pump offset trim, two's complement; a positive code sources current into the pump's output
   * - en, pre_en
     - in
     - regulator enable, count clock enable
   * - vddh, vdd, vss
     - supply
     - 3.3 V and 1.2 V, each 5% either way, and ground

Modulus and code timing
-----------------------

A change of p1 or p0 applies to the divider period that starts at the next falling edge of the
divider's output, and it must be settled 1 ns before that edge. The DTC code acts on that same next
edge. The accumulator therefore registers, on each rising edge of the reference, the carry of the
current addition as the modulus and the residue before the addition as the code, so that the code
that delays an edge is the residue that the moduli up to that edge left. In lock the divider's edge
is at the reference's falling edge, 3.33 ns after the update.

Registers
---------

The logic is clocked by the square reference and holds the register port, the start-up sequencer,
band search by frequency count, the oscillator gain measurement that sets the pump code, the
accumulator, sign-sign LMS on the DTC gain, the pump-offset trim and lock detection. Its sixteen
registers are listed in the document Logic and registers, section Registers. The main ones are below.

.. list-table::
   :header-rows: 1

   * - register
     - address
     - description
   * - INTEGER, FRACTION_HIGH, FRACTION_LOW
     - 0x0 to 0x2
     - channel, N = 29.0 to 30.4 with a 24-bit fraction (8.9 Hz steps); a write outside that range is refused
   * - CONTROL
     - 0x3
     - run, regulator enable, LMS and trim updates, forced band and pump code
   * - GAIN_PRESET
     - 0x5
     - DTC gain loaded at each calibration, codes per oscillator period
   * - KVCO_REFERENCE
     - 0x8
     - count difference between the hold levels that takes pump code 8; its reset, 12, is one value for
       every corner, and a host need not write it
   * - STATUS
     - 0xC
     - lock, loss of lock, cal_done, cal_fail, refused write, sequencer state, band and pump code in use

Calibration
-----------

After each loop close the logic first runs a coarse foreground step of the DTC gain, in which every other
divider edge is sent one oscillator period early, so that each pair of edges shows the gain's error in
the error sign. Once lock is declared the offset trim searches in binary steps of 64 to 1 codes, one
window of the sign's share each, then takes single steps and stops at the first reversal, which puts the
lock point on the sign's threshold. A fine foreground step follows, then background sign-sign LMS on
one such pair in every seven edges (on neighbouring edges at the fast corner), one step an epoch of
1024 cycles or more. cal_done rises once the trim has stopped and LMS has settled at its smallest
stride.
The trim resumes with single steps when the stop code's own share moves 25% from its share at the stop,
or crosses one half, for two windows running, so drift after lock is followed without a loss of lock and
without a limit cycle; a share held at 0 or 100% is probed once in 65 windows. Where calibration cannot
finish within 163840 cycles of loop close, or the gain is stuck, cal_incomplete rises with the loop kept
locked. LMS starts from GAIN_PRESET's reset value, 439, one
value for every corner (the document Logic and registers, section Calibration).

In the drift case, tt's blocks blended over 1 ms into ss_hot's (tt perturbed) while vctrl crosses the
tuning window, the gain LMS holds is 1.62% off the DTC's codes a period at the drift's end, while LMS still
lags, and 0.075% off 100 us later; the fractional spur after the drift is -56.30 dBc (make drift on
revision 47ae703, model, detector and pump extracted).

From that preset, and with lock before trim 25 ps either side of the threshold at both ends of the
tuning window, cal_done comes at most 23968 reference cycles after the regulator's wait at tt (167.8 us
from reset with the wait at its reset value), and the worst fractional spur of the sweep is -46.25 dBc at
ss_hot (model bench with the RTL, clean-clone sign-off run of bb28eb6). The gain LMS holds is within
0.33% of the DTC's codes a period at tt, 0.20% at ss_hot and 0.30% at ff_cold, and the mean phase error
in lock within 0.44 ps of the sign's threshold. Each run's record follows its cal_done.

Loop gain
---------

The pump code is chosen after band search from two frequency counts at the pump's hold levels, so that
Icp times the oscillator gain stays near its design value over bands and corners. The detector's charge
per unit of phase is about 1.43 times the pump's DC current at tt (the model bench's charge curve within
10 ps of zero, detector and pump extracted; a single-corner run of the model bench on the code of the
sign-off run), because its two outputs' widths differ by more than the phase error, so the reference
that the code aims at is divided by that gain. One reference serves every corner: KVCO_REFERENCE's reset
of 12, the nearest integer to the mean of the three corners' figures (Logic and registers, section
Registers). The pump runs from the regulator's reference current, which moves the bandwidth with it. The
model bench gives a bandwidth of 0.904 to 1.186 MHz and at least 55.5 degrees of margin over the lowest
and highest channel of every band at tt, ss_hot and ff_cold, and 0.963 to 1.166 MHz and at least 54.7
degrees at the channels of its lock runs from reset, with the band and pump code that the logic chose
there (model, detector and pump extracted, other blocks on schematics, clean-clone sign-off run of
bb28eb6), with the gain read about the sign's threshold over no less than 2
ps. At ff_cold the logic chooses pump code 0, the lowest, on every band.

Logic implementation
--------------------

The logic goes through the stock OpenROAD flow for ihp-sg13g2 with the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) standard-cell libraries and a 5% derate. The reference is a 150 MHz clock; p and the
DTC code must leave 1 ns before the divider's edge, half a period after the clock edge, and the error
sign and the reset event are given the same 1 ns after the detector's edge; the register port and the
static controls take 20% of the period. The README, section Notes on the flow, lists every constraint.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - route violations
     - 0
   * - worst setup slack, slow corner
     - 0.253 ns
   * - worst hold slack, slow corner
     - 0.256 ns
   * - worst setup slack, fast corner
     - 1.584 ns
   * - worst hold slack, fast corner
     - 0.105 ns
   * - cells after routing, fill excluded
     - 9860
   * - power at typical (1.20 V, 25 C), vectorless
     - 14.80 mW

The figures are from `make flow` on this logic (routed logic). The DTC
code's product takes two cycles, so a new gain reaches the code a cycle late, and the trim counts the
error sign a cycle after it arrives.

Results
-------

The detector and the pump are drawn and simulated from their extracted netlists; every other block,
the trim cell among them, is a schematic with estimated wire loads. A model figure comes from the loop
model with every block measured on transistors at the corner, the detector and pump extracted. Rows not
met stand in the pending list with their reasons. The detector's zero step at ff_cold is read on the
ripple of the pump's replica loop, which rings through the charge-curve run; a replica that settles gave
2.31 ps. The static phase error is the worst of 20 mismatch samples at vcp 0.30, 0.575 and 0.85 V. The
jitter is an estimate from .noise and the oscillator's sensitivity, not from a noiseless run. Its sources
include the offset trim, whose current flows all the time and so enters the filter ungated: at tt 0.204 ps
of 0.463 ps, 19.5% of the variance, in the run of the results table (detector and pump extracted, the trim
cell a schematic).

.. include:: results.rst

.. image:: ripple.png

.. image:: layout.png

.. image:: lock_tt.png

.. image:: tuning.png

.. image:: noise_tt.png
