Two-Tone Intercept of the Transistors
=====================================

These figures come from ``make two_tone``, run on 2026-12-23 09:31 UTC at commit 489adfb (with uncommitted changes to README.md, doc/images/cm_loop.png, doc/performance.rst).

1. Conditions
-------------

The two-tone bench drives rx_analog, with rx_core extracted from its layout and the other blocks as schematics, as the gain bench does (LO, 50 ohm sources, 200 fF pads, 200 fF loads, RST low) with tones at LO + 1.0 MHz and LO + 1.25 MHz, -50 dBm available each. It settles for 0.5 us and then records one whole period of the 250 kHz spacing (4 us). IIP3 is Pin + (P(tone) - P(IM3)) / 2 from each IM3 product against its adjacent tone, and the worse of the two is the figure. The common-mode drift is the output common mode averaged over the last microsecond of the record minus that over the first, a check that the loops had settled when the record began. A run whose common mode moves by 2 mV or more counts as failed, and so does one under the -17 dBm of the iip3 row, which the model's figure must meet. The transistors aim at -15 dBm or better, to leave the model's row some margin.

2. Results
----------

The table gives the intercept at each locked corner, and the wall time of each run on one core.

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, lower (dBm)
     - IIP3, upper (dBm)
     - IIP3, worse (dBm)
     - CM drift (mV)
     - Wall time (s)
     - Result
   * - tt
     - -11.76
     - -11.54
     - -11.76
     - 0.01
     - 639
     - measured
   * - slow
     - -13.88
     - -13.42
     - -13.88
     - 0.04
     - 640
     - measured
   * - fast
     - -11.67
     - -11.51
     - -11.67
     - 0.00
     - 643
     - measured
   * - slow_hot
     - -16.05
     - -15.97
     - -16.05
     - 0.02
     - 625
     - measured
   * - fast_cold
     - -13.88
     - -13.41
     - -13.88
     - 0.01
     - 636
     - measured
