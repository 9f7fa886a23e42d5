# ------------------------------------------------------------------------------------------
# test_ramp.py   Supply-ramp judgement on synthetic records
# ------------------------------------------------------------------------------------------

import numpy as np
import pytest

from ample_rx import MeasureError
from ample_rx.ramp import judge_ramp, logic_high, rises, working

RAMP = 10e-6
SETTLE = 8e-6
TIME = np.linspace(0, RAMP + SETTLE, 1801)
SUPPLY = np.minimum(TIME / RAMP, 1.0) * 1.2
PAIR = 36e-6 * np.clip((SUPPLY - 0.7) / 0.3, 0, 1)


def step(at, high=SUPPLY):
    return np.where(TIME >= at, high, 0.0)


def test_levels_and_rises():
    assert list(logic_high([0.2, 0.7, 0.5], [1.0, 1.0, 0.2])) == [False, True, False]
    assert list(rises([False, True, True, False, True])) == [1, 4]
    assert list(rises([True, False])) == [0]


def test_working_needs_current_and_supply():
    flags = working([1.0, 1.0, 0.9], [36e-6, 30e-6, 36e-6], 36e-6, 0.95)
    assert list(flags) == [True, False, False]
    with pytest.raises(MeasureError):
        working([1.0], [1e-6], 0.0, 0.9)


def test_ready_after_working_passes():
    verdict = judge_ramp(TIME, SUPPLY, 0 * TIME, step(9e-6), step(11e-6), PAIR, 1.05,
                         RAMP, SETTLE)
    assert verdict.passed, verdict.failures
    assert verdict.ready.time == pytest.approx(11e-6, abs=2e-8)
    assert verdict.biasok.supply == pytest.approx(1.08, abs=0.002)
    assert verdict.settled_current == pytest.approx(36e-6)
    assert verdict.working.supply == pytest.approx(1.05, abs=0.002)


def test_ready_before_working_fails():
    verdict = judge_ramp(TIME, SUPPLY, 0 * TIME, step(5e-6), step(6e-6), PAIR, 1.05,
                         RAMP, SETTLE)
    assert not verdict.passed
    assert "before the signal path works" in verdict.failures[0]
    assert verdict.ready.supply == pytest.approx(0.72, abs=0.002)


def test_ready_never_and_ready_with_pd_fail():
    never = judge_ramp(TIME, SUPPLY, 0 * TIME, step(9e-6), 0 * TIME, PAIR, 1.0, RAMP, SETTLE)
    assert never.failures == ["READY low at the end of the record"]
    with_pd = judge_ramp(TIME, SUPPLY, SUPPLY, step(9e-6), step(11e-6), PAIR, 1.0, RAMP,
                         SETTLE)
    assert "READY high while PD is high" in with_pd.failures


def test_glitch_counts():
    ready = step(11e-6) - step(12e-6) + step(13e-6)
    verdict = judge_ramp(TIME, SUPPLY, 0 * TIME, step(9e-6), ready, PAIR, 1.0, RAMP, SETTLE)
    assert verdict.ready_rises == 2
    assert "READY rises 2 times" in verdict.failures


def test_short_or_garbled_record_fails():
    with pytest.raises(MeasureError):
        judge_ramp(TIME[:900], SUPPLY[:900], 0 * TIME[:900], SUPPLY[:900], SUPPLY[:900],
                   PAIR[:900], 1.0, RAMP, SETTLE)
    bad = PAIR.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        judge_ramp(TIME, SUPPLY, 0 * TIME, SUPPLY, SUPPLY, bad, 1.0, RAMP, SETTLE)
    with pytest.raises(MeasureError):
        judge_ramp(TIME, SUPPLY[:-1], 0 * TIME, SUPPLY, SUPPLY, PAIR, 1.0, RAMP, SETTLE)
