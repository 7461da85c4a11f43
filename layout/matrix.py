import json
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import schematic  # noqa: E402

# device sizes, equal to the dcell schematic
# name: (type, w, l, drain, gate, source)
DEVICES = {
    "xps1": ("pmos", 16.0, 0.26, "sp1", "vcp", "vdd"),
    "xp1": ("pmos", 16.0, 0.13, "mid", "in", "sp1"),
    "xn1": ("nmos", 8.0, 0.13, "mid", "in", "sn1"),
    "xns1": ("nmos", 8.0, 0.26, "sn1", "vcn", "vss"),
    "xps2": ("pmos", 16.0, 0.26, "sp2", "vcp", "vdd"),
    "xp2": ("pmos", 16.0, 0.13, "out", "mid", "sp2"),
    "xn2": ("nmos", 8.0, 0.13, "out", "mid", "sn2"),
    "xns2": ("nmos", 8.0, 0.26, "sn2", "vcn", "vss"),
    "xsm0": ("nmos", 0.5, 0.13, "bm0", "b0", "vss"),
    "xtm0": ("nmos", 0.15, 0.13, "bm0", "bb0", "mid"),
    "xsm1": ("nmos", 1.0, 0.13, "bm1", "b1", "vss"),
    "xtm1": ("nmos", 0.15, 0.13, "bm1", "bb1", "mid"),
    "xsm2": ("nmos", 2.0, 0.13, "bm2", "b2", "vss"),
    "xtm2": ("nmos", 0.15, 0.13, "bm2", "bb2", "mid"),
    "xso0": ("nmos", 0.5, 0.13, "bo0", "b0", "vss"),
    "xto0": ("nmos", 0.15, 0.13, "bo0", "bb0", "out"),
    "xso1": ("nmos", 1.0, 0.13, "bo1", "b1", "vss"),
    "xto1": ("nmos", 0.15, 0.13, "bo1", "bb1", "out"),
    "xso2": ("nmos", 2.0, 0.13, "bo2", "b2", "vss"),
    "xto2": ("nmos", 0.15, 0.13, "bo2", "bb2", "out"),
}

# band capacitors: name: (side, top plate, bottom plate)
CAPACITORS = {
    "xcm0": (2.68, "mid", "bm0"),
    "xcm1": (3.83, "mid", "bm1"),
    "xcm2": (5.6, "mid", "bm2"),
    "xco0": (2.68, "out", "bo0"),
    "xco1": (3.83, "out", "bo1"),
    "xco2": (5.6, "out", "bo2"),
}

# dcell ports; in and out meet on one track at the unit edges, the other signals run through the row
PORTS = ["in", "out", "vcp", "vcn", "b0", "b1", "b2", "bb0", "bb1", "bb2", "vdd", "vss"]

# chain resistor, as in the matrix schematic
RESISTOR_W = 1.0
RESISTOR_L = 23.0

# left to right, one group a stage: the inverter's nmos, then the band switches with the pmos above them
STAGES = [
    {"lead": ["xns1", "xn1"], "switches": ["xsm0", "xtm0", "xsm1", "xtm1", "xsm2", "xtm2"], "pmos": ["xps1", "xp1"]},
    {"lead": ["xns2", "xn2"], "switches": ["xso0", "xto0", "xso1", "xto1", "xso2", "xto2"], "pmos": ["xps2", "xp2"]},
]
STAGE_CAPACITORS = [["xcm0", "xcm1", "xcm2"], ["xco0", "xco1", "xco2"]]

FINGER_MAX = {"nmos": 4.0, "pmos": 4.0}

# unit frame, the height is the resistor's pitch so that a column of units strings the chain
HEIGHT = 25.0
RESISTOR_Y = 0.8
VSS_RAIL = (1.0, 1.6)
VDD_RAIL = (22.9, 23.5)
NMOS_Y = 2.3
TRACK_PITCH = 0.46
TRACK_PITCH_MAX = 1.2
TRACK_PITCH_CLOSE = 0.52
TRACK_WIDTH = 0.2
DEVICE_GAP = 0.75
# bottom plates this far apart leave the capacitors' own TopMetal1 at least 1.64 um apart
CAPACITOR_GAP = 0.34
# Plate ties with the gate contact beside the plate's strip rather than the mid or out strip, so
# that their gate columns run beside a plate column.
GATE_BY_DRAIN = {"xtm0", "xtm1", "xtm2", "xto0", "xto1", "xto2"}
EDGE = 0.9

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
VIAS = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}
METALS = {1: "metal1", 2: "metal2", 3: "metal3", 4: "metal4", 5: "metal5"}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def fingers_of(kind, width):
    count = 1
    while width / count > FINGER_MAX[kind] + 1e-9:
        count += 1
    if abs(round(width / count, 2) * count - width) > 1e-6:
        raise ValueError(f"{width} um does not split into {count} fingers on the 10 nm grid")
    return count


