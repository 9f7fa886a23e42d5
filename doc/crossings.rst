Crossing Corners
================

These figures come from ``make crossings``, run on 2026-12-23 01:31 UTC at commit c196ebb (dirty).

1. Corners
----------

At the low supply (1.08 V) the slow, fast and passive corners and the two temperature ends give eight combinations. The locked corners slow, slow_hot and fast_cold hold three of them, and the first five crossings below hold the other five. The last two cross the NMOS against the PMOS corner (fs is fast NMOS with slow PMOS, sf the reverse). Every crossing sets rhigh, MIM and HBT to the same passive corner.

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
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 3 (FAIL, startup_ramps >= 4); start_failures at vdd 1.32 = 1 (FAIL, startup <= 0); run failed: startup cross_ss_bcs_cold vdd=1.32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0045637, timestep = 2.5e-17: trouble with node "pd", tran simulation(s) aborted; see build/signoff/crossings_cross_ss_bcs_cold_startup/spec/startup/cross_ss_bcs_cold_vdd_1.32/run.log
     - conv_gain_db = 19.57 (pass)
     - phase_margin_deg = 83.81 (pass)
     - vdd_min_v at vdd 1.08 = 1.05 (pass)
   * - cross_ss_wcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 18.58 (pass)
     - phase_margin_deg = 85.39 (pass)
     - vdd_min_v at vdd 1.08 = 1.03 (pass)
   * - cross_ff_bcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.83 (pass)
     - phase_margin_deg = 81.45 (pass)
     - vdd_min_v at vdd 1.08 = 1.05 (pass)
   * - cross_ff_bcs_cold
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 21.29 (pass)
     - phase_margin_deg = 80.61 (pass)
     - vdd_min_v at vdd 1.08 = 1 (pass)
   * - cross_ff_wcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 20.29 (pass)
     - phase_margin_deg = 83.52 (pass)
     - vdd_min_v at vdd 1.08 = 0.99 (pass)
   * - cross_fs_bcs_hot
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 19.65 (pass)
     - phase_margin_deg = 83.07 (pass)
     - vdd_min_v at vdd 1.08 = 1.05 (pass)
   * - cross_sf_wcs_cold
     - ramps = 4 (pass); start_failures = 0 (pass); ramps at vdd 1.08 = 4 (pass); start_failures at vdd 1.08 = 0 (pass); ramps at vdd 1.32 = 4 (pass); start_failures at vdd 1.32 = 0 (pass)
     - conv_gain_db = 18.45 (pass)
     - phase_margin_deg = 82.11 (pass)
     - vdd_min_v at vdd 1.08 = 1.02 (pass)

4. Failures
-----------

The following crossing results fail a locked limit or did not run.

- cross_ss_bcs_cold startup ramps at vdd 1.32 = 3, row startup_ramps needs >= 4
- cross_ss_bcs_cold startup start_failures at vdd 1.32 = 1, row startup needs <= 0
- cross_ss_bcs_cold startup: startup cross_ss_bcs_cold vdd=1.32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.0045637, timestep = 2.5e-17: trouble with node "pd", tran simulation(s) aborted; see build/signoff/crossings_cross_ss_bcs_cold_startup/spec/startup/cross_ss_bcs_cold_vdd_1.32/run.log

The wall time of each run on one core is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup (s)
     - gain (s)
     - cmfb (s)
     - headroom (s)
   * - cross_ss_bcs_cold
     - 38
     - 158
     - 7
     - 23
   * - cross_ss_wcs_hot
     - 34
     - 159
     - 6
     - 18
   * - cross_ff_bcs_hot
     - 33
     - 147
     - 6
     - 13
   * - cross_ff_bcs_cold
     - 33
     - 153
     - 6
     - 21
   * - cross_ff_wcs_hot
     - 33
     - 163
     - 5
     - 15
   * - cross_fs_bcs_hot
     - 37
     - 153
     - 6
     - 14
   * - cross_sf_wcs_cold
     - 36
     - 153
     - 6
     - 24
