"""Device stress at one corner: peak terminal and junction voltages of every device, over the lane's PRBS7 run, the CMOS cells' case and the driver end's cases."""

import json
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from kamrail import characterise, lane, model, stimulus
from kamrail.characterise import C2_CODE

ROOT = Path(__file__).resolve().parent.parent

LV_LIMIT = 1.32
HV_LIMIT = 3.63

MOS = {"sg13_lv_nmos": ("lv", "n"), "sg13_lv_pmos": ("lv", "p"),
       "sg13_hv_nmos": ("hv", "n"), "sg13_hv_pmos": ("hv", "p")}
# ESD diodes by port order (vdd, pad, vss): anode and cathode of each junction
DIODES = {"diodevdd_2kv": (("pad", "vdd"), ("vss", "vdd")),
          "diodevss_2kv": (("vss", "pad"), ("vss", "vdd"))}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}

LANE_NIBBLES = 34      # two nibbles ahead of 128 bits of PRBS7
# The lane runs at FFE 10 with the nominal trim code, because the stress rows carry no duty error
LANE_CODES = {"dcc": 32, "ffe": 10, "c2": C2_CODE}
# The lane's own 50 ps step reads CMOS kicks up to 44 mV high at fast; 20 ps reads within 0.1 mV of 10 ps
LANE_STEP = 20e-12
# The lane bench runs 8 clk400 periods past the end of its nibbles for its eye fit. The stress case stops
# 2 periods past it, about 11 ns after the last zero crossing at the modulator at tt, slow and fast.
LANE_TAIL_PERIODS = 2
PARALLEL = 2

# Devices of the drawn output stage (switching pairs, cascodes, tails, their gating and the C2 switches),
# whose stress the C2 and FFE codes set. The pattern goes by instance path alone, because the extracted
# stage is flat and its device names are the extractor's.
STAGE = re.compile(r"(^|\.)xdrv_stage\.")

DRIVER_END = ["xbias", "xpre_main", "xpre_post", "xdrv_ctrl", "xdrv_stage", "xpadp", "xpadn"]
MARKER = "stress_pair"


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple


class Quantity(NamedTuple):
    device: str
    kind: str       # lv, hv or junction
    label: str      # gs, gd, ds, db, sb, well or anode-cathode
    pair: int       # index into the pair list
    sign: int       # +1 when the quantity is v(a) - v(b) of its pair, -1 when v(b) - v(a)
    magnitude: bool  # terminal voltages count both polarities, junctions only reverse bias


# NETLIST

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $", ";"):
            if mark in line:
                line = line[:line.index(mark)].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Expressions in braces may hold spaces, and a parameter may be written as "w = 1u"
    cleaned = []
    for line in lines:
        if line.count("{") != line.count("}"):
            raise ValueError(f"unbalanced braces: {line!r}")
        line = re.sub(r"\{[^{}]*\}", "{}", line)
        cleaned.append(re.sub(r"\s*=\s*", "=", line).lower())
    return cleaned


def parse_subcircuits(text):
    """Subcircuits of a SPICE netlist: name -> (ports, instances), each instance (name, nodes, model)."""
    circuits = {}
    current = None
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {fields[1]} inside {current}")
            if len(fields) < 2:
                raise ValueError(f"garbled line {line!r}")
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            circuits[current] = (ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif fields[0].startswith("x") and current is not None:
            plain = [field for field in fields[1:] if "=" not in field]
            if len(plain) < 2:
                raise ValueError(f"instance with no nodes: {line!r}")
            circuits[current][1].append((fields[0], tuple(plain[:-1]), plain[-1]))
    if current is not None:
        raise ValueError(f".subckt {current} has no .ends")
    return circuits


def top_instances(text, names):
    """Top-level x instances of a deck, by name, as (name, nodes, model)."""
    found = {}
    depth = 0
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            depth += 1
        elif fields[0] == ".ends":
            depth -= 1
        elif depth == 0 and fields[0] in names:
            plain = [field for field in fields[1:] if "=" not in field]
            found[fields[0]] = (fields[0], tuple(plain[:-1]), plain[-1])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"deck has no instance {', '.join(missing)}")
    return [found[name] for name in names]


def expand(circuits, instances):
    """Every kit device below the given top-level instances, with its nodes as ngspice names them."""
    devices = []

    def visit(path, model_name, nodes):
        if model_name in MOS or model_name in DIODES:
            devices.append(Device(path, model_name, nodes))
            return
        if model_name in PASSIVES:
            return
        if model_name not in circuits:
            raise ValueError(f"{path}: subcircuit {model_name} is neither in the netlist nor a known kit device")
        ports, children = circuits[model_name]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for {model_name}, which has {len(ports)} ports")
        local = dict(zip(ports, nodes))
        for name, child_nodes, child_model in children:
            mapped = tuple(local.get(node, node if node == "0" else f"{path}.{node}") for node in child_nodes)
            visit(f"{path}.{name}", child_model, mapped)

    for name, nodes, model_name in instances:
        visit(name, model_name, nodes)
    if not devices:
        raise ValueError("no kit device found below the given instances")
    return devices


