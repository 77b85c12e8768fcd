#!/usr/bin/env python3
"""Draws alp_ota in rows of the kit's PCells and writes its GDS."""

import atexit
import math
import os
import shutil
import sys
import tempfile
from collections import namedtuple

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temp folder and
# deletes them after loading, so two builds at once (the planted faults) delete each other's files.
# Each build gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="alp_ota_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

Device = namedtuple("Device", "kind width length fingers drain gate source")

# Device table, sizes from spice/alp_ota.spice (width and length of one finger in um)
DEVICES = {
    "M0": Device("nmos", 4.5, 1.0, 20, "tail", "vbtail", "vss"),
    "M1": Device("nmos", 10.0, 0.6, 20, "n1", "inp", "tail"),
    "M2": Device("nmos", 10.0, 0.6, 20, "n2", "inn", "tail"),
    "M3": Device("pmos", 10.0, 0.7, 50, "n1", "vbp", "vdd"),
    "M4": Device("pmos", 10.0, 0.7, 50, "n2", "vbp", "vdd"),
    "M5": Device("pmos", 10.0, 0.45, 30, "outn", "vbpc", "n1"),
    "M6": Device("pmos", 10.0, 0.45, 30, "outp", "vbpc", "n2"),
    "M7": Device("nmos", 8.0, 2.0, 10, "outn", "vbnc", "s1"),
    "M8": Device("nmos", 8.0, 2.0, 10, "outp", "vbnc", "s2"),
    "M9a": Device("nmos", 4.0, 4.0, 5, "s1", "vbn", "vss"),
    "M9b": Device("nmos", 3.0, 1.0, 5, "s1", "vcmfb", "vss"),
    "M10a": Device("nmos", 4.0, 4.0, 5, "s2", "vbn", "vss"),
    "M10b": Device("nmos", 3.0, 1.0, 5, "s2", "vcmfb", "vss"),
    "M11": Device("pmos", 8.0, 0.13, 20, "outp", "vbpc", "j1"),
    "M12": Device("pmos", 8.0, 0.13, 20, "outn", "vbpc", "j2"),
    "M13": Device("nmos", 10.0, 0.3, 20, "outn", "vbnc", "k1"),
    "M14": Device("nmos", 10.0, 0.3, 20, "outp", "vbnc", "k2"),
    "M15": Device("pmos", 10.0, 0.7, 2, "j1", "vbp", "vdd"),
    "M16": Device("pmos", 10.0, 0.7, 2, "j2", "vbp", "vdd"),
    "M17": Device("nmos", 4.0, 4.0, 8, "k1", "vbn", "vss"),
    "M18": Device("nmos", 4.0, 4.0, 8, "k2", "vbn", "vss"),
    "Ma1": Device("pmos", 2.5, 0.2, 6, "n1", "n1", "vdd"),
    "Ma2": Device("pmos", 2.5, 0.2, 6, "n2", "n2", "vdd"),
    "Ma3": Device("pmos", 2.5, 0.2, 18, "j1", "n1", "vdd"),
    "Ma4": Device("pmos", 2.5, 0.2, 18, "j2", "n2", "vdd"),
    "Ma5": Device("pmos", 2.5, 0.2, 24, "p1", "n1", "vdd"),
    "Ma6": Device("pmos", 2.5, 0.2, 24, "p2", "n2", "vdd"),
    "Ma7": Device("nmos", 3.0, 0.3, 12, "p1", "p1", "vss"),
    "Ma8": Device("nmos", 3.0, 0.3, 12, "p2", "p2", "vss"),
    "Ma9": Device("nmos", 3.0, 0.3, 12, "k1", "p1", "vss"),
    "Ma10": Device("nmos", 3.0, 0.3, 12, "k2", "p2", "vss"),
    "M19": Device("pmos", 7.0, 0.2, 2, "n1", "balb", "n2"),
}

