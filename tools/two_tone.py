#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# two_tone.py   Two-tone IIP3 and operating margins at the locked corners
# ------------------------------------------------------------------------------------------

import argparse
import json
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ample_rx.toml"
LIMITS = "signoff/ample_rx.limits.toml"
SCRATCH = "signoff/scratch_two_tone.toml"
DOCUMENT = "doc/two_tone.rst"
MARGIN_DECK = "build/two_tone/margins.sp"
MARGIN_TABLE = "build/two_tone/margins.txt"
STAGE_DECK = "build/two_tone/stages.sp"
STAGE_TABLE = "build/two_tone/stages.txt"

PIN_DBM = -50
TONES = (401.0e6, 401.25e6)
LO = 400e6
WINDOW = (0.5e-6, 4.5e-6)

# The loops count as settled when the output common mode moves less than this over the
# record, a tenth of the IF tone of about 20 mV at typical.
SETTLED_MV = 2.0

POST = ("python3 -m ample_rx iip3 $SIGNOFF_DIR/two_tone.txt --rf 'v(rfp)' 'v(rfn)' "
        "--out 'v(outp)' 'v(outn)' --lo {lo:g} --tones {first:g} {second:g} "
        "--pin {pin:g} --window {start:g} {stop:g}")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SWITCH_GATES = {"pd", "pdb", "rst"}
MARGIN_BLOCKS = ("cg_stage", "load_cmfb", "bias")
CORE_BLOCKS = ("gm_stage", "fold_mixer")


# ---- Runs --------------------------------------------------------------------------------

@dataclass
class Run:
    bench: str
    corner: str
    out: str
    at: str = ""
    schematic: bool = False
    returncode: int = None
    seconds: float = 0.0
    parts: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def figures(self):
        """Figures of every part of the run, merged."""
        merged = {}
        for figures in self.parts.values():
            merged.update(figures)
        return merged


