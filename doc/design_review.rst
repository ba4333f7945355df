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
     - pfdcp bench at tt, ss_hot and ff_cold (schematic): alternating steps of ±0.5, ±2, ±10, ±25 and ±50 ps
       (sign_missed, row error_sign): 1, 1 and 0 missed, the -0.5 ps step at tt and ss_hot; pfdcp_mc
       at tt: 0 to 3 missed over 20 samples (sign_missed_mc). Open.
   * - R2
     - The held output gives the charge curve a step of Icp (td - ton) at zero phase. A race between the
       latches can make it 10 to 20 ps, which raised the worst fractional spur to -38 dBc in an
       edge-by-edge sketch.
     - high
     - The bench measures the charge curve finely around zero, the model uses the measured curve,
       and td - ton is kept as small as the dead-zone row allows.
     - pfdcp bench: curve at 0.5 ps steps within ±30 ps and 5 ps steps to ±200 ps, with the step at
       zero printed (step_ps); model bench's fractional sweep with the measured curve at every corner
       (see Runs of the model bench).

     - pfdcp bench at tt, ss_hot and ff_cold (schematic) on a 53-point curve: zero_jump_ps 1.28, 0.93 and 1.90;
       the full curve (0.5 ps within ±30 ps, 5 ps to ±200 ps) is make curve at tt, which stops on a
       time step too small so far (pending); model fractional sweep (pending).
   * - R3
     - A square reference against a short divider pulse gives unequal Up and Dn ranges, so a 30 MHz
       start error rails vctrl; a pulsed reference instead puts the logic's clock edge inside the window
       in which the first divider cell reads p0.
     - high
     - Both detector inputs are equal low-going pulses from two instances of one pulse cell, and the
       logic runs on the square reference, half a period from the detector's edges.
     - pfdcp bench over a full reference period of phase error in 250 ps steps, with the real pulse
       cells (wrong_sign_points 0 at tt, ss_hot and ff_cold); the transistor loop with the
       accumulator driving p0, p1 and the DTC code.
   * - R4
     - Band search counted at 8.5 MHz a count while a band spanned 1.4 steps, so about 30% of
       channels fell where vctrl left its window, and loss of lock searched into the same band.
     - high
     - A finer frequency count, vctrl held at the window centre during search, the nearer of the two
       bracketing bands kept, a span of at least 2 band steps, and one band toward the error on loss
       of lock before a full search.
     - Model bench at every corner: the band that search keeps for the lowest and highest channel of
       every band, with its vctrl, and lock from reset in Icarus on N = 29.0, 29.6875 and 30.4. The
       logic bench crosses adjacent bands at tt. The ramp from -40 to 105 C after lock is not run.
   * - R5
     - Oscillator gain varies about 2.25 to 1 over bands and tuning while the bandwidth row allows
       0.77 to 1.29 times the nominal loop gain, and rppd moves R by about ±11%.
     - high
     - Icp is the bandgap voltage across an rppd of the loop resistor's type, and its code is set from
       the oscillator gain measured at the chosen band.
     - Model bench at tt, ss_hot and ff_cold: bw_mhz and pm_deg at the lowest and highest channel of
       every band, with the pump code that the gain measurement sets.
   * - R6
     - DTC INL of 1 ps and an LMS residue of 0.2% land on one spur, which closed-loop peaking lifts to
       -39.2 dBc at N = 30.0031.
     - high
     - INL after the gain fit is budgeted at 0.5 ps, the LMS residue at 0.1%, and peaking is counted.
     - Model bench at every corner: fractional sweep with N = 29.0031, 29.9969 and 30.0031, the DTC
       curve of the corner and LMS in the logic's RTL.
   * - R7
     - Lock waited for a balanced sign and LMS waited for lock, so a preset gain 20% off deadlocked
       both; on integer channels the gain walked to a rail on the sign's offset.
     - high
     - Lock is a frequency count, LMS runs from loop close, and the gain holds where the residue does
       not cross one half.
     - Logic bench with the model on integer and near-integer channels (tt); model bench at every
       corner: lock from reset on N = 29.0 with cal_done and no cal_fail, and lock held without
       cal_fail over the record of every near-integer channel of the sweep. make holds (revision
       f90b5fd): N = 29.001 and 29.005 held 1 ms after cal_done on the logic bench's model with the
       linear DTC steps of ss_hot and ff_cold, all four locked with no loss and the gain within 0.15%;
       the corners' measured DTC curves are not run (pending).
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
     - Model bench at every corner: the sweep's window-end channels with lock before trim placed
       25 ps either side of the sign's measured threshold, LMS from the reset preset, and the trim
       cell's current a code measured beside the pump.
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
     - Model bench at every corner: the gain of the measured curve over the in-lock errors of each
       sweep run, and of an integer channel, blurred by the jitter estimate, gives bw_mhz and pm_deg.

     - pfdcp prints zero_jump_ps (row detector_zero_step); the model rows are pending.
   * - S6
     - On a channel 100 kHz from an integer multiple the loop corrects each residue wrap and
       overshoots inside the half-period that sign-sign LMS reads, so the gain moves the wrong way.
     - high
     - Update the gain only in short runs beside each residue wrap, and sweep fractional offsets of
       100 kHz and below.
     - Logic bench (gain updates beside wraps only); model bench at every corner: fractional offsets
       of +100 kHz and -100 kHz after LMS in the logic's RTL.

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
     - Loop bench (``signoff sim -j 1 signoff/polfrac.toml loop --corner X``, schematic): residual_ps
       from the settling run 7.04, 3.41 and 7.71 ps at tt, ss_hot and ff_cold; count_errors,
       sign_errors and bbpd_errors 0 of 10 from the ten-cycle run at every corner; power_mw 59.1 at
       tt. The ss_hot run needed the divider's output stretched before the DTC, which had swallowed
       one-period pulses, and the ff_cold run a start at full tank swing (Design failures, closed loop).
   * - L2
     - A cross-coupled pair on the detector's outputs lets only the first output pulse, for the whole
       reset delay, so the charge curve steps by 232 ps of equivalent phase at zero: bang-bang gain, a
       limit cycle in lock and DTC errors folded into spurs.
     - high
     - Linear through zero: near zero both latches set, both outputs pulse and the NOR resets them;
       the hold takes over beyond the linear range.
     - pfdcp bench at tt, ss_hot and ff_cold (schematic): zero_jump_ps 1.28, 0.93 and 1.90 ps (row
       detector_zero_step, met), and the charge curve that the model reads.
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
     - ldo bench prints startup_us at every corner; the model bench measures the start-up from the
       enable at the corner, and its lock_time_us from reset includes it and the sequencer's wait.
   * - L5
     - p must settle 1 ns before the divider's edge, so a phase error beyond about 2.3 ns during
       acquisition loses modulus updates, which no model contained.
     - medium
     - The model carries the divider's modulus latency and this window.
     - Model bench lock_time_us from reset at every corner, with a 1 ns window; logic bench cold
       starts. The window and latency are the div bench's first-cut values, not measured at the
       corner.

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
     - pfdcp bench at tt, ss_hot and ff_cold (schematic): sign_missed 1, 1 and 0 over alternating steps of ±0.5,
       ±2, ±10, ±25 and ±50 ps (row error_sign, open: the -0.5 ps step); pfdcp_mc at tt: 0 to 3
       (sign_missed_mc); bbpd_errors 0 of 10 in the ten-cycle run at every corner.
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
     - pfdcp bench at tt, ss_hot and ff_cold (schematic): onset_ps 149, 208 and 110 (row
       detector_linear_range, met); tail_margin_mv 570, 537 and 607, judged 20 ps and more beyond
       the onset; the pump current from its dc currents (icp_ua 210, 201 and 221).
   * - V4
     - The ten-cycle run took vctrl from the settling run's straight-line oscillator, so a 12 MHz
       error drifts 18 ps a cycle and leaves the linear range while the count and sign rows still pass.
     - medium
     - vctrl from a secant search on the loaded transistor oscillator, within 0.5 MHz; the start
       frequency error and the errors at cycles 1 and 10 printed; the sign judged against the corner's
       zero-charge point.
     - Loop bench at every corner: start_error_mhz (0.04, -0.02 and 0.13 MHz at tt, ss_hot and
       ff_cold), phase_cycle1_ps and phase_cycle10_ps (29.3 and 29.7 ps at tt, 29.3 and 58.1 ps at
       ss_hot, 29.0 and 15.4 ps at ff_cold), with the oscillator's slow bias nodes preset from a 200 ns
       run; the sign is judged against the corner's zero-charge point.
   * - V5
     - A short reset and hold pass the jump, dead-zone, overlap and tail rows with an onset of 8 ps;
       at low vctrl the zero-charge point then sits on the step.
     - medium
     - Row detector_linear_range, and the model takes its offset from the corner's curve and pump
       currents at the channel's vctrl.
     - pfdcp onset_ps at every corner; model bench's sweep at 0.31 and 0.84 V in the middle
       channel's band, with the offset from the corner's curve and pump currents at that vctrl.

