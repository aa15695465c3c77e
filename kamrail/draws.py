import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LANE_CELL = "tx_lane"
LANE_NETLIST = ROOT / "circuits/tx_lane.sp"

SHOWN = ("delvto", "factuo")  # per-device draws of the kit's MOSFETs, as ngspice holds them after loading
NO_ANALYSIS = "Error: incomplete or empty netlist"
MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Mismatch draws of the kit's devices, one subcircuit instance each. ngspice evaluates the agauss calls in every
# branch of the kit's MOSFET subcircuit, six branches of four. Each count was matched in an operating point deck
# against instances that draw one number each.
KIT_DRAWS = {"sg13_lv_nmos": 24, "sg13_lv_pmos": 24, "sg13_hv_nmos": 24, "sg13_hv_pmos": 24, "cap_cmim": 2,
             "rppd": 3, "rhigh": 3, "rsil": 3}
UNDRAWN = ("diodevdd_2kv", "diodevss_2kv")  # the kit's ESD diodes, which hold no agauss call
DRAW_BLOCKS = (50, 10, 1)  # numbers drawn by one instance of each stand-in subcircuit


# HEADER

def draws_mismatch(header_text):
    """Whether a model header loads any of the kit's mismatch sections; a header with no .lib line raises."""
    sections = re.findall(r"(?im)^\s*\.lib\s+\S+\s+(\S+)\s*$", header_text)
    if not sections:
        raise ValueError("the model header loads no .lib section")
    return any(section.lower().endswith("_mismatch") for section in sections)


# NETLISTS

def joined(text):
    """Lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _cell_of(line):
    fields = [field for field in re.sub(r"\{[^}]*\}", "0", re.split(r"[;$]", line, maxsplit=1)[0]).split()
              if "=" not in field]
    return fields[-1]


def lane_slots(lane_text):
    """(instance, cell) of every block of tx_lane, in the lane's order."""
    cells = subcircuits("\n".join(joined(lane_text)))
    if LANE_CELL not in cells:
        raise ValueError(f"no subcircuit {LANE_CELL}")
    return [(line.split()[0].lower(), _cell_of(line)) for line in cells[LANE_CELL]]


def top_instances(text):
    """Subcircuit instances at the top level of a deck: name, cell and the span of its lines."""
    lines = text.splitlines()
    found = []
    depth = 0
    control = False
    index = 1  # the title line is no statement
    while index < len(lines):
        line = lines[index]
        word = line.split()[0].lower() if line.split() else ""
        end = index
        while end + 1 < len(lines) and lines[end + 1].startswith("+"):
            end += 1
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word.startswith("x") and depth == 0 and not control:
            statement = " ".join([line] + [part[1:] for part in lines[index + 1:end + 1]])
            found.append({"name": word, "cell": _cell_of(statement), "span": (index, end)})
        index = end + 1
    return found


# DRAW COUNTS

def subcircuits(text):
    """Instance lines of every .subckt in a netlist, by name, without inline comments."""
    cells = {}
    name = None
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0]
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            name = fields[1]
            cells[name] = []
        elif word == ".ends":
            name = None
        elif name is not None and word.startswith("x"):
            cells[name].append(line)
    return cells


def mismatch_draws(cells, cell):
    """Numbers the kit's mismatch models draw for one instance of cell; a device of unknown count raises."""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    total = 0
    for line in cells[cell]:
        model = _cell_of(line)
        if model in KIT_DRAWS:
            total += KIT_DRAWS[model]
        elif model in UNDRAWN:
            continue
        elif model in cells:
            total += mismatch_draws(cells, model)
        else:
            raise ValueError(f"{cell}: no mismatch draw count for {model} in '{line.strip()}'")
    return total


def draw_cells():
    """Stand-in subcircuits, each drawing its size in numbers into a 1 Mohm resistor that nothing else touches."""
    text = []
    for size in DRAW_BLOCKS:
        params = "".join(f".param draw{index} = agauss(0, 1, 1)\n" for index in range(size))
        total = " + ".join(f"draw{index}" for index in range(size))
        text.append(f".subckt dcc_draws{size} node\n{params}rdraw node 0 {{1e6 + 0 * ({total})}}\n.ends dcc_draws{size}")
    return "\n".join(text)


def draw_stand_ins(name, count):
    """Instances of the stand-ins that draw count numbers in all."""
    if count < 0:
        raise ValueError(f"{count} draws")
    lines = []
    for size in DRAW_BLOCKS:
        number, count = divmod(count, size)
        lines += [f"x{name}_{size}_{index} draws dcc_draws{size}" for index in range(number)]
    return "\n".join(lines)


# LAYOUT

