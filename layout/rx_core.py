#!/usr/bin/env python3
# ==========================================================================================
# rx_core.py   Drawn transconductor and mixer core
# ==========================================================================================

import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUTPUT = "build/gds/rx_core.gds"

# ---- Device sizes -------------------------------------------------------------------------
# w is the total width in um, as in the schematic. Each device is drawn as `units` PCells
# of w/units and ng/units, which LVS merges back into one.
#          type    w       l     ng  units  drain   gate     source
DEVICES = {
    "M0":  ("nmos", 20.0,   1.0,  16, 4,     "TAIL", "VTAIL", "VSS"),
    "M1":  ("nmos",  8.0,   0.25,  8, 4,     "DP",   "GP",    "TAIL"),
    "M2":  ("nmos",  8.0,   0.25,  8, 4,     "DN",   "GN",    "TAIL"),
    "M3":  ("nmos",  4.0,   0.25,  2, 2,     "FN",   "VCAS",  "DP"),
    "M4":  ("nmos",  4.0,   0.25,  2, 2,     "FP",   "VCAS",  "DN"),
    "M5":  ("pmos", 27.75,  1.0,  15, 5,     "FP",   "VBP",   "VDD"),
    "M6":  ("pmos", 27.75,  1.0,  15, 5,     "FN",   "VBP",   "VDD"),
    "M9":  ("pmos",  6.0,   0.13,  2, 2,     "IFP",  "LOP",   "FP"),
    "M10": ("pmos",  6.0,   0.13,  2, 2,     "IFN",  "LON",   "FP"),
    "M11": ("pmos",  6.0,   0.13,  2, 2,     "IFN",  "LOP",   "FN"),
    "M12": ("pmos",  6.0,   0.13,  2, 2,     "IFP",  "LON",   "FN"),
}

#              w     l      end 1  end 2
RESISTORS = {
    "XRGP":   (0.5,  13.5,  "GP",  "GBP"),
    "XRGN":   (0.5,  13.5,  "GN",  "GBN"),
}

#              w     l      top   bottom
CAPACITORS = {
    "XCCP":   (36.0, 36.0,  "GP", "RFP"),
    "XCCN":   (36.0, 36.0,  "GN", "RFN"),
}

# ---- Floorplan ----------------------------------------------------------------------------
# Rows from the bottom up. A letter is one unit of its device, d a dummy on the rail.
ROWS = [
    ({"T": "M0"},                                     "dTTTTd"),
    ({"A": "M1", "B": "M2"},                          "dABBAABBAd"),
    ({"C": "M3", "D": "M4"},                          "dCDDCd"),
    ({"E": "M5", "F": "M6"},                          "dEFFEEFFEEFd"),
    ({"P": "M9", "Q": "M10", "R": "M11", "S": "M12"}, "dPQRSSRQPd"),
]

# Metal4 trunks between channels, at x from the pair's axis
TRUNKS = {"TAIL": 0.0, "GP": -2.0, "GN": 2.0, "DP": -4.0, "DN": 4.0, "FN": -6.0, "FP": 6.0}

UNIT_GAP     = 0.5     # between unit actives
STRIP_VIA    = 0.2     # strip via above the active's lower edge
GATE_BAR     = 0.33    # gate bar centre above the active's upper edge
CHANNEL_GAP  = 0.9     # active edge to the first track
TRACK_PITCH  = 1.0 
TRACK_WIDTH  = 0.3
TRUNK_WIDTH  = 0.3
ROW_GAP      = 0.8
RING_WIDTH   = 0.6
RING_MARGIN  = 1.2     # tracks and actives to the ring
WELL_GAP     = 2.0     # ptap ring to NWell
NWELL_OVER   = 0.4     # NWell beyond the ntap ring
CAP_GAP      = 3.5     # MIM plate edge to the axis
TAB_WIDTH    = 2.0     # TopMetal1 tab to the gate trunk

# ---- Layers -------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN_DATATYPE, TEXT_DATATYPE = 2, 25

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def um(value):
    return f"{value:.4g}u"


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    pin = layout.layer(number, PIN_DATATYPE)
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(db.DText(text, x, y))
    top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(text, x, y))


def via(x, y, bottom, upper):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1,
                vt1_columns=1, vt1_rows=1), x, y)

    # Landing pads keep the metals passed through above their minimum area
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
        if metal != "Metal5":
            box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def strap(metal, x1, y1, x2, y2, width):
    if x1 == x2:
        box(metal, x1 - width / 2, y1, x2 + width / 2, y2)
    else:
        box(metal, x1, y1 - width / 2, x2, y2 + width / 2)


def columns(cell, name):
    """Centres in x of a PCell's shapes on one layer."""
    found = set()
    shapes = cell.begin_shapes_rec(layer[name])
    while not shapes.at_end():
        bbox = shapes.shape().dbbox().transformed(shapes.dtrans())
        found.add(round((bbox.left + bbox.right) / 2, 3))
        shapes.next()
    return sorted(found)


