#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# crossings.py   Shortest bench of each block at crossing corners
# ------------------------------------------------------------------------------------------

import argparse
import sys
import tomllib

from two_tone import (LIMITS, ROOT, Run, cell, run_stamp, scratch_config, simulate_all)

SCRATCH = "signoff/scratch_crossings.toml"
DOCUMENT = "doc/crossings.rst"

# ---- Corners -----------------------------------------------------------------------------

# name               process  passives  temp  vdd
CROSSINGS = [
    ("cross_ss_bcs_cold", "ss",  "bcs",   -20,  1.08),
    ("cross_ss_wcs_hot",  "ss",  "wcs",    85,  1.08),
    ("cross_ff_bcs_hot",  "ff",  "bcs",    85,  1.08),
    ("cross_ff_bcs_cold", "ff",  "bcs",   -20,  1.08),
    ("cross_ff_wcs_hot",  "ff",  "wcs",    85,  1.08),
    ("cross_fs_bcs_hot",  "fs",  "bcs",    85,  1.08),
    ("cross_sf_wcs_cold", "sf",  "wcs",   -20,  1.08),
]

WHY = {
    "cross_ss_bcs_cold": "slow MOS against low-ohmic passives, cold",
    "cross_ss_wcs_hot":  "slow MOS with high-ohmic passives, hot",
    "cross_ff_bcs_hot":  "fast MOS with low-ohmic passives, hot, at the low supply",
    "cross_ff_bcs_cold": "fast MOS with low-ohmic passives, cold",
    "cross_ff_wcs_hot":  "fast MOS against high-ohmic passives, hot",
    "cross_fs_bcs_hot":  "fast NMOS against slow PMOS, hot, low-ohmic passives",
    "cross_sf_wcs_cold": "slow NMOS against fast PMOS, cold, high-ohmic passives",
}

# bench      blocks it stands for
BENCHES = [
    ("startup",  "bias"),
    ("gain",     "gm_stage, fold_mixer, cg_stage"),
    ("cmfb",     "load_cmfb"),
    ("headroom", "whole signal path at 1.08 V"),
]


def corner_entries():
    entries = []
    for name, process, passives, temp, vdd in CROSSINGS:
        entries += ["[[corner]]", f'name = "{name}"', f'process = "{process}"',
                    f"vdd = {vdd}", f"temp = {temp}", f'res = "{passives}"',
                    f'cap = "{passives}"', f'hbt = "{passives}"', ""]
    return "\n".join(entries)


# ---- Failed runs -------------------------------------------------------------------------

# ---- Limits ------------------------------------------------------------------------------

def limit_rows():
    """Binding rows of the locked limits, by bench figure."""
    rows = {}
    for row in tomllib.loads((ROOT / LIMITS).read_text())["spec"]:
        if row.get("stretch"):
            continue
        bench, _, figure = row["figure"].partition(".")
        rows.setdefault((bench, figure), []).append(row)
    return rows


def bound(row):
    words = []
    if "min" in row:
        words.append(f">= {row['min']:g}")
    if "max" in row:
        words.append(f"<= {row['max']:g}")
    return " and ".join(words)


def within(row, value):
    return (value >= row.get("min", float("-inf"))) and (value <= row.get("max", float("inf")))


def judge(runs, rows):
    """Cells of corner x bench, each a list of (text, failed), and the failure list."""
    table, failures = {}, []
    for run in runs:
        entries = []
        figures_by_part = run.parts or {run.corner: {}}
        for part, figures in sorted(figures_by_part.items()):
            where = part.replace(run.corner, "").replace("_", " ").strip()
            for (bench, figure), limits in sorted(rows.items()):
                if bench != run.bench:
                    continue
                for row in limits:
                    label = f"{figure}{' at ' + where if where else ''}"
                    value = figures.get(figure)
                    if value is None:
                        entries.append((f"{label}: missing", True))
                        failures.append(f"{run.corner} {run.bench} {label}: not printed")
                    elif within(row, value):
                        entries.append((f"{label} = {value:.4g} (pass)", False))
                    else:
                        entries.append((f"{label} = {value:.4g} (FAIL, {row['name']} "
                                        f"{bound(row)})", True))
                        failures.append(f"{run.corner} {run.bench} {label} = {value:.4g}, "
                                        f"row {row['name']} needs {bound(row)}")
        for problem in run.problems:
            entries.append((f"run failed: {problem}", True))
            failures.append(f"{run.corner} {run.bench}: {problem}")
        table[(run.corner, run.bench)] = entries
    return table, failures


