import math
import os
import re
import time
from pathlib import Path

import numpy as np

from kamrail import characterise, dcc
from kamrail.draws import KIT_DRAWS
from kamrail.dcc import (CLK100, EDGE_WINDOW, HORIZON, LOGIC_OHMS, Q_DELAY, SENSOR_TAUS, Ngspice,
                         SimulationError, cpu_seconds, expected_code, next_edge, prepare_folder, read_q, rising_edge,
                         settings_from_environment)
from kamrail.measure import crossings, high_minus_low

# SEEDS
# The clock path and the sensor behind the swap are separate decks, so each draws from its own list of seeds. With
# one seed, the back deck's devices would reuse the numbers of the clock path's first devices.
TOTAL_SEEDS = tuple(range(1, 26))
SHARE_SEEDS = tuple(range(101, 106))
BACK_SEED_OFFSET = 5000

# Kit model sections, by corner file
SECTIONS = {"cornerMOSlv.lib": ("mos", ("tt", "ss", "ff", "sf", "fs")),
            "cornerMOShv.lib": ("mos", ("tt", "ss", "ff", "sf", "fs")),
            "cornerRES.lib": ("res", ("typ", "bcs", "wcs")),
            "cornerCAP.lib": ("cap", ("typ", "bcs", "wcs")),
            "cornerHBT.lib": ("hbt", ("typ", "bcs", "wcs")),
            "cornerDIO.lib": ("dio", ("tt", "ss", "ff"))}
NO_MISMATCH = ("dio",)    # the kit gives its diodes no mismatch section

# Blocks of the bench
BENCH_CELLS = ("dcc_adjust", "clkbuf", "mux21", "clkdiv_front", "duty_sense", "strongarm")
SHARE_BLOCKS = {"dcc_adjust": ("dcc_adjust",), "clkbuf": ("clkbuf", "mux21", "clkdiv_front"),
                "duty_sense": ("duty_sense",), "strongarm": ("strongarm",)}
CLOCK_CELLS = ("dcc_adjust", "clkbuf", "mux21", "clkdiv_front", "duty_sense")
BACK_CELLS = ("duty_sense", "strongarm")
SWAP_INPUTS = ("midp", "midn")   # first section outputs, just ahead of the chop swap

# Clock path deck
NOMINAL_SETTLE = 140e-9     # DAC loop from the operating point, where the clock stands still
CLOCK_SETTLE = 50e-9        # DAC loop from the held state
LOOP_NODES = ("amp_zero", "amp_out", "vcell", "loop_high", "loop_low")   # the DAC loop, held at the start of a sample
CLOCK_STEP = 50e-12
CODE_SETTLE = 50e-9         # sensor front after the code step of the run without mismatch
GAIN_CODES = 2              # code step over which sensor gain and trim step are read
WINDOW_PERIODS = 4

# Trip search behind the swap
BACK_STEP = 100e-12         # no 400 MHz clock in this deck; the comparator's edges set the step
SPAN = 128e-3               # largest trip, ahead of the swap, that the search can find
DECISIONS = 11              # bisection steps, 0.125 mV at the end
NEAR_SPAN = 1.5e-3          # chop-high bracket about the mirror of the chop-low trip
NEAR_DECISIONS = 5          # 0.09 mV
RESIDUAL = 80e-6            # of a step left when q is read
CHOP_STEP = 3.5e-3          # a change of chop counts as a step of about one LSB, as in the dcc bench
MIN_BACK_GAIN = 0.3         # avgp - avgn against the forced difference, a check that the force reaches the swap


# HEADER

