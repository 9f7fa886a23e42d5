# ------------------------------------------------------------------------------------------
# test_cli.py   Command line through python -m ample_rx
# ------------------------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from synthetic import (LOOP_PROBE, ROOT, cli_env, loop_record, mixer_record,
                       pd_falls, ready_rises, two_pole_gain, two_pole_margin,
                       two_tone_record, wake_record)

MIXER_ARGS = ["--rf", "v(rfp)", "v(rfn)", "--out", "v(ifp)", "v(ifn)"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "ample_rx", *map(str, args)],
                          cwd=ROOT, env=cli_env(), capture_output=True,
                          text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def gain_args(path, window=("1e-6", "3e-6")):
    return ["gain", path, *MIXER_ARGS, "--rf-freq", "402e6", "--if-freq", "2e6",
            "--window", *window]


def test_gain(tmp_path):
    path = mixer_record(tmp_path / "gain.txt", 3.2e-6, 10e-3, 25e-3)
    result = run(*gain_args(path))
    assert figures(result) == {"conv_gain_db": pytest.approx(7.9588, abs=0.01)}

    bad = run(*gain_args(path, window=("1e-6", "4e-6")))
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "beyond the record" in bad.stderr


def test_wake(tmp_path):
    path = wake_record(tmp_path / "wake.txt", 4e-6, pd_falls, ready_rises)
    args = ["--vdd", "1.2", "--pd", "v(pd)", "--ready", "v(ready)", *MIXER_ARGS,
            "--rf-freq", "402e6", "--if-freq", "2e6"]
    values = figures(run("wake", path, *args))
    assert values["wake_us"] == pytest.approx(1.3, abs=1e-3)
    assert values["tone_error_db"] == pytest.approx(20 * np.log10(1.5), abs=0.02)
    assert values["settled_gain_db"] == pytest.approx(6.0206, abs=0.02)

    bad = run("wake", path, *args, "--settle", "3e-6")
    assert bad.returncode != 0
    assert bad.stdout == ""


def test_iip3(tmp_path):
    path = two_tone_record(tmp_path / "im3.txt", 4.5e-6,
                           {1.0e6: 0.1, 1.25e6: 0.1}, {0.75e6: 0.5e-3, 1.5e6: 1e-3})
    args = ["iip3", path, *MIXER_ARGS, "--lo", "400e6",
            "--tones", "401e6", "401.25e6", "--pin", "-30"]
    values = figures(run(*args, "--window", "0.4e-6", "4.4e-6"))
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert values["iip3_lower_dbm"] == pytest.approx(-6.9897, abs=0.01)
    assert values["iip3_upper_dbm"] == pytest.approx(-10.0, abs=0.01)

    bad = run(*args, "--window", "0.4e-6", "2.4e-6")
    assert bad.returncode != 0
    assert bad.stdout == ""


def test_loop(tmp_path):
    sweep = np.logspace(3, 10, 351)
    wide = loop_record(tmp_path / "wide.txt", sweep,
                       two_pole_gain(sweep, 100, 1e6, 200e6))
    tight = loop_record(tmp_path / "tight.txt", sweep,
                        two_pole_gain(sweep, 100, 1e6, 40e6))
    unity, margin = two_pole_margin(100, 1e6, 40e6)
    values = figures(run("loop", wide, tight, "--probe", *LOOP_PROBE))
    assert values["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert values["unity_gain_hz"] == pytest.approx(unity, rel=0.01)

    bad = run("loop", wide, tmp_path / "absent.txt", "--probe", *LOOP_PROBE)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "not found" in bad.stderr


def test_bandwidth(tmp_path):
    from test_bandwidth import expected, pole_record
    path = pole_record(tmp_path / "band.txt", 4e6)
    args = ["--in", "gate", "0", "--out", "out", "0", "--reference", "0.5e6"]
    values = figures(run("bandwidth", path, *args, "--name", "if_bandwidth_mhz"))
    assert values == {"if_bandwidth_mhz": pytest.approx(expected(4e6) / 1e6, rel=3e-3)}

    bad = run("bandwidth", path, "--in", "out", "0", "--out", "gate", "0",
              "--reference", "0.5e6")
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "swapped" in bad.stderr


def test_noise(tmp_path):
    from test_noise import IF_DEVICES, RF_DEVICES, write_raw
    rf = write_raw(tmp_path / "rf.raw", RF_DEVICES, [399e6, 400e6, 401e6])
    at_if = write_raw(tmp_path / "if.raw", IF_DEVICES, [1.99e6, 2e6, 2.01e6])
    gains = tmp_path / "gains.txt"
    gains.write_text("rf_gain = 0.2\ncoupling = 0.98\nfolding = 1.5707963\n")
    record = mixer_record(tmp_path / "gain.txt", 3.2e-6, 10e-3, 25e-3)
    args = [rf, at_if, gains, record, *MIXER_ARGS, "--rf-freq", "400e6", "--if-freq", "2e6",
            "--window", "1e-6", "3e-6", "--core", "xdut.xcore.", "--receiver", "xdut."]
    values = figures(run("noise", *args))
    assert values["conv_gain_db"] == pytest.approx(7.9588, abs=0.01)
    assert values["in_noise_nv"] == pytest.approx(5e-9 / 0.2 * 1.5707963 * 1e9, rel=1e-3)
    assert values["load_noise_nv"] == pytest.approx(1e-7 / 2.5 * 1e9, rel=2e-3)

    gains.write_text("coupling = 0.98\n")
    bad = run("noise", *args)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "no rf_gain" in bad.stderr
