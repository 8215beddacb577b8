# Drawn OTA
import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

OUTPUT = "build/gds/ota.gds"
PORTS = "inp inn outp outn vcm ibias en vdd vss".split()
PROBES = "adapt_in sense o1p o1n vcmfb".split()

# Devices of each block: kind, w and l (um), fingers drawn, nets "drain gate source body".
# A device drawn as n fingers is n units of w/n, placed by the rows below.
DEVICES = {
    "bias": {
        "invp": ("p", 1, 0.13, 1, "enb en vdd vdd"),
        "invn": ("n", 0.5, 0.13, 1, "enb en vss vss"),
        "swref": ("n", 4, 0.13, 1, "vbn en ibias vss"),
        "park": ("p", 1, 0.13, 1, "ibias en vdd vdd"),
        "ref": ("n", 2, 1, 2, "vbn vbn vss vss"),
        "vbnoff": ("n", 1, 0.13, 1, "vbn enb vss vss"),
        "np": ("n", 2, 1, 2, "vbp vbn vss vss"),
        "pd": ("p", 4, 1, 1, "vbp vbp vdd vdd"),
        "vbpoff": ("p", 1, 0.13, 1, "vbp en vdd vdd"),
        "icl": ("p", 4, 1, 1, "iclamp vbp vdd vdd"),
        "pbc": ("p", 4, 1, 1, "vbc vbp vdd vdd"),
        "bctop": ("n", 0.45, 0.5, 1, "vbc vbc nbc vss"),
        "bcbot": ("n", 2, 1, 1, "nbc vbc vss vss"),
        "vbcoff": ("n", 1, 0.13, 1, "vbc enb vss vss"),
    },
    "input": {
        "tail": ("p", 48, 4, 6, "cs vbp vdd vdd"),
        "pairp": ("p", 40, 0.5, 4, "o1p inp cs cs"),
        "pairn": ("p", 40, 0.5, 4, "o1n inn cs cs"),
        "pdummy": ("p", 40, 0.5, 4, "cs cs cs cs"),
        "fixp": ("n", 0.8, 1, 2, "o1p vbn vss vss"),
        "fixn": ("n", 0.8, 1, 2, "o1n vbn vss vss"),
        "cmp": ("n", 4, 2, 2, "o1p vcmfb vss vss"),
        "cmn": ("n", 4, 2, 2, "o1n vcmfb vss vss"),
        "ndummy": ("n", 4, 2, 2, "vss vss vss vss"),
        "btn": ("n", 6, 1, 3, "bt vboost vss vss"),
        "btd": ("p", 8, 1, 1, "bt bt vdd vdd"),
        "btc": ("p", 24, 1, 3, "cs bt vdd vdd"),
        "bsp": ("n", 6, 1, 3, "o1p vboost vss vss"),
        "bsn": ("n", 6, 1, 3, "o1n vboost vss vss"),
    },
    "output": {
        "cs": ("n", 20, 1, 2, "nc o1 vss vss"),
        "cas": ("n", 20, 0.5, 2, "out vbc nc vss"),
        "src": ("p", 80, 2, 8, "out vbp vdd vdd"),
        "bon": ("n", 6, 1, 3, "bo vboost vss vss"),
        "bod": ("p", 4, 1, 1, "bo bo vdd vdd"),
        "boc": ("p", 40, 1, 10, "out bo vdd vdd"),
    },
    "cmfb": {
        "tail": ("n", 9.6, 2, 2, "ct vbn vss vss"),
        "sen": ("n", 4, 2, 2, "vcmfb sense ct vss"),
        "ref": ("n", 4, 2, 2, "dr vcm ct vss"),
        "ndummy": ("n", 4, 2, 2, "vss vss vss vss"),
        "ldr": ("p", 4, 1, 2, "dr dr vdd vdd"),
        "ldm": ("p", 4, 1, 2, "vcmfb dr vdd vdd"),
        "stand": ("p", 4, 1, 1, "vcmfb vbp vdd vdd"),
        "diode": ("n", 3.6, 2, 1, "vcmfb vcmfb vss vss"),
    },
    "replica": {
        "tail": ("p", 3.2, 1, 1, "common vbp vdd vdd"),
        "pair_a": ("p", 10, 0.13, 2, "side_a inp common vdd"),
        "pair_b": ("p", 10, 0.13, 2, "side_b inn common vdd"),
        "diode_a": ("n", 2, 1, 1, "side_a side_a vss vss"),
        "diode_b": ("n", 2, 1, 1, "side_b side_b vss vss"),
        "sink_a": ("n", 2, 1, 1, "sub_a side_a vss vss"),
        "sink_b": ("n", 2, 1, 1, "sub_b side_b vss vss"),
        "fold_a": ("n", 1, 1, 1, "fcas_a side_a vss vss"),
        "fold_b": ("n", 1, 1, 1, "fcas_b side_b vss vss"),
        "fcascode_a": ("n", 1, 0.5, 1, "fold_a cascode fcas_a vss"),
        "fcascode_b": ("n", 1, 0.5, 1, "fold_b cascode fcas_b vss"),
        "pdiode_a": ("p", 1, 1, 1, "fold_a fold_a vdd vdd"),
        "pdiode_b": ("p", 1, 1, 1, "fold_b fold_b vdd vdd"),
        "feed_a": ("p", 2, 1, 1, "sub_b fold_a vdd vdd"),
        "feed_b": ("p", 2, 1, 1, "sub_a fold_b vdd vdd"),
        "dead_a": ("p", 1, 1, 1, "sub_a vbp vdd vdd"),
        "dead_b": ("p", 1, 1, 1, "sub_b vbp vdd vdd"),
        "cascode_a": ("n", 2, 0.5, 1, "adapt_in cascode sub_a vss"),
        "cascode_b": ("n", 2, 0.5, 1, "adapt_in cascode sub_b vss"),
        "cbias": ("p", 0.4, 1, 1, "cascode vbp vdd vdd"),
        "cupper": ("n", 0.5, 0.5, 1, "cascode cascode cmid vss"),
        "clower": ("n", 2, 1, 1, "cmid cmid vss vss"),
    },
    "clamp": {
        "in": ("p", 1.2, 0.3, 2, "adapt_in adapt_in vdd vdd"),
        "copy": ("p", 5.4, 0.3, 9, "drain adapt_in vdd vdd"),
        "series": ("n", 10, 0.5, 2, "drain iclamp vboost vss"),
        "diode1": ("n", 2, 1, 1, "vboost vboost vss vss"),
        "diode2": ("n", 2, 1, 1, "vboost vboost vss vss"),
        "keep1": ("p", 0.15, 10, 1, "keep vbp vdd vdd"),
        "keep2": ("p", 0.15, 10, 1, "vboost vbp keep vdd"),
        "prebias1": ("n", 0.15, 10, 1, "adapt_in vbn prebias1 vss"),
        "prebias2": ("n", 0.15, 10, 1, "prebias1 vbn prebias2 vss"),
        "prebias3": ("n", 0.15, 10, 1, "prebias2 vbn prebias3 vss"),
        "prebias4": ("n", 0.15, 10, 1, "prebias3 vbn prebias4 vss"),
        "prebias5": ("n", 0.15, 10, 1, "prebias4 vbn vss vss"),
        "rseries": ("n", 5, 0.5, 1, "vdd iclamp rsource vss"),
        "rdiode": ("n", 2, 1, 1, "rsource rsource vss vss"),
        "cascode": ("n", 4, 1, 1, "iclamp iclamp compare vss"),
        "compare1": ("n", 2, 1, 1, "compare rsource vss vss"),
        "compare2": ("n", 2, 1, 1, "compare rsource vss vss"),
    },
}

