Two-Tone Intercept of the Transistors
=====================================

These figures come from ``tools/two_tone.py --collect``, run on 2026-12-23 01:41 UTC at commit c196ebb (dirty).

1. Conditions
-------------

The two-tone bench drives rx_analog as the gain bench does (LO, 50 ohm sources, 200 fF pads, 200 fF loads, RST low) with tones at LO + 1.0 MHz and LO + 1.25 MHz, -50 dBm available each. It settles for 0.5 us and then records one whole period of the 250 kHz spacing (4 us). IIP3 is Pin + (P(tone) - P(IM3)) / 2 from each IM3 product against its adjacent tone, and the worse of the two is the figure. The common-mode drift is the output common mode averaged over the last microsecond of the record minus that over the first, a check that the loops had settled when the record began. A run whose common mode moves by 2 mV or more counts as failed, and so does one under the -17 dBm of the iip3 row, which the model's figure must meet. The transistors aim at -15 dBm or better, to leave the model's row some margin.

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
     - -11.46
     - -11.28
     - -11.46
     - 0.02
     - 628
     - measured
   * - slow
     - -13.96
     - -13.58
     - -13.96
     - 0.09
     - 627
     - measured
   * - fast
     - -13.05
     - -12.95
     - -13.05
     - 0.00
     - 633
     - measured
   * - slow_hot
     - -15.96
     - -15.91
     - -15.96
     - 0.03
     - 626
     - measured
   * - fast_cold
     - -14.94
     - -14.47
     - -14.94
     - 0.03
     - 630
     - measured
