# ------------------------------------------------------------------------------------------
# sequence.py   READY against BIASOK, PD and the baseband
# ------------------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ample_rx.errors import MeasureError
from ample_rx.tones import fit_tones
from ample_rx.traces import differential
from ample_rx.wake import crossing

# An IF tone under this fraction of the settled one counts as absent, which keeps a dead
# receiver from passing every settling check.
TONE_FLOOR = 1e-3


@dataclass
class Release:
    released: float
    ready: float | None = None
    biasok: float | None = None
    tone_error_db: float | None = None


@dataclass
class Sequence:
    releases: list
    settled_amplitude: float
    failures: list = field(default_factory=list)


def edges(time, values, level, rising):
    """Every crossing of level in the given sense, interpolated."""
    found = []
    after = -np.inf
    while True:
        instant = crossing(time, values, level, rising, after)
        if instant is None:
            return found
        found.append(instant)
        after = instant


def level_at(time, values, instant):
    return float(np.interp(instant, time, values))


def check_sequence(record, vdd, pd, biasok, ready, out, rf_freq, if_freq, settle,
                   wake_limit, pd_delay, tone_limit_db=1.0):
    """Judge every PD release of a record against the wake-up rules of READY.

    A failure is READY rising while PD is high, before BIASOK is high, or before the IF
    tone is within tone_limit_db of its settled amplitude; READY still high pd_delay after
    PD rises; READY rising twice in one release; or no READY within wake_limit of a
    release that lasts longer than that.
    """
    threshold = vdd / 2
    time = record.scale
    pd_trace, ready_trace, biasok_trace = record[pd], record[ready], record[biasok]
    output = differential(record, out)
    period = 1.0 / if_freq
    end = record.stop

    # settled reference
    start = end - settle
    if start <= time[0]:
        raise MeasureError(f"record of {end * 1e6:g} us is shorter than the settled window")
    window = (time >= start)
    if np.any(pd_trace[window] >= threshold) or np.any(ready_trace[window] < threshold):
        raise MeasureError("PD is not low and READY not high over the settled window")
    frequencies = (if_freq, rf_freq)
    settled = fit_tones(time, output, frequencies, start, end)[if_freq]
    if not settled > 0:
        raise MeasureError("no IF tone at the output over the settled window")

    # PD intervals
    falls = edges(time, pd_trace, threshold, rising=False)
    rises = edges(time, pd_trace, threshold, rising=True)
    if not falls:
        raise MeasureError(f"{pd} never falls through {threshold:g} V")
    if pd_trace[0] < threshold:
        raise MeasureError(f"{pd} starts low; the record must start in power-down")

    result = Sequence([Release(instant) for instant in falls], settled)

    def release_of(instant):
        """The release whose PD-low interval holds an instant, or None while PD is high."""
        for release in reversed(result.releases):
            if release.released <= instant:
                following = [rise for rise in rises if rise > release.released]
                if not following or instant < following[0]:
                    return release
                return None
        return None

    # every READY rise
    for instant in edges(time, ready_trace, threshold, rising=True):
        release = release_of(instant)
        if release is None:
            result.failures.append(f"READY rises at {instant * 1e6:.4f} us while PD is high")
            continue
        if release.ready is not None:
            result.failures.append(
                f"READY rises again at {instant * 1e6:.4f} us in the release at "
                f"{release.released * 1e6:.4f} us")
            continue
        release.ready = instant
        release.biasok = level_at(time, biasok_trace, instant)
        if release.biasok < threshold:
            result.failures.append(
                f"READY rises at {instant * 1e6:.4f} us with BIASOK at {release.biasok:.3f} V")
        if instant + period > end:
            raise MeasureError(
                f"record ends less than one IF period after READY rises at "
                f"{instant * 1e6:.4f} us")
        first = fit_tones(time, output, frequencies, instant, instant + period)[if_freq]
        if first < TONE_FLOOR * settled:
            release.tone_error_db = np.inf
        else:
            release.tone_error_db = float(abs(20 * np.log10(first / settled)))
        if release.tone_error_db > tone_limit_db:
            result.failures.append(
                f"READY rises at {instant * 1e6:.4f} us with the IF tone "
                f"{release.tone_error_db:.2f} dB from its settled amplitude")

    # READY low while PD is high
    for rise in rises:
        following = [fall for fall in falls if fall > rise]
        stop = following[0] if following else end
        held = (time >= rise + pd_delay) & (time <= stop)
        if np.any(ready_trace[held] >= threshold):
            result.failures.append(
                f"READY is high more than {pd_delay * 1e9:g} ns after PD rises at "
                f"{rise * 1e6:.4f} us")

    # a READY for every long release
    for release in result.releases:
        following = [rise for rise in rises if rise > release.released]
        stop = following[0] if following else end
        if stop - release.released > wake_limit:
            if release.ready is None or release.ready - release.released > wake_limit:
                result.failures.append(
                    f"no READY within {wake_limit * 1e6:g} us of the release at "
                    f"{release.released * 1e6:.4f} us")
    return result