# Rows of each block, bottom to top: one unit a word, "name*k" for k fingers in one device
ROWS = {
    "bias": [
        "invn vbnoff vbcoff swref",
        "np ref ref np bcbot bctop",
        "invp park vbpoff icl pd pbc",
    ],
    "input": [
        "bsp bsn btn bsn bsp btn bsp bsn btn",
        "ndummy cmp cmn fixp fixn fixn fixp cmn cmp ndummy",
        "pdummy pairp pairn pairn pairp pdummy",
        "pdummy pairn pairp pairp pairn pdummy",
        "tail*6",
        "btc btc btd btc",
    ],
    "output": [
        "cs*2 cas*2 bon*3",
        "src*8",
        "boc boc boc boc boc bod boc boc boc boc boc",
    ],
    "cmfb": [
        "tail diode tail",
        "ndummy sen ref ref sen ndummy",
        "ldr ldm ldm ldr stand",
    ],
    "replica": [
        "fold_a sink_a diode_a diode_b sink_b fold_b",
        "fcascode_a cascode_a cupper clower cascode_b fcascode_b",
        "feed_a pdiode_a dead_a dead_b pdiode_b feed_b cbias",
        "pair_a pair_b pair_b pair_a tail",
    ],
    "clamp": [
        "prebias1 prebias2 prebias3",
        "prebias4 prebias5",
        "series rseries series",
        "compare1 rdiode compare2 diode1 diode2 cascode",
        "keep1 keep2",
        "copy copy copy copy in copy in copy copy copy copy",
    ],
}

