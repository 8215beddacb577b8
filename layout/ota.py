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
SHARED = set(PORTS + PROBES + "vbn vbp vbc iclamp enb rs bt".split())
PARTNERS = [("inp", "inn"), ("o1p", "o1n"), ("adapt_p", "adapt_n"), ("vboost_p", "vboost_n")]

# Nodes of the adaptive boost, whose spines take the slots nearest the devices
QUICK = {f"{net}_{s}" for net in ("adapt", "vboost", "replica.sub", "replica.side", "clamp.bo") for s in "np"}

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
        "btd": ("p", 8, 1, 2, "bt bt vdd vdd"),
        "btc": ("p", 8, 1, 2, "cs bt vdd vdd"),
    },
    "output": {
        "cs": ("n", 20, 1, 2, "nc o1 vss vss"),
        "cas": ("n", 20, 0.5, 2, "out vbc nc vss"),
        "src": ("p", 80, 2, 8, "out vbp vdd vdd"),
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
        "dead_{s}": ("p", 1.7, 1, 1, "sub_{s} vbp vdd vdd"),
        "catch_{s}": ("n", 1, 1, 1, "sub_{s} sub_{s} vss vss"),
        "reld_{s}": ("p", 0.6, 0.3, 1, "rel_{s} rel_{s} vdd vdd"),
        "relc_{s}": ("p", 1.8, 0.3, 3, "sub_{s} rel_{s} vdd vdd"),
        "relb_{s}": ("n", 0.32, 4, 1, "rel_{s} vbn vss vss"),
        "cascode_{s}": ("n", 2, 0.5, 1, "adapt_{s} cascode sub_{s} vss"),
        "cbias": ("p", 0.4, 1, 1, "cascode vbp vdd vdd"),
        "cupper": ("n", 1, 0.5, 1, "cascode cascode cmid vss"),
        "clower": ("n", 8, 1, 1, "cmid cmid vss vss"),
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

        # Devices of the output stages and the input stage gated by a line. Sign s is the line:
        # its own output's push mirror, the first-stage share, the other output's sink, the
        # tail boost and the boost load sinks.
        "pn_{s}": ("n", 4.8, 0.3, 4, "bo_{s} vboost_{s} vss vss"),
        "pd_{s}": ("p", 6, 0.3, 4, "bo_{s} bo_{s} vdd vdd"),
        "pc_{s}": ("p", 30, 0.3, 20, "{out} bo_{s} vdd vdd"),
        "booff_{s}": ("p", 0.3, 0.5, 1, "bo_{s} en vdd vdd"),
        "o1s_{s}": ("n", 2.4, 0.3, 1, "{o1} vboost_{s} vss vss"),
        "o1p_{s}": ("p", 2.4, 0.3, 1, "{o1x} bo_{s} vdd vdd"),
        "sk_{s}": ("n", 24, 0.3, 16, "{other} vboost_{s} vss vss"),
        "btn{s}": ("n", 0.72, 0.3, 1, "bt vboost_{s} vss vss"),
        "bsp{s}": ("n", 0.25, 0.3, 1, "o1p vboost_{s} vss vss"),
        "bsn{s}": ("n", 0.25, 0.3, 1, "o1n vboost_{s} vss vss"),
    },
    "steer": {
        "rseries": ("n", 3.12, 0.5, 1, "vdd iclamp rline vss"),
        "rline": ("n", 0.3, 0.3, 1, "rline rline vss vss"),
        "rpush": ("n", 0.3, 0.3, 1, "rbo rline vss vss"),
        "rpd": ("p", 0.38, 0.3, 1, "rbo rbo vdd vdd"),
        "rpc": ("p", 0.38, 0.3, 1, "compare rbo vdd vdd"),
        "rbooff": ("p", 0.3, 0.5, 1, "rbo en vdd vdd"),
        "reference": ("n", 2.37, 4, 1, "compare vbn vss vss"),
        "drive": ("n", 2, 1, 1, "iclamp compare common vss"),
        "follow": ("n", 2, 1, 1, "vdd vcm common vss"),
        "bypass": ("p", 10, 10, 1, "vdd common vdd vdd"),
        "tail": ("n", 4, 4, 1, "common vbn vss vss"),
        "load": ("p", 1.6, 2, 1, "iclamp vbp vdd vdd"),
        "park": ("n", 0.3, 0.5, 1, "iclamp enb vss vss"),
    },
}