def quantities(devices):
    """Voltage pairs to measure and the quantities that read them."""
    pairs = []
    index = {}
    found = []

    def pair(a, b):
        if a == b:
            return None, 1
        key, sign = ((a, b), 1) if a < b else ((b, a), -1)
        if key not in index:
            index[key] = len(pairs)
            pairs.append(key)
        return index[key], sign

    def add(device, kind, label, a, b, magnitude):
        number, sign = pair(a, b)
        if number is not None:
            found.append(Quantity(device, kind, label, number, sign, magnitude))

    for device in devices:
        if device.model in MOS:
            rating, polarity = MOS[device.model]
            if len(device.nodes) != 4:
                raise ValueError(f"{device.name}: {device.model} needs four nodes")
            drain, gate, source, bulk = device.nodes
            add(device.name, rating, "gs", gate, source, True)
            add(device.name, rating, "gd", gate, drain, True)
            add(device.name, rating, "ds", drain, source, True)
            if polarity == "n":
                add(device.name, "junction", "db", drain, bulk, False)
                add(device.name, "junction", "sb", source, bulk, False)
            else:
                add(device.name, "junction", "bd", bulk, drain, False)
                add(device.name, "junction", "bs", bulk, source, False)
                add(device.name, "junction", "well", bulk, "0", False)
        else:
            if len(device.nodes) != 3:
                raise ValueError(f"{device.name}: {device.model} needs three nodes")
            ports = dict(zip(("vdd", "pad", "vss"), device.nodes))
            for anode, cathode in DIODES[device.model]:
                add(device.name, "junction", f"{anode}-{cathode}", ports[cathode], ports[anode], False)
    return pairs, found


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def save_line(pairs, extra=()):
    """A .save card for the nodes of the pairs and the extra vectors, so that ngspice keeps no other vector."""
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    vectors = [f"v({node})" for node in nodes] + list(extra)
    if not vectors:
        raise ValueError("nothing to save")
    return ".save " + "\n+ ".join(" ".join(vectors[index:index + 8]) for index in range(0, len(vectors), 8))


def control_lines(pairs):
    """ngspice lines that print the highest and lowest difference of each pair."""
    lines = []
    for number, (a, b) in enumerate(pairs):
        expression = f"-{_voltage(b)}" if a == "0" else _voltage(a) if b == "0" else f"{_voltage(a)} - {_voltage(b)}"
        lines += [f"let stress_diff = {expression}",
                  "let stress_hi = vecmax(stress_diff)",
                  "let stress_lo = vecmin(stress_diff)",
                  f"echo {MARKER} {number} $&stress_hi $&stress_lo"]
    return lines


def control_block(pairs_lines, measures=()):
    """The control section of a case's deck: one thread, the run, its measures and the pair lines."""
    return "\n".join([".control", "set num_threads=1", "run", *measures, *pairs_lines, "echo stress_done", ".endc", ".end"])


# LOG

def read_pairs(text, count):
    """Highest and lowest value of each pair from a run's log; every pair exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(MARKER):
            continue
        fields = line.split()
        try:
            index, high, low = int(fields[1]), float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise ValueError(f"log line {number}: garbled pair line {line!r}") from None
        if len(fields) != 4 or not 0 <= index < count or index in values:
            raise ValueError(f"log line {number}: pair {fields[1]} out of range, repeated or garbled")
        if not (abs(high) < 1e3 and abs(low) < 1e3) or high < low:
            raise ValueError(f"log line {number}: pair {index} reads {high} above {low}")
        values[index] = (high, low)
    if len(values) != count:
        missing = sorted(set(range(count)) - set(values))
        raise ValueError(f"log holds {len(values)} of {count} pairs (first missing {missing[:5]})")
    return values


def peaks(found, values, case, devices=None):
    """Worst quantity of each kind in one case: kind -> (volts, device, label, case).

    devices, a compiled pattern, limits the search to the devices whose names it matches.
    """
    worst = {}
    for quantity in found:
        if devices is not None and not devices.search(quantity.device):
            continue
        high, low = values[quantity.pair]
        if quantity.sign < 0:
            high, low = -low, -high
        volts = max(high, -low) if quantity.magnitude else high
        if quantity.kind not in worst or volts > worst[quantity.kind][0]:
            worst[quantity.kind] = (volts, quantity.device, quantity.label, case)
    return worst


def forward_peak(found, values, case):
    """Largest forward bias of any junction in one case."""
    worst = None
    for quantity in found:
        if quantity.kind != "junction":
            continue
        high, low = values[quantity.pair]
        volts = -low if quantity.sign > 0 else high
        if worst is None or volts > worst[0]:
            worst = (volts, quantity.device, quantity.label, case)
    return worst


def merge(totals, worst):
    for kind, entry in worst.items():
        if kind not in totals or entry[0] > totals[kind][0]:
            totals[kind] = entry
    return totals


# DRIVER END

class Case(NamedTuple):
    name: str
    ffe: int
    c2: tuple           # (code, first bit) steps, the first at bit 0
    enable_off: int     # bit at which drv_en falls, or 0 for never
    vdd_absent: bool
    bits: int           # length of the run in bits, or of the hold after the vhv ramp


def driver_cases(default_c2, prbs_bits=127):
    """Each C2 code holds for a whole PRBS7 pass, and the write falls between the passes."""
    return [Case("ffe0_c2_0_to_7", 0, ((0, 0), (7, prbs_bits)), 0, False, 2 * prbs_bits),
            Case("ffe10_c2_7_to_0", 10, ((7, 0), (0, prbs_bits)), 0, False, 2 * prbs_bits),
            Case("drv_en_low", 10, ((default_c2, 0),), 48, False, 96),
            Case("vdd_absent", 0, ((0, 0),), 0, True, 800)]


# The driver end starts from its DC operating point, so its first edge can come at 1 ns, a whole number of
# the 50 ps largest step.
DRIVER_START = 1e-9

# A supply ramp of a few microseconds is slow against every time constant on vb and VG (under 0.2 us),
# so it is simulated with long steps; a faster hot plug of vhv is not a case of this bench.
VHV_RAMP = 2e-6


def _pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {volts:.4f}" for time, volts in points)


def _bit_pwl(bits, start, ui, edge):
    points = [(0.0, float(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = start + index * ui
            points += [(change, float(bits[index - 1])), (change + edge, float(bits[index]))]
    return _pwl(points)


def _steps_pwl(steps, bit, vdd, edge):
    level = ((steps[0][0] >> bit) & 1) * vdd
    points = [(0.0, level)]
    for code, time in steps[1:]:
        new = ((code >> bit) & 1) * vdd
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
    return _pwl(points)


def driver_deck(settings, case, prbs, pairs_lines, save=""):
    vdd, vhv = settings["vdd"], settings["vhv"]
    ui = 1e-9 / settings["bitrate_gbps"]
    edge = 100e-12
    start = DRIVER_START
    bits = [0, 0] if case.vdd_absent else (prbs * (case.bits // len(prbs) + 1))[:case.bits]
    stop = start + (case.bits + 4) * ui
    analysis = f".options klu\n.tran {ui / 40 * 1e12:.3f}p {stop * 1e9:.4f}n 0 {ui / 25 * 1e12:.3f}p"
    if case.vdd_absent:
        stop = VHV_RAMP + case.bits * ui
        analysis = f".options klu\n.tran 1n {stop * 1e9:.4f}n 0 5n"
    steps = tuple((code, start + bit * ui - 0.5 * ui) for code, bit in case.c2)
    enable_off = start + case.enable_off * ui if case.enable_off else 0.0
    supply = 0.0 if case.vdd_absent else vdd
    iref = "0" if case.vdd_absent else "100u"
    vhv_source = f"pwl(0 0 {VHV_RAMP * 1e9:.1f}n {vhv})" if case.vdd_absent else f"{vhv}"
    main = [0] + bits
    post = [0, 0] + bits[:-1]
    enable = f"pwl(0 {supply} {enable_off * 1e9:.4f}n {supply} {(enable_off + edge) * 1e9:.4f}n 0)" \
        if enable_off else f"{supply}"
    ffe = [f"vpen{index} pen{index}_src 0 {supply if index < case.ffe else 0}\nrpen{index} pen{index}_src pen{index} 200"
           for index in range(10)]
    c2 = [f"vc2b{bit} c2b{bit}_src 0 pwl({_steps_pwl(steps, bit, supply, edge)})\nrc2b{bit} c2b{bit}_src c2b{bit} 200"
          for bit in range(3)]
    return f"""kamrail driver end stress, case {case.name}
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{ROOT / 'benches/channel.sp'}"

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv_source}
vdds vdd_board 0 {supply}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref {iref}

