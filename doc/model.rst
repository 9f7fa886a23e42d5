Behavioural Model
=================

model/ample_rx.va describes rx_analog in Verilog-A (module ample_rx) and is compiled by
OpenVAF with ``make model`` into build/model/ample_rx.osdi. Its pins follow rx_analog: RFP,
RFN, LOP, LON, OUTP, OUTN, RST, PD, BIASOK, VDD and VSS. Every parameter comes from short
runs of the circuit's blocks at the same corner (rx_core extracted from its layout, the
other blocks as schematics), never from the conversion gain or IIP3 that the model is
compared with.

1. Equations
------------

The signal path is a chain of memoryless terms, with the load's pole and the start-up
states as the only dynamics. The RF pins each see ``cin`` to VSS, and the pair's gates see
the pin voltage through the coupling capacitors:

.. math::

   v_g = \mathrm{couple}\,(V_{RFP} - V_{RFN})

   i_{pair} = s\,(g_m v_g + g_{m3} v_g^3)

   i_{quad} = \mathrm{div}\,(i_{pair} + \mathrm{div3}\, i_{pair}^3)

   i_{IF} = i_{quad} \tanh\!\left(\frac{V_{LON} - V_{LOP}}{w_{LO}}\right)

The division is that of the pair's current between the folding-node capacitance and the
quad path at the LO frequency. The quad path's impedance moves with the branch current, so
div3 carries the cubic term that a constant factor would miss. The load takes i_IF/2 into
OUTP and out of OUTN:

.. math::

   I_{OUTP \to OUTN} = \frac{V_{od}}{r_{load}} + g_{load3} V_{od}^3 - \frac{i_{IF}}{2}
                       - s\,\frac{v_{os}}{r_{load}}

Each output has ``cout`` to VSS and draws (V_cm - s vcmo) / (2 rcm), where V_cm is the mean of
the outputs. RST high adds ``rrst`` across the outputs, and PD high pulls each output to VSS
through ``rpd``. The supply draws iddpd + (idd - iddpd) s.

Two state variables follow the circuit's own time constants. With p and r the smooth
(tanh, 50 mV wide) states of PD and RST against half the supply, and q that of VDD against
vddok:

.. math::

   t_{ok} \frac{db}{dt} + b = (1 - p)\,q

   t_{settle} \frac{ds}{dt} + s = (1 - p)\,q

   V_{BIASOK} = V_{VDD}\,(1 - p)\,q\,\tfrac{1}{2}\left(1 + \tanh\frac{b - 0.5}{0.05}\right)

BIASOK therefore rises t_ok ln 2 after PD falls, stays low while the supply is under vddok,
and falls with PD. The baseband (gm, output common mode and offset, supply current) settles
with t_settle from PD falling.

2. Parameters
-------------

The table lists the parameters, each with the block run that gives it. Every default is
harmless (no signal, division of one, a 100 kohm load).

.. list-table::
   :header-rows: 1
   :widths: 12 10 40 38

   * - Name
     - Unit
     - Meaning
     - Block run
   * - cin
     - F
     - Capacitance of each RF pin to VSS
     - Linearity: pin current at 400 MHz, zero offset
   * - couple
     - 1
     - Gate over pin voltage at RF
     - Linearity: quad current at 40 MHz from the pins over its DC slope from the gates
   * - gm
     - S
     - Quad differential current over gate voltage
     - Linearity: DC sweep at GBP - GBN, output currents through the reset switch
   * - gm3
     - A/V^3
     - Cubic term of the same
     - Linearity: as gm, odd fit to fifth order
   * - div
     - 1
     - Quad over pair current at the LO frequency
     - Linearity: quad current at 400 MHz over 40 MHz at each DC offset
   * - div3
     - 1/A^2
     - Cubic term of the division in the pair current
     - Linearity: as div, against the DC pair current
   * - wlo
     - V
     - tanh width of the commutation
     - Commutation: DC sweep of V(LOP) - V(LON) with a 10 mV offset
   * - rload
     - ohm
     - Differential load resistance
     - Load: DC sweep of a differential current into the outputs
   * - gload3
     - A/V^3
     - Cubic term of the load current
     - Load: as rload, within +-0.2 V of differential output
   * - cout
     - F
     - Capacitance of each output to VSS
     - Load: AC impedance of the outputs, 100 kHz to 100 MHz
   * - vcmo
     - V
     - Output common mode
     - Load: operating point
   * - rcm
     - ohm
     - Common-mode output resistance
     - Load: common-mode current at 10 kHz
   * - vos
     - V
     - Differential output offset
     - Load: operating point
   * - rrst
     - ohm
     - Reset switch across the outputs
     - Linearity: output voltage over current with RST high, RL taken out
   * - rpd
     - ohm
     - Pull-down of each output in power-down
     - Load: operating point with PD high and 1 uA injected
   * - idd
     - A
     - Active supply current
     - Release: mean over the last 0.5 us
   * - iddpd
     - A
     - Power-down supply current
     - Release: mean before PD falls
   * - tok
     - s
     - Time constant of the BIASOK state
     - Release: BIASOK at half the supply, over ln 2
   * - tsettle
     - s
     - Time constant of the baseband
     - Release: pair tail current at 63 % of its final value
   * - vddok
     - V
     - Supply under which BIASOK stays low
     - Supply: BIASOK through half the supply in a 50 us ramp, bias block alone