def model_headers(text):
    """The corner's header without mismatch and with the kit's mismatch sections.

    Every .lib line must name a corner file and section of the kit that are
    known here, so a new corner cannot silently run without mismatch. The
    header's seed option is dropped, because it would override setseed.
    """
    nominal, drawn = [], []
    families = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            if len(words) != 3:
                raise ValueError(f"unread model line {line!r}")
            path, section = words[1].strip("'\""), words[2]
            name = Path(path).name
            if name not in SECTIONS:
                raise ValueError(f"no mismatch section known for {name} ({line!r})")
            family, corners = SECTIONS[name]
            found = re.fullmatch(rf"{family}_(\w+?)(_mismatch)?", section)
            if not found or found[1] not in corners or (found[2] and family in NO_MISMATCH):
                raise ValueError(f"unknown section {section} of {name}")
            base = f"{family}_{found[1]}"
            families.add(family)
            nominal.append(f".lib {path} {base}")
            drawn.append(f".lib {path} {base}" + ("" if family in NO_MISMATCH else "_mismatch"))
        elif words and words[0].lower().startswith(".option"):
            kept = [word for word in words[1:] if not word.lower().startswith("seed=")]
            if kept:
                nominal.append(" ".join([words[0]] + kept))
                drawn.append(" ".join([words[0]] + kept))
        else:
            nominal.append(line)
            drawn.append(line)
    for family in ("mos", "res", "cap"):
        if family not in families:
            raise ValueError(f"the header loads no {family} section")
    return "\n".join(nominal) + "\n", "\n".join(drawn) + "\n"


# NETLIST COPY