* ENABLE AND REGISTER BITS THROUGH 200 OHM
ven en_src 0 {enable}
ren en_src drv_en 200
{chr(10).join(ffe)}
{chr(10).join(c2)}

* PRBS7 AT CML LEVELS, THE POST STREAM ONE UI LATER
* 0.6 V below vdd through 350 ohm, as mux21 drives the predriver; never below 0 V without vdd.
vmain main 0 pwl({_bit_pwl(main, start - ui, ui, edge)})
vpost post 0 pwl({_bit_pwl(post, start - ui, ui, edge)})
bmain_p main_p_src 0 v = max(v(vdd) - 0.6*(1 - v(main)), 0)
bmain_n main_n_src 0 v = max(v(vdd) - 0.6*v(main), 0)
bpost_p post_p_src 0 v = max(v(vdd) - 0.6*(1 - v(post)), 0)
bpost_n post_n_src 0 v = max(v(vdd) - 0.6*v(post), 0)
rmain_p main_p_src mainp 350
rmain_n main_n_src mainn 350
rpost_p post_p_src postp 350
rpost_n post_n_src postn 350

* DRIVER END
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias
{characterise.OUTPUT_END}

{characterise.MODULATOR}

{save}
{analysis}
{control_block(pairs_lines)}
"""


# STAGE WIRING

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _farads(field):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", field)
    if not match:
        raise ValueError(f"garbled capacitance {field!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def wire_loads(text, cell, nets):
    """Wire capacitance that an extracted cell holds on the named ports: {(net, other): farads}.

    other is the node as the cell names it. A capacitor between two of the named nets is counted once,
    under the first of them in the order given.
    """
    ports, capacitors, inside = None, [], False
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            inside = fields[1] == cell
            if inside:
                ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"capacitor with no value: {line!r}")
            capacitors.append((fields[1], fields[2], _farads(fields[3])))
    if ports is None:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    missing = [net for net in nets if net not in ports]
    if missing:
        raise ValueError(f"{cell} has no port {', '.join(missing)}")

    loads = {}
    for a, b, farads in capacitors:
        if a == b or farads < 0:
            raise ValueError(f"capacitor of {farads} F from {a} to {b}")
        for net, other in ((a, b), (b, a)):
            if net in nets and not (other in nets and nets.index(other) < nets.index(net)):
                loads[(net, other)] = loads.get((net, other), 0.0) + farads
    bare = [net for net in nets if not any(key[0] == net or key[1] == net for key in loads)]
    if bare:
        raise ValueError(f"{cell} holds no wire capacitance on {', '.join(bare)}")
    return loads


def wire_load_lines(loads, ports, wiring, nets):
    """Capacitors that put a cell's wire loads on the deck's nets.

    ports and wiring give the cell's ports and the deck's nets on them. A port whose net the deck has keeps
    its neighbour, and vss, the cell's inner nodes and nets that the deck lacks go to ground.
    """
    if len(ports) != len(wiring):
        raise ValueError(f"{len(wiring)} nets for a cell with {len(ports)} ports")
    on = dict(zip(ports, wiring))
    lumped = {}
    for (net, other), farads in loads.items():
        node = on.get(other, "0")
        node = node if node in nets else "0"
        key = (on[net], node)
        lumped[key] = lumped.get(key, 0.0) + farads
    return [f"cwire_{net}_{'gnd' if node == '0' else node} {net} {node} {farads * 1e15:.4f}f"
            for (net, node), farads in sorted(lumped.items())]


# CMOS CELLS

# tx_lane blocks that run on transistors in the CMOS case. The predrivers and the output stage are bench
# loads on the nets that they share with these blocks.
CELL_BLOCKS = ["xbias", "xdcc", "xclkbuf", "xclkdiv", "xsense", "xcompare", "xser", "xmux_main", "xmux_post", "xdrv_ctrl"]
CELL_NIBBLES = 5
CELL_STEP = 4e-12
STEP_TOLERANCE = 5e-3
CELL_CODES = {"dcc": 0, "ffe": 5, "c2": C2_CODE}
RESET_RELEASE = 0.75   # mid low phase, as in the lane, two periods earlier
FIRST_EDGE = RESET_RELEASE + 0.25   # first clk200 launch edge
ENABLE_AT = 1.5
# Wires of the drawn stage that the case carries, so that en_main is judged as the lane case judges it
STAGE_WIRES = ["en_main", "enb_main"]


class CellEvents(NamedTuple):
    """Times in 400 MHz periods from the start of the run."""
    enable_on: float
    chop_off: float
    ffe: tuple          # (period, code) writes
    c2: tuple           # (period, code) writes
    enable_off: float
    stop: float


def cell_events(nibbles=CELL_NIBBLES):
    first = FIRST_EDGE
    last = first + 2 * nibbles
    return CellEvents(enable_on=ENABLE_AT, chop_off=first + 1.2,
                      ffe=((first + 1.6, 10), (first + 6.6, 5), (last - 1.9, 10), (last - 1.4, 5)),
                      c2=((first + 2.1, 7), (first + 7.1, 0)),
                      enable_off=last - 2.4, stop=last + 1.0)


def edge_gaps(bits):
    """Data nets of ser42 that a run of line bits leaves without a rising or a falling edge.

    The four nibble bits (d0 to d3 and the held d2 and d3) and the even and odd streams (the DDR nodes,
    the main and post latches and their drivers) each need both edges. The flops start from reset at 0.
    """
    if len(bits) < 8 or len(bits) % 4 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"{len(bits)} line bits: need whole nibbles of 0 and 1, at least two")
    streams = {f"d{index}": [0] + bits[index::4] for index in range(4)}
    streams.update({"even": [0] + bits[0::2], "odd": [0] + bits[1::2]})
    gaps = []
    for name, stream in streams.items():
        pairs = set(zip(stream, stream[1:]))
        gaps += [f"{name} {edge}" for edge, pair in (("rising", (0, 1)), ("falling", (1, 0))) if pair not in pairs]
    return gaps


def cell_bits(stream, nibbles=CELL_NIBBLES):
    """The first run of whole nibbles of the RTL's stream that leaves no data net without both edges."""
    for first in range(0, len(stream) // 4 - nibbles + 1):
        bits = stream[4 * first:4 * (first + nibbles)]
        if not edge_gaps(bits):
            return first, bits
    raise ValueError(f"no run of {nibbles} nibbles in {len(stream)} line bits gives every data net both edges")


def tx_lane_blocks(text, names):
    """Instance lines of the named tx_lane blocks, wired as tx_lane wires them, with vss on ground."""
    lines = {}
    inside = False
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            inside = fields[1] == "tx_lane"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0] in names:
            lines[fields[0]] = " ".join("0" if field == "vss" else field for field in fields)
    missing = [name for name in names if name not in lines]
    if missing:
        raise ValueError(f"tx_lane has no instance {', '.join(missing)}")
    return [lines[name] for name in names]


