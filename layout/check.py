import json
import os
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


def matrix_faults(folder, root):
    """Ports, placed cells, gate widths and chain resistors of the drawn matrix against its schematic."""
    folder, root = Path(folder), Path(root)
    gds = folder / "matrix.gds"
    ports, devices = schematic.subcircuit(root / "spice" / "matrix.sp", "matrix")
    faults = label_faults(gds, ports)
    layout, top = read(gds)

    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name
        placed[name] = placed.get(name, 0) + instance.size()
    wanted = {"dcell": 0, "sg13g2_inv_1": 0, "rppd": 0}
    for model, nodes, parameters in devices.values():
        if model in wanted:
            wanted[model] += 1
    cells = placed.get("unit", 0) + placed.get("unit_end", 0)
    if cells != wanted["dcell"]:
        faults.append(f"{cells} units placed, {wanted['dcell']} dcells in the schematic")
    if placed.get("sg13g2_inv_1", 0) != wanted["sg13g2_inv_1"]:
        faults.append(f"{placed.get('sg13g2_inv_1', 0)} sg13g2_inv_1 placed, {wanted['sg13g2_inv_1']} in the schematic")

    # every gate of the flattened matrix, against the dcell and kit inverter schematics
    inverter = sum(width for *_, width in kit_inverter(root))
    dcell = sum(size[1] for size in schematic.transistors(root / "spice" / "dcell.sp").values())
    expected = round(wanted["dcell"] * dcell + wanted["sg13g2_inv_1"] * inverter, 3)
    drawn = round(sum(size[0] for size in gates(layout, top)), 3)
    if abs(drawn - expected) > 1e-3:
        faults.append(f"drawn gate width {drawn} um, schematic {expected} um")

    resistors = [parameters for model, nodes, parameters in devices.values() if model == "rppd"]
    sizes = {(round(item["w"] * 1e6, 4), round(item["l"] * 1e6, 4)) for item in resistors}
    bodies = [polygon.bbox() for polygon in region(layout, top, POLYRES).merged().each()]
    if len(bodies) != len(resistors):
        faults.append(f"{len(bodies)} drawn resistor bodies, {len(resistors)} in the matrix schematic")
    for body in bodies:
        drawn_size = (round(body.width() * layout.dbu, 4), round(body.height() * layout.dbu, 4))
        if len(sizes) != 1 or drawn_size not in sizes:
            faults.append(f"resistor at ({body.left * layout.dbu:g}, {body.bottom * layout.dbu:g}): "
                          f"drawn w x l = {drawn_size}, schematic {sorted(sizes)}")
    return faults


def kit_inverter(root):
    """Channel widths of the kit's sg13g2_inv_1 as its CDL lists them."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    _, devices = schematic.subcircuit(kit, "sg13g2_inv_1")
    widths = [(name, parameters["w"] * 1e6) for name, (model, nodes, parameters) in devices.items()]
    if len(widths) != 2:
        raise ValueError(f"{kit}: sg13g2_inv_1 has {len(widths)} transistors, expected two")
    return widths


def net_capacitance(path):
    """Sum of every capacitor touching each net of an extracted netlist, in fF."""
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: capacitor without two nodes and a value")
        value = schematic.number(words[3].lower()) * 1e15
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise ValueError(f"{path}: no capacitors")
    return totals


def matrix_capacitance(path, rows=4, columns=10):
    """Wire capacitance of every tap and of every cell's mid net of the extracted matrix, in fF."""
    totals = net_capacitance(path)
    taps = {f"t{index}": totals.get(f"t{index}") for index in range(rows * columns)}
    mids = {f"xcell_{row}_{column}_mid": totals.get(f"xcell_{row}_{column}_mid") for row in range(rows) for column in range(columns)}
    missing = [net for net, value in {**taps, **mids}.items() if value is None]
    if missing:
        raise ValueError(f"{path}: no capacitance on {', '.join(missing)}")
    return taps, mids


def print_capacitance(path, rows=4, columns=10):
    taps, mids = matrix_capacitance(path, rows, columns)
    print("column  " + "  ".join(f"tap r{row}" for row in range(rows)) + "  " + "  ".join(f"mid r{row}" for row in range(rows)))
    for column in range(columns):
        line = [taps[f"t{rows * column + row}"] for row in range(rows)] + [mids[f"xcell_{row}_{column}_mid"] for row in range(rows)]
        print(f"{column:6d}  " + "  ".join(f"{value:6.2f}" for value in line))
    wrapped = [taps[f"t{rows * column}"] for column in range(1, columns)]
    others = [taps[f"t{rows * column + row}"] for column in range(columns) for row in range(1, rows)]
    mean = sum(others) / len(others)
    print(f"row 0 with wraps {min(wrapped):.2f} to {max(wrapped):.2f} fF, rows 1 to 3 {min(others):.2f} to {max(others):.2f} fF "
          f"(mean {mean:.2f}), row 0 over that mean by {100 * (sum(wrapped) / len(wrapped) / mean - 1):.1f}%")
    print(f"detector taps t4 {taps['t4']:.2f} fF, t{rows * (columns - 1)} {taps[f't{rows * (columns - 1)}']:.2f} fF")


if __name__ == "__main__" and sys.argv[1:2] == ["caps"]:
    print_capacitance(sys.argv[2])
elif __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    root = Path(__file__).resolve().parent.parent
    problems = unit_faults(folder, root) + matrix_faults(folder, root)
    for problem in problems:
        print(problem)
    sys.exit(1 if problems else 0)
