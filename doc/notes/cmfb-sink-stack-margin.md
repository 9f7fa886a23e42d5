# Output stack: sink margin under mismatch

Sections 2 to 5 describe revision c196ebb, where the loop ran out of range; section 6 gives
the fix and the figures after it.

## 1. Figures

The offset bench runs rx_analog with the LO running and the RF source at zero EMF, and prints
three figures: the differential output offset (out_offset_mv), the output common mode minus
VCMO (cm_error_mv), both averaged from 0.3 us to 0.4 us, and the least Vds - Vdsat of the sink
cascodes XM17, XM18 and the fixed sinks XM19, XM20 at 0.4 us (stack_margin_mv). Vdsat is the
saturation voltage (vdss) that the PSP model reports. A copy of the typical deck run to 2 us
moved the offset by under 1 uV, the common-mode error by 0.11 mV and the margin by under
0.1 mV, so the window is settled.

## 2. Mismatch at typical

The table gives the spread of the 30 fixed-seed samples of
`signoff sim signoff/ample_rx.toml offset --corner tt --samples 30 --out build/signoff/signal_offset_tt`
(revision c196ebb, extracted core, 2026-12-23). Every measure ran in every sample.

| Figure          | Least    | Mean     | Greatest | Sigma    | Nominal  |
|-----------------|----------|----------|----------|----------|----------|
| out_offset_mv   | -25.4    | -3.7     | 12.6     | 10.7     | -2.8     |
| cm_error_mv     | -4.8     | 2.0      | 10.6     | 3.4      | 4.0      |
| stack_margin_mv | 23.8     | 50.9     | 68.7     | 10.6     | 54.4     |

The fixed sinks set the least margin in 27 samples (XM19 in 13, XM20 in 14) and XM18 in 3.
Their margin follows VCMO (correlation 0.75), which itself spreads from 0.335 V to 0.439 V
(sigma 24 mV), because VBNC and VCMO both hang on the same self-cascode replica node in the
bias. The common-mode loop holds the outputs to within 3.4 mV (sigma) of VCMO.

## 3. Bound

A DC sweep of one fixed sink (W = 45 um, L = 8 um, ten fingers, gate set for 11.25 uA) and
one sink cascode (W = 12 um, L = 0.5 um, six fingers, 15.75 uA) alone at tt and 25 C gives
the output conductance against its value at Vds = 0.4 V.

| Vds - Vdsat (mV) | Fixed sink gds ratio | Sink cascode gds ratio |
|------------------|----------------------|------------------------|
| 0                | 2.28                 | 1.31                   |
| 25               | 1.44                 | 1.14                   |
| 50               | 1.27                 | 1.09                   |
| 100              | 1.18                 | 1.06                   |

The knee of the fixed sink ends about one thermal voltage above Vdsat, where its output
conductance comes within 1.5 times the saturated value. The proposed bound is therefore
25 mV, for every sample. At typical, 29 of the 30 samples meet it and sample 5 misses it with
23.8 mV (XM19). Every sample lies above Vdsat itself.

## 4. Other corners

The nominal margin (no mismatch) is smaller at the low-supply corners, where VCMO is lower.
Each figure comes from
`signoff sim signoff/ample_rx.toml offset --corner C --samples 0 --out build/signoff/signal_offset_nominal_C`
on the same revision and date.

| Corner    | VCMO (V) | stack_margin_mv | Least device |
|-----------|----------|-----------------|--------------|
| tt        | 0.407    | 54.4            | XM19         |
| slow      | 0.308    | 31.7            | XM19         |
| fast      | 0.626    | 115.9           | XM19         |
| slow_hot  | 0.549    | 79.5            | XM19         |
| fast_cold | 0.276    | 23.3            | XM19         |

## 5. Mismatch at the low-supply corners

At fast_cold the 30 samples of
`signoff sim signoff/ample_rx.toml offset --corner fast_cold --samples 30 --out build/signoff/signal_offset_fast_cold`
(same revision and date) leave the stack out of saturation in 10 samples and under the 25 mV
bound in 25. In 8 of them the common-mode loop has lost control.

| Figure          | Least    | Median   | Greatest | Sigma    | Nominal  |
|-----------------|----------|----------|----------|----------|----------|
| out_offset_mv   | -22.3    | -1.8     | 15.6     | 10.7     | -3.0     |
| cm_error_mv     | -206.9   | -1.1     | 7.4      | 68.0     | 1.7      |
| stack_margin_mv | -133.6   | 15.8     | 33.3     | 52.8     | 23.3     |

In the worst sample (19) CMG sits at 19 uV, so the controlled sinks XM21 and XM22 are off,
and the outputs have fallen to 0.08 V against a VCMO of 0.29 V with the sink cascodes in deep
triode (Vds = 8.5 mV). Nominally CMG is at 0.25 V at fast_cold, which leaves the controlled
sinks near the bottom of their range, and the mismatch between the folded current and the
fixed sinks then needs a negative correction that the loop cannot give. The differential
offset is not affected (sigma 10.7 mV, the same as at typical), so the offset row does not
show the failure.

At slow, 30 samples of the same command with `--corner slow --out build/signoff/signal_offset_slow` (same date, on a later extraction
of the core whose wire capacitances differ) give a least margin of -128.4 mV, a median of
27.8 mV and a sigma of 46.9 mV. Four samples are out of saturation, with the common-mode error
down to -232.8 mV, and 12 lie under the 25 mV bound. The offset sigma is 10.6 mV.

A row on stack_margin_mv with samples at typical alone misses its bound by one sample, and it
does not see the two corners where the loop runs out of range. Samples at slow and fast_cold
would.

## 6. Fix

The controlled sinks had too little range: nominally 2 uA of the 14 uA in each branch, while
the mismatch of the VBP and VBN references moves the folded current against the fixed sinks by
about a microampere. The fixed sinks are now six fingers (27 um by 8 um, 7.3 uA at typical) and
the controlled sinks 16 um by 4 um, carrying 7.0 uA, so the loop can correct both ways. The
VBNC and VCMO replica diodes have four times their former width at four times the current, to
cut their mismatch, and the triode devices under them (XMT5, XMT7) were resized so that the
fixed sinks and the cascodes share the stack's room evenly at fast_cold.

With 30 samples (`signoff sim signoff/ample_rx.toml offset --corner C --samples 30`, on the
circuit of the commit that adds this section):

| Corner    | cm_error_mv     | stack_margin_mv | Offset sigma (mV) |
|-----------|-----------------|-----------------|-------------------|
| tt        | -5.0 to 9.9     | 33.3 to 71.8    | 9.47              |
| slow      | -6.7 to 8.5     | 8.9 to 41.9     | 9.61              |
| fast_cold | -6.7 to 8.8     | 8.0 to 40.6     | 10.81             |

The loop now holds the output common mode within 10 mV of VCMO in every sample, and every
sample keeps the sinks in saturation. The project row sink_stack_margin (25 mV, 30 samples at
tt) is met. The same bound at slow and fast_cold (row sink_stack_margin_low_supply) is missed
by the lower tail and stands in signoff/pending: VCMO still spreads with a sigma of 16 to 19 mV.

These samples ran with RL at 2 x 100 kohm (revision bd0121a). RL was then set to 2 x 92 kohm
(note on the folding-node wiring); RL carries no DC current, so the margins and the
common-mode error stay as they are and the offset scales with RL.
