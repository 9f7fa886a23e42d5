# ------------------------------------------------------------------------------------------
# __main__.py   Command line for the bench post scripts
# ------------------------------------------------------------------------------------------

import argparse
import math
import sys

from ample_rx.bandwidth import corner_frequency
from ample_rx.errors import MeasureError
from ample_rx.gain import conversion_gain
from ample_rx.iip3 import intercept
from ample_rx.logicruns import icarus_failures, sequence_bench
from ample_rx.loop import SENSES, loop_margin
from ample_rx.model import PARAMETERS
from ample_rx.noise import estimate, read_gains, read_raw
from ample_rx.modelruns import environment, model_bench, model_parameters
from ample_rx.records import read_record
from ample_rx.traces import vector_names
from ample_rx.wake import wake_up


# ---- Subcommands -------------------------------------------------------------------------

def run_gain(args):
    record = read_record(args.file, vector_names(args.rf, args.out), scale="time")
    gain = conversion_gain(record, args.rf, args.out, args.rf_freq,
                           args.if_freq, *args.window)
    return [("conv_gain_db", gain)]


def run_wake(args):
    names = vector_names((args.pd, args.ready), args.rf, args.out)
    record = read_record(args.file, names, scale="time")
    wake = wake_up(record, args.vdd, args.pd, args.ready, args.rf, args.out,
                   args.rf_freq, args.if_freq, args.settle)
    return [("wake_us",         wake.wake_us),
            ("tone_error_db",   wake.tone_error_db),
            ("settled_gain_db", wake.settled_gain_db)]


def run_iip3(args):
    record = read_record(args.file, vector_names(args.rf, args.out), scale="time")
    result = intercept(record, args.rf, args.out, args.lo, args.tones,
                       args.pin, *args.window)
    return [("iip3_dbm",       result.iip3_dbm),
            ("iip3_lower_dbm", result.iip3_lower_dbm),
            ("iip3_upper_dbm", result.iip3_upper_dbm)]


def run_loop(args):
    worst = loop_margin(args.files, args.probe, args.sense)
    return [("phase_margin_deg", worst.phase_margin_deg),
            ("unity_gain_hz",    worst.unity_gain_hz)]


def run_bandwidth(args):
    record = read_record(args.file, vector_names(args.inp, args.out), scale="frequency")
    corner = corner_frequency(record, args.inp, args.out, args.reference, args.drop)
    return [(args.name, corner / 1e6)]


def run_noise(args):
    gains = read_gains(args.gains)
    missing = [name for name in ("rf_gain", "folding") if name not in gains]
    if missing:
        raise MeasureError(f"{args.gains}: no {', '.join(missing)}")
    record = read_record(args.record, vector_names(args.rf, args.out), scale="time")
    gain_db = conversion_gain(record, args.rf, args.out, args.rf_freq + args.if_freq,
                              args.if_freq, *args.window)
    result = estimate(read_raw(args.rf_file), read_raw(args.if_file),
                      args.rf_freq, args.if_freq, gains["rf_gain"], 10 ** (gain_db / 20),
                      gains["folding"], args.core, args.receiver)
    return [("conv_gain_db",      gain_db),
            ("in_noise_nv",       result.in_noise_nv),
            ("load_noise_nv",     result.load_noise_nv),
            ("total_noise_nv",    result.total_noise_nv),
            ("load_rhigh_share",  result.load_rhigh_share)]


def run_model_params(args):
    values = model_parameters(args.header, args.netlist, args.dir)
    return [(key, values[key]) for key, _, _ in PARAMETERS]


