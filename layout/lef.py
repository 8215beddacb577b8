# LEF abstract of the OTA
import os
import sys

import klayout.db as db

GDS = "build/gds/ota.gds"
CELL = "ota"
OUTPUT = "build/lef/ota.lef"

# Routing layers as the kit's technology LEF names them, with their GDS layers from its layer map
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
TEXTS = (0, 2, 25)  # datatypes a label may sit on

PORTS = {
    "inp": ("INPUT", "SIGNAL"),
    "inn": ("INPUT", "SIGNAL"),
    "outp": ("OUTPUT", "SIGNAL"),
    "outn": ("OUTPUT", "SIGNAL"),
    "vcm": ("INPUT", "SIGNAL"),
    "ibias": ("INPUT", "SIGNAL"),
    "en": ("INPUT", "SIGNAL"),
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
}


def rectangles(region, dbu):
    """LEF lines for the region, as rectangles where they can be."""
    lines = []
    for polygon in region.decompose_trapezoids_to_region().each():
        polygon = polygon.to_dtype(dbu)
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
        else:
            lines.append("POLYGON " + " ".join(f"{point.x:.3f} {point.y:.3f}" for point in polygon.each_point_hull()) + " ;")
    return sorted(lines)


def abstract(gds, cell=CELL, ports=PORTS):
    """The LEF text of cell in gds, with a PIN for each of ports and OBS over the rest of the metal."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell {cell}")

    # Size the block from the extent of every layer
    extent = top.bbox()
    if extent.empty():
        raise ValueError(f"cell {cell} is empty")
    dbu = layout.dbu

    # Take the merged metal of every layer
    metal = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        metal[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # Take the shapes under each port's labels in the top cell
    pins = {port: [] for port in ports}
    for name, number in METALS.items():
        for datatype in TEXTS:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                if text.string not in ports:
                    continue
                spot = db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1))
                under = metal[name].interacting(spot)
                if under.is_empty():
                    raise ValueError(f"label {text.string} at {text.trans.disp.to_dtype(dbu)} lies on no {name}")
                pins[text.string].append((name, under))
    missing = [port for port, shapes in pins.items() if not shapes]
    if missing:
        raise ValueError(f"no label in cell {cell} for {' '.join(missing)}")

    # Keep every pin shape out of the obstruction of its layer
    taken = {name: db.Region() for name in METALS}
    for port, shapes in pins.items():
        for name, under in shapes:
            if not (taken[name] & under).is_empty():
                raise ValueError(f"{port} shares its {name} with another port")
        for name, under in shapes:
            taken[name] += under

    # Write the macro in the cell's own coordinates. ORIGIN moves the lower left corner of the
    # cell's extent to the placement point, so the GDS lines up with the abstract unshifted.
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} ;",
        f"  ORIGIN {-extent.left * dbu:.3f} {-extent.bottom * dbu:.3f} ;",
        f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;",
    ]
    for port, (direction, use) in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            region = db.Region()
            for layer, under in pins[port]:
                if layer == name:
                    region += under
            if not region.is_empty():
                lines.append(f"      LAYER {name} ;")
                lines += ["        " + line for line in rectangles(region.merged(), dbu)]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name in METALS:
        rest = metal[name] - taken[name]
        if not rest.is_empty():
            lines.append(f"    LAYER {name} ;")
            lines += ["      " + line for line in rectangles(rest, dbu)]
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    print(f"reading {GDS}")
    try:
        text = abstract(GDS)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"lef: {error}")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    with open(OUTPUT, "w") as file:
        file.write(text)
    size = next(line for line in text.splitlines() if line.startswith("  SIZE"))
    print(f"wrote {OUTPUT}: {size.strip(' ;')} um, {len(PORTS)} pins")


if __name__ == "__main__":
    main()
