# Bias: supply qualifier of BIASOK

## 1. Failure

The first supply qualifier was a quarter-current replica of the output branch
(folding-source finger, quad switch held on, common-gate unit) into one NMOS diode,
whose current was compared with a reference folding-source finger. In a DC sweep of
rx_analog from the corner's supply down to 0.80 V in 5 mV steps (the working-supply
bench benches/supply_ramp_work.sp, `signoff sim` on a scratch copy of the sign-off
configuration, extracted core) BIASOK stayed high down to 0.80 V at tt, slow, slow_hot
and fast, so the qualifier never acted where the gain had already dropped.

## 2. Cause

The stacks are not what limits the gain at low supply. The replica diode held the
branch's output near 0.3 V, while the outputs rest at VCMO (0.29 V to 0.58 V over the
corners). Replicas whose output stood 0.1 V to 0.2 V above VCMO kept 90 % of their
current down to 0.72 V to 0.94 V over nine corner combinations. The sweep shows no knee
in the gain: it falls smoothly with the supply and follows the multiplier's current,
which moves with the supply because the drains of XMPA and XMB follow VDD:

| Corner   | Quarter-finger current at VDD (uA) | The same 0.1 V lower (uA) | Gain at VDD (dB) | Gain 0.1 V lower (dB) |
|----------|------------------------------------|---------------------------|------------------|-----------------------|
| tt       | 0.651 (1.20 V)                        | 0.608                         | 22.93            | 22.45                 |
| slow_hot | 0.992 (1.08 V)                        | 0.898                         | 22.19            | 21.19                 |
| fast     | 1.471 (1.32 V)                        | 1.385                         | 24.69            | 24.17                 |

The currents are those of a quarter folding-source finger on VBP, printed by the same
sweep with the first qualifier in place (revision 8d1191c with the qualifier added,
extracted core). Between 1.08 V and 1.32 V at fast the multiplier's current
rises by 14 % and the pair's by 16 % (reference runs of the startup bench, note on the
extracted tail probe), and the gain by 1.29 dB. The
lowest supply that keeps the gain within 1 dB of its value at the corner's own VDD is
therefore set by this slope: 1.015 V at tt, 0.955 V at slow, 0.98 V at slow_hot, 0.915 V
at fast_cold and 1.12 V at fast. A qualifier that must let BIASOK rise below 1.08 V at
every corner cannot reach 1.12 V at fast.

## 3. Second failure

The replica's output was then lifted onto two diodes and 340 kohm of rhigh, 0.35 V to
0.45 V above the outputs' level, with the mirror comparing at 6/7 of the reference. Its
DC trips were 0.79 V (tt), 0.865 V (slow), 1.02 V (slow_hot), 0.805 V (fast) and 0.67 V
(fast_cold). Six fixed-seed mismatch samples at slow_hot (`signoff sim` of the same sweep
with `--samples 6`, floor 0.9 V) spread the trip from under 0.9 V to 1.065 V, a sigma of
64 mV, so a part in six would have held BIASOK low at 1.08 V. The replica's current falls
by only 0.4 % per 10 mV near the trip, so a few per cent of mismatch between two quarter
fingers moves the trip by 100 mV.

## 4. Fix

BIASOK is now qualified by a PMOS diode on an NMOS diode under a limit of two
folding-source quarter fingers, whose current is mirrored 1:1 against one reference
quarter finger. The chain's current rises by 3 % per 10 mV at the trip, eight times the
replica's slope, and its trip follows the two diodes' thresholds.

In the working-supply sweep (`python3 tools/supply_ramp.py --jobs 2 --ramps 1u,100u`, record
Supply Ramp of the Macro, section 2) BIASOK trips at 0.80 V (tt), 0.87 V (slow), 1.00 V
(slow_hot), 0.78 V (fast) and 0.67 V (fast_cold). Six mismatch samples at slow_hot spread
the trip from 0.93 V to 1.025 V (sigma 34 mV), 55 mV under 1.08 V at the worst sample. The
chain and the reference draw 1.87 uA at tt, 4.25 uA at fast and 1.32 V, and 2.14 uA at
slow_hot.

The trip lies above the working supply at slow_hot alone. At the other corners it lies
0.1 V to 0.35 V lower, because the working supply follows the bias current's slope, and a
trip that must stay under 1.08 V with mismatch margin at ss and 85 C falls with the
thresholds at the cooler and faster corners. A bias whose current does not move with the
supply would bring the working supply down to the stacks' own limit near 0.8 V at every
corner; that change to the multiplier is open.
