# Model: block runs that did not work first time

## 1. Failure

Seven of the model's block runs failed on their first try.

- The division runs asked ngspice for `ac lin 2 40e6 400e6` and got a single point, so the
  deck's echo of the second point printed empty fields.
- The input admittance was first taken from an AC run after the PD-release transient, in the
  same deck. The `save` list of the transient left the pin currents out of the AC plot, and
  ngspice stopped with "no such vector".
- The settling time constant of the baseband was first counted from BIASOK rising. With the
  supply qualifier in the bias, BIASOK rose at 0.76 us at tt, after the pair's current had
  reached 63 % of its final value at 0.71 us, and the fit refused a negative time constant.
- The load's differential current sweep of +-1.2 uA swung the outputs by less than 150 mV
  at fast and slow_hot, where rhigh is at bcs and 85 C and RL is near 120 kohm.
- The model's copy of the zero-IF run, with the circuit's 50 ps maximum time step, gave a
  cubic ratio of +160 /V^2 at slow_hot where the model's own terms give -20 /V^2, and its
  three phases did not sum to zero.
- The settled level of each zero-IF step was first extrapolated from means over single LO
  periods, and at tt the circuit's cubic ratio came out at +35 /V^2 in one run and -19 /V^2
  with two-period means.
- With PD raised again at 3.8 us, the release fit at fast stopped with "trace ends below"
  for the pair's rise, because the record it searched ended at PD's half-supply crossing.

## 2. Cause

ngspice's linear AC sweep does not place two points at the ends of its range. A `save`
command holds for every analysis that follows it. BIASOK and the signal path settle
independently after PD falls, and the qualifier moved BIASOK behind the pair. A fixed current
range gives a swing that follows RL, which spreads by a factor of two over the corners.
The zero-IF tone is locked to the LO, so the integration error of the model's sharp
commutation repeats in every period instead of averaging out; the circuit's own capacitances
keep its steps short enough. A single period's mean carries the step's settling and the
integration noise in a ratio of small differences, and the extrapolation amplified the
noise. The pair's current starts to fall while PD is still rising through 50 ohm, and at
fast it was down to 58 % of its value when PD crossed half the supply.

## 3. Fix

The division runs use `ac lin 3` and read the first and last points. The pin current is read
in the linearity deck at zero offset, from the same AC run at the LO frequency. The settling
time constant is counted from PD falling, so the model's BIASOK and baseband states are
independent. The load sweep runs over +-2.4 uA and its fit keeps the points within +-0.2 V
of differential output, past the swing of the gain and two-tone benches, and fails when
the sweep does not reach three quarters of that window.
The model's zero-IF run uses a 5 ps maximum step, about one second of simulation. At
slow_hot, steps of 5, 10 and 20 ps agree within 0.5 /V^2, but at tt a 20 ps step still gave
+58 /V^2 against -19 /V^2 at 5 ps. The settled level is
extrapolated from three means over three LO periods each, and only when the three fall
geometrically; otherwise the last mean is taken. The release fit reads the rise of BIASOK
and of the pair's current up to 5 ns before PD crosses half the supply.
