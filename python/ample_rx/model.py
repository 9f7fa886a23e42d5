# ------------------------------------------------------------------------------------------
# model.py   Model parameters fitted to block runs
# ------------------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from ample_rx.errors import MeasureError

# Parameters of model/ample_rx.va in card order: name, unit, meaning.
PARAMETERS = [
    ("cin",     "F",     "input capacitance of each RF pin to VSS"),
    ("couple",  "1",     "gate over pin voltage at the LO frequency"),
    ("gm",      "S",     "quad differential current over gate voltage"),
    ("gm3",     "A/V^3", "cubic term of the transconductance"),
    ("div",     "1",     "quad over pair current at the LO frequency"),
    ("div3",    "1/A^2", "cubic term of the division in the pair current"),
    ("wlo",     "V",     "tanh width of the commutation in V(LON) - V(LOP)"),
    ("dswing",  "1/V^2", "loss of the commuted current in the output swing squared"),
    ("rload",   "ohm",   "differential load resistance"),
    ("gload3",  "A/V^3", "cubic term of the load current"),
    ("cout",    "F",     "capacitance of each output to VSS"),
    ("vcmo",    "V",     "output common mode"),
    ("rcm",     "ohm",   "common-mode output resistance"),
    ("vos",     "V",     "differential output offset"),
    ("rrst",    "ohm",   "reset switch across the outputs"),
    ("rpd",     "ohm",   "pull-down of each output in power-down"),
    ("idd",     "A",     "active supply current"),
    ("iddpd",   "A",     "power-down supply current"),
    ("tok",     "s",     "time constant of the BIASOK state"),
    ("tsettle", "s",     "time constant of the baseband after PD falls"),
    ("tpd",     "s",     "time constant of both states after PD rises"),
    ("vddok",   "V",     "supply under which BIASOK stays low"),
]

# a tone's phase is lost, so only magnitudes of the division count
LO_FREQUENCY = 400e6


# ---- Tables ------------------------------------------------------------------------------

@dataclass
class Table:
    path: Path
    scale: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name.lower()]


def read_table(path, names, complex_pairs=False):
    """A wrdata file with any scale: the scale and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"record not found: {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: record holds no rows")
    header = lines[0].lower().split()
    width = len(header)
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: garbled row, non-numeric field") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: garbled row, the header names {width} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    columns = {}
    for name in names:
        key = name.lower()
        found = [index for index, token in enumerate(header) if token == key and index > 0]
        if not found:
            raise MeasureError(f"{path}: column '{name}' is not in the header")
        first = found[0]
        if complex_pairs:
            if len(found) != 2 or found[1] != first + 1:
                raise MeasureError(f"{path}: column '{name}' is not a complex pair")
            columns[key] = data[:, first] + 1j * data[:, first + 1]
        else:
            if len(found) != 1:
                raise MeasureError(f"{path}: column '{name}' appears twice")
            columns[key] = data[:, first]
    return Table(path, data[:, 0], columns)


POINT = re.compile(r"^(\w+)((?:\s+[-+0-9.eE]+)+)\s*$")


def read_points(text, label, width):
    """Rows that a deck echoed as 'label v1 v2 ...', each with width numbers."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        match = POINT.match(line.strip())
        if not match or len(words) != width + 1:
            raise MeasureError(f"garbled {label} line: {line.strip()!r}")
        rows.append([float(word) for word in words[1:]])
    if not rows:
        raise MeasureError(f"no {label} lines in the log")
    return np.array(rows)


# ---- Polynomials -------------------------------------------------------------------------

