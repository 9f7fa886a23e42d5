# ------------------------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from ample_rx.loop import tian_loop_gain
from ample_rx.records import read_record

GENERATOR = {"Software": "doc/plots.py from a signoff run of signoff/ample_rx.toml"}


def wake_plot(run, images):
    names = ["v(pd)", "v(ready)", "v(outp)", "v(outn)"]
    record = read_record(run / "spec/wake/tt/wake.txt", names, scale="time")
    time = record.scale * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    top.plot(time, record["v(pd)"], label="PD")
    top.plot(time, record["v(ready)"], label="READY")
    top.set_ylabel("V")
    top.legend(loc="center right")
    bottom.plot(time, 1e3 * (record["v(outp)"] - record["v(outn)"]), linewidth=0.6)
    bottom.set_ylabel("OUTP - OUTN (mV)")
    bottom.set_xlabel("time (us)")
    figure.suptitle("Wake-up at typical, RF -40 dBm at LO + 2 MHz (rx_core extracted)")
    figure.tight_layout()
    figure.savefig(images / "wake_tt.png", dpi=90, metadata=GENERATOR)


def loop_plot(run, images):
    probes = {"RST open": ["v(xvolt.cmg)", "v.xvolt.vprobe#branch", "v(xcurr.cmg)", "v.xcurr.vprobe#branch"],
              "RST closed": ["v(xvoltr.cmg)", "v.xvoltr.vprobe#branch", "v(xcurrr.cmg)", "v.xcurrr.vprobe#branch"]}
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2))
    for corner in ("tt", "slow", "fast", "slow_hot", "fast_cold"):
        for label, probe in probes.items():
            record = read_record(run / f"spec/cmfb/{corner}/cmfb.txt", probe, scale="frequency")
            gain = tian_loop_gain(*(record[name] for name in probe))
            frequency = record.scale
            style = "-" if label == "RST open" else "--"
            top.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=f"{corner}, {label}")
            bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    top.legend(fontsize=6, ncol=3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    figure.suptitle("Output common-mode loop gain, Tian probe (rx_core extracted)")
    figure.tight_layout()
    figure.savefig(images / "cm_loop.png", dpi=90, metadata=GENERATOR)


def main():
    run, images = Path(sys.argv[1]), Path(sys.argv[2])
    images.mkdir(parents=True, exist_ok=True)
    wake_plot(run, images)
    loop_plot(run, images)


if __name__ == "__main__":
    main()
