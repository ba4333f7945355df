.. This table is written by polfrac/results_table.py from the values of a sign-off run.

Figures of the sign-off run of revision bb28eb6, the worst at each corner. A row judged at tt
alone leaves the other corners blank.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - source
   * - vco_low_edge
     - at most 4.35 GHz
     - 4.0876
     - 3.9156
     - 4.2825
     - oscillator bench, schematic
   * - vco_high_edge
     - at least 4.56 GHz
     - 4.8416
     - 4.6445
     - 5.0572
     - oscillator bench, schematic
   * - vco_band_overlap
     - at least 25 %
     - 51.441
     - 45.948
     - 56.32
     - oscillator bench, schematic
   * - vco_hbt_vce
     - at most 1.4 V
     - 0.87693
     - 0.82167
     - 0.93628
     - oscillator bench, schematic
   * - vco_mos_stress
     - at most 1.32 V
     - 1.2079
     - 1.1493
     - 1.2678
     - oscillator bench, schematic
   * - divider_max_input
     - at least 5 GHz
     - 6.5
     - 5
     - 6.5
     - divider chain bench, schematic
   * - divider_hbt_vce
     - at most 1.4 V
     - 1.3853
     - 1.2894
     - 1.3737
     - divider chain bench, schematic
   * - divider_mos_stress
     - at most 1.32 V
     - 1.4794, unmet
     - 1.3437, unmet
     - 1.5449, unmet
     - divider chain bench, schematic
   * - output_swing
     - at least 800 mVppd
     - 953.44
     - 943.17
     - 971.46
     - output buffer bench, schematic
   * - output_rise
     - at most 45 ps
     - 36.053
     - 39.602
     - 33.038
     - output buffer bench, schematic
   * - output_duty
     - 47 to 53 %
     - 50 to 50
     - 49.996 to 49.996
     - 50.004 to 50.004
     - output buffer bench, schematic
   * - output_hbt_vce
     - at most 1.4 V
     - 1.2014
     - 1.1588
     - 1.2478
     - output buffer bench, schematic
   * - regulator_psrr
     - at least 30 dB
     - 39.232
     - 31.073
     - 42.658
     - regulator bench, schematic
   * - dtc_range
     - at least 276 ps
     - 471.36
     - 751.11
     - 296.25
     - DTC bench, schematic
   * - detector_dead_zone
     - at most 1 ps
     - 0
     - 0
     - 0
     - detector-and-pump bench, detector and pump extracted
   * - detector_zero_step
     - at most 2 ps
     - 1.5521
     - 1.4846
     - 1.6939
     - detector-and-pump bench, detector and pump extracted
   * - detector_linear_range
     - at least 30 ps
     - 166
     - 233.89
     - 114.94
     - detector-and-pump bench, detector and pump extracted
   * - error_sign
     - at most 0
     - 0
     - 0
     - 0
     - detector-and-pump bench, detector and pump extracted
   * - detector_tail_margin
     - at least 50 mV
     - 570.15
     - 536.62
     - 605.13
     - detector-and-pump bench, detector and pump extracted
   * - detector_overlap
     - at most 0.25
     - 0.2323
     - 0.23386
     - 0.23058
     - detector-and-pump bench, detector and pump extracted
   * - static_phase_error
     - at most 25 ps
     - 28.648, unmet
     - 24.996
     - 26.911, unmet
     - mismatch run of 20 samples, detector and pump extracted
   * - reference_spur
     - at most -42 dBc
     - -95.485
     - -93.742
     - -95.564
     - model with the blocks measured at the corner, detector and pump extracted
   * - reference_spur_stretch
     - at most -45 dBc
     - -95.485
     - -93.742
     - -95.564
     - model with the blocks measured at the corner, detector and pump extracted, stretch row
   * - jitter
     - at most 1.5 ps rms
     - 0.46326
     - 0.52585
     - 0.41492
     - model with the blocks measured at the corner, detector and pump extracted
   * - jitter_stretch
     - at most 1.1 ps rms
     - 0.46326
     - 0.52585
     - 0.41492
     - model with the blocks measured at the corner, detector and pump extracted, stretch row
   * - fractional_spur
     - at most -40 dBc
     - -50.448
     - -46.249
     - -48.885
     - model with the blocks measured at the corner, detector and pump extracted
   * - lms_gain_error
     - at most 0.5 %
     - 0.32267
     - 0.19674
     - 0.29087
     - model with the blocks measured at the corner, detector and pump extracted
   * - trim_residual
     - at most 2 ps
     - 0.33789
     - 0.44017
     - 0.25027
     - model with the blocks measured at the corner, detector and pump extracted
   * - lock_time
     - at most 30 us
     - 28.213
     - 28.98
     - 28.36
     - model with the blocks measured at the corner, detector and pump extracted
   * - loop_bandwidth
     - 0.8 to 1.25 MHz
     - 0.92134 to 1.0561
     - 0.904 to 1.0696
     - 0.98976 to 1.1856
     - model with the blocks measured at the corner, detector and pump extracted
   * - phase_margin
     - at least 50 deg
     - 57.04
     - 55.544
     - 57.101
     - model with the blocks measured at the corner, detector and pump extracted
   * - lock_tt
     - at most 25 ps
     - 4.1718
     - 
     - 
     - closed-loop bench, detector and pump extracted
   * - lock
     - at most 25 ps
     - 4.1718
     - 5.08
     - 3.431
     - closed-loop bench, detector and pump extracted
   * - lock_cycles_count
     - at most 0
     - 0
     - 0
     - 0
     - closed-loop bench, detector and pump extracted
   * - lock_cycles_sign
     - at most 0
     - 0
     - 0
     - 0
     - closed-loop bench, detector and pump extracted
   * - model_agreement
     - at most 20 %
     - 3.5472
     - 6.9466
     - 6.5429
     - closed-loop bench, detector and pump extracted
   * - power
     - at most 90 mW
     - 71.706
     - 
     - 
     - closed-loop bench, detector and pump extracted
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - logic bench, RTL in Icarus around the model
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - reset test, RTL in Icarus
   * - flow_routing
     - at most 0
     - 0
     - 
     - 
     - stock flow, routed logic at its own slow and fast corners
   * - flow_setup_slow
     - at least 0 ns
     - 0.2526
     - 
     - 
     - stock flow, routed logic at its own slow and fast corners
   * - flow_hold_slow
     - at least 0 ns
     - 0.256
     - 
     - 
     - stock flow, routed logic at its own slow and fast corners
   * - flow_setup_fast
     - at least 0 ns
     - 1.584
     - 
     - 
     - stock flow, routed logic at its own slow and fast corners
   * - flow_hold_fast
     - at least 0 ns
     - 0.105
     - 
     - 
     - stock flow, routed logic at its own slow and fast corners