def _level_pwl(initial, changes, high, edge):
    """PWL of a logic level that starts at initial and steps at each (time, level)."""
    level = initial
    points = [(0.0, level * high)]
    for time, new in changes:
        if new != level:
            points += [(time, level * high), (time + edge, new * high)]
            level = new
    return _pwl(points)


PREDRIVER_LOADS = """* PREDRIVER LOADS
* Input pairs of predrv m=25 and m=10 as estimated in the unit testbenches, and their 315 tail units on
* vbn_data, whose current follows drv_en as the data path bias does.
cpre_mainp mainp 0 80f
cpre_mainn mainn 0 80f
cpre_postp postp 0 30f
cpre_postn postn 0 30f
xpre_tails vdd vbn_data 0 0 sg13_lv_nmos w=2u l=0.5u m=315 as=0.68p ad=0.68p ps=4.68u pd=4.68u"""


def driver_loads(settings, lane_text, blocks):
    """The predrivers and the output stage as loads on the nets that they share with the given tx_lane blocks,
    with the drawn stage's wiring of en_main and enb_main."""
    nets = {field for line in blocks for field in line.split()[1:-1] if "=" not in field}
    netlist = Path(settings["netlist"]).read_text()
    stage_ports = parse_subcircuits(netlist)["drv_stage"][0]
    stage_wiring = [field for field in tx_lane_blocks(lane_text, ["xdrv_stage"])[0].split()[1:-1] if "=" not in field]
    wires = wire_load_lines(wire_loads(netlist, "drv_stage", STAGE_WIRES), stage_ports, stage_wiring, nets)

    stage_loads = [f"xload_en{index} vbn_drv en{index} vbn_drv 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u\n"
                   f"xload_enb{index} 0 enb{index} 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
                   for index in range(10)]
    for bit, units in enumerate((1, 2, 4)):
        for side in "pn":
            stage_loads.append(f"xload_sw{bit}{side} vg{side} sw{bit} vg{side} 0 sg13_hv_nmos w=2u l=0.45u m={units} "
                               "as=0.68p ad=0.68p ps=4.68u pd=4.68u")

    return f"""{PREDRIVER_LOADS}

* OUTPUT STAGE LOADS
* The slices' tail switches hang on the enable outputs and the C2 switches on sw0 to sw2. Each copy has
* its drain and source on the net that the switch connects when on.
xload_en_main vbn_drv en_main vbn_drv 0 sg13_lv_nmos w=8u l=0.13u m=25 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xload_enb_main 0 enb_main 0 0 sg13_lv_nmos w=1u l=0.13u m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u
{chr(10).join(stage_loads)}
rvgp vgp vb 24k  ; R2, with no drain current in R1
rvgn vgn vb 24k

* EXTRACTED WIRING OF THE MAIN ENABLES
{chr(10).join(wires)}"""


