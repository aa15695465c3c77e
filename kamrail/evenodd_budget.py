import argparse
import json
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kamrail import characterise, dcc_fit, measure

CORNERS = ("tt", "slow", "fast")
DUTY_ERRORS = (-0.08, 0.08)
BITRATE_GBPS = 0.8
LIMIT_PS = 40.0
NOT_RUN = "not run"

# Budget lines in ps (Kamrail architecture, Clocking and duty correction). The clock path's line holds the
# clkbuf and sensor resistor line (8 ps) and the comparator and ripple line (3 ps), root-sum-squared.
FIXED, SPREAD = "fixed", "3 sigma"
LINES = (
    ("rounding", FIXED, 15.0, "Loop's rounding, trained code against the crossings' zero"),
    ("sensor", FIXED, 3.0, "Sensor's zero against the crossings' zero"),
    ("drv_en", FIXED, 4.0, "drv_en raised after training"),
    ("lane", FIXED, 5.0, "Lane against the model at the trained code"),
    ("clock", SPREAD, math.hypot(8.0, 3.0), "Clock path under mismatch, each sample's rounding taken out"),
    ("mux", SPREAD, 5.0, "Mux and predriver skew under mismatch"),
)
RUN_NAME = re.compile(r"(?P<corner>[a-z]+)(?P<settings>(_(bitrate_gbps|duty_error)_-?\d+(\.\d+)?)*)")
SETTING = re.compile(r"_(bitrate_gbps|duty_error)_(-?\d+(?:\.\d+)?)")
SAMPLE_NAME = re.compile(r"(?P<corner>[a-z]+)(_(bitrate_gbps|duty_error)_-?\d+(\.\d+)?)*_sample_\d+")


class InputError(ValueError):
    pass


class Entry(NamedTuple):
    value: float    # ps, signed for a fixed line
    duty: float     # input duty error of the run, or None for a run that spans both
    detail: str
    source: str     # run folder, as the table names it


# FIGURE LOGS

def read_log(path, required, optional=()):
    try:
        return measure.read_figures(path, required, optional)
    except ValueError as error:
        raise InputError(str(error)) from None


def whole(value, name, path):
    if value != int(value):
        raise InputError(f"{path}: {name} = {value} is not a whole number")
    return int(value)


# RUN FOLDERS

def run_settings(name):
    """Corner, input duty error and bit rate of a run folder named by signoff, or None for another bench's name."""
    match = RUN_NAME.fullmatch(name)
    if not match or match["corner"] not in CORNERS:
        return None
    settings = dict(SETTING.findall(match["settings"]))
    if len(SETTING.findall(match["settings"])) != len(settings):
        return None
    return (match["corner"], float(settings.get("duty_error", 0.0)),
            float(settings.get("bitrate_gbps", BITRATE_GBPS)))


def bench_folders(run, bench):
    """Folders of one bench's runs at +-8 % and 0.8 Gb/s by (corner, duty error); other settings are left out."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return {}
    found = {}
    for path in sorted(folder.iterdir()):
        if not path.is_dir():
            continue
        settings = run_settings(path.name)
        if settings is None:
            raise InputError(f"{path}: not a run folder of the {bench} bench at tt, slow or fast")
        corner, duty, rate = settings
        if duty not in DUTY_ERRORS or rate != BITRATE_GBPS:
            continue
        if (corner, duty) in found:
            raise InputError(f"{path} and {found[(corner, duty)]} are runs of the same setting")
        found[(corner, duty)] = path
    return found


def checked_params(folder, corner, duty):
    params = characterise.read_params(Path(folder) / "model_params.txt")
    if params["corner"] != corner or abs(params["duty_error"] - duty) > 1e-9:
        raise InputError(f"{folder}: model_params.txt is for {params['corner']} at {params['duty_error']:+g}, "
                         f"not {corner} at {duty:+g}")
    return params


def high_duty(params, code, where):
    first = int(params["duty_high_first"])
    table = params["duty_table_high"]
    if not first <= code < first + len(table):
        raise InputError(f"{where}: code {code} lies outside the drv_en-high table, codes {first} to "
                         f"{first + len(table) - 1}")
    return float(table[code - first])


def model_signed_ps(params, code, where):
    """The model's even/odd at a code: (2 duty - 1) period + skew, with the drv_en-high duty."""
    return (2 * high_duty(params, code, where) - 1) * params["period_ps"] + params["skew_ps"]