Runs of the model bench
-----------------------

``signoff sim -j 1 signoff/polfrac.toml model --corner CORNER`` at each corner, on schematics with
estimated wire loads; the blocks are measured at the corner and the figures come from the model with
the logic's RTL in Icarus. The detector is linear through zero (finding L2), and the pump code aims at
the oscillator gain reference divided by the detector's measured gain.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - run (finding)
     - tt
     - ss_hot
     - ff_cold
   * - lock from reset on N = 29.0, 29.6875 and 30.4, worst (R4, R7, L4, L5)
     - 26.99 us
     - 28.77 us
     - 26.99 us
   * - regulator start-up from enable, in that lock time (L4)
     - 4.6 us
     - 5.9 us
     - 3.5 us
   * - vctrl at the lowest and highest channel of every band (R4)
     - 0.466 to 0.697 V
     - 0.413 to 0.677 V
     - 0.519 to 0.722 V
   * - bandwidth at the ends of every band, over the in-lock errors (R5, S5)
     - 0.961 to 1.104 MHz
     - 0.942 to 1.143 MHz
     - 0.835 to 1.066 MHz
   * - least phase margin (R5, S5)
     - 56.8 deg
     - 54.8 deg
     - 56.1 deg
   * - worst fractional spur after LMS (R2, R6, S1, S6, V5)
     - -46.0 dBc
     - -44.5 dBc
     - -47.6 dBc
   * - worst reference spur, mismatch offset either way
     - -106.1 dBc
     - -104.0 dBc
     - -109.2 dBc
   * - jitter estimate, 10 kHz to 75 MHz
     - 0.418 ps
     - 0.476 ps
     - 0.387 ps