def _logical_lines(lines):
    """Index lists of the physical lines that make up each card, continuations included."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def _instance_model(card):
    """Model or subcircuit name of an x instance, the last field that is no parameter."""
    card = re.split(r"[;$]", card, maxsplit=1)[0]
    fields = [field for field in re.sub(r"\{[^}]*\}|'[^']*'", "0", card).replace("+", " ").split()
              if "=" not in field]
    return fields[-1]


def _cells(lines):
    """For every .subckt, the card groups of its x instances with their model names."""
    cells = {}
    name = None
    for group in _logical_lines(lines):
        card = " ".join(lines[index] for index in group)
        words = re.split(r"[;$]", card, maxsplit=1)[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            name = words[1]
            cells[name] = []
        elif first == ".ends":
            name = None
        elif name is not None and first.startswith("x"):
            cells[name].append((group, _instance_model(card)))
    return cells


def _hierarchy(cells, cell):
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    found = {cell}
    for _, model in cells[cell]:
        if model in cells:
            found |= _hierarchy(cells, model)
        elif model not in KIT_DRAWS:
            raise ValueError(f"{cell}: {model} is neither a subcircuit nor a kit device with mismatch")
    return found


def switch_off(text, drawn):
    """The netlist with mm_ok=0 on every kit device of the bench's cells outside the drawn ones.

    Returns the text and the number of devices switched off. A cell that is
    not the bench's, or a subcircuit that a drawn and another cell share,
    raises.
    """
    unknown = [cell for cell in drawn if cell not in BENCH_CELLS]
    if unknown:
        raise ValueError(f"{', '.join(unknown)} is no cell of the mismatch bench")
    lines = text.splitlines()
    cells = _cells(lines)
    kept = set().union(*(_hierarchy(cells, cell) for cell in drawn))
    off = set().union(*(_hierarchy(cells, cell) for cell in BENCH_CELLS if cell not in drawn))
    if kept & off:
        raise ValueError(f"subcircuit {sorted(kept & off)[0]} is shared by a drawn and another cell")
    count = 0
    for cell in sorted(off):
        for group, model in cells[cell]:
            if model not in KIT_DRAWS:
                continue
            last = group[-1]
            body, _, comment = lines[last].partition(";")
            body = re.sub(r"\s+mm_ok\s*=\s*\S+", "", body.rstrip())
            lines[last] = f"{body} mm_ok=0" + (f"  ;{comment}" if comment else "")
            for index in group[:-1]:
                lines[index] = re.sub(r"\s+mm_ok\s*=\s*\S+", "", lines[index])
            count += 1
    return "\n".join(lines) + "\n", count


# STATISTICS

def statistics(v, z):
    """Means, standard deviations and correlation of the samples' v and z, in LSB."""
    v = np.asarray(v, dtype=float)
    z = np.asarray(z, dtype=float)
    if v.shape != z.shape or v.ndim != 1:
        raise ValueError("v and z must be equal lists")
    if v.size < 3:
        raise ValueError(f"{v.size} samples, at least three needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(z))):
        raise ValueError("a sample is not a number")
    sigma_v = float(np.std(v, ddof=1))
    sigma_z = float(np.std(z, ddof=1))
    if sigma_v == 0 or sigma_z == 0:
        raise ValueError("a spread of zero: the samples carry no mismatch")
    return {"mean_v_lsb": float(np.mean(v)), "sigma_v_lsb": sigma_v, "mean_z_lsb": float(np.mean(z)),
            "sigma_z_lsb": sigma_z, "correlation_vz": float(np.corrcoef(v, z)[0, 1]),
            "mean_trip_distance_lsb": float(np.mean(2 * np.abs(v))), "samples": v.size,
            "sigma_precision_pct": 100 / math.sqrt(2 * (v.size - 1))}


# CONVERSION TO LSB

def lsb_scale(first, second, codes):
    """Trim step (duty an LSB) and sensor gain (V an LSB) between two readings of the run without mismatch."""
    if not codes > 0:
        raise ValueError("the second code must lie above the first")
    step = (second["duty"] - first["duty"]) / codes
    gain = (second["sense"] - first["sense"]) / codes
    if not step > 0:
        raise ValueError(f"duty falls by {-step * 100:.4f} % a code; it must rise with the code")
    if not gain > 0:
        raise ValueError(f"the sensor output falls by {-gain * 1e3:.4f} mV a code; it must rise with the duty")
    return step, gain


def offsets_lsb(sample, nominal, step, gain):
    """v and the zero's shift z of one sample, and z's clock path and sensor parts, in LSB.

    sample and nominal hold the mux clock's duty and the sensor front's
    output at the fixed code, and the trips ahead of the swap at chop low
    and high. The loop's zero lies where the front's output equals the
    chop-averaged trip, so z = ((m - m0) - (s - s0)) / gain in all.
    """
    v = (sample["trip_high"] - sample["trip_low"]) / (2 * gain)
    duty_shift = sample["duty"] - nominal["duty"]
    front = (sample["sense"] - nominal["sense"]) - gain / step * duty_shift
    behind = (sample["trip_high"] + sample["trip_low"]) / 2 - (nominal["trip_high"] + nominal["trip_low"]) / 2
    z_clock = -duty_shift / step
    z_sensor = (behind - front) / gain
    return v, z_clock + z_sensor, z_clock, z_sensor


# TRIP SEARCH

class TripOutside(ValueError):
    """Every decision of a search was the same."""


def find_trip(decide, span=SPAN, decisions=DECISIONS, centre=0.0):
    """Difference at which decide(difference) goes from 0 to 1, by bisection over centre +- span.

    A search that never sees both decisions raises, since its trip lies
    outside the span.
    """
    low, high = centre - span, centre + span
    seen = set()
    for _ in range(decisions):
        middle = (low + high) / 2
        value = decide(middle)
        if value not in (0, 1):
            raise ValueError(f"decision {value!r} at {middle * 1e3:.3f} mV")
        seen.add(value)
        if value:
            high = middle
        else:
            low = middle
    if seen != {0, 1}:
        raise TripOutside(f"every decision was {seen.pop()}, so the trip lies beyond {centre * 1e3:.2f} "
                          f"+- {span * 1e3:.2f} mV")
    return (low + high) / 2


# WAVEFORMS

def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], linear between samples."""
    if not start < stop or start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def clock_reading(vectors, start, period, periods=WINDOW_PERIODS):
    """Duty of clkp - clkn from its crossings and the mean sensor front output over whole periods from start."""
    t, level, low, midp, midn = (np.asarray(vectors[name], dtype=float)
                                 for name in ("time", "v(clkp)", "v(clkn)", "v(xsense.midp)", "v(xsense.midn)"))
    clock = level - low
    sense = midp - midn
    middle = (midp + midn) / 2
    for name, wave in (("time", t), ("clock", clock), ("sensor", sense)):
        if wave.size != t.size or wave.size < 2 or not np.all(np.isfinite(wave)):
            raise ValueError(f"the {name} waveform is missing, short or not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    stop = start + (periods + 1) * period
    times, directions = crossings(t, clock, start, stop)
    rises = times[directions > 0]
    if rises.size < periods + 1:
        raise ValueError(f"{rises.size} rising crossings from {start * 1e9:.3f} ns, {periods + 1} needed")
    first, last = rises[0], rises[periods]
    difference = high_minus_low(t, clock, first - period / 4, last + period / 4, period)
    loop = {}
    for node in LOOP_NODES:
        wave = np.asarray(vectors[f"v(xdcc.{node})"], dtype=float)
        if wave.size != t.size or not np.all(np.isfinite(wave)):
            raise ValueError(f"the waveform of {node} is missing or not a number")
        loop[node] = window_mean(t, wave, first, last)
    return {"duty": 0.5 + difference / (2 * period), "sense": window_mean(t, sense, first, last),
            "common": window_mean(t, middle, first, last), "clock_level": window_mean(t, level, first, last),
            "loop": loop}


# DECKS

def _driven(net, volts):
    return f"v{net} {net}_src 0 dc {volts:.4f}\nr{net} {net}_src {net} {LOGIC_OHMS}"


def clock_deck(settings, header, netlist, code, period, levels, held=None):
    """The dcc bench's clock path at a fixed code without the comparator, bias outputs from sources.

    held gives the DAC loop's node voltages at which the operating point is
    taken, so that the loop starts near its state with the clock running.
    """
    start = ""
    if held:
        start = ".ic " + " ".join(f"v(xdcc.{node})={volts:.6f}" for node, volts in held.items())
    bias = f"""vbias_clk bias_clk 0 dc {levels['vbn_clk']:.6f}