# Signs of the mirrored blocks, left of the axis first
SIGNS = {
    "replica": [
        {"s": "n", "side_gate": "inp", "sub_gate": "inn", "out": "outp"},
        {"s": "p", "side_gate": "inn", "sub_gate": "inp", "out": "outn"},
    ],
    "clamp": [
        {"s": "n", "out": "outn", "other": "outp", "o1": "o1n", "o1x": "o1p"},
        {"s": "p", "out": "outp", "other": "outn", "o1": "o1p", "o1x": "o1n"},
    ],
}

# Rows of each block, bottom to top: one unit a word, "name*k" for k fingers in one device,
# "a+b" for devices in series along one active area. In a mirrored block the words left of
# "|" are drawn for the first sign beside the left channel and mirrored for the second sign
# beside a channel of its own on the right. The words right of "|" are centred on the axis.
ROWS = {
    "bias": [
        "invn vbnoff vbcoff swref",
        "np ref ref np bcbot bctop",
        "invp park vbpoff pd pd pbc",
    ],
    "input": [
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
        "src*8",
    ],
    "cmfb": [
        "nd nm tail diode tail nm nd",
        "ndummy sen ref ref sen ndummy",
        "ldm lsm lds ldr ldr lds lsm ldm stand*5",
    ],
    "steer": [
        "park drive follow tail reference",
        "rline rpush rseries",
        "rpd rpc rbooff load bypass",
    ],
    "replica": [
        "pair_side_{s} pair_sub_{s} pair_sub_{s} pair_side_{s} |",
        "reld_{s} relc_{s}*3 dead_{s} tail_{s} | cbias",
        "sink_{s} diode_{s} diode_{s} sink_{s} | clower",
        "relb_{s} catch_{s} cascode_{s} | cupper",
    ],
    "clamp": [
        "prebias1_{s}+prebias2_{s} |",
        "copy_{s}*4 in_{s} copy_{s}*10 in_{s} copy_{s}*4 |",
        "keep2_{s}+keep1_{s} |",
        "series_{s}*5 |",
        "o1s_{s} btn{s} bsp{s} bsn{s} lineoff_{s} prebias3_{s} |",
        "sk_{s}*8 pn_{s}*2 diode_{s}*2 pn_{s}*2 sk_{s}*8 |",
        "pc_{s}*10 pd_{s}*2 o1p_{s} pd_{s}*2 pc_{s}*10 booff_{s} |",
    ],
}

# Passives
CC = 25                  # Miller cmim side (um)
RZ = (1, 24)             # nulling rppd w, l (um)
RSENSE = (0.5, 497, 13)  # sense rhigh w, total l (um), bends
CSENSE = 15              # bypass cmim side (um)
DEGEN = (0.5, 20)        # replica source rppd w, l (um)
STEER_CC = 22            # steering Miller cmim side (um)
STEER_RZ = (0.5, 11)     # steering zero rhigh w, l (um)
RATE = 5.2               # replica release cmim side (um)

# Floorplan (um)
CHANNEL = 22         # width kept for a side column's spines
CENTRE_CHANNEL = 30  # and for the centre column's
HALF_CHANNEL = 14    # and for the right halves of its mirrored blocks
CENTRE_GAP = 2       # between a mirrored half and the centre's devices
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
    Metal2 tracks, and spines of other canvases join it through Metal4 straps. A joined canvas
    holds the second half of the centre's mirrored blocks, so its block nets join the centre's too.
    """

    def __init__(self, top, x, mirror=False, names=None, channel=CHANNEL, joined=False):
        self.top, self.x, self.sign = top, x, -1 if mirror else 1
        self.names = names or {}
        self.channel = channel
        self.joined = joined
        self.joins = set()
        self.wires, self.ends, self.slots = [], [], {}

    def point(self, x, y):
        return self.x + self.sign * x, y

    def box(self, layer, x1, y1, x2, y2):
        (a, b), (c, d) = self.point(x1, y1), self.point(x2, y2)
        self.top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(a, c), min(b, d), max(a, c), max(b, d)))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def place(self, cell, x, y, turn=False):
        """Place a cell with its origin at x, y, turned by 90 degrees if turn."""
        trans = db.DTrans(db.DTrans.R90 if turn else db.DTrans.R0)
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
        return {net for net, count in tracks.items() if count == 1 and "." in net and net not in self.joins}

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
        # Give the boost's nodes, then the shortest spines, the slots nearest the devices, share
        # a slot between nets whose spans lie apart, and keep partners out of neighbouring slots
        spans, taken = self.spans(), {}

        def overlap(a, b):
            return a[0] < b[1] + 1.5 and b[0] < a[1] + 1.5

        for net, span in sorted(spans.items(), key=lambda item: (item[0] not in QUICK, item[1][1] - item[1][0], item[1])):
            near = {self.slots[other] + step for other in self.slots for step in (-1, 1)
                    if self.partners(net, other) and overlap(span, spans[other])}
            slot = next(i for i in itertools.count()
                        if i not in near and not any(overlap(span, other) for other in taken.get(i, [])))
            taken.setdefault(slot, []).append(span)
            self.slots[net] = slot
        count = max(taken, default=-1) + 1
        assert SLOT * count + 1 < self.channel, f"the spines need {SLOT * count + 1:.1f} um"
        print(f"  {count} spine slots for {len(self.slots)} nets, {len(self.local())} nets within a row")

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


def halves(block, text):
    """The units of a row of a mirrored block: a list for each sign, then the centre's."""
    devices = table(block)
    half, _, centre = text.partition("|")
    sides = [[unit(devices, word.format(**sign)) for word in half.split()] for sign in SIGNS[block]]
    return sides, [unit(devices, word) for word in centre.split()]


