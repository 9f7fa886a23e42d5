# Bias: mismatch and supply slope of the beta multiplier

## 1. Failure

The beta multiplier was one finger of the pair's unit (XMA, 1 um x 0.25 um) against four
(XMB) under single-finger mirrors of the folding-source unit. Over 30 fixed-seed mismatch
samples at slow its unit current spanned 0.532 uA to 1.402 uA (sigma 17.2 %), and the gain
bench at slow read 13.24 dB in one draw. The unit current also rose 6.0 % per 100 mV of
supply at tt and 5.4 % at fast, so the gain moved 1.4 dB between 1.08 V and 1.32 V.

## 2. Cause

The voltage across RB is the difference of the two gate voltages, about 45 mV at slow. The
kit gives a sigma of 3.9 mV / sqrt(W L in um^2) to the threshold of an lv NMOS, which puts
8.7 mV on that difference for the two small devices, or about 19 % of the current. The drain
of XMB sits on VBP and follows the supply, and its short channel turns that into current
through drain-induced barrier lowering.

## 3. Fix

MA and MB are composites of the pair's unit finger: twelve levels in series, each of 12
fingers for MA and 48 for MB. A composite keeps the unit's W/L and current density at 144
times its area, so the constant-gm relation to the pair holds, and its upper levels shield
the lower ones from VBP. The mirror devices are 4 x 4 composites of the folding-source
finger, so VBP still sets the current of one finger.

Stacking removed the drain-induced lift that the old XMB had at tt, ff and fast_cold (19 % to
23 %) but hardly at slow_hot. With RB kept at the length that gave the old current at tt
(34.6 um), the current rose 17 % to 20 % at the slow corners and the model's IIP3 at
slow_hot fell to -20.7 dBm, because the output stack ran out of room. RB of 40 um keeps the
slow corners' current (slow -0.8 %, slow_hot +0.2 %) and lowers tt by 16 % and fast by 22 %.

## 4. Result

Runs with `signoff sim` at revision 43667f8 (helper branch, merged at 9d2019d):

| Figure                                         | Before (2af829b) | After (43667f8) |
|------------------------------------------------|------------------|-----------------|
| Unit current at slow, 30 samples, sigma        | 17.2 %           | 2.41 %          |
| Unit current at slow, 30 samples, range (uA)   | 0.532 to 1.402   | 0.976 to 1.084  |
| Supply slope at tt (% per 100 mV)              | 6.0              | 0.47            |
| Supply slope at fast (% per 100 mV)            | 5.4              | 0.51            |
| Unit gm . RB over the five corners             | 1.02 to 1.36     | 1.02 to 1.12    |
| Active power at tt (uW)                        | 108.2            | 91.0            |
