# ------------------------------------------------------------------------------------------
# test_bandwidth.py   Corner frequency on synthetic AC records
# ------------------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ample_rx import MeasureError
from ample_rx.bandwidth import corner_frequency
from ample_rx.records import read_record

NAMES     = ["gate", "out"]
REFERENCE = 0.5e6


def pole_record(path, pole, gain=10.0, points=40):
    """AC record of gain / (1 + jf/pole) from gate to out, dec points a decade."""
    frequency = np.logspace(5, 8, 3 * points + 1)
    gate = np.full(frequency.shape, 0.5 + 0.2j)
    out = gate * gain / (1 + 1j * frequency / pole)
    lines = ["frequency gate gate out out"]
    for row in zip(frequency, gate, out):
        lines.append(f"{row[0]:.12e} {row[1].real:.12e} {row[1].imag:.12e} "
                     f"{row[2].real:.12e} {row[2].imag:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def expected(pole, drop_db=3.0):
    """Frequency where a single pole falls drop_db below its value at the reference."""
    level = 1 / (1 + (REFERENCE / pole) ** 2)
    target = level * 10 ** (-drop_db / 10)
    return pole * math.sqrt(1 / target - 1)


def corner(path, inp=("gate", "0"), out=("out", "0")):
    record = read_record(path, NAMES, scale="frequency")
    return corner_frequency(record, inp, out, REFERENCE)


def test_single_pole(tmp_path):
    found = corner(pole_record(tmp_path / "pole.txt", 5e6))
    assert found == pytest.approx(expected(5e6), rel=2e-3)
    assert found == pytest.approx(5e6, rel=0.01)


def test_pole_doubled(tmp_path):
    one = corner(pole_record(tmp_path / "one.txt", 3e6))
    two = corner(pole_record(tmp_path / "two.txt", 6e6))
    assert two / one == pytest.approx(expected(6e6) / expected(3e6), rel=3e-3)


def test_gain_doubled_keeps_corner(tmp_path):
    one = corner(pole_record(tmp_path / "one.txt", 3e6, gain=10))
    two = corner(pole_record(tmp_path / "two.txt", 3e6, gain=20))
    assert two == pytest.approx(one, rel=1e-9)


def test_swapped_inputs(tmp_path):
    path = pole_record(tmp_path / "pole.txt", 3e6)
    with pytest.raises(MeasureError, match="swapped"):
        corner(path, inp=("out", "0"), out=("gate", "0"))


def test_no_corner_in_record(tmp_path):
    with pytest.raises(MeasureError, match="stays within"):
        corner(pole_record(tmp_path / "wide.txt", 1e9))


def test_reference_outside(tmp_path):
    record = read_record(pole_record(tmp_path / "pole.txt", 3e6), NAMES, scale="frequency")
    with pytest.raises(MeasureError, match="outside"):
        corner_frequency(record, ("gate", "0"), ("out", "0"), 1e4)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        corner(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = pole_record(tmp_path / "pole.txt", 3e6)
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:30]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        corner(path)


def test_transient_record_refused(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time gate out\n0 0 0\n1e-9 1 1\n")
    with pytest.raises(MeasureError, match="frequency expected"):
        read_record(path, NAMES, scale="frequency")
