# ------------------------------------------------------------------------------------------
# modelruns.py   Block runs, model card and model bench
# ------------------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ample_rx import model
from ample_rx.errors import MeasureError
from ample_rx.gain import conversion_gain
from ample_rx.iip3 import intercept
from ample_rx.records import read_record

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
RX_ANALOG = ROOT / "blocks" / "rx_analog.sp"
OSDI = ROOT / "build" / "model" / "ample_rx.osdi"
VERILOG_A = ROOT / "model" / "ample_rx.va"

CARD = "model_card.sp"
MODEL_NAME = "rxmodel"
RUN_SECONDS = 900           # guard against a hung simulator, never reached by a sane run

# gain bench: RF at LO + 2 MHz, read over its last half microsecond
GAIN_RF = 402e6
GAIN_IF = 2e6
GAIN_WINDOW = (0.15e-6, 0.65e-6)

# The model's outputs carry the commuted current's products at the LO's odd harmonics with
# only the limiter's load to filter them, and at the deck's 20 ps largest step their
# integration error lands IM3 products far above the converged ones (model at tt, revision
# 0c7bc3f: -27.56 dBm at 20 ps, -13.11 dBm at 10 ps, -12.23 dBm at 5 ps and at 2.5 ps).
MODEL_TWO_TONE_STEP = "5p"

# two-tone bench: -50 dBm a tone, one whole period of the spacing after 0.5 us
LO = 400e6
TONES = (401e6, 401.25e6)
PIN_DBM = -50
TWO_TONE_WINDOW = (0.5e-6, 4.5e-6)

# the load's fit window, past the outputs' swing in the two-tone and gain benches
LOAD_SWING = 0.2

# zero-IF run: 10 ns with the LO alone, then six 50 ns steps (benches/model_zero_if.sp)
ZERO_IF_FIRST = 10e-9
ZERO_IF_STEP = 50e-9
ZERO_IF_MODEL_STEP = "5p"     # the model's sharp edges need a finer step than the circuit

RF = ("v(rfp)", "v(rfn)")
OUT = ("v(outp)", "v(outn)")

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"run simulation\(s\) aborted|no such vector|cannot", re.IGNORECASE)


# ---- Simulation --------------------------------------------------------------------------

def complete(deck, header, includes, title=None):
    """A bench deck with the corner's header and the given includes after its title line."""
    lines = deck.splitlines()
    if not lines or lines[0].startswith((".", "+")):
        raise MeasureError("deck has no title line")
    first = title or lines[0]
    body = [f".include {Path(header).resolve()}"]
    body += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join([first] + body + lines[1:]) + "\n"


