# Drawn OTA
import atexit
import itertools
import os
import shutil
import sys
import tempfile

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db

# The kit's PCell library writes and deletes files of fixed names in the temporary folder as it
# loads, so two drawings at once collide there; give this one a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="ota-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402, F401  (registers SG13_dev)

OUTPUT = "build/gds/ota.gds"
PORTS = "inp inn outp outn vcm ibias en vdd vss".split()
PROBES = "adapt_p adapt_n vboost_p vboost_n sense o1p o1n vcmfb".split()
SHARED = set(PORTS + PROBES + "vbn vbp vbc iclamp enb rs".split())
PARTNERS = [("inp", "inn"), ("o1p", "o1n"), ("adapt_p", "adapt_n"), ("vboost_p", "vboost_n")]

# Devices of each block: kind, w and l (um), fingers drawn, nets "drain gate source body".
# A device drawn as n fingers is n units of w/n, placed by the rows below. A name with {s}
# stands for one device of each sign of a mirrored block, its nets filled in from SIGNS.
DEVICES = {
    "bias": {
        "invp": ("p", 1, 0.13, 1, "enb en vdd vdd"),
        "invn": ("n", 0.5, 0.13, 1, "enb en vss vss"),
        "swref": ("n", 4, 0.13, 1, "vbn en ibias vss"),
        "park": ("p", 1, 0.13, 1, "ibias en vdd vdd"),
        "ref": ("n", 8, 4, 2, "vbn vbn vss vss"),
        "vbnoff": ("n", 1, 0.13, 1, "vbn enb vss vss"),
        "np": ("n", 8, 4, 2, "vbp vbn vss vss"),
        "pd": ("p", 8, 2, 2, "vbp vbp vdd vdd"),
        "vbpoff": ("p", 1, 0.13, 1, "vbp en vdd vdd"),
        "icl": ("p", 8, 2, 2, "iclamp vbp vdd vdd"),
        "pbc": ("p", 4, 1, 1, "vbc vbp vdd vdd"),
        "bctop": ("n", 0.45, 0.5, 1, "vbc vbc nbc vss"),
        "bcbot": ("n", 2, 1, 1, "nbc vbc vss vss"),
        "vbcoff": ("n", 1, 0.13, 1, "vbc enb vss vss"),
    },
    "input": {
        "tail": ("p", 24, 2, 12, "cs tg vdd vdd"),
        "rtail": ("p", 2, 2, 1, "rcs tg vdd vdd"),
        "rpairp": ("p", 3.3, 0.5, 1, "rd inp rcs rcs"),
        "rpairn": ("p", 3.3, 0.5, 1, "rd inn rcs rcs"),
        "rdiode": ("n", 1.7, 4, 1, "rd rd vss vss"),
        "rcopy": ("n", 1.7, 4, 1, "rc rd vss vss"),
        "rcas": ("n", 4.8, 1, 1, "re vbc rc vss"),
        "rpdiode": ("p", 2, 2, 2, "re re vdd vdd"),
        "rpush": ("p", 1, 2, 1, "tg re vdd vdd"),
        "rsink": ("n", 4.8, 1, 1, "tg vbc rsink vss"),
        "rsinkl": ("n", 3.4, 8, 1, "rsink vbn rsinkm vss"),
        "rsinkm": ("n", 3.4, 8, 1, "rsinkm vbn vss vss"),
        "scopy": ("n", 1.7, 4, 1, "sc rd scm vss"),
        "scopym": ("n", 1.7, 4, 1, "scm rd vss vss"),
        "scas": ("n", 2.4, 1, 1, "rs vbc sc vss"),
        "sdiode": ("p", 2, 4, 1, "rs rs vdd vdd"),
        "tgoff": ("p", 1, 0.13, 1, "tg en vdd vdd"),
        "pairp": ("p", 40, 0.5, 4, "o1p inp cs cs"),
        "pairn": ("p", 40, 0.5, 4, "o1n inn cs cs"),
        "pdummy": ("p", 40, 0.5, 4, "cs cs cs cs"),
        "fixp": ("n", 1.7, 4, 1, "o1p rd vss vss"),
        "fixn": ("n", 1.7, 4, 1, "o1n rd vss vss"),
        "cmp": ("n", 3, 1.5, 2, "o1p vcmfb vss vss"),
        "cmn": ("n", 3, 1.5, 2, "o1n vcmfb vss vss"),
        "ndummy": ("n", 4, 2, 2, "vss vss vss vss"),
        "btnp": ("n", 0.72, 0.3, 1, "bt vboost_p vss vss"),
        "btnn": ("n", 0.72, 0.3, 1, "bt vboost_n vss vss"),
        "btd": ("p", 8, 1, 2, "bt bt vdd vdd"),
        "btc": ("p", 8, 1, 2, "cs bt vdd vdd"),
        "bspp": ("n", 0.25, 0.3, 1, "o1p vboost_p vss vss"),
        "bspn": ("n", 0.25, 0.3, 1, "o1p vboost_n vss vss"),
        "bsnp": ("n", 0.25, 0.3, 1, "o1n vboost_p vss vss"),
        "bsnn": ("n", 0.25, 0.3, 1, "o1n vboost_n vss vss"),
    },
    "output": {
        "cs": ("n", 20, 1, 2, "nc o1 vss vss"),
        "cas": ("n", 20, 0.5, 2, "out vbc nc vss"),
        "src": ("p", 80, 2, 8, "out vbp vdd vdd"),
        "pn": ("n", 4.8, 0.3, 4, "bo vpush vss vss"),
        "pd": ("p", 6, 0.3, 4, "bo bo vdd vdd"),
        "pc": ("p", 30, 0.3, 20, "out bo vdd vdd"),
        "o1s": ("n", 1.2, 0.3, 1, "o1 vpush vss vss"),
        "o1p": ("p", 1.2, 0.3, 1, "o1x bo vdd vdd"),
        "sk": ("n", 24, 0.3, 16, "out vsink vss vss"),
        "booff": ("p", 0.3, 0.5, 1, "bo en vdd vdd"),
    },
    "cmfb": {
        "tail": ("n", 5.8, 2, 2, "ct vbn vss vss"),
        "sen": ("n", 2, 1, 2, "ds sense ct vss"),
        "ref": ("n", 2, 1, 2, "dr vcm ct vss"),
        "ndummy": ("n", 2, 1, 2, "vss vss vss vss"),
        "lds": ("p", 4, 1, 2, "ds ds vdd vdd"),
        "ldr": ("p", 4, 1, 2, "dr dr vdd vdd"),
        "ldm": ("p", 3, 1, 2, "vcmfb dr vdd vdd"),
        "lsm": ("p", 3, 1, 2, "nd ds vdd vdd"),
        "nd": ("n", 3, 2, 2, "nd nd vss vss"),
        "nm": ("n", 3, 2, 2, "vcmfb nd vss vss"),
        "diode": ("n", 1.5, 1.5, 1, "vcmfb vcmfb vss vss"),
        "stand": ("p", 10.6, 4, 5, "vcmfb rs vdd vdd"),
    },
    "replica": {
        "tail_{s}": ("p", 6, 1, 1, "common_{s} vbp vdd vdd"),
        "pair_side_{s}": ("p", 10, 0.13, 2, "side_{s} {side_gate} source_side_{s} vdd"),
        "pair_sub_{s}": ("p", 10, 0.13, 2, "sub_{s} {sub_gate} source_sub_{s} vdd"),
        "diode_{s}": ("n", 2, 1, 2, "side_{s} side_{s} vss vss"),
        "sink_{s}": ("n", 2, 1, 2, "sub_{s} side_{s} vss vss"),
        "dead_{s}": ("p", 2.1, 1, 1, "sub_{s} vbp vdd vdd"),
        "cascode_{s}": ("n", 2, 0.5, 1, "adapt_{s} cascode sub_{s} vss"),
        "cbias": ("p", 0.4, 1, 1, "cascode vbp vdd vdd"),
        "cupper": ("n", 0.5, 0.5, 1, "cascode cascode cmid vss"),
        "clower": ("n", 2, 1, 1, "cmid cmid vss vss"),
    },
    "clamp": {
        "in_{s}": ("p", 1.2, 0.3, 2, "adapt_{s} adapt_{s} vdd vdd"),
        "copy_{s}": ("p", 10.8, 0.3, 18, "drain_{s} adapt_{s} vdd vdd"),
        "series_{s}": ("n", 25, 0.5, 5, "drain_{s} iclamp vboost_{s} vss"),
        "diode_{s}": ("n", 2.4, 0.3, 2, "vboost_{s} vboost_{s} vss vss"),
        "keep1_{s}": ("p", 0.15, 10, 1, "keep_{s} vbp vdd vdd"),
        "keep2_{s}": ("p", 0.15, 10, 1, "vboost_{s} vbp keep_{s} vdd"),
        "lineoff_{s}": ("n", 0.3, 2, 1, "vboost_{s} enb vss vss"),
        "prebias1_{s}": ("n", 0.15, 10, 1, "adapt_{s} vbn prebias1_{s} vss"),
        "prebias2_{s}": ("n", 0.15, 10, 1, "prebias1_{s} vbn prebias2_{s} vss"),
        "prebias3_{s}": ("n", 0.15, 10, 1, "prebias2_{s} vbn vss vss"),
        "rseries": ("n", 5, 0.5, 1, "vdd iclamp rsource vss"),
        "rdiode": ("n", 0.6, 0.3, 1, "rsource rsource vss vss"),
        "cascode": ("n", 4, 1, 2, "iclamp iclamp compare vss"),
        "compare1": ("n", 0.6, 0.3, 1, "compare rsource vss vss"),
        "compare2": ("n", 0.6, 0.3, 1, "compare rsource vss vss"),
    },
}