With the first cut's detector, whose curve stepped near zero, the same bench gave -23.4 dBc, 10.9 to
13.9 MHz and -0.5 degrees at tt, the loop holding a limit cycle near 12 MHz (Design failures, Loop
model). The first runs with the linear detector gave 1.20 to 1.57 MHz over the corners, because the
detector's gain is 1.32 times the pump current; the runs above have the pump code aimed for it.

Covering runs of the block benches
----------------------------------

Runs of ``signoff sim signoff/polfrac.toml BENCH --corner X`` at tt, ss_hot and ff_cold on the
schematics of this revision, with each corner's vdd and vddh applied (earlier decks overrode them
with 1.2 V and 3.3 V).

.. list-table::
   :header-rows: 1
   :widths: 5 25 70

   * - id
     - run
     - result
   * - L3
     - div bench, 5.0, 6.0 and 6.5 GHz, p0 and p1 toggling; vco bench, bands 0 and 15 at vctrl 0.30
       and 0.85 V with vreg at +3%
     - Static pass-gate divider cells: lv_vmax_v 1.313 V (tt), 1.247 V (ss_hot), 1.376 V (ff_cold),
       so divider_mos_stress is still missed at ff_cold (pending). Oscillator: lv_vmax_v 1.208 V,
       1.149 V and 1.268 V, the largest being a bank switch's gate at vdd; vco_mos_stress met.
   * - L4
     - ldo bench, start-up from enable at 2 us with the rail already up
     - startup_us 4.36 (tt), 5.51 (ss_hot), 3.44 (ff_cold), within the sequencer's 8 us wait at the
       slowest corner; psrr_db 39.2, 31.1 and 42.7 dB.
   * - R8
     - div bench at every corner with vreg at +3%: VCE of every npn13G2 in cells 1 and 2 and the
       converters, every LV MOS terminal pair, while p0 and p1 toggle
     - vce_max_v 1.390 V (tt), 1.295 V (ss_hot), 1.377 V (ff_cold); LV pairs as in L3. Outside the
       three corners, ss at -40 C gives 1.464 V (see Crossed corners).
   * - R9
     - vco bench at every corner, all 15 adjacent band pairs
     - overlap_pct 51.4% (tt), 45.9% (ss_hot), 56.3% (ff_cold); fmin 4.088, 3.916, 4.283 GHz; fmax
       4.842, 4.644, 5.057 GHz.

     - pfdcp onset_ps at tt, ss_hot and ff_cold: 149, 208 and 110 ps; model fractional sweep at
       both ends of the tuning window (pending).

