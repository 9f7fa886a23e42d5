# Model: block runs that did not work first time

## 1. Failure

Four of the model's block runs failed on their first try.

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

## 2. Cause

ngspice's linear AC sweep does not place two points at the ends of its range. A `save`
command holds for every analysis that follows it. BIASOK and the signal path settle
independently after PD falls, and the qualifier moved BIASOK behind the pair. A fixed current
range gives a swing that follows RL, which spreads by a factor of two over the corners.

## 3. Fix

The division runs use `ac lin 3` and read the first and last points. The pin current is read
in the linearity deck at zero offset, from the same AC run at the LO frequency. The settling
time constant is counted from PD falling, so the model's BIASOK and baseband states are
independent. The load sweep runs over +-2.4 uA and its fit keeps the points within +-0.2 V
of differential output, past the swing of the gain and two-tone benches, and fails when
the sweep does not reach three quarters of that window.
