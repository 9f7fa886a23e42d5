# ------------------------------------------------------------------------------------------
# test_model.py   Fits of the model parameters
# ------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ample_rx import model
from ample_rx.errors import MeasureError

GM = 3.0e-4
GM3 = -5.0e-3


# ---- Transconductor ----------------------------------------------------------------------

def transfer(gm=GM, gm3=GM3):
    offset = np.linspace(-0.06, 0.06, 61)
    return offset, gm * offset + gm3 * offset ** 3 + 2e-2 * offset ** 5


def test_transfer_returns_known_cubic():
    gm, gm3 = model.fit_transfer(*transfer())
    assert gm == pytest.approx(GM, rel=0.01)
    assert gm3 == pytest.approx(GM3, rel=0.03)


def test_transfer_cubic_twice_as_large_shows():
    _, gm3 = model.fit_transfer(*transfer(gm3=2 * GM3))
    assert gm3 == pytest.approx(2 * GM3, rel=0.03)


def test_transfer_cubic_sign_shows():
    _, gm3 = model.fit_transfer(*transfer(gm3=-GM3))
    assert gm3 == pytest.approx(-GM3, rel=0.03)


def test_transfer_with_swapped_sign_fails():
    offset, current = transfer()
    with pytest.raises(MeasureError, match="sign swapped"):
        model.fit_transfer(offset, -current)


def test_transfer_with_too_few_points_fails():
    offset, current = transfer()
    with pytest.raises(MeasureError, match="too few"):
        model.fit_transfer(offset[:5], current[:5])


# ---- Division ----------------------------------------------------------------------------

def division_runs(division=0.83, cubic=-7e7):
    pair = np.linspace(-1.7e-5, 1.7e-5, 13)
    low = GM * (1 + 0.02j) * np.ones_like(pair)
    incremental = division * (1 + 3 * cubic * pair ** 2)
    high = np.abs(low) * incremental * np.exp(-0.6j)
    return pair, low, high


def test_division_returns_known_cubic():
    division, cubic = model.fit_division(*division_runs())
    assert division == pytest.approx(0.83, rel=0.01)
    assert cubic == pytest.approx(-7e7, rel=0.03)


def test_division_cubic_twice_as_large_shows():
    _, cubic = model.fit_division(*division_runs(cubic=-1.4e8))
    assert cubic == pytest.approx(-1.4e8, rel=0.03)


def test_division_above_one_and_a_half_fails():
    with pytest.raises(MeasureError, match="not a fraction"):
        model.fit_division(*division_runs(division=3.0))


def test_coupling_of_a_capacitive_divider():
    assert model.coupling(0.98 * GM, GM) == pytest.approx(0.98)
    with pytest.raises(MeasureError):
        model.coupling(2 * GM, GM)
    with pytest.raises(MeasureError):
        model.coupling(GM, -GM)


# ---- Commutation -------------------------------------------------------------------------

def test_commutation_width_comes_back():
    difference = np.linspace(-1.2, 1.2, 121)
    width = model.fit_commutation(difference, 1.5e-6 * np.tanh(-difference / 0.15))
    assert width == pytest.approx(0.15, rel=0.02)


def test_commutation_width_twice_as_large_shows():
    difference = np.linspace(-1.2, 1.2, 121)
    width = model.fit_commutation(difference, 1.5e-6 * np.tanh(-difference / 0.3))
    assert width == pytest.approx(0.3, rel=0.02)


def test_commutation_with_swapped_lo_fails():
    difference = np.linspace(-1.2, 1.2, 121)
    with pytest.raises(MeasureError, match="swapped"):
        model.fit_commutation(difference, 1.5e-6 * np.tanh(difference / 0.15))


def test_commutation_that_is_no_tanh_fails():
    difference = np.linspace(-1.2, 1.2, 121)
    with pytest.raises(MeasureError):
        model.fit_commutation(difference, 1.5e-6 * np.sign(-difference) * (1 - np.abs(difference)))


# ---- Load --------------------------------------------------------------------------------

def load_sweep(resistance=185e3, cubic=2e-7, vcm=0.41, offset=1e-3):
    vod = np.linspace(-0.4, 0.4, 161)
    current = (vod - offset) / resistance + cubic * (vod - offset) ** 3
    return current, vod, np.full_like(vod, vcm)


def test_load_returns_known_terms():
    rload, gload3, vcmo, vos = model.fit_load(*load_sweep(offset=0), 0.2)
    assert rload == pytest.approx(185e3, rel=0.01)
    assert gload3 == pytest.approx(2e-7, rel=0.03)
    assert vcmo == pytest.approx(0.41)
    assert vos == pytest.approx(0, abs=3e-3)


