# Signal path: IIP3 lost in the output load at fast

## 1. Failure

The two-tone transistor run (tones at LO + 1.0 and LO + 1.25 MHz, -50 dBm each) gave an IIP3
of -18.5 dBm at fast on the first cut, against -12.4 dBm at tt (design review of the first
cut, case C4). At fast the outputs sat 75 mV below VCMO.

## 2. Cause

The per-stage run (`make two_tone_stages`, tools/two_tone.py --stages at fast on the
schematic core) refers the IM3 at each tap of the signal path to the input. Run on a checkout
of the first cut (revision 5e31622) and on revision 2da67a4, it gave:

| Tap                    | First cut (dBm) | Revision 2da67a4 (dBm) |
|------------------------|-----------------|------------------------|
| Pair current           | -6.4            | -6.6                   |
| Folding nodes          | -1.6            | -15.3                  |
| Quad outputs           | -12.7           | -17.6                  |
| Common-gate current    | -10.5           | -14.1                  |
| Outputs                | -18.5           | -14.0                  |

In the first cut the current into the load was 8 dB more linear than the output voltage, so
the loss was in the load. The constant-gm bias doubles its current at fast, and the sink
stack under the outputs, biased from fixed I.R drops, lost its saturation margin there.

## 3. Fix

The output stack was rebudgeted at the highest-current crossing (note on the stacks at
slow_hot): wider sink cascodes and common-gate devices, VBNC and VCMO from self-cascode
replicas of the sinks, and a common-mode loop with more DC correction. At fast the outputs now follow
the common-gate current within 0.1 dB of intercept. What remains lies before the load, where
the folding nodes and the quad outputs are the least linear taps; this fits the division of
the signal current between the folding-node capacitance and the quad path, whose impedance
moves with the current (design review, finding R3). The record Two-Tone Intercept of the Transistors gives the
intercept of the final circuit at every locked corner. At slow_hot it misses the -15 dBm aim, and RL trades
gain at slow against it (note on the folding-node wiring).
