import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = {"w", "ng", "as", "ad", "ps", "pd", "m"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Lines with their + continuations joined, comments and blank lines kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*") or not lines[-1].strip():
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, nodes, model, params) of an X line of a kit MOS, or None for any other X line."""
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field]
    params = OrderedDict()
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            if not key or not text:
                raise ValueError(f"garbled parameter {field!r} in {line!r}")
            params[key.lower()] = text
    if not plain or plain[-1] not in MOS:
        return None
    if len(plain) != 5:
        raise ValueError(f"a MOS needs four nodes and a model: {line!r}")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"MOS without {key}: {line!r}")
    return fields[0], tuple(plain[:4]), plain[4], params


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers read, devices written)."""
    out = []
    groups = OrderedDict()
    fingers = devices = 0
    inside = False

    def flush():
        nonlocal devices
        for (model, gate, bulk, _, _), members in groups.items():
            out.append(write_group(model, gate, bulk, members))
        devices += len(groups)
        groups.clear()

    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            flush()
            inside = False
            out.append(line)
            continue
        kind = lower[0]
        if kind == "x":
            mos = parse_mos(stripped)
            if mos is None:
                out.append(line)
                continue
            if not inside:
                raise ValueError(f"transistor outside a .subckt: {line!r}")
            fingers += 1
            name, (drain, gate, source, bulk), model, params = mos
            rest = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED))
            if drain == source:
                out.append(line)            # a shorted device stays as it is
                devices += 1
                continue
            key = (model, gate, bulk, frozenset((drain, source)), rest)
            groups.setdefault(key, []).append((name, drain, source, params))
        elif kind in "crl":
            if len(stripped.split()) < 4:
                raise ValueError(f"garbled element line {line!r}")
            out.append(line)
        elif lower.startswith(".end"):
            out.append(line)
        else:
            raise ValueError(f"unparsed line {line!r}")
    if inside:
        raise ValueError(".subckt without .ends")
    return "\n".join(out) + "\n", fingers, devices


def write_group(model, gate, bulk, members):
    """One MOS line for fingers in parallel."""
    name, drain, source, first = members[0]
    width = fingers = 0.0
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for _, d, s, params in members:
        multiplier = value(params.get("m", "1"))
        if multiplier != int(multiplier) or multiplier < 1:
            raise ValueError(f"{model} with m={params['m']}")
        width += value(params["w"]) * multiplier
        fingers += value(params.get("ng", "1")) * multiplier
        for node, area_key, perimeter_key in ((d, "ad", "pd"), (s, "as", "ps")):
            area[node] += value(params.get(area_key, "0")) * multiplier
            perimeter[node] += value(params.get(perimeter_key, "0")) * multiplier
    fields = [name, drain, gate, source, bulk, model]
    fields += [f"ad={area[drain]:.6g}", f"pd={perimeter[drain]:.6g}", f"as={area[source]:.6g}",
               f"ps={perimeter[source]:.6g}", f"w={width:.6g}", f"ng={int(round(fingers))}"]
    fields += [f"{key}={text}" for key, text in first.items() if key not in SUMMED]
    return " ".join(fields)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m kamrail.merge_fingers EXTRACTED.spice MERGED.spice")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"{source}: no such file")
    text, fingers, devices = merge(source.read_text())
    if fingers == 0:
        raise SystemExit(f"{source}: no kit MOS found")
    Path(argv[2]).write_text(f"* {source.name} with parallel fingers merged by kamrail.merge_fingers\n" + text)
    print(f"{source}: {fingers} fingers in, {devices} devices out")


if __name__ == "__main__":
    main(sys.argv)
