Detector and pump layout
========================

The phase detector (pfd) and the charge pump (cp) are the drawn cells of polfrac. Every other block,
the pulse cells, the bbpd and the loop filter among them, is simulated from its schematic.

.. image:: layout.png

The detector is on the left and the pump on the right, at one scale, from ``make layout_plot``.

Design
------

Each cell is one Magic Tcl script in ``layout/``, run by ``make layout``, which writes
``build/layout/pfd.gds`` and ``build/layout/cp.gds``. The scripts place devices from Magic's own
generators for the kit and wire them by explicit coordinates: drains, sources and gates reach metal3
tracks through metal2 stubs, and metal4 links join a net's tracks across channels. A short KLayout step
adds EXTBlock over the rppd resistors, which Magic leaves out of its GDS.

Detector, 26.4 by 23.4 um:

- Two tiers, each a pmos row over an nmos row. The top tier holds the input buffers, the hold nand, the
  reset inverter and driver and the nor; the bottom tier the latches, keepers, output buffers and the
  hold delay.
- One list of up-side devices, tracks and links is drawn twice, the second time with x negated and the
  nets exchanged for their down-side twins, so the two latches are mirror images about the vertical
  axis. The shared reset driver and the rst buffer sit on the axis; each side holds the nor branches
  that its own input drives.
- ref and div enter on metal3 at the left and right edges at one height; up and dn leave on metal4 at
  the bottom edge, 1.9 um either side of the axis, with nothing between them.
- What the mirror leaves unequal: the nets that cross the axis (h2u and h2d, the cross-coupled holds;
  ra and rb, the nor's inner nodes) lie on neighbouring tracks. Their wiring differs by 0.6 fF at most;
  every other pair of twins agrees within 0.1%.

Pump, 108.9 by 109.0 um:

- Six device rows between seven channels of metal3 tracks.
- The sink array is common-centroid, A B C A B, NS1, NS0, B A C B A (A = NS8, B = NS3, C = NS2), in
  5/1 um units with a dummy at each end; its mirrors, the loop amplifier's tail and the replica's
  two-unit sink (5/1 um) share the sink's p+ guard ring.
- The source array is 33 units of 5/1 um, common-centroid about the central PS1 finger, with PS0's two
  3.75 um fingers at the ends and a dummy beyond each; the bias devices, the loop amplifier's tail and
  the replica's two-unit source (three 5/1 um fingers) follow, all in one n-well with an n+ guard ring.
- Units keep the schematic's finger widths. Narrower units than their mirror's fingers copied 8% less
  current through the narrow-width effect, and a replica of narrower fingers than the array's set up
  12 to 16% below dn.
- The sources' gate, pset, comes from the replica loop: the replica's up and dn switches and the loop
  amplifier sit at the right-hand end of the two logic rows, laid out as the dump buffer is, with the
  pairs interdigitated A B B A. Extracted, the loop does not settle: through the charge-curve run at
  ff_cold pset's mean over each slot swings 0.83 mV peak to peak at about 67 MHz, and the charge
  curve ripples with it (Design failures, section Static phase error at the ends of vcp).
- up and dn enter on neighbouring tracks with nothing between them; the up gating row mirrors the dn
  gating row about those tracks, and two rail tracks below dn balance the two tracks of the up side's
  extra inverters above, so both inputs run 3.78 um of stub to their first gates, which are the same
  devices on both sides.
- The 36.5 um dump capacitor is a MIM over the free ends of two channels; the 20 um loop capacitor is a
  MIM to its right, bottom plate on pset, top plate on rx through TopMetal1. The hold ladder's rppd bars
  lie along the top.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - layer and place
   * - pfd
     - ref, div
     - metal3, left and right edges
   * - pfd
     - up, dn
     - metal4, bottom edge, 1.9 um either side of the axis
   * - pfd
     - rst
     - metal4, top edge on the axis
   * - pfd
     - vdd, vss
     - metal2 rails: vdd at top and bottom, vss across the middle
   * - cp
     - up, dn, iref, icp3 to icp0, hold, hsel1, hsel0, vcp, vdd, vss
     - metal3, left edge

Checks
------

``signoff run signoff/pfdcp.toml`` runs the kit's KLayout DRC deck, LVS (Magic's extraction against the
schematic in netgen) and the extraction of capacitance that every bench using the cells simulates.
``signoff/polfrac.toml`` gives both cells their layout, so the pfdcp, pfdcp_mc, model and loop benches
run the extracted netlists. The dead-zone row of ``signoff/pfdcp.toml`` comes from a short deck of
fifteen phase steps within 10 ps of zero at each corner.

