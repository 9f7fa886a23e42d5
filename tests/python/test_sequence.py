# ------------------------------------------------------------------------------------------
# test_sequence.py   READY against BIASOK, PD and the baseband
# ------------------------------------------------------------------------------------------

import numpy as np
import pytest

from ample_rx import MeasureError
from ample_rx.records import read_record
from ample_rx.sequence import check_sequence
from synthetic import (IF_FREQ, MIXER, RF_FREQ, STEP, VDD, cosine, differential_pair,
                       ramp, uneven_time, write_record)

NAMES = MIXER + ("v(pd)", "v(biasok)", "v(ready)")
STOP = 10e-6
RELEASES = (0.5e-6, 5.0e-6)
PD_RISE = 4.5e-6
SETTLED = 20e-3


def pd_default(time):
    return (VDD - ramp(time, RELEASES[0], 0.0, VDD) + ramp(time, PD_RISE, 0.0, VDD)
            - ramp(time, RELEASES[1], 0.0, VDD))


def biasok_default(time):
    return (ramp(time, 0.9e-6, 0.0, VDD) - ramp(time, PD_RISE, 0.0, VDD)
            + ramp(time, 5.4e-6, 0.0, VDD))


def ready_default(time):
    return (ramp(time, 2.25e-6, 0.0, VDD) - ramp(time, PD_RISE + 5e-9, 0.0, VDD)
            + ramp(time, 6.75e-6, 0.0, VDD))


def envelope_default(time):
    """Settled tone one microsecond after each release, a third of it before."""
    level = np.full_like(time, SETTLED / 3)
    level[(time > 1.5e-6) & (time < PD_RISE)] = SETTLED
    level[time > 6.0e-6] = SETTLED
    level[time < RELEASES[0]] = 0.0
    return level


def sequence_record(path, pd=pd_default, biasok=biasok_default, ready=ready_default,
                    envelope=envelope_default):
    time = uneven_time(STOP, STEP)
    rf = cosine(time, RF_FREQ, 10e-3)
    out = envelope(time) * np.cos(2 * np.pi * IF_FREQ * time + 0.4)
    rfp, rfn = differential_pair(0.6, rf)
    ifp, ifn = differential_pair(0.9, out)
    vectors = dict(zip(MIXER, (rfp, rfn, ifp, ifn)))
    vectors["v(pd)"] = pd(time)
    vectors["v(biasok)"] = biasok(time)
    vectors["v(ready)"] = ready(time)
    return write_record(path, "time", time, vectors)


def judge(path):
    record = read_record(path, NAMES, scale="time")
    return check_sequence(record, VDD, "v(pd)", "v(biasok)", "v(ready)",
                          ("v(ifp)", "v(ifn)"), RF_FREQ, IF_FREQ, settle=1e-6,
                          wake_limit=3e-6, pd_delay=10e-9)


def test_good_sequence(tmp_path):
    result = judge(sequence_record(tmp_path / "good.txt"))
    assert result.failures == []
    assert [release.released for release in result.releases] == pytest.approx(
        [RELEASES[0] + 1e-9, RELEASES[1] + 1e-9], abs=1e-11)
    assert [release.ready for release in result.releases] == pytest.approx(
        [2.251e-6, 6.751e-6], abs=1e-11)
    assert result.settled_amplitude == pytest.approx(SETTLED, rel=1e-3)
    assert all(release.tone_error_db < 0.01 for release in result.releases)


def test_ready_before_biasok(tmp_path):
    def biasok(time):
        return biasok_default(time) - ramp(time, 5.4e-6, 0.0, VDD) + ramp(time, 7.0e-6, 0.0, VDD)

    result = judge(sequence_record(tmp_path / "early.txt", biasok=biasok))
    assert len(result.failures) == 1
    assert "BIASOK" in result.failures[0] and "6.75" in result.failures[0]


def test_ready_before_the_tone_settles(tmp_path):
    def envelope(time):
        level = envelope_default(time)
        level[(time > 6.0e-6) & (time < 7.5e-6)] = SETTLED / 2
        return level

    result = judge(sequence_record(tmp_path / "unsettled.txt", envelope=envelope))
    assert len(result.failures) == 1
    assert result.releases[1].tone_error_db == pytest.approx(6.02, abs=0.05)
    assert result.releases[0].tone_error_db < 0.01


def test_ready_held_through_power_down(tmp_path):
    def ready(time):
        return ramp(time, 2.25e-6, 0.0, VDD) + ramp(time, 6.75e-6, 0.0, 0.0)

    result = judge(sequence_record(tmp_path / "held.txt", ready=ready))
    assert any("after PD rises" in failure for failure in result.failures)


def test_ready_rising_in_power_down(tmp_path):
    def ready(time):
        return ready_default(time) + ramp(time, 4.7e-6, 0.0, VDD) - ramp(time, 4.8e-6, 0.0, VDD)

    result = judge(sequence_record(tmp_path / "glitch.txt", ready=ready))
    assert any("while PD is high" in failure for failure in result.failures)


def test_missing_ready(tmp_path):
    def ready(time):
        return ramp(time, 6.75e-6, 0.0, VDD)

    result = judge(sequence_record(tmp_path / "missing.txt", ready=ready))
    assert result.failures == ["no READY within 3 us of the release at 0.5010 us"]


def test_dead_receiver_fails(tmp_path):
    with pytest.raises(MeasureError):
        judge(sequence_record(tmp_path / "dead.txt", envelope=lambda time: 0 * time))


def test_record_must_start_in_power_down(tmp_path):
    def pd(time):
        return pd_default(time) * (time > 0.1e-6)

    with pytest.raises(MeasureError):
        judge(sequence_record(tmp_path / "low.txt", pd=pd))


def test_missing_vector_fails(tmp_path):
    time = uneven_time(1e-6, STEP)
    path = write_record(tmp_path / "short.txt", "time", time,
                        {name: 0 * time for name in MIXER + ("v(pd)", "v(ready)")})
    with pytest.raises(MeasureError):
        judge(path)
