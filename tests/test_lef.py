"""Tests of the LEF writer on a small block drawn here."""

import re
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL2_TEXT = (10, 25)
METAL3_TEXT = (30, 25)
PORTS = {"a": ("INPUT", "SIGNAL"), "z": ("OUTPUT", "SIGNAL")}


def draw(path, labels):
    """A block whose extent runs from (-6, 0.5) to (4, 10) um, with port a on Metal3 and z on Metal2."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")

    def box(layer, *corners):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))

    box(ACTIV, -6, 0.5, 4, 10)
    box(METAL3, -5, 1, -4.7, 9)
    box(METAL3, -3, 1, -2.7, 9)
    box(METAL2, -5, 1, 2, 1.3)
    box(METAL2, 3, 2, 3.3, 8)
    box(METAL2, 3, 7.7, 4, 8)
    box(METAL1, 0, 3, 2, 4)
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


LABELS = [("a", METAL3_TEXT, -4.85, 5), ("z", METAL2_TEXT, 3.15, 5)]


def parse(text):
    """Pins as {name: (direction, use, {layer: region})} and the obstruction as {layer: region}."""
    def shapes(body):
        layers, layer = {}, None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = layers.setdefault(words[1], db.Region())
            elif words[:1] == ["RECT"]:
                layer.insert(db.DBox(*map(float, words[1:5])).to_itype(0.001))
        return layers

    pins = {}
    for name, body in re.findall(r"^  PIN (\w+)\n(.*?)^  END \1$", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+) ;", body).group(1)
        use = re.search(r"USE (\w+) ;", body).group(1)
        pins[name] = (direction, use, shapes(body))
    obstruction = shapes(re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S).group(1))
    return pins, obstruction


def region(*boxes):
    result = db.Region()
    for corners in boxes:
        result.insert(db.DBox(*corners).to_itype(0.001))
    return result.merged()


def same(found, expected):
    return (found ^ expected).is_empty()


def test_block_abstract(tmp_path):
    text = lef.abstract(str(draw(tmp_path / "block.gds", LABELS)), "block", PORTS)
    assert "MACRO block\n  CLASS BLOCK ;" in text
    assert "  ORIGIN 6.000 -0.500 ;\n  SIZE 10.000 BY 9.500 ;" in text

    pins, obstruction = parse(text)
    assert sorted(pins) == ["a", "z"]
    direction, use, layers = pins["a"]
    assert (direction, use, sorted(layers)) == ("INPUT", "SIGNAL", ["Metal3"])
    assert same(layers["Metal3"], region((-5, 1, -4.7, 9)))
    direction, use, layers = pins["z"]
    assert (direction, use, sorted(layers)) == ("OUTPUT", "SIGNAL", ["Metal2"])
    assert same(layers["Metal2"], region((3, 2, 3.3, 8), (3, 7.7, 4, 8)))

    # The unlabelled Metal3 and the other metal are obstruction, clear of the pins
    assert sorted(obstruction) == ["Metal1", "Metal2", "Metal3"]
    assert same(obstruction["Metal1"], region((0, 3, 2, 4)))
    assert same(obstruction["Metal2"], region((-5, 1, 2, 1.3)))
    assert same(obstruction["Metal3"], region((-3, 1, -2.7, 9)))


def test_missing_label_fails(tmp_path):
    gds = draw(tmp_path / "block.gds", LABELS[:1])
    with pytest.raises(ValueError, match="no label .* z"):
        lef.abstract(str(gds), "block", PORTS)


def test_label_off_metal_fails(tmp_path):
    gds = draw(tmp_path / "block.gds", [LABELS[0], ("z", METAL2_TEXT, 3.15, 9)])
    with pytest.raises(ValueError, match="z .* lies on no Metal2"):
        lef.abstract(str(gds), "block", PORTS)


def test_ota_ports():
    subckt = next(line for line in (ROOT / "cells" / "ota.spice").read_text().splitlines() if line.startswith(".subckt ota "))
    assert list(lef.PORTS) == subckt.split()[2:]
    assert {port for port, (direction, _) in lef.PORTS.items() if direction == "OUTPUT"} == {"outp", "outn"}
    assert lef.PORTS["vdd"] == ("INOUT", "POWER")
    assert lef.PORTS["vss"] == ("INOUT", "GROUND")
