#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# operating_points.py   Main devices' operating points from the margin runs
# ------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = tables.ROOT
MARGIN_RUN = "build/signoff/margins_{corner}"
COMMAND = "python3 tools/two_tone.py --margins --with-core"
CORE_FILES = ("blocks/rx_core.sp", "blocks/gm_stage.sp", "blocks/fold_mixer.sp")

# Main devices: block, instance, role. Paths follow tools/two_tone.py's figure names.
DEVICES = [
    ("gm_stage",   "xm1",  "input pair, one side"),
    ("gm_stage",   "xm3",  "cascode"),
    ("gm_stage",   "xm0",  "tail"),
    ("fold_mixer", "xm5",  "folding source"),
    ("fold_mixer", "xm9",  "quad switch, on (LOP low)"),
    ("fold_mixer", "xm10", "quad switch, off (LON high)"),
    ("cg_stage",   "xm15", "common-gate device"),
    ("load_cmfb",  "xm17", "sink cascode"),
    ("load_cmfb",  "xm19", "fixed sink"),
    ("load_cmfb",  "xm21", "controlled sink"),
    ("load_cmfb",  "xm23", "CM amplifier tail"),
    ("load_cmfb",  "xm24", "CM amplifier sense input"),
    ("bias",       "xma12", "multiplier unit, drain level"),
    ("bias",       "xmb12", "multiplier K = 4 device, drain level"),
    ("bias",       "xmpb4", "VBP diode, drain level"),
    ("bias",       "xmf",  "VCMI follower output"),
    ("bias",       "xms",  "start-up injector"),
]
PREFIX = {"gm_stage": "xcore_xgm", "fold_mixer": "xcore_xmix", "cg_stage": "xcg",
          "load_cmfb": "xload", "bias": "xbias"}


def sizes_of(folder):
    """W, L and fingers of every instance in a run's netlists, by (subcircuit, name)."""
    sizes = {}
    for path in sorted((folder / "netlists").glob("*.spice")):
        block = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                block = words[1].lower()
            elif words[0].lower() == ".ends":
                block = None
            elif block:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                sizes[block, words[0].lower()] = values
    return sizes


def size_text(values):
    if "w" not in values or "l" not in values:
        return None
    text = f"{values['w'].rstrip('u')} / {values['l'].rstrip('u')}"
    return text + (f", {values['ng']} fingers" if "ng" in values else "")


def core_matches(folder, origin, problems):
    """The margin run's schematic core against the sign-off revision's core files."""
    path = folder / "netlists/rx_core.schematic.spice"
    if not path.is_file():
        problems.add(path, "schematic core of the margin run")
        return
    if not origin["revision"]:
        problems.add(path, "the sign-off run matches no revision, so the core cannot be compared")
        return
    expected = []
    for name in CORE_FILES:
        text = tables.git("show", f"{origin['revision']}:{name}").decode(errors="replace")
        expected += tables.circuit_text(text).splitlines()
    found = tables.circuit_text(path.read_text()).splitlines()
    if sorted(expected) != sorted(found):
        problems.add(path, f"the schematic core differs from {', '.join(CORE_FILES)} at "
                     f"revision {origin['revision']}; rerun {COMMAND}")


def cell(figures, path, problems, log):
    values = []
    for kind, unit in (("ids", "ua"), ("gm", "us"), ("margin", "mv")):
        name = f"{kind}_{path}_{unit}"
        value = tables.number(figures.get(name))
        if value is None:
            return problems.add(log, f"no numeric {name}")
        values.append(value)
    current, transconductance, margin = values
    current = 0.0 if abs(current) < 5e-4 else current
    transconductance = 0.0 if abs(transconductance) < 5e-3 else transconductance
    return (f"| {current:.3g} uA\n       | {transconductance:.3g} uS\n"
            f"       | {margin:.0f} mV")


def main():
    parser = argparse.ArgumentParser(description="Operating points of the main devices")
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build/signoff/ample_rx",
                        help="sign-off run whose netlists the margin runs must share")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc/operating_points.rst")
    parser.add_argument("--draft", action="store_true",
                        help="write anyway, marking each missing input, and exit 0")
    args = parser.parse_args()
    run = args.run.resolve()
    problems = tables.Problems()
    if not (run / "report.json").is_file():
        print(f"operating_points.py: {tables.relative(run / 'report.json')}: not found",
              file=sys.stderr)
        return 1
    origin = tables.provenance(run)
    corners = [corner["name"] for corner in tables.locked_corners()]

    # figures and netlists of each margin run
    figures, sizes = {}, {}
    for corner in corners:
        folder = ROOT / MARGIN_RUN.format(corner=corner)
        log = folder / "spec/margins" / corner / "run.log"
        if not log.is_file():
            problems.add(log, f"margin run at {corner}")
            continue
        figures[corner] = tables.figures_of(log)
        sizes = sizes or sizes_of(folder)
        tables.same_netlists(folder, run, problems, f"margin run at {corner}")
        core_matches(folder, origin, problems)

    body = []
    for block, instance, role in DEVICES:
        path = f"{PREFIX[block]}_{instance}"
        size = size_text(sizes.get((block, instance), {}))
        if size is None and sizes:
            size = problems.add(ROOT / MARGIN_RUN.format(corner=corners[0]) / "netlists",
                                f"no W and L of {block} {instance}")
        row = [block, instance.upper(), role, size or ""]
        for corner in corners:
            log = ROOT / MARGIN_RUN.format(corner=corner) / "spec/margins" / corner / "run.log"
            row.append(cell(figures[corner], path, problems, log) if corner in figures
                       else "missing")
        body.append(row)

    lines = [f".. Generated by doc/operating_points.py from the margin runs of ``{COMMAND}``; "
             "edits are overwritten.",
             "",
             "The following table gives the main devices of each block with their drain "
             "current, transconductance and Vds - Vdsat at the operating point of rx_analog "
             "with the LO static (LOP low, LON high) and RST low, at each locked corner. The "
             f"figures come from ``{COMMAND}``, whose run folders are "
             f"{MARGIN_RUN.format(corner='CORNER')}. These runs simulate every block, rx_core "
             "included, from its schematic, because the extraction renames the devices. Their "
             "netlists of cg_stage, load_cmfb and bias equal those of the sign-off run "
             f"``signoff run signoff/ample_rx.toml`` of {tables.revisions_text(origin)}, and their rx_core "
             "equals the schematic of those revisions. Sizes are W / L in um, with W the total "
             "over all fingers.",
             "",
             ] + tables.list_table(["Block", "Device", "Role", "Size"] + corners, body,
                                   widths=[10, 7, 16, 13] + [9] * len(corners))
    problems.finish("operating_points.py", args.draft)
    args.output.write_text("\n".join(line.rstrip() for line in lines) + "\n")
    print(f"operating_points.py: wrote {tables.relative(args.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