def low_duty(params, code):
    """drv_en-low duty at a code, interpolated linearly between whole codes."""
    table = params["duty_table"]
    if not 0 <= code <= len(table) - 1:
        raise InputError(f"code {code} lies outside the duty table")
    return float(np.interp(code, np.arange(len(table)), table))


def ps_per_code(params, code):
    """Even/odd step of the drv_en-low table between the two whole codes around code."""
    below = min(int(math.floor(code)), len(params["duty_table"]) - 2)
    return 2 * params["period_ps"] * (low_duty(params, below + 1) - low_duty(params, below))


def check_magnitude(signed, printed, what, where):
    if abs(abs(signed) - printed) > 0.006:
        raise InputError(f"{where}: {what} {signed:+.3f} ps from the parameter file is not the printed "
                         f"{printed:.2f} ps")


# MODEL BENCH: ROUNDING, SENSOR ZERO, DRV_EN STEP

def model_lines(folder, corner, duty, source):
    """The three fixed lines of one model bench run at +-8 %, in ps."""
    log = Path(folder) / "command.log"
    printed = read_log(log, ("dcc_code", "even_odd_ps", "timed_out", "sensor_zero_offset_lsb", "crossing_zero_code"),
                       ("even_odd_signed_ps",))
    if printed["timed_out"] != 0:
        raise InputError(f"{log}: the loop timed out, so the run has no trained code")
    code = whole(printed["dcc_code"], "dcc_code", log)
    params = checked_params(folder, corner, duty)

    zero = characterise.zero_code(params["duty_table"] - 0.5)
    if abs(zero - printed["crossing_zero_code"]) > 0.0006:
        raise InputError(f"{log}: crossing_zero_code {printed['crossing_zero_code']:.3f} is not the table's "
                         f"{zero:.4f}")
    signed = model_signed_ps(params, code, log)
    check_magnitude(signed, printed["even_odd_ps"], "the model's even/odd", log)
    if "even_odd_signed_ps" in printed and abs(signed - printed["even_odd_signed_ps"]) > 0.006:
        raise InputError(f"{log}: even_odd_signed_ps {printed['even_odd_signed_ps']:+.2f} is not the table's "
                         f"{signed:+.3f}")

    rounding = (2 * low_duty(params, code) - 1) * params["period_ps"]
    step = 2 * (high_duty(params, code, log) - low_duty(params, code)) * params["period_ps"]
    offset = printed["sensor_zero_offset_lsb"]
    return {"rounding": Entry(rounding, duty, f"code {code}, {code - zero:+.2f} LSB", source),
            "sensor": Entry(offset * ps_per_code(params, zero), duty, f"{offset:+.3f} LSB", source),
            "drv_en": Entry(step, duty, f"code {code}", source)}


# LANE AGAINST THE MODEL

def lane_fit_ps(folder):
    """The lane's even/odd fitted over its checked PRBS crossings, from lane.dat and lane.json as the lane fits it."""
    folder = Path(folder)
    path = folder / "lane.json"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        summary = json.loads(path.read_text())
        ui, t0, first, last, bits = (summary[key] for key in ("ui", "t0", "first", "last", "bits"))
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: garbled ({error})") from None
    wave = measure.read_wrdata(folder / "lane.dat", ["vdiff"])
    return measure.prbs_even_minus_odd(wave["t"], wave["vdiff"], ui, t0, bits, first, last).even_minus_odd_ps


def lane_line(folder, corner, duty, source):
    """The lane's signed PRBS-fitted even/odd less the model's signed even/odd at the lane's own trained code, in ps.

    Where the lane printed no signed figures, both are computed from the run's files.
    """
    log = Path(folder) / "command.log"
    signed_names = ("even_odd_prbs_signed_ps", "model_even_odd_signed_ps")
    printed = read_log(log, ("model_dcc_code", "model_even_odd_ps", "model_timed_out", "even_odd_ps"), signed_names)
    if printed["model_timed_out"] != 0:
        raise InputError(f"{log}: the loop timed out on the model, so the lane did not run")
    code = whole(printed["model_dcc_code"], "model_dcc_code", log)
    params = checked_params(folder, corner, duty)
    model = model_signed_ps(params, code, log)
    check_magnitude(model, printed["model_even_odd_ps"], "the model's even/odd", log)

    # The lane runs the code that its own model run trained, which its summary records
    lane_json = Path(folder) / "lane.json"
    if lane_json.is_file():
        try:
            codes = json.loads(lane_json.read_text())["codes"]
            ran = int(codes["dcc"])
        except (ValueError, KeyError, TypeError) as error:
            raise InputError(f"{lane_json}: garbled ({error})") from None
        if ran != code:
            raise InputError(f"{lane_json}: the lane ran DCC code {ran}, the model trained {code}")

    given = [name for name in signed_names if name in printed]
    if len(given) == len(signed_names):
        if abs(model - printed["model_even_odd_signed_ps"]) > 0.006:
            raise InputError(f"{log}: model_even_odd_signed_ps {printed['model_even_odd_signed_ps']:+.2f} is not the "
                             f"table's {model:+.3f}")
        return Entry(printed["even_odd_prbs_signed_ps"] - printed["model_even_odd_signed_ps"], duty,
                     f"code {code}, printed", source)
    if given:
        raise InputError(f"{log}: {given[0]} is printed without the other signed figure")
    return Entry(lane_fit_ps(folder) - model, duty, f"code {code}, computed", source)


