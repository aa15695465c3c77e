"""Trim range, half step and clkbuf swing of the clock path and the duty sensor at the four crossed corners."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from kamrail import characterise, measure
from kamrail.characterise import CODES, duty_in_window
from kamrail.dcc import clock_source
from kamrail.model import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent

CROSSINGS = ("ss_cold", "ff_hot", "ff_wcs", "ss_bcs")
PARALLEL = 2
BITRATE_GBPS = 0.8
TABLE_DUTY_ERROR = 0.15
TABLE_VARIABLE = "KAMRAIL_CROSSED_TABLE"   # set by make crossed-table: write the table there instead

# Range decks, in bench periods. Every figure is the mean over the last WINDOW periods of a hold, and
# the WINDOW periods before must agree with it to within a drift limit. The holds cover the sensor's own
# start and its settling after the jump to code 63 at the cold crossings, where it is slowest.
MIDDLE_PERIODS = 64
HIGH_PERIODS = 100
LOW_PERIODS = 80
WINDOW = 16
HALF_DRIFT_LSB = 0.02
LEVEL_DRIFT_LSB = 0.5
DUTY_DRIFT = 2e-4
STEPS = (10e-12, 35e-12)   # print step and largest step, those of the characterisation's clock deck
SWEEP_START = 80           # bench periods at code 0 ahead of the sweep, for the DAC loop and the sensor to settle
CODE_PHASE = -0.03         # code changes just ahead of a bench rising edge, away from every output crossing
RESET_RELEASE = 2.75       # mid low phase


class CrossedError(ValueError):
    pass


# CORNER HEADERS

def header_path(name, root=ROOT):
    return Path(root) / "benches" / "unit" / f"header_{name}.spice"


def header_levels(path):
    """vdd and vhv of a corner header, each given exactly once as .param NAME=VALUE."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"{path}: no such header")
    text = path.read_text()
    levels = {}
    for name in ("vdd", "vhv"):
        found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise CrossedError(f"{path}: {len(found)} definitions of {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise CrossedError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not 0 < value < 10:
            raise CrossedError(f"{path}: {name} = {value} V is not a supply")
        levels[name] = value
    return levels


def crossing_settings(name, netlist, duty_error=0.0, root=ROOT):
    header = header_path(name, root)
    levels = header_levels(header)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CrossedError(f"{netlist}: no such netlist")
    return {"corner": name, "header": header.resolve(), "netlist": netlist.resolve(),
            "duty_error": duty_error, "bitrate_gbps": BITRATE_GBPS, **levels}


# DECKS

def gray(index):
    return index ^ (index >> 1)


def sweep_timing():
    """Every code held two periods in Gray order, so one bit moves at a time; the second period is read."""
    period = 2e-9 / BITRATE_GBPS
    starts = (SWEEP_START + CODE_PHASE + 2 * np.arange(CODES)) * period
    return {"period": period, "codes": [gray(slot) for slot in range(CODES)], "starts": starts,
            "windows": starts + period, "stop": starts[-1] + 2.1 * period}


def range_timing():
    """Hold ends of the two range decks: code 32 then 63 in one, code 0 alone in the other."""
    period = 2e-9 / BITRATE_GBPS
    middle = MIDDLE_PERIODS * period
    return {"period": period, "middle": middle, "high": middle + HIGH_PERIODS * period,
            "low": LOW_PERIODS * period, "tail": 0.1 * period}


def _bits(codes, starts, vdd):
    lines = []
    for bit in range(6):
        changes = [(start, (code >> bit) & 1) for start, code in zip(starts, codes)]
        lines.append(characterise._steps(f"code{bit}", f"code{bit}", changes[1:], changes[0][1], vdd,
                                         characterise.LOGIC_OHMS))
    return "\n".join(lines)


def _deck(title, settings, period, codes, probes, stop, vectors, output, drv_en=1, copy=False, reset=None):
    """Clock path from a bench clock through dcc_adjust and clkbuf, with every load that clkbuf drives in
    the lane and chop and half low; with copy, also a copy of the sensor with half high.

    drv_en is held, so bias_outputs stand for bias. With reset, the (time,
    level) changes of rst, the whole clkdiv runs; without, clkdiv_front
    stands for it.
    """
    copy_text = f"""

* SENSOR COPY WITH HALF HIGH
* An ideal copy of the clock feeds it, so it does not load clkbuf. Both sensors start from the same operating
* point and see the same clock, so their difference is the half step from the start.
{characterise._tie("half_copy", 1)}
ecopy_p copy_p 0 clkp 0 1
ecopy_n copy_n 0 clkn 0 1
xsense_copy copy_p copy_n chop half_copy copy_avgp copy_avgn vdd 0 duty_sense""" if copy else ""
    duty = 0.5 + settings["duty_error"]
    clock = "\n".join(["* Both sides start at the mid level, so the sensor starts near its average.",
                       clock_source("ckp", period, duty, 1.2, 0.8), clock_source("ckn", period, duty, 0.8, 1.2)])
    if reset:
        codes += "\n" + characterise._steps("rst", "rst", reset, 1, settings["vdd"], characterise.LOGIC_OHMS)
    path = characterise.clock_path(settings, clock, codes, drv_en, full_bias=False, divider=bool(reset))

    return f"""kamrail crossed bench: {title}
{characterise._includes(settings)}

{path}{copy_text}

{characterise._control(probes, stop, *STEPS, vectors, output)}"""


def sweep_deck(settings, timing, name):
    """Duty of the mux clock at all 64 codes in one transient, with drv_en low as in training."""
    return _deck("trim sweep", settings, timing["period"],
                 _bits(timing["codes"], timing["starts"], settings["vdd"]),
                 ["let dclk = v(clkp) - v(clkn)"], timing["stop"], ["dclk"], name + ".dat", drv_en=0)


def high_deck(settings, timing, name):
    """Code 32 and then code 63, with both sensors on the clock.

    The divider's toggles ring vdd and so add to clkbuf's swing, which is read
    at code 32. The divider runs until then and is held in reset one period
    after the change to code 63, so its last edges fall outside the swing's
    window, and no figure at code 63 depends on its supply current.
    """
    period = timing["period"]
    change = timing["middle"] + CODE_PHASE * period
    codes = _bits([32, CODES - 1], [0.0, change], settings["vdd"])
    probes = ["let dclk = v(clkp) - v(clkn)", "let sensed = v(avgp) - v(avgn)",
              "let half_step = v(copy_avgp) - v(copy_avgn) - sensed"]
    return _deck("code 32 and 63, duty sensor and clkbuf levels", settings, period, codes, probes,
                 timing["high"] + timing["tail"], ["v(clkp)", "v(clkn)", "dclk", "sensed", "half_step"],
                 name + ".dat", copy=True, reset=[(RESET_RELEASE * period, 0), (change + period, 1)])


def low_deck(settings, timing, name):
    """Code 0 from the start, long enough for the sensor's load on clkbuf to settle."""
    codes = _bits([0], [0.0], settings["vdd"])
    return _deck("code 0", settings, timing["period"], codes, ["let dclk = v(clkp) - v(clkn)"],
                 timing["low"] + timing["tail"], ["dclk"], name + ".dat")


# MEASUREMENTS

def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], linear between samples."""
    t, v = measure.check_waveform(t, v)
    if not stop > start:
        raise CrossedError("a window must end after it starts")
    if start < t[0] or stop > t[-1]:
        raise CrossedError(f"window {start:.6g} s to {stop:.6g} s is not inside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def window_swing(t, v, start, stop):
    """Peak-to-peak of v over [start, stop]."""
    t, v = measure.check_waveform(t, v)
    if not stop > start or start < t[0] or stop > t[-1]:
        raise CrossedError(f"window {start:.6g} s to {stop:.6g} s is not inside the waveform")
    inside = (t >= start) & (t <= stop)
    values = np.concatenate((v[inside], np.interp([start, stop], t, v)))
    return float(values.max() - values.min())


def mean_duty(t, v, start, periods, period):
    """Mean high fraction of a clock over whole periods from start."""
    return float(np.mean([duty_in_window(t, v, start + k * period, period) for k in range(periods)]))


def settled(values, limit, what):
    """The last of two successive window readings, which must agree to within limit."""
    before, last = values
    if not (math.isfinite(before) and math.isfinite(last)):
        raise CrossedError(f"{what} is not a number")
    if not abs(last - before) <= limit:
        raise CrossedError(f"{what} still moves by {abs(last - before):.4g} over its last {WINDOW} periods, "
                           f"more than {limit:.4g}")
    return last


def windows(reader, end, period):
    """reader(start, stop) over the two WINDOW-period windows that end at end, earlier one first."""
    return (reader(end - 2 * WINDOW * period, end - WINDOW * period), reader(end - WINDOW * period, end))


def crossing_figures(duties, levels, half_v):
    """Range, mean step, gain, LSB and half step from the settled readings.

    duties gives the mux clock's duty at codes 0, 32 and 63, levels the sensor
    output in V at codes 32 and 63 with half low, half_v the half step at code
    32. The ranges are positive when code 0 lowers and code 63 raises the
    duty. The LSB is the gain times the mean step. Every figure keeps its sign.
    """
    for code in (0, 32, 63):
        if code not in duties or not 0 < duties[code] < 1:
            raise CrossedError(f"no duty at code {code}")
    for code in (32, 63):
        if code not in levels or not math.isfinite(levels[code]):
            raise CrossedError(f"no sensor level at code {code}")
    if not math.isfinite(half_v):
        raise CrossedError("no half step")
    span = duties[63] - duties[32]
    if abs(span) < 1e-3:
        raise CrossedError(f"codes 32 and 63 give nearly the same duty ({duties[32]:.4f}, {duties[63]:.4f})")
    step_pct = 100 * (duties[63] - duties[0]) / (CODES - 1)
    gain_mv = (levels[63] - levels[32]) * 1e3 / (100 * span)
    lsb_mv = gain_mv * step_pct
    if lsb_mv == 0:
        raise CrossedError("the LSB is zero")
    return {"range_low_pct": 100 * (duties[32] - duties[0]), "range_high_pct": 100 * span,
            "step_pct": step_pct, "gain_mv": gain_mv, "lsb_mv": lsb_mv, "half_mv": half_v * 1e3,
            "half_lsb": half_v * 1e3 / lsb_mv}


def read_crossing(high, low, timing):
    """Figures of one crossing from the waveforms of its two range decks; a reading that still moves raises."""
    period = timing["period"]

    def duty_reader(wave):
        return lambda start, stop: mean_duty(wave["t"], wave["dclk"], start, WINDOW, period)

    def mean_reader(wave, name):
        return lambda start, stop: window_mean(wave["t"], wave[name], start, stop)

    raw = {32: windows(duty_reader(high), timing["middle"], period),
           63: windows(duty_reader(high), timing["high"], period),
           0: windows(duty_reader(low), timing["low"], period)}
    duties = {code: settled(values, DUTY_DRIFT, f"the duty at code {code}") for code, values in raw.items()}
    sensed = {32: windows(mean_reader(high, "sensed"), timing["middle"], period),
              63: windows(mean_reader(high, "sensed"), timing["high"], period)}
    half = windows(mean_reader(high, "half_step"), timing["middle"], period)

    figures = crossing_figures(duties, {code: values[1] for code, values in sensed.items()}, half[1])
    lsb = abs(figures["lsb_mv"]) * 1e-3
    for code, values in sensed.items():
        settled(values, LEVEL_DRIFT_LSB * lsb, f"the sensor level at code {code}")
    settled(half, HALF_DRIFT_LSB * lsb, "the half step")

    start = timing["middle"] - WINDOW * period
    figures["swing_v"] = min(window_swing(high["t"], high["v(clkp)"], start, timing["middle"]),
                             window_swing(high["t"], high["v(clkn)"], start, timing["middle"]))
    figures["duty_code32"] = duties[32]
    return figures


def trim_range(table):
    """Range each side of code 32 and mean step of a trim table, in % of duty, signed as in crossing_figures."""
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise CrossedError(f"a trim table holds {CODES} finite duties")
    if np.any((table <= 0) | (table >= 1)):
        raise CrossedError("a duty of the trim table is not a fraction of the period")
    return 100 * (table[32] - table[0]), 100 * (table[63] - table[32]), 100 * (table[63] - table[0]) / (CODES - 1)


def table_of(wave, timing):
    """Duty at each code, from the read period of its slot."""
    table = np.full(CODES, np.nan)
    for code, start in zip(timing["codes"], timing["windows"]):
        table[code] = duty_in_window(wave["t"], wave["dclk"], start, timing["period"])
    if np.any(np.isnan(table)):
        raise CrossedError("the sweep leaves a code without a duty")
    return table


def widest(tables):
    """Name of the table with the largest span from code 0 to code 63."""
    if not tables:
        raise CrossedError("no trim tables")
    spans = {name: trim_range(table)[0] + trim_range(table)[1] for name, table in tables.items()}
    return max(spans, key=spans.get)


# TABLE FILE

def write_table(path, name, table, duty_error, command):
    low, high, _ = trim_range(table)
    lines = [f"# Generated by {command}: the mux clock's duty at each trim code, clock path on transistors at "
             f"{name} with {duty_error * 100:+.0f}% input duty error",
             f"# Widest of the crossings {', '.join(CROSSINGS)}: {low:.2f}% below and {high:.2f}% above code 32",
             f"corner {name}",
             f"duty_error {duty_error:.4f}",
             "duty_table " + " ".join(f"{value:.6f}" for value in table)]
    Path(path).write_text("\n".join(lines) + "\n")


# RUNS

def run(netlist, folder, crossings=CROSSINGS):
    folder = Path(folder)
    characterise.prepare_folder(folder)
    timing = range_timing()
    decks = []
    for name in crossings:
        settings = crossing_settings(name, netlist)
        (folder / f"{name}_high.sp").write_text(high_deck(settings, timing, f"{name}_high"))
        (folder / f"{name}_low.sp").write_text(low_deck(settings, timing, f"{name}_low"))
        decks += [f"{name}_high", f"{name}_low"]
    seconds = characterise.run_decks(folder, decks, parallel=PARALLEL)

    # Every crossing is read before any error is raised, so the others still print their figures.
    results, errors = {}, {}
    for name in crossings:
        try:
            high = measure.read_wrdata(folder / f"{name}_high.dat",
                                       ["v(clkp)", "v(clkn)", "dclk", "sensed", "half_step"])
            low = measure.read_wrdata(folder / f"{name}_low.dat", ["dclk"])
            results[name] = read_crossing(high, low, timing)
        except ValueError as error:
            errors[name] = str(error)
            continue
        results[name]["cpu"] = seconds[f"{name}_high"] + seconds[f"{name}_low"]
    return results, errors


def run_tables(netlist, folder, duty_error=TABLE_DUTY_ERROR, crossings=CROSSINGS):
    folder = Path(folder)
    characterise.prepare_folder(folder)
    timings = {}
    for name in crossings:
        settings = crossing_settings(name, netlist, duty_error)
        timings[name] = sweep_timing()
        (folder / f"{name}_table.sp").write_text(sweep_deck(settings, timings[name], f"{name}_table"))
    characterise.run_decks(folder, [f"{name}_table" for name in crossings], parallel=PARALLEL)
    tables = {}
    for name in crossings:
        tables[name] = table_of(measure.read_wrdata(folder / f"{name}_table.dat", ["dclk"]), timings[name])
        check_monotonic(tables[name], name)
    return tables


def check_monotonic(table, name):
    """A trim table must rise with the code; a fall means a deck that had not settled or a broken DAC."""
    falls = np.flatnonzero(np.diff(np.asarray(table)) <= 0)
    if falls.size:
        code = int(falls[0])
        raise CrossedError(f"{name}: the duty falls from code {code} to {code + 1} "
                           f"({table[code]:.4f} to {table[code + 1]:.4f})")


def environment():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_NETLIST") if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set; run this bench through signoff")
    return Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]).resolve()


def main():
    netlist, folder = environment()
    started = time.time()

    # TABLE FOR THE LOGIC BENCH
    table_path = os.environ.get(TABLE_VARIABLE)
    if table_path:
        tables = run_tables(netlist, folder)
        for name, table in tables.items():
            low, high, _ = trim_range(table)
            print(f"table_range_low_pct_{name} = {low:.3f}")
            print(f"table_range_high_pct_{name} = {high:.3f}")
            print(f"table_duty_code0_{name} = {table[0]:.4f}")
        name = widest(tables)
        write_table(table_path, name, tables[name], TABLE_DUTY_ERROR, "make crossed-table")
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        return 0

    results, errors = run(netlist, folder)
    for name, figures in results.items():
        print(f"range_low_pct_{name} = {figures['range_low_pct']:.3f}")
        print(f"range_high_pct_{name} = {figures['range_high_pct']:.3f}")
        print(f"half_step_lsb_{name} = {figures['half_lsb']:.3f}")
        print(f"clkbuf_swing_v_{name} = {figures['swing_v']:.4f}")
        print(f"step_mean_pct_{name} = {figures['step_pct']:.4f}")
        print(f"duty_code32_{name} = {figures['duty_code32']:.4f}")
        print(f"sense_gain_mv_{name} = {figures['gain_mv']:.3f}")
        print(f"lsb_mv_{name} = {figures['lsb_mv']:.3f}")
        print(f"half_step_mv_{name} = {figures['half_mv']:.3f}")
        print(f"cpu_seconds_{name} = {figures['cpu']:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")
    for name, error in errors.items():
        print(f"crossed: {name}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
