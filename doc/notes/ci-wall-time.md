# CI: wall time of the sign-off run

## 1. Failure

The clean-clone CI run of revision 28b4051 took about 48 minutes and ended in SIGNOFF FAIL.
The spec check of ample_rx took 1888 s, and its five wake runs gave no value because ngspice
had not finished them within the bench's 20 minutes. The planted faults took another 835 s,
and rx_core's configuration only ran after ample_rx's had ended. Raising the wake bench's
limit to 40 minutes let the wake rows pass, but left the run well over the 30 minutes that CI
aims at.

## 2. Cause

Every transient of rx_analog runs at the pace of the 400 MHz LO, and the time goes into the
bias block's 115 devices, which are evaluated at every step while their nodes barely move.
Four choices made the run longer than it had to be:

- The wake record ran to 6 us, 3.7 us past READY, while its settled window needs one IF
  period after READY and the wake limit allows READY at 3.5 us at the latest.
- The gain bench ran 1 us at a 20 ps largest step. At tt its gain moves by 0.002 dB when the
  window starts at 0.3 us in place of 0.5 us, and by 0.024 dB at a 40 ps step (21.695,
  21.689 and 21.665 dB for 10, 20 and 40 ps).
- The model bench ran the transistors' gain run after its block runs, so each of its runs
  took the sum of both, and the planted model fault, whose five corners run two at a time,
  took three such runs end to end.
- The offset bench, whose 90 mismatch runs are the largest share of the spec check, ran at a
  40 ps largest step, while an 80 ps step moves its offsets by under 0.05 mV.

A first guess, that the supply qualifier's nodes slowed every deck by 30 %, did not hold:
with and without the qualifier, the offset bench at tt took 110 s and 106 s and the power
bench 238 s and 233 s, run side by side. Looser tolerances (reltol 1e-3) saved 12 % to 18 %
and were kept out, because the model's two-tone record needs its IM3 tones 76 dB under the
fundamentals. The KLU solver and a short save list saved nothing on the gain bench.

## 3. Fix

The wake record ends at 4 us and reads its settled gain over the last 0.5 us. At tt it gave
a wake time of 1.753 us, a tone error of 0.004 dB and a settled gain of 21.665 dB in 688 s.
The gain bench runs 0.8 us at a 40 ps step and fits over 0.3 us to 0.8 us. The model bench
starts the transistors' gain run beside its block runs (87.7 s at tt in place of about
290 s). The offset bench runs at an 80 ps step. The two sign-off configurations run side by
side, each into its own log.

In the clean-clone CI run of revision ab25827 (`env HOME= bash .ci/run`), `make check`
took 1423 s and the whole run about 24 minutes. The spec check of ample_rx took 1139 s
with 22 of 22 rows met, the planted faults 264 s with 3 of 3 caught, and rx_core's
configuration ran beside it and ended in SIGNOFF PASS.

## 4. Second failure: the mismatch rows and the composite bias

The clean-clone CI run of revision 4fc4b50 (`env HOME= CI=true bash .ci/run`) passed with both
configurations at SIGNOFF PASS, but `make check` took 2185 s and the whole run 36.5 minutes,
over the 30 minutes that CI aims at. The spec check of ample_rx took 1737 s and its planted
faults 418 s. Three changes of that revision added to the run:

- The bias block grew from 115 to 194 devices, because the beta multiplier and the replicas
  are now series-parallel composites of their units (notes on the multiplier's mismatch and
  on the replicas). A gain run at tt took 111.7 s with the composite multiplier against
  95.7 s before, side by side on the same machine; the replicas add a similar share.
- The signal_margin row runs the offset bench on 30 more samples (slow_hot), and the
  conv_gain_mismatch row runs the gain bench on 10 samples at slow.
- The noise bench runs a transient for the conversion gain (about 100 s).

The offset bench's largest step went from 80 ps to 160 ps, which moved the offset by
0.03 mV at tt and 0.10 mV at fast_cold and the margins by under 0.03 mV, and saved about
9 % a run. The sequencer's gate netlist clocked in the offset bench made each run 2.5 times
as long (75.8 s against 29.8 s), so the active_power_mismatch row adds the sequencer's
0.62 uW at tt from the power bench as a constant; the receiver's mismatch does not move it.

From the run folders' file times, the five wake runs took about 5100 s of CPU, the 120
offset runs about 4300 s and the 15 gain runs about 2100 s. Cuts that keep every row, not
yet made: a gain record of 0.7 us with its window from 0.2 us (the gain moved by 0.005 dB
or less at tt, slow and fast when the same records were read so), and composites with fewer
series levels, which trade matching for devices.

## 5. Fix of the second failure

Three measurements set the cuts.