Review of the drawn detector, the model and the calibration
-----------------------------------------------------------

The third review read the netlists, bench decks and sign-off logs of a clean-clone run, and made its
own runs on the extracted detector and pump (the charge curve at vcp 0.30 and 0.85 V, the sign across a
slow ramp) and on the model with the RTL (each corner's measured blocks, the gain preset moved, pump
offsets of ±14.2 and ±19.8 ps, a trim step, out-of-range register writes).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - T1
     - In lock the error sign never toggled on the measured blocks: the charge curve's zero lay 1 to
       8 ps from the sign's threshold at mid vcp and up to 32 ps at the window's ends, so sign-sign
       LMS got no information and kept its preset. The sweep passed only because the bench computed
       the preset from the DTC curve that the model ran; 10% low, the worst fractional spur was
       -18.6 dBc at tt.
     - high
     - A signed trim current into vcp (cp_trim), driven by the logic's offset trim from the sign's
       long-term balance, moves lock onto the sign's threshold. LMS starts from the register's reset
       preset, one value for every corner. New rows lms_gain_error and trim_residual.
     - Model bench at tt, ss_hot and ff_cold from the register's reset preset, with the RTL (clean-clone
       CI run of b2f3f57 named in the README; detector and pump extracted): frac_spur_dbc -50.67, -45.93
       and -49.87 dBc (met); trim_residual_ps 0.33, 0.42 and 0.26 ps (met); lms_gain_error_pct 0.31,
       0.13 and 0.21% (met), with the trim stopping on the code whose sign share is nearer one half and
       cal_done on a reversal or two held epochs in a row.
   * - T2
     - The zero-charge point moved from -12.9 ps (ff_cold, vcp 0.30 V) to +38.4 ps (ss_hot, vcp
       0.85 V) with no mismatch, because the sources' up and down currents differed by 8 to 13% at the
       ends of the pump's range, and every bench held vcp at 0.575 V.
     - high
     - The source array is biased by a replica loop: an always-on copy of one up and one down unit
       whose middle node an amplifier holds at vcp, so up follows down at every vcp. The mismatch run
       holds vcp at 0.30, 0.575 and 0.85 V in one run a sample at every corner.
     - pfdcp_mc at tt, ss_hot and ff_cold with vcp at 0.30, 0.575 and 0.85 V in one run a sample
       (clean-clone CI run of bc70aeb named in the README, extracted): worst 28.65, 24.996 and 26.91 ps,
       sample 17 over 25 ps at tt and ff_cold, at 0.85 V (open, pending). Three more pumps were drawn
       and judged, none kept (Design failures, Static phase error at the ends of vcp): wider switch
       drivers met the row but missed the zero step at ff_cold; a replica four times larger gave 28.69
       ps at tt and a 2.31 ps zero step at ff_cold; a stiffer dump buffer gave 26.15 ps at tt. Over
       twenty samples the zero spreads about 48 ps at tt, so the replica's matching has to narrow it. Pump alone in DC (schematic):
       up within 1.3, 1.2 and 1.4% of dn over vcp and codes, against 9.6, 11.7 and 14.1% before.
   * - T3
     - The sign flipped at +4.85, +6.75 and +3.45 ps (tt, ss_hot, ff_cold) on a slow ramp: dn rose
       3 ps before up because up drove the heavier pump gates, and the sign circuit added about 2 ps.
     - high
     - Equal gates on the pump's up and dn inputs (the same nand on both, equal drawn stubs), the pump's
       own balance done after them; the sign circuit's input inverters and request-latch inputs sized
       to switch near mid-edge.
     - pfdcp bench at tt, ss_hot and ff_cold (same run, extracted): sign_missed 0, 0 and 0 (row
       error_sign met), sign_threshold_ps 0.25 at each corner on a 0.5 ps ramp, against +4.85,
       +6.75 and +3.45 ps before.
   * - T4
     - A trim step of 0.5 uA moved lock by about 17 ps, so the trim toggled by one step every window
       and the worst fractional spur was -23.5 to -33 dBc.
     - high
     - A step of about 1 ps of lock point a code, scaled with the pump code, and a trim that stops
       after a reversal.
     - pfdcp bench (same run): trim_step_ps 0.78, 0.82 and 0.76 ps a code and trim_range_ps 43.9,
       47.3 and 41.3 ps either way at tt, ss_hot and ff_cold; the logic stops the trim at its first reversal; model
       bench trim_residual_ps as for T1, logic bench trim_plus, trim_minus and slow_dtc_trim_plus
       (residuals within 0.5 ps, at most two steps after cal_done): pass.
   * - T5
     - The channel register compared only the low five bits of the integer word, so writes of 61, 62
       and 0xFFFE were taken as channels 29 and 30 with no error bit.
     - medium
     - Every bit of the written word is checked against 29.0 to 30.4.
     - Logic bench, refused_writes (every upper bit of the integer and fraction words, 61, 62,
       0xFFFE) and rewrite (writes during calibration refused, the channel and calibration
       undisturbed): both pass.
   * - T6
     - The divider's stretch stage switched three-high stacks at the oscillator's rate, kicking inner
       nodes to 1.54 V and -0.26 V; the CML clock followers' resistor loads let VCE reach 1.385 V at
       tt and 1.464 V at a crossed corner.
     - high
     - The stretch in CML in the regulated domain; follower loads that hold their drop.
     - Not built: div bench at every corner and the crossings (pending, divider_mos_stress).
   * - T7
     - The DTC runs from the shared 1.2 V rail at 0.82 to 1.64 ps/mV, so 0.3 to 0.5 mV of ripple that
       follows the fractional word spends the fractional spur's margin; the model had no supply path.
     - medium
     - The DTC's supply sensitivity measured and carried in the model; a local filtered rail where
       the stated ripple would cost the spur row.
     - Not built (pending).
   * - T8
     - The model's sign was the ideal sign of the phase, its time-domain runs carried no noise, the
       modulus window was a constant 1 ns, vctrl had no rail and the spur was read once a reference
       period, folding a 100 MHz tone onto 50 MHz.
     - medium
     - The sign against its measured threshold; the logic runs carry the noise estimate's reference, DTC and oscillator
       noise; vcp's rail, the measured modulus window and unfolded tones stay open.
     - Model bench at every corner: sign_threshold_ps 0.23, 0.23 and 0.24 ps read on the charge
       deck's ramp and used by the model's sign. The vcp rail, the modulus window and the tones'
       folding are not built (pending).
   * - T9
     - Lock from reset took 26.99 to 28.77 us of the 30 us row, nearly all fixed sequence.
     - medium
     - Sequence counts from the measured start-up with a stated margin; a shorter search and lock count.
     - Not built (pending).
   * - T10
     - The model bench and the loop bench measured oscillator gains 25% apart at N = 29.6875, and the
       agreement row could not see it, because the model and the settling run shared one curve.
     - high
     - One settled, fine-step oscillator gain about the lock point, used and printed by both benches.
     - Not built (pending).
   * - T11
     - The settling run used pump code 8, not the logic's code, so lock and agreement judged a loop
       20 to 40% faster than the bandwidth rows; 130 cycles left 8 to 12 ps.
     - high
     - The settling run at the logic's code, judged settled by two 20-cycle windows.
     - Not built (pending).
   * - T12
     - The model bench fitted the filter without the oscillator's tuning load, drove the pump from an
       ideal 20 uA, set the oscillator gain reference per corner and aimed the code at the slope at
       zero; codes 0 to 4 of 15 were used.
     - high
     - The tuning load, the measured reference current, one reference for every corner, the code
       aimed at the lock point and the code range centred.
     - Part: the measured reference current and one reference for every corner (KVCO_REFERENCE's
       reset of 12) are built; the rest is not.
   * - T13
     - The ten-cycle run's charge measure treated the tuning input as a linear capacitor and reported
       a wrong sign; the tank drifted apart from the loop; the sign was judged against 0 ps; one fit
       point aborted on every run.
     - medium
     - The pump's charge from its own current, the tank settled, the sign judged against its
       threshold, a failed point retried.
     - Not built (pending).

