#!/usr/bin/env python3
"""Texora core layout"""

import os
import sys
from collections import defaultdict
from pathlib import Path

from core_sizes import LONG_UNIT, PAIR, Q1_UNITS, Q8_UNITS, R0_UNITS, R1_UNITS, R3_UNITS, RESISTOR_WIDTH, SHORT_UNIT, SWITCH, TRIM_BITS

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["VDD", "VSS", "va", "vb", "vq8", "vbg", "nd1", "nd2", "ntail",
         *(f"tg{bit}" for bit in reversed(range(TRIM_BITS))), *(f"tgb{bit}" for bit in reversed(range(TRIM_BITS)))]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "NWell": (31, 0), "Metal5.text": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

VIA = 0.19
PAD = 0.40           # metal pad around a via
WIRE = 0.40          # routing width on Metal2 to Metal5
PITCH = 0.80         # routing pitch on Metal2 to Metal5
UNIT_PITCH = 2.0     # resistor units side by side
NPN_PITCH = (7.5, 8.0)
NPN_GRID = (8, 8)    # rows and columns, the ring of dummies included
NPN_TOP = (NPN_GRID[0] - 1) * NPN_PITCH[1] + 3.78 + 1.2  # top of the npn array's tie ring over its first row
SWITCH_ROW = 18.0     # upper row of trim switches
PAIR_PITCH = PAIR["w"] / 2 + 2.0   # a unit and its gate strap
SWITCH_PITCH = 42.0  # bit columns, whose wells sit on different nets
CONT, CONT_SPACE = 0.16, 0.18


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("tx_core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}
        self.pins = defaultdict(list)   # net: [(x, y)] on Metal4, joined on Metal5 in the band
        self.left = -3.0                # next free column for pins left of the resistor rows

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, bottom, top):
        """A stack of single vias with a pad on every metal from bottom to top."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(low, high):
            self.box(VIAS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def pin(self, net, x, y, layer):
        """Lift a net to Metal4 here; the band joins its pins on Metal5."""
        self.via(x, y, layer, "Metal4")
        self.pins[net].append((x, y))

    def left_column(self):
        x, self.left = self.left, self.left - PITCH
        return x

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts centred in a box."""
        pitch = CONT + CONT_SPACE
        along_x = x2 - x1 >= y2 - y1
        length = (x2 - x1) if along_x else (y2 - y1)
        count = max(1, int((length - CONT) / pitch) + 1)
        start = (length - CONT - (count - 1) * pitch) / 2
        for k in range(count):
            offset = start + k * pitch
            if along_x:
                cx, cy = x1 + offset, (y1 + y2 - CONT) / 2
            else:
                cx, cy = (x1 + x2 - CONT) / 2, y1 + offset
            self.box("Cont", cx, cy, cx + CONT, cy + CONT)

    # kit devices
    def device(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def tie_ring(self, x1, y1, x2, y2, width=0.6):
        """A substrate tie ring (P+ Activ, contacts, Metal1) just outside the box."""
        outer = db.DBox(x1 - width, y1 - width, x2 + width, y2 + width)
        ring = db.Region(outer.to_itype(self.layout.dbu)) - db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        self.top.shapes(self.layers["Activ"]).insert(ring)
        self.top.shapes(self.layers["Metal1"]).insert(ring)
        self.top.shapes(self.layers["pSD"]).insert(ring.sized(100))
        inset = 0.35
        self.contacts(x1 - width + inset, y1 - width, x2 + width - inset, y1)
        self.contacts(x1 - width + inset, y2, x2 + width - inset, y2 + width)
        self.contacts(x1 - width, y1 + inset, x1, y2 - inset)
        self.contacts(x2, y1 + inset, x2 + width, y2 - inset)
        return outer


def npn_array(drawing, x0, y0):
    """Q1 at the centre of Q8, with a ring of dummies; emitters on Metal3 rows to VSS."""
    rows, columns = NPN_GRID
    role = {(row, column): "dummy" for row in range(rows) for column in range(columns)}
    inner = [(row, column) for row in range(1, rows - 1) for column in range(1, columns - 1)]
    middle_rows = [rows // 2 - 1, rows // 2]
    centre = [(row, column) for row in middle_rows for column in (columns // 2 - 1, columns // 2)]
    assert len(inner) == Q1_UNITS + Q8_UNITS and len(centre) == Q1_UNITS
    for place in inner:
        role[place] = "va" if place in centre else "vq8"
    pitch_x, pitch_y = NPN_PITCH
    spots = {place: (x0 + place[1] * pitch_x, y0 + place[0] * pitch_y) for place in role}

    for place, (x, y) in spots.items():
        drawing.device("npn13G2", x, y, Nx=1)
        if role[place] == "dummy":
            # short collector and base to the emitter
            drawing.box("Metal1", x - 0.925, y - 1.26, x + 0.925, y + 1.25)
        else:
            # diode: collector to base beside the emitter
            drawing.box("Metal1", x - 0.925, y - 1.26, x - 0.60, y + 1.25)
            if role[place] == "va":
                drawing.box("Metal1", x - 0.2, y - 2.3, x + 0.2, y - 1.02)
                drawing.via(x, y - 2.1, "Metal1", "Metal2")
            else:
                drawing.box("Metal1", x - 0.2, y + 1.01, x + 0.2, y + 2.3)
                drawing.via(x, y + 2.1, "Metal1", "Metal2")
        drawing.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    left, right = x0 - 3.35, x0 + (columns - 1) * pitch_x + 3.35
    bottom, top = y0 - 3.33, y0 + (rows - 1) * pitch_y + 3.78
    ring = drawing.tie_ring(left - 0.6, bottom - 0.6, right + 0.6, top + 0.6)

    # emitter rows to VSS, down a Metal3 spine on the left
    spine = ring.left - 1.0
    for row in range(rows):
        y = y0 + row * pitch_y
        drawing.wire("Metal3", spine, y, x0 + (columns - 1) * pitch_x, y)
    drawing.wire("Metal3", spine, y0, spine, y0 + (rows - 1) * pitch_y)
    drawing.via(ring.left + 0.3, y0 + 2 * pitch_y, "Metal1", "Metal3")
    drawing.wire("Metal3", spine, y0 + 2 * pitch_y, ring.left + 0.3, y0 + 2 * pitch_y)
    drawing.pin("VSS", spine, y0 + (rows - 1) * pitch_y, "Metal3")

    # Q8 rows on Metal2 to a spine on the right
    spine_q8 = ring.right + 1.0
    for row in range(1, rows - 1):
        y = y0 + row * pitch_y + 2.1
        drawing.wire("Metal2", x0 + pitch_x, y, spine_q8, y)
    drawing.wire("Metal2", spine_q8, y0 + pitch_y + 2.1, spine_q8, y0 + (rows - 2) * pitch_y + 2.1)
    drawing.pin("vq8", spine_q8, y0 + (rows - 2) * pitch_y + 2.1, "Metal2")

    # Q1 rows out to the left on Metal2, joined in the band
    x_va = spine - PITCH
    for row in middle_rows:
        y = y0 + row * pitch_y - 2.1
        drawing.wire("Metal2", x_va, y, x0 + (columns // 2) * pitch_x, y)
        drawing.pin("va", x_va, y, "Metal2")
    return db.DBox(x_va - 1, ring.bottom, spine_q8 + 1, ring.top)


def input_pair(drawing, x0, y0):
    """XMNA and XMNB as two units each, stacked A B B A."""
    unit_w = PAIR["w"] / 2
    length = PAIR["l"]
    order = ["A", "B", "B", "A"]
    gate_net = {"A": "va", "B": "vb"}
    drain_x = {"A": 36.0, "B": 37.0}
    gate_x = {"A": 2.0, "B": 3.5}
    active_right = length + 0.68
    gates = defaultdict(list)
    for index, side in enumerate(order):
        y = y0 + index * PAIR_PITCH
        drawing.device("nmos", x0, y, w=f"{unit_w:g}u", l=f"{length:g}u", ng="1")
        # gate strap above the channel
        drawing.box("GatPoly", x0 + 0.34, y + unit_w, x0 + 0.34 + length, y + unit_w + 0.64)
        drawing.contacts(x0 + 0.8, y + unit_w + 0.34, x0 + length - 0.1, y + unit_w + 0.50)
        drawing.box("Metal1", x0 + 0.8, y + unit_w + 0.26, x0 + length - 0.1, y + unit_w + 0.58)
        gate_y = y + unit_w + 0.42
        drawing.via(x0 + gate_x[side], gate_y, "Metal1", "Metal3")
        gates[side].append(gate_y)
        # source to the tail bar on the left
        drawing.box("Metal1", x0 - 0.6, y + 1.0, x0 + 0.23, y + unit_w - 1.0)
        # drain out to its own Metal2 line on the right
        drawing.box("Metal1", x0 + active_right - 0.23, y + 1.5, x0 + drain_x[side] + 0.2, y + unit_w - 1.5)
        drawing.via(x0 + drain_x[side], y + unit_w / 2, "Metal1", "Metal2")
    top = y0 + (len(order) - 1) * PAIR_PITCH + unit_w + 1.5
    drawing.box("Metal1", x0 - 0.6, y0 + 1.0, x0 - 0.2, top)
    drawing.pin("ntail", x0 - 0.4, top, "Metal1")
    for side, net in (("A", "nd1"), ("B", "nd2")):
        rows = [y0 + index * PAIR_PITCH + unit_w / 2 for index, which in enumerate(order) if which == side]
        drawing.wire("Metal2", x0 + drain_x[side], min(rows), x0 + drain_x[side], top)
        drawing.pin(net, x0 + drain_x[side], top, "Metal2")
        drawing.wire("Metal3", x0 + gate_x[side], min(gates[side]), x0 + gate_x[side], max(gates[side]))
        drawing.pin(gate_net[side], x0 + gate_x[side], max(gates[side]), "Metal3")
    ring = drawing.tie_ring(x0 - 1.6, y0 - 1.2, x0 + drain_x["B"] + 1.0, top + 0.5)
    drawing.via(ring.left + 0.3, y0, "Metal1", "Metal2")
    drawing.wire("Metal2", ring.left + 0.3, y0, ring.left - 1.0, y0)
    drawing.pin("VSS", ring.left - 1.0, y0, "Metal2")
    return db.DBox(ring.left - 1.5, ring.bottom, ring.right, ring.top)


def switch_column(drawing, x0, y0, bit):
    """Pass switch over bypass switch in one well, tied to the top of the bit's segment."""
    top_net, bottom_net = f"seg{bit}", (f"seg{bit + 1}" if bit < TRIM_BITS - 1 else "vq8")
    params = {"w": f"{SWITCH['w']:g}u", "l": f"{SWITCH['l']:g}u", "ng": str(SWITCH["ng"])}
    fingers = SWITCH["ng"]
    finger_w = SWITCH["w"] / fingers
    strip_pitch = 0.51
    width = 0.07 + strip_pitch * fingers + 0.23
    # bypass below, its even strips on the bottom of the segment and its odd ones on the top;
    # pass above, its even strips on the segment's own end and its odd ones on the bottom
    devices = [(y0, f"tgb{bit}"), (y0 + 8.0, f"tg{bit}")]
    gate_pin_x = {f"tgb{bit}": x0 + width + 3.6, f"tg{bit}": x0 + width + 2.6}
    for y, gate in devices:
        drawing.device("pmos", x0, y, **params)
        # gate strap under the fingers
        drawing.box("GatPoly", x0 + 0.20, y - 0.70, x0 + 0.34 + strip_pitch * (fingers - 1) + 0.27, y - 0.18)
        for finger in range(fingers):
            gx = x0 + 0.34 + strip_pitch * finger + 0.065
            drawing.box("Cont", gx - CONT / 2, y - 0.58, gx + CONT / 2, y - 0.42)
        drawing.box("Metal1", x0 + 0.3, y - 0.66, gate_pin_x[gate] + PAD / 2, y - 0.34)
        drawing.pin(gate, gate_pin_x[gate], y - 0.5, "Metal1")
        # drains and sources to two Metal2 buses
        for strip in range(fingers + 1):
            sx = x0 + 0.15 + strip_pitch * strip
            sy = y + (finger_w - 0.75 if strip % 2 == 0 else 0.75)
            drawing.box("Metal1", sx - 0.125, sy - 0.195, sx + 0.125, sy + 0.195)
            drawing.box("Via1", sx - VIA / 2, sy - VIA / 2, sx + VIA / 2, sy + VIA / 2)
        drawing.box("Metal2", x0, y + finger_w - 1.1, x0 + width, y + finger_w - 0.4)
        drawing.box("Metal2", x0, y + 0.4, x0 + width, y + 1.1)

    # join the shared node of both devices on the left
    low, high = devices
    drawing.box("Metal2", x0 - 1.2, low[0] + finger_w - 1.1, x0, low[0] + finger_w - 0.4)
    drawing.box("Metal2", x0 - 1.2, high[0] + 0.4, x0, high[0] + 1.1)
    drawing.box("Metal2", x0 - 1.2, low[0] + finger_w - 1.1, x0 - 0.8, high[0] + 2.0)
    drawing.pin(bottom_net, x0 - 1.0, high[0] + 1.8, "Metal2")

    # pass switch's own end
    drawing.box("Metal2", x0 + width, high[0] + finger_w - 1.1, x0 + width + 1.8, high[0] + finger_w - 0.4)
    drawing.pin(f"segp{bit}", x0 + width + 1.6, high[0] + finger_w - 0.75, "Metal2")

    # well tie between the two devices, on the segment's top like the bypass switch's end
    tie_y = y0 + finger_w + 1.1
    tie_x = x0 + width + 0.6
    drawing.box("Activ", x0, tie_y - 0.35, tie_x + 0.35, tie_y + 0.35)
    drawing.contacts(x0 + 0.1, tie_y - 0.3, tie_x + 0.3, tie_y + 0.3)
    drawing.box("Metal1", x0, tie_y - 0.3, tie_x + 0.35, tie_y + 0.3)
    drawing.box("Metal2", x0 + width, y0 + 0.4, tie_x + 0.2, y0 + 1.1)
    drawing.via(tie_x, y0 + 0.75, "Metal2", "Metal3")
    drawing.wire("Metal3", tie_x, y0 + 0.75, tie_x, tie_y)
    drawing.pin(top_net, tie_x, tie_y, "Metal1")
    drawing.box("NWell", x0 - 2.0, y0 - 1.6, gate_pin_x[f"tgb{bit}"] + 1.0, high[0] + finger_w + 1.0)


def resistor_row(drawing, x0, y0, length, slots, chains, draw=True):
    """Place rppd units side by side and chain them with Metal2 tracks above and below the row.

    slots holds a chain name for each unit, or None for a dummy; chains maps a name to its
    (start net, end net). Returns the number of tracks above and below.
    """
    ends = {net for pair in chains.values() for net in pair} | {"VSS"}
    heads = {"bottom": defaultdict(list), "top": defaultdict(list)}
    order = defaultdict(list)
    for slot, name in enumerate(slots):
        order[name].append(slot)
    for slot in order.pop(None, []):
        heads["bottom"]["VSS"].append(slot)
        heads["top"]["VSS"].append(slot)
    for name, units in order.items():
        start, end = chains[name]
        nodes = [start] + [f"{name}_{k}" for k in range(1, len(units))] + [end]
        for k, slot in enumerate(units):
            low, high = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            heads["bottom"][low].append(slot)
            heads["top"][high].append(slot)

    if draw:
        for slot in range(len(slots)):
            drawing.device("rppd", x0 + slot * UNIT_PITCH, y0, w=f"{RESISTOR_WIDTH:g}u", l=f"{length:g}u", b="0")

    counts = {}
    for side, sign in (("top", 1), ("bottom", -1)):
        edge = y0 + length + 0.43 if side == "top" else y0 - 0.43
        spans = []
        for net, members in heads[side].items():
            xs = [x0 + slot * UNIT_PITCH + RESISTOR_WIDTH / 2 for slot in members]
            column = (drawing.left_column() if draw else x0 - 3.0) if net in ends else None
            spans.append((min(xs) if column is None else column, max(xs), net, xs, column))
        spans.sort(key=lambda span: (span[0], span[1]))
        tracks, placed = [], []
        for low, high, net, xs, column in spans:
            for index, last in enumerate(tracks):
                if last + PITCH <= low:
                    tracks[index] = high
                    break
            else:
                index = len(tracks)
                tracks.append(high)
            placed.append((index, low, high, net, xs, column))
        counts[side] = len(tracks)
        if not draw:
            continue
        for index, low, high, net, xs, column in placed:
            y = edge + sign * (1.0 + PITCH * index)
            drawing.wire("Metal2", low, y, high, y)
            for x in xs:
                drawing.box("Metal1", x - 0.2, min(edge - sign * 0.2, y), x + 0.2, max(edge - sign * 0.2, y))
                drawing.box("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
            if column is not None:
                drawing.pin(net, column, y, "Metal2")
    return counts["top"], counts["bottom"]


def spread(counts):
    """Interleave units so that every resistor's units are spread evenly along the row."""
    placed = {name: 0 for name in counts}
    order = []
    for _ in range(sum(counts.values())):
        name = min(counts, key=lambda key: ((placed[key] + 0.5) / counts[key], key) if placed[key] < counts[key] else (2, key))
        order.append(name)
        placed[name] += 1
    return order


def band(drawing, y_top):
    """Join every net's pins on its own Metal5 line, and label the ports there."""
    nets = sorted(drawing.pins, key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    x_min = min(x for points in drawing.pins.values() for x, _ in points)
    for index, net in enumerate(nets):
        y = y_top - PITCH * index
        xs = [x for x, _ in drawing.pins[net]]
        low, high = min(xs), max(max(xs), min(xs) + 1.0)
        drawing.wire("Metal5", low, y, high, y)
        for x, pin_y in drawing.pins[net]:
            drawing.wire("Metal4", x, pin_y, x, y)
            drawing.via(x, y, "Metal4", "Metal5")
        if net in PORTS:
            drawing.top.shapes(drawing.layers["Metal5.text"]).insert(db.DText(net, db.DTrans(low + 0.2, y)))
    for net in PORTS:
        if net not in drawing.pins:
            y = y_top - PITCH * len(nets)
            drawing.wire("Metal5", x_min, y, x_min + 2.0, y)
            drawing.top.shapes(drawing.layers["Metal5.text"]).insert(db.DText(net, db.DTrans(x_min + 0.2, y)))
            nets.append(net)
    return y_top - PITCH * len(nets)


def build():
    drawing = Drawing()

    # long units of R1A, R1B, R3 and R0, interleaved, a dummy at each end
    long_counts = {"r1a": R1_UNITS[0], "r1b": R1_UNITS[0], "r3": R3_UNITS[0], "r0": R0_UNITS[0]}
    long_chains = {"r1a": ("va", "r1a_m"), "r1b": ("vb", "r1b_m"), "r3": ("vbg", "r3_m"), "r0": ("vb", "r0_m")}
    long_slots = [None, *spread(long_counts), None]

    # short units: fine parts interleaved, then the trim segments bit by bit
    short_counts = {"f1a": R1_UNITS[1], "f1b": R1_UNITS[1], "f3": R3_UNITS[1], "f0": R0_UNITS[1]}
    short_chains = {"f1a": ("r1a_m", "VSS"), "f1b": ("r1b_m", "VSS"), "f3": ("r3_m", "VSS"), "f0": ("r0_m", "seg0")}
    trim = []
    for bit in range(TRIM_BITS):
        short_chains[f"t{bit}"] = (f"seg{bit}", f"segp{bit}")
        trim += [f"t{bit}"] * 2 ** bit
    short_slots = [None, *spread(short_counts), None, None, *trim, None]

    # devices in the bottom row; the switches in two rows, the lower one shifted so that
    # no pin of it lies under a pin of the upper one
    print("draw_core: npn array, input pair and trim switches", flush=True)
    npn_array(drawing, 10.0, 0.0)
    input_pair(drawing, 85.0, 0.0)
    upper, lower = [0, 1, 2], [3, 4]
    for index, bit in enumerate(upper):
        switch_column(drawing, 130.0 + index * SWITCH_PITCH, SWITCH_ROW, bit)
    for index, bit in enumerate(lower):
        switch_column(drawing, 140.0 + index * SWITCH_PITCH, 0.0, bit)

    # resistor rows over the devices, leaving room for their tracks
    short_above, short_below = resistor_row(drawing, 0.0, 0.0, SHORT_UNIT, short_slots, short_chains, draw=False)
    long_above, long_below = resistor_row(drawing, 0.0, 0.0, LONG_UNIT, long_slots, long_chains, draw=False)
    short_y = NPN_TOP + 1.0 + 1.43 + PITCH * short_below
    long_y = short_y + SHORT_UNIT + 1.43 + PITCH * short_above + 1.0 + 1.43 + PITCH * long_below
    print("draw_core: long resistor row", flush=True)
    resistor_row(drawing, 0.0, long_y, LONG_UNIT, long_slots, long_chains)
    print("draw_core: short resistor row", flush=True)
    resistor_row(drawing, 0.0, short_y, SHORT_UNIT, short_slots, short_chains)

    # the band of Metal5 lines lies over the devices
    bottom = band(drawing, NPN_TOP - 1.0)
    print(f"draw_core: band from y = {NPN_TOP - 1.0:.1f} down to {bottom:.1f} um", flush=True)
    return drawing


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/tx_core.gds"
    drawing = build()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f"draw_core: wrote {out}, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2", flush=True)


if __name__ == "__main__":
    main()