# Passives: Miller capacitor and nulling resistor, sense resistor and bypass
CC = 25          # cmim side (um)
RZ = (1, 24)     # rppd w, l (um)
RSENSE = (0.5, 560, 13)  # rhigh w, total l (um), bends
CSENSE = 12      # cmim side (um)

# Floorplan
CHANNEL = 22     # width kept for each column's spines (um)
BLOCK_GAP = 3
ROW_GAP = 0.8

# Layers and rules (um)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "EXTBlock": (111, 0), "nSD": (7, 0),
}
LABEL = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
TRACK = 0.3      # Metal2 track and Metal3 spine width
PITCH = 0.6      # track pitch in a row
SLOT = 0.8       # spine pitch
UNIT_GAP = 0.6   # between active areas of a row
CONTACT, CONTACT_SPACE, POLY_ENCLOSURE = 0.16, 0.18, 0.07
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
library = db.Library.library_by_name("SG13_dev")
pcells = {}


def pcell(name, **params):
    """One variant of a kit PCell, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:.4g}u"


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Canvas:
    """A column of blocks with its own spine channel, possibly mirrored about x = origin."""

    def __init__(self, top, x, y, mirror=False):
        self.top, self.x, self.y, self.sign = top, x, y, -1 if mirror else 1
        self.wires, self.slots = [], {}

    def point(self, x, y):
        return self.x + self.sign * x, self.y + y

    def box(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        self.top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def place(self, cell, x, y):
        mirror = db.DTrans.M90 if self.sign < 0 else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, *self.point(x, y))))

    def via(self, layer, x, y, size=VIA):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, net, y, hooks, metal1=True):
        """A Metal2 track at y from each hook (x, y of its Metal1 stub) to the net's spine."""
        self.wires.append((net, y, hooks, metal1))

    def spine_x(self, net):
        return -1.0 - SLOT * self.slots[net]

    def spans(self, extra=()):
        spans = {}
        for net, y, *_ in list(self.wires) + list(extra):
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        return spans

    def allocate(self, extra):
        # Share spine slots between nets whose spans do not overlap
        ends = []
        for net, (low, high) in sorted(self.spans(extra).items(), key=lambda item: item[1]):
            slot = next((i for i, end in enumerate(ends) if end < low - 1.5), len(ends))
            ends[slot:slot + 1] = [high]
            self.slots[net] = slot
        assert SLOT * len(ends) + 1 < CHANNEL, f"spine channel needs {SLOT * len(ends) + 1:.1f} um"

    def finish(self, extra=()):
        half = TRACK / 2
        for net, y, hooks, metal1 in self.wires:
            xs = [x for x, _ in hooks] + [self.spine_x(net)]
            self.box("Metal2", min(xs) - 0.16, y - half, max(xs) + 0.16, y + half)
            self.via("Via2", self.spine_x(net), y)
            for x, start in hooks if metal1 else ():
                self.box("Metal1", x - 0.08, min(start, y), x + 0.08, max(start, y))
                self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                self.via("Via1", x, y)
        for net, (low, high) in self.spans(extra).items():
            x = self.spine_x(net)
            self.box("Metal3", x - half, min(low - 0.2, (low + high) / 2 - 0.3), x + half, max(high + 0.2, (low + high) / 2 + 0.3))

    def label(self, net, text, layer="Metal3"):
        low, high = self.spans()[net]
        x, y = self.point(self.spine_x(net), (low + high) / 2)
        self.top.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def mos(kind, w, l, fingers):
    """A MOS PCell and its source and drain strips, gates and height."""
    cell = pcell("pmos" if kind == "p" else "nmos", w=um(w), l=um(l), ng=str(fingers))
    strips = [((box.left + box.right) / 2, (box.bottom + box.top) / 2) for box in shapes_of(cell, "Metal1")]
    gates = shapes_of(cell, "GatPoly")
    active = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
    return cell, strips, gates, active