# Signs of the mirrored blocks, left of the axis first
SIGNS = {
    "replica": [
        {"s": "n", "side_gate": "inp", "sub_gate": "inn", "out": "outp"},
        {"s": "p", "side_gate": "inn", "sub_gate": "inp", "out": "outn"},
    ],
    "clamp": [{"s": "n"}, {"s": "p"}],
}

# Rows of each block, bottom to top: one unit a word, "name*k" for k fingers in one device,
# "a+b" for devices in series along one active area. In a mirrored block the words left of
# "|" are drawn for the first sign, and mirrored about the words right of it for the second.
ROWS = {
    "bias": [
        "invn vbnoff vbcoff swref",
        "np ref ref np bcbot bctop",
        "invp park vbpoff icl pd pd icl pbc",
    ],
    "input": [
        "bspp bsnp btnp btnn bsnn bspn",
        "ndummy cmp cmn fixp fixn cmn cmp ndummy",
        "pdummy pairp pairn pairn pairp pdummy",
        "pdummy pairn pairp pairp pairn pdummy",
        "rdiode rcopy rcas rsinkl+rsinkm rsink scopy+scopym scas",
        "rpairp rpairn",
        "rtail tail*12",
        "btc btd btd btc rpdiode rpush rpdiode sdiode tgoff",
    ],
    "output": [
        "cs*2 cas*2",
        "sk*4 pn sk*4 pn o1s pn sk*4 pn sk*4",
        "src*8",
        "pc*3 pd pc*4 pd pc*3 o1p pc*3 pd pc*4 pd pc*3 booff",
    ],
    "cmfb": [
        "nd nm tail diode tail nm nd",
        "ndummy sen ref ref sen ndummy",
        "ldm lsm lds ldr ldr lds lsm ldm stand*5",
    ],
    "replica": [
        "pair_side_{s} pair_sub_{s} pair_sub_{s} pair_side_{s} |",
        "dead_{s} tail_{s} | cbias",
        "sink_{s} diode_{s} diode_{s} sink_{s} | clower",
        "cascode_{s} | cupper",
    ],
    "clamp": [
        "prebias1_{s}+prebias2_{s} |",
        "copy_{s}*4 in_{s} copy_{s}*10 in_{s} copy_{s}*4 |",
        "keep2_{s}+keep1_{s} |",
        "series_{s}*5 | cascode rseries cascode",
        "lineoff_{s} diode_{s}*2 | compare1 rdiode compare2",
        "prebias3_{s} |",
    ],
}

