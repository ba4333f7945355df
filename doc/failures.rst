Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. All runs are schematic
simulations at tt unless a corner is named.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Top band at 6.9 GHz.
     - The tank capacitance was undersized: 0.5 nH a side needs about 2.2 pF a side at 4.8 GHz.
     - A fixed 34 um square cap_cmim on each side.
   * - Band span of only 1.7 band steps.
     - A varactor shortened to 0.35 um had too small a capacitance ratio.
     - A larger varactor and coupling capacitor, giving 2.06 steps.
   * - Uneven bank steps (50 MHz at bit 3 against about 40 MHz beside it).
     - The smaller bits gave less than their binary weight.
     - Each bit's capacitor area and switch width trimmed (bit 0 +6%, bit 1 +2%, bit 3 -1%).
   * - Oscillator gain of 30 MHz/V at the bottom of the tuning window.
     - A single 1.0 V gate bias put the varactor's capacitance step at vctrl 0.7 V.
     - Two varactor halves on 0.755 V and 1.045 V gate biases.
   * - The frequency measure failed in the low bands.
     - Ten periods after 3 ns did not fit in a 5.5 ns run at 4.1 GHz.
     - The run goes to 6 ns.

Divider chain
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Singular matrix at the resistor body node.
     - The rppd body node sub! is local to each subcircuit and floated.
     - Every rppd body is tied to vss, in every cell.
   * - No DC operating point for the chain.
     - The TSPC loops and the CML latch ring have no clean operating point with a mid-level clock.
     - The chain's bench ramps its supplies from 0 V. The loop bench starts the chain from node
       voltages taken at the end of a short power-up run of the chain alone.
   * - VCE of 2.25 V and 1.67 V on current sinks.
     - The reference and follower sinks had their collectors at high nodes.
     - A series rppd in those collectors.
   * - cmos2cml swing of only 0.17 V.
     - A 2 um HV nmos starved the tail.
     - 8 um width and 2.5 kOhm loads, for 0.4 V swing.
   * - ngspice stopped with a time step too small in the HBT models at p edges.
     - The PWL breakpoints of the p sources.
     - Smooth tanh steps with no breakpoints in the bench.
   * - LV MOS terminal pairs reach 1.53 V at tt and 1.61 V at ff_cold inside the TSPC cells.
     - Gate coupling pushes the isolated stack and stage nodes of the dynamic latches about 0.3 V
       outside the rails.
     - First attempt: extra node capacitance, which broke the divide-by-7 and divide-by-8 counts.
       The cells were then redrawn as static pass-gate latches (next entries).
   * - Static pass-gate latches: 1.44 V at ff_cold and no divider edge at ss_hot (div bench, one
       input frequency, 5 GHz).
     - The clock's inverse lagged the clock by an inverter, so the closing pass gate coupled the
       whole clock step into the stored node before the feedback gate opened. At ss_hot the modulus
       reached cell 2 about 90 ps later than with the dynamic cells, outside its window.
     - modout taken from the latch node through one inverter, which restored the count at ss_hot.
       The clock pair comes from an inverter and an always-on pass gate of about the same delay, and
       the pass gates have equal n and p widths, so the coupling cancels: 1.313 V at tt, 1.247 V at
       ss_hot, 1.376 V at ff_cold (kept).
   * - 1.376 V at ff_cold remains (divider_mos_stress, pending).
     - At ff_cold (1.26 V) the rating leaves 60 mV. Lightly loaded inverters driven by 25 ps
       edges (feedback inverters, the clock inverse, cell 4's unloaded out) bump 80 to 110 mV
       outside the rails through their gate-drain overlap; gear integration and a 0.5 ps step give
       the same figures.
     - Third attempt: latches whose weak keeper drives the stored node, matched clock pairs in the
       prescaler and on modin: 1.352 V at ff_cold, and the first divider edge came early enough for
       the VCE window to catch the bias settling (1.47 V at tt). Fourth attempt: a local rail in each
       cell through an rppd with a bleed and a MIM decoupling capacitor: 1.312 V at ff_cold (every
       cell pair within 1.31 V), but at ss_hot the rail's 3 to 9% drop delays cell 4's modout by about
       160 ps and the chain miscounts at 5 GHz. Not fixed.
   * - Corner supplies were never applied in the block benches.
     - Each deck set .param vdd=1.2 vddh=3.3 after the corner's header, and the later value won, so
       ss_hot and ff_cold ran at 1.2 V and 3.3 V.
     - The decks take vdd and vddh from the corner (vco, div, dtc, ldo, ldo_ripple, outbuf). The
       pfdcp decks still set them.

Detector, pump and pulse shaper
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A 200 uA single-finger source gave 12 uA.
     - Single-finger kit MOS wider than about 10 um.
     - Fingers of at most 5 um.
   * - Dead zone from -65 to +90 ps.
     - A 1 um NAND and a pass gate at the pump inputs swallowed pulses shorter than about 90 ps.
     - A 4 um NAND drives the pmos switch directly and an inverter drives the nmos switch.
   * - The held output rose to 0.34 V.
     - A 0.5/1 um hold inverter arrived 60 to 80 ps late.
     - A 1.5/3 um hold inverter, with a weak re-arm device.
   * - Both latches stopped at the metastable level, about 0.72 V, giving no charge near zero phase.
     - The NOR reset came before the race between the latches resolved.
     - A cross-coupled nmos pair on the outputs and a slower NOR. The cost is a large charge step at
       zero phase (step_ps), which is open.
   * - Ties went to Dn.
     - Only Up loads the error-sign flip-flop.
     - A dummy gate load on Dn.
   * - The error-sign flip-flop sampled 500 ps late.
     - A delay chain of 0.5 um channels.
     - 0.13 um channels.
   * - No detector pulse from the divider path in the closed loop.
     - The divider's output is high for one oscillator period, and the pulse cell ended its pulse
       on a delayed copy of its input, which a 225 ps input never reached.
     - The pulse cell ends its pulse from a delayed copy of its own output through a small latch
       that the input's high level clears; both detector inputs still use the same cell.
   * - The charge curve stepped by 232 ps of equivalent phase at zero (bang-bang gain).
     - The cross-coupled nmos pair let only the first output pulse, for the whole reset delay.
     - The pair is gone. Near zero both latches set, both outputs pulse and a shared NOR resets both,
       so the net charge follows the phase error (zero_jump_ps 1.28 ps at tt, pfdcp bench,
       schematic).
   * - With the linear detector the curve crossed zero 40 ps off (pfdcp bench at tt, schematic).
     - The pump's dn side broke before it made: its dump switch opened one stage before its output
       switch closed, sd sank while both were off, and the output switch then drew that charge from
       vcp, 8.4 fC a pulse (a dn pulse of 200 ps read as 249 ps).
     - The dn dump switch is driven one stage after the output switch, as on the up side; a 200 ps
       pulse now reads 208 ps up and 210 ps dn (pump alone at tt, schematic).
   * - Both outputs gave runts of 0.14 V at zero phase, with a slope of 4.8 times the pump current.
     - The shared NOR reset the latch nodes before they had risen.
     - An inverter of delay between the NOR and the reset nodes, and a wider set stack.
   * - Outputs stuck high for a whole cycle from 150 ps of phase error on.
     - A static NOR released the reset as soon as the first input returned high, so the still-low
       input set its latch again.
     - Each side's reset node is set by the shared NOR and held until the side's own input
       returns high.
   * - The slope near zero was 1.3 to 1.6 times the pump current (zero_jump_ps 1.5 to 3 ps).
     - The leading side's hold reached the lagging side's set stack during the reset, so the lagging
       node fell faster than the leading one, and small output buffers had not settled within the
       pulse.
     - The set stack is blocked by a NAND of the other side's delayed set and the side's own reset,
       so both stacks are off while they reset, whatever the hold's timing; the hold is two
       inverters late; output buffers of 4/2 and 8/4 um.
   * - The first bbpd on the linear detector missed the sign of steps up to 2 ps.
     - Its request latches rose 70 ps after the outputs, the mutex then hung metastable, and the
       clear came before it resolved.
     - NAND request latches set from an input inverter, a threshold filter on the mutex, buffered
       grants into the sign latch and a clear delayed by three inverters.
   * - The sign of a -0.5 ps step is still missed at tt (sign_missed 1, pfdcp bench, schematic).
     - The bbpd's requests reach the mutex about 0.6 ps earlier on the up side in the bench, though
       the outputs cross at the same time within 0.1 ps and the bbpd alone resolves 0.2 ps either
       way; the cause is not found yet.
     - Open; the row stays pending.
   * - make curve stops with a time step too small on the held pump's source (at 282 ns, the
       8 ps point, with 5 ps steps under trap and under gear; at 47 ns with 4 ps steps), so the
       full-resolution curve has no result yet.
     - Not found; the bench's own 53-point run of the same circuit completes at all three corners.
     - Open.

DTC
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Range 3.5 times too large (1195 ps).
     - One smallest MIM per LSB made the unit far too heavy.
     - A unit of 8 LSB, with the three lowest bits as fractions through series capacitors.
   * - DNL of 2.6 LSB at mid code.
     - One scaled switch per bit group does not load exactly n units when off.
     - One switch per unit capacitor.
   * - Errors on the lower bits.
     - Delay per unit differs by up to ±8% between taps.
     - Bits 5, 4 and 3 placed on taps measured near the average, with trimmed MIMs.
   * - Fractional bits 5 to 9% light.
     - They sat on the weak last tap.
     - Moved to tap 5, with the series MIMs sized by simulation.
   * - The code-stepping range bench read 665 ps at ss_hot against 752 ps from the 54-code curve.
     - The code changed 1.05 ns after the input's falling edge, before the full-scale output edge,
       which comes 1.49 ns after it at ss_hot.
     - 4 ns cycles with the change 2.2 ns after the falling edge (752.1 ps at ss_hot, 471.0 ps at tt,
       as the curve), and no figure when the edge comes later.