# ---- Row of fingers -----------------------------------------------------------------------
class Row:
    def __init__(self, letters, order):
        first = DEVICES[next(iter(letters.values()))]
        self.kind, self.length = first[0], first[2]
        self.finger = first[1] / first[3]
        self.rail = "VSS" if self.kind == "nmos" else "VDD"
        self.units = []
        for letter in order:
            if letter == "d":
                width, fingers, nets = self.finger, 1, (self.rail,) * 3
            else:
                kind, width, length, fingers, count, *nets = DEVICES[letters[letter]]
                assert order.count(letter) == count and fingers % count == 0, letter
                assert (kind, length, width / fingers) == (self.kind, self.length, self.finger), letter
                width, fingers = width / count, fingers // count
            cell = pcell(self.kind, w=um(width), l=um(self.length), ng=fingers)
            self.units.append((cell, nets, cell.dbbox_per_layer(layer["Activ"]).width()))
        self.width = sum(width for *_, width in self.units) + UNIT_GAP * (len(self.units) - 1)
        self.lower_nets = {net for _, (drain, _, source), _ in self.units for net in (drain, source)}
        self.upper_nets = {gate for _, (_, gate, _), _ in self.units}
        self.lower_depth = CHANNEL_GAP + TRACK_PITCH * (len(track_order(self.lower_nets, self.rail)) - 1) + TRACK_WIDTH / 2
        self.upper_depth = CHANNEL_GAP + TRACK_PITCH * (len(track_order(self.upper_nets, self.rail)) - 1) + TRACK_WIDTH / 2

    def draw(self, y):
        """Places the units with their active's lower edge at y; returns the taps."""
        x = -self.width / 2
        taps = {"lower": [], "upper": []}
        for cell, (drain, gate, source), width in self.units:
            place(cell, x, y)

            # Source and drain strips
            for index, centre in enumerate(columns(cell, "Cont")):
                via(x + centre, y + STRIP_VIA, "Metal1", "Metal2")
                taps["lower"].append((source if index % 2 == 0 else drain, x + centre, y + STRIP_VIA))

            # Gate bar
            gates = [x + centre for centre in columns(cell, "GatPoly")]
            bar = y + self.finger + GATE_BAR
            reach = max(self.length / 2, 0.15)
            box("GatPoly", gates[0] - reach, bar - 0.18, gates[-1] + reach, bar + 0.18)
            for centre in gates:
                box("Cont", centre - 0.08, bar - 0.08, centre + 0.08, bar + 0.08)
            middle = x + width / 2
            box("Metal1", min(gates[0] - 0.13, middle - 0.3), bar - 0.13,
                max(gates[-1] + 0.13, middle + 0.3), bar + 0.13)
            via(middle, bar, "Metal1", "Metal2")
            taps["upper"].append((gate, middle, bar))
            x += width + UNIT_GAP

        # One implant over the row, so no notches between units
        if self.kind == "pmos":
            box("pSD", -self.width / 2 - 0.18, y - 0.3, self.width / 2 + 0.18, y + self.finger + 0.3)
        return taps


# ---- Channel of Metal3 tracks -------------------------------------------------------------
def track_order(nets, rail):
    """Track order of a channel. Where both halves of a differential net share a channel, the
    rail runs between them as a shield, so the halves couple to the rail alike and not to
    each other."""
    halves = {net for net in nets if net.endswith("P") and net[:-1] + "N" in nets}
    if not halves:
        return sorted(nets, key=lambda net: (net in ("VSS", "VDD"), net))
    negatives = {net[:-1] + "N" for net in halves}
    others = sorted(set(nets) - halves - negatives - {rail})
    return sorted(halves) + [rail] + sorted(negatives) + others


def channel(taps, first, step, ends, rail):
    """Tracks from y=first, one a net; Metal2 joins each tap to its own track."""
    nets = track_order({net for net, *_ in taps}, rail)
    tracks = {net: first + index * step for index, net in enumerate(nets)}
    for net, x, y in taps:
        strap("Metal2", x, y, x, tracks[net], 0.2)
        via(x, tracks[net], "Metal2", "Metal3")
    for net, y in tracks.items():
        xs = [x for tap_net, x, _ in taps if tap_net == net] + ends.get(net, [])
        strap("Metal3", min(xs) - 0.3, y, max(xs) + 0.3, y, TRACK_WIDTH)
    return tracks