# Passives
CC = 25                  # Miller cmim side (um)
RZ = (1, 24)             # nulling rppd w, l (um)
RSENSE = (0.5, 497, 13)  # sense rhigh w, total l (um), bends
CSENSE = 15              # bypass cmim side (um)
DEGEN = (0.5, 20)        # replica source rppd w, l (um)
RATE = 5                 # replica release cmim side (um)

# Floorplan (um)
CHANNEL = 22         # width kept for a side column's spines
CENTRE_CHANNEL = 30  # and for the centre column's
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

    Every net that leaves its row is a Metal3 spine in the channel. Terminals reach it along
    Metal2 tracks, and spines of other canvases join it through Metal4 straps.
    """

    def __init__(self, top, x, mirror=False, names=None, channel=CHANNEL):
        self.top, self.x, self.sign = top, x, -1 if mirror else 1
        self.names = names or {}
        self.channel = channel
        self.wires, self.ends, self.slots = [], [], {}

    def point(self, x, y):
        return self.x + self.sign * x, y

    def box(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        self.top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, cell, x, y, flip=False, turn=False):
        """Place a cell with its origin at x, y, mirrored left to right if flip, turned by 90 degrees if turn."""
        if turn:
            trans = db.DTrans(db.DTrans.M45 if flip else db.DTrans.R90)
        else:
            trans = db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0)
        if self.sign < 0:
            trans = db.DTrans(db.DTrans.M90) * trans
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*self.point(x, y))) * trans))

    def wire(self, net, y, hooks, metal1=True):
        """A Metal2 track at y from each hook (x, y where its Metal1 stub starts) to the net's spine."""
        self.wires.append((net, y, hooks, metal1))

    def partners(self, a, b):
        return (self.names.get(a, a), self.names.get(b, b)) in PARTNERS + [pair[::-1] for pair in PARTNERS]

    def apart(self, nets):
        """Track order with a free track between partner nets."""
        order = []
        for net in nets:
            if order and self.partners(order[-1], net):
                order.append(None)
            order.append(net)
        return order

    def local(self):
        # A block's own net met in one track only needs no spine
        tracks = {}
        for net, *_ in self.wires:
            tracks[net] = tracks.get(net, 0) + 1
        return {net for net, count in tracks.items() if count == 1 and "." in net}

    def spans(self):
        spans, local = {}, self.local()
        for net, y, *_ in self.wires + self.ends:
            if net not in local:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        return spans

    def spine(self, net):
        return -1.0 - SLOT * self.slots[net]

    def allocate(self):
        # Share a slot between nets whose spans lie apart, and keep partners out of neighbouring slots
        ends, spans = [], self.spans()
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            near = {self.slots[other] + step for other in self.slots for step in (-1, 1)
                    if self.partners(net, other) and spans[other][1] > low - 1.5}
            free = [i for i, end in enumerate(ends) if end < low - 1.5 and i not in near]
            slot = free[0] if free else next(i for i in itertools.count(len(ends)) if i not in near)
            ends += [float("-inf")] * (slot + 1 - len(ends))
            ends[slot] = high
            self.slots[net] = slot
        assert SLOT * len(ends) + 1 < self.channel, f"the spines need {SLOT * len(ends) + 1:.1f} um"
        print(f"  {len(ends)} spine slots for {len(self.slots)} nets, {len(self.local())} nets within a row")

    def finish(self):
        half, local = TRACK / 2, self.local()
        for net, y, hooks, metal1 in self.wires:
            xs = [x for x, _ in hooks]
            if net in local:
                middle = (min(xs) + max(xs)) / 2
                xs += [middle - 0.15, middle + 0.15]
            else:
                xs.append(self.spine(net))
                self.via("Via2", self.spine(net), y)
            self.box("Metal2", min(xs) - 0.16, y - half, max(xs) + 0.16, y + half)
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


