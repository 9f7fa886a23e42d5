# Model: IIP3 optimistic at fast and slow_hot

## 1. Failure

The model bench (`signoff sim signoff/ample_rx.toml model --corner C`) read a model IIP3
within 0.5 dB of the transistors' two-tone runs at tt, slow and fast_cold, but 4.0 dB too
high at fast (-10.17 dBm against -14.21 dBm) and 4.5 dB too high at slow_hot (-11.92 dBm
against -16.37 dBm). The transistor figures are those of the record Two-Tone Intercept of
the Transistors, section 2. The model's gain was 0.55 and 0.60 dB above the transistors'
there, and within 0.2 dB at the other corners. Both corners have rhigh and MIM at bcs and
85 C, where the bias current is highest and the output common mode is 0.55 to 0.64 V.

## 2. Cause

Three attempts were recorded, all on the extracted core at slow_hot and tt.

1. Static runs. The DC transfer over a grid of LO difference and gate-bias offset had the
   same cubic-to-linear ratio at every LO difference, the division at the LO frequency moved
   by less than 0.2 % with a differential current injected at the outputs, and the
   common-gate input impedance differed between RST low and high alike at tt and slow_hot.
   No static term was missing.
2. Zero IF with RST high. A tone at exactly the LO frequency, stepped in amplitude (15 to
   55 mV) and phase with the LO running, gave an output cubic ratio c3/c1 of -7.7 /V^2 at
   slow_hot, where the model's own terms give -8.9 /V^2. With the reset switch holding the
   outputs, the commuted path with its LO edges adds no cubic term.
3. Zero IF with RST low. The same run with the outputs free gave -60 /V^2 at slow_hot
   against -20 /V^2 for the model, and -21 /V^2 at tt against -19 /V^2. A memoryless cubic
   of that size gives a two-tone IIP3 of -16.8 dBm at slow_hot and -12.3 dBm at tt, against
   the transistors' -16.37 and -12.11 dBm.

The missing term therefore needs free outputs and grows with their swing. At slow_hot the
common-gate output current per volt of tone was 163 uA/V with RST low and 190 uA/V with RST
high, so with the full load on the common-gate drains part of the IF current is lost ahead
of the common-gate stage. The common-gate input resistance rises with the load on its drain
(about (1 + RL/ro)/gm), and the IF voltage at IFP and IFN rises with it. The quad carries
that voltage to FP and FN, whose capacitance it recharges at every LO edge and whose folding
sources load it. At fast and slow_hot the common-gate devices and the folding sources have
the least Vds room, so the lost share grows as the outputs swing and the IF current
compresses. This agrees with the per-stage two-tone run, which already puts the common-gate
current at -16.6 dBm at slow_hot. The runs do not separate the charge at the LO edges from
the folding sources' conductance.

## 3. Fix

The model's commuted current carries a factor (1 + dswing V_od^2), and dswing comes from a
sixth block run, benches/model_zero_if.sp: the zero-IF run with RST low, 310 ns long
(about 35 s on a quiet core). The same deck is run on the model, and dswing is set so that the
model's cubic ratio meets the circuit's. It is the only parameter taken from that run, and
no parameter is fitted to the conversion gain or the two-tone IIP3. On the circuit of the
two-tone record, the model's IIP3 became -14.33 dBm at fast (record -14.21 dBm) and -16.65 dBm
at slow_hot (record -16.37 dBm). After the bias block's new output common-mode reference,
the model reads -12.17, -14.64, -18.29, -17.82 and -15.43 dBm at tt, slow, fast, slow_hot and
fast_cold. That is within 0.35 dB of the record at tt, slow and fast_cold, and 4.1 and 1.5 dB
under it at fast and slow_hot, where the load's cubic term rose by factors of 7.6 and 1.8 with that
change (Behavioural Model, section 4). The record predates that change. The two-tone
bench rerun on the current circuit gives -16.86 dBm at fast and -17.42 dBm at slow_hot, so
the model now reads 1.43 dB and 0.40 dB low there.

The run's 50 ns steps leave a scatter of about 3 /V^2 in the cubic ratio, which is most of
the signal at the cool corners. dswing stands for a loss, so a circuit ratio above the
model's leaves it at zero. At slow, where RL is near 260 kohm and the outputs settle with
about 48 ns, the level of a step depends on how it is read (-59 to -23 /V^2 from two to four
LO periods a mean), and the means over three LO periods are used at every corner.

That output common-mode reference was replaced before the sign-off, because its short
cascode share at the hot corners is what raised the load's cubic term (note on the sink
margin under mismatch, section 8). On the kept circuit (revision 28b4051) the sign-off run
inside .ci/run reads a model IIP3 of -11.75, -14.68, -13.88, -16.52 and -14.08 dBm at tt,
slow, fast, slow_hot and fast_cold, and the two-tone bench on the same circuit gives
-16.05 dBm at slow_hot, so the model reads 0.47 dB low there.
