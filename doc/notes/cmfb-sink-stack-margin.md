# Output stack: sink margin under mismatch

Sections 2 to 5 describe revision c196ebb, where the loop ran out of range; section 6 gives
the fix and the figures after it. Sections 7 and 8 describe the second and third attempts on
the margin at slow and fast_cold.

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

## 7. Second attempt: a cascode share that grows at the cold corners

### 7.1 Where the spread comes from

The spread was split with operating points of rx_analog (extracted core, LO static, reset
switch closed, so that the mixer's DC offset does not reach the outputs) under the kit's
mismatch models at seeds 1 to 30, with mismatch switched off (mm_ok=0) on every device outside
the group under study. These runs are not part of the sign-off configuration. At fast_cold they
gave the following sigmas of the two shares (the cascodes' and the fixed sinks' Vds - Vdsat).

| Mismatch in                                  | Cascodes (mV) | Fixed sinks (mV) |
|----------------------------------------------|---------------|------------------|
| every device                                 | 9.5           | 7.8              |
| beta multiplier (XMA, XMB, XMPA, XMPB, XRB)  | 5.2           | 6.0              |
| common-mode amplifier (XM23 to XM27)         | 4.2           | 1.0              |
| VCMO branch (XMPO, XMD7, XMT7 to XMT7C)      | 3.8           | 1.3              |
| VBNC branch (XMPD, XMD)                      | 3.3           | 3.5              |
| sinks, cascodes, controlled sinks            | 1.3           | 1.4              |
| s branch (XMP5, XMD5, XMT5), VBN branch      | 0.7           | 1.3 to 1.6       |

The largest share is the beta multiplier's: its mismatch moves every bias current together
(sigma 15 % at fast_cold), and both shares rise with the current, by about 0.4 mV per percent.
The same dependence makes the nominal margins small at the cold corners, where the
constant-gm bias draws the least current, and large at the hot ones. A smaller multiplier
spread is outside the output stack, so the second attempt gives the cold corners a larger
nominal margin and keeps VCMO at slow_hot where the headroom row needs it.

### 7.2 Change

The three triode devices under the VCMO diode XMD7 are drawn at the minimum length: 3.4 um by
0.13 um each, against 1 um by 0.5 um before. Against the 0.5 um diode, their drop rises at
the cold corners more than at the hot ones. In the nominal operating points above, three
2.2 um by 0.13 um devices moved VCMO from 0.291 V to 0.336 V at fast_cold and from 0.549 V to
0.532 V at slow_hot. That room went to the cascodes, so XMT5 was narrowed from 3 um to
2.2 um, which raises s and hands part of it to the fixed sinks, and the triode devices were
widened to 3.4 um to hold VCMO at slow_hot. The nominal operating points then give these
margins (cascodes / fixed sinks, mV), with VCMO at 0.345 V at fast_cold and 0.559 V at
slow_hot.

| Corner    | Before      | Second attempt |
|-----------|-------------|----------------|
| tt        | 64.5 / 72.6 | 52 / 122       |
| slow      | 46.8 / 31.4 | 73.0 / 66.1    |
| fast_cold | 35.3 / 35.4 | 54.5 / 70.6    |
| slow_hot  | 93.7 / 107.3| 40 / 170       |

The triode devices are small (0.44 um2 each), yet the VCMO sigma fell from 16 to 19 mV to
14 to 15 mV, because the cascode share now depends less on the bias current.

### 7.3 Results

Each corner ran with
`signoff sim -j 2 signoff/ample_rx.toml offset --corner C --samples 30 --out build/signoff/stack_C_a2`
(extracted rx_core, schematics of cg_stage, load_cmfb and bias, with the output stack
references of the commit that adds this section). These runs and the headroom run below
carried an earlier draft of the bias's supply qualifier and the gain, cm_stability and
startup runs a later one. Both drafts hang on the VBP line and neither is on the output
stack's path. Every measure ran in every sample.

The table gives the least margin with its sample, the number of samples under
25 mV, the least and mean of each share, the VCMO mean and sigma and the offset sigma.

| Corner    | Least (mV)          | Under 25 mV | Cascodes least / mean | Fixed sinks least / mean | VCMO (V), sigma (mV) | Offset sigma (mV) |
|-----------|---------------------|-------------|-----------------------|--------------------------|----------------------|-------------------|
| tt        | 31.96, sample 16    | 0 of 30     | 32.0 / 45.8           | 85.5 / 122.2             | 0.446, 16.9          | 8.70              |
| slow      | 32.70, sample 15    | 0 of 30     | 54.0 / 65.6           | 32.7 / 66.5              | 0.352, 15.0          | 8.97              |
| fast_cold | 33.01, sample 16    | 0 of 30     | 33.0 / 46.9           | 40.9 / 70.9              | 0.345, 14.0          | 9.94              |

At tt and fast_cold the cascodes set the least margin, at slow a fixed sink. The common-mode
error stays within -7.6 mV to 9.7 mV at the three corners. The rows sink_stack_margin (tt)
and sink_stack_margin_low_supply (slow, fast_cold) are met, with about 7 mV to spare.

The other rows were run once each on the same circuit, with
`signoff sim signoff/ample_rx.toml headroom --corner slow_hot --out build/signoff/stack_headroom_slow_hot_a2`,
`signoff sim signoff/ample_rx.toml gain --corner slow --out build/signoff/stack_gain_slow`,
`signoff sim signoff/ample_rx.toml cmfb --corner slow_hot,fast_cold --out build/signoff/stack_cmfb_a2 -j 1`
and the same for startup (`--out build/signoff/stack_startup_a2`). The column Before gives
the figures of the CI run of revision 8d1191c.

| Row          | Corner              | Result                                  | Before     |
|--------------|---------------------|-----------------------------------------|------------|
| headroom     | slow_hot            | 1.07 V (at most 1.08 V)                 | 1.07 V     |
| conv_gain    | slow                | 18.51 dB (at least 18 dB)               | 18.55 dB   |
| cm_stability | slow_hot, fast_cold | 85.3 deg and 86.0 deg (at least 45 deg) | 83.9 deg, worst of five corners |
| startup      | slow_hot, fast_cold | 0 out of window, 4 ramps                | 0, 4 ramps |

The startup bench puts VCMO at 0.559 V at slow_hot and 0.345 V at fast_cold. The bias
currents are unchanged, so the active power was not rerun. The fast and slow_hot corners
were not run with samples.

## 8. Third attempt: shorter triode devices under both diodes

### 8.1 Why the second attempt was replaced

The second attempt met the margin rows, but its minimum-length XMT7 stack has little drop at
the hot corners, so the cascodes kept 11 mV of nominal margin at fast and 40 mV at slow_hot,
and narrowing XMT5 raised s, and with it VCMO, at every corner. The load's cubic term then
rose (the behavioural model's load run gave 2.06 uA/V3 at fast against 0.27 before), and
the two-tone transistor runs fell to -16.86 dBm at fast and -17.42 dBm at slow_hot, under the
-17 dBm that the model's iip3 row must meet (note on the model's IIP3 at the hot corners).
With XMT5 back at 3 um the cascodes' margin was shown to depend only on the XMT7 drop, so the
two shares can be set apart.

### 8.2 Change

XMT5 is now 0.345 um by 0.5 um under the 8 um diode XMD5, and the XMT7 stack three devices of
0.95 um by 0.25 um under the 0.5 um diode XMD7. Both triode devices are shorter than their
diodes, so their drop rises at the cold corners more than at the hot ones, for the sinks and
for the cascodes alike. Nominal operating points of the offset bench (`signoff sim
signoff/ample_rx.toml offset --corner C --samples 0`, extracted core) over the widths that
were tried gave, in mV of cascode and sink margin:

| Sizes (XMT5; XMT7)             | fast_cold   | slow_hot    | fast        | VCMO at slow_hot |
|--------------------------------|-------------|-------------|-------------|------------------|
| 3 um x 8 um; 1 um x 0.5 um     | 32.4 / 35.2 | 93.7 / 107.3| 107.1 / 160 | 0.549 V          |
| 0.3 um x 0.5 um; 0.8 um x 0.25 | 64.9 / 59.7 | 103.4 / 121.6 | 104.8 / 115.3 | 0.574 V      |
| 0.33 um x 0.5 um; 0.9 um x 0.25 | 57.2 / 52.9 | 93.5 / 111.5 | 89.2 / 97.9 | 0.554 V        |
| 0.36 um x 0.5 um; 1 um x 0.25  | 50.6 / 46.7 | 84.2 / 101.5 | 75.9 / 82.3 | 0.535 V         |

VCMO at slow_hot sets that corner's intercept: the two-tone transistor run at slow_hot
(`signoff sim signoff/scratch_two_tone.toml two_tone --corner slow_hot`, extracted core) gave
-18.53 dBm at 0.574 V, -16.82 dBm at 0.554 V and -15.36 dBm at 0.535 V, and 30 samples at
fast_cold gave a least margin of 31.2 mV and 25.7 mV for the last two. The sizes between them
were kept.

### 8.3 Results

On the kept sizes, with the bias's supply qualifier in its final form:

| Run                                                             | Figure                                  |
|-----------------------------------------------------------------|-----------------------------------------|
| offset, fast_cold, 30 samples (`-j 3`)                          | least margin 28.40 mV (sample 21), 0 of 30 under 25 mV; offset sigma 10.18 mV; VCMO sigma 15.6 mV |
| offset, slow, 30 samples                                        | least margin 50.03 mV (sample 27), 0 of 30 under 25 mV; offset sigma 9.09 mV; cm_error -7.2 to 8.9 mV |
| two_tone, slow_hot                                              | IIP3 -16.05 dBm (-16.37 dBm before)     |
| headroom, slow_hot                                              | 1.07 V                                  |
| gain, slow                                                      | 18.47 dB                                |

These runs were made in a copy of the repository with this section's circuit. The figures at
every corner come from the sign-off run and the two-tone make target that the datasheet names.