# ---- Document ----------------------------------------------------------------------------

def document(runs, table, failures, command, stamp):
    date, commit, state = stamp
    lines = ["Crossing Corners",
             "================",
             "",
             f"These figures come from ``{command}``, run on {date} at commit {commit} "
             f"({state}).",
             "",
             "1. Corners",
             "----------",
             "",
             "At the low supply (1.08 V) the slow, fast and passive corners and the two "
             "temperature ends give eight combinations. The locked corners slow, slow_hot and "
             "fast_cold hold three of them, and the first five crossings below hold the other "
             "five. The last two cross the NMOS against the PMOS corner (fs is fast NMOS with "
             "slow PMOS, sf the reverse). Every crossing sets rhigh, MIM and HBT to the same "
             "passive corner. Every run simulates rx_core from its extracted layout and the "
             "other blocks from their schematics.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - MOS",
             "     - Passives",
             "     - Temperature (C)",
             "     - VDD (V)",
             "     - Purpose"]
    for name, process, passives, temp, vdd in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {passives}",
                  f"     - {temp}", f"     - {vdd:.2f}", f"     - {WHY[name]}"]
    lines += ["",
              "2. Benches",
              "----------",
              "",
              "Each block runs its shortest bench that has a row at every corner, once at every "
              "crossing. The startup bench runs at 1.08 V and 1.32 V and the headroom bench at "
              "1.08 V, as their rows ask.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Bench",
              "     - Blocks"]
    for bench, blocks in BENCHES:
        lines += [f"   * - {bench}", f"     - {blocks}"]
    lines += ["",
              "3. Results",
              "----------",
              "",
              "The table gives every figure that a locked row judges, against that row's limit "
              "from the locked limits.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Corner"]
    lines += [f"     - {bench}" for bench, _ in BENCHES]
    for name, *_ in CROSSINGS:
        lines.append(f"   * - {name}")
        for bench, _ in BENCHES:
            entries = table.get((name, bench))
            text = "not run" if entries is None else "; ".join(entry for entry, _ in entries)
            lines.append(f"     - {text or 'no row'}")
    lines += ["", "4. Failures", "-----------", ""]
    if failures:
        lines += ["The following crossing results fail a locked limit or did not run.", ""]
        lines += [f"- {failure}" for failure in failures]
    else:
        lines += ["Every crossing result lies within its locked limit."]
    lines += ["", "The wall time of each run on one core is listed below.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {bench} (s)" for bench, _ in BENCHES]
    seconds = {(run.corner, run.bench): run.seconds for run in runs}
    for name, *_ in CROSSINGS:
        lines.append(f"   * - {name}")
        lines += [f"     - {cell(seconds.get((name, bench)), 0)}" for bench, _ in BENCHES]
    return "\n".join(lines) + "\n"


# ---- Command line ------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Crossing runs of each block's bench.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (2)")
    parser.add_argument("--corners", default=None, help="some crossings, with commas")
    parser.add_argument("--benches", default=None, help="some benches, with commas")
    args = parser.parse_args()
    names = [name for name, *_ in CROSSINGS]
    corners = args.corners.split(",") if args.corners else names
    benches = args.benches.split(",") if args.benches else [bench for bench, _ in BENCHES]
    if unknown := sorted(set(corners) - set(names)):
        raise SystemExit(f"crossings: unknown corners {', '.join(unknown)}")

    scratch_config(SCRATCH, [corner_entries()])
    runs = [Run(bench, corner, f"build/signoff/crossings_{corner}_{bench}")
            for corner in corners for bench in benches]
    stamp = run_stamp()
    logs = ROOT / "build" / "crossings"
    simulate_all(SCRATCH, runs, args.jobs, logs)
    table, failures = judge(runs, limit_rows())

    command = "make crossings"
    if args.corners or args.benches:
        command = "tools/crossings.py" + (f" --corners {args.corners}" if args.corners else "") \
                  + (f" --benches {args.benches}" if args.benches else "")
    (ROOT / DOCUMENT).write_text(document(runs, table, failures, command, stamp))
    for failure in failures:
        print("FAIL", failure)
    print(f"{len(failures)} crossing failures; {DOCUMENT} written")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
