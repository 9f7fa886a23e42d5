# Supply ramp: time step too small on the PD pin

## 1. Failure

In the first run of the supply-ramp target (largest step 50 ns) ngspice stopped with
"Timestep too small ... trouble with node pd" in the 1 us ramp at slow_hot (at 8.5 us)
and in the 100 us ramp at fast_cold (at 61.7 us). With the largest step at 10 ns both
runs completed, but the 1 us ramp at fast stopped the same way at 1.0004 us, just after
the supply's ramp ends (`python3 tools/supply_ramp.py --jobs 2 --ramps 1u,100u`).

## 2. Cause

PD and CLK are driven through 50 ohm and carry only gate capacitance, so their nodes have
the shortest time constants of the deck, and each stop falls on a breakpoint (a clock
edge or the end of the supply ramp), where the simulator restarts from its smallest step,
or on BIASOK's rise. Why a node held at 0 V through 50 ohm stops the step was not found.

## 3. Fix

PD and CLK were first given 200 fF of pad capacitance each in benches/supply_ramp.sp, as
the RF pins have. The same stop had meanwhile appeared on node clk in the 1 us ramp at fast_cold
(at 0.68 us, `python3 tools/supply_ramp.py --jobs 2 --ramps 1u,100u` at commit 52e0af9).
With the pads both 1 us ramps, at fast and at fast_cold, complete and pass
(`python3 tools/supply_ramp.py --jobs 2 --corners fast,fast_cold --ramps 1u`), but the
full record then stopped the 1 us ramp at slow_hot on node pd at 0.91 us. With PD's pad at
1 pF, the size of a pad with its ESD devices, the 1 us ramps at all five corners completed
(`python3 tools/supply_ramp.py --jobs 3 --ramps 1u`), but the 100 us ramp at slow_hot then
stopped on node pd at 92.2 us, where the supply crosses BIASOK's trip, and with both pads at
200 fF the 100 us ramp at tt had stopped the same way at its trip (66.6 us). Without the
pad on CLK, and PD's at 1 pF, the 1 us and 100 us ramps at tt, slow_hot and fast_cold all
complete (`python3 tools/supply_ramp.py --jobs 3 --corners tt,slow_hot,fast_cold --ramps
1u,100u`), and the record Supply Ramp of the Macro is run that way. In that record
(`python3 tools/supply_ramp.py --jobs 3 --ramps 1u,100u` at commit 1afa7a3) every 100 us
ramp completes, but the 1 us ramps at slow (0.90 us) and fast (1.0004 us) stop on node pd
again. The stops move with every change to the pins' loads, their cause is not found, and
the item stays open in signoff/pending.