# DCC BENCH SAMPLES

def dcc_residuals(samples, params):
    """Each sample's even/odd with drv_en high less its own rounding, in ps.

    The rounding is the drv_en-low table's even/odd at the trim less that
    at the sample's zero S/4 + 0.75 from its four trips.
    """
    residuals = []
    for sample in samples:
        where = f"sample {sample['sample']}"
        if sample["timed_out"]:
            raise InputError(f"{where} timed out, so it has no even/odd after the trim")
        figures = sample["figures"]
        if "trim" not in figures or "high_minus_low_ps" not in figures:
            raise InputError(f"{where} prints no trim or high_minus_low_ps")
        zero, _ = dcc_fit.estimates(sample["outcomes"])
        total = sum(code for _, code in sample["outcomes"])
        if figures["trim"] != (total + 5) // 4:
            raise InputError(f"{where}: trim {figures['trim']:.0f} is not (S + 5) >> 2 of its trips (S = {total})")
        rounding = 2 * params["period_ps"] * (low_duty(params, figures["trim"]) - low_duty(params, zero))
        residuals.append(figures["high_minus_low_ps"] - rounding)
    return residuals


def dcc_line(run, models, label):
    """|mean| + 3 sigma of one dcc run's residuals, with the duty table of the model run at its setting."""
    try:
        samples = dcc_fit.read_run(run)
    except ValueError as error:
        raise InputError(str(error)) from None
    corner, duty = samples[0]["corner"], samples[0]["duty_error"]
    if corner not in CORNERS or duty not in DUTY_ERRORS:
        raise InputError(f"{run}: samples at {corner} and {duty:+g}, where the budget has no model run")
    if (corner, duty) not in models:
        raise InputError(f"{run}: no model bench run at {corner} and {duty:+g} for the duty table")
    params = checked_params(models[(corner, duty)], corner, duty)
    try:
        mean, sigma, bound = measure.spread(dcc_residuals(samples, params))
    except ValueError as error:
        raise InputError(f"{run}: {error}") from None
    return corner, Entry(bound, duty, f"{len(samples)} samples, mean {mean:+.2f}, sigma {sigma:.2f}", label)


# MUX AND PREDRIVER SKEW

MUX_FIGURE = "main_even_minus_odd_ps"


def sample_corner(names, where):
    corners = set()
    for name in names:
        match = SAMPLE_NAME.fullmatch(name)
        if not match or match["corner"] not in CORNERS:
            raise InputError(f"{where}: {name!r} is not a sample folder's name")
        corners.add(match["corner"])
    if len(corners) != 1:
        raise InputError(f"{where}: samples at corners {sorted(corners)}, one expected")
    return corners.pop()


def mux_line(run, label):
    """The main path's clock-edge even/odd from the mux-skew summary: corner and |mean| + 3 sigma."""
    path = Path(run) / "summary.txt"
    if not path.is_file():
        raise InputError(f"{path}: no such file; the mux-skew run has no summary")
    lines = path.read_text(errors="replace").splitlines()
    try:
        table = lines.index("figure mean sigma abs_mean_plus_3sigma")
    except ValueError:
        raise InputError(f"{path}: no statistics header") from None
    names = [line.split()[0] for line in lines[1:table] if line.strip()]
    if not lines or not lines[0].startswith("sample ") or not names:
        raise InputError(f"{path}: no sample lines")
    corner = sample_corner(names, path)
    rows = [line.split() for line in lines[table + 1:] if line.split()[:1] == [MUX_FIGURE]]
    if len(rows) != 1 or len(rows[0]) != 4:
        raise InputError(f"{path}: {len(rows)} lines of {MUX_FIGURE}, one of four fields expected")
    try:
        mean, sigma, bound = (float(word) for word in rows[0][1:])
    except ValueError:
        raise InputError(f"{path}: garbled line {' '.join(rows[0])!r}") from None
    if not all(map(math.isfinite, (mean, sigma, bound))) or sigma < 0 or abs(abs(mean) + 3 * sigma - bound) > 0.011:
        raise InputError(f"{path}: {MUX_FIGURE} bound {bound} is not |{mean}| + 3 x {sigma}")
    return corner, Entry(bound, None, f"{len(names)} samples, main path, mean {mean:+.2f}, sigma {sigma:.2f}", label)


