# Load: CM compensation on the outputs, and the output pole at the cold corners

## 1. Failure

The CM amplifier's 200 fF compensation capacitors ran from each output to CMG. A comment
called them invisible to the differential signal because the two outputs' currents cancel at
CMG. They are not: CMG does not move for a differential signal, so each output carried its
capacitor to AC ground. The output pole sat near 2.3 MHz at slow and 3.3 MHz at tt, on the
slope of the 2 MHz IF, and the gain bench read 18.45 dB at slow (revision c06ae73).

## 2. Fix

Both capacitors run from the sense node CMS, the centre tap of RL, to CMG. CMS does not move
for a differential signal, so the capacitors still split the CM loop's poles and no longer
load the outputs. The gain bench then read 20.69 dB at slow and 22.89 dB at tt, and the cmfb
bench 83.0 deg to 86.4 deg of phase margin over the five corners (revision 02d76be).

## 3. Second failure

The ifband bench (AC from the pair's gates to the outputs with the LO static, -3 dB against
0.5 MHz) read 4.96 MHz at slow and 4.98 MHz at fast_cold, against 6.87 MHz at tt, with the
new bias and load merged (revision 0c7bc3f). About 70 fF of device and wire capacitance stays
on each output beside the 200 fF of the limiter, and rhigh at wcs and -20 C raises RL by
about a quarter over its typical value.

## 4. Fix

RL is 2 x 52 um of rhigh (74 kohm a half) in place of 2 x 65 um. The ifband bench read:

| RL half length | slow (MHz) | fast_cold (MHz) | tt (MHz) |
|----------------|------------|-----------------|----------|
| 65 um          | 4.96       | 4.98            | 6.87     |
| 58 um          | 5.54       | 5.56            | 7.68     |
| 54 um          | 5.94       | 5.96            | 8.23     |
| 52 um          | 6.16       | 6.18            | 8.54     |

The gain falls by the resistor ratio less the pole's gain back at 2 MHz: with 52 um the gain
bench read 19.05 dB at slow, 19.37 dB at fast_cold, 19.93 dB at tt, 20.40 dB at fast and
19.15 dB at slow_hot (working copy of revision 0c7bc3f with the new RL).
