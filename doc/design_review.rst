=============================
AMPLE-RX Design Review Record
=============================

1. Findings on the architecture
===============================

The plan was reviewed before design work started, against the specification's requirements
and conditions. Each finding below is a failing case that was shown, with its severity, the
fix that went into the plan and the test or run that now covers it. A finding whose case
still fails stands in ``signoff/pending`` with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - blocker
     - Off-chip coupling of 10 nF with the gate bias pulled to VSS in power-down needs tens of
       microseconds to recharge through the gate resistors, so the pair is still off when
       READY rises.
     - On-chip cap_cmim coupling of 1.95 pF with 40 kohm rhigh gate resistors (RG.CC near
       80 ns). The RF pins take any DC level.
     - wake bench from the operating point with PD high (rows function, function_tt,
       wake_tone)
   * - R2
     - major
     - The constant-gm bias draws 1.8 times the current at fast and 85 C, so low-gm/ID sinks
       and folding sources leave saturation and a fixed output common mode puts the sinks in
       triode. The headroom row ran at slow only.
     - Folding sources and sinks in moderate inversion with more area; output common mode from
       a replica of the sink stack; headroom row also at fast and 1.08 V.
     - headroom bench (slow, fast, slow_hot, fast_cold at 1.08 V); crossing runs (record
       Crossing Corners)
   * - R3
     - major
     - The quad-path impedance moves with the signal current against the folding-node
       capacitance, which limits IIP3 to about -20 dBm, while a model with a constant division
       would report -13 dBm.
     - Currents rebalanced (18 uA a side in the pair, 16 uA through the quad), folding node
       kept small, model division dependent on the branch current, and a swing term of the
       commuted current from a zero-IF block run with the LO running (Behavioural Model,
       section 2).
     - model bench (rows iip3, model_gain_match); two-tone transistor make target at every
       locked corner, set beside the model's figures in the datasheet
   * - R4
     - major
     - Thirty long offset transients at every corner exceed the CI time.
     - Offset samples of 0.4 us each, run side by side; the sampled row runs at typical.
     - offset bench (30 samples); sign-off wall time in the CI log
   * - R5
     - major
     - A supply ramp with PD low leaves the sequencer's flip-flops in arbitrary states, so
       READY can stand high while the bias is off.
     - The sequencer is held in reset while PD is high or BIASOK is low.
     - logic bench reset test (BIASOK low at time zero from unknown states), the RTL under
       d_cosim around the model (four PD releases, a PD pulse during the count), the planted
       fault sequencer_reset_without_biasok; macro supply ramp on the gate netlist (make
       macro_supply_ramp, record Supply Ramp of the Macro)
   * - R6
     - major
     - A start-up bench that compares the bias with its own final value passes a multiplier
       stuck at zero and a start-up device that never turns off.
     - Each ramp and PD release is compared with a reference run started at the operating
       point, and a start-up device conducting over 1 % of the bias counts as a failure.
     - startup bench, and the planted fault startup_stuck_on, which it catches at every corner
   * - R7
     - major
     - Power-down leakage at fast, 1.32 V and 85 C reaches 0.35 to 0.55 uA with bias lines
       pulled to the rails across long devices and seven flip-flops.
     - Series PD switches in every bias branch; the sequencer has five flip-flops and leaks
       141.5 nA at fast in a transient of its gate netlist alone.
     - pdcur bench with the sequencer's gate netlist
   * - R8
     - major
     - Long transients at 400 MHz and faults rerun at every corner take about 65 minutes in
       series.
     - A time budget for every bench; power averaged over one IF period; faults aimed at short
       rows.
     - CI wall time
   * - R9
     - minor
     - A noise or model bench on rx_core alone has no common-gate stage to take the quad's
       current, and a CMFB bench without the folding branch needs an ideal current source.
     - Noise, model and common-mode runs use the whole signal path; the loop is opened on the
       net between the CMFB amplifier and the sinks at the rx_analog level.
     - noise and cmfb benches