def gate_strap(canvas, gates, x):
    """Poly strap below the fingers, with contacts and a Metal1 bar; returns the bar's centre."""
    left, right = x + gates[0].left, x + gates[-1].right
    middle = (left + right) / 2
    left, right = min(left, middle - 0.15), max(right, middle + 0.15)
    for gate in gates:
        canvas.box("GatPoly", x + gate.left, -0.62, x + gate.right, gate.bottom + 0.01)
    canvas.box("GatPoly", left, -0.62, right, -0.32)
    count = int((right - left - 2 * POLY_ENCLOSURE + CONTACT_SPACE + 1e-6) // (CONTACT + CONTACT_SPACE))
    start = middle - (count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE) / 2
    for i in range(count):
        x1 = start + i * (CONTACT + CONTACT_SPACE)
        canvas.box("Cont", x1, -0.55, x1 + CONTACT, -0.39)
    canvas.box("Metal1", start - 0.05, -0.60, start + count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE + 0.05, -0.34)
    return middle


def row(canvas, block, y, text, nets):
    """Draw one row of units at y; returns the row's top."""
    units = []
    for word in text.split():
        name, _, count = word.partition("*")
        kind, w, l, fingers, terminals = DEVICES[block][name]
        drain, gate, source, body = (nets(n) for n in terminals.split())
        units.append((kind, w / fingers, l, int(count or 1), drain, gate, source, body))
    kinds = {unit[0] for unit in units}
    wells = {unit[7] for unit in units}
    assert len(kinds) == 1 and len(wells) == 1, f"{block}: mixed row {text}"
    kind, well = kinds.pop(), wells.pop()

    # Place the units and collect their terminals
    drawn, x, height = [], 0.0, 0.0
    for unit_kind, finger, l, count, drain, gate, source, body in units:
        cell, strips, gates, active = mos(unit_kind, finger * count, l, count)
        drawn.append((x, cell, strips, gates, drain, gate, source))
        height = max(height, max(g.top for g in gates))
        x += active.right + UNIT_GAP
    width = x - UNIT_GAP

    # Order the gate tracks below and the source and drain tracks above
    gate_nets = list(dict.fromkeys(unit[5] for unit in drawn))
    side_nets = list(dict.fromkeys(n for unit in drawn for n in (unit[6], unit[4])))
    gate_y = {net: -1.1 - PITCH * i for i, net in enumerate(gate_nets)}
    side_y = {net: height + 0.7 + PITCH * i for i, net in enumerate(side_nets)}
    tap_y = -1.1 - PITCH * len(gate_nets) - 0.4
    base = tap_y - 0.6
    shift = y - base

    def shifted(xy):
        return xy[0], xy[1] + shift

    gate_hooks, side_hooks = {}, {}
    for x, cell, strips, gates, drain, gate, source in drawn:
        canvas.place(cell, x, shift)
        middle = gate_strap(RowView(canvas, shift), gates, x)
        gate_hooks.setdefault(gate, []).append(shifted((middle, -0.47)))
        for i, (strip_x, strip_y) in enumerate(strips):
            side_hooks.setdefault(drain if i % 2 else source, []).append(shifted((x + strip_x, strip_y)))
    for net, hooks in gate_hooks.items():
        canvas.wire(net, gate_y[net] + shift, hooks)
    for net, hooks in side_hooks.items():
        canvas.wire(net, side_y[net] + shift, hooks)

    # Tie the body along the row
    tap_length = max(width, 2.0)
    if kind == "n":
        canvas.place(pcell("ptap1", w=um(tap_length), l=um(0.78)), 0, tap_y - 0.39 + shift)
    else:
        canvas.place(pcell("ntap1", w=um(tap_length), l=um(1.0)), 0, tap_y - 0.5 + shift)
        canvas.box("NWell", -0.4, tap_y - 0.8 + shift, max(width, tap_length) + 0.4, height + 0.22 + shift)
        canvas.box("pSD", -0.18, -0.3 + shift, width + 0.18, height - 0.18 + 0.3 + shift)
    canvas.wire(well if kind == "p" else nets("vss"), tap_y + shift, [(0.6, tap_y + shift)])
    top = side_y[side_nets[-1]] + 0.15 + shift
    return top, width


class RowView:
    """A canvas seen from a row, shifted up by the row's base."""

    def __init__(self, canvas, shift):
        self.canvas, self.shift = canvas, shift

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, y1 + self.shift, x2, y2 + self.shift)


