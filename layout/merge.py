"""Merge the parallel fingers of Magic's flat netlist into one device each.

Fingers merge by m, with their mean junction areas and perimeters, which keeps
Magic's figures. PSP reads about 11% less gate capacitance for a device of
ng = 4 than for four separate fingers, which moved a chain of four drawn
units by 8%, so --ng (summed width and ng fingers) serves only to compare.
"""

import argparse
import pathlib
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*"):
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


class Device:
    def __init__(self, line, models=MOS_MODELS):
        tokens = line.split()
        split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
        self.name, nodes = tokens[0], tokens[1:split]
        if len(nodes) != 5 or nodes[4].lower() not in models:
            raise NetlistError(f"not a transistor of {', '.join(models)}: {line}")
        self.drain, self.gate, self.source, self.bulk = nodes[:4]
        self.model = nodes[4]
        self.params = {}
        for token in tokens[split:]:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"garbled parameter {token!r} in {line}")
            self.params[key.lower()] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"no {key} in {line}")
        self.numbers = {key: value(self.params[key]) for key in SUMMED if key in self.params}
        self.fingers = int(round(value(self.params.get("ng", "1"))))
        if value(self.params.get("m", "1")) != 1:
            raise NetlistError(f"a multiplier is not merged: {line}")

    def key(self, ng=False):
        """What fingers must share: every parameter but the summed ones (w only with ng) and
        ng, and the nets."""
        free = SUMMED + ("ng",) if ng else SUMMED[1:] + ("ng",)
        fixed = tuple(sorted((key, value(text) if NUMBER.match(text) else text)
                             for key, text in self.params.items() if key not in free))
        channel = frozenset((self.drain, self.source))
        return self.model.lower(), fixed, self.gate, self.bulk, channel

    def oriented(self, drain):
        """Summed numbers with the drain side on the given net."""
        numbers = dict(self.numbers)
        if self.drain != drain:
            for first, second in (("ad", "as"), ("pd", "ps")):
                numbers[first], numbers[second] = self.numbers.get(second), self.numbers.get(first)
        return numbers

    def line(self, fingers, ng=False):
        """The merged device of these fingers, self being the first."""
        if not ng and any(finger.fingers != 1 for finger in fingers):
            raise NetlistError(f"{self.name}: a device of several fingers is not merged by m")
        total = {key: 0.0 for key in self.numbers}
        for finger in fingers:
            numbers = finger.oriented(self.drain)
            for key in total:
                if numbers.get(key) is None:
                    raise NetlistError(f"{finger.name} lacks {key}, which {self.name} has")
                total[key] += numbers[key]
        params = dict(self.params)
        share = 1 if ng else len(fingers)
        for key, number in total.items():
            if key == "w" and not ng:
                continue
            number /= share
            params[key] = f"{number * 1e12:.6g}p" if key in ("as", "ad") else f"{number * 1e6:.6g}u"
        if ng:
            params["ng"] = str(sum(finger.fingers for finger in fingers))
        else:
            params["m"] = str(len(fingers))
        text = " ".join(f"{key}={text}" for key, text in params.items())
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {text}"


def is_transistor(line, models):
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0].lower() not in "xm":
        return False
    split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    return split >= 2 and tokens[split - 1].lower() in models


def merge(text, models=MOS_MODELS, ng=False):
    """The netlist with parallel fingers merged, and the counts of devices before and after."""
    lines = logical_lines(text)
    if not any(re.match(r"\s*\.subckt\s", line, re.IGNORECASE) for line in lines):
        raise NetlistError("no .subckt in the netlist")
    out, groups, order = [], {}, []
    inside = False
    before = 0
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a .subckt inside another")
            inside, groups, order = True, {}, []
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            # merged devices go where their first finger stood
            for index, first, fingers in order:
                if len(fingers) > 1:
                    out[index] = first.line(fingers, ng)
            inside = False
            out.append(line)
            continue
        if inside and is_transistor(line, models):
            device = Device(line, models)
            before += 1
            key = device.key(ng)
            if key in groups:
                groups[key].append(device)
                continue
            groups[key] = [device]
            order.append((len(out), device, groups[key]))
            out.append(line)
            continue
        out.append(line)
    if inside:
        raise NetlistError("the last .subckt has no .ends")
    if before == 0:
        raise NetlistError("no transistor in the netlist")
    after = sum(1 for line in out if is_transistor(line, models))
    return "\n".join(out) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    parser.add_argument("--ng", action="store_true",
                        help="one device of the summed width and ng fingers, in place of m")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.netlist.read_text(), ng=args.ng)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    args.merged.write_text(text)
    print(f"merge: {before} transistors into {after}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
