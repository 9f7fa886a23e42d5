# ------------------------------------------------------------------------------------------
# test_noise.py   Noise contributions on synthetic raw files
# ------------------------------------------------------------------------------------------

import math

import pytest

from ample_rx import MeasureError
from ample_rx.noise import devices, estimate, partition, read_gains, read_raw

CORE     = "xdut.xcore."
RECEIVER = "xdut."
GROUPS   = [("core", CORE), ("load", RECEIVER)]

# device totals in V/rtHz, each with its components
RF_DEVICES = {
    "onoise_n.xdut.xcore.x1.nsg13_lv_nmos": {"idid": 3e-9, "igig": 4e-9},
    "onoise_n.xdut.xcore.x9.nr1":           {"body thermal noise": 1e-10},
    "onoise_n.xdut.xload.xm19.nsg13_lv_nmos": {"idid": 2e-9},
    "onoise_rlop":                          {"thermal": 1e-10},
}
IF_DEVICES = {
    "onoise_n.xdut.xcore.x1.nsg13_lv_nmos": {"idid": 1e-7},
    "onoise_n.xdut.xcore.x9.nr1":           {"body thermal noise": 2e-7},
    "onoise_n.xdut.xload.xrlp.nr1":         {"body thermal noise": 6e-8},
    "onoise_n.xdut.xload.xm19.nsg13_lv_nmos": {"idid": 8e-8, "flicker": 0.0},
}


def write_raw(path, devices_at, frequencies, total_scale=1.0, drop=0):
    """An ngspice ASCII raw noise plot with the same densities at every point."""
    names = ["frequency", "inoise_spectrum"]
    values = [None, 1e-9]
    total = 0.0
    for device, parts in devices_at.items():
        power = sum(value ** 2 for value in parts.values())
        names.append(device)
        values.append(math.sqrt(power))
        total += power
        for part, value in parts.items():
            names.append(f"{device}_{part}")
            values.append(value)
    names.append("onoise_spectrum")
    values.append(math.sqrt(total) * total_scale)

    lines = ["Title: synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, frequency in enumerate(frequencies):
        row = [frequency] + values[1:]
        lines.append(f" {index}\t{row[0]:.10e}")
        lines += [f"\t{value:.10e}" for value in row[1:]]
    text = "\n".join(lines[:len(lines) - drop]) + "\n"
    path.write_text(text)
    return path


@pytest.fixture
def raws(tmp_path):
    rf = write_raw(tmp_path / "rf.raw", RF_DEVICES, [399e6, 400e6, 401e6])
    at_if = write_raw(tmp_path / "if.raw", IF_DEVICES, [1.99e6, 2e6, 2.01e6])
    return rf, at_if


def test_device_totals():
    names = ["onoise_r2", "onoise_r2_thermal", "onoise_n.x.x1.nr1",
             "onoise_n.x.x1.nr1_body thermal noise", "onoise_n.x.x10.nr1", "onoise_spectrum"]
    assert devices(names) == ["onoise_n.x.x1.nr1", "onoise_n.x.x10.nr1", "onoise_r2"]


def test_known_partition(raws):
    split = partition(read_raw(raws[0]), 400e6, GROUPS)
    assert split.groups["core"] == pytest.approx(math.sqrt(9e-18 + 16e-18 + 1e-20))
    assert split.groups["load"] == pytest.approx(2e-9)
    assert split.groups["rest"] == pytest.approx(1e-10)
    assert split.rhigh_devices == 1


def test_known_estimate(raws):
    result = estimate(read_raw(raws[0]), read_raw(raws[1]), 400e6, 2e6,
                      rf_gain=0.2, conv_gain=10.0, folding=math.pi / 2,
                      core=CORE, receiver=RECEIVER)
    core = math.sqrt(25e-18 + 1e-20) / 0.2 * math.pi / 2 * 1e9
    load = math.sqrt(36e-16 + 64e-16) / 10.0 * 1e9
    assert result.in_noise_nv == pytest.approx(core)
    assert result.load_noise_nv == pytest.approx(load)
    assert result.total_noise_nv == pytest.approx(math.hypot(core, load))
    assert result.load_rhigh_share == pytest.approx(0.36)


def test_gain_doubled_halves_noise(raws):
    rf, at_if = read_raw(raws[0]), read_raw(raws[1])
    one = estimate(rf, at_if, 400e6, 2e6, 0.2, 10.0, 1.0, CORE, RECEIVER)
    two = estimate(rf, at_if, 400e6, 2e6, 0.4, 20.0, 1.0, CORE, RECEIVER)
    assert two.in_noise_nv == pytest.approx(one.in_noise_nv / 2)
    assert two.load_noise_nv == pytest.approx(one.load_noise_nv / 2)


def test_swapped_files(raws):
    with pytest.raises(MeasureError, match="no point near"):
        estimate(read_raw(raws[1]), read_raw(raws[0]), 400e6, 2e6, 0.2, 10.0, 1.0,
                 CORE, RECEIVER)


def test_partition_must_add_up(tmp_path):
    raw = write_raw(tmp_path / "bad.raw", RF_DEVICES, [400e6], total_scale=1.1)
    with pytest.raises(MeasureError, match="add up"):
        partition(read_raw(raw), 400e6, GROUPS)


def test_core_without_rhigh(tmp_path, raws):
    plain = {name: parts for name, parts in RF_DEVICES.items() if ".nr1" not in name}
    rf = write_raw(tmp_path / "plain.raw", plain, [400e6])
    with pytest.raises(MeasureError, match="no rhigh"):
        estimate(read_raw(rf), read_raw(raws[1]), 400e6, 2e6, 0.2, 10.0, 1.0,
                 CORE, RECEIVER)


def test_wrong_prefix(raws):
    with pytest.raises(MeasureError, match="no rhigh|holds no noise"):
        estimate(read_raw(raws[0]), read_raw(raws[1]), 400e6, 2e6, 0.2, 10.0, 1.0,
                 "xdut.xnone.", RECEIVER)


def test_zero_gain(raws):
    with pytest.raises(MeasureError, match="conv_gain"):
        estimate(read_raw(raws[0]), read_raw(raws[1]), 400e6, 2e6, 0.2, 0.0, 1.0,
                 CORE, RECEIVER)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file(tmp_path):
    raw = write_raw(tmp_path / "short.raw", RF_DEVICES, [399e6, 400e6], drop=3)
    with pytest.raises(MeasureError, match="truncated or garbled"):
        read_raw(raw)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("this is not a raw file\n")
    with pytest.raises(MeasureError, match="not an ngspice"):
        read_raw(path)


def test_garbled_value(tmp_path):
    raw = write_raw(tmp_path / "value.raw", RF_DEVICES, [400e6])
    raw.write_text(raw.read_text().replace("1.0000000000e-10", "1.0e-1x", 1))
    with pytest.raises(MeasureError, match="garbled value"):
        read_raw(raw)


def test_gains_file(tmp_path):
    path = tmp_path / "gains.txt"
    path.write_text("rf_gain = 0.17\nconv_gain = 15.0\n")
    assert read_gains(path) == {"rf_gain": 0.17, "conv_gain": 15.0}
    path.write_text("rf_gain = \n")
    with pytest.raises(MeasureError, match="garbled"):
        read_gains(path)
    with pytest.raises(MeasureError, match="not found"):
        read_gains(tmp_path / "absent.txt")
