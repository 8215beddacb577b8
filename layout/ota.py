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

# Passives
CC = 25                  # Miller cmim side (um)
RZ = (1, 24)             # nulling rppd w, l (um)
RSENSE = (0.5, 560, 13)  # sense rhigh w, total l (um), bends
CSENSE = 12              # bypass cmim side (um)

# Floorplan (um)
CHANNEL = 22     # width kept for each column's spines
BLOCK_GAP = 3
ROW_GAP = 0.8

# Layers and drawing rules (um)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL = (30, 25)  # Metal3 text
TRACK = 0.3       # Metal2 track, Metal3 spine and Metal4 strap width
PITCH = 0.6       # track pitch in a row
SLOT = 1.0        # spine pitch
STRAP = 1.2       # strap pitch
UNIT_GAP = 0.6    # between active areas of a row
CONTACT, CONTACT_SPACE, POLY_ENCLOSURE = 0.16, 0.18, 0.07
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:.6g}u"


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Canvas:
    """Blocks that share one spine channel left of x = 0, drawn mirrored about the origin if asked.

    Every net is a Metal3 spine in the channel. Terminals reach it along Metal2 tracks,
    and spines of other canvases join it through Metal4 straps.
    """

    def __init__(self, top, x, mirror=False, names=None):
        self.top, self.x, self.sign = top, x, -1 if mirror else 1
        self.names = names or {}
        self.wires, self.ends, self.slots = [], [], {}

    def point(self, x, y):
        return self.x + self.sign * x, y

    def box(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        self.top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, cell, x, y):
        mirror = db.DTrans.M90 if self.sign < 0 else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(mirror, *self.point(x, y))))

    def wire(self, net, y, hooks, metal1=True):
        """A Metal2 track at y from each hook (x, y where its Metal1 stub starts) to the net's spine."""
        self.wires.append((net, y, hooks, metal1))

    def spans(self):
        spans = {}
        for net, y, *_ in self.wires + self.ends:
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        return spans

    def spine(self, net):
        return -1.0 - SLOT * self.slots[net]

    def allocate(self):
        # Share a slot between nets whose spans lie apart
        last = []
        for net, (low, high) in sorted(self.spans().items(), key=lambda item: item[1]):
            slot = next((i for i, end in enumerate(last) if end < low - 1.5), len(last))
            last[slot:slot + 1] = [high]
            self.slots[net] = slot
        assert SLOT * len(last) + 1 < CHANNEL, f"the spines need {SLOT * len(last) + 1:.1f} um"
        print(f"  {len(last)} spine slots for {len(self.slots)} nets")

    def finish(self):
        half = TRACK / 2
        for net, y, hooks, metal1 in self.wires:
            xs = [x for x, _ in hooks] + [self.spine(net)]
            self.box("Metal2", min(xs) - 0.16, y - half, max(xs) + 0.16, y + half)
            self.via("Via2", self.spine(net), y)
            for x, start in hooks if metal1 else ():
                self.box("Metal1", x - 0.08, min(start, y), x + 0.08, max(start, y))
                self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
                self.via("Via1", x, y)
        for net, (low, high) in self.spans().items():
            middle = (low + high) / 2
            self.box("Metal3", self.spine(net) - half, min(low - 0.2, middle - 0.3), self.spine(net) + half, max(high + 0.2, middle + 0.3))

    def nets(self):
        return {self.names.get(net, net): net for net in self.spans()}

    def label(self, net, text):
        low, high = self.spans()[net]
        x, y = self.point(self.spine(net), (low + high) / 2)
        self.top.shapes(layout.layer(*LABEL)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def gate_strap(canvas, gates, x, y):
    """Poly strap under the fingers with contacts and a Metal1 bar; returns the bar's centre."""
    left, right = x + gates[0].left, x + gates[-1].right
    middle = (left + right) / 2
    left, right = min(left, middle - 0.15), max(right, middle + 0.15)
    for gate in gates:
        canvas.box("GatPoly", x + gate.left, y - 0.62, x + gate.right, y + gate.bottom + 0.01)
    canvas.box("GatPoly", left, y - 0.62, right, y - 0.32)
    step = CONTACT + CONTACT_SPACE
    count = int((right - left - 2 * POLY_ENCLOSURE + CONTACT_SPACE + 1e-6) // step)
    start = middle - (count * step - CONTACT_SPACE) / 2
    for i in range(count):
        canvas.box("Cont", start + i * step, y - 0.55, start + i * step + CONTACT, y - 0.39)
    canvas.box("Metal1", start - 0.05, y - 0.60, start + count * step - CONTACT_SPACE + 0.05, y - 0.34)
    return middle


def row(canvas, block, y, text, nets):
    """One row of units from y up: body tie, gate tracks, devices, source and drain tracks."""
    units = []
    for word in text.split():
        name, _, count = word.partition("*")
        kind, w, l, fingers, terminals = DEVICES[block][name]
        count = int(count or 1)
        cell = pcell("pmos" if kind == "p" else "nmos", w=um(w / fingers * count), l=um(l), ng=str(count))
        units.append((kind, cell, *(nets(net) for net in terminals.split())))
    kinds = {(kind, body) for kind, *_, body in units}
    assert len(kinds) == 1, f"{block}: one kind and one body in a row, not {kinds}"
    kind, well = kinds.pop()

    # Order the gate tracks below and the source and drain tracks above
    gate_nets = list(dict.fromkeys(unit[3] for unit in units))
    side_nets = list(dict.fromkeys(net for unit in units for net in (unit[4], unit[2])))
    tap = y + 0.6
    base = tap + 0.4 + 1.1 + PITCH * len(gate_nets)
    height = max(gate.top for unit in units for gate in boxes(unit[1], "GatPoly"))

    # Place the units, strap their gates and hook every terminal to its track
    x, hooks = 0.0, {}
    for _, cell, drain, gate, source, _ in units:
        canvas.place(cell, x, base)
        middle = gate_strap(canvas, boxes(cell, "GatPoly"), x, base)
        hooks.setdefault((gate, "gate"), []).append((middle, base - 0.47))
        for i, strip in enumerate(boxes(cell, "Metal1")):
            net = drain if i % 2 else source
            hooks.setdefault((net, "side"), []).append((x + strip.center().x, base + strip.center().y))
        x += boxes(cell, "Activ")[-1].right + UNIT_GAP
    width = x - UNIT_GAP
    for (net, where), points in hooks.items():
        if where == "gate":
            canvas.wire(net, base - 1.1 - PITCH * gate_nets.index(net), points)
        else:
            canvas.wire(net, base + height + 0.7 + PITCH * side_nets.index(net), points)

    # Tie the body along the row
    length = max(width, 2.0)
    if kind == "n":
        canvas.place(pcell("ptap1", w=um(length), l=um(0.78)), 0, tap - 0.39)
    else:
        canvas.place(pcell("ntap1", w=um(length), l=um(1.0)), 0, tap - 0.5)
        canvas.box("NWell", -0.4, tap - 0.8, length + 0.4, base + height + 0.22)
        canvas.box("pSD", -0.18, base - 0.3, width + 0.18, base + height + 0.12)
    canvas.wire(well, tap, [(0.6, tap)])
    return base + height + 0.85 + PITCH * (len(side_nets) - 1)


def rows(canvas, block, y, nets):
    """Stack a block's rows from y; returns the block's top."""
    placed, previous = {}, None
    for text in ROWS[block]:
        first = DEVICES[block][text.split()[0].split("*")[0]]
        kind = (first[0], nets(first[4].split()[3]))
        # Keep wells of different nets, and wells from n-channel rows, further apart
        if previous and previous != kind:
            y += 1.5
        top = row(canvas, block, y, text, nets)
        previous, y = kind, top + ROW_GAP
        for word in text.split():
            name, _, count = word.partition("*")
            placed[name] = placed.get(name, 0) + int(count or 1)
    drawn = {name: device[3] for name, device in DEVICES[block].items()}
    assert placed == drawn, f"{block}: rows place {placed}, the table asks for {drawn}"
    print(f"  {block}: top at {y - ROW_GAP:.1f} um")
    return y - ROW_GAP


def naming(block, ports=None):
    shared = set(PORTS + PROBES + "vbn vbp vbc iclamp vboost".split())
    ports = ports or {}
    return lambda net: ports.get(net, net if net in shared else f"{block}.{net}")


def bias(canvas, y):
    return rows(canvas, "bias", y, naming("bias"))


def input_stage(canvas, y):
    return rows(canvas, "input", y, naming("input"))


def cmfb(canvas, y):
    return rows(canvas, "cmfb", y, naming("cmfb"))


def replica(canvas, y):
    return rows(canvas, "replica", y, naming("replica"))


def clamp(canvas, y):
    return rows(canvas, "clamp", y, naming("clamp"))


def capacitor(canvas, side, x, y, top_net, bottom_net):
    """A MIM square with both plates brought out on its channel side."""
    canvas.place(pcell("cmim", w=um(side), l=um(side)), x, y)
    canvas.box("Metal5", x - 3.0, y, x, y + 1.6)
    canvas.place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), x - 2.2, y + 0.8)
    canvas.wire(bottom_net, y + 0.8, [(x - 2.2, y + 0.8)], metal1=False)
    canvas.box("TopMetal1", x - 3.4, y + side - 2.5, x + 2.0, y + side - 0.5)
    canvas.place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), x - 2.4, y + side - 1.5)
    canvas.wire(top_net, y + side - 1.5, [(x - 2.4, y + side - 1.5)], metal1=False)


