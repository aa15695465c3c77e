import math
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


# EVEN AND ODD UIS

def even_odd(t, v, ui, t0, first, last):
    """Even/odd UI mismatch in ps on a 1010 segment of bits first..last.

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
    return float(abs(even.mean() - odd.mean()) * 1e12)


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