Review of the calibration plan
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - W1
     - With ±25 ps on top of a curve whose own offset reaches +38 ps, a 30 nA step moved lock only
       0.67 to 0.77 ps, so six bits reached about ±21 ps, the trim railed and LMS stalled.
     - high
     - The sweep's lock point before trim sits ±25 ps from the sign's threshold; the step is sized
       from the slope at the lock point; seven bits reaching ±35 ps; the mismatch run at all three
       corners.
     - pfdcp bench: trim_range_ps 43.9, 47.3 and 41.3 ps at tt, ss_hot and ff_cold over vcp 0.30 to
       0.85 V; model bench's window ends with lock before trim at the threshold ±25 ps: trims of +36,
       -33, +36 and -32 codes at tt, trim_residual_ps as for T1; pfdcp_mc at three corners (T2).
   * - W2
     - A trim that stops for good after one reversal is blind to drift after lock: vctrl moving
       across the window moves the zero-charge point by about 35 ps per volt, the sign stops toggling
       and LMS goes blind while the DTC drifts.
     - high
     - The trim resumes with single steps when the sign's share stays outside 10 to 90% for two
       windows, and stops again at the next reversal.
     - Logic bench, trim_drift: passes. ``make drift`` at tt (model with the RTL, tt's blocks
       blended into ss_hot's over 1 ms with vctrl from 0.31 to 0.84 V, blocks of the clean-clone run
       of bc70aeb, revision 286d025): lock held, drift_frac_spur_dbc -51.96, drift_trim_residual_ps
       0.65, drift_lms_gain_error_pct 0.610: the gain still lagged the DTC's 37% fall at the end,
       since the background LMS takes one step an epoch and doubles it only slowly once settled.
   * - W3
     - From one reset preset the gain is 40 to 59% off at ff_cold and ss_hot, and LMS at its largest
       stride needs 93 us to 4.3 ms, while cal_done rose at about 27 us.
     - high
     - A foreground gain step at loop close, coarse-to-fine gears in the trim and LMS, cal_done only
       once the trim has stopped and LMS is at its smallest stride.
     - Model bench (clean-clone CI run of b2f3f57): cal_time_us 127.8, 89.5 and 87.8 us from reset at
       tt, ss_hot and ff_cold, with the background LMS's epochs, lms_gain_error_pct as for T1; logic bench cases from
       the reset preset at the slow and fast DTC steps: gain within 0.2% of codes_per_period.
   * - W4
     - A settling rule of "last 20 cycles within 2 ps of their mean" fires on the flat trough of an
       undershoot.
     - high
     - Two consecutive 20-cycle windows within 2 ps of the lock point with means within 0.5 ps.
     - Not built (pending).
   * - W5
     - The calibration and settling work adds about 45 to 75 core-minutes to a CI run of 142.
     - high
     - Threshold and trim step from the model bench's existing charge deck; coarse gears; three vcp
       values in one mismatch run a sample; the trim's fault caught by the logic bench.
     - Unmet (pending): the clean-clone .ci/run of b2f3f57 printed 202.5 core-minutes with other
       simulations sharing the cores, and that of acdd405 225.2 on an idle machine, with the loop
       bench's unchanged decks 20 to 30% slower than before. The clean-clone .ci/run of revision
       bc70aeb printed 189.1 core-minutes against 200, after
       300.9 for revision 5e39dab, where the pump's replica loop and the trim cell had made the loop
       bench 1.5 to 2 times longer. The loop bench's settling run now has one behavioural oscillator at
       the divided rate (1396, 1321 and 1594 s of one core at tt, ss_hot and ff_cold, against 2058,
       1893 and 2393), the model bench's charge deck runs on the curve's own grid at a 10 ps step (476,
       480 and 475 s, against 778, 776 and 729), and the mismatch run steers onto each zero in five
       slots (about 25 s a sample, against 60).