RECORDED = re.compile(r"(?P<samples>\d+) samples at (?P<corner>[a-z]+).*?\|mean\| \+ 3 sigma of (?P<bound>[\d.]+) ps "
                      r"for the main path's clock-edge even/odd "
                      r"\(mean (?P<mean>-?[\d.]+) ps, sigma (?P<sigma>[\d.]+) ps\)")


def recorded_mux_line(pending, key="mux_skew_mismatch"):
    """The mux-skew figure that its pending row records, for a run whose folder is not at hand; None without the row."""
    path = Path(pending)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    rows = [line for line in path.read_text().splitlines() if line.split()[:1] == [key]]
    if not rows:
        return None
    match = RECORDED.search(rows[0])
    if len(rows) != 1 or not match or match["corner"] not in CORNERS:
        raise InputError(f"{path}: the {key} row gives no corner, |mean| + 3 sigma, mean and sigma of the main path")
    mean, sigma, bound = (float(match[name]) for name in ("mean", "sigma", "bound"))
    if abs(abs(mean) + 3 * sigma - bound) > 0.051:
        raise InputError(f"{path}: {key} gives {bound} ps, which is not |{mean}| + 3 x {sigma}")
    return match["corner"], Entry(bound, None, f"{match['samples']} samples, main path, mean {mean:+.2f}, "
                                               f"sigma {sigma:.2f}, recorded in {path}, {key}", "")


# LANE WITH MISMATCH

MISMATCH_SECTION = re.compile(r"## Input duty error (?P<duty>[-+]\d+)%")
MISMATCH_WORST = re.compile(r"- even_odd_ps worst: (?P<value>[\d.]+) ps \((?P<sample>[^)]+)\)")
MISMATCH_BOUND = re.compile(r"- even_odd_ps mean plus three sigma: (?P<mean>[\d.]+) \+ 3 x (?P<sigma>[\d.]+) = "
                            r"(?P<value>[\d.]+) ps")


def mismatch_summary(run, label):
    """Cell text, worst and mean + 3 sigma of the lane mismatch run's even/odd by corner; None without its summary."""
    path = Path(run) / "summary.md"
    if not path.is_file():
        return None
    sections, current = {}, None
    names = []
    for line in path.read_text(errors="replace").splitlines():
        heading = MISMATCH_SECTION.fullmatch(line.strip())
        if heading:
            current = int(heading["duty"]) / 100
            if current in sections:
                raise InputError(f"{path}: input duty error {current:+.0%} given twice")
            sections[current] = {}
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] not in ("sample", "") and not cells[0].startswith("---"):
            names.append(cells[0])
        for key, pattern in (("worst", MISMATCH_WORST), ("bound", MISMATCH_BOUND)):
            match = pattern.match(line.strip())
            if match:
                if current is None or key in sections[current]:
                    raise InputError(f"{path}: {line.strip()!r} outside a section or repeated")
                sections[current][key] = (float(match["value"]), match)
    if not sections or any(sorted(found) != ["bound", "worst"] for found in sections.values()):
        raise InputError(f"{path}: every input duty error needs its even_odd_ps worst and mean plus three sigma")
    corner = sample_corner(names, path)
    worst_duty = max(sections, key=lambda duty: sections[duty]["worst"][0])
    bound_duty = max(sections, key=lambda duty: sections[duty]["bound"][0])
    worst, match = sections[worst_duty]["worst"]
    bound = sections[bound_duty]["bound"][0]
    text = (f"worst {worst:.1f} ({percent(worst_duty)}, {match['sample']}), mean + 3 sigma {bound:.1f} "
            f"({percent(bound_duty)}), {len(names)} samples, {label}")
    return {corner: (text, worst, bound)}


# TABLE