xrclk bias_clk vbn_clk 0 rppd w=1u l=38u mm_ok=0  ; bias's own filter, 10k and 4 pF
xcclk vbn_clk 0 cap_cmim w=52u l=52u mm_ok=0
cw_vbn_clk vbn_clk 0 80f
vbias_data bias_data 0 dc {levels['vbn_data']:.6f}
rbias_data bias_data vbn_data {dcc.DATA_OHMS}
xcdata vbn_data 0 cap_cmim w=36u l=36u mm_ok=0
cw_vbn_data vbn_data 0 200f"""
    divider = "xfront clkp clkn clk400c vbn_clk vdd 0 clkdiv_front"
    paths = dict(settings, header=header, netlist=netlist)
    lines = dcc._clock_path(paths, code, period, bias, divider).splitlines()
    comparator = [line for line in lines if line.split()[:1] in (["xcompare"], ["cq"])]
    if len(comparator) != 2:
        raise ValueError("the dcc bench's clock path no longer holds one comparator and its load")
    path = "\n".join(line for line in lines if line not in comparator)
    return f"""kamrail mismatch clock path
{path}
* The comparator is left out, because this deck reads only the sensor front.
{start}

.options klu
.tran 10p {HORIZON * 1e9:.4f}n 0 {CLOCK_STEP * 1e12:g}p
.end
"""


def back_deck(settings, corner, header, netlist, period, common, clock_level):
    """duty_sense and strongarm with the first section outputs forced ahead of the chop swap."""
    vdd = settings["vdd"]
    return f"""kamrail mismatch sensor behind the chop swap
.include "{header}"
.include "{netlist}"

* SUPPLY
vdds vdd_board 0 {vdd}
lbond_vdd vdd_board vdd 1n

* SENSOR INPUTS
* The limiter sits balanced at the mux clock's mean level. Its outputs no longer reach the swap, because sources
* hold the first section's outputs, and the search alters their difference about the lane's common level.
vclkp clkp 0 dc {clock_level:.4f}
vclkn clkn 0 dc {clock_level:.4f}
vmidp xsense.midp 0 dc {common:.6f}
vmidn xsense.midn 0 dc {common:.6f}
{_driven("chop", 0)}
{_driven("half", 0)}

* SENSOR AND COMPARATOR
xsense clkp clkn chop half avgp avgn vdd 0 duty_sense
xcompare avgp avgn clk100 q vdd 0 strongarm
cq q 0 {dcc.SYNCHRONISER_FARADS}
{dcc.comparator_clock(corner, vdd, period)}

