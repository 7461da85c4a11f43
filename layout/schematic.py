import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class SchematicError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise SchematicError(f"not a number: {text!r}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def subcircuit(path, name):
    """Ports and devices of one .subckt, with sizes in um.

    Devices map their name to (model, nodes, parameters); joined '+' lines
    are read as one.
    """
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = number(value) if key.lower() in ("w", "l", "ng", "b", "m") else value
            model = positional[-1] if words[0][0].lower() == "x" else words[0][0].lower()
            devices[words[0]] = (model, positional[:-1] if words[0][0].lower() == "x" else positional, parameters)
    if ports is None:
        raise SchematicError(f"{path}: no subcircuit {name}")
    return ports, devices


def transistors(path, name="dcell"):
    """Transistor sizes as (type, w, l, drain, gate, source) in um, as the layout lists them."""
    ports, devices = subcircuit(path, name)
    found = {}
    for device, (model, nodes, parameters) in devices.items():
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "nmos" if model.endswith("nmos") else "pmos"
            found[device] = (kind, round(parameters["w"] * 1e6, 4), round(parameters["l"] * 1e6, 4), *nodes[:3])
    return found


def capacitors(path, name="dcell"):
    ports, devices = subcircuit(path, name)
    found = {}
    for device, (model, nodes, parameters) in devices.items():
        if model == "cap_cmim":
            if abs(parameters["w"] - parameters["l"]) > 1e-12:
                raise SchematicError(f"{device}: the layout draws square capacitors only")
            found[device] = (round(parameters["w"] * 1e6, 4), nodes[0], nodes[1])
    return found