def table(block):
    """The block's devices, one entry for each sign of a name with {s}."""
    devices = {}
    for name, (kind, w, l, fingers, terminals) in DEVICES[block].items():
        for sign in SIGNS[block] if "{s}" in name else [{}]:
            devices[name.format(**sign)] = (kind, w, l, fingers, terminals.format(**sign))
    return devices


def words(block, text):
    """The words of a row left to right, each with whether its unit is drawn mirrored."""
    if "|" not in text:
        return [(word, False) for word in text.split()]
    half, _, centre = text.partition("|")
    first, second = SIGNS[block]
    return ([(word.format(**first), False) for word in half.split()]
            + [(word, False) for word in centre.split()]
            + [(word.format(**second), True) for word in reversed(half.split())])


def unit(devices, word, flip):
    """One drawn device: kind, cell, the net of each source and drain strip, gate, body, flip, fingers placed."""
    if "+" in word:
        names = word.split("+")
        parts = [devices[name] for name in names]
        chain = [part[4].split() for part in parts]
        assert all(part[:4] == parts[0][:4] and part[3] == 1 for part in parts), f"{word}: unequal units"
        assert all(upper[2] == lower[0] for upper, lower in zip(chain, chain[1:])), f"{word}: not a series chain"
        assert len({(terminals[1], terminals[3]) for terminals in chain}) == 1, f"{word}: gates or bodies differ"
        kind, w, l = parts[0][:3]
        cell = pcell("pmos" if kind == "p" else "nmos", w=um(w * len(names)), l=um(l), ng=str(len(names)))
        strips = [chain[0][0]] + [None] * (len(names) - 1) + [chain[-1][2]]
        return kind, cell, strips, chain[0][1], chain[0][3], flip, {name: 1 for name in names}
    name, _, count = word.partition("*")
    count = int(count or 1)
    kind, w, l, fingers, terminals = devices[name]
    drain, gate, source, body = terminals.split()
    cell = pcell("pmos" if kind == "p" else "nmos", w=um(w / fingers * count), l=um(l), ng=str(count))
    strips = [drain if i % 2 else source for i in range(count + 1)]
    return kind, cell, strips, gate, body, flip, {name: count}