def unit(devices, word):
    """One drawn device: kind, cell, the net of each source and drain strip, gate, body, fingers placed."""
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
        return kind, cell, strips, chain[0][1], chain[0][3], {name: 1 for name in names}
    name, _, count = word.partition("*")
    count = int(count or 1)
    kind, w, l, fingers, terminals = devices[name]
    drain, gate, source, body = terminals.split()
    cell = pcell("pmos" if kind == "p" else "nmos", w=um(w / fingers * count), l=um(l), ng=str(count))
    strips = [drain if i % 2 else source for i in range(count + 1)]
    return kind, cell, strips, gate, body, {name: count}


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


def tracks(canvas, units, nets):
    """The gate tracks below a row and its source and drain tracks above, in order."""
    gate_nets = canvas.apart(dict.fromkeys(nets(unit[3]) for unit in units))
    side_nets = canvas.apart(dict.fromkeys(nets(net) for unit in units for net in unit[2] if net))
    return gate_nets, side_nets


def frame(canvas, units, nets):
    """Gate tracks and device height of a row, which a mirrored row shares with its partner."""
    height = max(gate.top for unit in units for gate in boxes(unit[1], "GatPoly"))
    return len(tracks(canvas, units, nets)[0]), height


def row(canvas, groups, y, nets, shared=None):
    """One row from y up: body tie, gate tracks, devices, source and drain tracks.

    Each group is the x of its first unit and its units, left to right along one tie.
    """
    units = [unit for _, group in groups for unit in group]
    kinds = {(kind, nets(body)) for kind, _, _, _, body, _ in units}
    assert len(kinds) == 1, f"one kind and one body in a row, not {kinds}"
    kind, well = kinds.pop()
    start = groups[0][0]
    width = groups[-1][0] + row_width(groups[-1][1]) - start
    assert start >= 0, f"a row of {width:.1f} um does not fit beside its axis"
    for (x, group), (following, _) in zip(groups, groups[1:]):
        assert x + row_width(group) + UNIT_GAP <= following, f"groups of a row overlap at {following:.1f} um"

    # Order the gate tracks below and the source and drain tracks above
    gate_nets, side_nets = tracks(canvas, units, nets)
    gate_count, height = shared or frame(canvas, units, nets)
    tap = y + 0.6
    base = tap + 0.4 + 1.1 + PITCH * gate_count

    # Place the units, strap their gates and hook every terminal to its track
    hooks = {}
    for x, group in groups:
        for _, cell, strips, gate, _, _ in group:
            canvas.place(cell, x, base)
            gates = sorted((x + box.right, x + box.left, box.bottom) for box in boxes(cell, "GatPoly"))
            middle = gate_strap(canvas, gates, base)
            hooks.setdefault((nets(gate), "gate"), []).append((middle, base - 0.47))
            metal = boxes(cell, "Metal1")
            assert len(metal) == len(strips), f"{len(metal)} strips drawn for {len(strips)} terminals"
            for net, strip in zip(strips, metal):
                centre = (x + strip.center().x, base + strip.center().y)
                if net:
                    hooks.setdefault((nets(net), "side"), []).append(centre)
                else:
                    # Lengthen a bare node inside a series chain to the least Metal1 area
                    canvas.box("Metal1", centre[0] - 0.08, centre[1] - 0.13, centre[0] + 0.08, centre[1] + 0.57)
            x += extent(cell) + UNIT_GAP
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


