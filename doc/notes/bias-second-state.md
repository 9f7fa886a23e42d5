# Bias: a second stable state after PD falls

## 1. Failure

After PD fell with the LO static, the first cut's bias settled in a dead state at 10 of 90
combinations of MOS corner, passives, temperature and supply, all at 1.08 V: VTAIL at VDD,
VCMI near 0.2 V, VBCG near 0.02 V and the pair's tail node at 0 V. The wake bench at ss, bcs,
-20 C and 1.08 V read a settled gain of -57.5 dB while READY still rose (design review of the
first cut, case C1).

## 2. Cause

The VTAIL replica stood under a pair finger whose gate was on VCMI, and the VCMI follower's
tail and output sink were mirrored from VTAIL. Each generator fed the other, so the pair of
them had a second operating point with both off, which the multiplier's start-up did not
reach.

## 3. Fix

The replicas no longer feed each other. The VTAIL finger's pair device is gated by cmref, a
pair diode on the tail-node replica x, and the follower's tail and sink are fixed-sink fingers
on VBN. Every reference is now a diode on a self-cascode pair of its signal device's type and
density, with one operating point once the multiplier runs. The PD-release survey (`make
survey`) checks every one of the 90 combinations against a reference held at the intended
state, and the startup row runs at every corner and both supply ends.