# Row plan, bottom to top
# A row is a list of runs, each one shared diffusion of equal fingers. In a run
# pattern an upper-case letter is two fingers of that device around a drain, a
# lower-case letter is one finger, and "." is a dummy tied to the strip beside
# it. Letters count from A for the first name of the run. Devices with sources
# of their own (the cascodes) get one run each, mirrored about the centre.
# Where the finger counts allow, the rows end on a rail or an output, so that
# the dummies load neither the fold nodes nor the enhancer nodes. Odd finger
# counts put one single finger at a row end.
ROWS = [
    "ptap",
    [("M9a M10a M17 M18", ".aBCCCCA.")],
    [("M9a M10a M17 M18", ".BDDDDAb.")],
    "ptap",
    [("M9b M10b", ".aBABAb.")],
    [("M7", ".aAAAAa."), ("M8", ".aAAAAa.")],
    "ptap",
    [("M13", ".a" + "A" * 9 + "a."), ("M14", ".a" + "A" * 9 + "a.")],
    [("Ma7 Ma8 Ma9 Ma10", "." + "ACBDDBCA" * 3 + ".")],
    "ptap",
    [("M0", ".AAAAAAAAAA.")],
    [("M1 M2", ".ABBAABBAAB.")],
    "ptap",
    [("M1 M2", ".BAABBAABBA.")],
    "ptap",
    "well",
    "ntap",
    [("M3 M4 M15 M16", ".C" + "AB" * 12 + "A."), ("M19", "A")],
    [("M3 M4 M15 M16", ".B" + "AB" * 12 + "D.")],
    "ntap",
    [("Ma1 Ma3 Ma5", ".CBCACBCBABCBCCBCCBCBCBCA.")],
    [("Ma2 Ma4 Ma6", ".ACBCBCBCCBCCBCBABCBCACBC.")],
    "ntap",
    [("M11", ".a" + "A" * 9 + "a."), ("M12", ".a" + "A" * 9 + "a.")],
    [("M5", ".a" + "A" * 14 + "a."), ("M6", ".a" + "A" * 14 + "a.")],
    "ntap",
]

# Vertical Metal3 trunks, left to right, with their widths (um). Each pair of
# half-circuit nets sits mirrored about tail, which is centred on the block.
# balb stands outside vdd and reaches down only to M19 at the right end of row
# 10, so the p0b edge has no wire near the input pair.
TRUNKS = [
    ("vss", 3.0), ("vcmfb", 0.6), ("vbn", 0.6), ("s1", 0.6), ("k1", 1.5), ("p1", 1.5),
    ("j1", 1.5), ("outn", 2.0), ("n1", 1.0), ("inp", 0.6), ("vbtail", 0.6), ("tail", 1.0),
    ("vbp", 0.6), ("inn", 0.6), ("n2", 1.0), ("outp", 2.0), ("j2", 1.5), ("p2", 1.5),
    ("k2", 1.5), ("s2", 0.6), ("vbnc", 0.6), ("vbpc", 0.6), ("vdd", 3.0), ("balb", 0.6),
]
TRUNK_SPACE = 0.5

# Metal2 track widths along a row (um), shrunk to fit a narrow row
TRACK_WIDTH = {
    "vdd": 1.5, "vss": 1.5, "outp": 1.5, "outn": 1.5, "j1": 1.2, "j2": 1.2,
    "k1": 1.2, "k2": 1.2, "p1": 1.2, "p2": 1.2, "n1": 1.0, "n2": 1.0, "tail": 1.0,
}
TRACK_DEFAULT = 0.5
TRACK_MIN = 0.3

# Ports and the block edge where each one leaves
PORTS = {
    "inp": "bottom", "inn": "bottom", "outp": "top", "outn": "top", "vcmfb": "bottom",
    "vbtail": "bottom", "vbp": "top", "vbpc": "top", "vbnc": "bottom", "vbn": "bottom",
    "vdd": "top", "vss": "bottom", "balb": "top",
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0),
}

# Rule values (um)
GRID = 0.005
STRIP = 0.30              # diffusion strip between fingers
STRIP_GAP = 0.04          # strip edge to gate
CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
ARRAY_SPACE = 0.29
M2_SPACE = 0.25
RUN_GAP = 1.0             # activ to activ between runs of one row
ROW_GAP = 0.4             # between the gate zones of two rows
TAP_GAP = 0.5             # gate zone to tap activ
TAP_HEIGHT = 0.6
NTAP_HEIGHT = 1.0         # the ntap PCell draws nBuLay, which must be 1 um wide
WELL_GAP = 2.0            # last NMOS gate zone to NWell edge
WELL_MARGIN = 1.0         # NWell beyond the PMOS devices and ntaps