def run_model_bench(args):
    header, netlist, folder, vdd, corner = environment(
        ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"])
    print(f"model bench at {corner}, {vdd} V", file=sys.stderr)
    return model_bench(header, netlist, folder, vdd)


def run_sequence_bench(args):
    header, netlist, folder, vdd = environment(
        ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
    icarus = icarus_failures(args.icarus_log)
    result = sequence_bench(header, netlist, folder, vdd)
    for failure in result.failures:
        print(f"FAIL {failure}", file=sys.stderr)
    figures = [("icarus_failures", icarus),
               ("model_failures",  len(result.failures)),
               ("failures",        icarus + len(result.failures))]
    for number, release in enumerate(result.releases, 1):
        if release.ready is not None:
            figures.append((f"release{number}_wake_us",
                            (release.ready - release.released) * 1e6))
            figures.append((f"release{number}_tone_error_db", release.tone_error_db))
    return figures


# ---- Arguments ---------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m ample_rx",
        description="Measure figures from ngspice wrdata records.")
    commands = top.add_subparsers(dest="command", required=True)

    def pair(command, flag, what):
        command.add_argument(flag, nargs=2, required=True,
                             metavar=("POS", "NEG"), help=what)

    def mixer(command):
        pair(command, "--rf", "RF input vectors (0 for ground)")
        pair(command, "--out", "IF output vectors (0 for ground)")

    gain = commands.add_parser("gain", help="conversion gain")
    gain.add_argument("file")
    mixer(gain)
    gain.add_argument("--rf-freq", type=float, required=True, metavar="HZ")
    gain.add_argument("--if-freq", type=float, required=True, metavar="HZ")
    gain.add_argument("--window", type=float, nargs=2, required=True,
                      metavar=("T0", "T1"))
    gain.set_defaults(run=run_gain)

    wake = commands.add_parser("wake", help="wake-up time and settling")
    wake.add_argument("file")
    wake.add_argument("--vdd", type=float, required=True, metavar="V")
    wake.add_argument("--pd", required=True, metavar="VECTOR")
    wake.add_argument("--ready", required=True, metavar="VECTOR")
    mixer(wake)
    wake.add_argument("--rf-freq", type=float, required=True, metavar="HZ")
    wake.add_argument("--if-freq", type=float, required=True, metavar="HZ")
    wake.add_argument("--settle", type=float, default=1e-6, metavar="S",
                      help="length of the settled window at the end (1e-6)")
    wake.set_defaults(run=run_wake)

    iip3 = commands.add_parser("iip3", help="two-tone input IP3")
    iip3.add_argument("file")
    mixer(iip3)
    iip3.add_argument("--lo", type=float, required=True, metavar="HZ")
    iip3.add_argument("--tones", type=float, nargs=2, required=True,
                      metavar=("F1", "F2"))
    iip3.add_argument("--pin", type=float, required=True, metavar="DBM",
                      help="available power per tone")
    iip3.add_argument("--window", type=float, nargs=2, required=True,
                      metavar=("T0", "T1"))
    iip3.set_defaults(run=run_iip3)

    loop = commands.add_parser("loop", help="phase margin from a Tian probe")
    loop.add_argument("files", nargs="+", metavar="file")
    loop.add_argument("--probe", nargs=4, action="append", required=True,
                      metavar=("V1", "I1", "V2", "I2"),
                      help="sense voltage and probe current of run 1 and "
                           "run 2; repeat for more loop cases")
    loop.add_argument("--sense", choices=SENSES, default="driven",
                      help="side of Vprobe holding the sense node and Iprobe")
    loop.set_defaults(run=run_loop)

    band = commands.add_parser("bandwidth", help="-3 dB frequency of an AC response")
    band.add_argument("file")
    band.add_argument("--in", dest="inp", nargs=2, required=True, metavar=("POS", "NEG"),
                      help="input vectors (0 for ground)")
    pair(band, "--out", "output vectors (0 for ground)")
    band.add_argument("--reference", type=float, required=True, metavar="HZ",
                      help="frequency whose gain is the reference")
    band.add_argument("--drop", type=float, default=3.0, metavar="DB")
    band.add_argument("--name", default="bandwidth_mhz", help="figure printed, in MHz")
    band.set_defaults(run=run_bandwidth)

    noise = commands.add_parser("noise", help="noise estimate from .noise contributions")
    noise.add_argument("rf_file", help="ASCII raw noise plot around the RF")
    noise.add_argument("if_file", help="ASCII raw noise plot around the IF")
    noise.add_argument("gains", help="lines 'name = number': rf_gain, folding")
    noise.add_argument("record", help="transient record for the conversion gain")
    mixer(noise)
    noise.add_argument("--rf-freq", type=float, required=True, metavar="HZ",
                       help="the LO, where the core's noise is read")
    noise.add_argument("--if-freq", type=float, required=True, metavar="HZ",
                       help="the IF; the record's RF is at the LO plus the IF")
    noise.add_argument("--window", type=float, nargs=2, required=True,
                       metavar=("T0", "T1"))
    noise.add_argument("--core", required=True, metavar="PATH",
                       help="instance prefix of the core, referred at the RF")
    noise.add_argument("--receiver", required=True, metavar="PATH",
                       help="instance prefix of the receiver; the part outside the "
                            "core is referred at the IF")
    noise.set_defaults(run=run_noise)

    params = commands.add_parser("model-params",
                                 help="model card from the block runs at one corner")
    params.add_argument("--header", required=True, metavar="FILE",
                        help="the corner's .lib, .option, .temp and .param vdd lines")
    params.add_argument("--netlist", required=True, metavar="FILE",
                        help="subcircuits of rx_core, cg_stage, load_cmfb and bias")
    params.add_argument("--dir", required=True, metavar="DIR",
                        help="folder for the runs and model_card.sp")
    params.set_defaults(run=run_model_params)

    bench = commands.add_parser("model-bench",
                                help="model IIP3 and gain against the transistors, "
                                     "from signoff's SIGNOFF_* variables")
    bench.set_defaults(run=run_model_bench)

    sequence = commands.add_parser("sequence-bench",
                                   help="sequencer RTL around the model, with the Icarus "
                                        "testbench's failures, from signoff's SIGNOFF_* variables")
    sequence.add_argument("--icarus-log", required=True, metavar="FILE",
                          help="log of the Icarus testbench holding 'failures = N'")
    sequence.set_defaults(run=run_sequence_bench)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite ({value})")
    except MeasureError as error:
        print(f"ample_rx {args.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