def output(canvas, y):
    """One output stage with its Miller capacitor and nulling resistor; returns its top."""
    nets = naming("output", {"o1": "o1", "out": "out"})
    y = rows(canvas, "output", y, nets) + BLOCK_GAP
    resistor = pcell("rppd", w=um(RZ[0]), l=um(RZ[1]))
    canvas.place(resistor, 1.0, y + 2.0)
    low, high = [(1.0 + pad.center().x, y + 2.0 + pad.center().y) for pad in sorted(boxes(resistor, "Metal1"), key=lambda pad: pad.bottom)]
    canvas.wire("o1", low[1], [low])
    canvas.wire(nets("nz"), high[1], [high])
    capacitor(canvas, CC, 6.5, y, "out", nets("nz"))
    return y + max(CC, RZ[1] + 3)


def cmsense(canvas, y):
    """One half of the output common-mode sense: rhigh from the output to sense, with its bypass."""
    w, length, bends = RSENSE
    # Give the PCell the stripe that makes its centre line the schematic's length
    stripe = (length - bends * (2 * w + 0.18)) / (bends + 1)
    resistor = pcell("rhigh", w=um(w), l=um(round(stripe / 0.005) * 0.005), b=str(bends))
    canvas.place(resistor, 1.0, y + 3.0)
    pads = boxes(resistor, "Metal1")
    left, right = [(1.0 + pad.center().x, y + 3.0 + pad.center().y) for pad in (pads[0], pads[-1])]
    canvas.wire("out", y + 1.5, [left])
    canvas.wire("sense", y + 0.5, [right])
    body = resistor.dbbox()
    capacitor(canvas, CSENSE, body.right + 6.0, y + 3.0, "out", "sense")
    return y + 3.0 + max(body.height(), CSENSE)