def lay_out(deck_text, netlist_text, lane_text):
    """The deck with the IP's blocks first and in the lane's order, and stand-ins for the blocks that it leaves out.

    ngspice draws each kit device's mismatch numbers in the order of the
    expanded netlist, so every deck that lists the blocks this way gives each
    device of the IP the numbers that it draws in the lane deck. A block
    that a deck holds must carry its name in tx_lane and the lane's cell, or
    a cell that its lane cell instances first (clkdiv_front in clkdiv), in
    which case stand-ins draw the rest of the lane cell's numbers. Blocks
    after the deck's last are left out, and so are the bench's own devices,
    which follow. A deck that instances tx_lane holds nothing else of the IP.
    """
    cells = subcircuits("\n".join(joined(netlist_text)))
    slots = lane_slots(lane_text)
    lane_cells = {name: cell for name, cell in slots}
    block_cells = set(lane_cells.values())
    leading = {}
    for cell in block_cells:
        if cell not in cells:
            raise ValueError(f"the netlist has no subcircuit {cell}")
        first = _cell_of(cells[cell][0]) if cells[cell] else None
        if first in cells:
            leading[first] = cell

    found = top_instances(deck_text)
    ours = [item for item in found if item["cell"] in block_cells | set(leading) | {LANE_CELL}]
    if not ours:
        raise ValueError("the deck holds no block of the lane")
    names = [item["name"] for item in ours]
    if len(set(names)) != len(names):
        raise ValueError(f"a block name is repeated in {names}")
    lines = deck_text.splitlines()

    section = []
    if any(item["cell"] == LANE_CELL for item in ours):
        if len(ours) != 1:
            raise ValueError(f"a deck with {LANE_CELL} holds other blocks too: {', '.join(names)}")
        start, end = ours[0]["span"]
        section = lines[start:end + 1]
    else:
        present = {item["name"]: item for item in ours}
        unknown = [name for name in present if name not in lane_cells]
        if unknown:
            raise ValueError(f"{', '.join(unknown)} is no block name of {LANE_CELL}")
        last = max(index for index, (name, _) in enumerate(slots) if name in present)
        section.append(draw_cells())
        for name, cell in slots[:last + 1]:
            if name not in present:
                section.append(draw_stand_ins(f"draw_{name[1:]}", mismatch_draws(cells, cell)))
                continue
            item = present[name]
            start, end = item["span"]
            section += lines[start:end + 1]
            if item["cell"] != cell:
                if leading.get(item["cell"]) != cell:
                    raise ValueError(f"{name} is a {item['cell']}, which is neither {cell} nor the first block in it")
                rest = mismatch_draws(cells, cell) - mismatch_draws(cells, item["cell"])
                section.append(draw_stand_ins(f"draw_{name[1:]}_rest", rest))

    moved = {index for item in ours for index in range(item["span"][0], item["span"][1] + 1)}
    first_element = min(item["span"][0] for item in found)
    head = [line for index, line in enumerate(lines[:first_element]) if index not in moved]
    tail = [line for index, line in enumerate(lines[first_element:], first_element) if index not in moved]
    # The IP's blocks go ahead of every other instance, right after the includes
    place = max((index for index, line in enumerate(head) if re.match(r"(?i)\s*\.(include|lib)\b", line)), default=0) + 1
    banner = ["", "* IP BLOCKS IN THE LANE'S ORDER",
              "* The kit draws mismatch in the netlist's order, so the blocks that this deck leaves out are stood in",
              "* for by subcircuits that draw as many numbers, and every device carries its draws of the lane deck."]
    laid = head[:place] + banner + section + [""] + head[place:] + tail
    return "\n".join(laid) + ("\n" if deck_text.endswith("\n") else "")


def laid_out(settings, deck_text):
    """lay_out for a run whose header draws mismatch; the deck unchanged for one that does not."""
    if not draws_mismatch(Path(settings["header"]).read_text()):
        return deck_text
    return lay_out(deck_text, Path(settings["netlist"]).read_text(), LANE_NETLIST.read_text())


# CHECK

def mosfets(cells, cell, path=""):
    """Paths of the kit MOSFETs inside one instance of cell, each ending in the device inside the kit's subcircuit."""
    found = []
    for line in cells[cell]:
        name, model = line.split()[0].lower(), _cell_of(line)
        if model in MOSFETS:
            found.append(f"{path}{name}.n{model}")
        elif model in cells:
            found += mosfets(cells, model, f"{path}{name}.")
    return found


def ip_devices(deck_text, lane_text, netlist_text):
    """Every kit MOSFET of the IP that a deck holds: its path in tx_lane and its device name in the deck.

    The bench's own devices, and the stand-ins, are left out.
    """
    cells = subcircuits("\n".join(joined(netlist_text)))
    slots = dict(lane_slots(lane_text))
    devices = {}
    for item in top_instances(deck_text):
        name, cell = item["name"], item["cell"]
        if cell == LANE_CELL:
            pairs = [(path, f"{name}.{path}") for slot, block in slots.items()
                     for path in mosfets(cells, block, f"{slot}.")]
        elif slots.get(name) == cell:
            pairs = [(path, path) for path in mosfets(cells, cell, f"{name}.")]
        elif name in slots and cells.get(slots[name]) and _cell_of(cells[slots[name]][0]) == cell:
            first = cells[slots[name]][0].split()[0].lower()
            pairs = [(f"{name}.{first}.{path}", f"{name}.{path}") for path in mosfets(cells, cell)]
        else:
            continue
        for path, device in pairs:
            if path in devices:
                raise ValueError(f"{path} is held twice")
            devices[path] = f"n.{device}"
    return devices