3. Block runs
-------------

The runs are plain ngspice decks, benches/model_linearity.sp, model_commutation.sp,
model_load.sp, model_release.sp and model_supply.sp. The first four hold a copy of
rx_analog's wiring in which rx_core's gate-bias pins GBP and GBN have pins of their own,
ammeters sit at the common-gate inputs and outputs, and the core's VSS returns through an
ammeter that reads the pair's tail current. The fifth holds the bias block alone.

The linearity runs apply a DC offset between GBP and GBN with RST high and the LO static,
because the coupling capacitors block an offset at the RF pins and an offset of 60 mV with
the outputs free clips the load. The offset is swept over +-60 mV, and the current through
the reset switch is read for gm and gm3. At offsets of -60 to 60 mV in 10 mV steps, an AC
run from the RF pins gives the quad current at 400 MHz and at 40 MHz, whose ratio is the
division. The load runs inject differential current at the outputs with RST low and the
LO static, without the bench's 200 fF loads, which every bench adds itself.

``python3 -m ample_rx model-params --header H --netlist N --dir D`` completes each deck with
the corner's header and the netlist of the four cells, runs them in D, writes
D/model_card.sp with ``.model rxmodel ample_rx (...)`` and prints each parameter. It exits
non-zero when a run or a fit fails. The five runs take about 25 s on one core.

4. Comparison with the transistors
----------------------------------

The model bench is the command bench ``model`` of signoff/ample_rx.toml
(``python3 -m ample_rx model-bench``). At each corner it runs the block runs, then the
two-tone bench's circuit around the model (tones at LO + 1.0 and LO + 1.25 MHz, -50 dBm
each, 0.5 us of settling and a 4 us record), the gain bench's circuit around the model
(-40 dBm at LO + 2 MHz) and the gain bench itself on the transistors (rx_core extracted,
other blocks schematic). It prints the model's IIP3 as iip3_dbm and the absolute difference
of the two gains as gain_error_db.

The table gives the figures of ``signoff sim signoff/ample_rx.toml model --corner C --out
build/signoff/model_C`` at every locked corner, three corners at once on an 8-core machine,
beside the transistors' two-tone IIP3 of the record Two-Tone Intercept of the Transistors,
section 2. The working copy held revision 8d1191c with the bias block's supply qualifier
being added, so vddok and tok follow the state of that block at each run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3 (dBm)
     - Transistor IIP3 (dBm)
     - Model gain (dB)
     - Transistor gain (dB)
     - Gain error (dB)
     - Wall time (s)
   * - tt
     - -11.76
     - -12.11
     - 21.88
     - 21.70
     - 0.18
     - 205
   * - slow
     - -14.76
     - -14.30
     - 18.41
     - 18.55
     - 0.15
     - 239
   * - fast
     - -10.17
     - -14.21
     - 23.64
     - 23.09
     - 0.55
     - 215
   * - slow_hot
     - -11.92
     - -16.37
     - 20.64
     - 20.04
     - 0.59
     - 225
   * - fast_cold
     - -14.86
     - -15.13
     - 20.39
     - 20.43
     - 0.04
     - 225

The gain bench on the transistors takes about three minutes of each run. Every corner meets
the iip3 row (at least -17 dBm) and the model_gain_match row (at most 1 dB).

5. Limitations
--------------

At tt, slow and fast_cold the model's IIP3 lies within 0.5 dB of the transistors'. At fast
and slow_hot, where rhigh and MIM are at bcs and 85 C, it lies about 4 dB above them, and
its gain 0.6 dB above. The static-LO runs do not show the missing term: the commutation adds
no cubic term of its own over the LO waveform, and the output swing does not move the
division. The loss lies between the pair and the common-gate stage, and is thought to come
from the folding nodes' charge at each LO edge, which no run with the LO static reproduces.
The iip3 row at those two corners is therefore judged on a model that is optimistic there,
and the transistors' own two-tone runs are the reference.

The model passes DC from the RF pins to the pair, where the circuit's coupling capacitors
and gate resistors block it below about 2 kHz, and it ignores the real part of the pins'
admittance (about 26 uS at 400 MHz, through the gate resistors).