def schematic_ports():
    return ["in", "tap", "chain"] + [port for port in PORTS if port not in ("in", "out")]


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.record = {"labels": []}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
        self.record["labels"].append({"text": text, "layer": layer, "x": snap(x), "y": snap(y)})

    def via(self, level, x, y):
        self.box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # stacked vias from one metal to another, with landing pads between
    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.via(level, x, y)
        for level in range(low + 1, high):
            self.box(METALS[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def instance(self, cell, x, y, mirror=False):
        rotation = pya.DTrans.M0 if mirror else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(snap(x), snap(y)))))

    # vias from one metal to another, counting TopMetal1 and TopMetal2 as 6 and 7
    def lift(self, x, y, low, high):
        self.stack(low, min(high, 5), x, y)
        if high > 5:
            self.box("metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
            self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("topmetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        if high > 6:
            self.box("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            self.box("topmetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    def riser(self, x, y, low=1):
        self.lift(x, y, low, 7)


class Unit(Sheet):
    def __init__(self, layout):
        super().__init__(layout, "unit")
        self.pins = []
        self.record = {"devices": {}, "capacitors": {}, "resistor": {}, "labels": [], "tracks": {}}

    # one transistor with its gate strap and a via on every strip that leaves for a track
    def transistor(self, name, x, y):
        kind, width, length, drain, gate, source = DEVICES[name]
        fingers = fingers_of(kind, width)
        pcell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        if pcell is None:
            raise RuntimeError("PCell library SG13_dev is not loaded")
        flip = kind == "pmos"
        self.instance(pcell, x, y, flip)
        self.record["devices"][name] = {"type": kind, "w": width, "l": length, "ng": fingers,
                                        "x": snap(x), "y": snap(y), "mirror": flip}

        strips = sorted({(round(s.dbbox().left, 3), round(s.dbbox().right, 3))
                         for s in pcell.each_shape(self.layers["metal1"])})
        active = pya.DBox()
        for shape in pcell.each_shape(self.layers["activ"]):
            active += shape.dbbox()
        poly = pya.DBox()
        for shape in pcell.each_shape(self.layers["gatpoly"]):
            poly += shape.dbbox()
        sign = -1.0 if flip else 1.0

        def rect(layer, x0, y0, x1, y1):
            self.box(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

        def pin(net, local_x, local_y):
            self.pins.append({"net": net, "x": snap(x + local_x), "y": snap(y + sign * local_y), "side": sign, "device": name})

        # gate strap on the track side, contact left of the first strip
        strap = max(poly.top - 0.08, active.top + 0.1)
        pad_y = strap + 0.15
        gate_x = strips[0][0] + 0.08 - 0.51
        rect("gatpoly", gate_x - 0.15, strap, poly.right, strap + 0.3)
        rect("cont", gate_x - 0.08, pad_y - 0.08, gate_x + 0.08, pad_y + 0.08)
        rect("metal1", gate_x - 0.15, pad_y - 0.16, gate_x + 0.15, pad_y + 0.16)
        pin(gate, gate_x, pad_y)

        # even strips are sources (drains for the plate ties); supply strips run to their rail
        rail = VSS_RAIL[1] if kind == "nmos" else VDD_RAIL[0]
        even, odd = (drain, source) if name in GATE_BY_DRAIN else (source, drain)
        for index, (left, right) in enumerate(strips):
            net = even if index % 2 == 0 else odd
            centre = (left + right) / 2
            if net in ("vdd", "vss"):
                if net != ("vss" if kind == "nmos" else "vdd"):
                    raise ValueError(f"{name}: {net} on a {kind} strip")
                rect("metal1", left, 0, right, sign * (rail - y))
            else:
                rect("metal1", centre - 0.105, active.top - 0.2, centre + 0.105, pad_y + 0.145)
                pin(net, centre, pad_y)
        return active.width()

    # cmim with its bottom plate via in the plate margin
    def capacitor(self, name, x, y):
        side, top, bottom = CAPACITORS[name]
        pcell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
        self.instance(pcell, x, y)
        self.record["capacitors"][name] = {"side": side, "x": snap(x), "y": snap(y)}
        self.via(4, snap(x + side / 2), snap(y - 0.3))
        return pcell.dbbox_per_layer(self.layers["topmetal1"]).moved(pya.DVector(snap(x), snap(y)))

    def plate_inset(self, name):
        side = CAPACITORS[name][0]
        pcell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
        return pcell.dbbox_per_layer(self.layers["topmetal1"]).left


def slot_width(name):
    kind, width, length = DEVICES[name][:3]
    fingers = fingers_of(kind, width)
    pitch = length + 0.38 if width / fingers >= 0.3 else length + 0.44
    return fingers * pitch + 0.3


def assign_tracks(intervals, start):
    # left-edge packing of local nets, each on one track
    tracks = []
    result = {}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if low > end + 0.3:
                tracks[index] = high
                result[net] = start + index
                break
        else:
            tracks.append(high)
            result[net] = start + len(tracks) - 1
    return result, len(tracks)


def differences():
    """Where the sizes above differ from the dcell, matrix and unit schematics."""
    faults = []
    drawn = schematic.transistors(os.path.join(ROOT, "spice", "dcell.sp"))
    for name in sorted(set(drawn) | set(DEVICES)):
        if drawn.get(name) != DEVICES.get(name):
            faults.append(f"{name}: schematic {drawn.get(name)}, layout {DEVICES.get(name)}")
    plates = schematic.capacitors(os.path.join(ROOT, "spice", "dcell.sp"))
    for name in sorted(set(plates) | set(CAPACITORS)):
        if plates.get(name) != CAPACITORS.get(name):
            faults.append(f"{name}: schematic {plates.get(name)}, layout {CAPACITORS.get(name)}")
    ports, _ = schematic.subcircuit(os.path.join(ROOT, "spice", "dcell.sp"), "dcell")
    if ports != PORTS:
        faults.append(f"dcell ports: schematic {ports}, layout {PORTS}")
    for path, name, device in (("spice/matrix.sp", "matrix", "xres_0"), ("layout/unit.sp", "unit", "xres")):
        _, devices = schematic.subcircuit(os.path.join(ROOT, path), name)
        size = devices[device][2]
        if (round(size["w"] * 1e6, 4), round(size["l"] * 1e6, 4)) != (RESISTOR_W, RESISTOR_L):
            faults.append(f"{path} {device}: w={size['w']:g} l={size['l']:g}, layout {RESISTOR_W} x {RESISTOR_L} um")
    return faults


def build(out_dir):
    faults = differences()
    if faults:
        raise ValueError("layout sizes differ from the schematic:\n  " + "\n  ".join(faults))
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    unit = Unit(layout)

    # device slots, left to right; a stage's pmos sit above its band switches
    def step(name):
        return slot_width(name) + 0.51 + DEVICE_GAP

    x = EDGE
    slots = []
    starts = []
    for stage in STAGES:
        starts.append(x)
        for name in stage["lead"]:
            slots.append((name, snap(x)))
            x += step(name)
        lower = upper = x
        for name in stage["switches"]:
            slots.append((name, snap(lower)))
            lower += step(name)
        for name in stage["pmos"]:
            slots.append((name, snap(upper)))
            upper += step(name)
        x = max(lower, upper)
    device_end = x - DEVICE_GAP

    # nmos row on the vss rail, pmos row hanging from the vdd rail
    pmos_y = snap(VDD_RAIL[0] - 0.7)
    for name, xpos in slots:
        unit.transistor(name, xpos, NMOS_Y if DEVICES[name][0] == "nmos" else pmos_y)
    nmos_pins = [p["y"] for p in unit.pins if p["side"] > 0]
    pmos_pins = [p["y"] for p in unit.pins if p["side"] < 0]
    channel_low = max(nmos_pins) + 0.145 + 0.5
    channel_high = min(pmos_pins) - 0.145 - 0.5
    middle = (channel_low + channel_high) / 2

    # capacitor rows over each stage, top plates joined by a TopMetal1 strip
    drops = []
    plate_end = -10.0
    for stage, names in enumerate(STAGE_CAPACITORS):
        cx = max(starts[stage] - 0.5, plate_end + 1.7 - 0.6 - unit.plate_inset(names[0]))
        plate = pya.DBox()
        for name in names:
            side, top, bottom = CAPACITORS[name]
            cx += 0.6
            drops.append({"net": bottom, "x": snap(cx + side / 2), "y": snap(middle - side / 2 - 0.3)})
            first = plate.empty()
            plate += unit.capacitor(name, cx, middle - side / 2)
            if first:
                strip_start = plate.center().x
            cx += side + 0.6 + CAPACITOR_GAP
        landing = snap(cx + 0.31)
        top = CAPACITORS[names[0]][1]
        unit.box("metal5", landing - 0.31, middle - 0.31, landing + 0.31, middle + 0.31)
        unit.box("topvia1", landing - 0.21, middle - 0.21, landing + 0.21, middle + 0.21)
        # The strip is as narrow as the rules allow, so that the mid and out plates see little of the
        # bottom plates and tracks beside the capacitors.
        strip = pya.DBox(strip_start, middle - 0.82, landing + 0.82, middle + 0.82)
        unit.box("topmetal1", strip.left, strip.bottom, strip.right, strip.top)
        plate += strip
        unit.record.setdefault("plates", []).append([snap(plate.left), snap(plate.bottom), snap(plate.right), snap(plate.top)])
        plate_end = plate.right
        unit.via(4, landing, middle)
        drops.append({"net": top, "x": landing, "y": snap(middle)})
    resistor_x = snap(max(device_end + 0.8, plate_end + 0.7))
    width = snap(resistor_x + RESISTOR_W + 0.2 + 0.7)
    spine_x = resistor_x + RESISTOR_W / 2

    # tracks from the bottom: nmos-side local nets, nmos lines, out, mid, in, pmos-side local nets, pmos lines
    # Every nmos column then stops below every pmos column it meets, so both can share Metal2. The
    # source columns beside mid and out columns stay short, and out meets vcn rather than a band line.
    nmos_nets = {p["net"] for p in unit.pins if p["side"] > 0}
    pmos_nets = {p["net"] for p in unit.pins if p["side"] < 0}
    through = [port for port in PORTS if port not in ("in", "out", "vdd", "vss")]
    spans = {}
    for item in unit.pins + drops:
        low, high = spans.get(item["net"], (item["x"], item["x"]))
        spans[item["net"]] = (min(low, item["x"]), max(high, item["x"]))
    shared = ["out", "mid", "in"]
    locals_low = {net: (spans[net][0] - 0.3, spans[net][1] + 0.3) for net in spans
                  if net not in through and net not in shared and net not in pmos_nets}
    locals_high = {net: (spans[net][0] - 0.3, spans[net][1] + 0.3) for net in spans
                   if net not in through and net not in shared and net in pmos_nets}
    if set(locals_low) & nmos_nets & pmos_nets or set(locals_high) & nmos_nets:
        raise ValueError("a local net other than in, mid and out has both nmos and pmos columns")
    index = {}
    position = 0
    nmos_lines = [net for net in through if net not in pmos_nets]
    packed, count = assign_tracks(locals_low, position)
    index.update(packed)
    position += count
    for net in sorted(nmos_lines, key=lambda net: net == "vcn"):
        index[net] = position
        position += 1
    for net in shared:
        index[net] = position
        position += 1
    packed, count = assign_tracks(locals_high, position)
    index.update(packed)
    position += count
    for net in through:
        if net in pmos_nets:
            index[net] = position
            position += 1
    tracks = position
    pitch = min(TRACK_PITCH_MAX, (channel_high - channel_low) / tracks)
    pitch = int(pitch / 0.01) * 0.01
    if pitch < TRACK_PITCH:
        raise ValueError(f"{tracks} tracks do not fit between the device rows")
    base = middle - (tracks - 1) * pitch / 2
    unit.record["track_pitch"] = round(pitch, 3)

    # the other tracks close up, so that out, mid and in sit further from their neighbours
    slots = {index[net] for net in shared}
    wide = [slot for slot in range(tracks - 1) if slot in slots or slot + 1 in slots]
    wide_pitch = ((tracks - 1) * pitch - (tracks - 1 - len(wide)) * TRACK_PITCH_CLOSE) / len(wide)
    offsets = [0.0]
    for slot in range(tracks - 1):
        offsets.append(offsets[-1] + (wide_pitch if slot in wide else TRACK_PITCH_CLOSE))
    unit.record["track_pitch_wide"] = round(wide_pitch, 3)

    def track_y(net):
        return snap(base + offsets[index[net]])

    for low_pin in unit.pins:
        for high_pin in unit.pins:
            if low_pin["side"] > 0 > high_pin["side"] and abs(low_pin["x"] - high_pin["x"]) < 0.41:
                if low_pin["net"] != high_pin["net"] and track_y(high_pin["net"]) - track_y(low_pin["net"]) < 0.5:
                    raise ValueError(f"columns of {low_pin['device']} and {high_pin['device']} meet on Metal2")

    pins_of = {}
    for item in unit.pins + drops:
        pins_of.setdefault(item["net"], []).append(item["x"])
    for net in through:
        unit.box("metal3", 0.0, track_y(net) - TRACK_WIDTH / 2, width, track_y(net) + TRACK_WIDTH / 2)
        unit.record["tracks"][net] = [track_y(net), 0.0, width]

    # in enters on the out track, so that taps abut, and climbs to its own track at the left edge
    jog = 0.45
    in_end = max(pins_of["in"]) + 0.3
    out_start = min(pins_of["out"]) - 0.3
    if out_start < jog + 0.3 + 0.5:
        raise ValueError("in and out overlap on their track")
    edge_y, in_y = track_y("out"), track_y("in")
    unit.box("metal3", 0.0, edge_y - TRACK_WIDTH / 2, jog + 0.3, edge_y + TRACK_WIDTH / 2)
    unit.box("metal3", jog - 0.3, in_y - TRACK_WIDTH / 2, in_end, in_y + TRACK_WIDTH / 2)
    unit.box("metal3", out_start, edge_y - TRACK_WIDTH / 2, width, edge_y + TRACK_WIDTH / 2)
    unit.via(3, jog, edge_y)
    unit.via(3, jog, in_y)
    unit.box("metal4", jog - 0.1, edge_y - 0.145, jog + 0.1, in_y + 0.145)
    unit.record["tracks"]["in_edge"] = [edge_y, 0.0, jog + 0.3]
    unit.record["tracks"]["in"] = [in_y, jog - 0.3, snap(in_end)]
    unit.record["tracks"]["out"] = [edge_y, snap(out_start), width]
    for net in list(locals_low) + list(locals_high):
        low, high = spans[net]
        y = track_y(net)
        unit.box("metal3", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
        unit.record["tracks"][net] = [y, snap(low - 0.3), snap(high + 0.3)]
    y = track_y("mid")
    unit.box("metal3", spans["mid"][0] - 0.3, y - TRACK_WIDTH / 2, spans["mid"][1] + 0.3, y + TRACK_WIDTH / 2)
    unit.record["tracks"]["mid"] = [y, snap(spans["mid"][0] - 0.3), snap(spans["mid"][1] + 0.3)]

    # device columns on Metal2, capacitor drops on Metal4
    for item in unit.pins:
        y = track_y(item["net"])
        unit.via(1, item["x"], item["y"])
        unit.box("metal2", item["x"] - 0.1, item["y"] - item["side"] * 0.145, item["x"] + 0.1, y + item["side"] * 0.145)
        unit.via(2, item["x"], y)
    for item in drops:
        y = track_y(item["net"])
        reach = 0.145 if y > item["y"] else -0.145
        unit.box("metal4", item["x"] - 0.1, item["y"] - reach, item["x"] + 0.1, y + reach)
        unit.box("metal4", item["x"] - 0.19, item["y"] - 0.19, item["x"] + 0.19, item["y"] + 0.19)
        unit.via(3, item["x"], y)

    # chain resistor at the right edge, its bottom head on the tap and its top head on the chain port
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{RESISTOR_W:g}u", "l": f"{RESISTOR_L:g}u", "b": "0"})
    unit.instance(resistor, resistor_x, RESISTOR_Y)
    unit.record["resistor"] = {"w": RESISTOR_W, "l": RESISTOR_L, "x": resistor_x, "y": RESISTOR_Y}
    head = RESISTOR_Y - 0.28
    unit.box("metal1", resistor_x + 0.02, 0.0, resistor_x + RESISTOR_W - 0.02, RESISTOR_Y - 0.13)
    unit.box("metal1", resistor_x + 0.02, RESISTOR_Y + RESISTOR_L + 0.13, resistor_x + RESISTOR_W - 0.02, HEIGHT)
    unit.stack(1, 4, spine_x, head)
    tap_y = track_y("out")
    obuf_y = snap(tap_y + 1.5)
    unit.box("metal4", spine_x - 0.1, head - 0.19, spine_x + 0.1, obuf_y + 0.2)
    unit.via(3, spine_x, tap_y)

    # rails with substrate and well ties, stopped short of the resistor
    tie_end = resistor_x - 0.8
    for low, high, well in ((VSS_RAIL[0], VSS_RAIL[1], False), (VDD_RAIL[0], VDD_RAIL[1], True)):
        unit.box("metal1", 0.0, low, width, high)
        unit.box("activ", 0.5, low + 0.1, tie_end, high - 0.1)
        if not well:
            unit.box("psd", 0.47, low + 0.07, tie_end + 0.03, high - 0.07)
        contact = 0.6
        while contact + 0.16 < tie_end - 0.07:
            unit.box("cont", contact, (low + high) / 2 - 0.08, contact + 0.16, (low + high) / 2 + 0.08)
            contact += 0.5
    pmos_low = min(d["y"] - max(DEVICES[n][1] / d["ng"], 0.3) for n, d in unit.record["devices"].items() if d["type"] == "pmos")
    unit.box("nwell", 0.2, pmos_low - 0.6, resistor_x - 0.5, VDD_RAIL[1] + 0.2)

    # ports on metal
    for net in through:
        unit.label("metal3", net, 0.2, track_y(net))
    unit.label("metal3", "in", 0.2, track_y("out"))
    unit.label("metal3", "tap", width - 0.2, tap_y)
    unit.label("metal4", "tap", spine_x, obuf_y)
    unit.label("metal1", "chain", spine_x, HEIGHT - 0.2)
    unit.label("metal1", "vss", 0.3, sum(VSS_RAIL) / 2)
    unit.label("metal1", "vdd", 0.3, sum(VDD_RAIL) / 2)

    unit.record["width"] = width
    unit.record["height"] = HEIGHT
    unit.record["ports"] = schematic_ports()
    unit.record["spine_x"] = snap(spine_x)
    unit.record["obuf_y"] = obuf_y
    unit.record["tap_y"] = tap_y
    unit.record["top_stub"] = [snap(resistor_x + 0.02), snap(RESISTOR_Y + RESISTOR_L + 0.13), snap(resistor_x + RESISTOR_W - 0.02), HEIGHT]
    os.makedirs(out_dir, exist_ok=True)
    save(layout, unit.cell, os.path.join(out_dir, "unit.gds"))
    with open(os.path.join(out_dir, "unit.json"), "w") as handle:
        json.dump(unit.record, handle, indent=1)
    return unit



def save(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


# matrix frame
ROWS = 4
COLUMNS = 10
STRAP_WIDTH = 0.4
INVERTER_Y = -9.0
# x span of the TopMetal1 shields in cell coordinates
SHIELD = (1.5, 35.4)
# comb lines (y, left, right, width) in cell coordinates; the top one reaches over the next cell's out plate alone
COMB_LINES = [(17.66, 2.24, 35.1, 2.5), (22.16, 2.24, 35.1, 2.5), (26.66, 2.24, 35.1, 2.5), (31.16, 2.24, 35.1, 2.5), (35.41, 17.8, 35.1, 2.0)]
COMB_SPINE = 17.8
COMB_TIE = 10.0
INVERTER_X = [-9.0, -12.6, -16.2]
SUPPLY_STRAPS = {"vss": (-3.0, -2.0), "vdd": (-4.5, -3.5)}
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def inverter_cell(layout):
    kit = pya.Layout()
    kit.read(KIT_CELLS)
    source = kit.cell("sg13g2_inv_1")
    if source is None:
        raise RuntimeError(f"{KIT_CELLS} holds no sg13g2_inv_1")
    target = layout.create_cell("sg13g2_inv_1")
    target.copy_tree(source)
    return target


def array(layout, unit, out_dir):
    record = unit.record
    width, height = record["width"], record["height"]
    spine_x, obuf_y = record["spine_x"], record["obuf_y"]
    resistor_x = record["resistor"]["x"]
    stub_left, stub_right = resistor_x + 0.02, resistor_x + RESISTOR_W - 0.02

    # the matrix reads no unit label, so the tap nets keep their own names
    for spec in TEXT.values():
        unit.cell.shapes(layout.layer(*spec)).clear()

    # column 9's last unit and the dummy cells end the chain without a resistor
    closed = layout.create_cell("unit_end")
    for instance in unit.cell.each_inst():
        if not instance.cell.name.startswith("rppd"):
            closed.insert(instance.cell_inst)
    top_stub = pya.DBox(*record["top_stub"])
    for index in layout.layer_indexes():
        for shape in unit.cell.shapes(index).each():
            if index == unit.layers["metal1"] and shape.dbbox() == top_stub:
                continue
            closed.shapes(index).insert(shape)

    matrix = Sheet(layout, "matrix")
    placed = []
    for column in range(COLUMNS + 1):
        for row in range(ROWS):
            ends = column == COLUMNS or (column, row) == (COLUMNS - 1, ROWS - 1)
            matrix.instance(closed if ends else unit.cell, column * width, row * height)
            placed.append({"row": row, "column": column, "cell": "unit_end" if ends else "unit"})

    # wraps on TopMetal2 down the column gap, clear of the plates, then over row 0 to the next tap
    plates = record["plates"]
    gap = snap((max(p[2] for p in plates) + width + min(p[0] for p in plates)) / 2)
    top = ROWS * height
    landing_x = snap(record["tracks"]["out"][1] + 0.4)
    landing_y = snap(max(p[3] for p in plates) + 1.64 + 1.0)
    tap_y = record["tap_y"]

    def land(x, y0):
        matrix.riser(x, y0 + landing_y, low=4)
        matrix.box("metal4", x - 0.19, y0 + tap_y - 0.19, x + 0.19, y0 + landing_y + 0.19)
        matrix.via(3, x, y0 + tap_y)

    for column in range(COLUMNS - 1):
        head = column * width + spine_x
        lane = column * width + gap
        landing = (column + 1) * width + landing_x
        matrix.box("metal1", column * width + stub_left, top - 0.2, column * width + stub_right, top + 2.5)
        matrix.riser(head, top + 2.0)
        matrix.box("topmetal2", head - 1.0, top + 1.0, lane + 1.0, top + 3.0)
        matrix.box("topmetal2", lane - 1.0, landing_y - 1.0, lane + 1.0, top + 3.0)
        matrix.box("topmetal2", lane - 1.0, landing_y - 1.0, landing + 1.0, landing_y + 1.0)
        land(landing, 0.0)

    # tied lanes in the two outer gaps, so that every column sees a lane on each side
    vss_x = sum(SUPPLY_STRAPS["vss"]) / 2
    first_lane = gap - width
    matrix.box("topmetal2", first_lane - 1.0, landing_y - 1.0, first_lane + 1.0, top + 3.0)
    # the tie sits half a um above the lane's end to clear the vcp track on Metal3
    matrix.box("topmetal2", vss_x - 1.0, landing_y - 1.0, first_lane + 1.0, landing_y + 1.0)
    matrix.riser(vss_x, landing_y + 0.5, low=2)
    last_lane = COLUMNS * width + gap - width
    tie = (COLUMNS + 1) * width + 2.0
    matrix.box("topmetal2", last_lane - 1.0, landing_y - 1.0, last_lane + 1.0, top + 3.0)
    matrix.box("topmetal2", last_lane - 1.0, landing_y - 1.0, tie + 1.0, landing_y + 1.0)
    matrix.riser(tie, landing_y)
    matrix.box("metal1", tie - 0.25, VSS_RAIL[0], tie + 0.25, landing_y + 0.3)
    matrix.box("metal1", (COLUMNS + 1) * width - 0.1, VSS_RAIL[0], tie + 0.25, VSS_RAIL[1])

    # Every cell has a TopMetal1 shield on vss above its pmos row, and so does a row below the array.
    # Where no wrap lands, a TopMetal2 comb over the shield loads the tap through the landing that a
    # wrap would use, so that every tap sees about the wrap's capacitance. The shield keeps the comb
    # off the cell's own nets.
    shield_low = snap(max(p[3] for p in plates) + 1.64)
    shield_high = snap(height + min(p[1] for p in plates) - 1.64)
    bus_y = top + 4.8

    def region(x0, y0, x1, y1):
        return pya.Region(pya.DBox(x0, y0, x1, y1).to_itype(layout.dbu))

    for column in range(COLUMNS):
        for row in range(-1, ROWS):
            x0, y0 = column * width, row * height
            wrapped = row == 0 and column > 0
            shield = region(x0 + SHIELD[0], y0 + shield_low, x0 + SHIELD[1], y0 + shield_high)
            shield -= region(x0 + landing_x - 2.64, y0 + shield_low, x0 + landing_x + 2.64, y0 + landing_y + 2.64)
            if wrapped:
                shield -= region(x0, y0 + shield_low, x0 + landing_x, y0 + landing_y + 2.64)
            if row == ROWS - 1:
                # the top row's comb sees plates above it, as the rows below do
                for left, bottom, right, upper in plates:
                    start = x0 + max(left, SHIELD[0])
                    shield += region(x0 + left, y0 + height + bottom, x0 + right, y0 + height + upper)
                    shield += region(start, y0 + shield_high - 1.0, start + 1.64, y0 + height + bottom + 1.0)
            matrix.cell.shapes(matrix.layers["topmetal1"]).insert(shield.merged())
            matrix.lift(x0 + COMB_TIE, bus_y if row == ROWS - 1 else y0 + height + sum(VSS_RAIL) / 2, 1, 6)

            # the next row's out plate sees the comb's top line, so a wrapped cell and the first cell
            # below the array carry that line tied to their shield
            if wrapped or (row < 0 and column == 0):
                y, left, right, line = COMB_LINES[-1]
                matrix.box("topmetal2", x0 + left, y0 + y - line / 2, x0 + right, y0 + y + line / 2)
                matrix.box("topmetal2", x0 + left, y0 + shield_high - 2.0, x0 + left + 2.0, y0 + y)
                matrix.box("topvia2", x0 + left + 0.55, y0 + shield_high - 1.45, x0 + left + 1.45, y0 + shield_high - 0.55)
            if wrapped or row < 0:
                continue
            for y, left, right, line in COMB_LINES:
                matrix.box("topmetal2", x0 + left, y0 + y - line / 2, x0 + right, y0 + y + line / 2)
            low = min(y - line / 2 for y, _, _, line in COMB_LINES)
            high = max(y + line / 2 for y, _, _, line in COMB_LINES)
            matrix.box("topmetal2", x0 + COMB_SPINE, y0 + low, x0 + COMB_SPINE + 2.0, y0 + high)
            land(x0 + landing_x, y0)

    # vss bus above the array for the top row's shields
    vss_left = SUPPLY_STRAPS["vss"][0]
    matrix.box("metal1", vss_left, bus_y - 0.3, COLUMNS * width, bus_y + 0.3)
    matrix.box("metal2", vss_left, (ROWS - 1) * height, vss_left + 1.0, bus_y + 0.3)
    for offset in (0.25, 0.75):
        matrix.via(1, vss_left + offset, bus_y)

    # supply straps on Metal2 at the left edge
    rails = {"vss": VSS_RAIL, "vdd": VDD_RAIL}
    inverter_rails = {"vss": (INVERTER_Y - 0.22, INVERTER_Y + 0.22), "vdd": (INVERTER_Y + 3.56, INVERTER_Y + 4.0)}
    for net, (left, right) in SUPPLY_STRAPS.items():
        low = inverter_rails[net][0]
        matrix.box("metal2", left, low, right, (ROWS - 1) * height + rails[net][1])
        centre = (left + right) / 2
        for row in range(ROWS):
            y0, y1 = row * height + rails[net][0], row * height + rails[net][1]
            matrix.box("metal1", left, y0, 0.0, y1)
            for offset in (-0.25, 0.25):
                matrix.via(1, centre + offset, (y0 + y1) / 2)
        matrix.box("metal1", INVERTER_X[-1], inverter_rails[net][0], right, inverter_rails[net][1])
        for offset in (-0.25, 0.25):
            matrix.via(1, centre + offset, sum(inverter_rails[net]) / 2)
        matrix.label("metal2", net, centre, (ROWS - 1) * height + sum(rails[net]) / 2)

    # control straps on Metal4, the band lines above their inverters
    straps = {"vcp": -5.0, "vcn": -6.0}
    for bit, x in enumerate(INVERTER_X):
        straps[f"b{bit}"] = x - 0.4
        straps[f"bb{bit}"] = x + 1.84
    tracks = record["tracks"]
    strap_top = (ROWS - 1) * height + max(tracks[net][0] for net in straps) + 1.0
    for net, x in straps.items():
        low = INVERTER_Y + 1.4 if net.startswith("b") else tracks[net][0] - 0.3
        matrix.box("metal4", x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, strap_top)
        for row in range(ROWS):
            y = row * height + tracks[net][0]
            matrix.box("metal3", x - 0.3, y - TRACK_WIDTH / 2, 0.0, y + TRACK_WIDTH / 2)
            matrix.via(3, x, y)
        if not net.startswith("bb"):
            matrix.label("metal4", net, x, strap_top - 0.3)

    # band complements, input and output lifted to their straps
    inverter = inverter_cell(layout)
    for bit, x in enumerate(INVERTER_X):
        matrix.instance(inverter, x, INVERTER_Y)
        for pin_x, pin_y, strap in ((0.468, 1.685, f"b{bit}"), (0.97, 2.6, f"bb{bit}")):
            px, py, sx = x + pin_x, INVERTER_Y + pin_y, straps[strap]
            matrix.via(1, px, py)
            matrix.box("metal2", min(px, sx) - 0.19, py - 0.145, max(px, sx) + 0.19, py + 0.145)
            matrix.stack(2, 4, sx, py)

    # ports
    edge_y = tracks["in_edge"][0]
    for row in range(ROWS):
        matrix.label("metal3", f"rin{row}", 0.2, row * height + edge_y)
    for column in range(COLUMNS):
        for row in range(ROWS):
            matrix.label("metal4", f"t{4 * column + row}", column * width + spine_x, row * height + obuf_y)

    frame = matrix.cell.dbbox()
    result = {"width": (COLUMNS + 1) * width, "height": ROWS * height, "unit_width": width, "unit_height": height,
              "frame": [frame.left, frame.bottom, frame.right, frame.top], "placed": placed,
              "labels": matrix.record["labels"], "wrap_gap": gap, "inverters": INVERTER_X}
    save(layout, matrix.cell, os.path.join(out_dir, "matrix.gds"))
    with open(os.path.join(out_dir, "matrix.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


out = os.environ.get("LAYOUT_OUT", "build/layout")
drawn = build(out)
print(f"unit {drawn.record['width']:.2f} x {drawn.record['height']:.2f} um")
whole = array(drawn.layout, drawn, out)
print(f"matrix {whole['frame'][2] - whole['frame'][0]:.2f} x {whole['frame'][3] - whole['frame'][1]:.2f} um")