def extent(cell):
    return max(box.right for box in boxes(cell, "Activ"))


def row_width(units):
    return sum(extent(cell) for _, cell, *_ in units) + UNIT_GAP * (len(units) - 1)


def gate_strap(canvas, gates, y):
    """Poly strap under the fingers (left, right, bottom) with contacts and a Metal1 bar; returns the bar's centre."""
    left, right = gates[0][0], gates[-1][1]
    middle = (left + right) / 2
    left, right = min(left, middle - 0.15), max(right, middle + 0.15)
    for gate_left, gate_right, bottom in gates:
        canvas.box("GatPoly", gate_left, y - 0.62, gate_right, y + bottom + 0.01)
    canvas.box("GatPoly", left, y - 0.62, right, y - 0.32)
    step = CONTACT + CONTACT_SPACE
    count = int((right - left - 2 * POLY_ENCLOSURE + CONTACT_SPACE + 1e-6) // step)
    start = middle - (count * step - CONTACT_SPACE) / 2
    for i in range(count):
        canvas.box("Cont", start + i * step, y - 0.55, start + i * step + CONTACT, y - 0.39)
    canvas.box("Metal1", start - 0.05, y - 0.60, start + count * step - CONTACT_SPACE + 0.05, y - 0.34)
    return middle


def row(canvas, units, y, nets, axis=None):
    """One row of units from y up: body tie, gate tracks, devices, source and drain tracks."""
    kinds = {(kind, nets(body)) for kind, _, _, _, body, *_ in units}
    assert len(kinds) == 1, f"one kind and one body in a row, not {kinds}"
    kind, well = kinds.pop()
    width = row_width(units)
    start = 0.0 if axis is None else axis - width / 2
    assert start >= 0, f"a row of {width:.1f} um does not fit beside its axis"

    # Order the gate tracks below and the source and drain tracks above
    gate_nets = canvas.apart(dict.fromkeys(nets(unit[3]) for unit in units))
    side_nets = canvas.apart(dict.fromkeys(nets(net) for unit in units for net in unit[2] if net))
    tap = y + 0.6
    base = tap + 0.4 + 1.1 + PITCH * len(gate_nets)
    height = max(gate.top for unit in units for gate in boxes(unit[1], "GatPoly"))

    # Place the units, strap their gates and hook every terminal to its track
    x, hooks = start, {}
    for _, cell, strips, gate, _, flip, _ in units:
        size = extent(cell)

        def at(cell_x):
            return x + size - cell_x if flip else x + cell_x

        canvas.place(cell, x + size if flip else x, base, flip)
        gates = sorted((at(box.right), at(box.left), box.bottom) for box in boxes(cell, "GatPoly"))
        middle = gate_strap(canvas, gates, base)
        hooks.setdefault((nets(gate), "gate"), []).append((middle, base - 0.47))
        metal = boxes(cell, "Metal1")
        assert len(metal) == len(strips), f"{len(metal)} strips drawn for {len(strips)} terminals"
        for net, strip in zip(strips, metal):
            centre = (at(strip.center().x), base + strip.center().y)
            if net:
                hooks.setdefault((nets(net), "side"), []).append(centre)
            else:
                # Lengthen a bare node inside a series chain to the least Metal1 area
                canvas.box("Metal1", centre[0] - 0.08, centre[1] - 0.13, centre[0] + 0.08, centre[1] + 0.57)
        x += size + UNIT_GAP
    for (net, where), points in hooks.items():
        if where == "gate":
            canvas.wire(net, base - 1.1 - PITCH * gate_nets.index(net), points)
        else:
            canvas.wire(net, base + height + 0.7 + PITCH * side_nets.index(net), points)

    # Tie the body along the row
    length = max(width, 2.0)
    if kind == "n":
        canvas.place(pcell("ptap1", w=um(length), l=um(0.78)), start, tap - 0.39)
    else:
        canvas.place(pcell("ntap1", w=um(length), l=um(1.0)), start, tap - 0.5)
        canvas.box("NWell", start - 0.4, tap - 0.8, start + length + 0.4, base + height + 0.22)
        canvas.box("pSD", start - 0.18, base - 0.3, start + width + 0.18, base + height + 0.12)
    canvas.wire(well, tap, [(start + 0.6, tap)])
    return base + height + 0.85 + PITCH * (len(side_nets) - 1)


def block_units(block):
    devices = table(block)
    return [[unit(devices, word, flip) for word, flip in words(block, text)] for text in ROWS[block]]


def rows(canvas, block, y, nets, axis=None):
    """Stack a block's rows from y; returns the block's top."""
    placed, previous = {}, None
    for units in block_units(block):
        kind = (units[0][0], nets(units[0][4]))
        # Keep wells of different nets, and wells from n-channel rows, further apart
        if previous and previous != kind:
            y += 1.5
        top = row(canvas, units, y, nets, axis)
        previous, y = kind, top + ROW_GAP
        for *_, counts in units:
            for name, count in counts.items():
                placed[name] = placed.get(name, 0) + count
    drawn = {name: device[3] for name, device in table(block).items()}
    assert placed == drawn, f"{block}: rows place {placed}, the table asks for {drawn}"
    print(f"  {block}: top at {y - ROW_GAP:.1f} um")
    return y - ROW_GAP


def naming(block, ports=None):
    ports = ports or {}
    return lambda net: ports.get(net, net if net in SHARED else f"{block}.{net}")


def capacitor(canvas, side, x, y, top_net, bottom_net, lanes=None):
    """A MIM square with both plates brought out on its channel side, along the two lanes (above y)."""
    bottom, top = lanes or (0.8, side - 1.5)
    canvas.place(pcell("cmim", w=um(side), l=um(side)), x, y)
    canvas.box("Metal5", x - 3.0, y + bottom - 0.8, x, y + bottom + 0.8)
    canvas.place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), x - 2.2, y + bottom)
    canvas.wire(bottom_net, y + bottom, [(x - 2.2, y + bottom)], metal1=False)
    canvas.box("TopMetal1", x - 3.4, y + top - 1.0, x + 2.0, y + top + 1.0)
    canvas.place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2), x - 2.4, y + top)
    canvas.wire(top_net, y + top, [(x - 2.4, y + top)], metal1=False)