Regulator and output buffer
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Output pair VCE of 1.50 V in the buffer.
     - The tail node dipped at every crossing of the bases.
     - 1 pF on the tail node and the level shift cut to 0.22 V.
   * - Input pair VCE of 1.47 V in the buffer.
     - The same dip on the input tail.
     - The base bias raised to 1.9 V.
   * - Buffer rise time of 72 to 76 ps.
     - The input pair saturated.
     - First-stage swing cut to 0.35 V a side.
   * - Bandgap stuck near zero current.
     - The start-up sensed the bias branch, which was already running.
     - The start-up senses va with an HV nmos against a weak pull-up.
   * - Start-up chattered and stopped the transient.
     - The start-up pulled the mirror gate directly.
     - It lifts the amplifier output through a follower.
   * - Supply rejection of 10 dB at 1 MHz.
     - The 1 mm by 0.45 um pass device had gm ro of only 23.
     - A 6 mm by 1 um pass device, a 1:25 mirror gate driver with cascode, and a PI error amplifier.
   * - Rejection stuck near 20 to 25 dB.
     - The driver cascode gate at 1.24 V left the driver in triode.
     - A long bias diode lifts the cascode gate.
   * - vreg drifted +0.23 V from -40 to 105 C.
     - R2/R1 of 10.
     - Ratio set to 5.9.
   * - Start-up of 14 us.
     - A 60 pF integrator settled slowly.
     - A 15 pF integrator, with a 250 uA minimum load that keeps the loop stable at no load.
   * - Start-up from enable of 5.51 us at ss_hot (4.36 us at tt, 3.44 us at ff_cold), against the
       2 us of the lock-time budget.
     - The 15 pF reference filter on the 61 kOhm reference resistor settles with a 0.92 us time
       constant.
     - Halving the filter to 7.4 pF gave 4.30 us at ss_hot but only 29.9 dB of rejection there, so the
       filter stays; the sequencer's 8 us wait covers the slowest corner.

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The transient's operating point failed with the whole loop.
     - The divider chain has no operating point of its own (see above).
     - The loop bench forces the chain's nodes at the operating point to the state that a short
       power-up run of the chain reached, and releases them at the start of the transient.
   * - The regulator output fell 0.25 V in the first 20 ns of the loop run.
     - The enable came from the logic's output bridge, which is undefined at the operating point,
       so the regulator began half disabled.
     - Static register bits come from kit tie cells and the bridge's undefined level is low.
   * - The divider counted 28 where the accumulator asked for 29, so the loop settled with the
       divider 1.2 to 1.6 ns early (an average divide value of 29.33 on N = 29.6875).
     - XSPICE's co-simulation model has a default output delay of 1 ns, which moved p to within
       0.6 ns of the divider's edge, later than cell 1 can read p0.
     - The logic's output delay is set to 10 ps. The hazard itself stays open: a phase error
       beyond about 2.3 ns during acquisition still moves p into that window.
   * - The accumulator never left its reset state in the loop run.
     - Reset was released before the logic's first clock edge; with no edge during reset, the
       registers stayed unknown and the bridge showed them as low.
     - Reset now spans the first clock edge. The reset test of the logic is still to come.
   * - vctrl jumped by 0.2 V in the first 10 ns of the loop run.
     - The operating point left the detector's Up latch set, so the pump sourced current until
       the first reset event.
     - The detector's outputs start idle.
   * - Calibration found no band at ss_hot and ff_cold.
     - It stepped one band at a time and gave up after four, while those corners need up to five.
     - It jumps by the number of band steps that the frequency error spans.
   * - The DTC range was 274.8 ps at ff_cold, and its bench read a negative range at ss_hot.
     - The taps were too strong for the fast corner's margin, and at ss_hot the full-scale edge fell
       after the bench's 2.7 ns stop time.
     - Tap inverters of 1.3/2.6 um (296.4 ps at ff_cold, dtc bench, schematic), and a 3.8 ns stop.
   * - The output buffer's rows gave no figure in sign-off.
     - Its bench fed vreg from a source and never used the corner's vdd.
     - The bench runs the buffer from the regulator, enabled from vdd, and forces vreg to its +3%
       value only for the VCE run.

   * - The preset vctrl was about 12 MHz off the loop's own, so a 400 ns run ended still settling.
     - The oscillator was measured over 4.5 to 9 ns of a 12 ns run, while its varactor and bank bias
       nodes settle with time constants near 100 ns: at tt the frequency rises from 4451 to 4469 MHz
       over 300 ns at a held vctrl.
     - A 200 ns run at the band gives the settled slow nodes; short runs with them preset drift
       0.02 MHz/ns, and the secant search and the ten-cycle run start from them.
   * - A second co-simulation in the settling deck stopped with "This VVP simulation has already run".
     - Icarus runs once a process, so the logic and a divider cannot each have their own.
     - One Verilog top holds the accumulator wrapper and the behavioural divider.
   * - The settling run printed about 100 "time reversal" errors from the Icarus shim.
     - When ngspice rejects an analog step after Icarus has moved on, Icarus cannot step back and takes the
       oscillator's edge up to a few ps late, which moved the divider's output edge with it.
     - Icarus only counts and arms; a flip-flop clocked by the oscillator gives div its edge, so a late
       count cannot move it. The bench prints the count of reversals.
   * - The settling run took 346 s of the bench's 900 s at tt.
     - XSPICE cuts trtol to 1 where code models run, so the transistor edges take many small steps.
     - SPICE's own trtol of 7 cut it by 28%, but the behavioural divider then lost an oscillator edge
       now and then (a whole tank period in the phase error), at a 100 ps and at a 50 ps ceiling alike.
       The run keeps XSPICE's trtol and runs 130 cycles; it fails on any such slip.
   * - At ss_hot the settling run's first two divider pulses never left the DTC.
     - At the operating point the plates of bits that are off sit at 0 V; the first falling taps pull
       them below ground, which turns their switches on backwards and slows the taps past a pulse one
       oscillator period wide. After two pulses the plates reach their periodic level.
     - Both runs start the DTC from its state after five divider pulses of a short run of its own.
   * - A false detector edge 0.4 ns into the run pumped up for a whole period, and the ten-cycle run
       drifted from +28 to -128 ps as the oscillator ran 19 MHz fast.
     - The reference buffer's coupled input sits at its switching point at the operating point and
       resolved either way.
     - The reference starts high with the buffer's input preset to its high half's level, and its first
       fall, half a period before the detector's first edge, is the logic's first clock.
   * - The ten-cycle run stopped with a time step too small in the oscillator's HBTs at its start.
     - Presets of the coil and tail nodes from transient averages disagreed with the inductors' DC current
       at the operating point, and the divider chain's input nodes were forced to the sine's instant.
     - Only the oscillator's slow bias nodes and the regulator's slow nodes are preset; the DC-path and the
       chain's input coupling and bias nodes start from the operating point.
   * - At ss_hot the 16 ns alignment run gave no detector edge; at ff_cold the operating point failed
       with the regulator's forced nodes.
     - At ss_hot the DTC swallowed the first divider pulses from its operating point (above); at
       ff_cold the regulator's nodes came from an operating point of a different load.
     - The DTC's periodic state is preset; the regulator's slow nodes come from the settled tank run at
       full load, and the reference is placed from the first divider edge of a short run of each deck.

   * - At ff_cold the ten-cycle run stopped with a time step too small in the oscillator's HBTs at
       about 30 ps.
     - The divider's start state held the inner plates (node 1, 55 mohm behind the terminal) of its input
       coupling capacitors at the chain run's sine instant, so the operating point forced the tank 0.35 V
       apart against its 1.2 ohm coils: they started with 140 mA, seven times the oscillator's peak current
       (the tt run's operating point showed the same). A supply filter plate also forced vreg.
     - The divider's state leaves every capacitor's inner plate to the operating point. The run now
       starts at ff_cold: 29.2 ps in the first cycle, 14.7 ps in the tenth, no count or bbpd error
       (29.0 and 27.9 ps at tt; loop bench, schematic).
   * - With the tank no longer forced, the ten-cycle run's first divider edge came 2 ns early at ff_cold,
       too early for the reference's start.
     - The tank grew from its bias for 1 ns; meanwhile the chain's first stage ran free at about 10 GHz.
     - The tank starts at full swing at a rising zero crossing, where the coils carry their peak current:
       the presets hold the coils' peak drop (from the settled tank run) across the tank, and the divider's
       state is taken at the chain run's matching crossing. The first edge then comes at 5.4 ns as placed.
   * - The ten-cycle run gave charges of the wrong sign in 3 of 10 cycles at tt and 4 at ff_cold, all
       at errors of 23 to 30 ps, with charges swinging ±12 fC from cycle to cycle in step with the
       modulus pattern.
     - The charge measure: vctrl carries about 10 mV peak to peak of the tank's swing through the
       varactors, and each cycle's charge was read from instantaneous capacitor voltages, at a tank
       phase that moves with the fraction.
     - Each bound's charge is the mean over eight tank periods. The loop bench then gives no wrong sign
       at tt, ss_hot or ff_cold (charges of 0.9 to 11 fC, rising with the error).
   * - The idle detector presets of both runs were ignored.
     - They named the earlier detector's nodes, which ngspice drops with only a warning.
     - They name the linear detector's set latches and buffers, and a preset on a missing node fails the run.

   * - At ss_hot the settling run's divider pulses stop reaching the detector after the first (5 of
       131 cycles paired), and vctrl runs to 1.1 V.
     - The DTC passes no pulse one oscillator period wide (225 ps, as the divider's chain gives) at
       codes of 128 and above at ss_hot, and 3 of 5 at code 0; pulses of 450 ps pass at every code
       (a DTC run of five pulses a code, ss_hot, schematic). The ten-cycle run on transistors shows the
       same: 11 divider edges, one at the detector. The dtc bench fed 1.2 ns pulses, so it never
       showed this.
     - A static CMOS stretch stage after cell 1's converter: div rises with cell 3's mod-out and falls
       with cell 1's, through a NOR and an inverter (122 ps at ss_hot). A latch blocks the set from
       when cell 1's pulse rises until cell 3's mod-out falls, which at 5 GHz comes after that pulse
       falls. div is high for 0.68 ns at ss_hot and 4.45 GHz. The rising edge comes after the code
       change, so it still sets the floating plates before the measured edge; a self-timed release
       after the falling edge would not. The dtc bench feeds 0.65 ns (all 36 pulses of 12 codes pass at
       ss_hot, schematic), and the settling run's behavioural divider holds div high for three periods.
       Loop bench at ss_hot (schematic): residual 3.54 ps over 131 settling cycles, agreement 17.7%,
       count_errors 0 and sign_errors 1 of 10 in the ten-cycle run.
   * - With the stretch stage, divider_mos_stress reads 1.344 V at ss_hot (1.247 V before) and 1.545 V
       at ff_cold (1.376 V before), and fmax at ss_hot falls from 6.0 to 5.0 GHz (not fixed).
     - Inner nodes of the stage's series stacks float at a rail and are kicked past it by gate
       coupling: at ff_cold the NOR3's inner node reaches 1.54 V and the AOI's -0.26 V. At 6 GHz the
       block arrives after cell 1's pulse ends at ss_hot.
     - Tried: in next to vdd in each pull-up, so that inner nodes discharge before the later inputs
       switch, and 3 fF MIMs on setb and used: still 1.44 V and -0.27 V at ff_cold, and the MIMs cut
       div's high time to 0.36 ns at ss_hot and 5 GHz. Open.

Noise estimate
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - .noise stopped with "Too many iterations without convergence" after an operating point that
       had converged.
     - The input source of .noise had no AC value.
     - Every .noise input source carries ac 1.
   * - The second and later .noise runs of a deck wrote the integrated noise instead of the spectrum.
     - ngspice numbers its plots unevenly once dc and op plots come between, so a plot named by
       number was missing.
     - Each spectrum is written after setplot previous, which is the spectrum of the last .noise.
   * - The oscillator's ISF had a mean of 35% of its rms value.
     - The varactor gates' bias network still settled after 10 ns (time constants of tens of ns),
       so the period drifted under the kicks, and kicks of one sign cannot be told from that drift.
     - Kicks alternate in sign and the fit takes a slow quadratic trend; the mean fell to 1%.
   * - The first reference edge of the edge-noise run was slow (1.1 V/ns at the first inverter).
     - The AC-coupled reference buffer starts at its self-bias, so a single low pulse only returned
       its input to the threshold.
     - The reference starts at mid-rail, the mean of its square wave, and falls before the edge
       that is measured, which gives the swing of steady state.
   * - The DTC taps' noise fell only as f^-0.9 up to 100 GHz, so its folded sum did not converge.
     - The switch resistance of the tap capacitors stays in the node's noise above the tap's pole.
     - Each node's density is read through an aperture of vdd over its slope, since an edge
       averages faster noise over its own transition.
   * - The oscillator's transient failed at ss_hot.
     - The deck was judged failed on ngspice's warning of a singular matrix during the operating
       point, from which gmin stepping recovers.
     - Only ngspice's errors and aborted analyses fail a noise deck.
   * - The DTC path gave 0.33 ps of the 0.57 ps total at tt, nearly all of it flicker below 1 MHz.
     - The node's noise voltage at mid-rail over its slope counts the stage's full small-signal gain
       (30 kohm at a DTC tap), which an edge passes in about 100 ps. A DC current of 2 uA into tap 3
       moved its edge by 567 fs, so the estimate was about 100 times too high in power there.
     - The edge noise is the node's short-circuit noise current times the crossing's sensitivity to
       charge, transition time over C times slope (316 fs/uA at tap 3 against 283 fs/uA from the DC
       current); the voltage estimate is kept as an upper bound.

Loop model
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Fractional spur of -26.2 dBc at tt, the largest tone near 12 MHz on every channel of the
       sweep, and a phase error of 3 to 5 ps rms in lock (model bench, blocks on schematics).
     - The detector's charge curve climbs by about 85 fC, 0.4 ns of equivalent phase, between
       -5 and +0.4 ps, so the detector acts as a bang-bang detector and the loop holds a limit
       cycle of about ±7 ps at 11 to 12 MHz. The DTC and LMS are not the cause: LMS holds the gain
       within a quarter of a code of one oscillator period.
     - A detector that is linear through zero (review finding L2). With the measured curve
       replaced by a linear one and every other block as measured, the same sweep gives -45.9 dBc at
       tt, so the row stays pending until the detector's redesign lands.
   * - Bandwidth of 10.8 to 14.4 MHz and a margin of -1.4 to +0.8 degrees at tt, at the ends of
       every band (model bench).
     - The same step: over the in-lock errors of a few ps the curve's gain is 10 to 15 times the
       pump current, and the unity-gain frequency lands on the limit cycle.
     - The linear detector; with the linear curve substituted the model gives 0.88 to 1.03 MHz and
       57 degrees at tt.
   * - The first sweep's window-end channels sat at 0.52 and 0.77 V.
     - N = 30.0031 was forced into the bands nearest each end, but bands are about 0.25 V of
       vctrl apart, so no band put it near 0.30 or 0.85 V.
     - The window-end channels are the middle channel's band at 0.31 and 0.84 V, with their own
       fractional words.
   * - The co-simulation of the sweep's low window-end channel at ss_hot ran for minutes on one
       reference period.
     - During acquisition from the hold level the loop drove vctrl to -0.9 V, where the cubic fit
       of the tuning curve gave an oscillator far above its range, with millions of divider edges in
       a period. The model has no pump compliance, so vctrl can leave the rails while out of lock.
     - The tuning curve is held flat beyond its measured vctrl range (0.25 to 0.9 V), with zero
       gain there. The channel then locks at 0.31 V. vctrl still passes the rails during acquisition,
       which the circuit cannot do, so acquisition in the model is only an estimate there.
   * - Bandwidth of 1.20 to 1.37 MHz at tt, 1.20 to 1.46 MHz at ss_hot and 1.26 to 1.57 MHz at
       ff_cold, with the linear detector (model bench, blocks on schematics).
     - The linear detector's charge curve rises by 1.32 times the pump's DC current per unit of
       phase at tt, because the two outputs' widths differ by more than the phase error. The pump
       code was chosen for a detector gain of exactly Icp.
     - The oscillator gain reference that the pump code aims at is divided by the detector's
       gain, the slope of the corner's curve within 10 ps of zero over the pump's DC current.
   * - Lowest bandwidth 0.844 MHz at tt against 0.938 MHz before, once the sign's threshold ramp
       was read in the charge deck (model bench at tt, detector and pump extracted).
     - Within 15 ps of zero the deck now steps the phase by 0.5 ps, so each pair follows one of
       almost the same phase, where the old grid's larger steps left more of the last pulse in
       the pump's inner nodes: the curve at the same phases is 1 to 5% steeper (-4.56 against
       -4.34 fC at -12 ps). The detector gain rose from 1.318 to 1.365, which lowered the
       oscillator gain reference from 12 to 11 and the pump code by one.
     - Open. The new curve is nearer the loop's slowly changing errors in lock, so it stays; the
       bandwidth at ff_cold (0.828 MHz before) needs the model bench there, and the reference
       gain (REFERENCE_KVCO_HZ_PER_V) may need centring again.
   * - The sweep from the reset preset stopped every run with cal_done after the record had begun
       (model sweep at tt with the calibration's coarse gears).
     - The run-in of 3000 cycles was set for a preset computed from the DTC curve; from the reset
       preset cal_done rose at cycles 4843 to 7627.
     - The run-in is 10000 cycles, 19% beyond the latest cal_done measured (8395 at ff_cold).
   * - With the logic's later trim windows (64 settling and 128 counted cycles) cal_done rose at
       cycle 10609 at ss_hot (window's high end, lock before trim 25 ps below the threshold),
       after the run-in of 10000.
     - The trim's first coarse window read the sign mostly high and stepped to +32 where -29 was
       needed, so the search ended at 0 and single steps of one code a window (192 cycles) took it
       to -31 by cycle 9110; the other runs' cal_done rose by cycle 6144.
     - The run-in is 14000 cycles.
   * - lms_gain_error of 0.784% at tt (N = 29.99967) and 0.616% at ss_hot (N = 29.9969) against at
       most 0.5% (model bench, detector and pump extracted, trim measured).
     - Sign-sign LMS matches the two sides of each wrap, so it settles where the DTC's delay from
       code 0 to the gain equals one oscillator period: 485.63 codes at tt and 305.73 at ss_hot.
       The row's reference is the curve's best-fit slope over those codes, 484.20 and 304.13,
       0.30% and 0.53% away: the chord from code 0 and the best-fit line part by the DTC's
       integral nonlinearity (its mean step over each 100 codes runs from 0.451 to 0.468 ps at
       tt). At tt the gain at cal_done (488.0) had also not settled.
     - Open: a DTC with less curvature over codes 0 to 500, or cal_done only after LMS has held its
       gain within a code for a window at its smallest stride.
   * - The charge deck's transient ran twice as long once cp_trim sat beside the pump (model bench
       at tt).
     - The trim cell's 128-unit mirrors and switches add many nodes to every time step of the
       transient, though at code 0 they carry almost no current.
     - The trim's operating points moved to the pump's DC deck, which holds vcp with a source: 11
       points at pump code 8 after the pump's own, about 40 s more of one core at tt.
   * - The charge deck stopped at 191 ns with a time step too small at vhold's branch, at tt with
       cp_trim in the deck and at ff_cold without it (model bench).
     - The pair of 6 ps on the threshold ramp, after one of 5.5 ps, with the ideal source straight
       on vcp; the old grid's pair of 6 ps followed one of 5 ps and ran.
     - One ohm between vcp and its source, which moves vcp by about 0.2 mV during a pulse: a run
       to 195 ns at ff_cold then passed, as did one with a 4 ps largest step, which took 24% more
       time points.
   * - Bandwidth of 1.096 to 1.492 MHz at tt against at most 1.25 MHz, with the redrawn pump and the
       trim (clean-clone model bench of 5e39dab, detector and pump extracted); 0.93 to 1.14 MHz at
       ss_hot and 0.905 to 1.03 MHz at ff_cold.
     - The gain was read about the untrimmed zero-charge point over the in-lock errors blurred by
       0.4 ps of jitter. At tt the measured curve wiggles by 0.46 ps times Icp rms about its line
       within 12 ps of zero, with a period of 2 to 3 ps (the charge deck's time steps against the
       edges; no device gives such a ripple), so a slope read over 0.4 ps ran from 0.6 to 2.3 times
       Icp at neighbouring phases. The pump code being at 0 to 2 was not the cause: at code 0 the
       same reading gave 1.37 MHz.
     - The gain is read about the sign's threshold, where the trim holds the loop, and over no less
       than 2 ps, the span the curve resolves. On the same run's blocks: 0.92 to 1.06 MHz at tt,
       0.93 to 1.09 MHz at ss_hot and 0.89 to 1.05 MHz at ff_cold, margin at least 55.4 degrees
       (deviations of 0, +-3 and +-6 ps). The codes still sit low in their range (0 to 2 at tt, 0 at
       ff_cold), so a higher oscillator gain has no code below to go to.
   * - The entry above gave the curve's wiggle to the charge deck's time steps, and said no device
       gives such a ripple.
     - Wrong: the extracted pump's replica loop rings through the whole charge-curve run, pset's mean
       over each 2.5 ns slot swinging 0.83 mV peak to peak at about 67 MHz (ff_cold, no mismatch), and
       the curve ripples with it about every 3 ps of phase. A replica four times larger, which settles,
       gave a smooth curve (Static phase error at the ends of vcp, attempt 3).
     - The 2 ps floor on the spread stays; the ringing is open in the pending list.

Detector and pump layout
------------------------

Runs are of the drawn cells: DRC and LVS through `signoff run signoff/pfdcp.toml --only drc,lvs,pex`,
and simulations of the extracted netlists (capacitance only) at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Metal2 spacing (M2.b) at every detector device narrower than 1 um; metal1 spacing and area
       (M1.b, M1.d) at the keepers.
     - The generator's gate contact sits 0.22 um past the channel, so its via stub comes within
       0.21 um of the drain and source stubs on narrow devices. On the 0.15/0.5 um keepers the
       contacts' metal1 is also under the least area.
     - Gate contacts 0.32 um out on devices under 1 um and 0.35 um on the keepers; the keepers'
       contact metal1 grown to 0.3 by 0.33 um.
   * - Metal3 and metal2 notches of 0.05 um in the detector.
     - Tracks 0.2 um wide under 0.3 um via pads, and finger gate bars thinner than the contact pads.
     - Tracks 0.3 um wide; gate bars as tall as the pads.
   * - NWell enclosure (NW.e) at the detector's well ties.
     - Ties at the cell edge, inside the well's 0.24 um enclosure.
     - Ties 0.25 um inside the cell edge.
   * - refi loaded 4.8% more than divi in the first detector extraction.
     - Each side's NOR stack took the other side's input, so both inputs crossed the axis on
       different tracks.
     - Each side holds the NOR branches its own input drives; the crossing moved to the stack's
       inner nodes ra and rb.
   * - Sink current 8% low on the extracted pump (-271.5 uA against -294.8 uA, code 15, DC).
     - The first pump layout drew the sink units as 1.25 um fingers against 2 um mirror fingers, and
       the narrow-width effect changed the copied current; the schematic gave the same error with
       those fingers.
     - The units and mirrors keep the schematic's finger widths (5 um, NS0 2.5 um, PS0 3.75 um,
       mirrors 4 um); extracted and schematic DC currents then agree within 0.001%.
   * - The pump's ain, holdb and dump nets shorted, and tn, vss and gn0.
     - The dump capacitor's via stacks had 1.2 um metal4 pads on a column of metal4 links only
       0.5 um apart.
     - Two 0.3 um via4 pads on the link, with the metal5 strap above them.
   * - The ladder's rppd resistors were not extracted (LVS: 0 rppd in the layout).
     - Magic writes rppd without EXTBlock and reads a resistor back only where EXTBlock covers its
       body.
     - A KLayout step in the layout build copies each rppd cell's pSD to EXTBlock.
   * - Metal2 spacing on the pump's 0.3 um devices.
     - Gate and diffusion via pads came 0.19 um apart.
     - The diffusion via sits at least 0.1 um off centre and the gate via 0.05 um further out.
   * - Dead zone of 170 ps and a static charge offset of -66 ps with the first pump layout
       (pfdcp bench, pump extracted, detector schematic).
     - The switch drives ran on long parallel tracks beside their own inputs: au to bu 26 fF,
       bd to cd 24 fF, ad to bd 14 fF. The Miller coupling held bu, bd and cd short of the rails
       (cd swung only 0.72 to 1.40 V), so the dump switch never fully turned on and the pump's
       gain near zero fell to a quarter.
     - The pump redrawn in rows with each gating stage beside its switch; the largest coupling
       between the switch drives is now au to bu, 2.6 fF, and equal up and dn pulses move the same charge
       slope as the schematic (1.08 against 1.08 times Icp).
   * - Overlap of 239 ps against the comparison detector's 517 ps (0.46, row at most 0.25) and onset
       of 227 ps at tt with the first drawn detector (pfdcp bench, detector extracted, pump schematic).
     - The reset nets (rnor, rnb, refi) and the hold nets carry 5 to 12 fF of wiring each, against
       about 1 fF of gates in the schematic, and they were driven by 0.5 to 1 um devices; the reset
       chain from the inputs to the latch took 220 ps against 140 ps.
     - The nor 2.5 um, its driver 5 and 3 um, the reset pull-ups 4 um and the hold path 2 um
       (overlap ratio 0.278 at tt, 0.282 at ss_hot, 0.275 at ff_cold); then the reset pull-down
       N2 from 3 to 4 um (0.244, 0.248, 0.240).
   * - Static phase error of 25.8 ps at ss_hot (2 of 20 samples past 25 ps) with the redrawn pump
       (pfdcp_mc bench, both cells extracted).
     - Equal up and dn pulses left -8.7 ps times Icp of net charge at tt against -2.7 ps on the
       schematic: the drawn dn switch drive (through the nand and one more inverter) ends later
       than the up drive.
     - The up nand 6 um, drawn as two 3 um n stacks, and the down inverter 3 and 1.5 um in place of
       4 and 2 um (-1.0 ps times Icp): 19.8 ps at ss_hot. A down inverter of 3.5 and 1.75 um gave
       27.9 ps. Moving vcp's track from beside su to beside vss cut their coupling from 5.5 to 3.4 fF
       and moved the offset little.
   * - Zero step of 2.19 ps at ff_cold (row at most 2 ps) after the pump's balance.
     - The slower down inverter narrows the charge of the shortest pulses, and a 5 um reset
       pull-down made the zero-phase pulses 83 ps wide at ff_cold.
     - The reset pull-down 4 um: 1.82 ps at ff_cold, with the overlap ratio at 0.248 at ss_hot, both
       within their rows with little margin.

