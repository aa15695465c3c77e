"""Device stress at one corner: peak terminal and junction voltages of every device, over the lane's PRBS7 run and the driver end's cases."""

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


def driver_deck(settings, case, prbs, pairs_lines):
    vdd, vhv = settings["vdd"], settings["vhv"]
    ui = 1e-9 / settings["bitrate_gbps"]
    edge = 100e-12
    start = 10e-9
    bits = [0, 0] if case.vdd_absent else (prbs * (case.bits // len(prbs) + 1))[:case.bits]
    stop = start + (case.bits + 4) * ui
    analysis = f".tran {ui / 40 * 1e12:.3f}p {stop * 1e9:.4f}n 0 {ui / 25 * 1e12:.3f}p"
    if case.vdd_absent:
        stop = VHV_RAMP + case.bits * ui
        analysis = f".tran 1n {stop * 1e9:.4f}n 0 5n"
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

{analysis}
.control
set num_threads=1
run
{chr(10).join(pairs_lines)}
echo stress_done
.endc
.end
"""


def lane_deck(settings, bits, codes, pairs_lines):
    times = lane.timing(settings, bits)
    text = lane.deck(settings, bits, times, codes)
    head, end = text.rsplit(".endc", 1)
    return head + "\n".join(pairs_lines) + "\necho stress_done\n.endc" + end


# RUN

def _lane_devices(settings, deck_text):
    netlist = Path(settings["netlist"]).read_text() + "\n" + (ROOT / "circuits/tx_lane.sp").read_text()
    circuits = parse_subcircuits(netlist)
    return expand(circuits, top_instances(deck_text, ["xlane"]))


def _driver_devices(settings, deck_text):
    circuits = parse_subcircuits(Path(settings["netlist"]).read_text())
    return expand(circuits, top_instances(deck_text, DRIVER_END))


def run_cases(settings, cases, with_lane):
    """Write and run every case; returns the worst of each kind, the forward peak, a report and the CPU seconds."""
    folder = settings["dir"]
    characterise.prepare_folder(folder)
    prbs = stimulus.prbs7_line_bits(32, 0, 0)[:127]
    lane_bits = stimulus.prbs7_line_bits(LANE_NIBBLES, 0, 2)

    # DECKS
    # Device lists come from the deck as written, so a new device is measured with no edit here.
    decks = {}
    if with_lane:
        text = lane_deck(settings, lane_bits, LANE_CODES, [])
        pairs, found = quantities(_lane_devices(settings, text))
        decks["lane_prbs7"] = (pairs, found, lane_deck(settings, lane_bits, LANE_CODES, control_lines(pairs)))
    for case in cases:
        text = driver_deck(settings, case, prbs, [])
        pairs, found = quantities(_driver_devices(settings, text))
        decks[case.name] = (pairs, found, driver_deck(settings, case, prbs, control_lines(pairs)))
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
    (folder / "stress.json").write_text(json.dumps(report, indent=1))
    return totals, forward, report, sum(seconds.values())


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
    """Peaks of a finished driver-end case, read again from its deck, netlist and log."""
    run_folder = Path(run_folder)
    deck, log, netlist = (run_folder / f"{name}.sp", run_folder / f"{name}.log", run_folder / "cells.spice")
    for path in (deck, log, netlist):
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
    pairs, found = quantities(_driver_devices({"netlist": netlist}, deck.read_text()))
    values = read_pairs(log.read_text(errors="replace"), len(pairs))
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
    sweep = os.environ.get("KAMRAIL_C2_SWEEP")
    if sweep:
        # Design sweep for the C2 default, outside CI: every code at FFE 0 and 10
        cases = [Case(f"ffe{ffe}_c2_{code}", ffe, ((code, 0),), 0, False, 127) for code in range(8) for ffe in (0, 10)]
        totals, forward, report, seconds = run_cases(settings, cases, with_lane=False)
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
    print(f"c2_code = {C2_CODE}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--summary":
            summary(sys.argv[2])
        else:
            main()
    except (ValueError, RuntimeError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