def bias(canvas, y):
    return rows(canvas, "bias", y, naming("bias"))


def cmfb(canvas, y):
    return rows(canvas, "cmfb", y, naming("cmfb"))


def input_stage(canvas, y, axis):
    return rows(canvas, "input", y, naming("input"), axis)


def clamp(canvas, y, axis):
    return rows(canvas, "clamp", y, naming("clamp"), axis)


def degeneration(canvas, y, axis, nets):
    """The replica pairs' source resistors, lying two a side and mirrored about the axis; returns the top."""
    resistor = pcell("rppd", w=um(DEGEN[0]), l=um(DEGEN[1]))
    inner, outer = [pad.center() for pad in sorted(boxes(resistor, "Metal1"), key=lambda pad: pad.bottom)]
    lower, pitch = y + 0.6 + PITCH * 4, 2.0
    below, above = {}, {}
    for flip, sign in zip((False, True), SIGNS["replica"]):
        x = axis + (1.0 + 0.61) * (1 if flip else -1)

        def pad(centre, base):
            return (x + (centre.y if flip else -centre.y), base + centre.x)

        # Join the common ends at the axis and take the sources out at the far ends
        for base in (lower, lower + pitch):
            canvas.place(resistor, x, base, flip, turn=True)
        (xa, ya), (_, yb) = pad(inner, lower), pad(inner, lower + pitch)
        canvas.box("Metal1", xa - 0.15, ya, xa + 0.15, yb)
        below.setdefault(nets(f"common_{sign['s']}"), []).append((xa, ya))
        below.setdefault(nets(f"source_side_{sign['s']}"), []).append(pad(outer, lower))
        above.setdefault(nets(f"source_sub_{sign['s']}"), []).append(pad(outer, lower + pitch))
    for i, (net, hooks) in enumerate(below.items()):
        canvas.wire(net, y + 0.5 + PITCH * i, hooks)
    top = lower + pitch + 0.7 + 0.8
    for i, (net, hooks) in enumerate(above.items()):
        canvas.wire(net, top + PITCH * i, hooks)
    return top + PITCH * (len(above) - 1)