One layout fault is planted by that configuration: the sink's two switches with their gate wires
exchanged, which LVS must refuse.

Results
-------

The schematic column is the sign-off run in CI of revision 7af03b5, before the layout, with the
detector's first sizes. The extracted column is ``signoff sim -j 1 signoff/polfrac.toml pfdcp --corner X``
and ``pfdcp_mc`` at ss_hot, and ``signoff sim signoff/pfdcp.toml pfdcp`` for the dead-zone deck, on
revision 9cb5bff, with the pulse cells, bbpd and filter from their schematics. Each cell is given with
tt, ss_hot and ff_cold in that order.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - schematic, before layout
     - extracted
   * - detector_dead_zone (pfdcp bench)
     - at most 1 ps
     - 0, 0, 0 ps
     - 0, 0, 0 ps
   * - detector_dead_zone (dead-zone deck of signoff/pfdcp.toml)
     - at most 1 ps
     - not run
     - 0, 0, 0 ps
   * - detector_zero_step
     - at most 2 ps
     - 1.28, 0.93, 1.90 ps
     - 1.16, 0.68, 1.82 ps
   * - detector_linear_range (onset)
     - at least 30 ps
     - 150, 208, 110 ps
     - 167, 235, 117 ps
   * - detector_tail_margin
     - at least 50 mV
     - 570, 537, 607 mV
     - 568, 534, 603 mV
   * - detector_overlap
     - at most 0.25
     - 0.235, 0.235, 0.239
     - 0.244, 0.248, 0.240
   * - error_sign (sign_missed of 10)
     - 0
     - 1, 1, 0
     - 2, 2, 2 (pending)
   * - static_phase_error, worst of 20 samples
     - at most 25 ps
     - 14.5 ps
     - 14.2 ps at tt (CI sign-off run of 8ec4eae); 19.8 ps at ss_hot
   * - charge curve's slope within 10 ps of zero, over Icp
     -
     - 1.32 at tt (model bench's measure, pump code 8)
     - 1.24, 1.11, 1.41 (pfdcp bench's curve at code 0, CI sign-off run of 8ec4eae)
   * - pump current Icp, code 0
     -
     - 210.3 uA at tt (dead-zone deck on the schematic, first layout revision)
     - 210.3, 201.2, 221.1 uA
   * - reference_spur, loop_bandwidth, phase_margin (model bench)
     - at most -42 dBc; 0.8 to 1.25 MHz; at least 50 deg
     - -106.1, -104.0, -109.2 dBc; 0.961 to 1.104, 0.942 to 1.143, 0.835 to 1.066 MHz; 56.8, 54.8, 56.1 deg
     - -103.3, -100.4, -106.7 dBc; 0.938 to 1.080, 0.998 to 1.195, 0.828 to 1.056 MHz; 56.9, 54.3, 56.1 deg (CI sign-off run of 8ec4eae)

Area and wiring from ``signoff run signoff/pfdcp.toml --only drc,lvs,pex`` on the same revision:

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - DRC
     - LVS
   * - pfd
     - 617.8 um2
     - 158.6 fF
     - no violation
     - match, 60 devices, 7 ports
   * - cp
     - 8438.7 um2
     - 705.0 fF
     - no violation
     - match, 105 devices, 13 ports
   * - cp, replica loop (3dcadde)
     - 11870.1 um2
     - 921.1 fF
     - no violation
     - match, 126 devices, 13 ports

The crossed corners (Crossed corners) were not run again on the extracted cells.

Pump sources and input load
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pump's sources were redesigned so that up and dn currents match over vcp 0.30 to 0.85 V, and its
up and dn inputs were given the same devices. The figures below compare the pump of 9ac45df (before)
with that of 3dcadde (after).

Up and dn currents come from the pump alone in DC: iref 20 uA, up or dn held high, vcp held by a
source and stepped from 0.30 to 0.85 V in 50 mV steps, at every pump code 0 to 15 (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - worst abs(up - dn) / Icp, tt, ss_hot, ff_cold
     - 9.57, 11.70, 14.12%
     - 1.34, 1.23, 1.44%
   * - Icp at code 8, vcp 0.575 V, tt, ss_hot, ff_cold
     - 210.5, 201.2, 221.5 uA
     - 215.1, 207.4, 223.4 uA
   * - vcp in hold, hsel 00, 01, 10, tt
     - 0.577, 0.434, 0.729 V
     - 0.573, 0.408, 0.738 V
   * - vcp in hold, hsel 00, 01, 10, ss_hot
     - 0.540, 0.407, 0.678 V
     - 0.543, 0.388, 0.698 V
   * - vcp in hold, hsel 00, 01, 10, ff_cold
     - 0.615, 0.465, 0.777 V
     - 0.603, 0.429, 0.778 V

In hold the dump buffer holds vcp at the ladder's tap against the difference of the two source
currents, which both go to dump. Before, that difference was up to a tenth of Icp at the ends and
pulled the levels in by up to 36 mV; with the currents matched the levels lie nearer the ladder's
taps, and the spread between the 01 and 10 levels is 12 to 14% wider.

The zero-charge point is the phase at which the net charge of one detector event crosses zero, from
nine phase steps of -40 to +40 ps at pump code 8, with vcp held at each value, on the extracted
detector and the extracted pump (pulse cells, bbpd and filter from their schematics; no mismatch).

.. list-table::
   :header-rows: 1

   * - corner
     - vcp
     - before
     - after
   * - tt
     - 0.30, 0.575, 0.85 V
     - -9.3, +3.8, +10.9 ps
     - +13.8, +4.1, -7.5 ps
   * - ss_hot
     - 0.30, 0.575, 0.85 V
     - -5.9, +8.8, +36.3 ps
     - +11.7, +2.9, -4.2 ps
   * - ff_cold
     - 0.30, 0.575, 0.85 V
     - -12.7, +0.9, +1.8 ps
     - +13.6, +5.3, -8.2 ps

With both cells from their schematics the same runs give -1.1 to +1.8 ps before and +0.0 to +3.0 ps
after over the nine cases: the schematic detector's pulses at zero phase are runts that barely turn
the switches on, so the currents' mismatch hardly shows there.

What is left of the zero point's movement with vcp is not the currents' mismatch but the switching:
the up switch's gate drive falls and the dn switch's rises as vcp falls.

The detector rows on the extracted pair with the new pump (``signoff sim -j 1 signoff/polfrac.toml
pfdcp --corner X`` on 3dcadde):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt, ss_hot, ff_cold
   * - detector_dead_zone (pfdcp bench)
     - at most 1 ps
     - 0, 0, 0 ps
   * - detector_dead_zone (dead-zone deck of signoff/pfdcp.toml, 3dcadde)
     - at most 1 ps
     - 0, 0, 0 ps
   * - detector_zero_step
     - at most 2 ps
     - 1.28, 0.29, 1.38 ps
   * - detector_linear_range (onset)
     - at least 30 ps
     - 167, 234, 115 ps
   * - detector_tail_margin
     - at least 50 mV
     - 570, 536, 605 mV
   * - detector_overlap
     - at most 0.25
     - 0.232, 0.234, 0.230
   * - error_sign (sign_missed of 10)
     - 0
     - 0, 0, 0
   * - zero_charge_ps at vcp 0.575 V
     -
     - +4.48, +3.55, +5.80 ps
   * - pump current Icp, code 8
     -
     - 214.5, 207.1, 222.2 uA

The mismatch run on the new pump is in polfrac, Notes on the mismatch run.

Extraction changed the detector more than the pump. The first drawn detector nearly doubled its
overlap (239 ps against 121 ps at tt) and moved the onset from 150 to 227 ps, because the reset and hold
nets carry 5 to 12 fF of wiring each against about 1 fF of gates in the schematic. The reset path
(nor, its driver, the reset pull-ups and pull-downs) and the hold path were resized for that wiring,
which brought the overlap back to the schematic's; the sizes are in the schematic, each with its
reason. The failures and their fixes are in Design failures, section Detector and pump layout.
