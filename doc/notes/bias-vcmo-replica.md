# Bias: VCMO replica collapsed into triode

## 1. Failure

The first VCMO generator put 150 kohm above a replica of the output sink stack (cascode gated
by VBNC on a sink gated by VBN, both 1.4 times wider than the 1 uA density). VCMO came out at
0.28 V (tt), 0.19 V (slow) and 0.41 V (fast), far below the 0.45 V to 0.6 V window.

## 2. Cause

A replica stack fed from a current source has no defined top voltage unless it is oversized.
Oversized by 1.4, the sink replica pulled its own drain down to its knee (83 mV at tt), and
the cascode replica, left with too much gate drive, went into deep triode with 20 mV across it.
The stack then sat well below the real stack's minimum output voltage.

## 3. Fix

VCMO is now a diode-connected sink-cascode replica (W = 0.25 um, L = 0.5 um) on 100 kohm of
rhigh. Its Vgs falls with temperature while the resistor's I x R rises, so VCMO stays at
0.50 V (tt), 0.52 V (slow) and 0.52 V (fast). It no longer tracks the sink stack. In an operating point of rx_analog at
the fast process, 85 C and 1.08 V (the headroom row's crossing), the outputs sit at 0.48 V and
the sink cascode M17 has 0.159 V across it against a saturation voltage of 0.176 V, while the
fixed sink below it has 70 mV to spare. The headroom row still holds there (the gain stays
within 1 dB down to 1.04 V), but the cascode's margin is open and will be taken up with the
corners: VBNC can move 50 mV lower, or VCMO can track the stack's knee.

## 4. Superseded

This generator was later replaced when the stacks were rebudgeted at slow_hot: VCMO now comes
from a sink-cascode diode on a self-cascode pair standing on s, the sinks' drain replica (note
on the stacks at slow_hot). The figures above belong to the generator described here.