# ---- Guard ring ---------------------------------------------------------------------------
def guard_ring(inner, kind):
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    frame = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    top.shapes(layer["Activ"]).insert(frame)
    top.shapes(layer["Metal1"]).insert(frame)
    if kind == "ptap":
        top.shapes(layer["pSD"]).insert(frame.sized(int(0.1 / layout.dbu)))
    else:
        top.shapes(layer["NWell"]).insert(outer.enlarged(NWELL_OVER, NWELL_OVER))
    middle = RING_WIDTH / 2
    for y in (inner.bottom - middle, inner.top + middle):
        for index in range(int((outer.width() - 0.4) / 0.36)):
            x = outer.left + 0.28 + index * 0.36
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    for x in (inner.left - middle, inner.right + middle):
        for index in range(int((inner.height() - 0.4) / 0.36)):
            y = inner.bottom + 0.28 + index * 0.36
            box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return outer


# ---- Transistor region --------------------------------------------------------------------
def region(rows, y, half_width, trunk_taps):
    """Rows in one guard ring from y up; returns the ring's outer box."""
    rail = rows[0].rail
    ring_x = half_width - RING_WIDTH / 2
    bottom = y
    y += RING_MARGIN
    for row in rows:
        y += row.lower_depth
        taps = row.draw(y)
        for side, first, step in (("lower", y - CHANNEL_GAP, -TRACK_PITCH),
                                  ("upper", y + row.finger + CHANNEL_GAP, TRACK_PITCH)):
            ends = {net: [TRUNKS[net]] for net in TRUNKS}
            ends[rail] = [-ring_x, ring_x]
            for net, track_y in channel(taps[side], first, step, ends, rail).items():
                if net in TRUNKS:
                    via(TRUNKS[net], track_y, "Metal3", "Metal4")
                    trunk_taps.setdefault(net, []).append(track_y)
                elif net == rail:
                    for x in (-ring_x, ring_x):
                        via(x, track_y, "Metal1", "Metal3")
                else:
                    label("Metal3", net, 0.0, track_y)
        y += row.finger + row.upper_depth + ROW_GAP
    inner = db.DBox(-half_width + RING_WIDTH, bottom, half_width - RING_WIDTH, y - ROW_GAP + RING_MARGIN)
    outer = guard_ring(inner, "ptap" if rail == "VSS" else "ntap")
    label("Metal1", rail, -ring_x, inner.center().y)
    return outer


# ---- Core ---------------------------------------------------------------------------------
def build():
    rows = [Row(letters, order) for letters, order in ROWS]
    half_width = max(row.width for row in rows) / 2 + RING_MARGIN + RING_WIDTH
    trunk_taps = {}

    # Coupling capacitors and gate resistors, mirrored about the axis
    cap_top = 0.0
    for name, (width, length, plate_net, pin_net) in CAPACITORS.items():
        side = -1 if TRUNKS[plate_net] < 0 else 1
        cell = pcell("cmim", w=um(width), l=um(length))
        plate = cell.dbbox()
        x = -CAP_GAP - plate.right if side < 0 else CAP_GAP - plate.left
        place(cell, x, -plate.bottom)
        cap_top = max(cap_top, plate.height())

        # Top plate out to the gate trunk on a TopMetal1 tab
        trunk = TRUNKS[plate_net]
        tab_y = plate.height() - TAB_WIDTH
        edge = x + (length if side < 0 else 0.0)
        box("TopMetal1", edge + side * TAB_WIDTH, tab_y - TAB_WIDTH / 2,
            trunk - side * 0.82, tab_y + TAB_WIDTH / 2)
        via(trunk, tab_y, "Metal4", "TopMetal1")
        trunk_taps.setdefault(plate_net, []).append(tab_y)
        label("Metal5", pin_net, x + length / 2, -plate.bottom + 0.2)

    for name, (width, length, gate_net, pin_net) in RESISTORS.items():
        cell = pcell("rhigh", w=um(width), l=um(length))
        trunk = TRUNKS[gate_net]
        y = cap_top - 2 * TAB_WIDTH - length
        place(cell, trunk - width / 2, y)
        via(trunk, y + length + 0.28, "Metal1", "Metal4")
        trunk_taps[gate_net].append(y + length + 0.28)
        label("Metal1", pin_net, trunk, y - 0.28)

    # NMOS rows in a ptap ring, PMOS rows in an ntap ring in their NWell
    nmos = [row for row in rows if row.kind == "nmos"]
    pmos = [row for row in rows if row.kind == "pmos"]
    ring = region(nmos, cap_top + 2.0 + RING_WIDTH, half_width, trunk_taps)
    region(pmos, ring.top + WELL_GAP + NWELL_OVER + RING_WIDTH, half_width, trunk_taps)

    # Metal4 trunks
    for net, ys in trunk_taps.items():
        strap("Metal4", TRUNKS[net], min(ys) - 0.35, TRUNKS[net], max(ys) + 0.35, TRUNK_WIDTH)


if __name__ == "__main__":
    build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(OUTPUT, options)
    extent = top.dbbox()
    print(f"rx_core: {extent.width():.2f} x {extent.height():.2f} um, written to {OUTPUT}")