.options klu
.tran 10p {HORIZON * 1e9:.4f}n 0 {BACK_STEP * 1e12:g}p
.end
"""


def check_nodes(netlist_text, cell, nodes):
    """Nodes that a deck forces or holds must exist in the cell, or ngspice would make a node of their own."""
    body = None
    for line in netlist_text.splitlines():
        words = re.split(r"[;$]", line, maxsplit=1)[0].split()
        if words[:2] == [".subckt", cell]:
            body = set()
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None:
            body |= set(words)
    if body is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    missing = [node for node in nodes if node not in body]
    if missing:
        raise ValueError(f"{cell} has no node {', '.join(missing)}")


# BENCHES

class ClockPath:
    """The clock path deck of one sample, read at the fixed code."""

    SAVED = ["v(clkp)", "v(clkn)", "v(xsense.midp)", "v(xsense.midn)"] + [f"v(xdcc.{node})" for node in LOOP_NODES]

    def __init__(self, spice, deck_path, seed, period, vdd):
        self.spice = spice
        self.period = period
        self.vdd = vdd
        self.now = 0.0
        self.started = False
        if seed is not None:
            spice.command(f"setseed {seed}")
        spice.command(f"source {deck_path}")
        spice.command("save " + " ".join(self.SAVED))

    def _run_to(self, when):
        self.now = self.spice.run_until(when, first=not self.started)
        self.started = True

    def read(self, wait):
        start = self.now + wait
        self._run_to(start + (WINDOW_PERIODS + 2) * self.period)
        vectors = {name: self.spice.vector(name) for name in ["time"] + self.SAVED}
        return clock_reading(vectors, start, self.period)

    def set_code(self, code, old):
        for bit in range(6):
            if (code >> bit) & 1 != (old >> bit) & 1:
                self.spice.command(f"alter vcode{bit} dc = {((code >> bit) & 1) * self.vdd:.4f}")


class BehindSwap:
    """The back deck of one sample: trips of the comparator, chop low and high, in V ahead of the swap."""

    SAVED = ["v(clk100)", "v(q)", "v(avgp)", "v(avgn)"]

    def __init__(self, spice, deck_path, seed, corner, vdd, period, common):
        self.spice = spice
        self.corner = corner
        self.vdd = vdd
        self.word_period = 4 * period
        self.common = common
        self.taus = SENSOR_TAUS[corner][2:]   # buffer output and last section
        self.difference = 0.0
        self.chop = 0
        self.changed_at = 0.0
        self.jump = 0.0
        self.now = 0.0
        self.started = False
        self.trace = []
        if seed is not None:
            spice.command(f"setseed {seed}")
        spice.command(f"source {deck_path}")
        spice.command("save " + " ".join(self.SAVED))

    def decide(self, chop, difference):
        jump = abs(difference - self.difference)
        if chop != self.chop:
            jump = abs(difference + self.difference) + CHOP_STEP
            self.spice.command(f"alter vchop dc = {chop * self.vdd:.4f}")
        if difference != self.difference:
            self.spice.command(f"alter vmidp dc = {self.common + difference / 2:.7f}")
            self.spice.command(f"alter vmidn dc = {self.common - difference / 2:.7f}")
        if jump > 0 and self.started:
            self.changed_at, self.jump = self.now, jump
        self.difference, self.chop = difference, chop

        wait = characterise.settle_time(self.taus, RESIDUAL / self.jump) if self.jump > RESIDUAL else 0.0
        predicted = next_edge(max(self.now, self.changed_at + wait), CLK100[self.corner][0], self.word_period)
        if self.now < predicted + Q_DELAY:
            self.now = self.spice.run_until(predicted + Q_DELAY + EDGE_WINDOW, first=not self.started)
            self.started = True
        t = self.spice.vector("time")
        edge = rising_edge(t, self.spice.vector("v(clk100)"), predicted, EDGE_WINDOW, self.vdd)
        q = read_q(t, self.spice.vector("v(q)"), edge + Q_DELAY, self.vdd)
        output = float(np.interp(edge, t, self.spice.vector("v(avgp)") - self.spice.vector("v(avgn)")))
        self.trace.append((chop, difference, q, output))
        return q ^ chop

    def trips(self):
        """Chop low over the whole span, then chop high near minus that trip, or over the whole span if it is not there.

        Chop reverses the offset behind the swap, so the two trips lie near
        opposite values unless the stages there have an unchopped offset.
        """
        low = find_trip(lambda difference: self.decide(0, difference))
        try:
            high = find_trip(lambda difference: self.decide(1, difference), NEAR_SPAN, NEAR_DECISIONS, -low)
        except TripOutside:
            high = find_trip(lambda difference: self.decide(1, difference))
        check_back_gain(self.trace)
        return low, high


def check_back_gain(trace):
    """The sensor output must follow the forced difference at each chop setting, with opposite signs."""
    slopes = []
    for chop in (0, 1):
        points = np.array([(difference, output) for setting, difference, _, output in trace if setting == chop])
        if len(points) < 3 or np.ptp(points[:, 0]) == 0:
            raise ValueError(f"too few decisions at chop {chop} to check the forced difference")
        slopes.append(np.polyfit(points[:, 0], points[:, 1], 1)[0])
    if not (min(abs(slope) for slope in slopes) > MIN_BACK_GAIN and slopes[0] * slopes[1] < 0):
        raise ValueError(f"the sensor output moves {slopes[0]:.3f} and {slopes[1]:.3f} V a volt at chop low and high; "
                         f"the forced difference does not reach the swap")


# RUN

def run_clock(spice, folder, name, settings, header, netlist, code, period, levels, seed, held=None, gain_codes=0):
    path = folder / f"{name}.sp"
    path.write_text(clock_deck(settings, header, netlist, code, period, levels, held))
    bench = ClockPath(spice, path, seed, period, settings["vdd"])
    readings = [bench.read(CLOCK_SETTLE if held else NOMINAL_SETTLE)]
    if gain_codes:
        bench.set_code(code + gain_codes, code)
        readings.append(bench.read(CODE_SETTLE))
    spice.command("remcirc")
    spice.command("destroy all")
    return readings


def run_back(spice, folder, name, settings, corner, header, netlist, period, reading, seed):
    path = folder / f"{name}.sp"
    path.write_text(back_deck(settings, corner, header, netlist, period, reading["common"], reading["clock_level"]))
    bench = BehindSwap(spice, path, seed, corner, settings["vdd"], period, reading["common"])
    try:
        low, high = bench.trips()
    finally:
        rows = [f"{chop} {difference * 1e3:.4f} {q} {output * 1e3:.4f}" for chop, difference, q, output in bench.trace]
        (folder / f"{name}.txt").write_text("chop forced_mv q output_mv\n" + "\n".join(rows) + "\n")
    spice.command("remcirc")
    spice.command("destroy all")
    return {"trip_low": low, "trip_high": high}


def main():
    settings = settings_from_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CLK100 or corner not in SENSOR_TAUS:
        raise SystemExit(f"no comparator clock or sensor timing for corner {corner!r}")
    folder = settings["dir"].resolve()
    started = time.time()
    prepare_folder(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    os.chdir(folder)

    # MODELS AND NETLIST COPIES
    nominal_text, drawn_text = model_headers(Path(settings["header"]).read_text())
    nominal_header, drawn_header = folder / "nominal.lib", folder / "mismatch.lib"
    nominal_header.write_text(nominal_text)
    drawn_header.write_text(drawn_text)
    netlist_text = Path(settings["netlist"]).read_text()
    check_nodes(netlist_text, "duty_sense", SWAP_INPUTS)
    check_nodes(netlist_text, "dcc_adjust", LOOP_NODES)
    netlist = folder / "netlist.sp"
    netlist.write_text(switch_off(netlist_text, BENCH_CELLS)[0])
    copies = {}
    for block, cells in SHARE_BLOCKS.items():
        copies[block] = folder / f"netlist_{block}.sp"
        text, count = switch_off(netlist_text, cells)
        if count == 0:
            raise ValueError(f"the copy for {block} switches no device off")
        copies[block].write_text(text)

    period = 2e-9 / settings["bitrate_gbps"]
    code = expected_code(settings["duty_error"])
    levels, _ = dcc.bias_levels(dict(settings, header=nominal_header), code, period, folder)
    spice = Ngspice(folder / "mismatch.log")

    # RUN WITHOUT MISMATCH
    # The long run gives the loop's levels, the gain and the step. Every sample is read against the reference run,
    # which starts from the same held levels and is read at the same time, so that what is left of the loop's
    # settling cancels.
    try:
        first, second = run_clock(spice, folder, "clock_nominal", settings, nominal_header, netlist, code, period,
                                  levels, None, gain_codes=GAIN_CODES)
        reference = run_clock(spice, folder, "clock_reference", settings, nominal_header, netlist, code, period,
                              levels, None, first["loop"])[0]
        back = run_back(spice, folder, "back_nominal", settings, corner, nominal_header, netlist, period, first, None)
    except (SimulationError, ValueError):
        spice.write_log()
        raise
    step, gain = lsb_scale(first, second, GAIN_CODES)
    nominal = dict(reference, **back)
    print(f"code = {code}")
    print(f"trim_step_pct_per_lsb = {step * 100:.4f}")
    print(f"sensor_gain_mv_per_lsb = {gain * 1e3:.4f}")
    print(f"duty_nominal_pct = {nominal['duty'] * 100:.4f}")
    print(f"v_nominal_lsb = {(back['trip_high'] - back['trip_low']) / (2 * gain):.4f}")

    # SAMPLES
    def sample(name, netlist_path, seed, clock=True, behind=True):
        reading = run_clock(spice, folder, f"clock_{name}", settings, drawn_header, netlist_path, code, period,
                            levels, seed, first["loop"])[0] if clock else reference
        trips = run_back(spice, folder, f"back_{name}", settings, corner, drawn_header, netlist_path, period,
                         first, seed + BACK_SEED_OFFSET) if behind else back
        return offsets_lsb(dict(reading, **trips), nominal, step, gain)

    rows = ["sample seed v_lsb z_lsb z_clock_lsb z_sensor_lsb cpu_s"]
    results = []
    try:
        for seed in TOTAL_SEEDS:
            results.append(sample(f"{seed}", netlist, seed))
            rows.append(f"all {seed} " + " ".join(f"{value:.4f}" for value in results[-1]) + f" {cpu_seconds():.1f}")
        shares = {}
        for block, cells in SHARE_BLOCKS.items():
            clock = any(cell in CLOCK_CELLS for cell in cells)
            behind = any(cell in BACK_CELLS for cell in cells)
            shares[block] = []
            for seed in SHARE_SEEDS:
                shares[block].append(sample(f"{block}_{seed}", copies[block], seed, clock, behind))
                rows.append(f"{block} {seed} " + " ".join(f"{value:.4f}" for value in shares[block][-1])
                            + f" {cpu_seconds():.1f}")
    finally:
        spice.write_log()
        (folder / "samples.txt").write_text("\n".join(rows) + "\n")

    # FIGURES
    v, z, z_clock, z_sensor = (np.array(column) for column in zip(*results))
    figures = statistics(v, z)
    for name in ("sigma_v_lsb", "sigma_z_lsb", "mean_v_lsb", "mean_z_lsb", "correlation_vz", "mean_trip_distance_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"sigma_z_clock_lsb = {np.std(z_clock, ddof=1):.4f}")
    print(f"sigma_z_sensor_lsb = {np.std(z_sensor, ddof=1):.4f}")
    print(f"samples = {figures['samples']}")
    print(f"sigma_precision_pct = {figures['sigma_precision_pct']:.1f}")
    for block, values in shares.items():
        share_v, share_z = (np.array(column) for column in list(zip(*values))[:2])
        print(f"sigma_v_lsb_{block} = {np.std(share_v, ddof=1):.4f}")
        print(f"sigma_z_lsb_{block} = {np.std(share_z, ddof=1):.4f}")
    print(f"share_samples = {len(SHARE_SEEDS)}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
