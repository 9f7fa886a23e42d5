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
supply was expected to bring the working supply down to the stacks' own limit near 0.8 V at
every corner.

## 5. Fourth attempt: a multiplier whose current does not follow the supply

The supply slope came from the short channel of XMB (L = 0.25 um, drain on VBP), not from
XMPA: an ideal cascode gate above XMB alone cut the multiplier's slope from about 6.5 % to
about 1 % per 100 mV. The attempt, kept out of blocks/bias.sp, placed an NMOS cascode
(one MA finger) on XMB, whose gate came from a quarter-current branch of two diodes at the
cascode's and at an eighth of MA's density, with its own PD switch, clamp and start-up
injector. With its drain held low, four fingers of XMB gave only 1.5 uA, so seven fingers
restored 2.24 uA at 1.20 V. The qualifier's chain gained a third diode and wide devices, and
PD switches under its mirror. The runs were `signoff sim` runs of the working-supply sweep,
the headroom, start-up, PD-current and gain benches, with rx_core extracted, on a branch off
revision ad9f811 (commits 94a1e6c to 73e57e5, branch mult-attempt, not merged).

| Corner    | Working supply (V) | Trip (V) | Working supply before (V) |
|-----------|--------------------|----------|---------------------------|
| tt        | 0.85               | 0.885    | 1.015                     |
| slow      | 0.86               | 1.045    | 0.955                     |
| slow_hot  | 0.985              | 1.00     | 0.985                     |
| fast      | 1.01               | 0.73     | 1.12                      |
| fast_cold | 0.73               | 0.795    | 0.915                     |

The multiplier itself worked. At tt the pair's current moved 36.0, 36.8 and 37.4 uA at 1.08,
1.20 and 1.32 V (33.7, 36.7 and 39.4 uA before), headroom fell from 1.07 V to 1.04 V at
slow_hot and from 1.04 V to 0.88 V at slow, start-up had no failure at tt, slow_hot and
fast, the PD current at fast fell from 212 nA to 174 nA, and the gain at tt moved from
21.689 dB to 21.705 dB. The qualifier did not:

- At fast the working supply is now set by the VCAS generator and the common-gate stage,
  whose gaps shrink from 0.26 V and 0.41 V at 1.32 V, and stays at 1.01 V, while a chain of
  thresholds trips lowest at ff (0.73 V).
- Over every chain variant tried (widths, a third diode, the limit ratio, a resistor in the
  chain) the trips at slow and at tt stayed about 0.16 V above slow_hot's. Six mismatch
  samples at slow spread the trip from 0.99 V to 1.065 V, 15 mV under 1.08 V, so a larger
  sample would hold BIASOK low at the lowest supply. At slow_hot three of six samples
  tripped 5 mV to 20 mV under their own working supply.
- Seven fingers in place of four moved the corner currents at the corners' own supplies by
  +17 % (slow), +20 % (slow_hot) and -9 % (fast), so every bench and record would have to be
  run again.

A detector that follows the thresholds cannot sit between the working supply at fast and
1.08 V at ss with mismatch, once the fast corner's limit is the cascode and common-gate
gaps rather than the bias slope. A qualifier that replicates those gaps themselves, or one
that compares the supply with a reference that does not follow the thresholds, is what
would remain; the design keeps the third attempt and its row stays in signoff/pending.
