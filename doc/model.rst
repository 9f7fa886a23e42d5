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
            \left(1 + \mathrm{dswing}\, V_{od}^2\right)

The division is that of the pair's current between the folding-node capacitance and the
quad path at the LO frequency. The quad path's impedance moves with the branch current, so
div3 carries the cubic term that a constant factor would miss. The last factor is the share
of the commuted current that reaches the load while the outputs swing (section 5). The load
takes i_IF/2 into OUTP and out of OUTN:

.. math::

   I_{OUTP \to OUTN} = \frac{V_{od}}{r_{load}} + g_{load3} V_{od}^3 - \frac{i_{IF}}{2}
                       - s\,\frac{v_{os}}{r_{load}}

Each output has ``cout`` to VSS and draws (V_cm - s vcmo) / (2 rcm), where V_cm is the mean of
the outputs. RST high adds ``rrst`` across the outputs, and PD high pulls each output to VSS
through ``rpd``. The supply draws iddpd + (idd - iddpd) s.

Two state variables follow the circuit's own time constants. With p and r the smooth
(tanh, 50 mV wide) states of PD and RST against half the supply, and q that of VDD against
vddok (10 mV wide, because the qualifier's inverters square its trip):

.. math::

   t_{ok} \frac{db}{dt} + b\left(1 + p\,\frac{t_{ok}}{t_{pd}}\right) = (1 - p)\,q

   t_{settle} \frac{ds}{dt} + s\left(1 + p\,\frac{t_{settle}}{t_{pd}}\right) = (1 - p)\,q

   V_{BIASOK} = V_{VDD}\,(1 - p)\,q\,\tfrac{1}{2}\left(1 + \tanh\frac{b - 0.5}{0.05}\right)

BIASOK therefore rises t_ok ln 2 after PD falls, stays low while the supply is under vddok,
and falls with PD. The baseband (gm, output common mode and offset, supply current) settles
with t_settle from PD falling. While PD is high, both states decay with t_pd, the time in
which the circuit's clamps empty the bias lines, so that after any power-down longer than a
few tens of nanoseconds the bias starts again from zero, as in the circuit.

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
   * - dswing
     - 1/V^2
     - Loss of the commuted current in the output swing squared
     - Zero IF: cubic ratio of the output against the tone's amplitude, RST low, matched by
       the model's own run of the same deck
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
   * - tpd
     - s
     - Time constant of both states while PD is high
     - Release: time from PD rising until the pair tail current stays under 1/e of its value
   * - vddok
     - V
     - Supply under which BIASOK stays low
     - Supply: BIASOK through half the supply in a 50 us ramp, bias block alone

Every other parameter comes from a static or small-signal run, so the zero-IF run sets only
dswing. The transfer, division and load runs keep the linear path's parameters, and the model's
gain at -40 dBm stays an independent check of them.

3. Block runs
-------------

The runs are plain ngspice decks, benches/model_linearity.sp, model_commutation.sp,
model_load.sp, model_release.sp, model_supply.sp and model_zero_if.sp. All but the supply
run hold a copy of rx_analog's wiring in which rx_core's gate-bias pins GBP and GBN have pins
of their own, ammeters sit at the common-gate inputs and outputs, and the core's VSS returns
through an ammeter that reads the pair's tail current. The supply run holds the bias block
alone.

The linearity runs apply a DC offset between GBP and GBN with RST high and the LO static,
because the coupling capacitors block an offset at the RF pins and an offset of 60 mV with
the outputs free clips the load. The offset is swept over +-60 mV, and the current through
the reset switch is read for gm and gm3. At offsets of -60 to 60 mV in 10 mV steps, an AC
run from the RF pins gives the quad current at 400 MHz and at 40 MHz, whose ratio is the
division. The load runs inject differential current at the outputs with RST low and the
LO static, without the bench's 200 fF loads, which every bench adds itself. The release run
drops PD at 0.2 us and raises it again at 3.8 us.

The zero-IF run keeps RST low and runs the two-tone bench's LO. A tone at exactly the LO
frequency drives the RF pins, so the outputs settle to a DC level that depends on the tone's
phase against the LO. After 10 ns with the LO alone, the tone is held for 50 ns at each of
0, 120 and 240 degrees, first at 4 mV and then at 13 mV of differential amplitude. The level
of each step is read from three means over its last 22.5 ns (three LO periods each),
extrapolated when they fall geometrically. The fundamental of the three levels over the
phase, which drops the offset and the products of the LO's third harmonic, gives the gain G
and the ratio c3/c1 of the output against the tone's amplitude. The outputs carry no bench
load, so that they settle faster. The same deck is then run on the model (5 ps maximum step
instead of 50 ps), first with dswing at zero. With the load turning dswing into a cubic
ratio of 3/4 dswing G^2, a first estimate and one secant step set dswing so that the model's
ratio meets the circuit's within 5 % and 1 /V^2. dswing stands for a loss, so when the
circuit's ratio lies above the model's (within the run's scatter of about 3 /V^2 at the cool
corners) it is left at zero.

``python3 -m ample_rx model-params --header H --netlist N --dir D`` completes each deck with
the corner's header and the netlist of the four cells, runs them in D, writes
D/model_card.sp with ``.model rxmodel ample_rx (...)`` and prints each parameter. It exits
non-zero when a run or a fit fails. The six runs and the model's zero-IF runs take about
70 s on a quiet core, 35 s of it the circuit's zero-IF run.

4. Comparison with the transistors
----------------------------------

The model bench is the command bench ``model`` of signoff/ample_rx.toml
(``python3 -m ample_rx model-bench``). At each corner it runs the block runs, then the
two-tone bench's circuit around the model (tones at LO + 1.0 and LO + 1.25 MHz, -50 dBm
each, 0.5 us of settling and a 4 us record), the gain bench's circuit around the model
(-40 dBm at LO + 2 MHz) and the gain bench itself on the transistors (rx_core extracted,
other blocks schematic). It prints the model's IIP3 as iip3_dbm and the absolute difference
of the two gains as gain_error_db.