def tally(placed, units):
    for *_, counts in units:
        for name, fingers in counts.items():
            placed[name] = placed.get(name, 0) + fingers


def check(block, placed, y):
    drawn = {name: device[3] for name, device in table(block).items()}
    assert placed == drawn, f"{block}: rows place {placed}, the table asks for {drawn}"
    print(f"  {block}: top at {y:.1f} um")


def block_units(block):
    devices = table(block)
    return [[unit(devices, word) for word in text.split()] for text in ROWS[block]]


def rows(canvas, block, y, nets, axis=None):
    """Stack a block's rows from y, centred on the axis if given; returns the block's top."""
    placed, previous = {}, None
    for units in block_units(block):
        kind = (units[0][0], nets(units[0][4]))
        # Keep wells of different nets, and wells from n-channel rows, further apart
        if previous and previous != kind:
            y += 1.5
        start = 0.0 if axis is None else axis - row_width(units) / 2
        top = row(canvas, [(start, units)], y, nets)
        previous, y = kind, top + ROW_GAP
        tally(placed, units)
    check(block, placed, y - ROW_GAP)
    return y - ROW_GAP


def mirrored(left, right, block, y, nets, axis):
    """Stack a mirrored block's rows from y, the first sign beside the left canvas's channel and
    the second beside the right one's; returns the block's top."""
    placed, previous = {}, None
    for text in ROWS[block]:
        (first, second), centre = halves(block, text)
        kind = (first[0][0], nets(first[0][4]))
        if previous and previous != kind:
            y += 1.5
        groups = [(0.0, first)] + ([(axis - row_width(centre) / 2, centre)] if centre else [])

        # Line both halves up on the taller frame, so the second is the first's mirror image
        frames = [frame(left, first + centre, nets), frame(right, second, nets)]
        shared = tuple(max(values) for values in zip(*frames))
        top = max(row(left, groups, y, nets, shared), row(right, [(0.0, second)], y, nets, shared))
        previous, y = kind, top + ROW_GAP
        tally(placed, first + second + centre)
    check(block, placed, y - ROW_GAP)
    return y - ROW_GAP


def centre_axis():
    """Half the centre column's width: its widest row, or the widest mirrored half beside its centre."""
    plain = max(row_width(units) for units in block_units("input")) / 2
    halved = max(row_width(first) + CENTRE_GAP + (row_width(centre) / 2 if centre else 0)
                 for block in ("replica", "clamp") for text in ROWS[block]
                 for (first, _), centre in [halves(block, text)])
    return max(plain, halved, degeneration_width() / 2, 3.0 + RATE + 3.4)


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


def clamp(left, right, y, axis):
    return mirrored(left, right, "clamp", y, naming("clamp"), axis)


def degeneration(canvas, y, axis, sign, nets):
    """One replica pair's source resistors, lying left of the axis; returns the top."""
    resistor = pcell("rppd", w=um(DEGEN[0]), l=um(DEGEN[1]))
    inner, outer = [pad.center() for pad in sorted(boxes(resistor, "Metal1"), key=lambda pad: pad.bottom)]
    lower, pitch = y + 0.6 + PITCH * 2, 2.0
    x = axis - 1.0 - 0.61

    def pad(centre, base):
        return (x - centre.y, base + centre.x)

    # Join the common ends at the axis and take the sources out at the far ends
    for base in (lower, lower + pitch):
        canvas.place(resistor, x, base, turn=True)
    (xa, ya), (_, yb) = pad(inner, lower), pad(inner, lower + pitch)
    canvas.box("Metal1", xa - 0.15, ya, xa + 0.15, yb)
    canvas.wire(nets(f"common_{sign['s']}"), y + 0.5, [(xa, ya)])
    canvas.wire(nets(f"source_side_{sign['s']}"), y + 0.5 + PITCH, [pad(outer, lower)])
    top = lower + pitch + 0.7 + 0.8
    canvas.wire(nets(f"source_sub_{sign['s']}"), top, [pad(outer, lower + pitch)])
    return top


