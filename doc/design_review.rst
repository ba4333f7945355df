Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below is a case that they worked through and showed to fail,
with the fix taken into the plan and the test or run that covers it. A covering run marked pending is
not built yet and stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The error-sign flip-flop sampled Up against Dn. The detector holds the later output below
       switch turn-on, so in a cycle where the other output wins the flip-flop sees no edge and the
       sign sticks. LMS then drives the DTC gain to a rail and lock never comes.
     - high
     - The flip-flop samples Up on a delayed copy of the detector's reset, which occurs in every cycle.
     - pfdcp bench at every corner: phase stepped by ±0.5, ±2 and ±20 ps in turn, with the count of
       steps that the sign followed (sign_followed of sign_steps).
   * - R2
     - The held output gives the charge curve a step of Icp (td - ton) at zero phase. A race between the
       latches can make it 10 to 20 ps, which raised the worst fractional spur to -38 dBc in an
       edge-by-edge sketch.
     - high
     - The bench measures the charge curve finely around zero, the model uses the measured curve,
       and td - ton is kept as small as the dead-zone row allows.
     - pfdcp bench: curve at 0.5 ps steps within ±30 ps and 5 ps steps to ±200 ps, with the step at
       zero printed (step_ps); model fractional sweep (pending).
   * - R3
     - A square reference against a short divider pulse gives unequal Up and Dn ranges, so a 30 MHz
       start error rails vctrl; a pulsed reference instead puts the logic's clock edge inside the window
       in which the first divider cell reads p0.
     - high
     - Both detector inputs are equal low-going pulses from two instances of one pulse cell, and the
       logic runs on the square reference, half a period from the detector's edges.
     - pfdcp bench over a full reference period of phase error (wrong_sign_points); the transistor
       loop with the accumulator driving p0, p1 and the DTC code.
   * - R4
     - Band search counted at 8.5 MHz a count while a band spanned 1.4 steps, so about 30% of
       channels fell where vctrl left its window, and loss of lock searched into the same band.
     - high
     - A finer frequency count, vctrl held at the window centre during search, the nearer of the two
       bracketing bands kept, a span of at least 2 band steps, and one band toward the error on loss
       of lock before a full search.
     - Model and logic over words that cross adjacent bands (pending).
   * - R5
     - Oscillator gain varies about 2.25 to 1 over bands and tuning while the bandwidth row allows
       0.77 to 1.29 times the nominal loop gain, and rppd moves R by about ±11%.
     - high
     - Icp is the bandgap voltage across an rppd of the loop resistor's type, and its code is set from
       the oscillator gain measured at the chosen band.
     - Model bandwidth and margin rows at both extreme corners (pending).
   * - R6
     - DTC INL of 1 ps and an LMS residue of 0.2% land on one spur, which closed-loop peaking lifts to
       -39.2 dBc at N = 30.0031.
     - high
     - INL after the gain fit is budgeted at 0.5 ps, the LMS residue at 0.1%, and peaking is counted.
     - Model fractional sweep with the DTC curve of each corner (pending).
   * - R7
     - Lock waited for a balanced sign and LMS waited for lock, so a preset gain 20% off deadlocked
       both; on integer channels the gain walked to a rail on the sign's offset.
     - high
     - Lock is a frequency count, LMS runs from loop close, and the gain holds where the residue does
       not cross one half.
     - Logic bench with the model on integer and near-integer channels (pending).
   * - R8
     - A CML latch with its data pair driven from a follower puts two VBE across the off transistor
       (1.71 V at tt, 1.88 V at ff_cold), an npn input in cmos2cml sees 2.26 V, and p0 and p1 had no
       converter.
     - high
     - Data pairs are driven from collectors, followers only shift the clock, cmos2cml has HV MOS
       inputs or a cascode, and p0 and p1 have their own converters.
     - div bench: VCE of every npn13G2 including converters and every LV MOS terminal pair while p0
       and p1 toggle.
   * - R9
     - At the cap_cmim wcs corner the bank step grows 10% while a MIM-coupled varactor's span grows
       less, so a 1.4-step band span leaves 23.5 to 25% overlap.
     - medium
     - Each band spans at least 2 band steps at tt.
     - vco bench overlap between every adjacent pair of bands at every corner.
   * - R10
     - The transistor loop settles in 1.7 to 3.9 us, 0.4 to 0.9 million time steps, which could take
       20 to 60 minutes a corner.
     - medium
     - A 50 ns slice of the whole transistor deck is timed first; a behavioural settling run with ten
       transistor cycles serves wherever the extrapolation passes 25 minutes.
     - Loop bench at every corner: cpu_s_settling, cpu_s_cycles and cpu_s (the 50 ns slice is no longer
       run: the whole deck's 29 s a cycle at tt set the two-run plan).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - A static phase offset within the 25 ps row keeps the detector's error on one side, so the sign
       hardly changes, sign-sign LMS stalls and a 13.5 ps sawtooth gives about -24 dBc in band. The
       nominal charge curve hides it from the fractional spur row.
     - high
     - A pump-offset trim driven by the long-term balance of the sign, and the fractional sweep run
       with the worst offset of the mismatch run.
     - Not built: the logic and the model (pending).
   * - S2
     - The count clock is fosc/32, so 256 reference cycles give 18.75 MHz a count, not 2.3 MHz, and
       the oscillator gain measurement reads 3 or 4 counts.
     - high
     - Gate the prescaler with the count window and read its three internal bits with the counter,
       giving 2.3 MHz a count in the same time.
     - Not built: band search and gain measurement in the logic (pending).
   * - S3
     - Modulus and DTC code written on one edge can belong to divider edges one period apart; at
       N = 29.5 every edge is then off by half a period.
     - high
     - The divider bench measures which divider period a modulus write controls, and the accumulator
       pairs each code with the edge that it delays (the code is the residue before the addition whose
       carry sets the modulus).
     - Transistor loop at tt on N = 29.6875 with the accumulator driving both; div bench prints the
       modulus latency.
   * - S4
     - A count that reads the locked value in most windows asserts lock while cycles slip, and an
       edge beside a window boundary on a fractional channel reads one count off and triggers a false
       loss of lock.
     - high
     - Lock from the detector's reset event in every cycle of several windows, loss after several
       missing events, and the count used only for the sign of the frequency error.
     - Not built: lock detection in the logic (pending).
   * - S5
     - The step at zero multiplies the small-signal loop gain in lock (5 ps of excess against 1 ps rms
       of error gives about five times the gain), moving the unity-gain frequency toward 3.7 MHz and the
       margin toward 40 degrees.
     - high
     - Bandwidth and margin computed from the measured charge curve averaged over the phase-error
       distribution in lock, and a trim of td against ton.
     - pfdcp prints step_ps; the model rows are pending.
   * - S6
     - On a channel 100 kHz from an integer multiple the loop corrects each residue wrap and
       overshoots inside the half-period that sign-sign LMS reads, so the gain moves the wrong way.
     - high
     - Update the gain only in short runs beside each residue wrap, and sweep fractional offsets of
       100 kHz and below.
     - Not built: LMS in the logic and the model sweep (pending).

Review of the first loop on transistors
---------------------------------------

The first loop on transistors was read as netlists, bench decks, its lock transient, the tuning curves
and the figures of its own sign-off run. Its findings change the plan: a step at zero phase is not
inherent to the detector.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - L1
     - The whole transistor deck takes about 29 s of one core a reference cycle at tt, and settling
       needs 2 to 4 us, so a 400 ns run ended at 81 ps, still settling. At ss_hot the alignment run
       gave no detector edge and at ff_cold the transient's operating point failed.
     - high
     - Two runs at every corner: a settling run with a behavioural oscillator and divider fitted at
       that corner and every other block on transistors, and ten reference cycles of the whole
       transistor deck started in lock with a phase error.
     - Loop bench (``signoff sim signoff/polfrac.toml loop --corner X``, schematic): residual_ps from
       the settling run, 24.2 ps at tt and 8.5 ps at ff_cold; count_errors 0 and sign_errors 0 from the
       ten-cycle run at tt, power_mw 59.2 at tt. Open at ss_hot, where the DTC swallows the divider's
       one-period pulses, and for the ten-cycle run at ff_cold, whose start fails (Design failures,
       closed loop).
   * - L2
     - A cross-coupled pair on the detector's outputs lets only the first output pulse, for the whole
       reset delay, so the charge curve steps by 232 ps of equivalent phase at zero: bang-bang gain, a
       limit cycle in lock and DTC errors folded into spurs.
     - high
     - Linear through zero: near zero both latches set, both outputs pulse and the NOR resets them;
       the hold takes over beyond the linear range.
     - pfdcp bench at every corner: zero_jump_ps (row detector_zero_step) and the charge curve that
       the model reads.
   * - L3
     - LV MOS terminal pairs inside the TSPC cells reach 1.53 V at tt and 1.61 V at ff_cold against
       1.32 V, and no bench checked the oscillator's varactors and bank switches.
     - high
     - TSPC cells that keep their internal nodes within the rails, still counting to 5 GHz; the vco
       bench prints its LV stress.
     - div and vco benches at every corner: lv_vmax_v (rows divider_mos_stress and vco_mos_stress).
   * - L4
     - The regulator starts in 5.1 us against the 2 us of the lock-time budget.
     - medium
     - The sequencer waits a count set from the slowest corner's start-up, and the model's lock time
       includes it.
     - ldo bench prints startup_us at every corner; model lock_time_us from reset.
   * - L5
     - p must settle 1 ns before the divider's edge, so a phase error beyond about 2.3 ns during
       acquisition loses modulus updates, which no model contained.
     - medium
     - The model carries the divider's modulus latency and this window.
     - model lock_time_us from reset at every corner; logic bench cold starts.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - The sign flip-flop read Up at the delayed reset. With both outputs pulsing near zero, Up rises
       in every cycle, so the sign flips only at the hold's onset and LMS sees a constant sign.
     - high
     - The flip-flop decides which output rose first.
     - pfdcp bench at every corner and pfdcp_mc: sign_missed over alternating steps of ±0.5, ±2, ±10,
       ±25 and ±50 ps (row error_sign); bbpd_errors in the ten-cycle run.
   * - V2
     - Block benches took about 25 minutes on 8 cores, and with the model and loop benches the whole
       came to about 560 core-minutes against a 2-core machine's 120 minutes.
     - high
     - Coarse grids inside the benches, one transient stepping through phases or codes, time steps
       set by edges, full-resolution curves as make targets; .ci/run prints its CPU time.
     - .ci/run's printed CPU time; CPU time of each bench and corner in the README.
   * - V3
     - The hold and the NOR both drove the latch's set node, so a late hold still cleared a set latch
       and no reset time met onset, overlap, tail and dead zone together.
     - high
     - A hold that only blocks setting, so the onset equals the hold's own delay; the tail measured
       beyond the onset; the pump current from its DC currents.
     - pfdcp bench at every corner: onset_ps (row detector_linear_range), tail_margin_mv.
   * - V4
     - The ten-cycle run took vctrl from the settling run's straight-line oscillator, so a 12 MHz
       error drifts 18 ps a cycle and leaves the linear range while the count and sign rows still pass.
     - medium
     - vctrl from a secant search on the loaded transistor oscillator, within 0.5 MHz; the start
       frequency error and the errors at cycles 1 and 10 printed; the sign judged against the corner's
       zero-charge point.
     - Loop bench at every corner: start_error_mhz (0.04 MHz at tt, 0.13 MHz at ff_cold),
       phase_cycle1_ps and phase_cycle10_ps (29.4 and -7.4 ps at tt), zero_charge_ps (-2.0 ps at tt),
       with the oscillator's slow bias nodes preset from a 200 ns run.
   * - V5
     - A short reset and hold pass the jump, dead-zone, overlap and tail rows with an onset of 8 ps;
       at low vctrl the zero-charge point then sits on the step.
     - medium
     - Row detector_linear_range, and the model takes its offset from the corner's curve and pump
       currents at the channel's vctrl.
     - pfdcp onset_ps at every corner; model fractional sweep at both ends of the tuning window.