def stdcell():
    """The kit's standard cells, for the flip-flops and logic cells of the short cases."""
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def bench_head(settings, enable):
    """Supplies through the lane's bond wires, the 400 MHz CML clock at 50 % through 50 ohm a side, and reset
    and drv_en through the kit's logic cells, with the reset released in the clock's low phase."""
    vdd, vhv = settings["vdd"], settings["vhv"]
    period = 2e-9 / settings["bitrate_gbps"]
    edge = 100e-12
    high = 0.5 * period - edge
    release = RESET_RELEASE * period
    return f"""* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
vlogs vlog 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* CLOCK, 50 OHM A SIDE
vckp ckp_src 0 pulse(0.8 1.2 0 {edge} {edge} {high} {period})
vckn ckn_src 0 pulse(1.2 0.8 0 {edge} {edge} {high} {period})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* RESET AND ENABLE THROUGH LOGIC CELLS
vrst rst_src 0 pwl(0 0 {release * 1e9:.4f}n 0 {(release + edge) * 1e9:.4f}n {vdd})
rrst rst_src rst_in 200
xrst_buf rst_n rst_in vlog 0 sg13g2_buf_2
xrst_inv rst rst_n vlog 0 sg13g2_inv_1
ven en_src 0 pwl({enable})
ren en_src en_in 200
xen_buf drv_en en_in vlog 0 sg13g2_buf_2"""


def cells_deck(settings, bits, events, step, pairs_lines, save=""):
    vdd = settings["vdd"]
    period = 2e-9 / settings["bitrate_gbps"]
    edge = 100e-12
    first_edge = FIRST_EDGE * period
    threshold = vdd / 2

    def register(net, initial, changes):
        return (f"v{net} {net}_src 0 pwl({_level_pwl(initial, changes, vdd, edge)})\n"
                f"r{net} {net}_src {net} 200")

    code = CELL_CODES["dcc"]
    registers = [register(f"code{index}", (code >> index) & 1, []) for index in range(6)]
    registers.append(register("chop", 1, [(events.chop_off * period, 0)]))
    registers.append(register("half", 0, []))
    for index in range(10):
        changes = [(when * period, int(index < value)) for when, value in events.ffe]
        registers.append(register(f"pen{index}", int(index < CELL_CODES["ffe"]), changes))
    for bit in range(3):
        changes = [(when * period, (value >> bit) & 1) for when, value in events.c2]
        registers.append(register(f"c2b{bit}", (CELL_CODES["c2"] >> bit) & 1, changes))
    enable = _level_pwl(0, [(events.enable_on * period, 1), (events.enable_off * period, 0)], vdd, edge)

    lane_text = (ROOT / "circuits/tx_lane.sp").read_text()
    blocks = tx_lane_blocks(lane_text, CELL_BLOCKS)
    loads = driver_loads(settings, lane_text, blocks)

    return f"""kamrail CMOS cells stress
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{stdcell()}"

{bench_head(settings, enable)}

* REGISTER BITS THROUGH 200 OHM
{chr(10).join(registers)}

* PRBS7 NIBBLES FROM THE RTL
{lane.data_sources(bits, period, first_edge, vdd, edge)}

* CELLS AS TX_LANE WIRES THEM
{chr(10).join(blocks)}

{loads}

* COMPARATOR START
* The sensor starts from the operating point of a static clock, low on clkp, which reads like the low duty of
* trim code 0 and settles within 50 ns. q starts low, so that the comparator's output rises at its first
* clock, with chop high, and falls once chop has fallen.
.ic v(q)=0

{save}
.options klu
.tran {step * 1e12:.3f}p {events.stop * period * 1e9:.4f}n 0 {step * 1e12:.3f}p
{control_block(pairs_lines, [f"meas tran q_rise when v(q)={threshold:.3f} rise=1",
                              f"meas tran q_fall when v(q)={threshold:.3f} fall=last"])}
"""


def decisions(text):
    """Times of the comparator's first rising and last falling output; both must be there, the fall later."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(q_rise|q_fall)\s*=\s*(\S+)", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled decision line {line!r}") from None
    missing = [name for name in ("q_rise", "q_fall") if name not in found]
    if missing:
        raise ValueError(f"the comparator output has no {' and no '.join(missing)}, so it did not decide both ways")
    if found["q_fall"] <= found["q_rise"]:
        raise ValueError(f"the comparator output fell last at {found['q_fall']:.4g} s, before it rose at {found['q_rise']:.4g} s")
    return found["q_rise"], found["q_fall"]


# DCC CODE STEPS

# tx_lane blocks of the code-step case: the trim DAC with its bias and every load of clkbuf. drv_en stays
# low, as while the loop trains, so drv_ctrl is left out but for its vdd decoupling.
CODE_BLOCKS = ["xbias", "xdcc", "xclkbuf", "xclkdiv", "xsense", "xmux_main", "xmux_post"]
# One code a clk200 cycle from the reset code, as the loop moves it; 32 to 31 and back switch all six bits
CODE_STEPS = (32, 31, 30, 31, 32, 33)
CODE_STEP = 2e-12
# Static mux data, a 1010 pattern on both muxes (me, meb, mo, mob and the post copies)
CODE_MUX_DATA = {"me": 1, "meb": 0, "mo": 0, "mob": 1, "pe": 1, "peb": 0, "po": 0, "pob": 1}


def code_flops(steps, period, first_edge, vdd, edge):
    """Kit flip-flops on clk200 that launch one code a cycle, from steps[0] at reset.

    Each D is set up half a cycle ahead of its launch edge. A bit that resets high comes from Q_N with its D
    inverted, since the kit's flip-flops reset low.
    """
    if not steps or any(not 0 <= code <= 63 for code in steps):
        raise ValueError(f"codes {steps}: need at least one, each from 0 to 63")
    if any(abs(later - earlier) != 1 for earlier, later in zip(steps, steps[1:])):
        raise ValueError(f"codes {steps}: the loop moves one step a cycle")
    lines = []
    for bit in range(6):
        inverted = (steps[0] >> bit) & 1
        changes = [(first_edge + (count - 0.5) * 2 * period, ((code >> bit) & 1) ^ inverted)
                   for count, code in enumerate(steps[1:], start=1)]
        q, q_n = (f"code{bit}_q", f"code{bit}") if inverted else (f"code{bit}", f"code{bit}_qn")
        lines += [f"vcode_d{bit} code{bit}_src 0 pwl({_level_pwl(0, changes, vdd, edge)})",
                  f"rcode_d{bit} code{bit}_src code{bit}_d 200",
                  f"xcode_flop{bit} {q} {q_n} clk200 code{bit}_d rst_n vlog 0 sg13g2_dfrbp_1"]
    return "\n".join(lines)


def code_stop(steps, period):
    """End of the code-step case, one clk200 cycle past its last launch edge."""
    return (FIRST_EDGE + 2 * len(steps)) * period


def code_deck(settings, steps, step, pairs_lines, save=""):
    vdd = settings["vdd"]
    period = 2e-9 / settings["bitrate_gbps"]
    edge = 100e-12
    first_edge = FIRST_EDGE * period

    registers = [f"v{net} {net}_src 0 {level * vdd}\nr{net} {net}_src {net} 200"
                 for net, level in [("chop", 0), ("half", 0), *CODE_MUX_DATA.items()]]
    blocks = tx_lane_blocks((ROOT / "circuits/tx_lane.sp").read_text(), CODE_BLOCKS)

    return f"""kamrail DCC code steps stress
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{stdcell()}"

