# Stacks: replica mismatch at slow_hot and fast_cold

## 1. Failure

Over 30 fixed-seed mismatch samples at slow_hot the least Vds - Vdsat was -28.6 mV in the
common-gate devices, about 0 mV in the pair, -8 mV in the CM amplifier's tail and 7.6 mV in
the sink stack. The replicas that place these nodes were 0.15 um to 1.3 um wide, so their
own threshold mismatch moved the nodes by tens of millivolts.

## 2. Fix

Every replica diode is an n x n composite of its own unit (n devices in series, n fingers
each), which keeps its W/L and density at 9 to 16 times the area: XMD1, XMI, XMD3, XMC, XMTX,
XMT, XMD, XMD7, XMNC, XMD9 and XMG. The triode devices are composites of short units, so
their drop rises at the cold corners and falls at the hot ones. The CM amplifier's input pair
is 16 um x 0.5 um, whose lower Vsg leaves its tail M23 room at slow_hot.

## 3. Problems met

- The composite diodes sit about 15 mV higher in Vgs than one device at the same density,
  because their lower levels see little drain-induced barrier lowering. cmref and the tail
  node rose, and the pair's margin at slow_hot fell to 9 mV until XMT1 was built from
  0.18 um units, which lower x at the hot corners.
- XMT1 from 0.3 um fingers at the same W/L raised x by about 60 mV at fast_cold against
  0.15 um fingers. Narrow-width effects on the threshold matter in these devices.
- XMS9, the sink under the VBCG reference's folding-source replica, runs in triode at slow_hot
  (Vds - Vdsat about -50 mV), because VDD less the drop of XMT9 and the Vsg of XMD9 leaves
  about 0.15 V. VBCG then spreads more under mismatch. This is left open; the common-gate
  devices keep their margin on every sample (section 4).

## 4. Result

With the old multiplier, a scratch deck with the core as a schematic (LO running, value at
0.4 us, `signoff sim signoff/scratch_stack.toml stack --schematic --corner
slow_hot,fast_cold --samples 30`, revision 02d76be) gave a least margin of 33.0 mV at
slow_hot and 23.5 mV at fast_cold (the pair, sample 17), every other group above 34 mV. The
signal_margin row judges the merged circuit on the extracted core over the same samples.
