# ------------------------------------------------------------------------------------------
# test_wake.py   Wake-up time and IF settling
# ------------------------------------------------------------------------------------------

import numpy as np
import pytest

from ample_rx import MeasureError
from ample_rx.records import read_record
from ample_rx.wake import wake_up
from synthetic import (IF_FREQ, MIXER, RF_FREQ, VDD, pd_falls, ramp,
                       ready_rises, wake_record)

NAMES = MIXER + ("v(pd)", "v(ready)")


def measure(path, settle=1e-6):
    record = read_record(path, NAMES, scale="time")
    return wake_up(record, VDD, "v(pd)", "v(ready)", ("v(rfp)", "v(rfn)"),
                   ("v(ifp)", "v(ifn)"), RF_FREQ, IF_FREQ, settle)


def test_known_wake(tmp_path):
    wake = measure(wake_record(tmp_path / "wake.txt", 4e-6, pd_falls, ready_rises))
    assert wake.wake_us == pytest.approx(1.3, abs=1e-4)
    assert wake.tone_error_db == pytest.approx(20 * np.log10(1.5), abs=0.02)
    assert wake.settled_gain_db == pytest.approx(6.0206, abs=0.02)


def test_falling_ready_is_not_the_rise(tmp_path):
    def ready(time):
        return ramp(time, 1.0e-6, VDD, 0.0) + ramp(time, 1.8e-6, 0.0, VDD)

    wake = measure(wake_record(tmp_path / "dip.txt", 4e-6, pd_falls, ready))
    assert wake.wake_us == pytest.approx(1.6, abs=1e-4)


def test_inverted_ready_fails(tmp_path):
    def ready(time):
        return ramp(time, 1.5e-6, VDD, 0.0)

    path = wake_record(tmp_path / "inverted.txt", 4e-6, pd_falls, ready)
    with pytest.raises(MeasureError, match="never rises"):
        measure(path)


def test_pd_never_falls(tmp_path):
    def pd(time):
        return np.full_like(time, VDD)

    path = wake_record(tmp_path / "held.txt", 4e-6, pd, ready_rises)
    with pytest.raises(MeasureError, match="never falls"):
        measure(path)


def test_record_too_short(tmp_path):
    path = wake_record(tmp_path / "short.txt", 2.2e-6, pd_falls, ready_rises)
    with pytest.raises(MeasureError, match="too short"):
        measure(path)


# ---- Dead receiver -----------------------------------------------------------------------

DEAD_IF = 10e-3 * 10 ** (-57.5 / 20)     # -57.5 dB of gain on the 10 mV RF tone


def test_dead_receiver_fails(tmp_path):
    path = wake_record(tmp_path / "dead.txt", 4e-6, pd_falls, ready_rises,
                       early=DEAD_IF, settled=DEAD_IF, feedthrough=3e-3)
    with pytest.raises(MeasureError, match="dead"):
        measure(path)


def test_dead_receiver_under_feedthrough_fails(tmp_path):
    path = wake_record(tmp_path / "buried.txt", 4e-6, pd_falls, ready_rises,
                       early=DEAD_IF, settled=DEAD_IF, feedthrough=50e-3)
    with pytest.raises(MeasureError, match="IF missing"):
        measure(path)


@pytest.mark.parametrize("gain_db", [1.0, -1.0])
def test_gain_floor(tmp_path, gain_db):
    settled = 10e-3 * 10 ** (gain_db / 20)
    path = wake_record(tmp_path / "floor.txt", 4e-6, pd_falls, ready_rises,
                       early=settled, settled=settled, feedthrough=3e-3)
    if gain_db > 0:
        wake = measure(path)
        assert wake.settled_gain_db == pytest.approx(gain_db, abs=0.02)
        assert wake.tone_error_db == pytest.approx(0.0, abs=0.02)
        assert wake.wake_us == pytest.approx(1.3, abs=1e-4)
    else:
        with pytest.raises(MeasureError, match="not above 0 dB"):
            measure(path)


def test_garbled_record_fails(tmp_path):
    path = wake_record(tmp_path / "garbled.txt", 4e-6, pd_falls, ready_rises)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " 0.6 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure(path)