# Gate zone above and below the activ: poly bar, contact, Metal1 bus and the
# Metal2 gate line, as offsets from the activ edge
BAR = (0.21, 0.51)
BUS = (0.23, 0.49)
GATE_CONT = (0.28, 0.44)
GATE_LINE = (0.21, 0.51)
ZONE = 0.6


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
        return cell

    def cuts(self, layer, x0, y0, x1, y1, margin_x, margin_y, size=VIA, space=VIA_SPACE):
        """Fills a box with a centred array of square cuts."""
        width = x1 - x0 - 2 * margin_x
        height = y1 - y0 - 2 * margin_y
        columns = math.floor((width + space) / (size + space) + 1e-6)
        rows = math.floor((height + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise SystemExit(f"no room for {layer} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        row_space = space
        if columns > 3 and rows > 3:
            # arrays past three by three need the wider space in one direction (V1.b1, Vn.b1)
            row_space = ARRAY_SPACE
            rows = math.floor((height + row_space) / (size + row_space) + 1e-6)
        left = snap((x0 + x1) / 2 - (columns * (size + space) - space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * (size + row_space) - row_space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + row_space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, net, x0, y0, x1, y1):
        self.box("metal3_pin", x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.top.shapes(self.layers["metal3_text"]).insert(text)


# Row construction

def expand(names, pattern):
    fingers = []
    for letter in pattern:
        if letter == ".":
            fingers.append(None)
        elif letter.isupper():
            fingers += [names[ord(letter) - ord("A")]] * 2
        else:
            fingers.append(names[ord(letter) - ord("a")])
    return fingers


def strip_nets(fingers):
    """Nets of the diffusion strips, starting from the source of the first device or else its drain."""
    first = DEVICES[next(name for name in fingers if name)]
    for start in (first.source, first.drain):
        nets = [start]
        for name in fingers:
            here = nets[-1]
            if name is None:
                nets.append(here)
            elif here == DEVICES[name].source:
                nets.append(DEVICES[name].drain)
            elif here == DEVICES[name].drain:
                nets.append(DEVICES[name].source)
            else:
                break
        else:
            return nets
    raise SystemExit(f"fingers {fingers} cannot share one diffusion")


Run = namedtuple("Run", "kind width length fingers nets x")


def plan_run(names, pattern):
    names = names.split()
    fingers = expand(names, pattern)
    sizes = {(DEVICES[name].kind, DEVICES[name].width, DEVICES[name].length) for name in names}
    if len(sizes) != 1:
        raise SystemExit(f"run {names} mixes finger sizes {sizes}")
    kind, width, length = sizes.pop()
    return Run(kind, width, length, fingers, strip_nets(fingers), 0.0)


def run_span(run):
    return len(run.fingers) * (run.length + STRIP + 2 * STRIP_GAP) + STRIP


def strip_x(run, index):
    return run.x + index * (run.length + STRIP + 2 * STRIP_GAP)


def gate_x(run, index):
    return strip_x(run, index) + STRIP + STRIP_GAP


def gate_cont_columns(run, index):
    """Centres of the contacts along one gate."""
    left = gate_x(run, index)
    count = max(1, int((run.length - 2 * 0.07 + CONT_SPACE) // (CONT + CONT_SPACE)))
    middle = left + run.length / 2
    pitch = CONT + CONT_SPACE
    return [snap(middle + (k - (count - 1) / 2) * pitch) for k in range(count)]


class Row:
    """One row of runs on a common activ bottom edge."""

    def __init__(self, runs):
        self.runs = [plan_run(names, pattern) for names, pattern in runs]
        kinds = {run.kind for run in self.runs}
        if len(kinds) != 1:
            raise SystemExit("a row holds one device kind")
        self.kind = kinds.pop()
        total = sum(run_span(run) for run in self.runs) + RUN_GAP * (len(self.runs) - 1)
        x = round(-total / 2, 2)
        placed = []
        for run in self.runs:
            placed.append(run._replace(x=snap(x)))
            x += run_span(run) + RUN_GAP
        self.runs = placed
        self.x0 = self.runs[0].x
        self.x1 = self.runs[-1].x + run_span(self.runs[-1])
        self.height = max(run.width for run in self.runs)
        gates = []
        for run in self.runs:
            for name in run.fingers:
                if name and DEVICES[name].gate not in gates:
                    gates.append(DEVICES[name].gate)
        if len(gates) > 2:
            raise SystemExit(f"a row takes at most two gate nets, this one has {gates}")
        self.gates = gates
        order = [net for net, _ in TRUNKS]
        self.nets = sorted({net for run in self.runs for net in run.nets}, key=order.index)

    def draw(self, drawing, y):
        self.y = y
        self.tracks = {}
        self.gate_lines = {}
        for run in self.runs:
            drawing.pcell(run.kind, {"w": f"{run.width * len(run.fingers):.3f}u", "l": f"{run.length:.3f}u",
                                     "ng": len(run.fingers)}, run.x, y)
        self.draw_tracks(drawing)
        for side, net in zip(("top", "bottom"), self.gates):
            self.draw_gates(drawing, side, net)
        for run in self.runs:
            for index, name in enumerate(run.fingers):
                if name is None:
                    self.draw_dummy(drawing, run, index)

    def draw_tracks(self, drawing):
        wanted = [TRACK_WIDTH.get(net, TRACK_DEFAULT) for net in self.nets]
        room = self.height - 0.2 - M2_SPACE * (len(self.nets) - 1)
        if TRACK_MIN * len(wanted) > room:
            raise SystemExit(f"row of {self.nets} is too narrow for its tracks")
        while sum(wanted) > room + 1e-9:
            wide = [width for width in wanted if width > TRACK_MIN]
            scale = (room - TRACK_MIN * (len(wanted) - len(wide))) / sum(wide)
            wanted = [max(TRACK_MIN, width * scale) for width in wanted]
        widths = [math.floor(width / 0.01 + 1e-6) * 0.01 for width in wanted]
        space = M2_SPACE + (room - sum(widths)) / max(1, len(widths) - 1)
        bottom = self.y + 0.1
        for net, width in zip(self.nets, widths):
            self.tracks[net] = [snap(bottom), snap(bottom + width)]
            bottom += width + space

        # a shorter run must reach the tracks of its own strips
        for run in self.runs:
            beyond = sorted(net for net in set(run.nets) if self.tracks[net][1] > self.y + run.width - 0.1 + 1e-6)
            if beyond:
                names = sorted({name for name in run.fingers if name})
                raise SystemExit(f"tracks of {beyond} lie above the {run.width} um fingers of {names}")

        for run in self.runs:
            for index, net in enumerate(run.nets):
                low, high = self.tracks[net]
                middle = strip_x(run, index) + STRIP / 2
                drawing.box("metal1", middle - 0.105, low, middle + 0.105, high)
                drawing.cuts("via1", middle - 0.095, low, middle + 0.095, high, 0, 0.05)

    def draw_gates(self, drawing, side, net):
        up = side == "top"
        edge = self.y + self.height if up else self.y

        def band(offsets):
            low, high = offsets
            return (edge + low, edge + high) if up else (edge - high, edge - low)

        bar, bus, cont, line = band(BAR), band(BUS), band(GATE_CONT), band(GATE_LINE)
        start, stop = None, None
        for run in self.runs:
            run_edge = self.y + run.width if up else self.y
            gates = [index for index, name in enumerate(run.fingers) if name and DEVICES[name].gate == net]
            if not gates:
                continue
            start = run.x if start is None else start
            stop = run.x + run_span(run)
            columns = []
            group = [gates[0]]
            for index in gates[1:] + [None]:
                if index is not None and index == group[-1] + 1:
                    group.append(index)
                    continue
                left = gate_x(run, group[0])
                right = gate_x(run, group[-1]) + run.length
                centres = [centre for finger in group for centre in gate_cont_columns(run, finger)]
                for finger in group:
                    x = gate_x(run, finger)
                    drawing.box("poly", x, run_edge, x + run.length, bar[1] if up else bar[0])
                drawing.box("poly", min(left, centres[0] - 0.15), bar[0], max(right, centres[-1] + 0.15), bar[1])
                for centre in centres:
                    drawing.box("cont", centre - CONT / 2, cont[0], centre + CONT / 2, cont[1])
                columns += centres
                if index is not None:
                    group = [index]
            drawing.box("metal1", columns[0] - 0.15, bus[0], columns[-1] + 0.15, bus[1])
            spot = columns[0] - 1.0
            for centre in columns:
                if centre - spot >= 0.41:
                    drawing.cuts("via1", centre - VIA / 2, bus[0], centre + VIA / 2, bus[1], 0, 0.03)
                    spot = centre
        self.gate_lines[net] = [line[0], line[1], start, stop]

    def draw_dummy(self, drawing, run, index):
        """Ties a dummy gate through the gate zone to the outer strip beside it."""
        top = self.y + run.width
        centre = gate_x(run, index) + run.length / 2
        outer = index if index < len(run.fingers) / 2 else index + 1
        strip = strip_x(run, outer) + STRIP / 2
        x = gate_x(run, index)
        drawing.box("poly", x, top, x + run.length, top + BAR[1])
        drawing.box("poly", min(x, centre - 0.15), top + BAR[0], max(x + run.length, centre + 0.15), top + BAR[1])
        drawing.box("cont", centre - CONT / 2, top + GATE_CONT[0], centre + CONT / 2, top + GATE_CONT[1])
        drawing.box("metal1", min(centre - 0.13, strip - 0.08), top + BUS[0], max(centre + 0.13, strip + 0.08), top + BUS[1])
        drawing.box("metal1", strip - 0.08, top - 0.3, strip + 0.08, top + BUS[1])


# Floorplan

def build(name):
    drawing = Drawing(name)
    counted = {key: 0 for key in DEVICES}
    rows = []
    for entry in ROWS:
        if isinstance(entry, list):
            row = Row(entry)
            for run in row.runs:
                for finger in run.fingers:
                    if finger:
                        counted[finger] += 1
            rows.append(row)
        else:
            rows.append(entry)
    wrong = {key: (counted[key], DEVICES[key].fingers) for key in DEVICES if counted[key] != DEVICES[key].fingers}
    if wrong:
        raise SystemExit(f"row plan and device table disagree (placed, wanted): {wrong}")

    # trunk columns
    names = [net for net, _ in TRUNKS]
    before = TRUNKS[:names.index("tail")]
    x = round(-sum(width + TRUNK_SPACE for _, width in before) - dict(TRUNKS)["tail"] / 2, 2)
    trunks = {}
    for net, width in TRUNKS:
        trunks[net] = [snap(x), snap(x + width)]
        x += width + TRUNK_SPACE
    devices = [row for row in rows if isinstance(row, Row)]
    left = min([row.x0 for row in devices] + [trunks[TRUNKS[0][0]][0]]) - 1.0
    right = max([row.x1 for row in devices] + [trunks[TRUNKS[-1][0]][1]]) + 1.0

    # rows, bottom to top
    y = 0.0
    taps = {"vss": [], "vdd": []}
    well = None
    for entry in rows:
        if entry == "ptap":
            y += TAP_GAP
            drawing.pcell("ptap1", {"w": f"{right - left:.3f}u", "l": f"{TAP_HEIGHT:.3f}u"}, left, y)
            taps["vss"].append((y, y + TAP_HEIGHT))
            y += TAP_HEIGHT + TAP_GAP
        elif entry == "ntap":
            y += TAP_GAP
            drawing.pcell("ntap1", {"w": f"{right - left - 2 * WELL_MARGIN:.3f}u", "l": f"{NTAP_HEIGHT:.3f}u"},
                          left + WELL_MARGIN, y)
            taps["vdd"].append((y, y + NTAP_HEIGHT))
            y += NTAP_HEIGHT + TAP_GAP
        elif entry == "well":
            y += WELL_GAP
            well = y
        else:
            y += ZONE
            entry.draw(drawing, y)
            y += entry.height + ZONE + ROW_GAP
    height = snap(y)
    if well is not None:
        drawing.box("nwell", left, well, right, height - TAP_GAP + WELL_MARGIN / 2)

    # trunks and their vias
    spans = {net: [] for net in trunks}
    for row in devices:
        for net, (low, high) in row.tracks.items():
            x0, x1 = trunks[net]
            drawing.box("metal2", min(row.x0, x0), low, max(row.x1, x1), high)
            drawing.cuts("via2", x0, low, x1, high, 0.06, 0.03)
            spans[net] += [low, high]
        for net, (low, high, start, stop) in row.gate_lines.items():
            x0, x1 = trunks[net]
            drawing.box("metal2", min(start, x0), low, max(stop, x1), high)
            drawing.cuts("via2", x0, low, x1, high, 0.06, 0.03)
            spans[net] += [low, high]
    for net, bands in taps.items():
        x0, x1 = trunks[net]
        for low, high in bands:
            middle = (low + high) / 2
            drawing.box("metal1", x0, middle - 0.13, x1, middle + 0.13)
            drawing.cuts("via1", x0, middle - 0.13, x1, middle + 0.13, 0.06, 0.035)
            drawing.box("metal2", x0, middle - 0.15, x1, middle + 0.15)
            drawing.cuts("via2", x0, middle - 0.15, x1, middle + 0.15, 0.06, 0.055)
            spans[net] += [middle - 0.15, middle + 0.15]
    for net, (x0, x1) in trunks.items():
        if not spans[net]:
            raise SystemExit(f"trunk {net} reaches no row")
        low, high = min(spans[net]) - 0.1, max(spans[net]) + 0.1
        edge = PORTS.get(net)
        if edge == "bottom":
            low = 0.0
        elif edge == "top":
            high = height
        drawing.box("metal3", x0, low, x1, high)
        if edge:
            pin = (low, low + 1.0) if edge == "bottom" else (high - 1.0, high)
            drawing.label(net, x0, pin[0], x1, pin[1])
    return drawing


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/alp_ota.gds"
    drawing = build("alp_ota")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    drawing.layout.write(target)
    box = drawing.top.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
