# ------------------------------------------------------------------------------------------
# test_model_runs.py   Decks of the model bench
# ------------------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from ample_rx import modelruns
from ample_rx.errors import MeasureError
from test_bench_copies import RX_ANALOG, differences

ROOT = Path(__file__).resolve().parents[2]
BLOCK_DECKS = ["linearity", "commutation", "load", "release", "zero_if"]

# rx_core's gate-bias and VSS pins, the common-gate pins and the ammeters between them
RENAMES = {("xcore", 2): "gbp", ("xcore", 3): "gbn", ("xcore", 12): "vssc",
           ("xcg", 0): "ifpc", ("xcg", 1): "ifnc", ("xcg", 2): "outpc", ("xcg", 3): "outnc"}
EXTRAS = {"vifp": ("ifp", "ifpc"), "vifn": ("ifn", "ifnc"), "voutp": ("outpc", "outp"),
          "voutn": ("outnc", "outn"), "vpair": ("vssc", "vss")}


def header(tmp_path, vdd=1.2):
    path = tmp_path / "header.sp"
    path.write_text(f".option seed=1\n.temp 25\n.param vdd={vdd}\n")
    return path


# ---- Block decks -------------------------------------------------------------------------

@pytest.mark.parametrize("name", BLOCK_DECKS)
def test_block_deck_keeps_rx_analog_wiring(name, tmp_path):
    # the copy adds the gate-bias pins and VCMI to rx_analog's ports
    deck = (ROOT / "benches" / f"model_{name}.sp").read_text()
    deck = deck.replace("RST PD BIASOK VDD VSS GBP GBN VCMI", "RST PD BIASOK VDD VSS", 1)
    path = tmp_path / "copy.sp"
    path.write_text(deck)
    assert differences(RX_ANALOG, path, "rx_analog_gb", RENAMES, EXTRAS) == []


def test_rewired_block_deck_fails(tmp_path):
    deck = (ROOT / "benches" / "model_linearity.sp").read_text()
    deck = deck.replace("RST PD BIASOK VDD VSS GBP GBN VCMI", "RST PD BIASOK VDD VSS", 1)
    deck = deck.replace("Xcg      IFPC IFNC", "Xcg      IFNC IFPC", 1)
    path = tmp_path / "copy.sp"
    path.write_text(deck)
    assert any(line.startswith("xcg ")
               for line in differences(RX_ANALOG, path, "rx_analog_gb", RENAMES, EXTRAS))


@pytest.mark.parametrize("name", BLOCK_DECKS + ["supply"])
def test_block_deck_includes_no_block(name):
    text = (ROOT / "benches" / f"model_{name}.sp").read_text().lower()
    assert ".include" not in text and ".lib" not in text
    assert not text.startswith(("*", "."))


def test_completed_deck_has_header_and_netlist_after_title(tmp_path):
    text = modelruns.complete("Title\nR1 a 0 1\n.end\n", header(tmp_path), [tmp_path / "n.sp"])
    lines = text.splitlines()
    assert lines[0] == "Title"
    assert lines[1] == f".include {(tmp_path / 'header.sp').resolve()}"
    assert lines[2] == f".include {(tmp_path / 'n.sp').resolve()}"
    with pytest.raises(MeasureError, match="title"):
        modelruns.complete(".include x\n", header(tmp_path), [])


def test_vdd_is_read_from_the_header(tmp_path):
    assert modelruns.vdd_of(header(tmp_path, 1.08)) == pytest.approx(1.08)
    empty = tmp_path / "empty.sp"
    empty.write_text(".temp 25\n")
    with pytest.raises(MeasureError, match="vdd"):
        modelruns.vdd_of(empty)


# ---- Receiver decks ----------------------------------------------------------------------

def test_model_deck_replaces_the_receiver(tmp_path, monkeypatch):
    osdi = tmp_path / "ample_rx.osdi"
    osdi.write_text("")
    monkeypatch.setattr(modelruns, "OSDI", osdi)
    text = modelruns.receiver_deck(ROOT / "benches" / "two_tone.sp", header(tmp_path),
                                   "model_two_tone.txt", "model")
    assert "rx_analog" not in text.replace("* AMPLE-RX", "")
    assert "\nNdut     rfp rfn lop lon outp outn rst pd biasok vdd 0 rxmodel" in \
        text.replace("Ndut rfp", "Ndut     rfp")
    assert f"pre_osdi {osdi}" in text
    assert ".include model_card.sp" in text
    assert "wrdata model_two_tone.txt v(rfp) v(rfn) v(outp) v(outn)" in text
    assert "tran 10p 4.5u 0 20p" in text


