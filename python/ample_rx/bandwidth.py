# ------------------------------------------------------------------------------------------
# bandwidth.py   Corner frequency from an AC record
# ------------------------------------------------------------------------------------------

import numpy as np

from ample_rx.errors import MeasureError
from ample_rx.traces import differential


def corner_frequency(record, inp, out, reference, drop_db=3.0):
    """First frequency above reference where |out/inp| falls drop_db below its value there.

    The response is interpolated in dB against log frequency. A response that rises by
    drop_db before it falls is refused, since it points at swapped inputs or peaking.
    """
    if record.scale_name != "frequency":
        raise MeasureError(f"{record.path}: not an AC record")
    frequency = record.scale
    if not frequency[0] <= reference < frequency[-1]:
        raise MeasureError(
            f"{record.path}: reference {reference:.6g} Hz outside the record "
            f"({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    drive = np.abs(differential(record, inp))
    if np.any(drive <= 0):
        raise MeasureError(f"{record.path}: input is zero at some frequency")
    gain_db = 20 * np.log10(np.abs(differential(record, out)) / drive)

    log_frequency = np.log10(frequency)
    level = np.interp(np.log10(reference), log_frequency, gain_db)
    relative = gain_db - level
    above = np.nonzero(frequency > reference)[0]
    previous_log, previous_value = np.log10(reference), 0.0
    for index in above:
        value = relative[index]
        if value >= drop_db:
            raise MeasureError(
                f"{record.path}: response rises {value:.3g} dB above its value at "
                f"{reference:.6g} Hz by {frequency[index]:.6g} Hz; inputs swapped or peaking")
        if value <= -drop_db:
            fraction = (-drop_db - previous_value) / (value - previous_value)
            return float(10 ** (previous_log + fraction * (log_frequency[index] - previous_log)))
        previous_log, previous_value = log_frequency[index], value
    raise MeasureError(
        f"{record.path}: response stays within {drop_db:g} dB of its value at "
        f"{reference:.6g} Hz up to {frequency[-1]:.6g} Hz")