{bench_head(settings, "0 0")}

* SENSOR CONTROLS AND MUX DATA THROUGH 200 OHM
{chr(10).join(registers)}

* DCC CODE FROM THE LOGIC'S REGISTER
{code_flops(steps, period, first_edge, vdd, edge)}

* CELLS AS TX_LANE WIRES THEM
{chr(10).join(blocks)}

{PREDRIVER_LOADS}

{characterise.VDD_DECOUPLING}

{save}
.options klu
.tran {step * 1e12:.3f}p {code_stop(steps, period) * 1e9:.4f}n 0 {step * 1e12:.3f}p
{control_block(pairs_lines)}
"""


def lane_stop(settings, bits):
    """End of the lane case, LANE_TAIL_PERIODS clk400 periods past the end of its nibbles."""
    times = lane.timing(settings, bits)
    stop = times["first_edge"] + (len(bits) / 2 + LANE_TAIL_PERIODS) * times["period"]
    if stop > times["stop"]:
        raise ValueError(f"the lane case would run to {stop * 1e9:.4f} ns, past the lane's own {times['stop'] * 1e9:.4f} ns")
    return stop


def lane_deck(settings, bits, codes, pairs_lines, save=""):
    times = lane.timing(settings, bits)
    text = lane.deck(settings, bits, times, codes)
    step = f"{LANE_STEP * 1e12:.1f}p"
    stop = lane_stop(settings, bits)
    tran = f".tran {step} {stop * 1e9:.4f}n 0 {step}"
    if save:
        tran = f"{save}\n{tran}"
    text, count = re.subn(r"^\.tran .*$", lambda match: tran, text, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f"the lane deck has {count} .tran lines, expected one")
    head, end = text.rsplit(".endc", 1)
    return head + "\n".join(pairs_lines) + "\necho stress_done\n.endc" + end


# RUN

def _lane_devices(settings, deck_text):
    netlist = Path(settings["netlist"]).read_text() + "\n" + (ROOT / "circuits/tx_lane.sp").read_text()
    circuits = parse_subcircuits(netlist)
    return expand(circuits, top_instances(deck_text, ["xlane"]))


def _block_devices(names):
    """A reader of the kit devices below the deck's top-level instances of the named blocks."""
    def devices(settings, deck_text):
        circuits = parse_subcircuits(Path(settings["netlist"]).read_text())
        return expand(circuits, top_instances(deck_text, names))
    return devices


_driver_devices = _block_devices(DRIVER_END)
_cell_devices = _block_devices(CELL_BLOCKS)
_code_devices = _block_devices(CODE_BLOCKS)


# Short cases on the CMOS cells, each with its devices and its largest step. The step check runs each also
# at half of its step, under the name with HALF appended.
SHORT_CASES = {"cmos_cells": (_cell_devices, CELL_STEP), "dcc_code_steps": (_code_devices, CODE_STEP)}
HALF = "_half"


def short_case(name):
    """Base case, device reader and largest step of a short case's name."""
    base = name[:-len(HALF)] if name.endswith(HALF) else name
    if base not in SHORT_CASES:
        raise ValueError(f"no short case {name}")
    devices_of, step = SHORT_CASES[base]
    return base, devices_of, step / 2 if base != name else step


def short_deck(settings, name):
    """Pairs, quantities and deck of a short case, the deck saving only what it reads."""
    base, devices_of, step = short_case(name)
    if base == "cmos_cells":
        _, stream = cell_bits(stimulus.prbs7_line_bits(LANE_NIBBLES, 0, 2))
        events = cell_events()

        def write(lines, save=""):
            return cells_deck(settings, stream, events, step, lines, save)
        extra = ["v(q)"]
    else:
        def write(lines, save=""):
            return code_deck(settings, CODE_STEPS, step, lines, save)
        extra = []
    pairs, found = quantities(devices_of(settings, write([])))
    return pairs, found, write(control_lines(pairs), save_line(pairs, extra))


# Vectors that the lane deck's own lines read after the run
LANE_VECTORS = ["v(modp)", "v(modn)", "v(clk200)", "i(vhvs)", "i(vdds)"]


