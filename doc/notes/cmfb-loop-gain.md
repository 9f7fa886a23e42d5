# Common-mode loop: DC gain against the first cut

## 1. Measurement

The cmfb bench opens the loop between the amplifier output (CMA) and the controlled sinks'
gates (CMG) with a Tian probe, once with the reset switch open and once closed, and the loop
command of the ample_rx package reports the worse phase margin of the two. Its sweep starts at
1 kHz, which lies above the dominant pole of the present loop (about 200 Hz at typical), so
the gain at 1 kHz is not the DC gain. For the DC gain, the deck that each run generated was
run again by ngspice with the same models and options and the sweep started at 1 mHz
(`ac dec 20 1e-3 10e9`), and the Tian loop gain was taken from the same probe vectors. The
phase margin and unity-gain frequency of the 1 mHz sweep agree with the bench's to the fourth
digit.

The present loop was run with
`signoff sim signoff/ample_rx.toml cmfb --corner C --out build/signoff/signal_cmfb_C` at
revision c196ebb (extracted core) on 2026-12-23. The first cut (XM21 to XM29 with an NMOS pair,
diode loads and 100 kohm degeneration, no CC) was run with the same command and `--schematic`
in a checkout of revision 5e31622, whose lock holds tt, slow and fast only.

## 2. Results

The table gives the low-frequency loop gain, its pole, the unity-gain frequency and the worse
phase margin of reset open and closed. Open and closed differ by under 0.1 dB and 0.1 deg.

| Corner    | First cut DC gain  | First cut fu (MHz) | First cut PM (deg) | DC gain           | Pole (Hz) | fu (MHz) | PM (deg) | DC gain ratio |
|-----------|--------------------|--------------------|--------------------|-------------------|-----------|----------|----------|---------------|
| tt        | 41.7 (32.4 dB)     | 4.69               | 65.6               | 2500 (68.0 dB)    | 204       | 0.514    | 83.8     | 60            |
| slow      | 45.3 (33.1 dB)     | 3.18               | 72.3               | 2465 (67.8 dB)    | 103       | 0.254    | 84.8     | 54            |
| fast      | 14.5 (23.2 dB)     | 7.00               | 63.3               | 2348 (67.4 dB)    | 434       | 1.034    | 81.0     | 162           |
| slow_hot  | not in the lock    |                    |                    | 1952 (65.8 dB)    | 344       | 0.676    | 83.8     |               |
| fast_cold | not in the lock    |                    |                    | 1678 (64.5 dB)    | 241       | 0.410    | 80.6     |               |

The present loop has 54 to 162 times the DC gain of the first cut at the three shared corners,
far more than five times. Its spread over the five corners is 1.5 to 1 (64.5 dB to 68.0 dB),
where the first cut's was 3 to 1. Every corner holds the cm_stability row (45 deg) with at
least 35 deg to spare.

## 3. Consequences

The unity-gain frequency is set by CC and is 6 to 12 times lower than the first cut's. The
present loop therefore has more gain than the first cut only below roughly 12 kHz. At typical
the gain is 51 against 42 at 10 kHz, 5.1 against 36 at 100 kHz and 0.19 against 3.8 at 2 MHz,
so a common-mode disturbance at the IF is no longer suppressed by the loop. The closed-loop
time constant is 1 / (2 pi fu), which is 0.31 us at typical and 0.63 us at slow.

The higher gain does not widen the loop's range. At fast_cold the controlled sinks run near
their lower end, and under mismatch 8 of 30 samples lose control of the output common mode
(see "Output stack: sink margin under mismatch", section 5).
