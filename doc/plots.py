#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run's records
# ------------------------------------------------------------------------------------------

import argparse
import csv
import hashlib
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "images"))
import tables  # noqa: E402

from ample_rx.errors import MeasureError  # noqa: E402
from ample_rx.loop import tian_loop_gain  # noqa: E402
from ample_rx.records import read_record  # noqa: E402
from ample_rx.tones import fit_tones  # noqa: E402

ROOT = tables.ROOT
GENERATOR = {"Software": "doc/plots.py"}
WIDTH, HEIGHT, DPI = 8.0, 4.4, 100
CORNERS = [corner["name"] for corner in tables.locked_corners()]
GDS = "build/gds/rx_core.gds"

# Two-tone plan of benches/two_tone.sp, as tools/two_tone.py runs it
LO = 400e6
TONES = (401.0e6, 401.25e6)
SPACING = TONES[1] - TONES[0]
PIN_DBM = -50
TRANSISTOR_WINDOW = (0.5e-6, 4.5e-6)
TWO_TONE_RECORD = "build/signoff/two_tone_{corner}/spec/two_tone/{corner}/two_tone.txt"
MODEL_RECORD = "spec/model/{corner}/model_two_tone.txt"


class PlotError(Exception):
    """A plot that cannot be drawn from its records."""


def need(path):
    if not Path(path).is_file():
        raise PlotError(f"{tables.relative(path)}: record not found")
    return path


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, path, colors=None):
    figure.savefig(path, dpi=DPI, metadata=GENERATOR)
    plt.close(figure)
    if colors:
        # A palette keeps the layout picture small; its flat colours survive it.
        from PIL import Image, PngImagePlugin
        info = PngImagePlugin.PngInfo()
        info.add_text("Software", GENERATOR["Software"])
        Image.open(path).convert("RGB").quantize(colors=colors).save(path, pnginfo=info,
                                                                      optimize=True)
    print(f"plots.py: wrote {tables.relative(path)} ({path.stat().st_size // 1024} kB)")


# ---- Conversion gain over the corners -----------------------------------------------------