def polynomial(x, y, order):
    """Least-squares coefficients c[0..order] of y = sum c[k] x^k."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < order + 3:
        raise MeasureError(f"{len(x)} points are too few for a fit of order {order}")
    if np.ptp(x) == 0:
        raise MeasureError("the fit's abscissa does not move")
    scale = np.max(np.abs(x))
    matrix = np.column_stack([(x / scale) ** k for k in range(order + 1)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < order + 1:
        raise MeasureError("polynomial fit is singular")
    return solution / scale ** np.arange(order + 1)


def linear_and_cubic(x, y, order=5):
    """First- and third-order coefficients of y(x), higher orders fitted and left out."""
    coefficients = polynomial(x, y, order)
    return float(coefficients[1]), float(coefficients[3])


# ---- Transconductor ----------------------------------------------------------------------

def fit_transfer(offset, current):
    """gm and gm3 from the output current against the gate offset, RST high."""
    gm, gm3 = linear_and_cubic(offset, current)
    if not gm > 0:
        raise MeasureError(
            f"transfer slope is {gm:.4g} S; the output current must rise with the offset "
            "at GBP (sign swapped or pair dead)")
    return gm, gm3


def fit_division(pair_current, low, high):
    """div and div3 from the quad current at the LO frequency over that at a tenth of it."""
    pair_current = np.asarray(pair_current, dtype=float)
    low = np.asarray(low, dtype=complex)
    high = np.asarray(high, dtype=complex)
    if np.any(np.abs(low) == 0):
        raise MeasureError("quad current at the low frequency is zero")
    ratio = np.abs(high) / np.abs(low)
    coefficients = polynomial(pair_current, ratio, 4)
    division = float(coefficients[0])
    if not 0 < division <= 1.5:
        raise MeasureError(f"division at the LO frequency is {division:.4g}, not a fraction")
    return division, float(coefficients[2] / (3 * division))


def coupling(low_at_zero, slope_at_zero):
    """Gate over pin voltage: the pin transfer at low frequency over the gate's DC slope."""
    if not slope_at_zero > 0:
        raise MeasureError(f"DC quad slope is {slope_at_zero:.4g} S, not positive")
    value = abs(low_at_zero) / slope_at_zero
    if not 0.3 < value <= 1.05:
        raise MeasureError(f"coupling of {value:.4g} is out of reach of a capacitive divider")
    return value


# ---- Commutation -------------------------------------------------------------------------

def fit_commutation(lo_difference, current):
    """tanh width in V(LON) - V(LOP) of the commuted current, normalized at the sweep's ends."""
    x = np.asarray(lo_difference, dtype=float)
    y = np.asarray(current, dtype=float)
    if len(x) < 8:
        raise MeasureError("commutation sweep holds too few points")
    span = (y[np.argmin(x)] - y[np.argmax(x)]) / 2
    if not span > 0:
        raise MeasureError(
            "commuted current does not fall as V(LOP) - V(LON) rises; LO sense swapped "
            "or quad dead")
    shape = y / span
    reach = np.max(np.abs(x))

    def misfit(width):
        return float(np.sum((shape - np.tanh(-x / width)) ** 2))

    best = minimize_scalar(misfit, bounds=(1e-3 * reach, reach), method="bounded",
                           options={"xatol": 1e-6 * reach})
    width = float(best.x)
    if width > 0.9 * reach or width < 2e-3 * reach:
        raise MeasureError(f"commutation width {width:.4g} V lies at the fit's bound")
    residual = math.sqrt(best.fun / len(x))
    if residual > 0.1:
        raise MeasureError(f"commutation is no tanh (rms misfit {residual:.3g})")
    return width


# ---- Zero IF -----------------------------------------------------------------------------

LO_PERIOD = 1 / LO_FREQUENCY
ZERO_IF_PHASES = (0.0, 120.0, 240.0)


def settled_level(time, values, end, span):
    """Level that a step settles to, from three means over span before end; a geometric
    settling is extrapolated, anything else gives the last mean."""
    time = np.asarray(time)
    values = np.asarray(values)
    means = []
    for start in (end - 3 * span, end - 2 * span, end - span):
        stop = start + span
        inside = (time > start) & (time < stop)
        if np.count_nonzero(inside) < 3 or start < time[0] or stop > time[-1]:
            raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
        # whole LO periods exactly, so that the ripple drops out
        edges = np.interp([start, stop], time, values)
        grid = np.concatenate([[start], time[inside], [stop]])
        trace = np.concatenate([[edges[0]], values[inside], [edges[1]]])
        means.append(np.trapezoid(trace, grid) / span)
    first, second = means[1] - means[0], means[2] - means[1]
    if first == 0 or not 0 < second / first < 0.9:
        return means[2]
    ratio = second / first
    return means[2] + second * ratio / (1 - ratio)


