# ------------------------------------------------------------------------------------------
# synthetic.py   Synthetic ngspice records for the measurement tests
# ------------------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = ROOT / "python"
CASES = ROOT / "tests" / "cases" / "python"


# ---- Writers -----------------------------------------------------------------------------

def write_record(path, scale_name, scale, vectors):
    """Write a record the way wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<19}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="% .12e", delimiter=" ")
    return path


def uneven_time(stop, step):
    """Non-uniform time axis from 0 to stop with steps near the given one."""
    count = int(np.ceil(stop / step))
    index = np.arange(count + 1)
    time = index * step + 0.3 * step * np.sin(0.7 * index)
    time[0] = 0.0
    time[-1] = max(time[-1], stop)
    return time


def probe_runs(y11, y12, y21, y22):
    """Tian probe readings (sense on the driven side) for given admittances."""
    total = y11 + y12 + y21 + y22
    drive = (y12 + y22) / total
    driven = -(y11 + y21) / total
    current_1 = -(y11 * drive + y12 * driven)
    voltage_2 = 1 / total
    current_2 = -(y11 + y12) / total
    return driven, current_1, voltage_2, current_2


def cli_env():
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(
        [str(PACKAGE)] + [part for part in [env.get("PYTHONPATH")] if part])
    return env


# ---- Mixer records -----------------------------------------------------------------------

RF_FREQ   = 402e6
IF_FREQ   = 2e6
LO_FREQ   = 400e6
STEP      = 0.15e-9
MIXER     = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)")


def cosine(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def differential_pair(common, difference):
    return common + difference / 2, common - difference / 2


def mixer_record(path, stop, rf_amplitude, if_amplitude, extra=None):
    """Mixer record with an RF tone at the input and an IF tone at the output."""
    time = uneven_time(stop, STEP)
    rf = cosine(time, RF_FREQ, rf_amplitude, 0.3) + cosine(time, LO_FREQ, 0.2e-3)
    out = (cosine(time, IF_FREQ, if_amplitude, -1.1)
           + cosine(time, RF_FREQ, 0.02 * if_amplitude)
           + cosine(time, LO_FREQ, 0.05 * if_amplitude))
    rfp, rfn = differential_pair(0.6, rf)
    ifp, ifn = differential_pair(0.9, out)
    vectors = dict(zip(MIXER, (rfp, rfn, ifp, ifn)))
    vectors.update(extra(time) if extra else {})
    return write_record(path, "time", time, vectors)


def two_tone_record(path, stop, tones, products, rf_amplitude=10e-3,
                    rf_tones=(401.0e6, 401.25e6)):
    """IF output with tones and IM3 products given as {frequency: amplitude}."""
    time = uneven_time(stop, STEP)
    rf = sum(cosine(time, frequency, rf_amplitude, 0.2 * index)
             for index, frequency in enumerate(rf_tones))
    out = sum(cosine(time, frequency, amplitude, 0.5 * index)
              for index, (frequency, amplitude)
              in enumerate({**tones, **products}.items()))
    rfp, rfn = differential_pair(0.6, rf)
    ifp, ifn = differential_pair(0.9, out)
    return write_record(path, "time", time, dict(zip(MIXER, (rfp, rfn, ifp, ifn))))


# ---- Wake-up records ---------------------------------------------------------------------

VDD   = 1.2
RAMP  = 2e-9


def ramp(time, start, low, high):
    """Linear edge from low to high, centred at start + RAMP / 2."""
    return low + (high - low) * np.clip((time - start) / RAMP, 0.0, 1.0)


def wake_record(path, stop, pd, ready, early=30e-3, settled=20e-3, feedthrough=0.0):
    """Wake-up record with an RF tone of 10 mV and an IF tone that steps at 2.5 us."""
    time = uneven_time(stop, STEP)
    rf = cosine(time, RF_FREQ, 10e-3)
    envelope = np.where(time < 2.5e-6, early, settled)
    out = (envelope * np.cos(2 * np.pi * IF_FREQ * time + 0.4)
           + cosine(time, LO_FREQ, feedthrough))
    rfp, rfn = differential_pair(0.6, rf)
    ifp, ifn = differential_pair(0.9, out)
    vectors = dict(zip(MIXER, (rfp, rfn, ifp, ifn)))
    vectors["v(pd)"] = pd(time)
    vectors["v(ready)"] = ready(time)
    return write_record(path, "time", time, vectors)


def pd_falls(time):
    return ramp(time, 0.2e-6, VDD, 0.0)


def ready_rises(time):
    return ramp(time, 1.5e-6, 0.0, VDD)


# ---- Loop records ------------------------------------------------------------------------

LOOP_PROBE = ("ac1.v(sense)", "ac1.i(vprobe)", "ac2.v(sense)", "ac2.i(vprobe)")


def two_pole_gain(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    """Analytic unity frequency and phase margin of a two-pole loop."""
    from scipy.optimize import brentq
    crossing = brentq(
        lambda f: abs(two_pole_gain(f, dc_gain, first_pole, second_pole)) - 1,
        first_pole * 1e-3, second_pole * 1e3)
    phase = np.degrees(np.angle(two_pole_gain(crossing, dc_gain, first_pole,
                                              second_pole)))
    return crossing, 180.0 + phase


def loop_record(path, frequency, gain, reverse=0.0):
    """Probe record whose loop gain is the given one."""
    drive_load = np.full_like(gain, 0.4 + 0.1j)
    driven_load = np.full_like(gain, 0.6 - 0.1j)
    reverse = np.full_like(gain, reverse)
    forward = gain * (drive_load + driven_load) - reverse
    runs = probe_runs(drive_load, forward, reverse, driven_load)
    return write_record(path, "frequency", frequency, dict(zip(LOOP_PROBE, runs)))