def gain_plot(run, images, label, options):
    values = {}
    with open(need(run / "spec/values.csv")) as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], {})[entry["where"]] = tables.number(entry["value"])
    series = {"conv_gain": "gain bench (conv_gain)",
              "function": "wake-up bench, settled (function)"}
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    positions = np.arange(len(CORNERS))
    for offset, side, (row, legend) in zip((-0.08, 0.08), ("right", "left"), series.items()):
        found = [values.get(row, {}).get(corner) for corner in CORNERS]
        if None in found:
            raise PlotError(f"{tables.relative(run / 'spec/values.csv')}: row {row} lacks a "
                            "value at some corner")
        axes.plot(positions + offset, found, "o", label=legend)
        for position, value in zip(positions + offset, found):
            axes.annotate(f"{value:.2f}", (position, value), textcoords="offset points",
                          xytext=(-5 if side == "right" else 5, 6), ha=side, fontsize=7)
    axes.axhline(18, color="tab:red", linewidth=0.8, label="specification, 18 dB min")
    axes.plot([-0.3, 0.3], [24, 24], color="tab:red", linestyle="--", linewidth=0.8,
              label="stretch goal at tt, 24 dB")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(16, 26)
    axes.grid(axis="y", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Conversion gain, RF -40 dBm at LO + 2 MHz, at each locked corner", fontsize=10)
    footer(figure, f"{label}, spec/values.csv; rx_core extracted, other blocks schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, images / "conv_gain.png")


# ---- Two-tone output spectrum -------------------------------------------------------------

def spectrum(path, window):
    """IF amplitudes of OUTP - OUTN at every multiple of the tone spacing, in dBV."""
    record = read_record(path, ["v(rfp)", "v(rfn)", "v(outp)", "v(outn)"], scale="time")
    start, stop = window(record)
    bins = SPACING * np.arange(1, 25)
    tones = fit_tones(record.scale, record["v(outp)"] - record["v(outn)"],
                      list(bins) + list(TONES), start, stop)
    amplitude = np.array([tones[frequency] for frequency in bins])
    return bins, 20 * np.log10(np.maximum(amplitude, 1e-12)), (start, stop)


def spectrum_axes(axes, bins, levels, title):
    marks = {abs(TONES[0] - LO): "tone", abs(TONES[1] - LO): "tone",
             abs(2 * TONES[0] - TONES[1] - LO): "IM3", abs(2 * TONES[1] - TONES[0] - LO): "IM3"}
    floor = -180
    found = {"tone": [], "IM3": []}
    for frequency, level in zip(bins, levels):
        kind = marks.get(round(frequency, 0))
        color = {"tone": "tab:blue", "IM3": "tab:red"}.get(kind, "0.6")
        axes.vlines(frequency / 1e6, floor, max(level, floor), color=color, linewidth=1.4)
        if kind:
            found[kind].append(f"{level:.1f}")
    axes.text(0.97, 0.96, f"tones {' / '.join(found['tone'])} dBV\n"
              f"IM3 {' / '.join(found['IM3'])} dBV", transform=axes.transAxes, ha="right",
              va="top", fontsize=7.5, bbox=dict(facecolor="white", edgecolor="0.7"))
    axes.set_ylim(floor, 0)
    axes.set_xlim(0, 6.2)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(linewidth=0.3)


def iip3_of(path):
    figures = tables.figures_of(need(path))
    value = tables.number(figures.get("iip3_dbm"))
    if value is None:
        raise PlotError(f"{tables.relative(path)}: no numeric iip3_dbm")
    return value


def two_tone_plot(run, images, label, options):
    corner = "tt"
    transistors = ROOT / TWO_TONE_RECORD.format(corner=corner)
    model = run / MODEL_RECORD.format(corner=corner)
    need(transistors)
    problems = tables.Problems()
    if not tables.same_netlists(transistors.parents[3], run, problems, "two-tone run at tt"):
        raise PlotError("; ".join(problems.lines))
    if not model.is_file() and not options.transistors_only:
        raise PlotError(f"{tables.relative(model)}: the model bench's two-tone record is not "
                        "there (no model bench in this sign-off run); --transistors-only "
                        "draws the transistor half alone")

    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    bins, levels, _ = spectrum(transistors, lambda record: TRANSISTOR_WINDOW)
    iip3 = iip3_of(transistors.parent / "post.log")
    spectrum_axes(left, bins, levels, f"transistors, IIP3 {iip3:.2f} dBm")
    left.set_ylabel("OUTP - OUTN amplitude (dBV)")
    notes = [f"transistors: make two_tone, {tables.relative(transistors)}, 0.5 to 4.5 us "
             "(rx_core extracted, other blocks schematic)"]
    if model.is_file():
        def last_period(record):
            if record.stop - record.start < 1 / SPACING:
                raise PlotError(f"{tables.relative(model)}: shorter than one period of the "
                                "tone spacing (4 us)")
            return record.stop - 1 / SPACING, record.stop
        bins, levels, (start, stop) = spectrum(model, last_period)
        with open(need(run / "spec/values.csv")) as handle:
            found = [tables.number(entry["value"]) for entry in csv.DictReader(handle)
                     if entry["row"] == "iip3" and entry["where"] == corner]
        if len(found) != 1 or found[0] is None:
            raise PlotError(f"{tables.relative(run / 'spec/values.csv')}: no numeric iip3 "
                            f"value of the model at {corner}")
        spectrum_axes(right, bins, levels, f"model, IIP3 {found[0]:.2f} dBm")
        notes.append(f"model: {label}, {MODEL_RECORD.format(corner=corner)}, "
                     f"{start * 1e6:.2f} to {stop * 1e6:.2f} us")
    else:
        right.set_axis_off()
        right.text(0.5, 0.5, "model record not in this sign-off run\n"
                   f"({tables.relative(model)})", ha="center", va="center", fontsize=8,
                   transform=right.transAxes)
    figure.suptitle(f"Two-tone output spectrum at tt, {PIN_DBM} dBm a tone at LO + 1.0 and "
                    "LO + 1.25 MHz", fontsize=10)
    footer(figure, "\n".join(notes))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, images / "two_tone_tt.png")


# ---- Wake-up ------------------------------------------------------------------------------

def wake_plot(run, images, label, options):
    names = ["v(pd)", "v(ready)", "v(outp)", "v(outn)"]
    record = read_record(need(run / "spec/wake/tt/wake.txt"), names, scale="time")
    time = record.scale * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    top.plot(time, record["v(pd)"], label="PD")
    top.plot(time, record["v(ready)"], label="READY")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    bottom.plot(time, 1e3 * (record["v(outp)"] - record["v(outn)"]), linewidth=0.6)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Wake-up at tt, RF -40 dBm at LO + 2 MHz, sequencer RTL under d_cosim",
                    fontsize=10)
    footer(figure, f"{label}, spec/wake/tt/wake.txt; rx_core extracted, other blocks schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, images / "wake_tt.png")


# ---- Common-mode loop ---------------------------------------------------------------------

def loop_plot(run, images, label, options):
    probes = {"RST open": ["v(xvolt.cmg)", "v.xvolt.vprobe#branch", "v(xcurr.cmg)",
                           "v.xcurr.vprobe#branch"],
              "RST closed": ["v(xvoltr.cmg)", "v.xvoltr.vprobe#branch", "v(xcurrr.cmg)",
                             "v.xcurrr.vprobe#branch"]}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    for index, corner in enumerate(CORNERS):
        for state, probe in probes.items():
            record = read_record(need(run / f"spec/cmfb/{corner}/cmfb.txt"), probe,
                                 scale="frequency")
            gain = tian_loop_gain(*(record[name] for name in probe))
            style = "-" if state == "RST open" else "--"
            top.semilogx(record.scale, 20 * np.log10(np.abs(gain)), style, linewidth=0.9,
                         color=f"C{index}", label=f"{corner}, {state}")
            bottom.semilogx(record.scale, np.degrees(np.unwrap(np.angle(gain))), style,
                            linewidth=0.9, color=f"C{index}")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    top.legend(fontsize=6, ncol=3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.suptitle("Output common-mode loop gain, Tian probe, at each locked corner",
                    fontsize=10)
    footer(figure, f"{label}, spec/cmfb/CORNER/cmfb.txt; rx_core extracted, other blocks "
           "schematic")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, images / "cm_loop.png")


# ---- Layout -------------------------------------------------------------------------------

def layout_plot(run, images, label, options):
    gds = need(ROOT / GDS)
    digest = tables.provenance(run)["inputs"].get(GDS)
    if digest is None:
        raise PlotError(f"{tables.relative(run / 'report.json')}: no digest of {GDS}")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != digest:
        raise PlotError(f"{GDS} differs from the layout that the sign-off run extracted; run "
                        "make layout on the signed-off revision")
    import plot_layout
    picture = ROOT / "build/plots/rx_core_layout_raw.png"
    picture.parent.mkdir(parents=True, exist_ok=True)
    plot_layout.main(str(gds), str(picture))

    figure = plt.figure(figsize=(WIDTH, WIDTH * 0.9))
    axes = figure.add_axes((0.1, 0.05, 0.8, 0.88))
    axes.imshow(plt.imread(picture), interpolation="antialiased")
    axes.set_axis_off()
    figure.suptitle("rx_core as drawn: MIM coupling and gate resistors (bottom), NMOS rows "
                    "(middle), PMOS rows (top)", fontsize=9)
    footer(figure, f"make layout (layout/rx_core.py), {GDS}, the layout that the {label} "
           "extracted")
    save(figure, images / "rx_core_layout.png", colors=64)


PLOTS = {"conv_gain": gain_plot, "two_tone": two_tone_plot, "wake": wake_plot,
         "cm_loop": loop_plot, "layout": layout_plot}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path, help="sign-off run folder (build/signoff/ample_rx)")
    parser.add_argument("images", type=Path, help="folder of the PNG files (doc/images)")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append",
                        help="draw these plots alone")
    parser.add_argument("--transistors-only", action="store_true",
                        help="draw the two-tone plot without the model's record, for checking")
    options = parser.parse_args()
    run = options.run.resolve()
    if not (run / "report.json").is_file():
        print(f"plots.py: {tables.relative(run / 'report.json')}: not found", file=sys.stderr)
        return 1
    origin = tables.provenance(run)
    label = f"signoff run signoff/ample_rx.toml, {tables.revisions_text(origin)}"
    options.images.mkdir(parents=True, exist_ok=True)

    failed = []
    for name in options.only or PLOTS:
        try:
            PLOTS[name](run, options.images, label, options)
        except (PlotError, MeasureError, OSError) as error:
            failed.append(name)
            print(f"plots.py: {name} not drawn: {error}", file=sys.stderr)
    if failed:
        print(f"plots.py: {len(failed)} plots not drawn ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
