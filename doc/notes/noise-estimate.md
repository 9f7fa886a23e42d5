# Noise: what the noise row estimates

## 1. Failure

The noise bench referred the whole chain's output noise at 400 MHz with the LO static to the
RF pins. 41 % of that output noise was the sinks' induced gate noise at 400 MHz, which does
not reach the IF, while the commutation's folding of the noise at the image and at the LO's
odd harmonics was left out. The figure (26.73 nV/rtHz at tt) was therefore neither the
transconductor's noise nor the whole receiver's.

## 2. Fix

The noise bench writes ngspice's per-device noise contributions at 400 MHz and at 2 MHz, and
the post script (`python3 -m ample_rx noise`) groups them by instance path. in_noise_nv is
the core's part (pair, cascodes, tail, RG, folding sources, quad) at 400 MHz, referred to the
pins through the static-LO gain at 400 MHz and multiplied by pi/2. A commutating quad folds
the band beside each odd harmonic k onto the IF with a power weight of 4/(pi k)^2, which sums
to one over all bands against 4/pi^2 for the wanted band alone. load_noise_nv is the rest of
the receiver at 2 MHz, referred through the conversion gain of a transient run in the same
deck, and total_noise_nv is their root sum of squares. The script fails when the groups miss
the total by more than 0.1 % or when the core shows no rhigh noise. All three are estimates,
since ngspice has no periodic noise analysis.

At tt (revision 97b0ff3, old bias and load) the three figures were 25.53, 14.96 and
29.59 nV/rtHz, the core's part 16.25 nV/rtHz before folding.
