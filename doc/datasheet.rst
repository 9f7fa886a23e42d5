==================
AMPLE-RX Datasheet
==================

1. Description
==============

AMPLE-RX is an inductorless 400 MHz receive front end on IHP SG13G2 for intra-body links. The
RF pins drive an NMOS differential pair through on-chip MIM capacitors. The pair's current is
folded by PMOS current sources into a PMOS switching quad, which commutates it at the LO
frequency, and a PMOS common-gate stage passes the 2 MHz baseband current into two rhigh
resistors across the outputs (RL, 184 kohm differential). Wide-swing NMOS sinks carry the DC
current, and a common-mode loop senses the resistors' centre tap against VCMO and trims a
controlled part of the sinks.

A beta-multiplier bias with K = 4 and an rhigh resistor RB sets the bias unit's
transconductance to a fixed multiple of 1/RB. The pair is eight fingers of the bias unit at
the same current density, so the conversion gain is set by RL/RB and device ratios:

    G = eta . gm . RL / pi,    gm = 8 . f(K) / RB

where f(K) is 1.28 at typical and 1.17 at slow (the bias unit's gm . RB in ngspice operating
points of rx_analog, schematic), and eta is the current division at the folding and common-gate nodes.

A wake-up sequencer holds the outputs shorted by RST after PD falls, passes the release of
its reset through two flip-flops, counts four 4 MHz clock cycles, releases RST and raises
READY one cycle later. It is reset while PD is high or the bias reports BIASOK low.

2. Pins
=======

The macro (ample_rx) has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFP, RFN
     - in
     - RF input, any DC level from VSS to VDD, coupled on chip by 1.95 pF
   * - LOP, LON
     - in
     - 400 MHz LO, rail to rail, straight to the quad gates
   * - PD
     - in
     - power-down, high is off
   * - CLK
     - in
     - 4 MHz wake-up clock; may stop once READY is high
   * - OUTP, OUTN
     - out
     - differential baseband, common mode near 0.5 V, for a 200 fF load each
   * - READY
     - out
     - high once the baseband is valid
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V

3. Blocks
=========

The blocks are hand-written SPICE subcircuits in blocks/. The table gives their main devices
and their operating points at typical, from the operating point of rx_analog with the LO
static that ``tools/two_tone.py --margins --with-core --corners tt`` prints (schematic core,
on the circuit of the revision that carries this table).

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Operating point at typical
   * - gm_stage
     - cap_cmim 36 x 36 um coupling, 40 kohm rhigh gate resistors, pair 8 um / 0.25 um
       (8 fingers), cascodes 4 um / 0.25 um, tail 20 um / 1 um (16 fingers)
     - 18.3 uA a side, gm 343 uS, tail 36.7 uA
   * - fold_mixer
     - folding sources 27.75 um / 1 um (15 fingers), quad 6 um / 0.13 um
     - 32.6 uA a source
   * - cg_stage
     - PMOS 36 um / 0.25 um (6 fingers)
     - 14.3 uA a side, gm 327 uS
   * - load_cmfb
     - RL 2 x 92 kohm rhigh, sink cascodes 12 um / 0.5 um, fixed sinks 27 um / 8 um
       (6 fingers), controlled sinks 16 um / 4 um, PMOS-input CM amplifier on a 4 um long
       tail, 200 fF Miller capacitors from each output to the sinks' gate, reset switch, PD
       pull-downs
     - fixed sinks 7.3 uA, controlled sinks 7.0 uA a side, amplifier tail 0.12 uA
   * - bias
     - beta multiplier (unit 1 um / 0.25 um, K = 4, RB 20 um of rhigh), start-up, BIASOK
       detector, series PD switches, self-cascode replicas for VTAIL, VCMI (with a
       follower), VCAS, VBCG, VBN, VBNC and VCMO
     - unit current 2.28 uA

4. Performance
==============

The corners are tt (1.20 V, 25 C), slow (ss, rhigh and MIM wcs, 1.08 V, -20 C), fast (ff,
rhigh and MIM bcs, 1.32 V, 85 C), slow_hot (ss, rhigh and MIM bcs, 1.08 V, 85 C) and
fast_cold (ff, rhigh and MIM wcs, 1.08 V, -20 C). Every transistor row simulates rx_core from
its extracted layout (section 5) and the other blocks from their schematics.
The values come from the sign-off run inside .ci/run on a clean clone of revision 5366d66,
which took 1368 s on 8 cores.

.. include:: performance.rst

The sequencer's rows do not depend on an analog corner. Its Icarus testbench and reset test
report 0 failures and 0 unknown outputs, and the stock OpenROAD flow routes it and times it
over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

Three records outside the sign-off cover the corners between the locked ones. The PD-release
survey (record PD-Release Survey, ``make survey``) releases PD at 90 combinations of MOS corner,
passives, temperature and supply. The crossing runs (record Crossing Corners,
``make crossings``)
run each block's shortest bench where the MOS and passive corners cross. The two-tone
transistor runs (record Two-Tone Intercept of the Transistors, ``make two_tone``) give the IIP3 of the transistors at
every locked corner; the iip3 row itself is judged on the model, which is not built yet.

5. Layout
=========

rx_core (gm_stage and fold_mixer) is drawn by layout/rx_core.py from the kit's PCells, with
``make layout``. The coupling capacitors and gate resistors sit under the NMOS rows in a ptap
ring, and the PMOS rows sit above in an ntap ring in their own NWell. The pair is
interleaved ABBAABBA with dummies at the row ends, and the quad is mirrored about the axis.
Metal4 trunks on the axis carry the tail, gate, drain and folding nets between rows.
signoff/rx_core.toml checks it with the kit's DRC deck and LVS, and runs the gain row on its
extraction at every corner.

.. image:: images/rx_core_layout.png

6. Plots
========

The plots below are drawn by doc/plots.py from the records of the sign-off run named in
section 4.

.. image:: images/wake_tt.png

.. image:: images/cm_loop.png

7. Verification
===============

Every row is measured by a bench of signoff/ample_rx.toml. The benches are plain ngspice decks
with real source impedances and edges, loaded by the next stage as the specification's test
conditions give. The sequencer runs as RTL under d_cosim in the wake bench and as the kit's
cells (from Yosys) in the power and power-down benches. The measurement code in python/ fits
tones over whole periods and computes the Tian loop gain, and has its own pytest tests.

The noise figure is an estimate. It is the output noise density of the whole signal path at
400 MHz with the LO held static, divided by the gain from the RF pins at the same frequency,
with the RF source resistors noiseless. ngspice has no periodic noise analysis, so the noise
that the switching quad folds from other LO harmonics is not included.

The active power takes the sequencer from its own supply while it counts after release,
which switches more flip-flops than the READY-high state, so the logic share is an upper
estimate.

The items that are not built yet (the Verilog-A model and its IIP3 and gain-match rows, the
model's planted fault, the macro supply ramp and the supply qualifier of BIASOK) are listed
in signoff/pending.