Error sign and mismatch run
---------------------------

The detector and pump are extracted in these runs; the sign circuit is a schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The sign flipped at +4.75 ps on a rising ramp of phase at tt, where up's and dn's mid-swing
       crossings were equal at +3.0 ps (pfdcp bench's ramp, 0.5 ps steps).
     - Fed with equal edges the sign circuit alone decides at 0 +- 0.05 ps at tt, ss_hot and ff_cold,
       but up rises more slowly than dn (31.4 against 28.2 ps from 20 to 80%, the heavier pump gates),
       and the decision followed the edges' crossings near 0.8 of vdd: the input inverters' 1 um n
       devices and the 2 um request-latch inputs they drive switched them late in the edge.
     - Input inverters of 2 um n and p, request-latch inputs of 1 um p and 0.5 um n. In the sign
       circuit's own deck, with dn 2.4 ps faster than up, the lean fell from 1.15 to 0.71 ps; in the
       bench the threshold is 4.25 ps at tt, 5.75 ps at ss_hot and 2.75 ps at ff_cold. error_sign
       still misses the +0.5 and +2 ps steps until up and dn carry equal pump gates.
   * - The mismatch run's charge crossed zero three times with vhold stepping between the three vcp
       levels in one transient.
     - After a step of vcp the pump's own nodes were still settling 15 ns later: the six points that
       followed bent the curve by several ps times Icp, and so did the first sign steps after the next step.
     - One transient at each vcp, each from its own operating point; the sign steps once, at 0.575 V.
   * - The zero-charge phase moved by up to 1.4 ps between 20 and 10 ps maximum steps (one sample at
       tt), and neighbouring points of a 2.5 ps grid scattered by 1.5 ps times Icp.
     - Step control let 20 ps steps through the pump's pulses.
     - 15 ps steps, paid for with 2 ns slots in place of 2.5 ns: the same sample's three zero-charge
       phases came within 0.4 ps of those with 10 ps steps.

Offset trim
-----------

Runs are DC operating points of the trim beside the schematic pump, with 20 uA into iref, at pump codes
0, 8 and 15 and vcp held at 0.30, 0.575 and 0.85 V.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - 53 nA a code at pump code 8 and tt, 1.36 to 1.57 ps of lock shift a code at the detector's
       slope of 1.32 times Icp, against at most 1 ps.
     - The 16 um scaling units gave 0.26 uA each, about 1.7 times what their W/L against the
       1 um reference diode predicts, and the pmos diode had 80 units.
     - A pmos diode of 128 units: 33 nA a code, 0.78 to 0.88 ps a code at that slope over
       the three corners, vcp values and pump codes.
   * - The sink side's code grew 18% from vcp 0.30 to 0.85 V (55 to 65 nA at tt), and 15% with
       8 um sink units.
     - In weak inversion the kit's nmos gains about 3% of current for each 100 mV of drain
       voltage, even at 16 um, and the sink units' drains followed vcp.
     - A cascode at vcn on every sink unit and on the nmos diode: the sink side now moves
       below 1% over vcp.
   * - Code 0 sank 0.57 nA at ss_hot (vcp 0.85 V, pump code 0, 3.7% of a code) after the cascodes
       were steered by the sign bit.
     - An idle sink unit's cascode, gate at 0 V and source near 0.15 V, had its drain at vcp
       whenever the unit's own bit was clear, so its subthreshold leakage came from vcp. Gate
       tunnelling through 0.5 um switches also gave 0.54 nA at vcp 0.30 V and ff_cold.
     - The cascodes always on, and each unit steered at its drain by its bit gated with the
       sign bit, so an idle cascode's drain sits at vdd; 0.3 by 0.13 um switches. Code 0 now
       gives at most 0.033 nA at ss_hot and 0.002 nA at ff_cold.

Pump sources and input load
---------------------------

Runs are of the pump alone in DC (up or dn held high, vcp stepped from 0.30 to 0.85 V, pump codes 0
to 15) or of the detector and pump in the charge deck of the pfdcp bench's kind, as named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Up 12 to 16% below dn at every vcp with the first replica (pump alone, schematic, three
       corners).
     - The replica was one unit, a 7.5 um pmos of two 3.75 um fingers and a 2.5 um nmos. A 2.5 um
       finger carries 12% less current a micron than the array's 5 um fingers.
     - A replica of two units with the array's finger width: 15/1 um (three 5 um fingers) and
       5/1 um.
   * - The replica loop oscillated: pset swung 0.62 to 0.71 V and rx 0.12 to 0.47 V at tt (pump
       alone with pulses, schematic).
     - pset carries every source gate (about 1.5 pF) and rx is a high-impedance node; their two
       poles lie within a decade and the loop gain is about 50 dB.
     - A 0.6 pF MIM from pset to rx across the replica source splits the poles; the loop settles
       at all three corners at vcp 0.30 and 0.85 V.
   * - Up and dn 8.6% apart at ss_hot, code 15, vcp 0.85 V with the 8 um up switches (pump alone,
       schematic); 2.3% at code 0 with 4 um sink switches.
     - The replica matches the array at one code. The switch drop at other codes changes the
       sources' drain voltage; at code 15 and vcp 0.85 V the up source is near triode at 1.14 V.
     - 16 um up switches; sink switches 8 um with the replica's sink switch at 1.3 um, matched to
       the array's drop near code 5; bit 0's sink 2.8 um for its narrow finger. Worst 1.44%.
   * - No net charge for up leading by 5 to 40 ps with a 24 um up switch driven from the nand (charge
       deck, schematic pair, tt).
     - The nand could not pull the switch's gate low within the detector's 55 ps pulses.
     - The up switch driven through two inverters after the nand.
   * - Net charge at zero phase of +26 ps times Icp at tt and +54 at ss_hot on the extracted pair;
       dead zone 1.5 ps at ss_hot (signoff/pfdcp.toml).
     - The up dump switch was driven one stage ahead of the up output switch, so both were off for a
       stage and su charged toward vdd, then emptied into vcp.
     - The up output switch on the third stage and the dump switch on a fourth, so the up side makes
       before it breaks as the dn side does; the dn inverter resized to 6 and 3 um for equal charge.
   * - Zero step of 2.12 ps at tt (row at most 2 ps) with 16 um sink switches (pfdcp bench, pfd and
       cp extracted).
     - The wide sink switches steepened the charge curve within 2 ps of zero.
     - Sink switches 8 um (see above): 1.28, 0.29 and 1.38 ps at tt, ss_hot and ff_cold.
   * - The model and loop benches' pump DC deck took 580 s at ff_cold and 188 s at tt in a clean-clone
       CI run, after the pump gained its replica loop.
     - Every operating point of the deck starts afresh; at ff_cold direct Newton and then dynamic and
       true gmin stepping failed on every point before source stepping found it, 9 s a point.
     - The deck goes straight to source stepping (gminsteps=0, noopiter): the first three points at
       ff_cold took 2.6 s in place of 27.8 s, and the first six at tt 6.9 s in place of 18.2 s, with the
       same currents to five digits (leakage of a few pA aside).

