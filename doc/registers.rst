Logic and registers
===================

The logic is synthesisable SystemVerilog clocked on the rising edge of the square reference (150 MHz). It
calibrates the loop from reset, runs the accumulator, tunes the DTC gain and the pump offset, and reports lock.
Its only other clock is the prescaler output, which clocks a 10-bit counter that is read through a Gray-coded
synchroniser.

Design
------

After reset the regulator is enabled and the sequencer waits REGULATOR_WAIT reference cycles for it to start.
When CONTROL.run is set, band search holds vctrl at the window centre (hold high, hsel centre) with p at 0, so
that cells 1 and 2 divide by exactly 2. Each count opens the prescaler for 256 reference cycles. The count is
eight times the counter's advance plus the change of the prescaler's three bits, which the prescaler holds
while pre_en is low, so one count is f/4 over 256 cycles (2.34 MHz). The channel's count is N times 64.

Band 0 is the highest band. The search sets band bits from the top and keeps a bit while the band's count still
reaches the channel, which takes four counts and a fifth only when every trial misses. The two bands that
bracket the channel have then been counted, and the nearer one is kept. A channel whose nearest band is more
than REACH counts away ends in cal_fail with the loop held at the window centre.

The oscillator gain is measured at the chosen band with two counts, one at each hold level after SETTLE
cycles. The pump's current is (8 + icp) / 16 of its value at code 8, and the code is chosen so that the pump
current times the count difference is closest to its value at code 8 with a difference of KVCO_REFERENCE. The
loop then settles at the window centre and closes.

The accumulator adds the fractional word to its 24-bit residue every cycle. The carry sets the modulus (p is
the modulus less 28), and the DTC code is the residue before the addition times the gain, so both belong to
the same divider edge. p and the code are registered outputs and change on the rising edge of the reference,
3.33 ns before the detector's edges, while the divider reads p 1 ns before its own edge. The product takes
two cycles: the residue two additions ahead is multiplied by the gain's lower and upper halves, each product
is registered, and their sum forms the code in the next cycle. The code thus belongs to its own residue, but
a new gain reaches it a cycle late, one cycle more than the product in a single cycle; at the flow's slow
corner that single cycle was 8.4 ns against the 6.67 ns period.

Lock is declared when the detector's reset event has been seen in every cycle of four windows of 256 cycles.
A missing event starts the windows again. The detector resets only where its two input pulses overlap, so the
event is seen only for phase errors within a window about zero (about 376 ps either way at ff_cold to 676 ps at
ss_hot). A latch beside the detector holds the event from the reset to a clear 1.0 to 2.0 ns after the next
rising edge of the reference, which the port's hold constraint of 0.9 ns follows. Once locked, MISSES events missing without 256 clean cycles between
them are a loss of lock, which sets lol. The first loss or lock timeout counts at the window centre, steps one
band toward the channel and closes again. A second one starts a full search, and a third ends in cal_fail.
A loss of lock also clears cal_done and cal_incomplete, and the calibration below starts again once the loop
has closed.

Calibration
-----------

The DTC gain is calibrated by the error sign, which only carries information where the loop locks on
the sign's threshold. The logic therefore moves the lock point onto the threshold with the pump-offset
trim and tunes the gain around it. After each loop
close:

=====  =====================  ===================================================================
Step   Name                   Activity
=====  =====================  ===================================================================
1      coarse gain step       128 to 768 cycles after close, before lock: foreground pairs, stride
                              32 codes, halving at each reversal
2      trim search            from lock: binary search over seven windows, then single steps until
                              the first reversal
3      fine gain step         once the trim has stopped, on a channel that is not integer:
                              foreground pairs from 32 codes again, until 512 shifted edges or
                              four reversals at the finest stride; beyond 1/16 of an integer
                              also 16 wraps with no shifted edge
4      trim check             single steps again if the sign's share lies outside 25 to 75%
5      background LMS         one step an epoch from sparse pairs, or from neighbouring edges
                              at 512 codes and above; the trim watches for drift
=====  =====================  ===================================================================

A channel whose fractional word lies within 1 kHz of an integer (below 112 or above 2^24 - 112) counts
as integer. There the code does not move, or one pass of the residue takes a millisecond or more, so the
gain does not matter to the spur: LMS keeps the gain where the coarse step left it, skips steps 3 and 5
and counts as settled once the trim has stopped.

cal_done rises in the locked state once the trim has stopped and LMS has settled: on an integer channel
at once, on any other once the background LMS has settled at its smallest stride (STEP sixteenths of a
code), that is, it has reversed its direction or held its gain over two epochs in a row that had pairs or
edges to vote on. One held epoch is not enough: at the fast corner the neighbouring edges of one epoch
can fall short of a decision while the gain is still 0.8% off. With the trim or LMS disabled in CONTROL,
that part counts as done. cal_done then stays high while the background LMS and the trim's drift watch
go on, until a loss of lock or a new channel.

Time bound and stuck gain
~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer counts cycles from each loop close (entry to the closed state). cal_done rises on every
channel within 163840 cycles (1.09 ms) of loop close at every corner. The longest legitimate wait is at
the fast corner on a channel just over 1 kHz from an integer: a shifted code fits ten bits there only
for residues below 0.29, and the fine step may wait 0.71 of a residue pass (106000 cycles) for them,
then 1024 cycles of pairs and three background epochs of 4096 cycles; about 123000 cycles in all with
lock and the trim. If cal_done has not risen by the bound, the flag cal_incomplete rises (GAIN[15] and
the port of that name): the loop stays closed and locked, channel writes are taken again, and LMS and
the trim go on. If cal_done rises later, cal_incomplete clears. Both clear at a loss of lock, a new
channel and each loop close; they never read 1 together. cal_fail keeps its meaning, the fail state
with the loop held at the window centre.