def rows(canvas, block, y, nets):
    """Stack a block's rows from y; returns the block's top and width."""
    width, previous = 0.0, None
    for text in ROWS[block]:
        first = DEVICES[block][text.split()[0].split("*")[0]]
        kind = (first[0], nets(first[4].split()[3]))
        # Keep wells of different nets and the wells' neighbours further apart
        if previous and previous != kind:
            y += 1.5
        top, row_width = row(canvas, block, y, text, nets)
        previous, width, y = kind, max(width, row_width), top + ROW_GAP
    return y - ROW_GAP, width


def local(block, ports):
    def name(net):
        return ports.get(net, net if net in GLOBAL else f"{block}.{net}")
    return name


GLOBAL = set(PORTS + PROBES + "vbn vbp vbc iclamp vboost".split())


def bias(canvas, y):
    return rows(canvas, "bias", y, local("bias", {}))


def input_stage(canvas, y):
    return rows(canvas, "input", y, local("input", {}))


def cmfb(canvas, y):
    return rows(canvas, "cmfb", y, local("cmfb", {}))


def replica(canvas, y):
    return rows(canvas, "replica", y, local("replica", {}))


def clamp(canvas, y):
    return rows(canvas, "clamp", y, local("clamp", {}))


def capacitor(canvas, side, x, y, top_net, bottom_net):
    """A MIM square with its plates brought out to the left as Metal2."""
    canvas.place(pcell("cmim", w=um(side), l=um(side)), x, y)
    stack = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
    canvas.box("Metal5", x - 3.0, y, x, y + 1.6)
    canvas.place(stack, x - 2.2, y + 0.8)
    canvas.wire(bottom_net, y + 0.8, [(x - 2.2, y + 0.8)], metal1=False)
    stack = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    canvas.box("TopMetal1", x - 3.4, y + side - 2.5, x + 2.0, y + side - 0.5)
    canvas.place(stack, x - 2.4, y + side - 1.5)
    canvas.wire(top_net, y + side - 1.5, [(x - 2.4, y + side - 1.5)], metal1=False)


