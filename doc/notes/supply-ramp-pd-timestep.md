# Supply ramp: time step too small on the PD pin

## 1. Failure

In the first run of the supply-ramp target (largest step 50 ns) ngspice stopped with
"Timestep too small ... trouble with node pd" in the 1 us ramp at slow_hot (at 8.5 us)
and in the 100 us ramp at fast_cold (at 61.7 us). With the largest step at 10 ns both
runs completed, but the 1 us ramp at fast stopped the same way at 1.0004 us, just after
the supply's ramp ends (`python3 tools/supply_ramp.py --jobs 2 --ramps 1u,100u`).

## 2. Cause

Not yet established. PD is driven through 50 ohm and carries only gate capacitance, so
its node has the shortest time constant of the deck, and each stop falls on a
breakpoint (a clock edge or the end of the supply ramp).

## 3. Fix

Open. A pad capacitance on PD, as the RF pins have, is the next step to try; the record
Supply Ramp of the Macro lists the stopped run as one that could not run.
