"""Device area of every block of the analog top, from the hand-written subcircuits.

A MOS counts its gate area w x l, a cap_cmim or rppd its body w x l, and a kit
cell the footprint of its LEF macro. Wiring, spacing and wells are not
counted, so the figure is a floor for an undrawn block, not its drawn area.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "tidal_taps"
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
BODIES = ("cap_cmim", "rppd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class AreaError(ValueError):
    """A netlist or library that cannot give an area."""


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def lines_of(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError("a continuation line comes first")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Instances of every subcircuit: {name: [(master, {parameter: text})]}."""
    found = {}
    current = None
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise AreaError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            found[current] = []
        elif head == ".ends":
            if current is None:
                raise AreaError(".ends without .subckt")
            current = None
        elif current is not None and head.startswith("x"):
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise AreaError(f"{words[0]} in {current} names no master")
            found[current].append((nodes[-1], parameters))
        elif current is not None and head[0] in "crlv":
            continue
    if current is not None:
        raise AreaError(f".subckt {current} is not closed")
    return found


def macro_sizes(lef_text):
    sizes = {}
    for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", lef_text, re.MULTILINE | re.DOTALL):
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.MULTILINE)
        if size:
            sizes[match.group(1)] = float(size.group(1)) * float(size.group(2)) * 1e-12
    if not sizes:
        raise AreaError("the cell library holds no macro with a size")
    return sizes


def device_area(master, parameters, cells):
    count = value(parameters.get("m", "1"))
    if master in MOS or master in BODIES:
        for key in ("w", "l"):
            if key not in parameters:
                raise AreaError(f"{master} has no {key}")
        return value(parameters["w"]) * value(parameters["l"]) * count
    if master in cells:
        return cells[master] * count
    return None


def block_area(name, circuits, cells, seen=()):
    if name not in circuits:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    total = 0.0
    for master, parameters in circuits[name]:
        area = device_area(master, parameters, cells)
        if area is None:
            area = block_area(master, circuits, cells, seen + (name,)) \
                * value(parameters.get("m", "1"))
        total += area
    return total


def top_split(circuits, cells, top=TOP):
    """Device area of the top by master: {master: (instances, area)}, kit cells grouped."""
    if top not in circuits:
        raise AreaError(f"no subcircuit {top}")
    split = {}
    for master, parameters in circuits[top]:
        area = device_area(master, parameters, cells)
        if area is None:
            area = block_area(master, circuits, cells) * value(parameters.get("m", "1"))
        key = "kit cells" if master in cells else master
        count, total = split.get(key, (0, 0.0))
        split[key] = (count + 1, total + area)
    return split


def areas(folder=ROOT / "spice", lef=LEF):
    text = "\n".join(path.read_text() for path in sorted(Path(folder).glob("*.sp")))
    return top_split(subcircuits(text), macro_sizes(Path(lef).read_text()))


def main():
    for name, (count, area) in areas().items():
        print(f"{name.replace(' ', '_')}_instances = {count}")
        print(f"{name.replace(' ', '_')}_device_area_um2 = {area * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