def degeneration_width():
    return 2 * (1.0 + 0.61 + DEGEN[1] + 0.61)


def replica(left, right, y, axis, blocked):
    """Both replica pairs with their subtractors, the left one for the negative error."""
    nets = naming("replica")
    halves = list(zip((left, right), SIGNS["replica"]))
    y = max(degeneration(canvas, y, axis, sign, nets) for canvas, sign in halves) + 1.5

    # Keep the release capacitors' plates on their own channel side
    for canvas, sign in halves:
        capacitor(canvas, RATE, axis - 3.0 - RATE, y + 0.6, sign["out"], nets(f"rel_{sign['s']}"))
    blocked.append((y, y + RATE + 1.8))

    # Put the rectifying cascodes on top, next to the mirror inputs
    return mirrored(left, right, "replica", y + RATE + 2.8, nets, axis)


def steer(canvas, y):
    """The clamp steering loop with its Miller capacitor and zero resistor; returns its top."""
    nets = naming("steer")
    y = rows(canvas, "steer", y, nets) + BLOCK_GAP
    resistor = pcell("rhigh", w=um(STEER_RZ[0]), l=um(STEER_RZ[1]), b="0")
    canvas.place(resistor, 1.0, y + 2.0)
    low, high = [(1.0 + pad.center().x, y + 2.0 + pad.center().y) for pad in sorted(boxes(resistor, "Metal1"), key=lambda pad: pad.bottom)]
    canvas.wire(nets("compare"), low[1], [low])
    canvas.wire(nets("cz"), high[1], [high])
    capacitor(canvas, STEER_CC, 6.5, y, "iclamp", nets("cz"))
    return y + max(STEER_CC, STEER_RZ[1] + 3)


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
    axis = centre_axis()
    half = Canvas(top, 2 * axis, mirror=True, channel=HALF_CHANNEL, joined=True)
    blocked = []
    y = input_stage(centre, 0.0, axis) + BLOCK_GAP
    y = replica(centre, half, y, axis, blocked) + BLOCK_GAP
    clamp(centre, half, y, axis)
    width = 2 * axis + HALF_CHANNEL

    # Mirror the output stages about the centre column's axis
    print("drawing the output stages, the sense network and the common-mode feedback")
    middle = (width - CENTRE_CHANNEL) / 2
    right = width + 2 + CHANNEL
    left = 2 * middle - right
    sides = []
    for mirror, o1, out in ((True, "o1p", "outp"), (False, "o1n", "outn")):
        side = Canvas(top, left if mirror else right, mirror, {"o1": o1, "out": out})
        sides.append((side, output(side, 0) + BLOCK_GAP))

    # Keep sense within one canvas: the common-mode feedback and both halves of the sense
    # network stack above the right output stage, so sense needs no strap
    side, y = sides[1]
    y = cmfb(side, y) + BLOCK_GAP
    y = cmsense(side, y) + BLOCK_GAP
    cmsense(side, y, "outp")

    print("drawing the bias above the left output stage")
    upper = [Canvas(top, left, True)]
    y = bias(upper[0], sides[0][1] + BLOCK_GAP) + BLOCK_GAP
    print("drawing the clamp steering above the bias")
    steer(upper[0], y)

    # Join every net that two canvases use with a Metal4 strap to the centre's spine, level
    # with the net's lowest track in its canvas. Straps cross one another's channels, so each
    # takes a height of its own, off the via stacks of the centre column's capacitors. A free
    # height is kept between two straps, because they run in parallel over long stretches.
    others = [half] + [side for side, _ in sides] + upper
    half.joins = centre.joins = {net for net, *_ in half.wires} & {net for net, *_ in centre.wires}
    everywhere = [centre.nets()] + [canvas.nets() for canvas in others]
    taken = set()
    for canvas in others:
        for net, mine in sorted(canvas.nets().items()):
            if "." in net and not (canvas.joined and net in everywhere[0]):
                continue
            if sum(net in nets for nets in everywhere) < 2:
                continue
            step = round(min(y for wire, y, *_ in canvas.wires if wire == mine) / (STRAP / 2))
            while taken & {step - 1, step, step + 1} or any(low - 0.6 < step * STRAP / 2 < high + 0.6 for low, high in blocked):
                step += 1
            taken.add(step)
            canvas.ends.append((mine, step * STRAP / 2))
            centre.ends.append((net, step * STRAP / 2))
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