def output(canvas, y):
    """One output stage with its Miller capacitor and nulling resistor; returns its top."""
    nets = local("output", {"o1": "o1", "out": "out"})
    top, width = rows(canvas, "output", y, nets)
    y = top + 3
    canvas.place(pcell("rppd", w=um(RZ[0]), l=um(RZ[1])), 1.0, y + 2.0)
    middle = 1.0 + RZ[0] / 2
    canvas.wire("o1", y + 2.0 - 0.28, [(middle, y + 2.0 - 0.28)])
    canvas.wire(nets("nz"), y + 2.0 + RZ[1] + 0.28, [(middle, y + 2.0 + RZ[1] + 0.28)])
    capacitor(canvas, CC, 6.5, y, "out", nets("nz"))
    return y + max(CC, RZ[1] + 3), max(width, 6.5 + CC + 0.6)


def cmsense(canvas, y):
    """One half of the output common-mode sense: rhigh from the output to sense, with its bypass."""
    w, length, bends = RSENSE
    stripe = (length - bends * (2 * w + 0.18)) / (bends + 1)
    resistor = pcell("rhigh", w=um(w), l=um(round(stripe, 3)), b=str(bends))
    canvas.place(resistor, 1.0, y + 3.0)
    pads = shapes_of(resistor, "Metal1")
    left, right = [((p.left + p.right) / 2 + 1.0, (p.bottom + p.top) / 2 + y + 3.0) for p in (pads[0], pads[-1])]
    canvas.wire("out", y + 1.5, [left])
    canvas.wire("sense", y + 0.5, [right])
    body = resistor.dbbox()
    capacitor(canvas, CSENSE, body.right + 6.0, y + 3.0, "out", "sense")
    return y + 3.0 + max(body.height(), CSENSE)


def main():
    top = layout.create_cell("ota")
    print("drawing the centre column")
    centre = Canvas(top, 0, 0)
    y, width = 0.0, 0.0
    for block in (bias, cmfb, input_stage, replica, clamp):
        y, block_width = block(centre, y)
        print(f"  {block.__name__}: top at {y:.1f} um, {block_width:.1f} um wide")
        width, y = max(width, block_width), y + BLOCK_GAP

    # Mirror the output stages and sense halves about the centre column's axis
    print("drawing the output stages and the sense network")
    axis = (width - CHANNEL) / 2
    right = width + 2 + CHANNEL
    sides = []
    for mirror, o1, out in ((True, "o1p", "outp"), (False, "o1n", "outn")):
        side = Canvas(top, 2 * axis - right if mirror else right, 0, mirror)
        side_top, _ = output(side, 0)
        cmsense(side, side_top + 4)
        sides.append((side, {"o1": o1, "out": out}))

    # Join each side's spines to the centre's with Metal4 straps
    straps = [(side, names, net, 3.0 + 0.9 * i)
              for i, (side, names, net) in enumerate((side, names, net) for side, names in sides
                                                     for net in "o1 vbp vbc vboost vdd vss sense".split())]
    for side, names in sides:
        side.allocate([(net, y) for s, _, net, y in straps if s is side])
    centre_ends = [(names.get(net, net), y) for _, names, net, y in straps]
    centre.allocate(centre_ends)
    for side, names, net, y in straps:
        x1 = centre.point(centre.spine_x(names.get(net, net)), y)[0]
        x2 = side.point(side.spine_x(net), y)[0]
        top.shapes(layout.layer(*LAYERS["Metal4"])).insert(db.DBox(min(x1, x2) - 0.16, y - 0.15, max(x1, x2) + 0.16, y + 0.15))
        for x in (x1, x2):
            top.shapes(layout.layer(*LAYERS["Via3"])).insert(db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    centre.finish(centre_ends)
    for side, names in sides:
        side.finish([(net, y) for s, _, net, y in straps if s is side])

    # Label the ports and probed nets on their spines
    for net in PORTS + PROBES:
        if net in ("outp", "outn"):
            sides[net == "outn"][0].label("out", net)
        else:
            centre.label(net, net)

    top.flatten(True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