2. Second review cases
======================

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - S1
     - The model's linearity runs apply DC offsets at RFP/RFN, which the coupling capacitors
       block, and with the LO static a 60 mV offset drives the outputs into clipping, so the
       folding-node cubic term reads as zero and iip3 could pass while the circuit misses.
     - rx_core has one gate-bias pin per side (GBP, GBN), joined to VCMI in rx_analog. The
       model runs will apply the offset between them with RST high and take the current
       through the reset switch.
     - model bench (benches/model_linearity.sp: offset between GBP and GBN, RST high,
       current through the reset switch)

3. Review of the first cut
==========================

The first cut met every transistor row at tt, slow and fast on the schematic. It was then run
outside CI at 90 PD-release combinations, at crossing corners, with two tones and with the
output common mode printed in the mismatch run, which found the cases below. The lock gained
the corners slow_hot and fast_cold, and no limit was eased. Each fix has a note in doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - blocker
     - After PD falls the bias settled dead at 10 of 90 combinations, all at 1.08 V, with
       VTAIL at VDD and the pair off, and READY still rose. The VTAIL replica and the VCMI
       follower fed each other.
     - The VTAIL finger's pair device is gated by cmref and the follower runs from VBN, so no
       generator depends on another; every reference is a diode on a self-cascode pair with
       one operating point.
     - PD-release survey over the 90 combinations (``make survey``, record PD-Release Survey); startup
       row at five corners and both supply ends; function and headroom rows at slow_hot
   * - C2
     - major
     - The startup bench judged only the multiplier's current, its reference could itself be
       the dead state, and its loads were controlled sources.
     - Every bias line within 30 mV and the pair's current within 10 % of a reference run
       that starts from a state forced on every loop and is checked against its own windows,
       among them the unit's gm . RB between 0.9 and 1.6 (1 in strong and ln 4 in weak
       inversion); the loads are the real next stages.
     - startup row; planted fault startup_stuck_on (faults check)
   * - C3
     - major
     - The wake measurement passed a dead receiver with a tone error of 0.00001 dB.
     - The measurement refuses a record whose settled gain is not above 0 dB, or whose IF
       tone is not clear of the LO feed-through.
     - pytest cases of a dead receiver's record (tests/python/test_wake.py)
   * - C4
     - major
     - Two-tone IIP3 of the transistors was -18.5 dBm at fast.
     - The per-stage run found the loss in the output load, whose sink stack left saturation
       at fast; the stack was rebudgeted with C5 and C6.
     - ``make two_tone`` at every locked corner (record Two-Tone Intercept of the Transistors); ``make two_tone_stages``
   * - C5
     - major
     - The input and output stacks did not fit at slow_hot: headroom 1.09 V and a CM loop
       gain of -2.4 dB at 1 kHz.
     - References from self-cascode replicas of the saturation voltages at the signal
       devices' own densities; fixed sinks at half the unit density, wider sink cascodes and
       common-gate devices.
     - headroom, function and cm_stability rows at slow_hot and fast_cold; ``make margins``
   * - C6
     - major
     - The CM loop corrected too weakly: the output common mode spread from -192 to +145 mV
       about VCMO over 30 mismatch samples.
     - A PMOS-input CM amplifier with 54 to 162 times the first cut's DC loop gain, its
       unity-gain frequency set by 200 fF Miller capacitors from each output. The controlled
       sinks carry half the sink current, so the loop keeps its range under mismatch, and the
       VBNC and VCMO replica diodes have four times the area.
     - cm_stability row; offset bench prints cm_error_mv and stack_margin_mv; project row
       sink_stack_margin over 30 samples
   * - C7
     - minor
     - During a 10 ms supply ramp with PD low READY rose before the signal path had headroom.
     - BIASOK is also qualified by a supply qualifier in the bias (a folding-source replica
       into a diode chain, compared with a reference finger). It trips at 0.67 V to 1.00 V
       over the locked corners, above the working supply only at slow_hot: the static-LO gain
       has no headroom knee, because the multiplier's current follows the supply. Four
       designs are recorded; the fourth, a multiplier whose current does not follow the
       supply, flattened the bias but left the fast corner's working supply at 1.01 V, set by
       the cascode and common-gate gaps, far above a threshold chain's trip there. Open, in
       signoff/pending.
     - make macro_supply_ramp (record Supply Ramp of the Macro), failures listed there
   * - C8
     - minor
     - The bias held a 20 kohm resistor only for the bench's reading, and the cmfb bench kept
       its own copy of rx_analog's wiring.
     - The resistor is gone and the bench reads the injector's drain current; the bench
       copies of rx_analog are compared with it by a test.
     - tests/python/test_bench_copies.py; startup row