Review of the calibration on the circuit
----------------------------------------

The fourth review read the calibration logic and ran held-out cases on the blocks that a clean-clone sign-off measured at each corner.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - C1
     - On integer channels with the fast DTC (about 794 codes a period), N = 29.0 and 30.0, cal_done never
       rose: background pairs need a gain below 512 codes and neighbour votes a non-zero fraction, so no
       epoch settled, and channel writes stayed refused.
     - high
     - Channels within 1 kHz of an integer count as integer: LMS keeps the coarse step's gain and cal_done
       rises once the trim has stopped. A bound of 163840 cycles from loop close raises cal_incomplete,
       which keeps the loop locked and lets writes in.
     - Logic bench on 4105cb5: fast_dtc_n29_000, fast_dtc_n30_000 and slow_dtc_n29_000 reach cal_done at
       cycle 5781; gain_held raises cal_incomplete by the stuck-gain rule with the loop locked.
   * - C2
     - GAIN_PRESET = 1023 near an integer channel gave almost no shifted pairs; the epochs counted as
       settled and cal_done rose with the gain stuck 28 to 225% off. A write of 1036 kept 12 with no error
       bit.
     - high
     - A preset write beyond ten bits is refused with the error bit; the usable range is stated in Logic
       and registers; the fine gain step ends on 512 shifted edges or four reversals, never on a cycle
       count, so too few pairs withhold cal_done and the bound raises cal_incomplete.
     - Logic bench on 4105cb5: preset_refused (bits 10 to 15, 1036 and 0xFFFF refused, 300 taken);
       preset_1023 at the nominal DTC converges (gain 499.8 at cal_done); preset_1023_fast gives no
       cal_done with the gain stuck, raises cal_incomplete at the bound, then a new preset and channel are
       taken and calibrate.
   * - C3
     - The trim's reach was spent by drift: the search stopped at 34 to 37 codes for a +25 ps lock point
       and trim_drift walked to the rail at 63 with the sign high all the time, and its check had no rail
       or share test.
     - high
     - Eight bits, -128 to 127, with the step unchanged; the search starts at 64 codes; a rail bit in
       GAIN[14].
     - pfdcp bench (pump and detector extracted, cp_trim schematic): trim_step_ps 0.779, 0.822 and 0.758
       and trim_range_ps 88.5, 95.2 and 83.3 ps at tt, ss_hot and ff_cold (revisions 536253b and 03753a6).
       Logic bench on 4105cb5: trim_follow follows a drift from code 51 to 77 without the rail; trim_beyond
       reaches 127 with the rail raised; gain_flags reads the rail in GAIN.
   * - C4
     - The drift watch doubled its wait after each probe that found no drift, up to 64 windows (82 us) with
       the sign stuck, and the bench's sign had no noise.
     - medium
     - The watch compares the stop code's own share with its share at the stop: a move of 25% or a crossing
       of one half by 16 counts, two windows running, resumes single steps within 384 to 576 cycles; a
       share held at 0 or 100% is probed once in 65 windows; the doubling is gone.
     - Logic bench on 4105cb5: trim_quiet (noiseless sign, one probe in 100 windows) and trim_quiet_noise
       (0.3 ps rms, seed 11: no step in 100 windows, share 81 to 93%); trim_follow.
   * - C5
     - Checks that could not fail: the probe spacing check was empty with fewer than three probes; the
       epoch limit was 256 cycles where a pair epoch is at least 1024; a 2 ps residue passed trims whose
       share was 0%; the reset test reached only idle, search and fail and compared no reset value.
     - medium
     - The quiet cases hold the stopped trim for 100 windows and judge its probes and share; the epoch
       limit follows the gain (1024 cycles below 512 codes, 256 above); the trim cases end within one trim
       step of the threshold; the reset test drives the loop to lock and reads every register against the
       register map.
     - Logic bench on 4105cb5; reset test: states idle to locked reached, 16 registers read at their reset
       values, 0 unknown outputs.
   * - C6
     - At ss a lock at -40 C heated to 105 C moved vctrl to 0.77 to 0.85 V and the bandwidth from 0.95 MHz
       to 0.39 to 0.67 MHz, with no flag.
     - high
     - A band held by the varactor's bias tracking temperature, or a window monitor with a flagged relock;
       ramps at every process.
     - Not built (pending).
   * - C7
     - The bandwidth rows take band and pump code from the bench's own estimate, not from the logic.
     - medium
     - Band and code from the logic's own runs.
     - Not built (pending).
   * - C8
     - Static phase error: the pump's up/dn difference reaches vcp through the dump path (2.2 to 4.8 ps of
       zero a percent of mismatch), and the nominal zero follows vcp.
     - high
     - The difference nulled at the pump's output, switching that does not follow vcp, a replica loop that
       settles.
     - Not built (pending).
   * - C9
     - The pump's benches judge code 8 where the loop locks at codes 0 to 3.
     - medium
     - The pump's rows at the lock code, with its end codes printed.
     - Not built (pending).
   * - C10
     - The trim's continuous current noise is not cut by the pump's on-time and was in no budget.
     - medium
     - The trim's noise from a .noise run of cp_trim at its largest code either way, ungated, among the
       model's sources.
     - Model bench at tt (revision 47ae703, model estimate): 1.18 uA at pump code 1, about -111 dBc/Hz in
       band, 0.123 ps rms, 8.0% of the jitter's variance; jitter 0.435 ps against 0.417 ps without it.
   * - C11
     - The drift case read its gain error during LMS's tracking lag.
     - low
     - The gain error read at the drift's end and again 100 us later.
     - make drift on revision 47ae703 (tt's blocks, ss_hot's as tt perturbed, model): 1.62% at the drift's
       end, 0.075% 100 us later; spur -56.30 dBc, trim residual 0.03 ps.