def worst(entries):
    """The entry of largest magnitude; the first wins a tie."""
    best = None
    for entry in entries:
        if best is None or abs(entry.value) > abs(best.value):
            best = entry
    return best


def percent(duty):
    return f"{duty * 100:+.0f}%"


def fixed_cell(entries, corner_runs):
    """Cell of a fixed line at one corner: the worst of -8 % and +8 %, naming the duty that is not run."""
    if not entries:
        return NOT_RUN
    entry = worst(entries)
    missing = [percent(duty) for duty in DUTY_ERRORS if duty not in corner_runs]
    note = f"; {', '.join(missing)} not run" if missing else ""
    return f"{entry.value:+.1f} ({percent(entry.duty)}, {entry.detail}, {entry.source}{note})"


def spread_cell(entries):
    if not entries:
        return NOT_RUN
    ordered = sorted(entries, key=lambda entry: -entry.value)
    texts = []
    for entry in ordered:
        where = ", ".join(part for part in (percent(entry.duty) if entry.duty is not None else "", entry.detail,
                                              entry.source) if part)
        texts.append(f"{entry.value:.1f} ({where})")
    return "; ".join(texts)


def total_cell(figures, absent):
    fixed = sum(abs(figures[key]) for key, kind, _, _ in LINES if kind == FIXED and key in figures)
    spread = math.sqrt(sum(figures[key] ** 2 for key, kind, _, _ in LINES if kind == SPREAD and key in figures))
    text = f"{fixed:.1f} + {spread:.1f} = {fixed + spread:.1f}"
    if absent:
        return f"at least {text}, without {', '.join(absent)}"
    return text


