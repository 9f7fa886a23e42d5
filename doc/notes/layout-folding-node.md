# Layout: folding-node wiring costs gain at slow

## 1. Failure

The first drawn core ran its Metal3 tracks in alphabetical order at a 0.62 um pitch, so FN
and FP lay side by side along the 70 um folding-source and quad rows. Its extraction held
7.1 fF from FN to FP and 11.8 fF from FP to VDD against 5.4 fF from FN. The gain bench read
20.78 dB at tt against 21.93 dB on the schematic, and the noise bench 29.06 nV/rtHz against
its 30 nV/rtHz limit (`signoff sim signoff/ample_rx.toml gain|noise --corner tt`, revision
c196ebb). With a rail track between the halves, `signoff run signoff/rx_core.toml` still
read 17.94 dB at slow against the 18 dB row, where the schematic gives 19.51 dB.

## 2. Cause

The folding nodes carry the pair's RF current into the quad. Their capacitance takes a share
of it that grows as the common-gate input resistance rises, and that resistance is highest at
slow, where the bias current is least. A capacitance between FP and FN counts twice for the
differential signal.

## 3. Fix

Where both halves of a differential net share a channel, the rail runs between them as a
shield, and the track pitch is 1.0 um. The extraction now holds 0.6 fF from FN to FP and
8.1 and 10.0 fF from FP and FN to VDD. The shield alone brought the noise at tt to
28.04 nV/rtHz, and with the wider pitch `signoff run signoff/rx_core.toml` read 18.19 dB at
slow.

RL grew from 2 x 85 to 2 x 92 kohm. RL is across the outputs and carries no DC current, so
it raises the gain without taking headroom, but the common-gate stage's input resistance
rises with its load where its drain margin is small. A trial at 2 x 100 kohm read 18.87 dB at
slow (`signoff run signoff/rx_core.toml`) and cost 1.1 dB of two-tone IIP3 at slow_hot
(-17.08 dBm against -15.96 dBm, `make two_tone`, revision bd0121a), where the per-stage run
(`tools/two_tone.py --stages --corners slow_hot`) put the intercept of the common-gate current
at -16.6 dBm and that of the outputs at -16.7 dBm, so the loss sits in the core and the
common-gate input, not in the load. At 2 x 92 kohm the gain bench reads 18.55 dB at slow and
the noise bench 26.69 nV/rtHz at tt (`signoff sim`, extracted core). The datasheet gives the
figures of the sign-off run.
