# ------------------------------------------------------------------------------------------
# ramp.py   Supply-ramp judgement of READY against the signal path
# ------------------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ample_rx.errors import MeasureError

# A logic level counts only once the supply can carry one.
LOGIC_FLOOR_V = 0.3
PAIR_TOLERANCE = 0.1


@dataclass
class Event:
    time: float
    supply: float
    current: float


@dataclass
class Verdict:
    biasok: Event = None
    ready: Event = None
    working: Event = None
    settled_current: float = None
    biasok_rises: int = 0
    ready_rises: int = 0
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a ramp record needs at least two time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time of a ramp record must rise")
    arrays = []
    for signal in signals:
        array = np.asarray(signal, dtype=float)
        if array.shape != time.shape:
            raise MeasureError("every ramp vector must match the time vector")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a ramp vector holds a value that is not a number")
        arrays.append(array)
    return time, arrays


def logic_high(level, supply):
    """True where a logic level lies above half the supply and the supply carries logic."""
    level, supply = np.asarray(level, dtype=float), np.asarray(supply, dtype=float)
    return (level > supply / 2) & (supply >= LOGIC_FLOOR_V)


def rises(high):
    """Indices at which a boolean vector turns true, the first sample included if true."""
    high = np.asarray(high, dtype=bool)
    starts = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    return np.concatenate(([0], starts)) if high[0] else starts


def working(supply, current, settled_current, vdd_work):
    """True where the pair current lies within PAIR_TOLERANCE of its settled value and the
    supply is at least the working supply of the signal path."""
    if not settled_current > 0:
        raise MeasureError(f"settled pair current {settled_current!r} is not positive")
    current = np.asarray(current, dtype=float)
    near = np.abs(current - settled_current) <= PAIR_TOLERANCE * settled_current
    return near & (np.asarray(supply, dtype=float) >= vdd_work)


def judge_ramp(time, supply, pd, biasok, ready, current, vdd_work, ramp_end, settle):
    """Judge one supply ramp: READY may be high only while the signal path works and PD is
    low, and must be high by the end of the record."""
    time, (supply, pd, biasok, ready, current) = _check(
        time, supply, pd, biasok, ready, current)
    if time[-1] < ramp_end + settle * 0.999:
        raise MeasureError(f"record stops at {time[-1]:.4g} s, before the ramp end "
                           f"{ramp_end:.4g} s plus {settle:.4g} s")

    # settled pair current, over the last microsecond of the record
    tail = time >= time[-1] - min(1e-6, settle / 2)
    verdict = Verdict(settled_current=float(np.mean(current[tail])))
    path = working(supply, current, verdict.settled_current, vdd_work)

    def event(index):
        return Event(float(time[index]), float(supply[index]), float(current[index]))

    ok_high, ready_high = logic_high(biasok, supply), logic_high(ready, supply)
    ok_starts, ready_starts = rises(ok_high), rises(ready_high)
    verdict.biasok_rises, verdict.ready_rises = len(ok_starts), len(ready_starts)
    if len(ok_starts):
        verdict.biasok = event(ok_starts[0])
    if len(ready_starts):
        verdict.ready = event(ready_starts[0])
    if path.any():
        verdict.working = event(int(np.argmax(path)))

    early = ready_high & ~path
    if early.any():
        index = int(np.argmax(early))
        verdict.failures.append(
            f"READY high at {time[index] * 1e6:.3f} us before the signal path works "
            f"(supply {supply[index]:.3f} V, pair {current[index] * 1e6:.2f} uA against "
            f"{verdict.settled_current * 1e6:.2f} uA settled, working supply {vdd_work:.3f} V)")
    if not ready_high[-1]:
        verdict.failures.append("READY low at the end of the record")
    if (ready_high & logic_high(pd, supply)).any():
        verdict.failures.append("READY high while PD is high")
    if verdict.ready_rises > 1:
        verdict.failures.append(f"READY rises {verdict.ready_rises} times")
    return verdict