The table gives the model bench's figures from the sign-off run inside .ci/run on a clean
clone of revision 4fc4b50 (rx_core extracted, the other blocks schematic), beside the
transistors' two-tone IIP3 from the record Two-Tone Intercept of the Transistors, section 2,
made on the same circuit. The model's two-tone run uses a 5 ps largest step, where its
intercept has converged (note on the model's two-tone step).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3 (dBm)
     - Transistor IIP3 (dBm)
     - Model gain (dB)
     - Transistor gain (dB)
     - Gain error (dB)
     - dswing (1/V^2)
     - vddok (V)
   * - tt
     - -12.14
     - -11.70
     - 20.07
     - 19.93
     - 0.13
     - 0
     - 0.82
   * - slow
     - -15.91
     - -13.90
     - 19.10
     - 19.05
     - 0.05
     - 0
     - 0.89
   * - fast
     - -10.45
     - -10.47
     - 20.64
     - 20.40
     - 0.24
     - 0
     - 0.80
   * - slow_hot
     - -14.87
     - -14.54
     - 19.62
     - 19.15
     - 0.47
     - -0.331
     - 1.01
   * - fast_cold
     - -14.97
     - -13.83
     - 19.39
     - 19.37
     - 0.01
     - 0
     - 0.69

The iip3 row (at least -17 dBm) is met at every corner, with 1.09 dB to spare at slow, and
the model_gain_match row (at most 1 dB) with 0.53 dB to spare at slow_hot. The model reads
0.33 dB to 2.01 dB under the transistors at four corners, most at slow, and 0.02 dB over
them at fast.

The supply threshold vddok lies near 1.0 V only at slow_hot, where the output branch has
the least room; elsewhere BIASOK's supply qualifier trips at 0.69 V to 0.89 V.

Three corners of the model bench and the transistor gain run share the machine with the
other sign-off benches. On a quiet core the bench takes 250 to 290 s a corner, about
195 s of it the transistor gain run and 35 s the circuit's zero-IF run.

5. Limitations
--------------

The model's cubic terms come from three kinds of run. The pair's gm3 and the division's
div3 are static, the load's gload3 is a DC sweep at the outputs, and dswing is the loss that
appears only with the LO running and the outputs free. With the outputs held by the reset
switch, the zero-IF run gives the same cubic ratio as the static terms (-7.7 /V^2 against
-8.9 /V^2 at slow_hot), so the loss follows the outputs' swing and not the LO edges alone.
It grows where the common-gate devices and the folding sources have the least Vds room, at
fast and slow_hot. The note Model: IIP3 optimistic at fast and slow_hot gives the runs
that located it.

The zero-IF run's steps are 50 ns long, against an output time constant of 19 ns at fast
and slow_hot and up to 48 ns at slow. The settled levels carry a scatter of about 3 /V^2 in
the cubic ratio at tt, and more at slow and fast_cold, where RL is near 260 kohm. dswing is
kept at zero where the circuit's ratio lies above the model's, so the scatter cannot make
the model less compressive than its static terms. At slow and fast_cold the reading of the
circuit's ratio still moves by 20 to 30 % with the length of the means, and at fast it moved
from -50 /V^2 to -80 /V^2 between means over two and three LO periods in the final run.

The model passes DC from the RF pins to the pair, where the circuit's coupling capacitors
and gate resistors block it below about 2 kHz, and it ignores the real part of the pins'
admittance (about 26 uS at 400 MHz, through the gate resistors). Below vddok the whole
baseband of the model is off, while the circuit's signal path works down to a lower supply
than its qualifier's trip.
