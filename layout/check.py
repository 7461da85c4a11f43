import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import schematic  # noqa: E402

METAL_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0)}
ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def label_faults(gds, ports):
    """Ports with no label in the top cell, and labels that do not sit on their metal."""
    layout, top = read(gds)
    found = {}
    faults = []
    for text_spec, metal_spec in METAL_TEXT.items():
        index = layout.find_layer(*text_spec)
        if index is None:
            continue
        metal = region(layout, top, metal_spec)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            found.setdefault(text.string, 0)
            if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty():
                faults.append(f"label {text.string} on {text_spec[0]}/{text_spec[1]} lies on no metal")
            else:
                found[text.string] += 1
    for port in ports:
        if not found.get(port):
            faults.append(f"port {port} has no label on metal")
    return faults


def gates(layout, cell):
    """Channel widths and lengths of one drawn transistor, in um."""
    channel = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    sizes = []
    for polygon in channel.merged().each():
        box = polygon.bbox()
        sizes.append((round(box.height() * layout.dbu, 4), round(box.width() * layout.dbu, 4)))
    return sizes


def size_faults(gds, record, dcell, unit):
    """Transistor and resistor sizes measured in the layout against the schematics."""
    layout, top = read(gds)
    wanted = schematic.transistors(dcell)
    faults = []
    placed = {}
    for instance in top.each_inst():
        shift = instance.dcplx_trans.disp
        placed[(round(shift.x, 3), round(shift.y, 3))] = instance.cell
    for name, (kind, width, length, *_) in wanted.items():
        entry = record["devices"].get(name)
        if entry is None:
            faults.append(f"{name}: not drawn")
            continue
        cell = placed.get((entry["x"], entry["y"]))
        if cell is None or not cell.name.startswith(kind):
            faults.append(f"{name}: no {kind} at ({entry['x']}, {entry['y']})")
            continue
        sizes = gates(layout, cell)
        drawn_width = round(sum(size[0] for size in sizes), 4)
        lengths = {size[1] for size in sizes}
        if abs(drawn_width - width) > 1e-3 or lengths != {length}:
            faults.append(f"{name}: drawn w={drawn_width} l={sorted(lengths)}, schematic w={width} l={length}")
    extra = set(record["devices"]) - set(wanted)
    faults += [f"{name}: drawn but not in the schematic" for name in sorted(extra)]

    _, devices = schematic.subcircuit(unit, "unit")
    resistors = [parameters for model, nodes, parameters in devices.values() if model == "rppd"]
    bodies = [polygon.bbox() for polygon in region(layout, top, POLYRES).merged().each()]
    if len(resistors) != 1 or len(bodies) != 1:
        faults.append(f"{len(bodies)} drawn resistor bodies, {len(resistors)} in the unit schematic")
    else:
        body = bodies[0]
        drawn = (round(body.width() * layout.dbu, 4), round(body.height() * layout.dbu, 4))
        wanted_size = (round(resistors[0]["w"] * 1e6, 4), round(resistors[0]["l"] * 1e6, 4))
        if drawn != wanted_size:
            faults.append(f"resistor: drawn w x l = {drawn}, schematic {wanted_size}")
    return faults


def edge_faults(gds, record):
    """Metal that meets one edge of the unit must meet the opposite edge in the same place,
    so that units abut in rows and columns."""
    layout, top = read(gds)
    width = round(record["width"] / layout.dbu)
    height = round(record["height"] / layout.dbu)
    faults = []
    for spec in METAL_TEXT.values():
        metal = region(layout, top, spec).merged()

        def crossing(box, along_x):
            pieces = (metal & db.Region(box)).merged()
            return sorted((p.bbox().left, p.bbox().right) if along_x else (p.bbox().bottom, p.bbox().top) for p in pieces.each())

        left = crossing(db.Box(0, -height, 1, 2 * height), False)
        right = crossing(db.Box(width - 1, -height, width, 2 * height), False)
        bottom = crossing(db.Box(-width, 0, 2 * width, 1), True)
        top_edge = crossing(db.Box(-width, height - 1, 2 * width, height), True)
        if left != right:
            faults.append(f"{spec[0]}/{spec[1]}: left edge {left} and right edge {right} differ")
        if bottom != top_edge:
            faults.append(f"{spec[0]}/{spec[1]}: bottom edge {bottom} and top edge {top_edge} differ")
        outside = metal - db.Region(db.Box(0, 0, width, height))
        if not outside.is_empty():
            faults.append(f"{spec[0]}/{spec[1]}: metal outside the unit frame")
    return faults


def unit_faults(folder, root):
    folder, root = Path(folder), Path(root)
    record = json.loads((folder / "unit.json").read_text())
    ports, _ = schematic.subcircuit(root / "layout" / "unit.sp", "unit")
    return (label_faults(folder / "unit.gds", ports)
            + edge_faults(folder / "unit.gds", record)
            + size_faults(folder / "unit.gds", record, root / "spice" / "dcell.sp", root / "layout" / "unit.sp"))


if __name__ == "__main__":
    problems = unit_faults(sys.argv[1] if len(sys.argv) > 1 else "build/layout", Path(__file__).resolve().parent.parent)
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)