def run_stamp():
    """Date, commit and tree state of the working copy, for the document."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else None

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("diff", "--name-only", "HEAD")
    untracked = git("ls-files", "--others", "--exclude-standard")
    if changed is None or untracked is None:
        state = "unknown state"
    else:
        files = sorted(set((changed + "\n" + untracked).split()))
        state = "with uncommitted changes to " + ", ".join(files) if files else "clean"
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return date, commit, state


def figures_of(path):
    """name = value lines of a log, the last one of each name kept."""
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def complaints_of(path, limit=3):
    """Lines of a log that say why a run failed."""
    if not path.is_file():
        return []
    keys = ("fail:", "error", "ample_rx ", "timestep too small", "cannot", "not found")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()
             if any(key in line.lower() for key in keys)]
    return lines[-limit:]


SUMMARY = re.compile(r"^[\w.]+=(none|[-+0-9.eE]+(\.\.[-+0-9.eE]+(\(sigma [^)]*\))?)?)$")


def faults_of(bench, text):
    """Runs that signoff sim reports as failed, from its summary lines."""
    faults = []
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        label, summary = line.split(": ", 1)
        summary = re.sub(r",? and \d+ more$", "", summary)
        words = [word.rstrip(",") for word in
                 re.sub(r" ?\(sigma [^)]*\)", "", summary).split()]
        if not words or not all(SUMMARY.match(word) for word in words):
            faults.append(f"{label}: {summary}")
        elif any(word.endswith("=none") for word in words):
            faults.append(f"{label}: a figure is not a number ({summary})")
    return faults


def simulate(config, run, log):
    """One signoff sim of one bench at one corner, in its own folder."""
    # Nominal runs only: the gain and offset benches carry rows with mismatch samples, which
    # would otherwise run at every corner named here.
    command = ["signoff", "sim", config, run.bench, "--corner", run.corner,
               "--out", run.out, "-j", "1", "--samples", "0"]
    if run.at:
        command += ["--at", run.at]
    if run.schematic:
        command.append("--schematic")
    started = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - started
    run.returncode = done.returncode

    # figures of every deck and post script, one part a run folder
    folder = ROOT / run.out / "spec" / run.bench
    for path in sorted(folder.glob("*/run.log")):
        figures = figures_of(path)
        figures.update(figures_of(path.parent / "post.log"))
        run.parts[path.parent.name] = figures

    # runs that signoff calls failed; a missed row alone is judged by the caller
    text = Path(log).read_text(errors="replace")
    run.problems += faults_of(run.bench, text)
    if not run.parts:
        run.problems.append(f"no run folder under {run.out}; "
                            + "; ".join(text.strip().splitlines()[-2:]))
    return run


def simulate_all(config, runs, jobs, logs):
    """Runs side by side, at most jobs at a time, in the given order."""
    logs.mkdir(parents=True, exist_ok=True)

    def one(run):
        name = f"{run.bench}_{run.corner}" + (f"_{run.at}" if run.at else "")
        log = logs / (re.sub(r"[^\w.]+", "_", name) + ".log")
        simulate(config, run, log)
        state = "failed" if run.failed else "done"
        print(f"{run.bench} {run.corner} {run.at}: {state} in {run.seconds:.0f} s", flush=True)
        return run

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


def scratch_config(path, benches):
    """Copy of the sign-off configuration with extra benches (and corners)."""
    text = (ROOT / CONFIG).read_text()
    header = (f"# Generated by tools/{Path(sys.argv[0]).name} from {CONFIG}; "
              "rewritten on every run and kept out of CI.\n")
    (ROOT / path).write_text(header + text.rstrip() + "\n\n" + "\n".join(benches) + "\n")


def locked_corners():
    return [entry["name"] for entry in tomllib.loads((ROOT / LIMITS).read_text())["corner"]]


# ---- Two-tone ----------------------------------------------------------------------------

def two_tone_bench():
    post = POST.format(lo=LO, first=TONES[0], second=TONES[1], pin=PIN_DBM,
                       start=WINDOW[0], stop=WINDOW[1])
    return "\n".join(['[[bench]]', 'name = "two_tone"', 'deck = "benches/two_tone.sp"',
                      f'post = "{post}"', 'minutes = 30', ''])


def record_of(run):
    return ROOT / run.out / "spec" / run.bench / run.corner / "two_tone.txt"


def common_mode_drift(path):
    """Output common mode over the last microsecond of the record minus the first, in mV."""
    from ample_rx.records import read_record

    record = read_record(path, ["v(outp)", "v(outn)"], scale="time")
    time = record.scale
    common = (record["v(outp)"] + record["v(outn)"]) / 2

    def mean(start, stop):
        inside = (time >= start) & (time <= stop)
        return np.trapezoid(common[inside], time[inside]) / (time[inside][-1] - time[inside][0])

    start, stop = WINDOW
    return (mean(stop - 1e-6, stop) - mean(start, start + 1e-6)) * 1000


def remeasure(run):
    """The post line of the bench on a record already written."""
    post = POST.format(lo=LO, first=TONES[0], second=TONES[1], pin=PIN_DBM,
                       start=WINDOW[0], stop=WINDOW[1])
    words = shlex.split(post.replace("$SIGNOFF_DIR", str(record_of(run).parent)))
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    run.parts[run.corner] = figures
    if done.returncode != 0:
        run.problems.append(done.stderr.strip() or f"iip3 exited with status {done.returncode}")


def iip3_row_min():
    """The iip3 row's bound, which the model's figure must meet at every corner."""
    rows = tomllib.loads((ROOT / LIMITS).read_text())["spec"]
    return next(row["min"] for row in rows if row["name"] == "iip3")


def judge_two_tone(run):
    path = record_of(run)
    if path.is_file():
        try:
            run.parts.setdefault(run.corner, {})["cm_drift_mv"] = common_mode_drift(path)
        except Exception as error:
            run.problems.append(f"common mode of {path.name}: {error}")
    for name in ("iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm", "cm_drift_mv"):
        if name not in run.figures:
            run.problems.append(f"no {name}")
    bound = iip3_row_min()
    iip3 = run.figures.get("iip3_dbm")
    if iip3 is not None and not iip3 >= bound:
        run.problems.append(f"IIP3 {iip3:.2f} dBm under the iip3 row's {bound:g} dBm")
    drift = run.figures.get("cm_drift_mv")
    if drift is not None and not abs(drift) < SETTLED_MV:
        run.problems.append(f"not settled: the output common mode moves {drift:.1f} mV "
                            f"over the record, at most {SETTLED_MV:g} mV allowed")


def cell(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def two_tone_document(runs, command, stamp):
    date, commit, state = stamp
    lines = ["Two-Tone Intercept of the Transistors",
             "=====================================",
             "",
             f"These figures come from {command}, run on {date} at commit {commit} "
             f"({state}).",
             "",
             "1. Conditions",
             "-------------",
             "",
             "The two-tone bench drives rx_analog, with rx_core extracted from its layout "
             "and the other blocks as schematics, as the gain bench does (LO, 50 ohm "
             "sources, 200 fF pads, 200 fF loads, RST low) with tones at LO + 1.0 MHz and "
             f"LO + 1.25 MHz, {PIN_DBM} dBm available each. It settles for 0.5 us and then "
             "records one whole period of the 250 kHz spacing (4 us). IIP3 is "
             "Pin + (P(tone) - P(IM3)) / 2 from each IM3 product against its adjacent tone, "
             "and the worse of the two is the figure. The common-mode drift is the output "
             "common mode averaged over the last microsecond of the record minus that over "
             "the first, a check that the loops had settled when the record began. A run "
             f"whose common mode moves by {SETTLED_MV:g} mV or more counts as failed, and so "
             f"does one under the {iip3_row_min():g} dBm of the iip3 row, which the model's "
             "figure must meet. The transistors aim at -15 dBm or better, to leave the "
             "model's row some margin.",
             "",
             "2. Results",
             "----------",
             "",
             "The table gives the intercept at each locked corner, and the wall time of each "
             "run on one core.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - IIP3, lower (dBm)",
             "     - IIP3, upper (dBm)",
             "     - IIP3, worse (dBm)",
             "     - CM drift (mV)",
             "     - Wall time (s)",
             "     - Result"]
    for run in runs:
        figures = run.figures
        result = "failed: " + "; ".join(run.problems) if run.failed else "measured"
        lines += [f"   * - {run.corner}",
                  f"     - {cell(figures.get('iip3_lower_dbm'), 2)}",
                  f"     - {cell(figures.get('iip3_upper_dbm'), 2)}",
                  f"     - {cell(figures.get('iip3_dbm'), 2)}",
                  f"     - {cell(figures.get('cm_drift_mv'), 2)}",
                  f"     - {cell(run.seconds or None, 0)}",
                  f"     - {result}"]
    return "\n".join(lines) + "\n"


# ---- Operating margins -------------------------------------------------------------------

def statements(path):
    """Netlist statements of a file, continuation lines joined, comments dropped."""
    joined = []
    for raw in (ROOT / path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuit(name, path):
    """Instance lines of one subcircuit as token lists."""
    body, inside = [], False
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            body.append(words)
    if not body:
        raise SystemExit(f"two_tone: no subcircuit {name} with instances in {path}")
    return body


def master(words):
    """Subcircuit name of an instance line: the last word before the parameters."""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def margin_devices(with_core):
    """(block, probe path, device kind) of every MOS outside the switches."""
    levels = {master(words): words[0].lower()
              for words in subcircuit("rx_analog", "blocks/rx_analog.sp")}
    places = [(block, f"xdut.{levels[block]}", f"blocks/{block}.sp") for block in MARGIN_BLOCKS]
    if with_core:
        core = {master(words): words[0].lower()
                for words in subcircuit("rx_core", "blocks/rx_core.sp")}
        places += [(block, f"xdut.{levels['rx_core']}.{core[block]}", f"blocks/{block}.sp")
                   for block in CORE_BLOCKS]

    devices = []
    for block, prefix, path in places:
        for words in subcircuit(block, path):
            kind = master(words)
            if kind not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                continue
            if words[2].lower() in SWITCH_GATES:
                continue
            devices.append((block, f"{prefix}.{words[0].lower()}", kind))
    return devices


def margin_deck(devices):
    """The two-tone circuit at its operating point, LO static, with a margin per device."""
    circuit = []
    for line in (ROOT / "benches/two_tone.sp").read_text().splitlines():
        if line.strip().lower().startswith(".control"):
            break
        circuit.append(line.replace(".include ../", ".include ../../"))
    circuit[0] = "* AMPLE-RX operating margins of the signal path, LO static"
    lines = circuit[:1] + ["* Generated by tools/two_tone.py --margins from benches/two_tone.sp"]
    lines += circuit[1:] + [".control", "op"]
    for block, path, kind in devices:
        probe = f"@n.{path}.n{kind}"
        name = "margin_" + path.replace("xdut.", "").replace(".", "_") + "_mv"
        current = name.replace("margin_", "ids_").replace("_mv", "_ua")
        transconductance = name.replace("margin_", "gm_").replace("_mv", "_us")
        lines += [f"let {name} = ({probe}[vds] - {probe}[vdss]) * 1000",
                  f'echo "{name} = $&{name}"',
                  f"let {current} = abs({probe}[ids]) * 1e6",
                  f'echo "{current} = $&{current}"',
                  f"let {transconductance} = {probe}[gm] * 1e6",
                  f'echo "{transconductance} = $&{transconductance}"']
    lines += [".endc", ".end", ""]
    (ROOT / MARGIN_DECK).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / MARGIN_DECK).write_text("\n".join(lines))


def margin_table(devices, runs):
    """Margins in mV, one row per device, worst first."""
    rows = []
    for block, path, kind in devices:
        name = "margin_" + path.replace("xdut.", "").replace(".", "_") + "_mv"
        values = [run.figures.get(name) for run in runs]
        known = [value for value in values if value is not None]
        rows.append((min(known) if known else float("-inf"), block, path, kind, values))
    rows.sort(key=lambda row: row[0])

    width = max(len(path) for _, _, path, _, _ in rows) + 2
    header = f"{'device':<{width}}{'block':<11}{'kind':<6}" + "".join(
        f"{run.corner:>11}" for run in runs)
    lines = ["Vds - Vdsat in mV at the operating point, LO static, worst first "
             "(switches left out)", header]
    for _, block, path, kind, values in rows:
        lines.append(f"{path:<{width}}{block:<11}{kind[-4:]:<6}" + "".join(
            f"{'failed':>11}" if value is None else f"{value:>11.1f}" for value in values))
    return "\n".join(lines) + "\n"


# ---- Per-stage intercepts ----------------------------------------------------------------

# Taps along the signal path: the pair's drain currents and the folding nodes carry the RF
# tones, the quad's outputs, the common-gate currents and the outputs carry the IF tones.
# Device currents need the schematic core, whose device names the extraction drops.
STAGES = [
    ("pair current",       "@n.xdut.xcore.xgm.xm1.nsg13_lv_nmos[ids]",
                           "@n.xdut.xcore.xgm.xm2.nsg13_lv_nmos[ids]", "rf"),
    ("folding nodes",      "v(xdut.xcore.fp)", "v(xdut.xcore.fn)", "rf"),
    ("quad outputs",       "v(xdut.ifp)", "v(xdut.ifn)", "if"),
    ("common-gate current", "@n.xdut.xcg.xm15.nsg13_lv_pmos[ids]",
                            "@n.xdut.xcg.xm16.nsg13_lv_pmos[ids]", "if"),
    ("outputs",            "v(outp)", "v(outn)", "if"),
]


def stage_deck():
    """The two-tone bench recording every tap of STAGES."""
    vectors = " ".join(["v(rfp)", "v(rfn)"] + [name for _, positive, negative, _ in STAGES
                                               for name in (positive, negative)])
    lines = []
    for line in (ROOT / "benches/two_tone.sp").read_text().splitlines():
        line = line.replace(".include ../", ".include ../../")
        if line.startswith("tran "):
            lines.append(f"save {vectors}")
        if line.startswith("wrdata "):
            line = f"wrdata two_tone.txt {vectors}"
            lines += [line, "let points = length(time)", 'echo "record_points = $&points"']
            continue
        lines.append(line)
    lines.insert(1, "* Generated by tools/two_tone.py --stages from benches/two_tone.sp")
    (ROOT / STAGE_DECK).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / STAGE_DECK).write_text("\n".join(lines) + "\n")


def stage_table(runs):
    """Input-referred intercept at each tap, from each IM3 against its adjacent tone."""
    from ample_rx.records import read_record
    from ample_rx.tones import fit_tones

    first, second = TONES
    plans = {"rf": [first, second, 2 * first - second, 2 * second - first]}
    plans["if"] = [abs(frequency - LO) for frequency in plans["rf"]]
    everything = plans["rf"] + plans["if"]
    lines = ["Input-referred IIP3 in dBm at each tap, worse of the two IM3 products"]
    lines.append(f"{'tap':<22}" + "".join(f"{run.corner:>12}" for run in runs))
    found = {}
    for run in runs:
        path = ROOT / run.out / "spec" / run.bench / run.corner / "two_tone.txt"
        if run.failed or not path.is_file():
            continue
        names = [name for _, positive, negative, _ in STAGES for name in (positive, negative)]
        record = read_record(path, names, scale="time")
        for label, positive, negative, band in STAGES:
            tones = fit_tones(record.scale, record[positive] - record[negative], everything,
                              *WINDOW)
            low, high, product_low, product_high = (tones[f] for f in plans[band])
            found[label, run.corner] = PIN_DBM + min(
                20 * np.log10(low / product_low), 20 * np.log10(high / product_high)) / 2
    for label, *_ in STAGES:
        lines.append(f"{label:<22}" + "".join(
            f"{found[label, run.corner]:>12.2f}" if (label, run.corner) in found
            else f"{'failed':>12}" for run in runs))
    return "\n".join(lines) + "\n"


def table_runs(name, deck, corners, schematic, jobs, logs, tabulate, path):
    """One generated deck at each corner, its table printed and written; 1 if a run failed."""
    bench = "\n".join(['[[bench]]', f'name = "{name}"', f'deck = "{deck}"', 'minutes = 30', ''])
    scratch_config(SCRATCH, [two_tone_bench(), bench])
    runs = [Run(name, corner, f"build/signoff/{name}_{corner}", schematic=schematic)
            for corner in corners]
    simulate_all(SCRATCH, runs, jobs, logs)
    table = tabulate(runs)
    for run in runs:
        if run.failed:
            table += f"{run.corner} failed: {'; '.join(run.problems)}\n"
    (ROOT / path).write_text(table)
    print(table, end="")
    return 1 if any(run.failed for run in runs) else 0


# ---- Command line ------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=None,
                        help="corners with commas (default: every locked corner)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (2)")
    parser.add_argument("--margins", action="store_true",
                        help="print operating margins in place of the two-tone run")
    parser.add_argument("--collect", action="store_true",
                        help="measure the records of the last runs again, without simulating")
    parser.add_argument("--stages", action="store_true",
                        help="intercept at each tap of the signal path (schematic core)")
    parser.add_argument("--with-core", action="store_true",
                        help="add gm_stage and fold_mixer to the margins, on the schematic core")
    args = parser.parse_args()
    corners = args.corners.split(",") if args.corners else locked_corners()
    logs = ROOT / "build" / "two_tone"

    if args.margins:
        devices = margin_devices(args.with_core)
        margin_deck(devices)
        return table_runs("margins", MARGIN_DECK, corners, args.with_core, args.jobs, logs,
                          lambda runs: margin_table(devices, runs), MARGIN_TABLE)

    if args.stages:
        stage_deck()
        return table_runs("stages", STAGE_DECK, corners, True, args.jobs, logs, stage_table,
                          STAGE_TABLE)

    runs = [Run("two_tone", corner, f"build/signoff/two_tone_{corner}") for corner in corners]
    stamp = run_stamp()
    times = logs / "seconds.json"
    stamps = logs / "stamp.json"
    if args.collect:
        if stamps.is_file():
            stamp = tuple(json.loads(stamps.read_text()))
        seconds = json.loads(times.read_text()) if times.is_file() else {}
        for run in runs:
            run.seconds = seconds.get(run.corner, 0.0)
            remeasure(run)
    else:
        scratch_config(SCRATCH, [two_tone_bench()])
        simulate_all(SCRATCH, runs, args.jobs, logs)
        times.write_text(json.dumps({run.corner: run.seconds for run in runs}, indent=1))
        stamps.write_text(json.dumps(stamp))
    for run in runs:
        judge_two_tone(run)
    command = "``make two_tone``"
    if args.corners:
        command = f"``tools/two_tone.py --corners {args.corners}``"
    if args.collect:
        command += ", measured again by ``tools/two_tone.py --collect``"
    (ROOT / DOCUMENT).write_text(two_tone_document(runs, command, stamp))
    for run in runs:
        figures = run.figures
        state = "FAILED " + "; ".join(run.problems) if run.failed else ""
        print(f"{run.corner:<10} iip3 {cell(figures.get('iip3_dbm'), 2):>7} dBm "
              f"(lower {cell(figures.get('iip3_lower_dbm'), 2)}, upper "
              f"{cell(figures.get('iip3_upper_dbm'), 2)}) {state}")
    return 1 if any(run.failed for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