def degeneration_width():
    return 2 * (1.0 + 0.61 + DEGEN[1] + 0.61)


def replica(canvas, y, axis, blocked):
    """Both replica pairs with their subtractors, the left one for the negative error."""
    nets = naming("replica")
    y = degeneration(canvas, y, axis, nets) + 1.5

    # Mirror the release capacitors; the right one's lanes pass beside the left one's pads
    first, second = SIGNS["replica"]
    capacitor(canvas, RATE, axis - 3.0 - RATE, y + 0.6, first["out"], nets(f"side_{first['s']}"))
    capacitor(canvas, RATE, axis + 3.0, y + 0.6, second["out"], nets(f"side_{second['s']}"), lanes=(2.0, 4.6))
    blocked.append((y, y + RATE + 1.8))

    # Put the rectifying cascodes on top, next to the mirror inputs
    return rows(canvas, "replica", y + RATE + 2.8, nets, axis)


def output(canvas, y):
    """One output stage with its Miller capacitor and nulling resistor; returns its top."""
    nets = naming("output", {net: net for net in canvas.names})
    y = rows(canvas, "output", y, nets) + BLOCK_GAP
    resistor = pcell("rppd", w=um(RZ[0]), l=um(RZ[1]))
    canvas.place(resistor, 1.0, y + 2.0)
    low, high = [(1.0 + pad.center().x, y + 2.0 + pad.center().y) for pad in sorted(boxes(resistor, "Metal1"), key=lambda pad: pad.bottom)]
    canvas.wire("o1", low[1], [low])
    canvas.wire(nets("nz"), high[1], [high])
    capacitor(canvas, CC, 6.5, y, "out", nets("nz"))
    return y + max(CC, RZ[1] + 3)


