# Supply ramp: cost of the clock in the 10 ms ramp

## 1. Failure

The 10 ms supply ramp of the whole macro (benches/supply_ramp.sp, make
macro_supply_ramp) could not be run at the five locked corners in the time that the
other ramps take. A 100 us ramp at tt, 108 us of record with the largest time step at
50 ns, took 21216 time points and 210 s of wall time on one core; the 1 us ramp took
2961 points and 31 s.

## 2. Cause

The 4 MHz clock runs throughout, and every clock edge is a breakpoint at which the
simulator restarts with a small step. Of the 49 points per clock period, about 37 fall
within 3 ns of the two edges (a median step of 0.09 ns) and only 12 between them, so a
larger step limit saves little. The sequencer's gate netlist switches its clock buffers
on every edge, even while it is held in reset. The 10 ms ramp holds 40000 clock
periods, about two million points, or five to six hours per corner.

## 3. Fix

None within the bench: the clock, its edges and the gate netlist are part of the
conditions. The target runs the 10 ms ramps last, after the working-supply sweeps and
the shorter ramps, and `tools/supply_ramp.py --ramps 1u,100u` records the shorter ramps
alone; the record then lists the 10 ms ramps as not run, and the target fails. Since the supply moves
by only 0.2 mV during the sequencer's count in a 10 ms ramp, the supply at which READY
rises there is the DC trip of BIASOK given in the record Supply Ramp of the Macro,
section 2, which is what the 10 ms runs would confirm.