The stuck-gain rule raises cal_incomplete before the bound: the background LMS's votes keep a majority of
more than five in eight one way for eight epochs in a row while its steps leave the gain where it is
(a STEP of 0, for example). The rule does not act on an integer channel, which has no background, nor
while the trim sits at its rail (GAIN[14]), where the sign is one-sided; there the bound serves.

=========================  ====  ========  ==============  ========  =========================================
Condition                  lock  cal_done  cal_incomplete  cal_fail  Channel writes
=========================  ====  ========  ==============  ========  =========================================
idle                       0     0         0               0         taken
calibrating                0/1   0         0               0         refused with the error bit
done                       1     1         0               0         taken
locked, incomplete         1     0         1               0         taken
fail                       0     0         0               1         taken
=========================  ====  ========  ==============  ========  =========================================

Offset trim
~~~~~~~~~~~

The trim is an eight-bit two's complement code, -128 to 127, on the pump trim cell cp_trim. Code 0 adds no
current, and a positive code sources current into vcp. That moves lock toward negative phase error, so a
sign that is mostly high (the divider late) steps the code up. One code moves lock by at most 1 ps at
every corner, and the range reaches the static row's 25 ps plus the lock point's drift over vcp 0.30 to
0.85 V and -40 to 105 C, about 60 ps, either way; the nominal zero alone moves by +14.4 to -8.0 ps over
vcp at tt (Design review of the architecture plan, Review of the calibration on the circuit, C3). Its
figures are under Trim step and reach below.

The trim counts high signs over windows of 192 cycles: 64 cycles for the loop to settle after a step,
then 128 counted. The sign is counted a cycle after it arrives, since it settles only half a period before
the clock edge, too late for the window's sums. It starts from code 0 at lock with a binary search of 64, 32, 16, 8, 4, 2 and 1 codes
over seven windows, which reaches -127 to 127. It then takes single steps in the sign's direction and
stops at the first reversal, so that no limit cycle moves the lock point at the window rate, on whichever
of the last two codes had its share nearer one half. Where a code moves lock by more than the sign's
noise, the code after the reversal can leave the share at 99%, and the background LMS's pairs then
balance on the noise's tail, up to 0.6% off the gain. The share of the code it stops on is kept.

The trim is frozen while a foreground gain step runs, because the step's alternation makes the sign's
share meaningless. After the fine gain step it checks once more, since the search balanced the median of
a sawtooth that the gain step has since shrunk: a share outside 25 to 75% resumes single steps, and
cal_done waits for them to stop; otherwise that window's share is kept as the stop code's. A search run
under the coarse gain can stop a code from the threshold with a share near 90%, which the watch below
would keep. A loss of lock
sets the code to 0 and lowers rail, and the search starts again once the loop has relocked.

While stopped the trim keeps counting, and watches the stop code's own share against the one kept:

========================================  =====================================================================
Share of the stop code                    Action
========================================  =====================================================================
32 counts (25%) or more from the kept     in the second window running: single steps resume in the sign's
share, or past one half by more than 16   direction and stop again at the next reversal
counts (12.5%) on the side away from it
0 or 100% for 64 windows running          a probe: one step toward the threshold, which goes back to the stop
                                          code at the reversal unless the lock point has moved past the
                                          next code
a step beyond -128 or 127                 the code stays, rail rises, and that window's share is kept
========================================  =====================================================================

A drift is thus followed within two windows of the share moving: single steps start at the end of the
second window that shows the move, 384 cycles (2.56 us) after the first such window began and at most
576 cycles (3.84 us) after the drift, and then take one code a window. The count's noise is at most 5.7
counts rms (a share of one half over 128 counts), so the margin is 5.6 and the hysteresis 2.8 standard
deviations, and two windows running make a resume from the count's noise alone rarer than once in 10^5
windows. The watch needs no band of shares: with the sign's noise at about a third of a step or below,
both codes beside the threshold read outside 10 to 90% (always with a noiseless sign), but the stop
code's share stays where it was kept, so the trim does not leave it. A watch on the band instead would
cycle c, c, c+1 at one third duty every 576 cycles, a 260 kHz tone at -45 to -42 dBc (Design review of
the architecture plan, Review of the changed calibration plan, X2).

A share at 0 or 100% shows no drift away from the threshold, only across it, so it is probed once in 65
windows (12480 cycles, 83 us). The probe holds the next code for one window; the fundamental of a one-code
pulse at 1/65 duty is 25 dB below that of the one-third duty cycle above, so its tone at 12.0 kHz is near
-70 dBc, an estimate from the limit cycle's figure that no run has measured.

rail is high while the code sits at -128 or 127 and the last step asked to go beyond it, and falls once a
step moves the code inward. A drift beyond the trim's reach raises it.

Trim step and reach
^^^^^^^^^^^^^^^^^^^

The pfdcp bench gives the lock point's move a code (trim_step_ps, the largest over vcp) and the smaller
reach of the two sides (trim_range_ps, the smallest over vcp) from the trim cell's currents at codes 0, +-1,
127 and -128 beside the pump at code 8, over the charge curve's slope at the lock point. Detector and pump
extracted, cp_trim a schematic; tt on commit 536253b, ss_hot and ff_cold on 03753a6 with the same cell and
decks. The seven-bit columns at tt are the same bench on commit 6a8e8e1.

=======  =====  =======  ========  ===================  ===================
Corner   vcp V  Step ps  Reach ps  Step ps, seven bits  Reach ps, seven bits
=======  =====  =======  ========  ===================  ===================
tt       0.30   0.779    98.1      0.780                48.7
tt       0.575  0.723    90.5      0.723                44.9
tt       0.85   0.714    88.5      0.715                43.9
ss_hot   0.30   0.822    103.1
ss_hot   0.575  0.777    96.8
ss_hot   0.85   0.772    95.2
ff_cold  0.30   0.758    95.3
ff_cold  0.575  0.689    86.3
ff_cold  0.85   0.673    83.3
=======  =====  =======  ========  ===================  ===================

