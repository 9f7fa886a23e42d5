Crossing Corners
================

These figures come from ``make crossings``, run on 2026-12-24 02:19 UTC at commit aeb5193 (with uncommitted changes to doc/corners90.rst, doc/model.rst, doc/notes/ci-wall-time.md, doc/operating_points.rst, doc/survey.rst, doc/two_tone.rst, tools/two_tone.py).

1. Corners
----------

At the low supply (1.08 V) the slow, fast and passive corners and the two temperature ends give eight combinations. The locked corners slow, slow_hot and fast_cold hold three of them, and the first five crossings below hold the other five. The last two cross the NMOS against the PMOS corner (fs is fast NMOS with slow PMOS, sf the reverse). Every crossing sets rhigh, MIM and HBT to the same passive corner. Every run simulates rx_core from its extracted layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - Temperature (C)
     - VDD (V)
     - Purpose
   * - cross_ss_bcs_cold
     - ss
     - bcs
     - -20
     - 1.08
     - slow MOS against low-ohmic passives, cold
   * - cross_ss_wcs_hot
     - ss
     - wcs
     - 85
     - 1.08
     - slow MOS with high-ohmic passives, hot
   * - cross_ff_bcs_hot
     - ff
     - bcs
     - 85
     - 1.08
     - fast MOS with low-ohmic passives, hot, at the low supply
   * - cross_ff_bcs_cold
     - ff
     - bcs
     - -20
     - 1.08
     - fast MOS with low-ohmic passives, cold
   * - cross_ff_wcs_hot
     - ff
     - wcs
     - 85
     - 1.08
     - fast MOS against high-ohmic passives, hot
   * - cross_fs_bcs_hot
     - fs
     - bcs
     - 85
     - 1.08
     - fast NMOS against slow PMOS, hot, low-ohmic passives
   * - cross_sf_wcs_cold
     - sf
     - wcs
     - -20
     - 1.08
     - slow NMOS against fast PMOS, cold, high-ohmic passives

2. Benches
----------

Each block runs its shortest bench that has a row at every corner, once at every crossing. The startup bench runs at 1.08 V and 1.32 V and the headroom bench at 1.08 V, as their rows ask.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
   * - startup
     - bias
   * - gain
     - gm_stage, fold_mixer, cg_stage
   * - cmfb
     - load_cmfb
   * - headroom
     - whole signal path at 1.08 V

3. Results
----------

The table gives every figure that a locked row judges, against that row's limit from the locked limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup
     - gain
     - cmfb
     - headroom
   * - cross_ss_bcs_cold
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 20.03 (pass)
     - phase_margin_deg = 84.89 (pass)
     - vdd_min_v at vdd 1.08 = 0.89 (pass)
   * - cross_ss_wcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 18.93 (pass)
     - phase_margin_deg = 86.25 (pass)
     - vdd_min_v at vdd 1.08 = 0.89 (pass)
   * - cross_ff_bcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.85 (pass)
     - phase_margin_deg = 83.62 (pass)
     - vdd_min_v at vdd 1.08 = 0.9 (pass)
   * - cross_ff_bcs_cold
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 20.39 (pass)
     - phase_margin_deg = 83.66 (pass)
     - vdd_min_v at vdd 1.08 = 0.88 (pass)
   * - cross_ff_wcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.43 (pass)
     - phase_margin_deg = 85.67 (pass)
     - vdd_min_v at vdd 1.08 = 0.88 (pass)
   * - cross_fs_bcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.57 (pass)
     - phase_margin_deg = 84.21 (pass)
     - vdd_min_v at vdd 1.08 = 0.93 (pass)
   * - cross_sf_wcs_cold
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.15 (pass)
     - phase_margin_deg = 85.68 (pass)
     - vdd_min_v at vdd 1.08 = 0.88 (pass)

4. Failures
-----------

Every crossing result lies within its locked limit.

The wall time of each run on one core is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (s)
     - gain (s)
     - cmfb (s)
     - headroom (s)
   * - cross_ss_bcs_cold
     - 143
     - 112
     - 12
     - 43
   * - cross_ss_wcs_hot
     - 135
     - 108
     - 8
     - 32
   * - cross_ff_bcs_hot
     - 128
     - 125
     - 9
     - 28
   * - cross_ff_bcs_cold
     - 143
     - 123
     - 7
     - 32
   * - cross_ff_wcs_hot
     - 137
     - 121
     - 8
     - 28
   * - cross_fs_bcs_hot
     - 148
     - 127
     - 8
     - 28
   * - cross_sf_wcs_cold
     - 153
     - 119
     - 8
     - 43
