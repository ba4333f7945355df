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

Pump, 89.1 by 94.7 um:

- Six device rows between seven channels of metal3 tracks.
- The sink array is common-centroid, A B C A B, NS1, NS0, B A C B A (A = NS8, B = NS3, C = NS2), in
  5/1 um units with a dummy at each end; its mirrors share the sink's p+ guard ring.
- The source array is 33 units of 5/1 um, common-centroid about the central PS1 finger, with PS0's two
  3.75 um fingers at the ends and a dummy beyond each; the bias devices follow, all in one n-well with
  an n+ guard ring.
- Units keep the schematic's finger widths. Narrower units than their mirror's fingers copied 8% less
  current through the narrow-width effect.
- The replica amplifier's pairs are interdigitated A B B A.
- up and dn enter on neighbouring tracks with nothing between them; the up gating row mirrors the dn
  gating row about those tracks, so both inputs run 2.68 um of stub to their first gates.
- The 36.5 um dump capacitor is a MIM over the free ends of two channels, and the hold ladder's rppd
  bars lie along the top.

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

The crossed corners (Crossed corners) were not run again on the extracted cells.

Extraction changed the detector more than the pump. The first drawn detector nearly doubled its
overlap (239 ps against 121 ps at tt) and moved the onset from 150 to 227 ps, because the reset and hold
nets carry 5 to 12 fF of wiring each against about 1 fF of gates in the schematic. The reset path
(nor, its driver, the reset pull-ups and pull-downs) and the hold path were resized for that wiring,
which brought the overlap back to the schematic's; the sizes are in the schematic, each with its
reason. The failures and their fixes are in Design failures, section Detector and pump layout.
