import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np


class Alignment(NamedTuple):
    t0: float       # centre of bit 0 at the modulator (s)
    errors: int
    checked: int
    margin: float   # smallest |v| at the bit centres (V)


class Eye(NamedTuple):
    eye_height_vppd: float
    eye_width_ui: float
    centre: float   # middle of the open phases (s), the time of bit 0's eye centre


# WAVEFORM FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the requested columns and the time column as 't'. Vector names are
    matched without regard to case, as ngspice does.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if len(header) < 2 or _is_number(header[0]):
        raise ValueError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header.count(header[0]) > 1:
        raise ValueError(f"{path}: scale repeats in the header (set wr_singlescale)")
    if isinstance(names, str):
        names = [names]
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise ValueError(f"{path}: no column {name!r} in {lines[0].split()}")
        columns[name] = header.index(key)

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data lines")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")

    result = {"t": data[:, 0].copy()}
    for name, index in columns.items():
        result[name] = data[:, index].copy()
    return result


# INPUT CHECKS

def check_waveform(t, v):
    """Arrays of a waveform, checked for shape, finite values and time order."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    return t, v


def _bits(sent, first, last):
    sent = np.asarray(sent)
    if not 0 <= first < last < sent.size:
        raise ValueError(f"bits {first}..{last} are not inside the {sent.size} bits sent")
    if not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent bits must be 0 or 1")
    return sent[first:last + 1].astype(bool)


def _sample(t, v, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(
            f"samples from {times.min():.6g} s to {times.max():.6g} s fall outside "
            f"the waveform ({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    return np.interp(times, t, v)


def crossings(t, v, start, stop):
    """Zero crossings of v in [start, stop): times and directions (+1 rising, -1 falling)."""
    t, v = check_waveform(t, v)
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window from {start:.6g} s to {stop:.6g} s is not inside the waveform "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    high = v > 0
    edges = np.flatnonzero(high[:-1] != high[1:])
    before, after = v[edges], v[edges + 1]
    times = t[edges] + (t[edges + 1] - t[edges]) * before / (before - after)
    directions = np.where(high[edges + 1], 1, -1)
    inside = (times >= start) & (times < stop)
    return times[inside], directions[inside]


# ALIGNMENT

def align(t, v, ui, sent, first, last, t_lo, t_hi):
    """Find the centre t0 of bit 0 that reproduces sent[first..last] best.

    A 1 is read where v > 0. The fewest errors win, and among equals the
    largest smallest |v| at the bit centres.
    """
    t, v = check_waveform(t, v)
    expected = _bits(sent, first, last)
    if not ui > 0 or not t_hi >= t_lo:
        raise ValueError("ui must be positive and t_hi not below t_lo")

    step = ui / 32
    count = int(math.floor((t_hi - t_lo) / step + 1e-9)) + 1
    candidates = t_lo + step * np.arange(count)
    indices = np.arange(first, last + 1)

    best = None
    for t0 in candidates:
        samples = _sample(t, v, t0 + indices * ui)
        errors = int(np.count_nonzero((samples > 0) != expected))
        margin = float(np.min(np.abs(samples)))
        if best is None or (errors, -margin) < (best.errors, -best.margin):
            best = Alignment(float(t0), errors, expected.size, margin)
    return best


# EYE

def eye(t, v, ui, sent, t0, first, last):
    """Inner eye of bits first..last folded on their centres, 64 phases a UI.

    The open phases are taken as the run around t0, over two UIs, so a t0 away
    from the eye's middle (where the margin peaks late in the bit) does not cut
    the eye at the window's edge.
    """
    t, v = check_waveform(t, v)
    expected = _bits(sent, first, last)
    if expected.all() or not expected.any():
        raise ValueError("the eye needs both ones and zeros")

    centres = t0 + np.arange(first, last + 1) * ui
    phases = (np.arange(128) - 64) * ui / 64
    openings = np.empty(phases.size)
    for k, phase in enumerate(phases):
        samples = _sample(t, v, centres + phase)
        openings[k] = samples[expected].min() - samples[~expected].max()

    # OPEN RUN AROUND T0
    if openings[64] <= 0:
        near = openings[32:96]
        return Eye(float(near.max()), 0.0, float(t0))
    start = stop = 64
    while start > 0 and openings[start - 1] > 0:
        start -= 1
    while stop < phases.size - 1 and openings[stop + 1] > 0:
        stop += 1
    run = openings[start:stop + 1]
    width = min(run.size, 64) / 64
    return Eye(float(run.max()), float(width), float(t0 + (phases[start] + phases[stop]) / 2))


# CLOCK

def high_minus_low(t, v, start, stop, period):
    """Mean high phase less mean low phase of a differential clock in [start, stop), in s.

    The high phase is where v > 0. Only whole periods from the first rising
    crossing count, at least three, and each must be within 10 % of period.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    times, directions = crossings(t, v, start, stop)
    first = np.flatnonzero(directions > 0)
    if first.size == 0:
        raise ValueError("no rising crossing in the window")
    times, directions = times[first[0]:], directions[first[0]:]
    if np.any(directions[1:] == directions[:-1]):
        raise ValueError("the clock's crossings do not alternate")
    count = (times.size - 1) // 2
    if count < 3:
        raise ValueError(f"{count} whole periods in the window, at least three needed")
    rises = times[0:2 * count + 1:2]
    falls = times[1:2 * count:2]
    if np.any(np.abs(np.diff(rises) - period) > 0.1 * period):
        raise ValueError("a clock period is more than 10 % from its nominal length")
    high = falls - rises[:-1]
    low = rises[1:] - falls
    return float(np.mean(high - low))