def main():
    top = layout.create_cell("ota")
    print("drawing the centre column")
    centre = Canvas(top, 0)
    y = 0.0
    for block in (input_stage, replica, clamp):
        y = block(centre, y) + BLOCK_GAP
    width = top.dbbox().right

    # Mirror the output stages and the sense halves about the centre column's axis
    print("drawing the output stages and the sense network")
    axis = (width - CHANNEL) / 2
    right = width + 2 + CHANNEL
    left = 2 * axis - right
    sides = []
    for mirror, o1, out in ((True, "o1p", "outp"), (False, "o1n", "outn")):
        side = Canvas(top, left if mirror else right, mirror, {"o1": o1, "out": out})
        sides.append((side, cmsense(side, output(side, 0) + BLOCK_GAP)))

    print("drawing the bias and the common-mode feedback above them")
    upper = [Canvas(top, left, True), Canvas(top, right)]
    bias(upper[0], sides[0][1] + BLOCK_GAP)
    cmfb(upper[1], sides[1][1] + BLOCK_GAP)

    # Join every shared net that two canvases use with a Metal4 strap to the centre's spine
    others = [side for side, _ in sides] + upper
    everywhere = [centre.nets()] + [canvas.nets() for canvas in others]
    for i, canvas in enumerate(others):
        y = min(y for _, y, *_ in canvas.wires) + (i % 2) * STRAP / 2
        for net, mine in canvas.nets().items():
            if "." not in net and sum(net in nets for nets in everywhere) > 1:
                canvas.ends.append((mine, y))
                centre.ends.append((net, y))
                y += STRAP
    for canvas in [centre] + others:
        canvas.allocate()
    for canvas in others:
        for mine, y in canvas.ends:
            net = canvas.names.get(mine, mine)
            x1, x2 = sorted((centre.point(centre.spine(net), y)[0], canvas.point(canvas.spine(mine), y)[0]))
            top.shapes(layout.layer(*LAYERS["Metal4"])).insert(db.DBox(x1 - 0.16, y - TRACK / 2, x2 + 0.16, y + TRACK / 2))
            for x in (x1, x2):
                top.shapes(layout.layer(*LAYERS["Via3"])).insert(db.DBox(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
    for canvas in [centre] + others:
        canvas.finish()

    # Label the ports and the probed nets on their spines
    for net in PORTS + PROBES:
        canvas = next(canvas for canvas in [centre] + others if net in canvas.nets())
        canvas.label(canvas.nets()[net], net)

    top.flatten(True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
