# ------------------------------------------------------------------------------------------
# noise.py   Noise contributions grouped by instance path
# ------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ample_rx.errors import MeasureError

SPECTRUM = "onoise_spectrum"
PREFIX   = "onoise_"
RHIGH    = "body thermal noise"

# The groups' powers must add up to the total output noise within this fraction.
PARTITION_TOLERANCE = 1e-3


# ---- ngspice ASCII raw file ----------------------------------------------------------------

@dataclass
class Raw:
    path: Path
    names: list
    values: np.ndarray       # points x vectors

    def column(self, name):
        return self.values[:, self.names.index(name)]


def read_raw(path):
    """Real vectors of the first plot in an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file not found")
    lines = path.read_text(errors="replace").splitlines()

    try:
        count = int(_header(lines, "No. Variables:"))
        points = int(_header(lines, "No. Points:"))
        start = lines.index("Variables:") + 1
        stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None

    names = []
    for line in lines[start:stop]:
        fields = line.strip().split("\t")
        if len(fields) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    tokens = " ".join(lines[stop + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(
            f"{path}: {len(tokens)} values where {points} points of {count} vectors "
            f"need {points * (count + 1)}; record truncated or garbled")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: garbled value in the record") from None
    return Raw(path, names, table[:, 1:])


def _header(lines, key):
    for line in lines:
        if line.startswith(key):
            return line[len(key):].strip()
    raise ValueError(key)


# ---- Contributions -------------------------------------------------------------------------

def instance_path(name):
    """Instance path of a noise vector: onoise_n.xdut.xm1.nsg13 gives xdut.xm1.nsg13."""
    text = name[len(PREFIX):]
    return text.split(".", 1)[1] if "." in text else text


def devices(names):
    """Device totals among the noise vectors; a component is a total's name plus '_...'."""
    candidates = sorted({name for name in names
                         if name.startswith(PREFIX) and name != SPECTRUM})
    totals = []
    for name in candidates:
        if not any(name.startswith(total + "_") for total in totals):
            totals.append(name)
    return totals


@dataclass
class Partition:
    frequency: float
    groups: dict             # label: output noise density in V/rtHz
    total: float
    rhigh_devices: int       # devices in the first group with rhigh thermal noise


def partition(raw, frequency, groups):
    """Output noise density at the point nearest frequency, split by instance path.

    groups is a list of (label, path prefix), tried in order; a device that matches none
    goes under 'rest'. The groups' powers must add up to the total.
    """
    if SPECTRUM not in raw.names or "frequency" not in raw.names:
        raise MeasureError(f"{raw.path}: no {SPECTRUM} or frequency vector; not a noise plot")
    scale = raw.column("frequency")
    point = int(np.argmin(abs(scale - frequency)))
    if abs(scale[point] - frequency) > 0.01 * frequency:
        raise MeasureError(
            f"{raw.path}: no point near {frequency:.6g} Hz (nearest {scale[point]:.6g} Hz)")
    row = dict()
    for index, name in enumerate(raw.names):
        row.setdefault(name, []).append(raw.values[point, index])

    powers = {label: 0.0 for label, _ in groups}
    powers["rest"] = 0.0
    totals = devices(raw.names)
    if not totals:
        raise MeasureError(f"{raw.path}: no per-device noise vectors; run .noise with a "
                           "points-per-summary argument")
    rhigh = 0
    first = groups[0][1]
    for name in totals:
        path = instance_path(name)
        label = next((label for label, prefix in groups if path.startswith(prefix)), "rest")
        powers[label] += row[name][0] ** 2
        thermal = row.get(f"{name}_{RHIGH}", [0.0])
        if path.startswith(first) and max(thermal) > 0:
            rhigh += 1

    total = row[SPECTRUM][0]
    summed = sum(powers.values())
    if not total > 0 or abs(summed - total ** 2) > PARTITION_TOLERANCE * total ** 2:
        raise MeasureError(
            f"{raw.path}: devices add up to {math.sqrt(summed):.6g} V/rtHz against the "
            f"total {total:.6g} V/rtHz at {scale[point]:.6g} Hz")
    return Partition(float(scale[point]),
                     {label: math.sqrt(power) for label, power in powers.items()},
                     float(total), rhigh)


# ---- Estimate ------------------------------------------------------------------------------

@dataclass
class Estimate:
    in_noise_nv: float       # core at the RF, referred to the pins, folded
    load_noise_nv: float     # load side at the IF, referred through the conversion gain
    total_noise_nv: float
    load_rhigh_share: float  # fraction of the load side's IF noise power from rhigh


def read_gains(path):
    """Lines 'name = number' from the deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: gains file not found")
    gains = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            gains[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled line '{line}'") from None
    return gains


def estimate(rf_raw, if_raw, rf_freq, if_freq, rf_gain, conv_gain, folding,
             core, receiver):
    """Core noise at the RF folded, load-side noise at the IF, and their total, in nV/rtHz."""
    for name, value in (("rf_gain", rf_gain), ("conv_gain", conv_gain), ("folding", folding)):
        if not value > 0:
            raise MeasureError(f"{name} is {value}, not a positive number")
    groups = [("core", core), ("load", receiver)]
    at_rf = partition(rf_raw, rf_freq, groups)
    at_if = partition(if_raw, if_freq, groups)
    if at_rf.rhigh_devices == 0:
        raise MeasureError(f"{rf_raw.path}: no rhigh thermal noise under {core}")
    if at_rf.groups["core"] == 0 or at_if.groups["load"] == 0:
        raise MeasureError("a group holds no noise; instance prefixes wrong")

    in_noise = at_rf.groups["core"] / rf_gain * folding * 1e9
    load_noise = at_if.groups["load"] / conv_gain * 1e9
    share = (_rhigh_power(if_raw, if_freq, receiver, core)
             / at_if.groups["load"] ** 2)
    return Estimate(in_noise, load_noise, math.hypot(in_noise, load_noise), share)


def _rhigh_power(raw, frequency, prefix, excluded):
    point = int(np.argmin(abs(raw.column("frequency") - frequency)))
    power = 0.0
    for index, name in enumerate(raw.names):
        path = instance_path(name)
        if (name.startswith(PREFIX) and name.endswith("_" + RHIGH)
                and path.startswith(prefix) and not path.startswith(excluded)):
            power += raw.values[point, index] ** 2
    return power