# EVEN AND ODD UIS

def even_minus_odd(t, v, ui, t0, first, last):
    """Mean even UI less mean odd UI in ps on a 1010 segment of bits first..last.

    Bit i is an even UI when i is even. Every boundary of the segment must
    show exactly one zero crossing within half a UI of its nominal time.
    """
    t, v = check_waveform(t, v)
    if last - first < 3:
        raise ValueError("the segment needs at least four bits")

    # CROSSINGS
    start = t0 + first * ui
    stop = t0 + last * ui
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((_sample(t, v, np.array([start])), v[inside],
                             _sample(t, v, np.array([stop]))))
    high = values > 0
    edges = np.flatnonzero(high[:-1] != high[1:])
    before, after = values[edges], values[edges + 1]
    crossings = times[edges] + (times[edges + 1] - times[edges]) * before / (before - after)

    nominal = t0 + (np.arange(first, last) + 0.5) * ui
    if crossings.size != nominal.size:
        raise ValueError(
            f"{crossings.size} zero crossings between bits {first} and {last}, "
            f"expected {nominal.size}"
        )
    if np.any(np.abs(crossings - nominal) >= ui / 2):
        raise ValueError("a zero crossing is more than half a UI from its boundary")

    # DURATIONS
    durations = np.diff(crossings)
    indices = np.arange(first + 1, last)
    even = durations[indices % 2 == 0]
    odd = durations[indices % 2 == 1]
    return float((even.mean() - odd.mean()) * 1e12)


class ParityFit(NamedTuple):
    even_minus_odd_ps: float
    standard_error_ps: float
    crossings: int
    residual_ps: float   # rms of the crossings about the fit


