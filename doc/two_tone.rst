Two-Tone Intercept of the Transistors
=====================================

These figures come from ``make two_tone``, run on 2026-12-24 01:30 UTC at commit aeb5193 (clean).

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
     - -11.70
     - -11.68
     - -11.70
     - 0.01
     - 1631
     - measured
   * - slow
     - -13.90
     - -13.83
     - -13.90
     - 0.03
     - 1670
     - measured
   * - fast
     - -10.47
     - -10.47
     - -10.47
     - 0.00
     - 1657
     - measured
   * - slow_hot
     - -14.53
     - -14.54
     - -14.54
     - 0.02
     - 1653
     - measured
   * - fast_cold
     - -13.83
     - -13.75
     - -13.83
     - 0.01
     - 1646
     - measured
