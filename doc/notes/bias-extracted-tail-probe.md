# Bias: start-up bench on the extracted core

## 1. Failure

Once every bench simulated the extracted core (revision c196ebb), the startup bench stopped
with `Error: RHS "v(xdut.xcore.xgm.tail)[last]" invalid` at every corner, so the startup and
startup_ramps rows gave no value. The reference then printed no ref_tailnode_v and the check
of the pair's tail node could not run.

## 2. Cause

The extracted core is flat, and the gm stage's tail node is named xgm_tail in it. signoff
rewrites a schematic path such as xcore.xgm.tail to its flat form only where the path starts
at the extracted cell's own instance. In the bench the core sits inside the copy rx_analog_tap,
so the path starts at xdut and was left as written.

## 3. Fix

The bench keeps the path below the core in a control variable (`set tailnode =
xcore.xgm.tail`), which signoff rewrites to xcore.xgm_tail for the extracted core and leaves
alone with `--schematic`. Probes and end values read `v(xdut.$tailnode)`, so one deck serves
both netlists.

The startup bench then passed at every corner at 1.08 V and 1.32 V on the extracted core
(`signoff sim signoff/ample_rx.toml startup --corner CORNER --at vdd=VDD -j 1`, revision
c196ebb with the bench change, 2026-12-23, run folders build/signoff/bias_startup_*). Every run printed
start_failures = 0 and ramps = 4, and the table gives the reference figures.

| Corner    | VDD (V) | Multiplier (uA) | Pair (uA) | Pair over 16 units | Tail node (V) | CM off VCMO (mV) |
|-----------|---------|-----------------|-----------|--------------------|---------------|------------------|
| tt        | 1.08    | 2.064           | 33.69     | 1.020              | 0.219         | 4.17             |
| tt        | 1.32    | 2.385           | 39.37     | 1.032              | 0.239         | 4.10             |
| slow      | 1.08    | 1.103           | 17.88     | 1.014              | 0.176         | 2.39             |
| slow      | 1.32    | 1.300           | 21.38     | 1.028              | 0.191         | 2.27             |
| fast      | 1.08    | 4.264           | 70.38     | 1.032              | 0.303         | 7.22             |
| fast      | 1.32    | 4.861           | 81.64     | 1.050              | 0.358         | 6.84             |
| slow_hot  | 1.08    | 3.601           | 58.07     | 1.008              | 0.291         | 7.70             |
| slow_hot  | 1.32    | 4.277           | 70.06     | 1.024              | 0.365         | 7.54             |
| fast_cold | 1.08    | 1.353           | 22.30     | 1.030              | 0.143         | 1.82             |
| fast_cold | 1.32    | 1.531           | 25.56     | 1.043              | 0.155         | 1.62             |

No bias line ended more than 0.004 mV from its reference after any ramp or the PD release.
The closest window is the pair's tail node at fast_cold and 1.08 V, 43 mV above its 0.1 V
minimum.

With the planted fault startup_stuck_on applied to a copy of the same tree, the bench printed
start_failures = 6 at every corner and both supplies, except at slow_hot and 1.08 V, where
VCAS also reached its rail window and it printed 7. The start-up device window catches the
fault in every run. The fault raises the multiplier current by 1.6x to 2.7x, but the
reference carries the same fault, so the ramps and the release agree with it and the pair
current stays within its window of 16 multiplier units.
