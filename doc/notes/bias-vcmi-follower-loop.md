# Bias: stability run of the VCMI follower

## 1. Failure

The first run of the vcmi_loop bench read -4 deg of phase margin at tt, with the loop gain
near one at -180 deg from 10 MHz to 1 GHz, while a closed-loop current step into VCMI showed
no ringing.

## 2. Cause

The bench's two probe copies (voltage and current injection) shared their RF and LO source
nets. The pair's gates follow VCMI through RG, so the 2 pF coupling capacitors carried one
copy's probe signal onto the shared RF node and into the other copy.

## 3. Fix

Each probe copy has its own sources (subcircuit drive in benches/vcmi_loop.sp). The margin
then read 83 deg at tt, in agreement with a run that opened the loop with a large L and C.

## 4. Resizing the follower

A larger input pair (for a smaller offset of VCMI) first left XME2 at 56 mV of Vds against a
Vdsat of 140 mV at slow_hot, and a mirror whose Vsg did not match the output device put XME1
in triode (VCMI errors of -10 mV and -18 mV). A long mirror cut the margin to 41 deg. The
follower now has a 4 um x 4 um pair, a mirror of W/L 4 at the output device's density and a
10 um x 10 um compensation capacitor: its offset sigma at slow is 2.0 mV (6.0 mV before) and
its phase margin 51 deg to 63 deg over the five corners (revision 43667f8).
