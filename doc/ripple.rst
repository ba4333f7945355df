Regulator ripple
================

.. This file and ripple.png are written by make ripple (polfrac/ripple.py).

Rejection of ripple on vddh at vreg, at full load (17 mA), from the ripple bench's ac sweep on the
regulator's schematic at each corner (make ripple on revision a3a0ba5). The specification's limit
is 30 dB at 1 MHz. The least rejection is the worst point from 10 kHz to 100 MHz.

.. image:: ripple.png

.. list-table::
   :header-rows: 1

   * - corner
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 100 MHz
     - least, at
     - 1 MHz row
   * - tt
     - 50.1 dB
     - 45.6 dB
     - 39.2 dB
     - 24.5 dB
     - 38.3 dB
     - 22.9 dB, 14.13 MHz
     - met
   * - ss_hot
     - 44.0 dB
     - 36.9 dB
     - 31.1 dB
     - 22.9 dB
     - 39.0 dB
     - 22.9 dB, 10.00 MHz
     - met
   * - ff_cold
     - 53.3 dB
     - 50.0 dB
     - 42.7 dB
     - 26.4 dB
     - 36.7 dB
     - 21.1 dB, 15.85 MHz
     - met
