# ------------------------------------------------------------------------------------------
# logicruns.py   Sequencer RTL around the receiver model
# ------------------------------------------------------------------------------------------

import os
import re
from pathlib import Path

from ample_rx.errors import MeasureError
from ample_rx.modelruns import BENCHES, CARD, OSDI, ROOT, complete, model_parameters, simulate
from ample_rx.records import read_record
from ample_rx.sequence import check_sequence

DECK = BENCHES / "wake_seq_model.sp"
WRAPPER = BENCHES / "wake_seq_cosim.sp"
RTL_IMAGE = ROOT / "build" / "wake_seq" / "wake_seq.vvp"
RECORD = "sequence.txt"

RF_FREQ = 402e6
IF_FREQ = 2e6
SETTLE = 1e-6           # settled window at the end of the record
WAKE_LIMIT = 3e-6       # the specification's wake-up time
PD_DELAY = 10e-9        # PD edge, bridges and the kit's output buffer

NAMES = ("v(pd)", "v(biasok)", "v(ready)", "v(rfp)", "v(rfn)", "v(outp)", "v(outn)")


def cell_library():
    """The kit's standard-cell SPICE, for the buffers of the d_cosim wrapper."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is unset")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path


def icarus_failures(log):
    """Failure count that the Icarus testbench printed."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = re.findall(r"^failures = (\d+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: no single 'failures = N' line")
    return int(found[0])


def sequence_bench(header, netlist, folder, vdd):
    """Model card from the block runs, then four PD releases of the RTL around the model."""
    folder = Path(folder)
    for path in (OSDI, RTL_IMAGE):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; run make build")
    model_parameters(header, netlist, folder)

    wrapper = folder / WRAPPER.name
    wrapper.write_text(WRAPPER.read_text().replace("$ROOT", str(ROOT)))
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    deck = folder / DECK.name
    deck.write_text(complete(text, header, [cell_library(), folder / CARD, wrapper]))
    simulate(deck, deck.with_suffix(".log"))

    record = read_record(folder / RECORD, NAMES, scale="time")
    return check_sequence(record, float(vdd), "v(pd)", "v(biasok)", "v(ready)",
                          ("v(outp)", "v(outn)"), RF_FREQ, IF_FREQ, SETTLE, WAKE_LIMIT,
                          PD_DELAY)