def fit_zero_if(time, icos, isin, vod, first, step, count=6, span=3 * LO_PERIOD):
    """Gain and cubic ratio c3/c1 (1/V^2 of the pin amplitude) of the output at zero IF, from
    steps of a tone at the LO frequency: each amplitude at 0, 120 and 240 degrees."""
    time = np.asarray(time)
    if count % 3 or count < 6:
        raise MeasureError("the zero-IF record needs three phases at two amplitudes or more")
    if time[-1] < first + count * step - 1e-12:
        raise MeasureError(f"the zero-IF record ends at {time[-1]:.4g} s, before its last step")
    angles = np.radians(ZERO_IF_PHASES)
    amplitudes, fundamentals = [], []
    for group in range(count // 3):
        levels, seen = [], []
        for index in range(3):
            end = first + (3 * group + index + 1) * step
            middle = end - step / 2
            inphase = float(np.interp(middle, time, icos))
            quadrature = float(np.interp(middle, time, isin))
            seen.append((math.hypot(inphase, quadrature),
                         math.degrees(math.atan2(quadrature, inphase)) % 360))
            levels.append(settled_level(time, vod, end, span))
        amplitude = seen[0][0]
        for (size, phase), wanted in zip(seen, ZERO_IF_PHASES):
            turn = (phase - wanted + 180) % 360 - 180
            if not amplitude > 0 or abs(size / amplitude - 1) > 0.01 or abs(turn) > 1:
                raise MeasureError(f"zero-IF step at {size:.4g} V, {phase:.1f} degrees; "
                                   f"{amplitude:.4g} V at {wanted:.0f} degrees expected")
        fundamental = 2 / 3 * np.sum(np.array(levels) * np.exp(-1j * angles))
        amplitudes.append(amplitude)
        fundamentals.append(abs(fundamental))
    amplitudes = np.array(amplitudes)
    if np.ptp(amplitudes) < 0.5 * np.max(amplitudes):
        raise MeasureError("the zero-IF amplitudes are too close for a cubic")
    matrix = np.column_stack([np.ones(len(amplitudes)), amplitudes ** 2])
    (linear, cubic), *_ = np.linalg.lstsq(matrix, np.array(fundamentals) / amplitudes,
                                           rcond=None)
    if not linear > 0:
        raise MeasureError(f"zero-IF gain is {linear:.4g}, not positive")
    return float(linear), float(cubic / linear)


# ---- Load --------------------------------------------------------------------------------

def fit_load(current, vod, vcm, swing):
    """rload, gload3, the common mode and the offset from a differential current sweep,
    fitted where the differential output stays within +-swing."""
    current = np.asarray(current, dtype=float)
    vod = np.asarray(vod, dtype=float)
    vcm = np.asarray(vcm, dtype=float)
    inside = np.abs(vod) <= swing
    if np.max(vod[inside], initial=0) < 0.75 * swing or \
            np.min(vod[inside], initial=0) > -0.75 * swing:
        raise MeasureError(f"the load sweep does not swing the outputs to +-{swing:g} V")
    conductance, cubic = linear_and_cubic(vod[inside], current[inside])
    if not conductance > 0:
        raise MeasureError(f"load conductance is {conductance:.4g} S, not positive")
    zero = int(np.argmin(np.abs(current)))
    if abs(current[zero]) > 1e-3 * np.max(np.abs(current)):
        raise MeasureError("the load sweep does not pass through zero current")
    return 1 / conductance, cubic, float(vcm[zero]), float(vod[zero])


def fit_pole(frequency, impedance, resistance):
    """Each output's capacitance to VSS from the differential impedance Z = R / (1 + sRC/2)."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    omega = 2 * np.pi * frequency
    # the dominant pole alone; stop a decade past it
    corner = 1 / (2 * np.pi * resistance * np.max(admittance.imag / omega))
    keep = frequency <= 3 * corner
    if np.count_nonzero(keep) < 3:
        raise MeasureError("the load's AC sweep holds too few points below its pole")
    capacitance = float(np.sum(admittance.imag[keep] * omega[keep])
                        / np.sum(omega[keep] ** 2))
    if not capacitance > 0:
        raise MeasureError(f"output capacitance is {capacitance:.4g} F, not positive")
    spread = np.std(admittance.imag[keep] / omega[keep]) / capacitance
    if spread > 0.2:
        raise MeasureError(f"the output is no single pole (spread {spread:.2f})")
    return 2 * capacitance


def parallel_part(total, other):
    """The resistor that, in parallel with other, gives total."""
    if not 0 < total < other:
        raise MeasureError(f"{total:.4g} ohm cannot be a part in parallel with {other:.4g} ohm")
    return 1 / (1 / total - 1 / other)


# ---- Start-up ----------------------------------------------------------------------------

def first_rise(time, values, level, after):
    """First time after 'after' from which values stay above level."""
    time = np.asarray(time)
    values = np.asarray(values)
    above = values > level
    late = time >= after
    if not above[-1]:
        raise MeasureError(f"trace ends below {level:.4g}")
    below = np.nonzero(late & ~above)[0]
    index = below[-1] + 1 if len(below) else int(np.argmax(late))
    if index == 0:
        return float(time[0])
    # interpolate the crossing
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def fit_release(time, pd, biasok, pair, supply_current, vdd):
    """idd, iddpd, tok, tsettle and tpd from a PD release and a later power-down, LO static."""
    time = np.asarray(time)
    pd = np.asarray(pd)
    pair = np.asarray(pair)
    falls = np.nonzero((pd[:-1] > vdd / 2) & (pd[1:] <= vdd / 2))[0]
    rises = np.nonzero((pd[:-1] <= vdd / 2) & (pd[1:] > vdd / 2))[0]
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise MeasureError(f"PD falls {len(falls)} and rises {len(rises)} times in the "
                           "release record, once each in that order expected")
    released = float(time[falls[0] + 1])
    stopped = float(time[rises[0] + 1])
    if released - time[0] < 0.1e-6 or stopped - released < 1e-6 or time[-1] - stopped < 50e-9:
        raise MeasureError("the release record is too short around PD falling or rising")

    before = time < released * 0.95
    active = (time > stopped - 0.5e-6) & (time < stopped - 2e-9)
    iddpd = float(-np.mean(supply_current[before]))
    idd = float(-np.mean(supply_current[active]))
    if not idd > 10 * max(iddpd, 1e-12):
        raise MeasureError(f"active supply current {idd:.4g} A is not above the "
                           f"power-down current {iddpd:.4g} A")

    final = float(np.mean(pair[active]))
    if not final > 0:
        raise MeasureError("the pair carries no current after the release")
    # the pair starts to fall while PD is still on its way up
    window = time < stopped - 5e-9
    ready = first_rise(time[window], biasok[window], vdd / 2, released)
    settled = first_rise(time[window], pair[window], (1 - math.exp(-1)) * final, released)
    tok = (ready - released) / math.log(2)
    tsettle = settled - released
    if not tok > 0 or not tsettle > 0:
        raise MeasureError(f"BIASOK at {ready:.4g} s and the pair at 63 % at {settled:.4g} s "
                           f"after PD fell at {released:.4g} s: no positive time constants")

    # the clamps' displacement current swings the pair's current negative, so count from
    # PD rising until its magnitude stays under 1/e
    late = time >= stopped
    outside = late & (np.abs(pair) > math.exp(-1) * final)
    if outside[-1]:
        raise MeasureError("the pair still carries current at the end of the power-down")
    last = np.nonzero(outside)[0]
    tpd = float(time[last[-1] + 1]) - stopped if len(last) else float(time[late][0]) - stopped
    if not 0 < tpd < 20e-9:
        raise MeasureError(f"the pair's current takes {tpd:.4g} s to fall after PD rises, "
                           "not the clamps' few nanoseconds")
    return idd, iddpd, tok, tsettle, tpd


def fit_supply_threshold(supply, biasok):
    """Supply at which BIASOK last rises through half the supply."""
    supply = np.asarray(supply)
    biasok = np.asarray(biasok)
    high = biasok > supply / 2
    if not high[-1]:
        raise MeasureError("BIASOK is low at the end of the supply ramp")
    low = np.nonzero(~high)[0]
    if not len(low):
        raise MeasureError("BIASOK is never low during the supply ramp")
    index = low[-1]
    return float((supply[index] + supply[index + 1]) / 2)


# ---- Card --------------------------------------------------------------------------------

def model_card(values, name="rxmodel"):
    """.model line of every parameter, in card order."""
    missing = [key for key, _, _ in PARAMETERS if key not in values]
    if missing:
        raise MeasureError("parameters missing from the card: " + ", ".join(missing))
    lines = [f".model {name} ample_rx ("]
    for key, _, _ in PARAMETERS:
        value = values[key]
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} is not finite ({value})")
        lines.append(f"+ {key:<8} = {value:.8g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"
