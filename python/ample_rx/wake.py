# ------------------------------------------------------------------------------------------
# wake.py   Wake-up time and IF settling from power-down release
# ------------------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from ample_rx.errors import MeasureError
from ample_rx.gain import conversion_gain
from ample_rx.tones import fit_tones
from ample_rx.traces import differential

# A receiver whose IF amplitude is below its RF amplitude, 18 dB under the gain limit, has no
# output whose wake-up can be timed, so the wake figures are refused below this gain.
GAIN_FLOOR_DB = 0.0


@dataclass
class Wake:
    wake_us: float
    tone_error_db: float
    settled_gain_db: float


def crossing(time, values, level, rising, after):
    """First crossing of level in the given sense at or after a time."""
    above = values >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        if time[index + 1] <= after:
            continue
        span = values[index + 1] - values[index]
        fraction = (level - values[index]) / span
        instant = time[index] + fraction * (time[index + 1] - time[index])
        if instant > after:
            return float(instant)
    return None


def wake_up(record, vdd, pd, ready, rf, out, rf_freq, if_freq, settle):
    """Wake time from PD falling to READY rising, and the IF settling."""
    threshold = vdd / 2
    time = record.scale

    # edges
    released = crossing(time, record[pd], threshold, rising=False, after=0.0)
    if released is None:
        raise MeasureError(f"{pd} never falls through {threshold:g} V")
    awake = crossing(time, record[ready], threshold, rising=True, after=released)
    if awake is None:
        raise MeasureError(
            f"{ready} never rises through {threshold:g} V after {pd} falls "
            f"at {released * 1e6:.4f} us")

    # windows
    period = 1.0 / if_freq
    end = record.stop
    if awake + period > end:
        raise MeasureError(
            f"record ends at {end * 1e6:.4f} us, before one IF period after "
            f"{ready} rises at {awake * 1e6:.4f} us")
    if end - settle < awake:
        raise MeasureError(
            f"settled window of {settle * 1e6:g} us starts before {ready} "
            f"rises at {awake * 1e6:.4f} us; record too short")

    # settled receiver
    gain = conversion_gain(record, rf, out, rf_freq, if_freq, end - settle, end)
    if not gain > GAIN_FLOOR_DB:
        raise MeasureError(
            f"settled conversion gain is {gain:.2f} dB, not above {GAIN_FLOOR_DB:g} dB; "
            "the receiver is dead, so its wake-up cannot be timed")

    # IF amplitude at ready against settled
    frequencies = (if_freq, rf_freq)
    output = differential(record, out)
    first = fit_tones(time, output, frequencies, awake, awake + period)[if_freq]
    last = fit_tones(time, output, frequencies, end - settle, end)[if_freq]
    if not (first > 0 and last > 0):
        raise MeasureError("no IF tone at the output")
    error = abs(20 * np.log10(first / last))
    return Wake((awake - released) * 1e6, float(error), gain)