trim_step_ps is 0.779, 0.822 and 0.758 ps and trim_range_ps 88.5, 95.2 and 83.3 ps at tt, ss_hot and
ff_cold, against 43.9, 47.3 and 41.3 ps with seven bits (Design review of the architecture plan, W1). The
bench's other figures at tt are those of the seven-bit run to the digits printed. The current a code at pump
code 8 and vcp 0.575 V is 33.05, 30.83 and 36.49 nA at tt, ss_hot and ff_cold; code 0 leaves at most 0.9,
38 and 2.1 pA. Every corner's step is below 1 ps and its reach above 83 ps, beyond the 60 ps or so that the
static row and the drift take.

make trim_codes on commit 60e6241 swept all 256 codes at tt, ss_hot and ff_cold, pump codes 0, 8 and 15 and
vcp 0.30, 0.575 and 0.85 V (schematic): every sweep is monotonic, each step 0.846 to 1.023 codes, the
smallest at the carry from 63 to 64 (or -65 to -64) into the 64 units of trim6. The model bench at tt on
the same commit, with the eight-bit cell measured beside the pump and the RTL acting, gave trim_residual_ps
0.324, frac_spur_dbc -50.5, lms_gain_error_pct 0.319 and cal_time_us 97.8.

Trim cases
^^^^^^^^^^

The logic bench (under Verification) runs on the model with a trim of 0.7 ps a code. Four of its cases test
the drift watch and the rail, each with the sign's noise it needs and a fixed seed:

==================  ===============================================================================
Case                Checks
==================  ===============================================================================
trim_quiet,         as trim_plus, held 100 windows after cal_done with a noiseless sign and with 0.3
trim_quiet_noise    ps rms of sign noise (seed 11): the trim's probes and steps in the hold lie at
                    least 32 windows apart, rail stays low, and the mean error ends within one step of
                    the threshold (noiseless) or the share over the hold lies within 10 to 90% (noise)
trim_follow         as trim_drift with 0.3 ps of sign noise and a band 40 MHz lower, which moves lock
                    about 19 ps beyond a search that stops near +51, past the seven-bit reach: the
                    trim follows, rail stays low, the code ends inside its range, and the share over
                    the last two windows lies within 10 to 90%
trim_beyond         as trim_follow with 300 ps/V of lock point against vcp, about 83 ps of drift: the
                    code ends at 127 with rail high, and rail stays high once it has risen
==================  ===============================================================================

Logic bench, commit 08af617, on the model with the RTL at nominal blocks. Shares are per window of 192
cycles over the hold or the last two windows; the residual is the mean phase error over the last two
windows.

==================  ========  =====  ===================  =========================  ==========  ========
Case                cal_done  Trim   Moves in the hold    Share                      Rail        Residual
                    cycles                                                                       ps
==================  ========  =====  ===================  =========================  ==========  ========
trim_quiet          9882      50     1 (49 to 50)         0 or 100% a window         low         -0.33
trim_quiet_noise    9432      49     0                    81 to 93%, 87% mean        low         +0.37
trim_follow         9648      77     25 steps, one a      52%, last two windows      low         +0.02
                                     window
trim_beyond         10232     127    70 steps             100%                       from 24561  +28.27
==================  ========  =====  ===================  =========================  ==========  ========

The search from 64 codes changes the trim cases' figures against the seven-bit search of commit 6a8e8e1:
trim_plus stops at 49 (50), trim_minus at -49 (-49), slow_dtc_trim_plus at 47 (47), and trim_drift ends at
64 where it railed at 63; cal_done comes one window or more later, at 9882, 10268, 10712 and 10682 cycles
(9688, 10072, 9498 and 9892). pump_offset's first step of 64 codes moves lock by 410 ps in lock (155 ps).
offset_p20khz has no cal_done within its 17000 cycles and is a listed miss: the fine gain step ends 306
cycles later and 0.09% low, and the background LMS's step at cycle 14684 leaves no room for two held
epochs. The bench ran 47 cases in 315.7 s of CPU: no failure, and offset_p20khz and pump_offset its listed
misses. The reset test (logic_reset) found no unknown output bit.

Foreground gain step
~~~~~~~~~~~~~~~~~~~~

Every other divider edge is sent one oscillator period early: the modulus before it is one lower, the one
after it one higher, and its DTC code is that of the residue plus one. If the gain is right the edge
reaches the detector at the same time. Its error and the next, unshifted edge's error differ by the gain's
error times the DTC step, times a factor between 0 and 2 that is positive on every channel. So where the
two signs differ, the shifted edge's sign gives the gain's error: high means the gain is too large. Each
such pair moves the gain by the stride, and pairs that straddle a gain change (five cycles) are skipped.

An edge is shifted only where its code still fits ten bits and the modulus after it stays at 31 or below.
At the fast corner 1023 codes span about 1.3 periods, so (r + 1) times the gain fits only for residues r
below about 0.3; there shifts come in bursts while the residue passes low values. On a channel of 30.x a
shift is skipped where the accumulator carries.

The coarse run at loop close takes the gain from its preset to within about the lock point's offset from
the threshold, so that the trim search sees a small sawtooth. It ends 256 cycles before the lock detector
can declare lock, so that lock is declared on the smaller sawtooth. The fine run after the trim has
stopped converges to within about the trim's residual. It ends after 512 shifted edges (1024 cycles where
every residue fits), or four reversals at the finest stride, and no cycle count ends it: above 512 codes
it waits for the residue to come low enough for (r + 1) times the gain to fit. Within 1/16 of an integer
(fraction word bits 23 to 20 all 0 or all 1) it waits however long that takes, since neighbouring edges
hardly differ there and the background could not correct the gain. Further from an integer the residue
passes its whole range every few cycles, so 16 wraps in a row with no shifted edge mean that none fits at
this gain; the fine run then hands over to the background, whose neighbouring edges serve there (a DTC
too short for a period thus drives the gain to its rail and cal_fail, as before). On a channel near an
integer the residue hardly moves during the fine run, so its pairs measure the DTC at one place; the
background LMS then averages over the residues in use. The trim stays frozen while the fine run waits.