Review of the changed calibration plan
--------------------------------------

A reviewer read the plan as changed for C1 to C11 for faults that the changes could bring in.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - X1
     - A servo of pset or of the sink's gate fights the replica loop; in lock it also nulls the trim's
       current.
     - high
     - The correction in the main array alone, or a dump buffer near 200 ohm.
     - Not built (pending).
   * - X2
     - Resuming two windows after a share outside 10 to 90% brings back the trim's limit cycle where the
       sign's noise is below a third of a step.
     - high
     - Resume on the stop code's own share moving or crossing one half; re-probe a saturated share only
       rarely.
     - Logic bench on 4105cb5: trim_quiet and trim_quiet_noise, as for C4.
   * - X3
     - cal_fail existed only in the fail state, which opens the loop, and a stuck-gain rule would fire on
       integer channels and at the trim's rail.
     - high
     - A separate flag, cal_incomplete, that keeps the loop closed and locked, takes channel writes, clears
       at each loop close and loss of lock, and never reads 1 with cal_done; the stuck-gain rule skips
       integer channels and the trim's rail.
     - Logic bench on 4105cb5: preset_1023_fast (bound, then a channel write taken and relock), gain_held
       (stuck gain), done_then_loss (both flags clear at a loss of lock).
   * - X4
     - Near-integer channels at ff_cold could not finish: shifted edges fit only for low residues and the
       fine step lasted a fixed 1023 cycles.
     - high
     - The fine step runs until 512 shifted edges; channels within 1 kHz count as integer.
     - Logic bench on 4105cb5: fast_dtc_n29_0001 (cal_done at cycle 20005) and fast_dtc_1khz (a channel
       just over 1 kHz from an integer entered after 29.5).
   * - X5
     - CI was over budget before the flow, the pump's end codes and the temperature ramps were added.
     - high
     - Budget 170 core-minutes with the flow; the flow on two threads; the model bench's sweep runs stop at
       their calibration; a faster co-simulation.
     - Unmet (pending): the clean-clone .ci/run of bb28eb6 printed 268.1 core-minutes (266.0 on 55752a6,
       209.5 on 89486e6, 243.5 on 8aafaf0); the model bench fell from 523 to 541 s a corner to 321 to 332 s (89486e6). See
       the README's Run time.
   * - X6
     - The logic's reset_event and prescaler[2:0] had no source on the chip, so lock never rose and counts
       lost three bits.
     - high
     - An event latch beside the detector and the prescaler's state, both carried to the top's ports.
     - Loop bench rows logic_inputs_wired and lock_reset_event at every corner.