def cmsense(canvas, y, out="out"):
    """One half of the output common-mode sense: rhigh from an output to sense, with its bypass."""
    w, length, bends = RSENSE
    # Give the PCell the stripe that makes its centre line the schematic's length
    stripe = (length - bends * (2 * w + 0.18)) / (bends + 1)
    resistor = pcell("rhigh", w=um(w), l=um(round(stripe / 0.005) * 0.005), b=str(bends))
    canvas.place(resistor, 1.0, y + 3.0)
    pads = boxes(resistor, "Metal1")
    left, right = [(1.0 + pad.center().x, y + 3.0 + pad.center().y) for pad in (pads[0], pads[-1])]
    canvas.wire(out, y + 1.5, [left])
    canvas.wire("sense", y + 0.5, [right])
    body = resistor.dbbox()
    capacitor(canvas, CSENSE, body.right + 6.0, y + 3.0, "sense", out)
    return y + 3.0 + max(body.height(), CSENSE)


def main():
    top = layout.create_cell("ota")
    print("drawing the centre column")
    centre = Canvas(top, 0, channel=CENTRE_CHANNEL)
    widest = max(row_width(units) for block in ("input", "replica", "clamp") for units in block_units(block))
    axis = max(widest, degeneration_width(), 2 * (3.0 + RATE + 3.4)) / 2
    blocked = []
    y = input_stage(centre, 0.0, axis) + BLOCK_GAP
    y = replica(centre, y, axis, blocked) + BLOCK_GAP
    clamp(centre, y, axis)
    width = top.dbbox().right

    # Mirror the output stages about the centre column's axis
    print("drawing the output stages, the sense network and the common-mode feedback")
    middle = (width - CENTRE_CHANNEL) / 2
    right = width + 2 + CHANNEL
    left = 2 * middle - right
    sides = []
    for mirror, o1, o1x, out, push, sink in (
        (True, "o1p", "o1n", "outp", "vboost_p", "vboost_n"),
        (False, "o1n", "o1p", "outn", "vboost_n", "vboost_p"),
    ):
        names = {"o1": o1, "o1x": o1x, "out": out, "vpush": push, "vsink": sink}
        side = Canvas(top, left if mirror else right, mirror, names)
        sides.append((side, output(side, 0) + BLOCK_GAP))

    # Keep sense within one canvas: the common-mode feedback and both halves of the sense
    # network stack above the right output stage, so sense needs no strap and vcmfb stays low
    side, y = sides[1]
    y = cmfb(side, y) + BLOCK_GAP
    y = cmsense(side, y) + BLOCK_GAP
    cmsense(side, y, "outp")

    print("drawing the bias above the left output stage")
    upper = [Canvas(top, left, True)]
    bias(upper[0], sides[0][1] + BLOCK_GAP)

    # Join every shared net that two canvases use with a Metal4 strap to the centre's spine,
    # keeping the straps off the via stacks of the centre column's capacitors and partners apart
    others = [side for side, _ in sides] + upper
    everywhere = [centre.nets()] + [canvas.nets() for canvas in others]
    firsts, seconds = [a for a, _ in PARTNERS], [b for _, b in PARTNERS]
    for i, canvas in enumerate(others):
        y = min(y for _, y, *_ in canvas.wires) + (i % 2) * STRAP / 2
        shared = [(net, mine) for net, mine in canvas.nets().items() if "." not in net and sum(net in nets for nets in everywhere) > 1]
        for net, mine in sorted(shared, key=lambda item: (item[0] in seconds) - (item[0] in firsts)):
            while any(low - 0.6 < y < high + 0.6 for low, high in blocked):
                y += STRAP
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