Calibration logic
-----------------

Runs are of the logic bench, the RTL in Icarus around the model with the nominal blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Phase error of 130 ps in lock at the slow and fast DTC steps (logic bench, slow_dtc_middle and
       fast_dtc_middle, model with the RTL), with the foreground gain step run only after the trim had
       stopped.
     - From the reset preset the gain is 43% off at both corners, so a shifted edge, with the residue
       plus one, sits up to twice the sawtooth's 97 ps from the threshold while the loop re-centres.
     - A coarse foreground run at loop close, before the lock detector can declare lock, takes the
       gain to within about the lock point's offset; the fine run after the trim starts from there.
       Both cases now stay below 100 ps in lock.
   * - The trim stepped after cal_done in the trim cases: 46, 47, 46, 47 every three windows (logic
       bench, trim_plus and trim_minus, model with the RTL, noiseless sign).
     - A noiseless sign is 0 or 100% at the stop code, so the drift watch (share outside 10 to 90% for
       two windows) resumed at once and stopped again at the next reversal: a limit cycle of one code.
     - A resume that reverses at its first step goes back to the stop code and doubles the wait for
       the next (2 to 64 windows); a resume that keeps going resets it.
   * - Phase error of 171 ps in lock in the pump_offset case (logic bench, a 1 uA leakage with a trim
       step of 0.2 uA, 6.7 ps a code), a listed miss.
     - The binary search's first step of 32 codes moves lock by 213 ps with a step seven times the
       interface's largest (1 ps a code).
     - Not fixed: the case's trim step lies outside the trim cell's interface; it stays in the bench
       as a listed miss.
   * - The trim took three steps after cal_done in slow_dtc_trim_plus (45 to 48, 2.1 ps; logic bench,
       model with the RTL), which the case allows only two.
     - The search stops on the median of the sawtooth left by the coarse gain step; the fine gain step
       then shrinks the sawtooth, the mean moves, and only the drift watch put the trim right, after
       cal_done.
     - The trim checks again when the fine gain step ends, and cal_done waits for it to stop.
   * - lms_gain_error of 0.361% at ss_hot (offset -50 kHz, 303.00 at cal_done against 304.10) and a
       fractional spur of -41.12 dBc (offset +100 kHz), with the background LMS stepping the gain at
       every sparse shifted pair whose signs differ (model sweep on the clean-clone run's ss_hot
       blocks, detector and pump extracted, trim cell schematic).
     - A step every hundred cycles or so let the gain follow the DTC's local slope along the residue's
       ramp: 302.5 to 305.25 over each 3000-cycle ramp at -50 kHz, a span of 5 codes in the record.
     - The pairs vote over an epoch and the gain takes one step an epoch.
   * - lms_gain_error of 0.381% at tt (high_minus, 485.00 at cal_done against 483.16) and 0.361% at
       ss_hot (offset -50 kHz, 303.00 at cal_done), epochs of 1024 cycles and cal_done at the first
       reversal (model sweep on the clean-clone run's blocks; spur -48.10 and -46.25 dBc).
     - At -50 kHz an epoch covers a third of the residue's ramp, so its majority still depends on the
       part it covers, and a reversal came before the gain reached its balance.
     - An epoch ends at the first residue wrap after 1024 cycles, so that it spans whole ramps.
   * - lms_gain_error of 0.443% at ss_hot (offset -50 kHz, 302.75 at cal_done; low_plus 0.366% at the
       end), with background pairs only at residues below one half (model sweep on the clean-clone
       run's ss_hot blocks).
     - Pairs from codes 0 to 1.5 times the gain moved the slow corner's balance to -0.2 to -0.37%
       (analysis: -0.14 to -0.23%, against -0.07 to -0.10% with every residue); an epoch in the ramp's
       upper half had no pairs and counted as held, so cal_done rose early.
     - Pairs at every residue; an epoch counts as held only if it had votes to cast.
   * - lms_gain_error of 0.545% at ff_cold (low_plus, N = 29.4396, 789.25 at the end against 784.97),
       with shifted pairs at every gain and epochs aligned to wraps; 0.362% at tt (N = 29.9969) and
       0.214% at ss_hot (N = 29.0031) (model sweep on the clean-clone run's blocks, run-in 24000).
     - At the fast corner a shifted edge fits ten bits only below a residue of about 0.3, so the pairs
       see the DTC only from codes 0 to 1.3 times the gain, and the partner edge's own nonlinearity
       adds to it: the balance lies 0.35 to 0.84% high on channels with fractions 0.25 to 0.7 (analysis
       of the measured curve with 0.4 ps of noise).
     - At 512 codes and above, where twice the gain no longer fits, neighbouring unshifted edges vote
       instead; their balance lies within 0.2% of the slope at ff_cold on every fraction analysed.
   * - cal_done at 0.77% (high_plus at ff_cold, 774.75 at cal_done against 768.86), and no cal_done in
       32192 cycles at offset +100 kHz (model sweep on the clean-clone run's ff_cold blocks, neighbour
       votes).
     - The first background epoch carried the loop's recovery from the foreground's shifts, and the
       step it took made the next, true step look like a reversal. On a ramp the neighbours' votes add
       up to the wrap's alone, so ties are common, and a tie did not reset the stride's gear.
     - The first epoch casts no vote; an epoch held with votes to cast resets the gear.
   * - No cal_done on integer channels (logic bench lowest, n30_000 and rewrite).
     - With no wraps every epoch ran to 4096 cycles, and the warm-up epoch, a first step and a reversal
       took the calibration past the case's 17000 cycles.
     - On an integer channel an epoch ends at its shortest length.
   * - Kept: the wrap rule's lms_gain_error of 0.390, 0.625 and 0.257% at tt, ss_hot and ff_cold, with
       the rule that replaced it.
     - The earlier entries: the wrap rule balances at the chord from code 0, shifted pairs at the fast
       corner see only low residues, per-pair steps follow the ramp.
     - Shifted pairs below 512 codes, neighbouring edges above, one step an epoch aligned to wraps, cal_done
       once LMS has settled. Model sweep on the clean-clone run's blocks, run-in 24000: lms_gain_error
       0.362% at tt (N = 29.9969), 0.204% at ss_hot (low_minus) and 0.257% at ff_cold (offset -50 kHz);
       frac_spur -46.90, -45.78 and -49.47 dBc. Model bench at ss_hot (detector and pump extracted,
       run-in 28000): 0.204%, -45.16 dBc, trim_residual 0.50 ps, cal_time 147.8 us.
   * - lms_gain_error of 0.581% at tt (offset +100 kHz, 485.25 at cal_done, 487.00 at the end against
       484.19), with the background stepping on any majority and the step doubling after two epochs
       in one direction once settled (model bench at tt, detector and pump extracted, run-in 28000).
     - Near the balance a bare majority follows the noise: the gain moved by a step in most epochs
       after cal_done on every channel. At offset +100 kHz the votes stayed one way for five epochs
       after cal_done, the doubled steps took the gain to 488.00, and it held 486.75 to 487.25 after.
     - A step needs a majority of more than a quarter of the votes cast, and once settled the step
       doubles only from the fifth epoch in one direction. Model sweep on the same blocks: 0.478% at
       tt (offset +100 kHz, 486.50 at the end), 0.197% at ss_hot and 0.279% at ff_cold (high_minus);
       at tt offset +100 kHz still rose to 487.25 mid-run, see the next entry.
   * - lms_gain_error still 0.581% at tt (offset +100 kHz, 487.00 at the end) with a majority of three
       in four needed to step (model sweep on the model bench's tt blocks).
     - At offset +100 kHz the votes stay decisive up to about 487: the pairs' balance there lies
       about 0.6% above the codes a period, not a wander. The same case has trim 5 against 7 on the
       other channels and a mean error 1.15 ps above the sign's threshold. Not found in the time.
     - Open; the five-in-eight rule is kept, whose 0.478% at tt rests on where the gain ends.
   * - cal_done at cycle 27009 at tt (offset -50 kHz) against the sweep's run-in of 28000 cycles, which had
       kept 33% beyond the latest cal_done at ss_hot (model bench at tt).
     - The run-in was set from the ss_hot sweep alone; at tt this channel's LMS settles two residue ramps
       later.
     - The run-in is 36000 cycles. Model sweep, five-in-eight rule: lms_gain_error 0.478, 0.197 and
       0.279%, frac_spur -46.44, -45.40 and -49.17 dBc, trim_residual 1.16, 0.51 and 0.41 ps, cal_time
       187.8, 127.8 and 67.8 us at tt, ss_hot and ff_cold.
   * - lms_gain_error of 0.799% at ff_cold (high_plus: 775.00 at cal_done, 769.50 at the end, against
       768.86 codes a period), 0.478% at tt and 0.193% at ss_hot (clean-clone model bench of bc70aeb,
       detector and pump extracted, blocks measured in that run).
     - cal_done rose at cycle 5529, while the gain was still moving: an epoch that had votes but no
       majority beyond the dead band counts as held, and at ff_cold the neighbouring-edge votes of one
       epoch are too few to decide either way. The sweep above ran on the earlier ff_cold blocks, where
       the same case's first held epoch came later.
     - Open: a held epoch should need enough votes cast to be a decision (a count, not a share), or
       cal_done two held epochs in a row. Not built or run.
   * - With cal_done on two held epochs in a row: lms_gain_error 0.214% at ff_cold (high_minus) and
       0.193% at ss_hot, but 0.632% at tt (offset +100 kHz: 487.25 at cal_done, 484.75 at the end,
       against 484.19) (model sweep alone, the logic runs of the model bench, on the blocks of the
       clean-clone run of bc70aeb).
     - At offset +100 kHz the trim had stopped at code 5 with the sign high in 93 to 99% of cycles
       and the mean error 1.4 ps above the threshold; one code more gave a share below one half, and
       the probe went back. With the sign nearly always high, the pairs vote only on the noise's
       tail, and their balance lay at 487.5. Once the drift watch took the trim to 7 (share 15%),
       the gain walked back to 484.0 to 484.75. This was the cause of the 0.6% at this case in the
       entries above.
     - The trim stops on whichever of the last two codes had its share nearer one half. Same sweep:
       lms_gain_error 0.310% at tt (N = 29.9969), 0.134% at ss_hot (N = 29.0031) and 0.214% at
       ff_cold (high_minus); frac_spur -50.67, -45.93 and -49.87 dBc; trim residual at most 0.33,
       0.42 and 0.26 ps; the latest cal_done at cycle 18009 (tt, offset -50 kHz). Logic bench: 43
       cases, no failure, the listed miss pump_offset.
   * - No cal_done on integer channels at the fast DTC (logic bench on 6a8e8e1, fast DTC step of
       0.290 ps at N = 29.0 and 30.0, model with the RTL): lock at cycle 4048, then 20000 cycles
       without cal_done, so that calibrating stayed high, which refuses every channel write.
     - Above 512 codes the background LMS votes only with neighbouring edges, which need a fractional
       word, and an epoch counts as sampled only with one; no epoch settled, and nothing bounded the
       wait.
     - A channel within 1 kHz of an integer counts as integer: LMS keeps the coarse step's gain and
       counts as settled once the trim has stopped. A bound of 163840 cycles from loop close raises
       cal_incomplete, which keeps the loop locked and takes channel writes again. Both cases reach
       cal_done at cycle 5589 (logic bench on aabedf8).
   * - cal_done with the gain stuck at a preset of 1023 near an integer (logic bench on 6a8e8e1,
       preset_1023_fast, N = 29.0031 at the fast DTC): cal_done at cycle 7750 with the gain at 1023.0
       against 794 codes a period, 28.9% high. A GAIN_PRESET write of 1036 kept 12 with no error bit.
     - A shifted code fits only for residues below 1024 / 1023 - 1, so the fine step's fixed 1023
       cycles ended with no pairs; the neighbouring edges' votes balanced near the integer, and two
       held epochs settled LMS. The register took the low ten bits of any write.
     - The fine step ends on 512 shifted edges or four reversals at the finest stride, and within
       1/16 of an integer on nothing else, so the preset withholds cal_done and the bound raises
       cal_incomplete 163841 cycles after loop close with the loop locked; a preset written beyond
       ten bits is refused with the error bit (logic bench on aabedf8).
   * - No cal_fail in gain_rail (a DTC of 0.2 ps a code at N = 29.7) once the fine step waited for
       pairs: the gain stayed at 951 in the fine step (logic bench, during the change above).
     - At 951 codes a shifted code fits only for residues below 0.077, which N = 29.7 never visits,
       so the fine step would wait for the bound and raise cal_incomplete instead of cal_fail.
     - Beyond 1/16 of an integer the fine step hands over to the background after 16 wraps with no
       shifted edge; the neighbouring edges take the gain to its rail, and the case ends in cal_fail
       again.

Logic timing
------------

Runs are of the stock flow on the logic (make flow, or its bench in a work folder), timed at the
flow's slow corner (1.08 V, 125 C) and fast corner (1.32 V, -40 C) with a 5% derate, and of the logic
bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Setup slack of -2.62 ns at the slow corner after routing, with 77 endpoints failing and 2255
       repair buffers in 9042 cells, with setup repair over every failing endpoint; -2.48 ns and 8794
       cells with the repair bounded to the worst 5% of endpoints, as make flow now runs. Hold at both
       corners, setup at the fast corner and routing were met.
     - Three paths are longer than the 6.67 ns reference period at that corner: the DTC code's
       product of the 24-bit residue and the 14-bit gain in the same cycle as the shift's fit test
       and the modulus (8.4 ns from the gain register to p), the error sign from its port, 4.33 ns
       after the clock, through the trim's share count and compare (5.5 ns), and band search's two
       subtractions and compares in one state (0.6 ns over).
     - Met by attempt 2 below. Attempt 1 closed the timing but not the logic bench.
   * - Attempt 1 (not kept): slow setup +0.59 ns, hold +0.25 ns, fast setup +1.67 ns and hold +0.11 ns,
       no route violations, 7817 cells after placement. The logic bench then missed gain_rail, and
       after band search's close was restored it missed offset_m50khz (no cal_done within the run).
     - The product was formed in three stages from a residue four additions ahead (a carry-save tree
       of the gain's rows, then the lower half's sum and the upper half's with its carry), so the
       gain reached the code three cycles later and LMS blanked its pairs for nine cycles after a
       step, not four. The sign was registered at the port with its pair marks, the LMS step was
       taken a cycle after its decision, and band search registered its errors before comparing
       them. The near-integer cases reach cal_done at cycle 15009 (offset_m50khz) and 15010
       (offset_p20khz) of a 17000-cycle run with the present logic, after two background epochs of
       up to 4096 cycles. Four copies of the present logic that delay only the gain, by one or two
       cycles with BLANK raised to match (one of them with the registered sign and the step
       register, one with the step register alone), each missed offset_p20khz in the whole logic
       bench, and three of them offset_m50khz too. In offset_m50khz the fine run ended on the other
       side of the balance (7724 against 7732), a first background step followed at cycle 12008, and
       settling then needed a reversal or two held epochs more than the run holds.
     - Reverted. The setup row needs the pipelined product, and that needs calibration to finish
       near-integer channels with margin (a stated time bound, and near-integer channels settled
       without waiting for wraps), which is the next change to the calibration logic.
   * - Attempt 2, on the calibration that finishes or flags on every channel (cal_incomplete and its
       bound): the product in two stages from a residue two additions ahead, one cycle more of gain
       latency, pairs blanked for five cycles, band search's errors registered a cycle before the
       compare, and the sign registered in the trim before its window's sums. As a carry-save tree with
       a Kogge-Stone adder written bit by bit, Icarus ran the accumulator about 30 times slower and the
       whole co-simulation about 2.5 times slower; as whole-row nets still 1.8 times slower. Written as
       one product in the flow's default synthesis it missed the slow corner by 0.99 ns.
     - The carry-save form that met timing (+0.40 ns) costs the benches' co-simulation too much CPU,
       and one product in one cycle is too deep for the default synthesis. The operator-wrapping
       synthesis of the flow was tried as well and stopped: it ran over ten minutes in Yosys alone.
     - Kept: the product of the residue with the gain's lower half and with its upper half, each
       registered, added in the next cycle. Flow bench on revision 464d13c: slow setup +0.27 ns, slow hold
       0.26 ns, fast setup 1.57 ns, fast hold 0.105 ns, no route violations, 9327 cells; the logic
       bench passes every case but its two listed misses, and its co-simulation runs as fast as before.
   * - Slow setup slack of -0.97 ns and 17.50 mW at typical, against +0.27 ns and 15.90 mW before, after
       two constants of the offset trim's recheck changed (flow bench of c9e38ad). Settings tried on that
       logic, one at a time: setup repair over every endpoint, a setup margin of 0.3 ns, a placement
       density of 0.5 and a core utilisation of 30% each left -1.5 to -1.75 ns after global routing.
     - The flattened synthesis reshapes the whole netlist on any change, and its mapping of the DTC
       code's product came out deeper: an unrelated edit moved the path that sets the slow corner's slack.
     - Each module synthesised on its own (SYNTH_HIERARCHICAL): slow setup +0.024 ns, slow hold 0.257 ns,
       fast setup 1.627 ns, fast hold 0.106 ns, no route violations, 9964 cells, 14.50 mW (make flow on
       the logic of c9e38ad). The slow setup margin is thin; with setup repair over every endpoint as
       well it was -0.018 ns.
   * - Slow setup slack of -0.037 ns after KVCO_REFERENCE's reset changed from 21 to 12 (make flow), the
       worst path from the accumulator's started flop through the select of the product's operand.
     - started selects the fraction word as the operand in the first cycle after reset and the lead
       register after it; timed as a path that toggles each cycle, its select and fan-out buffers take
       0.8 ns ahead of the multiplier.
     - A false path from started: it rises once, at the first edge after reset, while the fraction word
       and the lead register still hold zero, so the operand does not change with it. Slow setup +0.253
       ns (worst path from the fraction word into the product), slow hold 0.256 ns, fast setup 1.584 ns,
       fast hold 0.105 ns, 9860 cells, 14.80 mW (make flow).

Bench run time
--------------

The detector and pump are extracted; the runs are at tt with the mismatch models, sample 1 unless
named, except where the bench is the detector-and-pump bench.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - With 1.5 ns slots and the inputs low for 0.6 ns, to save a quarter of the mismatch run, its
       zero-charge phases moved by -0.1 to -0.4 ps and the charge at 40 ps by -0.8 ps times Icp
       against 2 ns slots (samples 1 and 2).
     - A slot's charge depends on the slot before: the pump's inner nodes have not recovered 1.5 ns
       after a pulse, and the inputs' rise 0.6 ns after the fall came inside the 40 ps pulse's tail.
     - Slots of 2 ns with the inputs low 1 ns, as before; the time is saved by fewer slots.
   * - The fixed grid of the mismatch run (-40, -15, 0, 15, 40 and 70 ps in rising order) put the zero
       at 13.1 ps at 0.30 V, where five slots held at 15 ps carried -0.03 to -0.15 ps times Icp, so the
       zero lies near 15.1 ps.
     - Each point followed a slot 15 to 30 ps away, and the charge of a slot moves with the phase of
       the one before: at 0, -15 and 40 ps the grid's charges differed by 1.9, 3.9 and 2.8 ps times Icp
       from a 5 ps grid's.
     - The phase is steered onto the zero, and the zero read between the last two slots, 1 ps apart:
       15.10 ps. Over the 20 samples at tt the ends' zeros moved by +0.0 to +2.7 ps from the grid's.
   * - The steered edges, altered into the divider's PWL at a stop, fell between 15 ps time points, and
       the steered zero came out 0.7 ps early (14.36 against 15.10 ps).
     - ngspice makes a PWL corner a time point only when it reaches the corner before; after the last
       corner of the old PWL none was due.
     - A mark corner 0.25 ns into each slot, before its edge, in every PWL the run sets.
   * - The steering aimed 1 to 2 ps off: meas's integ gave 6.5e-16 C for a slot whose trapezoid sum
       over the same points was 3.8e-16 C.
     - Not found; meas integ disagreed with the trapezoid sum on these points.
     - The charge from the vector function integ, read at each stop.
   * - The second and third vcp ran with no stop: ngspice refused "stop when time" after an earlier run
       had passed that time ("would set breakpoint in the past").
     - The check compares with the circuit's last time, which the earlier run left at its end.
     - The stops test a clock node, a PWL source whose voltage is the run's time in nanoseconds.
   * - Four of 20 samples at ff_cold gave no figure: over the last two slots, 1 ps apart, the charge fell
       with phase or put the zero up to 2.3 ps outside them.
     - With 15 ps steps a slot's charge ripples with its phase by up to about 2 ps times Icp at ff_cold
       (one slot moved 8.1 ps times Icp for 3.2 ps of phase, the next 0.4 for 1.6); the same phase
       twice gives the same charge, so it is the step control, not noise in time.
     - The last slot steps at least 2.5 ps past the secant's zero, and the zero comes from a line fitted
       to the last three slots, allowed 0.5 ps outside them.
   * - error_sign missed two of its ten steps at ss_hot (detector-and-pump bench) with the sign steps in
       2 ns slots, read 1.1 ns after their edges, to save 7 s; 2.5 ns slots miss none.
     - Not found in the time; at ss_hot the sign circuit needs longer between steps than 2 ns.
     - The sign steps keep their 2.5 ns slots.
   * - zero_jump_ps at ff_cold rose from 1.69 to 2.12 ps, over its row's 2 ps, and by 0.18 ps at tt, when
       the detector-and-pump bench's near transient started at -20 ps and its ramp at -5 ps, with the far
       points in a transient of their own.
     - With 5 ps steps a point's charge ripples by about 0.5 ps times Icp with a period of 5 ps in phase,
       and the ripple follows the slots ahead; the row's margin at ff_cold lies within it.
     - The near transient runs the single curve transient's slots unchanged up to the first far point
       (30 ps); only the points from 30 ps up run apart, at 20 ps steps.
   * - The charge curve moved by up to 2.5 fC between -140 and -50 ps with slots of 2 ns in place of
       3.33 ns (model bench's charge deck at tt, detector and pump extracted, 5 ps step), tried to
       cut the deck's time.
     - The pump's inner nodes have not recovered from one pulse when the next pair comes, so the
       charge of a slot depends on the slot's length.
     - Not taken: the slots stay half a reference period. The deck's time was cut by its step
       instead (10 ps maximum) and by reading the threshold on the curve's own points.
   * - The pump's DC deck took 365 s of CPU at tt, six times longer than before, with the 16 pump
       codes on one dc sweep whose code bits followed the swept voltage (model bench's pump deck).
     - The sweep's 242 points took about 1.5 s each, more than an operating point from scratch: the
       bits' changes between codes take the pump through half-switched states, where the last point
       is a poor start (not examined further).
     - The codes stay operating points, 32 at about 0.9 s each; only the vcp and trim points moved to
       sweeps, which took the deck from 61 to 37 s.
   * - Lowest bandwidth 0.815 MHz at ss_hot against 0.926 MHz from the earlier curve read with the same
       code (model bench at ss_hot, detector and pump extracted), with the charge deck at a 50 ps
       maximum step and trtol 1.
     - The larger step moved the curve within 5 ps of zero by 0.25 to 0.45 fC and at 220 ps by 1.7 fC
       against a 5 ps run on the same grid, which lowered the detector's gain at the threshold by 12%.
       At tt the same step had kept the points within 0.6 fC, so the check at one corner missed it.
     - A 10 ps maximum step with the default trtol: within 0.1 fC of the 5 ps run at ss_hot, the gain
       within 1%, at about 60% of the 5 ps run's time.
   * - .ci/run in a clean clone of b2f3f57 printed 202.5 core-minutes against 200 (189.1 on bc70aeb),
       run while three other simulations shared the eight cores; each bench took about 5% more than
       before (model bench 501, 501 and 497 s; loop bench up to 1675 s).
     - The new trim and LMS rules left the sweep's run-in of 36000 cycles twice the latest cal_done
       (18009 cycles), and the sweep runs in every model bench and again in its fault's three runs.
     - Tried: a run-in of 24000 cycles, 33% beyond the latest cal_done as before; the sweep took 173 to
       178 s in place of 231 to 253 s on the same blocks, every row still met. The clean-clone .ci/run
       of acdd405, with the machine otherwise idle, then failed its fault dtc_bit9_capacitors: with the
       DTC's step at code 512, cal_done came at cycles 24007 and 30010 at ss_hot (offset +100 kHz and
       -50 kHz), after the run-in, so that corner gave no spur figure (-16.4 and -18.8 dBc at tt and
       ff_cold). The run-in is 36000 cycles again. The same run printed 225.2 core-minutes: on decks
       unchanged since bc70aeb the loop bench took 1748, 1705 and 2016 s at tt, ss_hot and ff_cold
       against 1396, 1321 and 1594 s, and the model bench's measurements 240 to 258 s against 207, so this machine's speed
       varies by 20% or more between runs, more than the budget's margin. Open in the pending list.

Loop bench run time
-------------------

Runs are 20-cycle cuts of the loop bench's settling deck at tt (CI decks of revision 5e39dab, detector
and pump extracted), one core, ngspice's rusage, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The settling run's oscillator at the divided rate, one XSPICE oscillator in place of the tank-rate
       oscillator and the Icarus counter, cut no time points: 5175 accepted and 1670 rejected against
       5184 and 1683 (100 ps ceiling).
     - The transistor blocks' edges set the steps: about 250 points a cycle, 175 of them within 1.4 ns of
       the detector's edge, and the oscillator's events fell where the solver stepped anyway. Device load
       is 90% of the run.
     - Kept, since Icarus no longer counts tank edges, with KLU (9% less time) and a 250 ps ceiling
       (4777 points, errors within 1.2 ps of the 100 ps run): 599 s at tt for the whole settling run
       (loop bench, 130 cycles), residual and agreement within 0.1 ps and 0.2 points of the CI run.
   * - SPICE's own truncation tolerance (trtol 7, through xtrtol) halved the run's time (64 s) but
       moved the divider's first edge at the detector 13.7 ps later and the errors by 2 to 22 ps.
       trtol 2 and 3 cut 13% and 22% and still moved the errors by up to 6.2 and 8.5 ps.
     - The DTC's edges follow the truncation tolerance.
     - Not used: the settling run keeps XSPICE's trtol of 1.
   * - Gear (second order) took more points than trap: 6806 accepted and 2499 rejected.
     - Not looked into.
     - Trap kept.
   * - The ten-cycle run and its probe each spent 38 s of one core at tt on the transient's operating
       point: 712 iterations of dynamic gmin stepping at about 53 ms each, ten times a transient
       iteration. Source stepping alone (gminsteps=0 and noopiter) failed.
     - Direct Newton fails from the presets alone, and an iteration of the operating point loaded the
       devices in about 50 ms, against 5 ms in the transient.
     - The run's operating point starts from the probe's first point as nodesets (the same circuit and
       presets): 9.4 s. KLU refuses a nodeset on a node with no diagonal entry (the reset source's node
       and the output buffer's top1 between kit resistors), so those two are left out. The ten-cycle
       figures at tt and ff_cold are those of the CI run to the last digit given.
   * - With a 4.4 ps ceiling in place of 4 ps for every oscillator run (50 steps a tank period at the
       channel), the first tank run at tt stopped at 44 fs with a time step too small at the tuning
       source's branch (loop bench at tt).
     - The tank's start from its operating point is fragile to the first steps, a hundredth of the
       ceiling.
     - Not used: 4 ps kept.

Static phase error at the ends of vcp
-------------------------------------

Runs are of the pfdcp_mc bench (20 mismatch samples) and the pfdcp bench, the detector and pump
extracted, the pulse cells, sign circuit, trim and filter from their schematics; or of sample runs of
the mismatch deck at one held vcp on the extracted pump, with one group of devices' mismatch scaled to
zero, or a group's devices repeated (a quick stand-in for wider devices, not drawn).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Static phase error of 28.8 ps at tt and 26.5 ps at ff_cold (row at most 25 ps), both from
       sample 17 at vcp 0.85 V (zero charge +0.9, +1.7 and -28.8 ps at 0.30, 0.575 and 0.85 V, tt);
       22.7 ps at ss_hot.
     - With no mismatch the zero charge moves +13.8, +4.7 and -7.6 ps over the three levels: the
       switches turn on where their gates cross su or sd, which follow vcp, so the gate edges' time
       shows as charge. Sample 17's excess came from the replica's sink (its mismatch alone moved the
       zero from -28.8 to -14.6 ps), the sink array (6 ps) and about 1 ps from each other group.
       The sources' standing difference flows into dump, and at 0.85 V only the dump buffer's nmos
       half works, 20 uA with about 4.3 kohm out: dump started 32 mV above vcp, and su's charge
       moved with it at each up pulse. The transient's operating point put pset 4 mV from that of
       the pump-alone DC run, where dump lay 2 mV below vcp; the replica loop does not settle within
       the bench's 15 ns.
     - Not met; the attempt below was reverted. The row stays pending.
   * - Attempt 2, switch drivers and dump buffer: zero step 2.17 ps at ff_cold (row at most 2 ps)
       and error_sign 1 missed at ss_hot (sign threshold 0.75 ps), with the static phase error met:
       18.1 ps at tt (sample 20, 0.30 V), 19.9 ps at ss_hot (sample 5, 0.575 V), 18.1 ps at ff_cold
       (sample 9, 0.85 V).
     - The output switches' drivers three times wider (up 12/6 and 24/18 um, dn 18/9 um), the dump
       switches' drivers twice (12/6 um) and the dump buffer's nmos half at 80 uA. The steeper gate
       edges centred the zero charge and narrowed its spread over vcp (sample runs: sample 17 at
       0.85 V -19.1 ps, sample 20 at 0.30 V 12.3 ps), but they also steepened the charge curve
       within 2 ps of zero, as the 16 um sink switches did. The wider stages moved the up nand
       3.6 um out along up's track against 1 um for dn's, and au's track ran 8 um beside up (au to
       up 1.20 fF against 0.76 fF): up's edge came 0.27 ps later against dn's at ss_hot.
     - au's link moved clear of up's track (0.82 fF) and the dn nand 2.55 um further out: error_sign
       0 missed at ss_hot, but zero step still 2.20 ps at ff_cold (1.59 ps at ss_hot). Reverted. It
       taught that the output switches' drivers set the zero step, so a next attempt keeps them near
       their first widths and takes the centring from the dump switches' drivers and the dump
       buffer, with the zero step at ff_cold judged before the mismatch run.
   * - Sample runs with other factors on the extracted pump, at tt (not drawn).
     - The dump buffer four times wider alone: sample 17 at 0.85 V from -28.8 to -14.6 ps, but
       sample 20 at 0.30 V from 21.8 to 23.9 ps; the buffer's offset at 0.30 V had been pulling that
       end toward zero. All gating stages three times wider, first nand included, with that buffer:
       21.9 ps (sample 20, 0.30 V), since the nominal zero at 0.30 V stayed at 13.9 ps. The dump
       switches' drivers alone move the whole curve (two times: +7.7 and -13.7 ps nominal at the
       ends), and so do the output switches' drivers (two times: +22.9 and +4.2 ps).
     - Not drawn.
   * - Attempt 3, replica of eight units: zero step 2.31 ps at ff_cold (row at most 2 ps; 1.65 ps at
       tt, 1.12 ps at ss_hot, every other pfdcp row met); static phase error 28.69 ps at tt and 26.31
       ps at ff_cold, both from sample 12 at vcp 0.30 V, 24.90 ps at ss_hot (sample 12, 0.30 V);
       ff_cold sample 1 gave no figure, its steering at 0.85 V ending with the last three slots 9.05 ps
       apart. Detector and pump extracted; icp 214.8, 207.5 and 222.5 uA (tt, ss_hot, ff_cold), within
       0.3% of the kept pump's.
     - The replica's source and sink four times the area at the same current density (RP 60/1 um in
       twelve 5 um fingers, RN 20/1 um in four, its switches 8 and 5.2 um; 100 uA). Sample runs on the
       extracted pump with the replica's devices repeated, which keeps every sample's draws and scales
       theirs by 1/sqrt(2) and 1/2 (a group's mismatch switched off with mm_ok=0 is no such check: the
       kit's agauss then skips its draw, and every later device's draw moves, as printed delvto values
       show): sample 17 at 0.85 V from -28.65 to -23.68 and -20.34 ps (tt), from -26.91 to -21.04 and
       -18.72 ps (ff_cold); sample 20 at 0.30 V from 24.00 to 23.80 and 23.77 ps (tt), from 25.00 to
       24.80 and 24.78 ps (ss_hot); the nominal zero unmoved at every corner (+16.0, +4.8 and -5.9 ps
       at tt, within 0.15 ps). The loop amplifier repeated four times alone moved those samples by 0.2
       to 0.6 ps, ss_hot sample 20 the wrong way (25.58 ps), and tt sample 20 then gave no figure.
       Drawn, the extraction numbers the devices afresh, so every sample draws new mismatch: the spread
       of the twenty samples at 0.85 V fell from 8.37 to 7.24 ps (tt) and from 6.92 to 5.70 ps
       (ff_cold), at 0.30 V only from 5.90 to 5.72 ps, about a mean of +16 ps, and the new worst comes
       from the other groups. The kept pump's replica loop rings through the whole charge-curve run
       (ff_cold, no mismatch, extracted): pset's mean over each 2.5 ns slot swings 0.83 mV and rx's
       1.14 mV peak to peak at about 67 MHz, and the curve ripples with it every 3 ps of phase (six 2.5
       ns slots); the clean-clone run's curves ripple so at every corner, about every 18, 24 and 15 ns
       at tt, ss_hot and ff_cold. Its 1.69 ps zero step at ff_cold was read on that ripple. With the
       larger replica both swing 0.05 mV or less, the curve is smooth at 1.58 Icp a ps, and 4 ps at
       that slope read as 2.31 ps.
     - Reverted. It taught that the replica's area takes most of the 0.85 V end's excess but not the
       0.30 V end, where the nominal zero has to come toward zero; and that the zero step at ff_cold is
       met today only on the replica loop's ringing: once that loop settles, the row needs the charge
       curve's slope at ff_cold within 1.5 Icp a ps, which the detector and the output switches'
       drivers set. The replica's sink switch 1.5 and 2 times wider (sample runs, area four times, no
       mismatch, tt) centres the nominal zero but widens its spread over vcp: +14.5, +2.7, -11.7 ps and
       +13.5, +1.5, -15.7 ps. With this attempt's spreads (5.7 ps at 0.30 V, 7.2 ps at 0.85 V, tt) and
       twenty samples' worst lying about 2.2 of them out, the row needs the nominal's spread over vcp
       narrowed, not only centred.
   * - Attempt 4, dump path, first candidate (drawn, extracted): zero step 2.55 ps at ff_cold (row
       at most 2 ps; 1.69 ps before) and 1.82 ps at ss_hot, error_sign 0 missed at both (pfdcp bench
       at ff_cold and ss_hot). Sample runs at tt had met the static row: nominal zero +6.9, -0.7 and
       -8.3 ps at 0.30, 0.575 and 0.85 V; sample 17 at 0.85 V -16.6 ps (-17.9 at ff_cold), sample 20
       at 0.30 V 15.9 ps (15.4 at ss_hot); the mismatch bench was not run on it.
     - The dump buffer's nmos half four times wider at 80 uA, its pmos half's load diode AP3 twice
       its output AP4, the dump switches' drivers 1.5 times wider (up 9/4, dn 9/4 um). On the
       dead-zone deck at ff_cold (zero step 2.05 ps before) the stiffer nmos half alone raised the
       zero step to 2.47 ps (its tail alone to 2.28, its pair and mirror alone to 2.13), the
       drivers alone to 2.25 ps, AP3 alone lowered it to 2.00 ps. The dump capacitor two or four
       times larger and the buffer's offset at 0.575 V left it unchanged, so the stiffer buffer
       steepens the curve at zero phase through its current, not through dump's time constant.
     - Not kept. The dump switches' drivers stay at their first widths and the nmos half takes
       twice its tail current alone, the most that the dead-zone deck put within reach of the row.
   * - Sample runs for attempt 4 on the extracted pump (the device widths scaled in the extracted
       netlist, not drawn), tt unless named.
     - Nominal zero at 0.30, 0.575, 0.85 V before: +16.0, +4.8, -5.9 ps. The nmos half's tail alone
       at 40, 60 and 80 uA with AP3 twice AP4: sample 17 at 0.85 V -21.2, -15.2 and -7.6 ps, zero
       step on the dead-zone deck at ff_cold 2.12, 2.21 and 2.26 ps; nominal 0.85 V end -5.1, -1.4
       and +4.5 ps, since the unscaled pmos mirror runs near triode there. AP4 at 0.75 or 0.6 of AP3
       in the nmos half alone raised the nominal 0.85 V end by 2.6 and 6 ps but sample 17 only from
       -28.6 to -27.1 and -24.5 ps; with the 40 uA tail, AP4 at 0.8 took sample 20 at 0.85 V, ss_hot,
       from 16.3 to 23.4 ps. AP3 twice AP4 moves the 0.30 V end by -4 to -8 ps; three times adds
       under 1 ps more.
     - The drawn design takes the 40 uA tail and AP3 twice AP4.
   * - Attempt 4, dump path, drawn (extracted): static phase error 26.15 ps at tt (sample 20, vcp
       0.30 V; row at most 25 ps), and no figure at ff_cold, where sample 9's steered run ended with
       its zero at 10.76 ps, outside its last three slots (7.62 to 10.12 ps); the other 19 samples'
       worst there was 24.68 ps (sample 20, 0.30 V); 25.07 ps at ss_hot (sample 20, 0.30 V). The
       pfdcp bench's rows were met at all three corners: zero step 1.61, 1.61 and 1.73 ps at tt,
       ss_hot and ff_cold, error_sign 0, dead zone 0, overlap 0.232, 0.234 and 0.231, Icp at code 8
       214.5, 207.1 and 222.2 uA, as before.
     - The nmos half's tail twice as wide (40 uA) and AP3 twice AP4, the switch drivers unchanged.
       Over the 20 samples at tt the zero charge spanned -4.6 to +26.1 ps at 0.30 V and -21.8 to
       +14.7 ps at 0.85 V: sample 20 sits 10 to 20 ps high at every vcp, and samples 8 and 13 sit 20
       ps low at 0.85 V. The drawn netlist's device order differs from the one the sample runs
       scaled, so its sample 20 is another draw: the sample runs had given 17.7 ps at 0.30 V. A
       spread of 48 ps at tt leaves no centring within the row; the dump path alone does not narrow
       it enough at the zero step's limit, and what moves the whole curve of a sample is the
       sources' and sinks' standing mismatch that the replica sets.
     - Not met; reverted. It taught that the dump buffer's stiffness and the zero step trade one for
       the other at ff_cold, so the remaining spread has to come from the replica's matching.

Connections to the logic
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The logic's reset_event and prescaler[2:0] had no source on the chip. The detector's reset ended on
       an inner net of the top and the prescaler had no state port, so both inputs read low: lock never
       rose, calibration ended in cal_fail, and counts lost their three low bits (18.75 MHz steps).
     - The loop model and the logic bench made both inputs inside the model, and the loop bench's
       transistor runs drove only the accumulator, so no run took them from the circuit, and no check
       compared the top's ports with the logic's inputs.
     - An event latch beside the detector, set by its reset and cleared after the next rising edge of ref,
       and the prescaler's state (q2b, q1, q0) brought out, both carried to the top's ports. The loop bench
       counts the logic's inputs with no port and the ten-cycle run's cycles without a reset event; the
       model's event follows the latch's window measured on transistors, and the div bench checks the
       state ports' count.
   * - The event latch's first version, four long-channel inverters on ref, moved the mismatch run's
       zero-charge phase by 0.6 to 1.2 ps (pfdcp_mc, tt, samples 1 and 2).
     - Its 15 fF on ref, driven through the bench's 50 ohm, delayed the detector's reference edge.
     - ref enters the latch through two small inverters (about 2 fF); the detector benches leave the latch
       off rst, where on its own 50 ohm it moved no zero by more than 0.011 ps.
   * - With the reset event's window in the model, the model bench at tt missed lms_gain_error: 0.581% at
       offset +100 kHz, the trim stopped at code 5 with a residual of +1.18 ps (clean-clone run of
       dca269a).
     - Lock came about 150 cycles later, so the trim's search ran against another phase of the coarse
       gain's sawtooth and stopped a code from the threshold; its check after the fine gain step read a
       share of 114 of 128, inside 10 to 90%, and the drift watch kept that share.
     - The check after the gain step steps where the share lies outside 25 to 75%: code 6, residual
       +0.11 ps, gain error 0.323% (model bench at tt on the change); the logic bench has no failure.

Oscillator gain reference
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - From KVCO_REFERENCE's reset of 21 the logic chose pump codes 10 to 13 at ss_hot: 1.820 to 1.851
       MHz and 46.6 degrees at the channels of the lock runs from reset (model bench at ss_hot alone,
       9c841b0).
     - 21 is the count difference for a detector whose charge slope equals the pump current, with the
       first cut's hold levels. The measured detector's slope is 1.27 to 1.60 times Icp, and the count
       windows' mean levels lie closer than the hold levels. The benches wrote each corner's own
       reference, from an ideal 20 uA pump reference, so the reset never ran.
     - Reset 12, the integer nearest the mean of the three corners' 12.04, 11.11 and 12.46 counts, with
       the pump driven from the regulator's reference current (18.10 to 22.53 uA). From reset: 0.963 to
       1.166 MHz and at least 54.7 degrees over the three corners' lock runs (model bench at each corner
       alone, on the change).
   * - The logic bench run from the new reset on its first cut's model missed eight cases: the pump code
       fell to 1 or 2, the trim cases ended near code 75 where 47 was needed, and trim_drift, trim_beyond,
       gain_flags, preset_1023 and offset_m50khz failed.
     - The model's detector had a charge slope equal to Icp and a hold of 2 kOhm, so the reset set a loop
       at about 0.57 of its gain; the trim cases' leaks were set at pump code 8, and a leak's offset grows
       as the pump code falls while the trim's step does not.
     - The logic bench's detector gain and hold resistance are tt's from the model bench (1.427 and 4526
       ohm), and the trim checks take the needed code at the pump code in use. offset_m50khz and gain_rail
       then end after the bench's 17000 cycles (cal_done at 18010, cal_fail at 21872, in runs of 29000
       cycles) and stand as listed misses.
   * - The clean-clone .ci/run of the change above failed its fault dtc_bit9_capacitors: at ss_hot the
       sweep's offset -50 kHz run had no cal_done within the lead's cap of 36000 cycles, so that corner
       gave no spur figure (-16.4 and -18.7 dBc at tt and ff_cold).
     - With the pump codes that the reset sets at ss_hot (2 to 4, against 1 to 3), cal_done under the
       fault came at cycle 36010; the latest cal_done without the fault is 24009 (tt), so the cap was
       no longer twice it.
     - A cap of 48000 cycles, twice the latest cal_done again; the runs without the fault end at cal_done
       as before.