def budget_table(entries, runs_by_corner, mismatch):
    """Markdown table: each line's figure at each corner and at the worst corner, the totals and the lane mismatch run.

    entries maps (line, corner) to its entries; runs_by_corner maps a corner
    to the input duty errors whose model and lane runs were read there.
    """
    short = {"rounding": "rounding", "sensor": "sensor zero", "drv_en": "drv_en step", "lane": "lane against model",
             "clock": "clock path", "mux": "mux and predriver"}
    fixed_budget = sum(allowed for _, kind, allowed, _ in LINES if kind == FIXED)
    spread_budget = math.sqrt(sum(allowed ** 2 for _, kind, allowed, _ in LINES if kind == SPREAD))
    rows = ["| Line | Kind | Budget | tt | slow | fast | Worst corner |", "|---|---|---|---|---|---|---|"]
    corner_figures = {corner: {} for corner in CORNERS}
    worst_figures, worst_absent = {}, []
    for key, kind, allowed, title in LINES:
        cells, candidates = [], []
        for corner in CORNERS:
            found = entries.get((key, corner), [])
            if kind == FIXED:
                runs = runs_by_corner.get((key, corner), ())
                cells.append(fixed_cell(found, runs))
                if found:
                    corner_figures[corner][key] = worst(found).value
                    candidates.append((corner, worst(found)))
            else:
                cells.append(spread_cell(found))
                if found:
                    top = max(found, key=lambda entry: entry.value)
                    corner_figures[corner][key] = top.value
                    candidates.append((corner, top))
        if candidates:
            corner, entry = candidates[0]
            for other in candidates[1:]:
                if abs(other[1].value) > abs(entry.value):
                    corner, entry = other
            worst_figures[key] = entry.value
            sign = "+" if kind == FIXED else ""
            cells.append(f"{entry.value:{sign}.1f} ({corner})")
        else:
            worst_absent.append(short[key])
            cells.append(NOT_RUN)
        rows.append(f"| {title} | {kind} | {allowed:.1f} | " + " | ".join(cells) + " |")

    totals = []
    for corner in CORNERS:
        absent = [short[key] for key, _, _, _ in LINES if key not in corner_figures[corner]]
        totals.append(NOT_RUN if len(absent) == len(LINES) else total_cell(corner_figures[corner], absent))
    totals.append(NOT_RUN if not worst_figures else total_cell(worst_figures, worst_absent))
    rows.append(f"| Total, fixed lines added, 3 sigma lines root-sum-squared (limit {LIMIT_PS:.0f}) | | "
                f"{fixed_budget:.0f} + {spread_budget:.1f} = {fixed_budget + spread_budget:.1f} | " +
                " | ".join(totals) + " |")
    cells = [mismatch[corner][0] if corner in mismatch else NOT_RUN for corner in CORNERS]
    if mismatch:
        corner = max(mismatch, key=lambda name: max(mismatch[name][1:]))
        cells.append(f"worst {mismatch[corner][1]:.1f}, mean + 3 sigma {mismatch[corner][2]:.1f} ({corner})")
    else:
        cells.append(NOT_RUN)
    rows.append(f"| Lane with mismatch samples, even_odd_ps | worst, mean + 3 sigma | {LIMIT_PS:.1f} | " +
                " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


# WHOLE BUDGET

def labels_of(paths):
    """Short name of each run folder, its last component; two folders of one name are refused."""
    labels = {}
    for path in paths:
        same = [other for other in labels if labels[other] == Path(path).name]
        if same and Path(same[0]).resolve() != Path(path).resolve():
            raise InputError(f"run folders {same[0]} and {path} have the same name")
        labels[path] = Path(path).name
    return labels


def budget(lane, model, dccs=(), mux=None, pending=None, mismatch=None):
    """The table and the list of run folders, as Markdown text."""
    given = list(dict.fromkeys(path for path in (lane, model, *dccs, mux, mismatch) if path is not None))
    labels = labels_of(given)
    entries, runs_by_corner, notes = {}, {}, []

    def add(key, corner, entry):
        entries.setdefault((key, corner), []).append(entry)

    # MODEL AND LANE RUNS
    models = bench_folders(model, "model") if model is not None else {}
    for (corner, duty), folder in sorted(models.items()):
        source = f"{labels[model]}/model/{folder.name}"
        for key, entry in model_lines(folder, corner, duty, source).items():
            add(key, corner, entry)
            runs_by_corner.setdefault((key, corner), set()).add(duty)
    lanes = bench_folders(lane, "lane") if lane is not None else {}
    for (corner, duty), folder in sorted(lanes.items()):
        add("lane", corner, lane_line(folder, corner, duty, f"{labels[lane]}/lane/{folder.name}"))
        runs_by_corner.setdefault(("lane", corner), set()).add(duty)

    # SAMPLED RUNS
    for run in dccs:
        if (Path(run) / "spec" / "dcc").is_dir():
            corner, entry = dcc_line(run, models, f"{labels[run]}/dcc")
            add("clock", corner, entry)
        elif Path(run).is_dir():
            notes.append(f"- {labels[run]} holds no dcc samples")
    recorded = None
    if mux is not None and Path(mux).is_dir():
        corner, entry = mux_line(mux, labels[mux])
        add("mux", corner, entry)
    elif pending is not None:
        recorded = recorded_mux_line(pending)
    if recorded is not None:
        add("mux", *recorded)
        notes.append(f"- the mux-skew run is not on this machine, so the mux and predriver line is the figure that "
                     f"{pending} records")
    found = {}
    if mismatch is not None and Path(mismatch).is_dir():
        found = mismatch_summary(mismatch, labels[mismatch])
        if found is None:
            notes.append(f"- {labels[mismatch]} holds no summary.md, so the lane with mismatch is not run")
            found = {}

    if any("computed" in entry.detail for listed in entries.values() for entry in listed):
        notes.append("- computed: the lane printed no signed figures, so its PRBS fit was taken from lane.dat and "
                     "lane.json with the lane's own fit, and the model's signed even/odd from the drv_en-high table "
                     "at the trained code")
    runs = [f"- {labels[path]}: {path}" if Path(path).is_dir() else f"- {path}: {NOT_RUN}" for path in given]
    return budget_table(entries, runs_by_corner, found) + "\n" + "\n".join(runs + notes) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kamrail.evenodd_budget",
                                     description="Even/odd budget with measured lines, in Markdown")
    parser.add_argument("--lane", help="signoff run folder that holds spec/lane")
    parser.add_argument("--model", help="signoff run folder that holds spec/model")
    parser.add_argument("--dcc", nargs="*", default=[], help="signoff run folders that hold spec/dcc samples")
    parser.add_argument("--mux-skew", help="make mux-skew run folder, with its summary.txt")
    parser.add_argument("--pending", help="pending file whose mux_skew_mismatch row stands in for an absent "
                                           "mux-skew run")
    parser.add_argument("--lane-mismatch", help="lane mismatch run folder, with its summary.md")
    args = parser.parse_args(argv)
    try:
        text = budget(args.lane, args.model, args.dcc, args.mux_skew, args.pending, args.lane_mismatch)
    except ValueError as error:
        raise SystemExit(f"evenodd_budget: {error}") from None
    print(text, end="")


if __name__ == "__main__":
    main()