def run_cases(settings, cases, with_lane, short_cases=tuple(SHORT_CASES)):
    """Write and run every case; returns the worst of each kind, the forward peak, a report and the CPU seconds."""
    folder = settings["dir"]
    characterise.prepare_folder(folder)
    prbs = stimulus.prbs7_line_bits(32, 0, 0)[:127]
    lane_bits = stimulus.prbs7_line_bits(LANE_NIBBLES, 0, 2)

    # DECKS
    # Device lists come from the deck as written, so a new device is measured with no edit here. Each deck
    # saves only the nodes of its pairs and the vectors that its own lines read.
    decks = {}
    if with_lane:
        text = lane_deck(settings, lane_bits, LANE_CODES, [])
        pairs, found = quantities(_lane_devices(settings, text))
        save = save_line(pairs, LANE_VECTORS)
        decks["lane_prbs7"] = (pairs, found, lane_deck(settings, lane_bits, LANE_CODES, control_lines(pairs), save))
    for name in short_cases:
        decks[name] = short_deck(settings, name)
    for case in cases:
        text = driver_deck(settings, case, prbs, [])
        pairs, found = quantities(_driver_devices(settings, text))
        decks[case.name] = (pairs, found, driver_deck(settings, case, prbs, control_lines(pairs), save_line(pairs)))
    for name, (_, _, text) in decks.items():
        (folder / f"{name}.sp").write_text(text)

    seconds = characterise.run_decks(folder, list(decks), output="{deck}.log", parallel=PARALLEL)

    # PEAKS
    totals = {}
    forward = None
    report = {}
    for name, (pairs, found, _) in decks.items():
        log = (folder / f"{name}.log").read_text(errors="replace")
        if "stress_done" not in log:
            raise RuntimeError(f"case {name} did not finish; see {folder / (name + '.log')}")
        values = read_pairs(log, len(pairs))
        worst = peaks(found, values, name)
        merge(totals, worst)
        entry = forward_peak(found, values, name)
        if forward is None or entry[0] > forward[0]:
            forward = entry
        stage = peaks(found, values, name, STAGE)
        report[name] = {"devices": len({quantity.device for quantity in found}), "cpu_seconds": seconds[name],
                        **{kind: list(value) for kind, value in worst.items()},
                        **{f"stage_{kind}": list(value) for kind, value in stage.items()}}
        if name in short_cases:
            base, _, step = short_case(name)
            report[name]["step_ps"] = step * 1e12
            if base == "cmos_cells":
                report[name]["comparator_ns"] = [when * 1e9 for when in decisions(log)]
    (folder / "stress.json").write_text(json.dumps(report, indent=1))
    return totals, forward, report, sum(seconds.values())


# STEP CHECK

def device_peaks(found, values):
    """Worst terminal voltage of each sg13_lv and sg13_hv device: name -> (volts, label, kind)."""
    worst = {}
    for quantity in found:
        if quantity.kind == "junction":
            continue
        high, low = values[quantity.pair]
        volts = max(high, -low)
        if quantity.device not in worst or volts > worst[quantity.device][0]:
            worst[quantity.device] = (volts, quantity.label, quantity.kind)
    return worst


def step_change(coarse, fine):
    """Largest change of any device's peak between a case at its step and at half of it.

    Returns (volts, device, coarse peak, fine peak); both runs must hold the same devices.
    """
    if not coarse or set(coarse) != set(fine):
        missing = sorted(set(coarse) ^ set(fine))
        raise ValueError(f"the two runs hold different devices (first {missing[:3]})" if missing else "no devices")
    worst = None
    for device in sorted(coarse):
        change = abs(fine[device][0] - coarse[device][0])
        if worst is None or change > worst[0]:
            worst = (change, device, coarse[device][0], fine[device][0])
    return worst


def finished_case(run_folder, name, devices_of):
    """Quantities and logged values of a finished case, read again from its deck, netlist and log."""
    run_folder = Path(run_folder)
    deck, log, netlist = (run_folder / f"{name}.sp", run_folder / f"{name}.log", run_folder / "cells.spice")
    for path in (deck, log, netlist):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    pairs, found = quantities(devices_of({"netlist": netlist}, deck.read_text()))
    return found, read_pairs(log.read_text(errors="replace"), len(pairs))


def short_case_peaks(run_folder, name):
    """Device peaks of a finished short case."""
    return device_peaks(*finished_case(run_folder, name, short_case(name)[1]))


def deck_step(text):
    """Largest time step of a transient deck, in seconds."""
    found = re.findall(r"^\.tran\s+\S+\s+\S+\s+\S+\s+([0-9.]+)p\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} .tran lines with a largest step in picoseconds, expected one")
    return float(found[0]) * 1e-12


def kind_peak(peaks_by_device, kind):
    """Worst device of one rating in a device_peaks result: (volts, device, label)."""
    chosen = [(volts, device, label) for device, (volts, label, rating) in peaks_by_device.items() if rating == kind]
    if not chosen:
        raise ValueError(f"no {kind} device")
    return max(chosen)


def step_summary(folder):
    """Print the step check of each corner found under folder; False if halving moved a peak too far."""
    runs = sorted(Path(folder).glob("*/spec/stress/*"))
    if not runs:
        raise ValueError(f"no step check runs under {folder}")
    passed = True
    for run_folder in runs:
        bases = [base for base in SHORT_CASES if (run_folder / f"{base}.sp").is_file()]
        if not bases:
            raise ValueError(f"{run_folder}: no short case")
        for base in bases:
            passed &= _step_check(run_folder, base)
    return passed


def _step_check(run_folder, base):
    coarse = short_case_peaks(run_folder, base)
    fine = short_case_peaks(run_folder, base + HALF)
    step = deck_step((run_folder / f"{base}.sp").read_text())
    half_step = deck_step((run_folder / f"{base}{HALF}.sp").read_text())
    if abs(half_step - step / 2) > 1e-15:
        raise ValueError(f"{run_folder}: steps of {step * 1e12:g} and {half_step * 1e12:g} ps, not a halving")
    change, device, before, after = step_change(coarse, fine)
    label = f"{run_folder.name} {base}"
    for kind in ("lv", "hv"):
        volts, worst, quantity = kind_peak(coarse, kind)
        half, worst_half, quantity_half = kind_peak(fine, kind)
        print(f"{label} {kind} peak: {volts:.4f} V at {worst} {quantity} with a {step * 1e12:g} ps step, "
              f"{half:.4f} V at {worst_half} {quantity_half} with {half_step * 1e12:g} ps")
    verdict = "within" if change <= STEP_TOLERANCE else "beyond"
    print(f"{label} largest change of a device peak: {1e3 * change:.1f} mV at {device} "
          f"({before:.4f} to {after:.4f} V), {verdict} {1e3 * STEP_TOLERANCE:g} mV")
    return change <= STEP_TOLERANCE


