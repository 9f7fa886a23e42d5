# Signal path: input and output stacks at slow_hot

## 1. Failure

At slow_hot (ss MOS, rhigh and MIM bcs, 85 C, 1.08 V) the first cut needed 1.09 V in the
headroom row, and the common-mode loop gain was -2.4 dB at 1 kHz, so the loop no longer held
the outputs (design review of the first cut, case C5).

## 2. Cause

The constant-gm bias draws the most current where the supply is lowest and the thresholds are
highest. The first cut took VCAS, VBNC and the tail-node bias from fixed I.R drops, which grew
1.6 to 1.75 times with the current, while the devices' saturation voltages grew less. The
current sources of the VCAS, cmref and VBNC branches entered triode, the pair kept 0.10 to
0.15 V, and VBCG came from a diode at four times the common-gate device's density.

## 3. Fix

Every reference is now a diode on a self-cascode pair of its signal device's type and density,
so each node sits near that device's own saturation voltage at every corner: x and y for the
pair's tail and drain (VCMI, VCAS), s for the sinks' drain (VBNC, VCMO), f for the folding
node (VBCG, at the common-gate density). The fixed sinks M19/M20 run at half the unit density
(ten fingers of 4.5 um by 8 um), the sink cascodes M17/M18 are 12 um wide and the common-gate
devices 36 um, so both stacks fit at slow_hot.

The operating margins of the signal devices (Vds - Vdsat in mV, LO static, schematic core,
`make margins` with `--with-core`, tools/two_tone.py, on the circuit of the commit that adds
this table) are:

| Device            | tt    | slow  | fast  | slow_hot | fast_cold |
|-------------------|-------|-------|-------|----------|-----------|
| M0 tail           | 83.8  | 63.4  | 154.8 | 101.6    | 26.3      |
| M1, M2 pair       | 85.2  | 78.6  | 101.1 | 30.4     | 50.7      |
| M3, M4 cascodes   | 380.8 | 456.6 | 127.3 | 137.1    | 483.0     |
| M5, M6 folding    | 61.2  | 29.2  | 122.4 | 54.8     | 43.1      |
| M15, M16 CG       | 422.4 | 525.9 | 130.8 | 63.2     | 500.5     |
| M17, M18 cascodes | 64.5  | 46.8  | 108.8 | 93.7     | 35.3      |
| M19, M20 sinks    | 72.6  | 31.4  | 160.0 | 107.3    | 35.4      |
| M21, M22 control  | 79.2  | 36.2  | 172.8 | 110.8    | 42.5      |

The widths of the triode devices under the sink-stack replicas set how the stack's room is
shared: XMT5 (3 um) places s, and so the fixed sinks' drain, and the XMT7 stack (1 um each)
places VCMO above s, and so the cascodes' margin. They were chosen with these margin runs so
that the two shares are even at fast_cold, the corner with the least room. Both were
later redrawn at short lengths, whose drop grows at the cold corners, to meet the sink margin
under mismatch at slow and fast_cold; the note on the sink margin under mismatch gives the
sizes and runs, and the figures above are those of the earlier sizing.

## 4. Open

At slow_hot VCAS comes out at 1.01 V, 70 mV under VDD, so the PMOS source of its branch
(XMPC) runs in triode (-168 mV) and VCAS is held by VDD rather than by the replica; the pair
keeps 30 mV. The sources of the g3 and VCMO branches (XMP3, XMPO) are also in triode there. Every
signal device stays saturated and the rows hold, but the input stack has no room left at
that crossing.