GAIN_PRESET's usable range follows from the same fit. A preset up to 511 fits the shifted code for every
residue. Above it only residues below 1024 / preset - 1 give pairs, and a preset near 1023 gives almost
none (residues below 0.001). Within 1/16 of an integer a preset that leaves the foreground too few pairs
withholds cal_done, since the fine run's count is not reached, and the bound then raises cal_incomplete;
the gain is never reported done while stuck at such a preset. Further from an integer the background's
neighbouring edges take the gain from such a preset to the channel's codes a period. A write with any bit above bit 9 set is refused with the error bit and
leaves the preset.

Background LMS
~~~~~~~~~~~~~~

The background LMS counts votes over an epoch and then steps the gain once, in the direction of the
majority, where the majority exceeds a quarter of the votes cast (more than five in eight one way);
otherwise the gain holds. Near the balance a bare majority follows the noise and the DTC's local
slope, and the gain wandered by up to a code after cal_done. An epoch ends at the first residue wrap after its shortest length, or
after 4096 cycles, so that on a channel near an integer it spans whole ramps of the residue and the
gain does not follow the DTC's local slope along the ramp; on an integer channel it ends at its shortest
length. The first epoch after the fine gain step casts no vote, while the loop settles from the
foreground's shifts. The step is STEP sixteenths of a code; it doubles for every two epochs in one
direction, up to 16 times, and falls back to STEP at a reversal or a held epoch. Once LMS has settled
the step doubles only from the fifth epoch in one direction.

=====================  ===============  ==============================================================
Gain                   Shortest epoch   Votes
=====================  ===============  ==============================================================
below 512 codes        1024 cycles      one edge in every LOOP.interval (7 at reset) is shifted as in
                                        the foreground; a pair whose signs differ votes to lower the
                                        gain where the shifted edge's sign is high
512 codes and above    256 cycles       two neighbouring unshifted edges whose signs differ vote to
                                        lower the gain where the edge with the higher residue (the
                                        longer code) has its sign high; none on integer channels
=====================  ===============  ==============================================================

Sign-sign LMS settles where its votes balance. A shifted pair compares the DTC between the codes of r
and r + 1 times the gain, so below 512 codes, where twice the gain fits ten bits, the pairs sample the
curve over every residue in use. Above it, at the fast corner, a shifted edge fits only for residues
below about 0.3, and pairs from there alone put the balance up to 0.8% off the curve's least-squares
slope on channels such as N = 29.5 and 29.7. Neighbouring edges sample the curve between codes 0 and
the gain only: on a channel far from an integer they compare its upper and lower parts, and near an
integer their votes add up over a ramp to the chord from code 0 to the gain. At the fast corner that
chord lies within 0.25% of the slope, at the slow corner 0.53% from it, which is why the shifted pairs
serve below 512 codes.

The balances below are from the clean-clone run's measured DTC curves, with each edge's error taken
from the curve at its code, 0.4 ps rms of noise on each edge and the sign-sign balance found by
bisection; the loop's tracking of slow ramps is left out. The wrap row covers four of the sweep's
channels, the others twelve channel fractions from 0.03 to 0.97. Each figure is the gain's offset from
the curve's least-squares slope over the codes in use.

=============================================  ================  ================  ================
Votes                                          tt                ss_hot            ff_cold
=============================================  ================  ================  ================
edges either side of a wrap (earlier rule)     +0.28 to +0.36%   +0.52 to +0.58%   -0.22 to +0.03%
shifted pairs                                  -0.05 to +0.28%   -0.11 to +0.04%   +0.15 to +0.84%
neighbouring edges                             -0.32 to +0.31%   -0.43 to +0.91%   -0.13 to +0.20%
=============================================  ================  ================  ================

The earlier rule compared the signs either side of each residue wrap at every gain; it balanced at the
chord at every corner (design failures, loop model and calibration logic). A DTC too short for one period drives the
gain through the neighbours' votes to its top rail, and a gain at either rail ends in cal_fail.

Refused writes
~~~~~~~~~~~~~~

Every bit of a written channel word is checked. An INTEGER write is taken only if the whole 16-bit word is
29, or 30 with a staged fraction of at most 0x666666 (30.4). A FRACTION_LOW write with any of bits 15 to 8
set is refused and spoils the stage, so that the next INTEGER write is refused too until a valid
FRACTION_LOW write. A channel write from the start of a calibration until cal_done, cal_incomplete or
cal_fail is refused as well, so that a calibration is never disturbed half-way; the host writes a new
channel after one of them, or clears CONTROL.run first to abandon the calibration. A GAIN_PRESET write
with any of bits 15 to 10 set is refused and leaves the preset.
A refused write leaves the old channel or preset and sets STATUS.error. An accepted channel write restarts the
calibration from band search, and the count, band search and oscillator gain state machines are held idle
while the sequencer is idle or failed, so that a restart never picks up a count of the old calibration.

Ports
-----

=================  =========  ================================================================================
Port               Direction  Description
=================  =========  ================================================================================
reference          in         square reference, 150 MHz; every register's clock but the counter's
rst_n              in         asynchronous reset, released synchronously to the reference
we, addr[3:0]      in         register write enable and address
wdata[15:0]        in         register write data, taken on the rising edge when we is high
rdata[15:0]        out        read data of the address set in the previous cycle
lock, lol          out        lock and sticky loss of lock
cal_done           out        calibration finished and loop closed
cal_fail           out        calibration cannot succeed; the loop is held at the window centre
cal_incomplete     out        locked, calibration incomplete: the bound from loop close passed or the gain
                              is stuck; the loop stays closed