def c2_margins(reports):
    """Relative margins of the output stage for each C2 code, over corners and FFE codes, smallest first.

    reports maps a corner to its cases, named ffe<F>_c2_<C>, each with its stage_lv and stage_hv peaks.
    Only the devices of the output stage count, because the logic, bias and level shifter devices see
    the same peaks at every code.
    """
    margins = {}
    for corner, report in reports.items():
        for name, entry in report.items():
            match = re.fullmatch(r"ffe(\d+)_c2_(\d)", name)
            if not match:
                raise ValueError(f"{corner}: case {name} is not a sweep case")
            if "stage_lv" not in entry or "stage_hv" not in entry:
                raise ValueError(f"{corner}: case {name} lacks the output stage's lv or hv peak")
            code = int(match.group(2))
            margins.setdefault(code, []).extend([1 - entry["stage_lv"][0] / LV_LIMIT, 1 - entry["stage_hv"][0] / HV_LIMIT])
    counts = {len(values) for values in margins.values()}
    if len(counts) > 1:
        raise ValueError(f"codes were swept unevenly: {({code: len(values) // 2 for code, values in margins.items()})}")
    return {code: sorted(values) for code, values in margins.items()}


def best_c2(margins):
    """Code whose smallest margin is largest, the next smallest deciding a tie, then the lower code."""
    if not margins:
        raise ValueError("no sweep results")
    return max(sorted(margins), key=lambda code: [round(value, 4) for value in margins[code]])


def case_peaks(run_folder, name):
    """Peaks of a finished driver-end case, and of the output stage's devices in it."""
    found, values = finished_case(run_folder, name, _driver_devices)
    entry = {kind: list(value) for kind, value in peaks(found, values, name).items()}
    entry.update({f"stage_{kind}": list(value) for kind, value in peaks(found, values, name, STAGE).items()})
    return entry


def summary(folder):
    """Print the C2 sweep of each corner found under folder and the code to use as the default."""
    reports = {}
    for run_folder in sorted(Path(folder).glob("*/spec/stress/*")):
        names = sorted(path.stem for path in run_folder.glob("ffe*_c2_*.sp"))
        if names:
            reports[run_folder.name] = {name: case_peaks(run_folder, name) for name in names}
    if not reports:
        raise ValueError(f"no sweep cases under {folder}")
    margins = c2_margins(reports)
    for corner, report in reports.items():
        for name in sorted(report):
            entry = report[name]
            print(f"{corner} {name}: stage lv {entry['stage_lv'][0]:.3f} V at {entry['stage_lv'][1]} {entry['stage_lv'][2]}, "
                  f"stage hv {entry['stage_hv'][0]:.3f} V at {entry['stage_hv'][1]} {entry['stage_hv'][2]}, "
                  f"all lv {entry['lv'][0]:.3f} V, all hv {entry['hv'][0]:.3f} V")
    for code in sorted(margins):
        print(f"c2 {code}: output stage margins {100 * margins[code][0]:.2f} % and {100 * margins[code][1]:.2f} % "
              f"(the two smallest) over {', '.join(reports)}")
    print(f"best c2 code = {best_c2(margins)}")


def main():
    settings = model.settings_from_environment()
    chosen = os.environ.get("KAMRAIL_STRESS_STEP")
    if chosen:
        # Step check of the short cases, outside CI: all of them, or those named
        bases = list(SHORT_CASES) if chosen == "all" else chosen.split(",")
        names = [name for base in bases for name in (base, base + HALF)]
        _, _, report, seconds = run_cases(settings, [], with_lane=False, short_cases=names)
        for name, entry in report.items():
            print(f"{name}_lv_peak_v = {entry['lv'][0]:.4f}")
            print(f"{name}_hv_peak_v = {entry['hv'][0]:.4f}")
            print(f"cpu_seconds_{name} = {entry['cpu_seconds']:.1f}")
        print(f"cpu_seconds = {seconds:.1f}")
        return
    sweep = os.environ.get("KAMRAIL_C2_SWEEP")
    if sweep:
        # Design sweep for the C2 default, outside CI: every code at FFE 0 and 10
        cases = [Case(f"ffe{ffe}_c2_{code}", ffe, ((code, 0),), 0, False, 127) for code in range(8) for ffe in (0, 10)]
        totals, forward, report, seconds = run_cases(settings, cases, with_lane=False, short_cases=())
    else:
        totals, forward, report, seconds = run_cases(settings, driver_cases(C2_CODE), with_lane=True)

    for name, entry in report.items():
        print(f"case {name}: " + ", ".join(f"{kind} {entry[kind][0]:.3f} V at {entry[kind][1]} {entry[kind][2]}"
                                         for kind in ("lv", "hv", "junction") if kind in entry))
    for kind, figure in (("lv", "lv_peak_v"), ("hv", "hv_peak_v"), ("junction", "junction_peak_v")):
        if kind not in totals:
            raise RuntimeError(f"no {kind} quantity was measured")
        volts, device, label, case = totals[kind]
        print(f"{figure} = {volts:.4f}")
        print(f"{figure.replace('_v', '')} at {device} {label} in case {case}")
    print(f"junction_forward_peak_v = {forward[0]:.4f}")
    print(f"junction_forward_peak at {forward[1]} {forward[2]} in case {forward[3]}")
    print(f"lv_margin_v = {LV_LIMIT - totals['lv'][0]:.4f}")
    print(f"hv_margin_v = {HV_LIMIT - totals['hv'][0]:.4f}")
    for name, entry in report.items():
        print(f"devices_{name} = {entry['devices']}")
    for name, entry in report.items():
        print(f"cpu_seconds_{name} = {entry['cpu_seconds']:.1f}")
    print(f"c2_code = {C2_CODE}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--summary":
            summary(sys.argv[2])
        elif len(sys.argv) == 3 and sys.argv[1] == "--step-summary":
            if not step_summary(sys.argv[2]):
                sys.exit(1)
        else:
            main()
    except (ValueError, RuntimeError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