def test_model_deck_takes_a_largest_step(tmp_path, monkeypatch):
    osdi = tmp_path / "ample_rx.osdi"
    osdi.write_text("")
    monkeypatch.setattr(modelruns, "OSDI", osdi)
    text = modelruns.receiver_deck(ROOT / "benches" / "two_tone.sp", header(tmp_path),
                                   "model_two_tone.txt", "model", max_step="5p")
    assert "\ntran 5p 4.5u 0 5p\n" in text
    assert "20p" not in text


def test_largest_step_needs_one_tran_line(tmp_path, monkeypatch):
    osdi = tmp_path / "ample_rx.osdi"
    osdi.write_text("")
    monkeypatch.setattr(modelruns, "OSDI", osdi)
    source = (ROOT / "benches" / "two_tone.sp").read_text()
    deck = tmp_path / "two_tone.sp"
    deck.write_text(source.replace("tran 10p 4.5u 0 20p", "tran 10p 4.5u 0 20p\ntran 10p 1u 0 20p"))
    with pytest.raises(MeasureError, match="2 tran lines"):
        modelruns.receiver_deck(deck, header(tmp_path), "model_two_tone.txt", "model",
                                max_step="5p")


def test_model_deck_without_compiled_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelruns, "OSDI", tmp_path / "none.osdi")
    with pytest.raises(MeasureError, match="make model"):
        modelruns.receiver_deck(ROOT / "benches" / "gain.sp", header(tmp_path),
                                "model_gain.txt", "model")


def test_transistor_deck_carries_rx_analog_without_includes(tmp_path):
    text = modelruns.receiver_deck(ROOT / "benches" / "gain.sp", header(tmp_path),
                                   "gain.txt", "transistor", tmp_path / "cells.sp")
    assert ".subckt rx_analog RFP RFN LOP LON OUTP OUTN RST PD BIASOK VDD VSS" in text
    assert "cg_stage.sp" not in text and "../blocks" not in text
    assert f".include {(tmp_path / 'cells.sp').resolve()}" in text
    assert "wrdata gain.txt v(rfp) v(rfn) v(outp) v(outn)" in text


def test_deck_with_two_receivers_fails(tmp_path):
    source = (ROOT / "benches" / "gain.sp").read_text()
    line = "Xdut     rfp rfn lop lon outp outn rst pd biasok vdd 0        rx_analog"
    assert line in source
    deck = tmp_path / "gain.sp"
    deck.write_text(source.replace(line, line + "\n" + line.replace("Xdut", "Xtwo"), 1))
    with pytest.raises(MeasureError, match="2 rx_analog instance"):
        modelruns.receiver_deck(deck, header(tmp_path), "gain.txt", "transistor",
                                tmp_path / "cells.sp")


def test_zero_if_model_deck_replaces_the_circuit(tmp_path, monkeypatch):
    monkeypatch.setattr(modelruns, "OSDI", tmp_path / "ample_rx.osdi")
    source = (ROOT / "benches" / "model_zero_if.sp").read_text()
    text = modelruns.model_block_deck(source, tmp_path / "card.sp")
    lines = text.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1] == f".include {(tmp_path / 'card.sp').resolve()}"
    assert "rx_analog_gb" not in text and "VGBP" not in text and "VGBN" not in text
    assert "Ndut rfp rfn lop lon outp outn rst pd biasok vdd 0 rxmodel" in lines
    assert f"pre_osdi {tmp_path / 'ample_rx.osdi'}" in lines
    assert "tran 10p 310n 0 5p" in lines


def test_zero_if_deck_with_two_receivers_fails(tmp_path):
    source = (ROOT / "benches" / "model_zero_if.sp").read_text()
    line = next(line for line in source.splitlines() if line.startswith("Xdut"))
    twice = source.replace(line, line + "\n" + line.replace("Xdut", "Xdut2"), 1)
    with pytest.raises(MeasureError, match="2 receiver instance"):
        modelruns.model_block_deck(twice, tmp_path / "card.sp")


# ---- Command line ------------------------------------------------------------------------

def command(*words, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "ample_rx", *words], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_model_params_with_missing_netlist_fails(tmp_path):
    done = command("model-params", "--header", str(header(tmp_path)),
                   "--netlist", str(tmp_path / "none.sp"), "--dir", str(tmp_path / "run"))
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert " = " not in done.stdout


def test_model_bench_without_signoff_variables_fails(tmp_path):
    cleared = {name: "" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER")}
    done = command("model-bench", env=cleared)
    assert done.returncode != 0
    assert "unset" in done.stderr