p[1:0]             out        divider modulus less 28
code[9:0]          out        DTC code
band[3:0]          out        oscillator band, 0 the highest
icp[3:0]           out        pump current code
hold, hsel[1:0]    out        pump hold and hold level (0 centre, 1 low, 2 high)
en                 out        regulator enable
pre_en             out        prescaler and count window enable
trim[7:0]          out        pump-offset trim, two's complement; positive sources current into vcp
sign               in         error sign, high when the reference led, valid at the rising edge
reset_event        in         high when the detector's reset fired in the last period, valid at the rising edge;
                              polfrac's reset_event
count_clock        in         prescaler output, polfrac's pre
prescaler[2:0]     in         prescaler state, read after the count window closes; polfrac's prescaler2 to
                              prescaler0
=================  =========  ================================================================================

Register map
------------

Registers are 16 bits wide. Bits not listed read as zero and ignore writes. rdata is registered, so it shows
the register addressed in the previous cycle.

=======  ==============  ======  ===============  =======================================================
Address  Name            Reset   Fields           Description
=======  ==============  ======  ===============  =======================================================
0x0      INTEGER         0x001D  [4:0] integer    integer word; a write of the whole word takes the
                                                  staged fraction with it as the new channel, or is
                                                  refused
0x1      FRACTION_HIGH   0x0000  [15:0] fraction  fractional word bits 23 to 8, staged until INTEGER is
                                                  written; reads give the channel in use
0x2      FRACTION_LOW    0x0000  [7:0] fraction   fractional word bits 7 to 0, staged as above; a
                                                  write with bits 15 to 8 set is refused
0x3      CONTROL         0x000E  [0] run          start calibration and the loop
                                 [1] regulator    regulator enable (en)
                                 [2] lms          DTC gain updates
                                 [3] trim         pump-offset trim updates
                                 [4] band_force   use OVERRIDE.band and skip band search
                                 [5] icp_force    use OVERRIDE.icp
0x4      OVERRIDE        0x0088  [3:0] band       forced band
                                 [7:4] icp        forced pump code
0x5      GAIN_PRESET     0x01B7  [9:0] gain       DTC gain loaded at each calibration, codes per
                                                  oscillator period; a write with bits 15 to 10 set
                                                  is refused
0x6      REGULATOR_WAIT  0x04B0  [15:0] cycles    reference cycles from en to band search
0x7      SETTLE          0x0040  [9:0] cycles     hold settling before each oscillator gain count and
                                                  before the loop closes
0x8      KVCO_REFERENCE  0x000C  [7:0] counts     count difference between the hold levels that takes
                                                  pump code 8
0x9      REACH           0x0014  [7:0] counts     largest count error of the chosen band at the window
                                                  centre
0xA      LOOP            0x0887  [4:0] interval   cycles between background pairs' shifted edges, 2
                                                  to 31
                                 [8:5] step       LMS step in sixteenths of a code
                                 [12:9] misses    missing reset events for loss of lock
0xB      LOCK_TIMEOUT    0x1000  [15:0] cycles    cycles from loop close without lock before a relock
0xC      STATUS          0x8800  [0] lock         lock
                                 [1] lol          loss of lock, write 1 to clear
                                 [2] cal_done     calibration done
                                 [3] cal_fail     calibration failed
                                 [4] error        refused channel or preset write, write 1 to
                                                  clear
                                 [7:5] state      sequencer state
                                 [11:8] band      band in use
                                 [15:12] icp      pump code in use
0xD      GAIN            0x0000  [13:0] gain      DTC gain in use, in sixteenths of a code
                                 [14] trim_rail   trim at an end of its range after a step beyond it
                                 [15] incomplete  cal_incomplete
0xE      COUNT           0x0000  [11:0] count     last count, f/4 edges in 256 cycles
0xF      TRIM            0x0000  [7:0] trim       pump-offset trim, two's complement
                                 [15:8] kvco      count difference of the last oscillator gain measurement
=======  ==============  ======  ===============  =======================================================

The reset of REGULATOR_WAIT is 8 us. The regulator started in 5.1 us at tt in its first cut, and the wait
covers the slower corners.

GAIN_PRESET's reset, 439, is one value for every corner. The dtc bench gives 751, 471 and 296 ps over 1023
codes at ss_hot, tt and ff_cold (schematic), so one period at mid-range (4.455 GHz) takes 306, 487 and 775
codes. 439 is the harmonic mean of the slow and fast corners' figures: the gain starts 43% off at both,
which gives the smallest worst relative error and so the smallest worst phase error before calibration
(about 97 ps of sawtooth). At 439 the shifted code, (r + 1) times the gain, fits ten bits for every
residue, so the coarse gain step shifts every other edge from the start at every corner. A host need not
write the preset.

KVCO_REFERENCE's reset, 12, is one value for every corner, and a host need not write it. The reference
is the count difference between the hold levels at 152 MHz/V divided by the detector's gain, the slope of
its charge curve within 10 ps of zero over the pump current. The hold levels are not reached within
SETTLE cycles, so the difference is taken from the mean vctrl of each count window. The model bench
gives these figures at each corner, with the pump driven from the regulator's own reference current
(model, detector and pump extracted, clean-clone sign-off run of bb28eb6):

======== ============== =================== ============= ===============
corner   pump reference count windows' mean detector gain reference
======== ============== =================== ============= ===============
tt       20.13 uA       0.431 and 0.695 V   1.427         12.04 counts
ss_hot   18.10 uA       0.421 and 0.639 V   1.269         11.11 counts
ff_cold  22.53 uA       0.443 and 0.750 V   1.600         12.46 counts
======== ============== =================== ============= ===============

12 is the integer nearest their mean. The pump code follows the oscillator's measured gain, not the
reference current, so the bandwidth moves with that current: from reset the model bench's lock runs give
0.963 to 1.063 MHz at tt, 1.098 to 1.159 MHz at ss_hot and 1.110 to 1.166 MHz at ff_cold. At ff_cold the
logic chooses pump code 0, the lowest, on every band, and the code cannot go lower. The co-simulation
leaves KVCO_REFERENCE and GAIN_PRESET at their resets.

