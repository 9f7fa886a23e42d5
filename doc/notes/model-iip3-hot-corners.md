# Model: IIP3 optimistic at fast and slow_hot

## 1. Failure

The model bench (`signoff sim signoff/ample_rx.toml model --corner C`) reads a model IIP3
within 0.5 dB of the transistors' two-tone runs at tt, slow and fast_cold, but 4.0 dB too
high at fast (-10.17 dBm against -14.21 dBm) and 4.5 dB too high at slow_hot (-11.92 dBm
against -16.37 dBm). The transistor figures are those of the record Two-Tone Intercept of
the Transistors, section 2.
The model's gain is 0.55 and 0.60 dB above the transistors' there, and within 0.2 dB at the
other corners. Both corners have rhigh and MIM at bcs and 85 C, where the bias current is
highest and the output common mode is 0.55 to 0.64 V.

## 2. Cause

Not found. The per-stage two-tone run at slow_hot (`make two_tone_stages`, schematic core)
puts the pair current at -7.6 dBm and the common-gate current at -16.6 dBm, so the loss lies
between the pair and the common-gate stage, in the folding node and the quad. The model's
pair term gives -7.6 dBm there too, so the transfer runs are right. Three static runs were
made at slow_hot and tt to find the missing term, on the extracted core:

- The DC transfer over a grid of LO difference (-VDD to VDD) and gate-bias offset
  (-60 to 60 mV) has the same cubic-to-linear ratio at every LO difference, within 2.5 %
  except near the crossing, where the linear term vanishes. Weighted over the LO waveform,
  the commutation adds no cubic term of its own.
- The division at the LO frequency, with the outputs released and a differential current of
  up to +-1.5 uA injected at them, moves by less than 0.2 %, so the output swing does not
  modulate it.
- The common-gate input impedance at 2 MHz is 3.6 kohm with RST low and 2.3 kohm with RST
  high (slow_hot), against a quad-path impedance of 2.8 kohm at 400 MHz with the LO static.
  The difference between the two states is alike at tt, where the model agrees.

What remains is dynamic: the folding nodes charge and discharge through the quad at every
LO edge, which no static-LO run reproduces. This is the mechanism left to test.

## 3. Fix

Open. The model is not fitted to the transistors' IIP3, so the iip3 row at fast and
slow_hot is judged on a model that is about 4 dB optimistic there. A block run with the LO
running and a DC offset at the gate-bias pins, reading the reset-switch current, would
measure the commuted transfer with its edges, and is the next step.