def test_load_cubic_sign_shows():
    _, gload3, _, _ = model.fit_load(*load_sweep(cubic=-2e-7, offset=0), 0.2)
    assert gload3 == pytest.approx(-2e-7, rel=0.03)


def test_load_that_never_swings_fails():
    current, vod, vcm = load_sweep()
    with pytest.raises(MeasureError, match="swing"):
        model.fit_load(current / 10, vod / 10, vcm, 0.2)


def test_pole_gives_each_output_its_capacitance():
    frequency = np.logspace(5, 8, 31)
    resistance = 185e3
    side = 345e-15
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * side / 2)
    assert model.fit_pole(frequency, impedance, resistance) == pytest.approx(side, rel=0.01)


def test_parallel_part():
    assert model.parallel_part(1000.0 * 185e3 / 186e3, 185e3) == pytest.approx(1000.0)
    with pytest.raises(MeasureError):
        model.parallel_part(200e3, 185e3)


# ---- Zero IF -----------------------------------------------------------------------------

def zero_if_record(gain=10.0, cubic=-80.0, phase=-110.0, tau=12e-9, amplitudes=(4e-3, 13e-3),
                   first=10e-9, step=50e-9):
    """Output levels g (x + cubic x^3) of x = A cos(angle - phase), settling with tau, with
    an offset, the LO's third harmonic and a ripple at the LO frequency on top."""
    time = np.linspace(0, first + 6 * step, 62001)
    icos = np.zeros_like(time)
    isin = np.zeros_like(time)
    vod = np.full_like(time, 3e-3)
    level = 3e-3
    for index in range(6):
        amplitude = amplitudes[index // 3]
        angle = math.radians(120 * (index % 3))
        start = first + index * step
        inside = (time >= start) & (time < start + step + 1e-15)
        icos[inside] = amplitude * math.cos(angle)
        isin[inside] = amplitude * math.sin(angle)
        x = amplitude * math.cos(angle - math.radians(phase))
        target = 3e-3 + gain * (x + cubic * x ** 3) + 0.5 * cubic * amplitude ** 3 * math.cos(
            3 * angle)
        vod[inside] = target + (level - target) * np.exp(-(time[inside] - start) / tau)
        level = target
    vod += 2e-3 * np.sin(2 * np.pi * 400e6 * time)
    return time, icos, isin, vod, first, step


def test_zero_if_gives_gain_and_three_quarters_of_the_cubic():
    gain, ratio = model.fit_zero_if(*zero_if_record())
    assert gain == pytest.approx(10.0, rel=0.005)
    assert ratio == pytest.approx(0.75 * -80.0, rel=0.05)


def test_zero_if_cubic_twice_as_large_and_expanding_shows():
    _, ratio = model.fit_zero_if(*zero_if_record(cubic=-160.0))
    assert ratio == pytest.approx(-120.0, rel=0.05)
    _, ratio = model.fit_zero_if(*zero_if_record(cubic=80.0))
    assert ratio == pytest.approx(60.0, rel=0.05)


def test_zero_if_with_swapped_phases_fails():
    time, icos, isin, vod, first, step = zero_if_record()
    with pytest.raises(MeasureError, match="degrees"):
        model.fit_zero_if(time, icos, -isin, vod, first, step)


def test_zero_if_short_record_fails():
    time, icos, isin, vod, first, step = zero_if_record()
    keep = time < first + 5 * step
    with pytest.raises(MeasureError, match="before its last step"):
        model.fit_zero_if(time[keep], icos[keep], isin[keep], vod[keep], first, step)


def test_settled_level_extrapolates_a_geometric_settling():
    time = np.linspace(0, 50e-9, 5001)
    values = 1.0 - 0.5 * np.exp(-time / 15e-9)
    assert model.settled_level(time, values, 50e-9, 5e-9) == pytest.approx(1.0, abs=1e-3)


# ---- Start-up ----------------------------------------------------------------------------

def release_record(vdd=1.2, release=0.2e-6, ready=0.35e-6, tau=0.3e-6, stop=3.8e-6,
                   fall=1.5e-9):
    time = np.concatenate([np.linspace(0, stop, 3801), stop + np.linspace(0.1e-9, 0.2e-6, 2000)])
    off = (time < release) | (time >= stop)
    pd = np.where(off, vdd, 0.0)
    biasok = np.where((time < ready) | (time >= stop), 0.0, vdd)
    pair = np.where(time < release, 0.0, 36e-6 * (1 - np.exp(-(time - release) / tau)))
    pair = np.where(time >= stop, pair * np.exp(-np.clip(time - stop, 0, None) / fall), pair)
    supply = np.where(off, -1e-9, -88e-6)
    return time, pd, biasok, pair, supply, vdd


def test_release_gives_currents_and_time_constants():
    idd, iddpd, tok, tsettle, tpd = model.fit_release(*release_record())
    assert idd == pytest.approx(88e-6, rel=1e-3)
    assert iddpd == pytest.approx(1e-9, rel=1e-3)
    assert tok == pytest.approx(0.15e-6 / math.log(2), rel=0.02)
    assert tsettle == pytest.approx(0.3e-6, rel=0.02)
    assert tpd == pytest.approx(1.5e-9, rel=0.1)


def test_powerdown_counts_a_negative_swing():
    # the clamps' displacement current drives the pair's current negative first
    time, pd, biasok, pair, supply, vdd = release_record()
    late = time >= 3.8e-6
    pair = np.where(late, -0.6 * 36e-6 * np.exp(-np.clip(time - 3.8e-6, 0, None) / 3e-9),
                    pair)
    tpd = model.fit_release(time, pd, biasok, pair, supply, vdd)[4]
    assert tpd == pytest.approx(3e-9 * math.log(0.6 * math.e), rel=0.1)


def test_release_without_biasok_fails():
    time, pd, biasok, pair, supply, vdd = release_record()
    with pytest.raises(MeasureError, match="below"):
        model.fit_release(time, pd, 0 * biasok, pair, supply, vdd)


def test_release_without_powerdown_fails():
    time, pd, biasok, pair, supply, vdd = release_record()
    late = time >= 3.8e-6
    with pytest.raises(MeasureError, match="rises 0 times"):
        model.fit_release(time, np.where(late, 0.0, pd), biasok, pair, supply, vdd)
    with pytest.raises(MeasureError, match="end of the power-down"):
        model.fit_release(time, pd, biasok, np.where(late, 36e-6, pair), supply, vdd)


def test_supply_threshold_is_where_biasok_rises():
    supply = np.linspace(0, 1.2, 1201)
    biasok = np.where(supply > 0.75, supply, 0.0)
    assert model.fit_supply_threshold(supply, biasok) == pytest.approx(0.75, abs=2e-3)
    with pytest.raises(MeasureError):
        model.fit_supply_threshold(supply, 0 * supply)


# ---- Records and card --------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "t.txt", " v-sweep v(a) v(b)\n 0 1 2\n 1 3 4\n")
    table = model.read_table(path, ["v(b)"])
    assert list(table.scale) == [0, 1]
    assert list(table["v(b)"]) == [2, 4]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        model.read_table(tmp_path / "none.txt", ["v(a)"])


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path / "t.txt", " v-sweep v(a)\n 0 1\n 1 x\n")
    with pytest.raises(MeasureError, match="garbled"):
        model.read_table(path, ["v(a)"])
    path = write(tmp_path / "u.txt", " v-sweep v(a)\n 0 1\n 1\n")
    with pytest.raises(MeasureError, match="garbled"):
        model.read_table(path, ["v(a)"])


def test_table_without_the_column_fails(tmp_path):
    path = write(tmp_path / "t.txt", " v-sweep v(a)\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError, match="not in the header"):
        model.read_table(path, ["v(b)"])


def test_points_are_read_and_garbled_ones_fail():
    text = "noise\ndivision_point 0.01 1 2 3 4\ndivision_point -0.01 1 2 3 4\n"
    assert model.read_points(text, "division_point", 5).shape == (2, 5)
    with pytest.raises(MeasureError, match="garbled"):
        model.read_points("division_point 0.01 1 2 3\n", "division_point", 5)
    with pytest.raises(MeasureError, match="no division_point"):
        model.read_points("nothing here\n", "division_point", 5)


def test_card_holds_every_parameter():
    values = {key: 1.0 for key, _, _ in model.PARAMETERS}
    card = model.model_card(values)
    assert card.startswith(".model rxmodel ample_rx (")
    for key, _, _ in model.PARAMETERS:
        assert f"+ {key:<8} = 1\n" in card
    del values["gm3"]
    with pytest.raises(MeasureError, match="gm3"):
        model.model_card(values)
    values["gm3"] = float("nan")
    with pytest.raises(MeasureError, match="not finite"):
        model.model_card(values)