Sequencer states
----------------

=====  ========  ===================================================================
State  Name      Activity
=====  ========  ===================================================================
0      idle      loop held at the window centre, regulator start-up
1      search    band search
2      kvco      oscillator gain counts at the hold levels
3      centre    hold at the window centre before the loop closes
4      closed    loop closed, waiting for lock; the calibration's bound counts from entry
5      locked    lock; cal_done, or cal_incomplete past the bound or on a stuck gain
6      recount   count at the window centre after a loss of lock
7      fail      cal_fail, loop held at the window centre
=====  ========  ===================================================================

Verification
------------

The logic bench (``python3 -m polfrac.logic_bench``) runs the RTL in Icarus under cocotb around the loop
model, one reference period a call, and checks every case itself. Its blocks are the model's nominal ones
with a trim of 0.7 ps a code, and LMS starts from GAIN_PRESET's reset in every case but lms_middle. The
gain is judged against the channel's codes per oscillator period from the DTC curve's least-squares slope,
which serves only for judging. A case that misses stays in the bench and is printed as a miss.

==================  ===============================================================================
Case                Checks
==================  ===============================================================================
lowest, middle,     N = 29.0, 29.7 and 30.4 from reset to cal_done, then 1000 cycles: lock within
highest             30 us after four clean windows, on a phase error below 100 ps, no loss, and the
                    gain within 0.5% of the codes per period at cal_done and at the end
n29_001 to          N = 29.001, 29.005, 29.999, 30.0 and 30.001: as above
n30_001
offset cases        100 kHz, 20 kHz and -50 kHz from an integer: as above, the first for 2000
                    cycles after cal_done
lms_middle          N = 29.7 with a host's preset of 390, 20% low: as above
slow_dtc, fast_dtc  the DTC step of ss_hot (0.734 ps, 306 codes a period) at N = 29.7 and 30.4, and
                    of ff_cold (0.290 ps, 775 codes) at N = 29.7 and 29.001: as above
trim_plus,          a charge curve moved by 8 ps and a leakage that adds 25 ps, either way, at
trim_minus          N = 29.7: the trim ends within two codes and 10% of the 33 ps it must cancel,
                    the mean phase error over the last two windows lies within 2 ps of the sign's
                    threshold, and after cal_done the trim takes at most two steps and its probes
                    come ever further apart
slow_dtc_trim_plus  the same at the slow DTC step and N = 29.3
trim_drift          as trim_plus with up and down currents that part with vcp (70 ps/V of lock
                    point); after cal_done the band's curve drifts down by 20 MHz over 2560 cycles:
                    the trim follows and the mean phase error ends within 2 ps of the threshold
gain_flags          trim_drift's steps, then GAIN read: the gain as traced, bit 15 as the cal_incomplete
                    port, and bit 14 set where the trim ends at an end of its range (63 here, the
                    sign still high)
bands_00 to 16      17 channels from band 7's centre to band 6's in steps of 1/16 band: lock on one
                    of the two bands with vctrl inside 0.30 to 0.85 V
relock              the locked band's curve drops one band step and loses its tuning: loss of lock,
                    then lock on the next higher band within 30 us
rewrite             N = 30.2 written during band search and again during the trim search for 29.0:
                    both refused, with the error bit, and the calibration runs on undisturbed; the
                    same write after cal_done is taken and the loop locks on 30.2
refused_writes      after cal_done: INTEGER with each of bits 5 to 15 set on 29, and 61, 62,
                    0xFFFE, 31 and 28; 30.4 plus one step; FRACTION_LOW with each of bits 8 to 15
                    set, and the INTEGER write after it: every one refused with the error bit, the
                    channel unchanged, lock and cal_done held
pump_offset         a leakage of 1 uA with a trim of 0.2 uA (6.7 ps) a code: the trim settles near
                    -5 as above; a listed miss, as the search's first step of 32 codes moves lock
                    by 213 ps
fast_dtc_n29_000,   integer channels at the fast DTC (N = 29.0 and 30.0) and the slow DTC (N = 29.0):
fast_dtc_n30_000,   as lowest, but the gain is not judged against the codes a period; it must stay
slow_dtc_n29_000    where the coarse gain step left it, and cal_done must rise within the bound from
                    loop close with no cal_incomplete
fast_dtc_n29_0001   N = 29.0001 at the fast DTC, whose shifted code fits only for residues below 0.29:
                    as middle, with cal_done within the bound
fast_dtc_1khz       cal_done at N = 29.5 at the fast DTC, then a fraction word of 112 (1.0 kHz) written,
                    with the residue left high: as fast_dtc_n29_0001 after the write
preset_1023         a host's preset of 1023 at N = 29.0031: cal_done with the gain within 0.5% as
                    middle, or cal_incomplete by the bound in lock; never cal_done with the gain off
preset_1023_fast    the same at the fast DTC, which cannot finish: cal_incomplete by the bound with the
                    loop locked and no cal_done; then a preset of 439 and N = 29.7 written are taken,
                    the flag clears, and the loop relocks and finishes as fast_dtc_n29_0001
preset_refused      GAIN_PRESET written with each of bits 10 to 15 set, 1036 and 0xFFFF: each refused
                    with the error bit and the preset unchanged; a write of 300 then taken
gain_held           LOOP.step written 0, preset 390 at N = 29.7: the stuck-gain rule raises
                    cal_incomplete before the bound in lock; then the relock case's drift: at the loss
                    of lock cal_incomplete and cal_done read 0 until the end
done_then_loss      N = 29.7 to cal_done, then the relock case's drift: cal_done clears at the loss of
                    lock and both flags stay 0, relock on the next higher band
unreachable         an oscillator 500 MHz slow: cal_fail with the loop held at the window centre
gain_rail           a DTC of 0.2 ps a code: the gain reaches its top rail and ends in cal_fail with
                    the loop held at the window centre
==================  ===============================================================================

