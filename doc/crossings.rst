Crossed corners
===============

The blocks' benches are also run at four corners outside the specification's three, which cross
process, temperature, supply and passives. These runs judge no row; their figures are compared here with
the rows' limits. They are schematic simulations with estimated wire loads.

Command::

    make crossings

It runs ``signoff sim benches/crossings.toml BENCH --corner X`` for vco, div, dtc, ldo and outbuf at
each corner and collects the printed figures in ``build/crossings/figures.txt``. The whole takes about
16 minutes of one core, most of it in the divider bench.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - temperature
     - vdd, vddh
     - rppd, cap_cmim
     - npn13G2
   * - ss_cold
     - ss
     - -40 C
     - 1.2 V, 3.3 V
     - typical
     - wcs
   * - ff_hot_low
     - ff
     - 105 C
     - 1.14 V, 3.135 V
     - typical
     - bcs
   * - ss_passive_fast
     - ss
     - 27 C
     - 1.2 V, 3.3 V
     - bcs
     - wcs
   * - ff_passive_slow
     - ff
     - 27 C
     - 1.2 V, 3.3 V
     - wcs
     - bcs

Results of the run of this revision (figures that miss a row's limit in bold):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - vco fmin_ghz
     - at most 4.35
     - 4.097
     - 4.083
     - 4.290
     - 3.913
   * - vco fmax_ghz
     - at least 4.56
     - 4.850
     - 4.824
     - 5.047
     - 4.652
   * - vco overlap_pct
     - at least 25
     - 48.9
     - 50.4
     - 50.0
     - 50.9
   * - vco vce_max_v
     - at most 1.4
     - 0.939
     - 0.803
     - 0.943
     - 0.856
   * - vco lv_vmax_v
     - at most 1.32
     - 1.208
     - 1.150
     - 1.210
     - 1.207
   * - div fmax_ghz
     - at least 5.0
     - 6.5
     - 6.5
     - 6.0
     - 6.5
   * - div vce_max_v
     - at most 1.4
     - **1.464**
     - 1.291
     - 1.345
     - **1.401**
   * - div lv_vmax_v
     - at most 1.32
     - **1.349**
     - 1.234
     - **1.329**
     - 1.306
   * - dtc range_ps
     - at least 276
     - 572.9
     - 421.1
     - 531.0
     - 412.4
   * - ldo psrr_db
     - at least 30
     - 40.9
     - 33.6
     - 37.8
     - 40.3
   * - ldo startup_us
     - within the 8 us wait
     - 4.32
     - 4.48
     - 3.57
     - 5.23
   * - outbuf swing_mvppd
     - at least 800
     - 942
     - 957
     - 966
     - 939
   * - outbuf rise_ps
     - at most 45
     - 37.2
     - 34.5
     - 33.4
     - 38.5
   * - outbuf duty_pct
     - 47 to 53
     - 50.0
     - 50.0
     - 50.0
     - 50.0
   * - outbuf vce_max_v
     - at most 1.4
     - 1.279
     - 1.141
     - 1.234
     - 1.183

The detector-and-pump bench (``signoff sim -j 1 benches/crossings.toml pfdcp --corner X``, about
160 s of one core a corner) gave the figures below at the same four corners.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot_low
     - ss_passive_fast
     - ff_passive_slow
   * - pfdcp dead_zone_ps
     - at most 1
     - 0
     - 0
     - 0
     - 0
   * - pfdcp zero_jump_ps
     - at most 2
     - 1.28
     - 1.48
     - 1.16
     - 1.68
   * - pfdcp onset_ps
     - at least 30
     - 170.2
     - 137.3
     - 178.3
     - 125.4
   * - pfdcp sign_missed
     - at most 0
     - **1**
     - 0
     - **1**
     - 0
   * - pfdcp tail_margin_mv
     - at least 50
     - 574
     - 539
     - 562
     - 572
   * - pfdcp overlap_ratio
     - at most 0.25
     - 0.210
     - 0.242
     - 0.224
     - 0.240
   * - pfdcp wrong_sign_points (full-period sweep)
     -
     - 0
     - 0
     - 0
     - 0

The bbpd misses the -0.5 ps step at both slow crossings, as it does at tt and ss_hot (row error_sign,
pending). The divider's figures above were run before the stretch stage was added to the chain's
output and have not been run again since. The divider misses at three crossings. At ss_cold its VCE at 5 GHz alone is 1.39 V, largest in the
clock followers of cell 1; the 1.46 V comes from the bench's sweep up to 6.5 GHz. Its LV stress is that
of the static CMOS cells (Design failures, Divider chain). Both stand in the pending list as crossings_divider. The
modulus latency is 1 at every crossing.