def prbs_even_minus_odd(t, v, ui, t0, sent, first, last, before=6, after=1, least=32):
    """Mean even UI less mean odd UI in ps, fitted over the zero crossings of bits first..last.

    Each boundary n | n + 1 where the bits change must show exactly one
    crossing, and no other boundary any. Its time less t0 + (n + 0.5) ui is
    fitted by least squares to a constant, the crossing's direction d, the
    bits n - before .. n - 1 and n + 2 .. n + 1 + after each as d (2 b - 1),
    and a parity term of +E/4 where the crossing ends an even UI and -E/4
    where it ends an odd one, so that E is the even less odd UI length.
    The channel's tail reaches several bits back, so the default takes six.
    """
    t, v = check_waveform(t, v)
    bits = _bits(sent, first, last)
    sent = np.asarray(sent).astype(int)
    if first < before or last + after >= sent.size:
        raise ValueError(f"bits {first - before}..{last + after} around the crossings are not all in the "
                         f"{sent.size} bits sent")
    if not ui > 0:
        raise ValueError("ui must be positive")

    # CROSSINGS ON THEIR BOUNDARIES
    times, directions = crossings(t, v, t0 + first * ui, t0 + last * ui)
    boundaries = np.floor((times - t0) / ui).astype(int)
    changes = first + np.flatnonzero(bits[1:] != bits[:-1])
    if boundaries.size != changes.size or np.any(boundaries != changes):
        found = set(boundaries.tolist())
        extra = sorted(found - set(changes.tolist()))
        missing = sorted(set(changes.tolist()) - found)
        raise ValueError(f"{boundaries.size} zero crossings for {changes.size} bit changes "
                         f"(missing after bits {missing[:5]}, unexpected after bits {extra[:5]})")
    if np.any(directions != 2 * sent[boundaries + 1] - 1):
        raise ValueError("a zero crossing goes the other way from its bits")
    if boundaries.size < least:
        raise ValueError(f"{boundaries.size} zero crossings, at least {least} needed")

    # LEAST SQUARES
    offsets = np.concatenate((np.arange(-before, 0), np.arange(2, 2 + after)))
    columns = [np.ones(boundaries.size), np.where(boundaries % 2 == 0, 0.25, -0.25), directions.astype(float)]
    columns += [directions * (2 * sent[boundaries + offset] - 1) for offset in offsets]
    matrix = np.column_stack(columns)
    if boundaries.size <= matrix.shape[1]:
        raise ValueError(f"{boundaries.size} zero crossings for {matrix.shape[1]} terms")
    lateness = times - (t0 + (boundaries + 0.5) * ui)
    solution, _, rank, _ = np.linalg.lstsq(matrix, lateness, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the bits do not tell parity, direction and their neighbours apart")
    residual = lateness - matrix @ solution
    variance = np.sum(residual ** 2) / (boundaries.size - matrix.shape[1])
    error = math.sqrt(variance * np.linalg.inv(matrix.T @ matrix)[1, 1])
    return ParityFit(float(solution[1] * 1e12), error * 1e12, int(boundaries.size),
                     float(np.sqrt(np.mean(residual ** 2)) * 1e12))


# POWER

def power_mw(t, supplies, t_from, t_to):
    """Mean power delivered by the supplies over [t_from, t_to] in mW.

    Each supply is (volts, current) with the ngspice sign, negative while the
    source delivers power.
    """
    if not supplies:
        raise ValueError("no supplies given")
    t = np.asarray(t, dtype=float)
    power = np.zeros_like(t)
    for volts, current in supplies:
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError("a supply current does not match the time array")
        power = power - np.asarray(volts, dtype=float) * current
    t, power = check_waveform(t, power)
    if not t_from < t_to or t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.6g} s to {t_to:.6g} s is not inside the waveform")

    # TIME-WEIGHTED MEAN
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, power)], power[inside],
                             [np.interp(t_to, t, power)]))
    energy = np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2)
    return float(energy / (t_to - t_from) * 1e3)


# MODEL AGREEMENT

def relative_error_pct(estimate, reference):
    """Absolute difference of an estimate from a positive reference, in % of the reference."""
    values = (float(estimate), float(reference))
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"estimate and reference must be finite, not {values}")
    if values[1] <= 0:
        raise ValueError(f"the reference must be positive, not {values[1]}")
    return abs(values[0] - values[1]) / values[1] * 100


# FIGURE LOGS

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, required, optional=()):
    """Figures of a "name = value" log: every required one and any optional one, each once and a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    wanted = set(required) | set(optional)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        name = match.group(1) if match else line.partition("=")[0].strip()
        if name not in wanted:
            continue
        if not match:
            raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is {value}")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


# SPREAD OF SAMPLES

def spread(values, least=3):
    """Mean, sample standard deviation and |mean| + 3 sigma of at least `least` finite values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ValueError(f"{values.size} values, at least {least} needed for a spread")
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma
