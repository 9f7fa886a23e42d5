==================
AMPLE-RX Datasheet
==================

1. Description
==============

AMPLE-RX is an inductorless 400 MHz receive front end on IHP SG13G2 for intra-body links. It
listens through the skin for commands to a wearable sensor node and delivers a differential
2 MHz baseband to the next limiter. Every block runs from one 1.08 V to 1.32 V supply on
sg13_lv devices.

The RF pins drive an NMOS differential pair through on-chip MIM capacitors. The pair's current
is folded by PMOS current sources into a PMOS switching quad, which commutates it at the LO
frequency, and a PMOS common-gate stage passes the baseband current into two rhigh resistors
across the outputs (RL, 148 kohm differential). Wide-swing NMOS sinks carry the DC current,
and a common-mode loop senses the resistors' centre tap against VCMO and trims a controlled
part of the sinks. The loop's compensation capacitors hang from that centre tap, which a
differential signal does not move, so the outputs carry only the limiter's load and their
own devices, and the output pole lies above 6 MHz at every corner.

A beta-multiplier bias with K = 4 and an rhigh resistor RB sets the transconductance of its
unit device to a fixed multiple of 1/RB, between 1/RB in strong inversion and ln 4/RB in weak
inversion. The multiplier's devices are series-parallel composites of the pair's unit finger,
which keep its current density at 144 times its area, so their mismatch and the supply move
the current by little (2.4 % sigma, 0.5 % per 100 mV). The pair is eight fingers of the unit
at the same current density, so the conversion gain is set by RL/RB and device ratios:

    G = eta . gm . RL / pi,    gm = 8 . f(K) / RB

where f(K) is the unit's gm . RB and eta is the current division at the folding and
common-gate nodes.

A wake-up sequencer holds the outputs shorted by RST after PD falls, passes the release of
its reset through two flip-flops, counts four 4 MHz clock cycles, releases RST and raises
READY one cycle later. It is reset while PD is high or the bias reports BIASOK low.

The block diagram shows the signal path from the RF pins to the baseband pins.

::

    RFP/RFN            FP/FN                IFP/IFN               OUTP/OUTN
    ---+--[gm_stage]------+---[fold_mixer]------+----[cg_stage]-------+---[load_cmfb]--> limiter
    pad   MIM coupling,   |  PMOS folding        |  PMOS common gate   |   wide-swing NMOS sinks,
    cap   NMOS pair,      |  sources, PMOS quad  |                     |   rhigh RL, CMFB, RST switch
          cascodes, tail  |        ^ LOP/LON      |                     |
    [bias]: beta multiplier, start-up, PD switches -> VTAIL VCAS VCMI VBP VBCG VBN VBNC VCMO, BIASOK
    [wake_seq]: PD, BIASOK, CLK -> RST (to load_cmfb), READY (pin)

    rx_core = gm_stage + fold_mixer (drawn); rx_analog = rx_core + cg_stage + load_cmfb + bias;
    ample_rx = rx_analog + wake_seq

2. Pins
=======

The macro (ample_rx) has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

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
     - differential baseband, common mode set by VCMO, for a 200 fF load each; it moves
       with the corner and is lowest at fast_cold
   * - READY
     - out
     - high once the baseband is valid after PD falls on a settled supply, low while PD is
       high or BIASOK is low; with PD held low through a slow supply ramp it can rise before
       the bias settles (section 9, open items)
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V, shared by the analog blocks and the sequencer

3. Operating conditions
=======================

The rows of section 5 are judged at the following corners of the locked limits. The passives
(rhigh, MIM and HBT) follow the process at slow and fast, and cross it at slow_hot and
fast_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.20
     - 25
   * - slow
     - ss
     - wcs
     - 1.08
     - -20
   * - fast
     - ff
     - bcs
     - 1.32
     - 85
   * - slow_hot
     - ss
     - bcs
     - 1.08
     - 85
   * - fast_cold
     - ff
     - wcs
     - 1.08
     - -20

The test conditions are those of the specification: a 100 ohm differential RF source with
200 fF of pad capacitance on each pin, a 400 MHz square LO with 100 ps edges through 50 ohm,
and 200 fF on each output.

4. Blocks
=========

The blocks are hand-written SPICE subcircuits in blocks/, with the reason for each device's
size in a comment beside it. The following table gives each block's function.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Function and passive devices
   * - gm_stage
     - NMOS pair with cascodes and a plain tail. cap_cmim coupling of 36 um x 36 um and 40 kohm
       rhigh gate resistors to VCMI.
   * - fold_mixer
     - PMOS folding sources and the PMOS switching quad.
   * - cg_stage
     - PMOS common-gate pair into the outputs.
   * - load_cmfb
     - RL as two 74 kohm rhigh halves, NMOS sink cascodes, fixed and controlled sinks, a
       PMOS-input CM amplifier with 400 fF of Miller capacitance from RL's centre tap to the
       controlled sinks' gate, the reset switch and PD pull-downs.
   * - bias
     - Beta multiplier (K = 4, MA and MB as 12-level stacks of 12 and 48 unit fingers, RB of
       2 um x 40 um rhigh), start-up, BIASOK detector, series PD switches, and self-cascode
       replicas built as composites of their units for VTAIL, VCMI (with a follower), VCAS,
       VBCG, VBN, VBNC and VCMO.

.. include:: operating_points.rst

5. Performance
==============

Every transistor row simulates rx_core from its extracted layout (section 8) and the other
blocks from their schematics. signoff labels such a value "schematic" because some blocks
have no layout, so the source column gives "extracted core, schematic blocks". The model's
rows come from the Verilog-A model, the logic rows from Icarus (RTL) and from the OpenROAD
flow. The run folder column names the folder inside the sign-off run that holds each value's
deck, log and records.

5.1 Rows of the specification and of the project
------------------------------------------------

.. include:: performance.rst
   :start-after: .. begin rows
   :end-before: .. end rows

The sequencer's rows do not depend on an analog corner. The stock OpenROAD flow times the
routed sequencer over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5 % derate.

5.2 Supply current
------------------

The gain bench prints the mean current that rx_analog draws from VDD over its measurement
window. The LO drive and the sequencer are not included (the active_power row includes the
sequencer).

.. include:: performance.rst
   :start-after: .. begin supply
   :end-before: .. end supply

Figure 1 shows the conversion gain over the corners.

.. figure:: images/conv_gain.png
   :width: 800

   Figure 1. Conversion gain at each locked corner, from the rows conv_gain (gain bench) and
   function (settled gain of the wake bench) of the sign-off run in section 5.1, with rx_core
   extracted and the other blocks as schematics.

6. Runs outside the sign-off
============================

The sign-off run covers the locked corners. The make targets below run longer records and the
corners between the locked ones, and each keeps its own record with its failures.

.. include:: performance.rst
   :start-after: .. begin targets
   :end-before: .. end targets

The iip3 row is judged on the model, whose parameters come from block runs of the circuit at
the same corner. The transistors' two-tone runs are too long for the sign-off run and stand
beside it.

.. include:: performance.rst
   :start-after: .. begin iip3
   :end-before: .. end iip3

Figure 2 shows the two-tone output spectrum at tt of the transistors and of the model.

.. figure:: images/two_tone_tt.png
   :width: 800

   Figure 2. OUTP - OUTN at each multiple of the 250 kHz tone spacing. The transistor half
   comes from the tt record of ``make two_tone`` (rx_core extracted, other blocks schematic),
   the model half from the model bench's record of the sign-off run. Each half names its
   record under the plot.

7. Waveforms
============

Figure 3 shows the wake-up of the whole macro at tt, and Figure 4 the common-mode loop gain.

.. figure:: images/wake_tt.png
   :width: 800

   Figure 3. Wake-up at tt with RF at -40 dBm, from the wake bench record of the sign-off run
   in section 5.1 (ample_rx with the sequencer RTL under d_cosim, rx_core extracted, other
   blocks schematic). PD falls at 0.5 us, RST holds the outputs shorted until the count ends,
   and READY rises one clock cycle after RST is released.

.. figure:: images/cm_loop.png
   :width: 800

   Figure 4. Output common-mode loop gain from the Tian probe of the cmfb bench at each locked
   corner, reset switch open and closed, from the sign-off run in section 5.1 (rx_core
   extracted, other blocks schematic).

8. Layout
=========

rx_core (gm_stage and fold_mixer) is drawn by layout/rx_core.py from the kit's PCells, with
``make layout``. The coupling capacitors and gate resistors sit under the NMOS rows in a ptap
ring, and the PMOS rows sit above in an ntap ring in their own NWell. The pair is interleaved
ABBAABBA with dummies at the row ends, and the quad is mirrored about the axis. Metal4 trunks
on the axis carry the tail, gate, drain and folding nets between rows. signoff/rx_core.toml
checks it with the kit's DRC deck and LVS, and runs the gain row on its extraction at every
corner. Figure 5 is drawn from build/gds/rx_core.gds, which doc/plots.py checks against the
layout that the sign-off run extracted.

.. figure:: images/rx_core_layout.png
   :width: 800

   Figure 5. rx_core as drawn by ``make layout``.

9. Verification
===============

Every row is measured by a bench of signoff/ample_rx.toml. The benches are plain ngspice decks
with real source impedances and edges, loaded by the next stage as the specification's test
conditions give, and the measurement code in python/ has its own pytest tests. The following
table gives what each bench runs.

.. list-table::
   :header-rows: 1
   :widths: 12 63 25

   * - Bench
     - What it runs
     - Rows
   * - gain
     - rx_analog with the LO running and RF at -40 dBm at LO + 2 MHz for 0.8 us. The gain is
       fitted over 0.3 us to 0.8 us, and the supply current is averaged over the same window.
     - conv_gain, conv_gain_stretch, conv_gain_mismatch (10 samples at slow)
   * - offset
     - rx_analog with the LO running and the RF source at zero EMF, 0.4 us for each of 30
       fixed-seed mismatch samples. The offset is the mean of OUTP - OUTN over the last
       0.1 us, and the sink stack margin is the least Vds - Vdsat of the sink cascodes and
       fixed sinks.
       The same window gives the supply power, to which the sequencer's 0.62 uW at tt is
       added, and the least Vds - Vdsat of every signal device, the core's read through
       shadow devices whose terminals follow the core's nodes.
     - offset, sink_stack_margin, sink_stack_margin_low_supply, active_power_mismatch,
       signal_margin
   * - noise
     - .noise of rx_analog at 400 MHz and at 2 MHz with the LO static and noiseless RF source
       resistors, split by block, and a transient for the conversion gain. These are
       estimates (see below).
     - noise
   * - ifband
     - AC of rx_analog with the LO static, from the pair's gates to OUTP - OUTN, -3 dB point
       against 0.5 MHz.
     - if_bandwidth
   * - vcmi_loop
     - AC Tian probe in the VCMI follower's feedback net, LO static, each probe copy with its
       own sources.
     - vcmi_stability
   * - headroom
     - Operating points of rx_analog with the LO static and the supply stepped down from
       1.20 V in 10 mV steps, judged on the 5 MHz gain against its value at 1.20 V.
     - headroom
   * - cmfb
     - AC Tian probe in the net between the CM amplifier and the controlled sinks, reset
       switch open and closed, outputs loaded.
     - cm_stability
   * - startup
     - Supply ramps of 1 ns, 1 us, 100 us and 10 ms with PD low and a PD release, each
       compared with a reference run that starts every loop at its operating point.
     - startup, startup_ramps
   * - wake
     - ample_rx with the sequencer RTL under d_cosim, from the operating point with PD high,
       PD falling at 0.5 us, RF at -40 dBm, 4 us. The settled gain is read over
       the last 0.5 us.
     - function_tt, function, wake_time, wake_tone
   * - power
     - rx_analog released, with the sequencer's gate netlist on its own supply, LO and CLK
       running, RF at -40 dBm, averaged over one IF period.
     - active_power
   * - pdcur
     - ample_rx with the sequencer's gate netlist, PD high, CLK and LO stopped, current taken
       from a transient after 1 us.
     - pd_current
   * - logic
     - The sequencer's self-checking Icarus testbench and its reset test.
     - logic_bench, logic_reset
   * - flow
     - Yosys and the stock OpenROAD flow on sg13g2_stdcell, routed and timed.
     - flow_routing, flow_setup, flow_hold
   * - model
     - The Verilog-A model with parameters from block runs of the circuit at the same corner,
       two tones and a gain run against the transistors.
     - iip3, iip3_stretch, model_gain_match

The three noise figures are estimates, since ngspice has no periodic noise analysis. The
noise row's figure (in_noise_nv) is the output noise of the transconductor, its gate
resistors, the folding sources and the quad at 400 MHz with the LO held static, referred to
the RF pins through the gain at the same frequency and multiplied by pi/2. The commutating
quad folds the band beside every odd LO harmonic k onto the IF with a power weight of
4/(pi k)^2, which sums to one over all bands against 4/pi^2 for the wanted band. The bench
also prints the load side's noise (common gate, load, CM loop and bias lines) at 2 MHz,
referred to the pins through the conversion gain of a transient run (load_noise_nv), and the
root sum of squares of the two (total_noise_nv).

The active power takes the sequencer from its own supply while it counts after release, which
switches more flip-flops than the READY-high state, so the logic share is an upper estimate.

The operating points of section 4 come from the schematic core, since the extraction renames
the devices. Every other transistor figure in this datasheet comes from the extracted core.

The following items are still open. Each sign-off run prints this list at its end, and no
release is made while a binding row stands in it.

.. include:: performance.rst
   :start-after: .. begin pending
   :end-before: .. end pending
