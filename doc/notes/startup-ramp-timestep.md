# Start-up bench: time step too small on the slow supply ramp

## 1. Failure

At the crossing cross_ss_bcs_cold (ss, rhigh and MIM bcs, -20 C) at 1.32 V, ngspice stopped
the startup bench's 10 ms supply ramp with "timestep too small" at 4.56 ms, on node pd. The
bench counted it as a failure (start_failures = 1, ramps = 3), although the bias itself had
not failed (`make crossings`, revision c196ebb).

## 2. Cause

The ramp's largest time step was a 500th of the ramp, 20 us. A copy of the same run with a
2 us limit completed the ramp with start_failures = 0, so the stop came from the simulator's
step control, not from the circuit.

## 3. Fix

The largest step is now a 5000th of the ramp (2 us for the 10 ms ramp), which completes the
ramp with the bias at its intended point. The crossing runs of the final circuit pass at
every crossing (record Crossing Corners).