- Every LO-paced deck spends about 80 % of its time in the bias block. A gain run at tt of
  0.2 us took 31.6 s, and 56.9 s with a second, unconnected bias instance beside the first
  (ngspice's own rusage: 91 % of the time is device load). The step count, not the solver,
  sets the rest.
- The 40 ps largest step limits the gain bench's steps: 80 ps took 25 % less time but read
  the gain 0.09 dB low at tt, so the step stays. reltol=1e-3 in place of 1e-4 took 19 % less
  time on the gain bench and 25 % fewer steps on the wake bench, and moved the gain by
  +0.0025 dB, the wake's settled gain by +0.0035 dB and its wake time by 0.03 ns at tt. On
  the offset bench 1e-3 moved the offsets by 0.10 to 0.26 mV (section 6). The trapezoidal method at 40 ps and 80 ps read the gain 0.034 and 0.003 dB above
  the 40 ps gear run and saved less than reltol did, so gear stays.
- The records are longer than their windows need. Over the 15 gain records of the sign-off
  run of revision 4fc4b50, the window from 0.15 us to 0.65 us read within 0.0012 dB of the one
  from 0.3 us to 0.8 us. The offset bench's window from 0.2 us to 0.3 us read the offsets
  within 0.03 mV, the margins within 0.11 mV and the power within 0.005 uW of the one from
  0.3 us to 0.4 us, in one sample at each of tt, slow, slow_hot and fast_cold. The power
  bench's window from 0.15 us read 91.371 uW against 91.362 uW.

The gain and noise benches' records end at 0.65 us and their windows start at 0.15 us, which
the model bench's transistor and model gain runs follow. The wake and gain decks set
reltol=1e-3 for themselves, with their evidence in the deck. The offset bench ends at 0.3 us
with its window from 0.2 us, and the power bench at 0.65 us with its window from 0.15 us. The
model bench's zero-IF block run, about half of its block runs' time, runs beside the other
block runs, which shortens the logic bench and the model bench's block part.


## 6. Third run

The clean-clone CI run of revision 57c5e86 (`env HOME= CI=true bash .ci/run`) passed with both
configurations at SIGNOFF PASS in 33.9 minutes: `make check` took 2034 s, the spec check 1631 s
and the planted faults 368 s. A testbench of other work held one core for the last eight
minutes of the spec check. The cuts of section 5 saved only 7 %, because a run on the fully
loaded machine takes far longer than alone (the gain run at tt 214 s in the CI run against
83 s alone), so the shorter records bought less than the runs alone had shown, and the
offset bench's 120 runs, now 35 % of the spec check, stayed the largest part.

Two more measures were tried and left out:
- An own extraction of rx_core with its parallel fingers merged into one device each and its
  shorted dummies dropped (84 devices to 11, every capacitor kept) took 23 % less time on the
  gain bench, but read the gain 0.21 dB higher at tt (20.142 dB against 19.936 dB) at the same
  supply current, because the model treats ng fingers of one device otherwise than ng devices
  of one finger. A sign-off on such a netlist would not judge Magic's extraction.
- A leaner bias (one PD switch for every mirror branch, and single long devices in place of
  the series stacks of 1 um units) removed 27 of 194 devices and took 8 % less time on a gain
  run; it would change the circuit that the records of the survey, the two-tone run and the
  crossings were made on. ngspice's bypass option does not act on the kit's OSDI devices.

The offset bench now ends at 0.2 us with its window from 0.15 us (20 LO periods) and sets
reltol=1e-3 for itself, which took 37 % less time a run. In one sample at each of tt, slow,
slow_hot and fast_cold, the window read the offsets within 0.04 mV, the margins within
0.23 mV (the signal margin at slow_hot, which still falls slowly) and the power within
0.02 uW of the window from 0.3 us to 0.4 us; reltol=1e-3 moved the offsets by 0.10 to
0.26 mV, the margins by under 0.14 mV and the power by under 0.13 uW, against a sigma limit
of 15 mV and margins judged at 25 mV.

The wake deck's largest step went from 40 ps to 60 ps, which takes 26 % fewer steps. At tt
it read the settled gain 0.042 dB low (19.8975 dB against 19.9399 dB, both at reltol=1e-3)
and the wake time and tone error as before, so the function rows read the gain slightly
pessimistically. 80 ps read it 0.094 dB low and was left out.

Planted faults share the machine in thirds: signoff gives each of the three faults 8 // 3 = 2
cores for its whole run, so the fault with the most runs sets the time. In the run of
revision 4fc4b50 the model fault ran its five corners in three rounds of about 140 s; in the
run of revision 57c5e86 the start-up fault's 15 runs took 367 s in eight rounds, the model
fault's five corners 350 s in three rounds, and the sequencer fault 177 s.

## 7. Result

The clean-clone CI run of revision c0289b1 (`env HOME= CI=true bash .ci/run`) passed with both
configurations at SIGNOFF PASS in 28.3 minutes: `make check` took 1697 s, the spec check of
ample_rx 1271 s with 27 of 27 rows met, the planted faults 385 s with 3 of 3 caught, and
rx_core's configuration 224 s beside it. Against the run of revision 4fc4b50 the worst
conversion gain went from 19.05 dB to 19.04 dB (slow), the offset sigma from 6.61 mV to
6.60 mV and the least signal margin from 30.7 mV to 30.74 mV. The margin
to 30 minutes is under two minutes, and the faults, which signoff runs on two cores each,
now take a quarter of the run: a fourth fault would leave each of them two cores, a fifth
only one.