Every locked case must also end with the oscillator within 0.1 MHz of its channel, and its background
gain updates must lie an epoch apart, the epoch taken from the gain held before each update as the LMS
takes it: 1024 cycles below a gain of 512 codes, where pairs vote, and 256 cycles at 512 codes and above,
where neighbouring edges vote. The cases fast_dtc_n29_000 to done_then_loss, but preset_refused, also
require that cal_done and cal_incomplete never read 1 together, and cal_incomplete only in the locked
state. The model's vctrl has no rail, so the relock
case takes the band's tuning range away instead of moving the band beyond it. The model's sign has no
noise, so the trim cases show the drift watch's probes.

Reset test
~~~~~~~~~~

The reset test (``python3 -m polfrac.logic_reset``) runs the RTL alone in Icarus. Through reset every
input is unknown or toggling. After release it reads every register before any write and compares each
value with the Reset column of the register map above, read from this document; a table that cannot be
read, a register missing from it and a value that differs each fail and are printed. It then writes
CONTROL with run set and drives the loop to lock: a reset event every cycle, a random sign, and a count
clock from a behavioural oscillator seen through a three-bit prescaler that counts only while pre_en is
high. Band 10 sits on N = 29.0 at the window centre, bands lie 42 MHz apart and the hold levels 49 MHz
apart (21 counts), so band search and the oscillator gain count finish. Over 8000
cycles after release it counts the output bits that are ever unknown, prints the sequencer states reached,
and fails unless the locked state is among them.

At commit 5487a47 the test reached idle, search, kvco, centre, closed and locked, the locked state 4051
cycles after release; all 16 registers read their reset values before any write, and no output bit was
unknown after release.

Long holds
~~~~~~~~~~

``make holds`` runs N = 29.001 and 29.005 on the logic bench's model with the DTC steps of ss_hot and
ff_cold as slow_dtc and fast_dtc take them (linear, 0.734 and 0.290 ps a code), each from reset to cal_done and then 1 ms (150000 cycles), one case
to an Icarus run. It prints lock, cal_done, the gain error at cal_done and at the end, and the trim, and
judges each case as the logic bench judges a channel. It is not part of CI.

Model with the RTL, commit f90b5fd, nominal blocks with a trim of 0.7 ps a code and the DTC step of the
corner, LMS from GAIN_PRESET's reset. The worst phase error is taken from lock to the end.

==================  =======  ========  ========  ========  ====  ===========  =======
Case                Lock us  cal_done  Gain at   Gain at   Trim  Worst phase  Verdict
                             cycles    cal_done  end             error ps
==================  =======  ========  ========  ========  ====  ===========  =======
slow_dtc_n29_001    27.0     12009     -0.03%    -0.03%    0     37.0         pass
slow_dtc_n29_005    27.0     9409      -0.01%    -0.01%    0     45.7         pass
fast_dtc_n29_001    27.0     9009      +0.15%    +0.15%    0     27.1         pass
fast_dtc_n29_005    27.0     8009      +0.04%    +0.04%    0     27.3         pass
==================  =======  ========  ========  ========  ====  ===========  =======

All four hold lock for the whole millisecond with no loss of lock and no cal_fail, and the background
LMS takes no step after cal_done in any of them. The four runs took 142 s of CPU. Only the DTC's step
follows the corner; the oscillator, pump and detector are the nominal blocks, so these are model runs of
the logic, not corner runs of the loop.

Results
-------

Logic bench on the model with the RTL, nominal blocks with a trim of 0.7 ps a code, LMS from GAIN_PRESET's
reset (390 in lms_middle), commit dda7bac. Gain errors are against the channel's codes per oscillator
period; residual is the mean phase error over the last two trim windows, from the sign's threshold (0 ps
in this model).

==================  =======  ========  ========  =======  ========  ========  ====  ========
Case                Lock us  cal_done  cal_done  Codes a  Gain at   Gain at   Trim  Residual
                             cycles    us        period   cal_done  end                ps
==================  =======  ========  ========  =======  ========  ========  ====  ========
lowest              27.0     8980      59.9      499.8    +0.05%    +0.05%    0
middle              27.0     10132     67.5      488.0    +0.01%    +0.01%    0
highest             27.0     8664      57.8      476.7    +0.06%    +0.06%    0
n29_001             27.0     14009     93.4      499.7    +0.00%    +0.00%    0
n29_005             27.0     10609     70.7      499.7    +0.02%    +0.02%    0
n29_999             27.0     14009     93.4      483.1    -0.02%    -0.02%    0
n30_000             27.0     9088      60.6      483.1    +0.19%    +0.19%    0
n30_001             27.0     12009     80.1      483.1    +0.04%    +0.04%    0
offset_p100khz      27.0     10508     70.1      499.7    +0.05%    +0.00%    0
offset_p20khz       27.0     15008     100.1     499.7    +0.00%    +0.00%    0
offset_m50khz       27.0     15010     100.1     483.1    +0.03%    +0.03%    0
lms_middle          27.0     9012      60.1      488.0    +0.01%    +0.01%    0
slow_dtc_middle     27.0     8988      59.9      305.7    +0.01%    +0.01%    0
slow_dtc_highest    27.0     11246     75.0      298.7    -0.06%    -0.06%    0
fast_dtc_middle     27.0     7672      51.1      775.1    -0.02%    +0.02%    0
fast_dtc_n29_001    27.0     8009      53.4      793.8    +0.15%    +0.15%    0
trim_plus           27.0     10712     71.4      488.0    +0.01%    +0.06%    50    -0.33
trim_minus          27.0     10072     67.1      488.0    -0.05%    -0.05%    -50   +0.34
slow_dtc_trim_plus  27.0     9498      63.3      309.9    -0.13%    -0.21%    47    -0.26
trim_drift          27.0     8868      59.1      488.0    +0.01%    +0.01%    63    +0.93
refused_writes      27.0     10132     67.5      488.0    +0.01%    +0.01%    0
pump_offset         27.0     8472      56.5      488.0    -0.20%    -0.20%    -5    -2.22
==================  =======  ========  ========  =======  ========  ========  ====  ========