def probe_deck(deck_text, devices):
    """The deck without its analyses and control section, printing each device's draws once it is loaded."""
    kept = []
    control = False
    for line in deck_text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if not control and word not in (".tran", ".op", ".ac", ".dc", ".noise", ".end") \
                and not word.startswith(".option"):
            kept.append(line)
        if word == ".endc":
            control = False
    probes = [f"print @{device}[{name}]" for device in devices for name in SHOWN]
    kept += [".control", "set num_threads=1", "set numdgt=12", *probes, ".endc", ".end"]
    return "\n".join(kept) + "\n"


def read_probes(text, devices):
    """Values of the printed probes by device, a tuple in the order of SHOWN; a missing or repeated one raises."""
    wanted = {f"@{device}[{name}]": (device, index) for device in devices for index, name in enumerate(SHOWN)}
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in wanted:
            continue
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} is printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [probe for probe in wanted if probe not in found]
    if missing:
        raise ValueError(f"{len(missing)} probes were not printed, first {missing[0]}")
    values = {device: [None] * len(SHOWN) for device in devices}
    for probe, (device, index) in wanted.items():
        values[device][index] = found[probe]
    return {device: tuple(value) for device, value in values.items()}


def compare_draws(lane, deck):
    """Count of a deck's devices whose draws equal those of the same device in the lane deck, both keyed by path.

    A device that the lane deck does not hold, or that draws other numbers, raises.
    """
    if not deck:
        raise ValueError("the deck holds no MOSFET of the IP")
    missing = sorted(key for key in deck if key not in lane)
    if missing:
        raise ValueError(f"{len(missing)} devices are not in the lane deck, first {missing[0]}")
    differ = sorted(key for key in deck if deck[key] != lane[key])
    if differ:
        first = differ[0]
        raise ValueError(f"{len(differ)} of {len(deck)} devices draw other numbers than in the lane deck, first {first}: "
                         f"{deck[first]} against {lane[first]}")
    return len(deck)


def draws_of(deck_text, lane_text, netlist_text, folder):
    """Load a deck in ngspice without an analysis and return the draws of its IP devices, keyed by path in tx_lane."""
    devices = ip_devices(deck_text, lane_text, netlist_text)
    path = Path(folder) / "probe.sp"
    path.write_text(probe_deck(deck_text, devices.values()))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    # Batch mode complains of a deck with no analysis and exits with 1, after the control section has run
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
    idle = failed == [NO_ANALYSIS] and done.returncode == 1
    if not idle and (done.returncode != 0 or failed):
        raise RuntimeError(f"ngspice failed to load the deck (exit {done.returncode}): {' '.join(failed[:3])}")
    values = read_probes(done.stdout, devices.values())
    return {path: values[device] for path, device in devices.items()}


def check_folder(folder, lane_text=None):
    """Draws of every other deck in a lane run's folder against the lane deck's; a line a deck."""
    folder = Path(folder)
    lane_text = lane_text or LANE_NETLIST.read_text()
    header, netlist, lane_deck = folder / "header.spice", folder / "cells.spice", folder / "lane.sp"
    for path in (header, netlist, lane_deck, folder / ".spiceinit"):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    if not draws_mismatch(header.read_text()):
        raise ValueError(f"{header} draws no mismatch, so there is nothing to compare")
    netlist_text = netlist.read_text()
    # Every other deck of the folder must hold blocks of the IP, so a deck added later is checked too
    decks = sorted(path.stem for path in folder.glob("*.sp") if path.name != lane_deck.name)
    if not decks:
        raise ValueError(f"{folder}: no characterisation deck")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        (Path(scratch) / ".spiceinit").write_text((folder / ".spiceinit").read_text())
        lane = draws_of(lane_deck.read_text(), lane_text, netlist_text, scratch)
        lines = [f"lane: {len(lane)} MOSFETs of the IP"]
        for name in decks:
            deck = draws_of((folder / f"{name}.sp").read_text(), lane_text, netlist_text, scratch)
            lines.append(f"{name}: {compare_draws(lane, deck)} MOSFETs draw as in the lane deck")
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m kamrail.draws RUN_FOLDER")
    folder = Path(sys.argv[1])
    try:
        lines = check_folder(folder)
    except (ValueError, RuntimeError) as error:
        raise SystemExit(f"{folder}: {error}") from None
    (folder / "draws.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(f"{folder.name}: {line}" for line in lines))


if __name__ == "__main__":
    main()