4. Review of the signed-off design
==================================

The design signed off on the nominal die at the five locked corners. It was then run outside
CI with 30 fixed-seed mismatch samples at slow, tt and slow_hot, with the gain bench at the 90
corner combinations and with two tones at the five corners, which found the cases below. No
limit was eased. Each fix has a note in doc/notes, and each case is now judged by a row of
signoff/ample_rx.toml or by a recorded make target.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 32 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - blocker
     - The beta multiplier was one finger of the pair's unit against four, under
       single-finger mirrors. Over 30 samples at slow its unit current spanned 0.59 uA to
       1.41 uA (sigma 19 %), the gain bench read 13.24 dB in one draw at slow, and 4 of 30
       samples at tt drew over 100 uA.
     - MA and MB are 12-level series stacks of 12 and 48 unit fingers a level, and the
       mirror devices 4 x 4 composites of the folding-source finger, so the unit keeps its
       density at 144 times the area. Unit current sigma 2.41 % over 30 samples at slow. RB
       of 40 um keeps the slow corners' current (note on the multiplier's mismatch).
     - rows conv_gain_mismatch (10 samples at slow) and active_power_mismatch (30 samples
       at tt)
   * - D2
     - major
     - Under mismatch at slow_hot the common-gate devices reached -28.6 mV of Vds - Vdsat,
       the pair about 0 mV, the CM amplifier's tail -8 mV and the sink stack 7.6 mV, set by
       replicas 0.15 um to 1.3 um wide.
     - Every replica diode an n x n composite of its unit at 9 to 16 times the area, triode
       devices from short units, a wider CM input pair for the tail's room, and a follower
       with a 2 mV offset sigma (note on the replicas).
     - row signal_margin (30 samples at slow_hot and fast_cold, every signal device, the
       core's devices through shadow devices in the offset bench)
   * - D3
     - major
     - The CM amplifier's compensation capacitors loaded each output by 200 fF, since CMG
       does not move for a differential signal. The output pole sat near 2.3 MHz at slow.
     - The capacitors run from the sense node CMS, and the comment is corrected. With them
       off the outputs the pole still sat at 4.96 MHz at slow and fast_cold, so RL is now
       2 x 52 um (note on the CM compensation and output pole).
     - rows if_bandwidth (6 MHz at every corner) and cm_stability
   * - D4
     - major
     - The noise row referred the whole chain at 400 MHz with the LO static: 41 % of it was
       the sinks' induced gate noise, and the commutation's folding was left out.
     - in_noise_nv is the core's part at 400 MHz times pi/2 for the folding; the load side
       at 2 MHz through the conversion gain and the total are printed beside it, all three
       labelled estimates (note on the noise estimate).
     - noise row; figures load_noise_nv and total_noise_nv of the noise bench
   * - D5
     - major
     - Over the 90 combinations the gain spanned 18.45 dB to 23.42 dB and the supply current
       42.9 uA to 198.9 uA; the multiplier's current rose 6 % per 100 mV of supply at tt.
     - The stacked multiplier shields its lower levels from VBP: 0.47 % per 100 mV at tt and
       0.51 % at fast. The output pole no longer depends on the CM capacitors (D3).
     - ``make corners90`` (record Gain and Supply Current over 90 Corners); startup bench's
       references at 1.08 V and 1.32 V
   * - D6
     - major
     - The VCMI follower is a two-stage feedback amplifier and no run showed its stability.
     - Its feedback input is its own port (VCMIS), wired to VCMI in rx_analog, so a bench copy
       opens the loop with a Tian probe. Each probe copy has its own sources (note on the
       follower's loop).
     - row vcmi_stability (45 deg at every corner); tests/python/test_bench_copies.py
   * - D7
     - minor
     - The README, datasheet and plots named a machine's temporary folder as the run behind
       their figures.
     - doc/tables.py, doc/operating_points.py and doc/plots.py name the run by its command
       and revision.
     - reading the generated tables and captions