Every case passes but pump_offset, whose phase error reaches 155 ps in lock while the search takes its
first step of 32 codes (213 ps at 6.7 ps a code); it stays in the bench as a listed miss. Lock rises at
27.0 us in every locked case. cal_done now waits for the background LMS to settle, so it rises later
than with the wrap rule: up to 100.1 us on channels 20 and 50 kHz from an integer, whose residue ramps
over 7500 and 3000 cycles. The bench took 188.7 s of CPU.

With the background's five-in-eight majority the bench again passes every case but the listed miss,
with cal_done at 7158 to 12009 cycles (11604 in offset_p20khz, down from 15008) and 177.1 s of CPU.

With integer channels, the fine step's count of shifted edges, the bound and cal_incomplete, the bench
(commit aabedf8, model with the RTL, 54 cases) passes every case but the listed miss, in 453.3 s of
CPU; 13dde33, without gain_flags, gave the same cycles. cal_done cycles from reset against the same
bench on 6a8e8e1; the cases added here ran on 6a8e8e1 with the same steps for 20000 cycles. Cases not listed rose at the same cycle on both.

==================  ============  ============  ==========  ==========  ==============================
Case                6a8e8e1       aabedf8       From loop   Gain at     Note
                                                close       cal_done
==================  ============  ============  ==========  ==========  ==============================
lowest              9685          5589          2564        500.00      integer: coarse step's gain
n30_000             13781         5589          2564        484.00      integer
highest             9689          9944          6919        477.00
fast_dtc_n29_001    9009          10009         6984        793.75
trim_plus           9688          13792         10767       487.50
fast_dtc_n29_000    none          5589          2564        793.50      integer
fast_dtc_n30_000    none          5589          2564        767.75      integer
slow_dtc_n29_000    11733         5589          2564        314.00      integer
fast_dtc_n29_0001   18199         20005         16980       793.50      waits for low residues
fast_dtc_1khz       -             95957         86389       795.00      after the write of 29 + 112
preset_1023         9686          9686          6661        499.75      converges
preset_1023_fast    7750          none          -           -           cal_incomplete at 166866,
                    (1023.0)                                            163841 after close; then
                                                                        cal_done at 172933 on 29.7
gain_held           -             none          -           -           cal_incomplete at 15648,
                                                                        12623 after close
==================  ============  ============  ==========  ==========  ==============================

On 6a8e8e1 preset_1023_fast rose cal_done with the gain at its preset, 28.9% high. fast_dtc_1khz's
fine step waited 70500 cycles for low residues (from a residue of 0.53); a channel of the same word whose residue starts at 0.29
would wait about 106000, which the bound of 163840 covers.

With the eight-bit trim and its drift watch, the sign registered in the trim, the product in two stages
(the gain a cycle later at the code, pairs blanked for five cycles) and the checks above (trim cases
within one trim step of the threshold, probes no closer than 32 windows), the bench on commit 4105cb5 ran
58 cases in 195.3 s of CPU with no failure; offset_p20khz and pump_offset are its listed misses. The 17
band cases (bands_00 to bands_16) lock on band 6 or 7 and are not listed below.

==================  =======  ========  =====  =======  ===========
Case                Lock us  cal_done  Trim   Gain     Verdict
                             cycles           codes
==================  =======  ========  =====  =======  ===========
lowest              27.0     5781      -1     500.0    pass
middle              27.0     11258     +0     488.0    pass
highest             27.0     9346      +0     477.0    pass
n29_001             27.0     12009     +0     500.0    pass
n29_005             27.0     11009     +0     499.8    pass
n29_999             27.0     12009     +0     483.0    pass
n30_000             27.0     5781      +1     483.8    pass
n30_001             27.0     14009     +0     483.0    pass
offset_p100khz      27.0     10508     +0     499.8    pass
offset_p20khz       27.0     -         +0     499.8    listed miss
offset_m50khz       27.0     15010     +0     483.2    pass
lms_middle          27.0     11368     +0     488.0    pass
slow_dtc_middle     27.0     10302     +0     305.8    pass
slow_dtc_highest    27.0     10396     +0     299.0    pass
fast_dtc_middle     27.0     7522      +0     775.0    pass
fast_dtc_n29_001    27.0     10009     +0     793.8    pass
trim_plus           27.0     9882      +49    488.0    pass
trim_minus          27.0     10268     -49    488.0    pass
slow_dtc_trim_plus  27.0     12768     +47    310.0    pass
trim_drift          27.0     11742     +64    488.2    pass
trim_quiet          27.0     9882      +49    488.0    pass
trim_quiet_noise    27.0     10522     +49    488.0    pass
trim_follow         27.0     10248     +77    488.0    pass
trim_beyond         27.0     9218      +127   488.0    pass
gain_flags          27.0     9218      +127   488.0    pass
relock              27.0     -         +64    487.0    pass
rewrite             27.0     5781      +64    479.0    pass
refused_writes      27.0     11258     +0     488.0    pass
fast_dtc_n29_000    27.0     5781      -1     794.0    pass
fast_dtc_n30_000    27.0     5781      -1     767.8    pass
slow_dtc_n29_000    27.0     5781      +1     313.8    pass
fast_dtc_n29_0001   27.0     20005     +0     793.5    pass
fast_dtc_1khz       27.0     7864      +0     795.0    pass
preset_1023         27.0     11299     +0     499.8    pass
preset_1023_fast    27.0     173563    +0     775.0    pass
preset_refused      -        -         +0     0.0      pass
gain_held           27.0     -         +64    390.0    pass
done_then_loss      27.0     11258     -64    488.0    pass
pump_offset         27.0     9692      -5     487.0    listed miss
unreachable         -        -         +0     439.0    pass
gain_rail           27.0     -         -2     1023.9   pass
==================  =======  ========  =====  =======  ===========