def simulate(deck_path, log_path):
    """ngspice in batch in the deck's folder; the log's text, or MeasureError on a failure."""
    deck_path = Path(deck_path)
    log_path = Path(log_path)
    notes_path = log_path.with_suffix(".err")
    started = time.monotonic()

    # ngspice's notes go to stderr, unbuffered, and would split the deck's echoed rows
    with open(log_path, "w") as log, open(notes_path, "w") as notes:
        try:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                  stdout=log, stderr=notes, timeout=RUN_SECONDS)
        except FileNotFoundError:
            raise MeasureError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck_path.name} ran past {RUN_SECONDS} s") from None
    text = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{deck_path.name}: ngspice exited with {done.returncode} "
                           f"(see {log_path})")
    everything = text + "\n" + notes_path.read_text(errors="replace")
    failures = [line.strip() for line in everything.splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasureError(f"{deck_path.name}: {failures[0]} (see {log_path})")
    return text, time.monotonic() - started


def block_run(name, header, netlist, folder):
    """Complete and run benches/model_NAME.sp in folder; the log's text."""
    source = BENCHES / f"model_{name}.sp"
    if not source.is_file():
        raise MeasureError(f"block deck {source} is missing")
    deck = Path(folder) / f"model_{name}.sp"
    deck.write_text(complete(source.read_text(), header, [netlist]))
    text, _ = simulate(deck, Path(folder) / f"model_{name}.log")
    return text


# ---- Parameters --------------------------------------------------------------------------

def vdd_of(header):
    """Supply of the corner from the header's .param vdd line."""
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$",
                       Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{header}: no single '.param vdd=' line")
    return float(found[0])


def linearity_parameters(folder, log):
    transfer = model.read_table(Path(folder) / "transfer.txt",
                                ["i(v.xdut.voutp)", "i(v.xdut.voutn)",
                                 "i(v.xdut.vifp)", "i(v.xdut.vifn)",
                                 "v(outp)", "v(outn)"])
    offset = transfer.scale
    output = transfer["i(v.xdut.voutp)"] - transfer["i(v.xdut.voutn)"]
    quad = transfer["i(v.xdut.vifp)"] - transfer["i(v.xdut.vifn)"]
    if np.max(offset) < 0.05 or np.min(offset) > -0.05:
        raise MeasureError("the transfer sweep does not reach +-50 mV")
    gm, gm3 = model.fit_transfer(offset, output)
    quad_slope, _ = model.linear_and_cubic(offset, quad)

    # reset switch, with the load across it
    zero = int(np.argmin(np.abs(offset)))
    vod = transfer["v(outp)"] - transfer["v(outn)"]
    shorted, _ = model.linear_and_cubic(output / 2, vod)

    # division at the LO frequency against the DC pair current
    points = model.read_points(log, "division_point", 5)
    pins = model.read_points(log, "pin_current", 3)
    at = points[:, 0]
    low = points[:, 1] + 1j * points[:, 2]
    high = points[:, 3] + 1j * points[:, 4]
    pair = np.interp(at, offset, output - output[zero])
    if len(at) < 7 or np.max(at) < 0.05 or np.min(at) > -0.05:
        raise MeasureError("the division runs do not cover +-50 mV")
    division, division3 = model.fit_division(pair, low, high)
    middle = int(np.argmin(np.abs(at)))
    couple = model.coupling(low[middle], quad_slope)

    # each pin against VSS, driven with half the differential voltage
    pin = pins[int(np.argmin(np.abs(pins[:, 0])))]
    admittance = -(pin[1] + 1j * pin[2]) / 0.5
    cin = admittance.imag / (2 * math.pi * model.LO_FREQUENCY)
    if not cin > 0:
        raise MeasureError(f"RF pin capacitance is {cin:.4g} F, not positive")
    return dict(cin=cin, couple=couple, gm=gm, gm3=gm3, div=division, div3=division3,
                shorted=shorted)


def commutation_parameters(folder, vdd):
    names = ["i(v.xdut.voutp)", "i(v.xdut.voutn)"]
    driven = model.read_table(Path(folder) / "commutation.txt", names)
    still = model.read_table(Path(folder) / "commutation_zero.txt", names)
    if len(driven.scale) != len(still.scale) or np.any(driven.scale != still.scale):
        raise MeasureError("the two commutation sweeps do not share their points")
    current = ((driven[names[0]] - driven[names[1]]) - (still[names[0]] - still[names[1]]))
    return dict(wlo=model.fit_commutation(driven.scale * vdd, current))


def load_parameters(folder, shorted):
    dc = model.read_table(Path(folder) / "load_dc.txt", ["v(outp)", "v(outn)"])
    current = dc.scale * 1e-6
    vod = dc["v(outp)"] - dc["v(outn)"]
    vcm = (dc["v(outp)"] + dc["v(outn)"]) / 2
    rload, gload3, vcmo, vos = model.fit_load(current, vod, vcm, LOAD_SWING)

    ac = model.read_table(Path(folder) / "load_ac.txt", ["v(outp)", "v(outn)"],
                          complex_pairs=True)
    impedance = (ac["v(outp)"] - ac["v(outn)"]) / 0.5
    cout = model.fit_pole(ac.scale, impedance, rload)

    common = model.read_table(Path(folder) / "load_cm.txt", ["v(outp)", "v(outn)"],
                              complex_pairs=True)
    rcm = float(abs((common["v(outp)"][0] + common["v(outn)"][0]) / 2))
    if not rcm > 0:
        raise MeasureError("common-mode output resistance is zero")
    rrst = model.parallel_part(shorted, rload)
    return dict(rload=rload, gload3=gload3, cout=cout, vcmo=vcmo, rcm=rcm, vos=vos,
                rrst=rrst)


def powerdown_parameters(log, rload):
    points = model.read_points(log, "powerdown_point", 3)
    current, outp, outn = points[0]
    if not current > 0:
        raise MeasureError("no current injected into the outputs in power-down")
    side = (outp - outn) / 2 / current
    return dict(rpd=model.parallel_part(side, rload / 2))


def release_parameters(folder, vdd):
    record = model.read_table(Path(folder) / "release.txt",
                              ["v(pd)", "v(biasok)", "i(vdd)", "i(v.xdut.vpair)"])
    idd, iddpd, tok, tsettle, tpd = model.fit_release(
        record.scale, record["v(pd)"], record["v(biasok)"], record["i(v.xdut.vpair)"],
        record["i(vdd)"], vdd)
    return dict(idd=idd, iddpd=iddpd, tok=tok, tsettle=tsettle, tpd=tpd)


def supply_parameters(folder):
    record = model.read_table(Path(folder) / "supply.txt", ["v(vdd)", "v(biasok)"])
    return dict(vddok=model.fit_supply_threshold(record["v(vdd)"], record["v(biasok)"]))


def zero_if_of(path):
    record = model.read_table(path, ["v(icos)", "v(isin)", "v(outp)", "v(outn)"])
    return model.fit_zero_if(record.scale, record["v(icos)"], record["v(isin)"],
                             record["v(outp)"] - record["v(outn)"], ZERO_IF_FIRST,
                             ZERO_IF_STEP)


def model_block_deck(text, card):
    """The zero-IF block deck around the model: the circuit and its gate-bias sources are
    replaced by the model's instance, and the time step is refined."""
    lines = text.splitlines()
    opened = [index for index, line in enumerate(lines)
              if re.match(r"^\.subckt\s+rx_analog_gb\s", line, re.IGNORECASE)]
    closed = [index for index, line in enumerate(lines)
              if re.match(r"^\.ends\s+rx_analog_gb\s*$", line, re.IGNORECASE)]
    instances = [index for index, line in enumerate(lines)
                 if re.match(r"^x\S*\s.*\srx_analog_gb\s*$", line, re.IGNORECASE)]
    biases = [index for index, line in enumerate(lines)
              if re.match(r"^vgb[pn]\s", line, re.IGNORECASE)]
    runs = [index for index, line in enumerate(lines)
            if re.match(r"^tran\s+\S+\s+\S+\s+0\s+\S+\s*$", line, re.IGNORECASE)]
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    for what, found, wanted in (("subcircuit", opened, 1), ("subcircuit end", closed, 1),
                                ("receiver instance", instances, 1),
                                ("gate-bias source", biases, 2), ("tran", runs, 1),
                                (".control", controls, 1)):
        if len(found) != wanted:
            raise MeasureError(f"zero-IF deck: {len(found)} {what} lines, {wanted} expected")

    nets = lines[instances[0]].split()[1:12]
    lines[instances[0]] = " ".join(["Ndut"] + nets + [MODEL_NAME])
    words = lines[runs[0]].split()
    lines[runs[0]] = " ".join(words[:-1] + [ZERO_IF_MODEL_STEP])
    lines.insert(controls[0] + 1, f"pre_osdi {OSDI}")
    drop = set(range(opened[0], closed[0] + 1)) | set(biases)
    kept = [line for index, line in enumerate(lines) if index not in drop]
    return "\n".join(kept[:1] + [f".include {Path(card).resolve()}"] + kept[1:]) + "\n"


def model_zero_if(header, folder, values, dswing):
    """Gain and cubic ratio of the model in the zero-IF block deck, with dswing set."""
    if not OSDI.is_file() or OSDI.stat().st_mtime < VERILOG_A.stat().st_mtime:
        raise MeasureError(f"{OSDI} is missing or older than {VERILOG_A}; run make model")
    folder = Path(folder)
    tag = "zero_if_model"
    card = folder / f"{tag}_card.sp"
    card.write_text(model.model_card(dict(values, dswing=dswing), MODEL_NAME))
    text = (BENCHES / "model_zero_if.sp").read_text().replace("zero_if.txt", f"{tag}.txt")
    deck = folder / f"{tag}.sp"
    deck.write_text(complete(model_block_deck(text, card), header, []))
    simulate(deck, deck.with_suffix(".log"))
    return zero_if_of(folder / f"{tag}.txt")


def swing_parameters(header, folder, values):
    """dswing, so that the model's zero-IF cubic ratio meets the circuit's."""
    _, target = zero_if_of(Path(folder) / "zero_if.txt")
    gain, plain = model_zero_if(header, folder, values, 0.0)

    # dswing stands for a loss, so an excess of the circuit's cubic over the model's
    # (expansion, within the run's scatter at the cool corners) leaves it at zero
    if target >= plain:
        return dict(dswing=0.0)

    # the load turns dswing into a cubic of 3/4 dswing G^2 at the pins; one secant step
    # takes up what the output pole and the load's own cubic leave
    guess = 4 / 3 * (target - plain) / gain ** 2
    _, moved = model_zero_if(header, folder, values, guess)
    if abs(moved - plain) < 0.1 * abs(target - plain):
        raise MeasureError(f"dswing={guess:.4g} moves the model's zero-IF cubic from "
                           f"{plain:.4g} only to {moved:.4g} /V^2")
    dswing = guess * (target - plain) / (moved - plain)
    _, reached = model_zero_if(header, folder, values, dswing)
    if abs(reached - target) > 0.05 * abs(target) + 1:
        raise MeasureError(f"the model's zero-IF cubic is {reached:.4g} /V^2, the circuit's "
                           f"{target:.4g} /V^2")
    return dict(dswing=dswing)


def model_parameters(header, netlist, folder):
    """Every parameter of the model from the block runs; writes the card in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} is missing")
    vdd = vdd_of(header)

    # The zero-IF run takes about as long as the other five together and shares nothing with
    # them, so it runs beside them as a second ngspice process.
    values = {}
    with ThreadPoolExecutor(max_workers=1) as pool:
        zero_if_run = pool.submit(block_run, "zero_if", header, netlist, folder)
        log = block_run("linearity", header, netlist, folder)
        linear = linearity_parameters(folder, log)
        shorted = linear.pop("shorted")
        values.update(linear)
        block_run("commutation", header, netlist, folder)
        values.update(commutation_parameters(folder, vdd))
        log = block_run("load", header, netlist, folder)
        values.update(load_parameters(folder, shorted))
        values.update(powerdown_parameters(log, values["rload"]))
        block_run("release", header, netlist, folder)
        values.update(release_parameters(folder, vdd))
        block_run("supply", header, netlist, folder)
        values.update(supply_parameters(folder))
        zero_if_run.result()
    values.update(swing_parameters(header, folder, values))

    card = ["* Model card of rx_analog, written by python3 -m ample_rx model-params",
            model.model_card(values, MODEL_NAME)]
    (folder / CARD).write_text("\n".join(card))
    return values


# ---- Receiver decks ----------------------------------------------------------------------

def receiver_deck(source, header, record, receiver, netlist=None, max_step=None):
    """A bench deck around rx_analog with its receiver as the model or the transistors."""
    text = Path(source).read_text()
    lines = text.splitlines()
    if max_step:
        runs = [index for index, line in enumerate(lines)
                if re.match(r"^\s*tran\s+\S+\s+\S+\s+0\s+\S+\s*$", line, re.IGNORECASE)]
        if len(runs) != 1:
            raise MeasureError(f"{source}: {len(runs)} tran lines with a largest step, one expected")
        words = lines[runs[0]].split()
        lines[runs[0]] = " ".join([words[0], max_step, words[2], "0", max_step])
    includes = [index for index, line in enumerate(lines)
                if re.match(r"^\s*\.include\s+\S*rx_analog\.sp\s*$", line, re.IGNORECASE)]
    instances = [index for index, line in enumerate(lines)
                 if re.match(r"^\s*x\S*\s.*\srx_analog\s*$", line, re.IGNORECASE)]
    writes = [index for index, line in enumerate(lines)
              if re.match(r"^\s*wrdata\s", line, re.IGNORECASE)]
    controls = [index for index, line in enumerate(lines)
                if line.strip().lower() == ".control"]
    for what, found in (("rx_analog include", includes), ("rx_analog instance", instances),
                        ("wrdata", writes), (".control", controls)):
        if len(found) != 1:
            raise MeasureError(f"{source}: {len(found)} {what} lines, one expected")

    words = lines[writes[0]].split()
    lines[writes[0]] = " ".join(["wrdata", record] + words[2:])

    if receiver == "model":
        if not OSDI.is_file():
            raise MeasureError(f"{OSDI} is missing; run make model")
        if OSDI.stat().st_mtime < VERILOG_A.stat().st_mtime:
            raise MeasureError(f"{OSDI} is older than {VERILOG_A}; run make model")
        nets = lines[instances[0]].split()[1:-1]
        lines[instances[0]] = " ".join(["Ndut"] + nets + [MODEL_NAME])
        lines[includes[0]] = f".include {CARD}"
        lines.insert(controls[0] + 1, f"pre_osdi {OSDI}")
        return complete("\n".join(lines), header, [])

    wiring = [line for line in RX_ANALOG.read_text().splitlines()
              if not re.match(r"^\s*\.include\s", line, re.IGNORECASE)]
    lines[includes[0]] = "\n".join(wiring)
    return complete("\n".join(lines), header, [netlist])


def run_receiver(source, header, folder, record, receiver, netlist=None, max_step=None):
    folder = Path(folder)
    deck = folder / Path(record).with_suffix(".sp").name
    deck.write_text(receiver_deck(source, header, record, receiver, netlist, max_step))
    _, seconds = simulate(deck, deck.with_suffix(".log"))
    return folder / record, seconds


def gain_of(path):
    record = read_record(path, list(RF + OUT), scale="time")
    return conversion_gain(record, RF, OUT, GAIN_RF, GAIN_IF, *GAIN_WINDOW)


def iip3_of(path):
    record = read_record(path, list(RF + OUT), scale="time")
    return intercept(record, RF, OUT, LO, TONES, PIN_DBM, *TWO_TONE_WINDOW).iip3_dbm


def model_bench(header, netlist, folder, vdd):
    """Model IIP3, model and transistor gain at one corner; figures in print order."""
    if abs(vdd_of(header) - float(vdd)) > 1e-6:
        raise MeasureError(f"{header} sets vdd={vdd_of(header):g}, the corner {vdd} V")

    # The transistors' gain run is the longest, and shares nothing with the block runs, so it
    # runs beside them as a second ngspice process.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(run_receiver, BENCHES / "gain.sp", header, folder,
                                     "gain.txt", "transistor", netlist)
        values = model_parameters(header, netlist, folder)
        two_tone, _ = run_receiver(BENCHES / "two_tone.sp", header, folder,
                                   "model_two_tone.txt", "model", max_step=MODEL_TWO_TONE_STEP)
        iip3 = iip3_of(two_tone)
        model_gain, _ = run_receiver(BENCHES / "gain.sp", header, folder,
                                     "model_gain.txt", "model")
        gain_model = gain_of(model_gain)
        transistor_gain, _ = transistor_run.result()
    gain_transistor = gain_of(transistor_gain)

    figures = [("iip3_dbm", iip3),
               ("gain_error_db", abs(gain_model - gain_transistor)),
               ("model_gain_db", gain_model),
               ("transistor_gain_db", gain_transistor)]
    figures += [(key, values[key]) for key, _, _ in model.PARAMETERS]
    return figures


def environment(names):
    """Values of signoff's variables; MeasureError when one is unset."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("unset: " + ", ".join(missing))
    return [os.environ[name] for name in names]
