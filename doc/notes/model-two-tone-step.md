# Model: IM3 from the integration error at a 20 ps step

## 1. Failure

With the CM loop's capacitors moved off the outputs, the model bench's two-tone IIP3 fell
from -15.55 dBm to -27.56 dBm at tt and to -28.81 dBm at fast, while the model's gain still
matched the transistors within 0.33 dB (`signoff sim signoff/ample_rx.toml model`, revision
0c7bc3f).

## 2. Cause

The model's block run gives the output capacitance of the load alone, which fell from
344 fF to 48 fF once the 200 fF capacitors left the outputs, so only the bench's 200 fF
limiter load filters the commuted current's products at the LO's odd harmonics (801 MHz
and above). The two-tone deck of that run, rerun by ngspice with the output capacitance of
the card set back to 344 fF, gave -12.21 dBm, and with the card unchanged and a smaller
largest step it gave:

| Largest step | IIP3 at tt (dBm) |
|--------------|------------------|
| 20 ps        | -27.56           |
| 10 ps        | -13.11           |
| 5 ps         | -12.23           |
| 2.5 ps       | -12.23           |

The IM3 products at 20 ps are the integration error of the high-frequency products, not a
property of the model's equations.

## 3. Fix

The model bench runs its two-tone deck at a 5 ps largest step (MODEL_TWO_TONE_STEP in
python/ample_rx/modelruns.py), where the intercept has converged. The model's two-tone run
takes about 15 s at 5 ps.
