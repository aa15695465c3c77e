import math
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import prbs7, trapezoid_clock

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import measure  # noqa: E402
from kamrail.measure import (align, crossings, even_minus_odd, eye, high_minus_low, power_mw,  # noqa: E402
                             prbs_even_minus_odd, read_wrdata)

UI = 1.25e-9
STEP = UI / 32
PERIOD = 2 * UI


def nrz(levels, edge, shift=0.0, delay=0.0, grid=UI / 97, seed=1):
    """Bit i spans UI i, with boundary i moved by shift when i is odd.

    Edges are linear, centred on the boundaries. The waveform is sampled on an
    irregular grid that contains every corner, so interpolation is exact.
    """
    count = len(levels)
    bounds = np.arange(count + 1) * UI + np.where(np.arange(count + 1) % 2 == 1, shift, 0.0)
    corners_t, corners_v = [bounds[0]], [levels[0]]
    for k in range(1, count):
        corners_t += [bounds[k] - edge / 2, bounds[k] + edge / 2]
        corners_v += [levels[k - 1], levels[k]]
    corners_t.append(bounds[count])
    corners_v.append(levels[-1])

    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(2 * bounds[count] / grid)) * grid
    times = np.cumsum(steps)
    t = np.union1d(corners_t, times[times < bounds[count]])
    return t + delay, np.interp(t, corners_t, corners_v)


def flip(t, v, start, stop):
    """Invert v between start and stop, with 1 fs edges."""
    corners = [start - 1e-15, start, stop, stop + 1e-15]
    times = np.union1d(t, corners)
    values = np.interp(times, t, v)
    values[(times >= start) & (times <= stop)] *= -1
    return times, values


def levels_of(bits, one=0.6, zero=-0.6):
    return [one if bit else zero for bit in bits]


# WRDATA FILES

def write_wrdata(path, names, columns, rows=None):
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    for values in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in values))
    if rows is not None:
        lines += rows
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def wrdata(tmp_path):
    t = np.linspace(0, 2e-9, 11)
    path = tmp_path / "lane.txt"
    write_wrdata(path, ["time", "v(modp)", "v(modn)", "i(vhv)"],
                 [t, 4.0 - t * 1e8, 3.8 + t * 1e8, -0.06 + 0 * t])
    return path, t


def test_read_wrdata_columns(wrdata):
    path, t = wrdata
    data = read_wrdata(path, ["v(modn)", "I(VHV)"])
    assert set(data) == {"t", "v(modn)", "I(VHV)"}
    assert np.allclose(data["t"], t, rtol=1e-8, atol=0)
    assert np.allclose(data["v(modn)"], 3.8 + t * 1e8, rtol=1e-8)
    assert np.all(data["I(VHV)"] == -0.06)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(modp)"])


def test_read_wrdata_missing_column(wrdata):
    with pytest.raises(ValueError, match="v\\(outp\\)"):
        read_wrdata(wrdata[0], ["v(modp)", "v(outp)"])


@pytest.mark.parametrize("row", [
    " 2.2e-09 nan 3.9 -0.06",
    " 2.2e-09 4.0 -inf -0.06",
    " 2.2e-09 4.0 3.9",
    " 2.2e-09 4.0 3.9 -0.06 1.0",
    " 2.2e-09 4.0 3.9e -0.06",
    " 2.2e-09 4.0 **** -0.06",
    " 1.0e-09 4.0 3.9 -0.06",
])
def test_read_wrdata_bad_line(tmp_path, row):
    t = np.linspace(0, 2e-9, 11)
    path = tmp_path / "lane.txt"
    write_wrdata(path, ["time", "v(modp)", "v(modn)", "i(vhv)"], [t, t, t, t], rows=[row])
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(modp)"])


def test_read_wrdata_needs_names_and_single_scale(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    bare = tmp_path / "bare.txt"
    write_wrdata(bare, [], [t, t])
    bare.write_text("\n".join(bare.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_wrdata(bare, ["v(modp)"])

    scales = tmp_path / "scales.txt"
    write_wrdata(scales, ["time", "v(modp)", "time", "v(modn)"], [t, t, t, t])
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(scales, ["v(modp)"])


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(modp)"])
    path.write_text(" time  v(modp)\n")
    with pytest.raises(ValueError):
        read_wrdata(path, ["v(modp)"])


# ALIGNMENT

SENT = prbs7(127)


@pytest.fixture(scope="module")
def slow_edges():
    # Edges nearly a UI long leave a single best sampling phase at the centre.
    return nrz(levels_of(SENT, 0.4, -0.4), edge=0.98 * UI)


def test_align_finds_channel_delay():
    delay = 2.3456e-9
    t, v = nrz(levels_of(SENT, 0.4, -0.4), edge=0.98 * UI, delay=delay)
    result = align(t, v, UI, SENT, 10, 120, delay - 0.37 * STEP, delay + UI)
    assert result.errors == 0
    assert result.checked == 111
    assert result.t0 == pytest.approx(delay + UI / 2 - 0.37 * STEP, abs=1e-15)
    assert 0.39 < result.margin < 0.4


@pytest.mark.parametrize("t_lo, t_hi", [(UI / 2 - 12 * STEP, UI / 2), (UI / 2, UI / 2 + 12 * STEP)])
def test_align_prefers_largest_margin_in_both_orders(slow_edges, t_lo, t_hi):
    t, v = slow_edges
    result = align(t, v, UI, SENT, 5, 120, t_lo, t_hi)
    assert result.errors == 0
    assert result.t0 == pytest.approx(UI / 2, abs=1e-15)
    assert result.margin == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("t_lo, t_hi, best", [
    (UI / 2 - 12 * STEP, UI / 2 + 2 * STEP, UI / 2 - 5 * STEP),
    (UI / 2 - 2 * STEP, UI / 2 + 12 * STEP, UI / 2 + 5 * STEP),
])
def test_align_puts_errors_before_margin(slow_edges, t_lo, t_hi, best):
    # Bit 60 reads wrong within 0.15 UI of its centre, where the margin is largest.
    t, v = flip(*slow_edges, 60.35 * UI, 60.65 * UI)
    result = align(t, v, UI, SENT, 5, 120, t_lo, t_hi)
    assert result.errors == 0
    assert result.t0 == pytest.approx(best, abs=1e-15)


def test_align_inverted_waveform_fails_every_bit(slow_edges):
    t, v = slow_edges
    result = align(t, -v, UI, SENT, 5, 120, UI / 2 - 4 * STEP, UI / 2 + 4 * STEP)
    assert result.checked == 116
    assert result.errors == result.checked


def test_align_rejects_window_off_waveform(slow_edges):
    t, v = slow_edges
    with pytest.raises(ValueError):
        align(t, v, UI, SENT, 0, 126, -UI, UI / 2)
    with pytest.raises(ValueError):
        align(t, v, UI, SENT, 5, 127, UI / 2, UI / 2)


# EYE

@pytest.mark.parametrize("shift", [0.1 * UI, -0.1 * UI])
def test_eye_known_answer(shift):
    t, v = nrz(levels_of(SENT), edge=0.2 * UI, shift=shift)
    result = eye(t, v, UI, SENT, UI / 2, 2, 124)
    height, width, _ = result
    assert (height, width) == (result.eye_height_vppd, result.eye_width_ui)
    assert result.eye_height_vppd == pytest.approx(1.2, abs=1e-9)
    # Crossings fall at phases 0 and 0.1 UI from the bit start, so 6.4 of 64 phases close.
    assert result.eye_width_ui == 57 / 64


@pytest.mark.parametrize("offset", [0.3 * UI, -0.3 * UI])
def test_eye_is_read_around_its_own_centre(offset):
    # A sampling time off the eye's middle, as a margin peak late in the bit gives,
    # must not cut the eye at the edge of a one-UI window.
    t, v = nrz(levels_of(SENT), edge=0.2 * UI, shift=0.1 * UI)
    result = eye(t, v, UI, SENT, UI / 2 + offset, 2, 124)
    assert result.eye_height_vppd == pytest.approx(1.2, abs=1e-9)
    # 0.9 UI open, within the 1/64 UI grid of phases
    assert abs(result.eye_width_ui - 0.9) <= 1 / 64
    # Open from 0.1 UI to 1.0 UI after the bit start, so the centre is at 0.55 UI.
    assert result.centre == pytest.approx(0.55 * UI, abs=UI / 64)


def test_eye_without_distortion_is_open_but_at_the_crossing():
    t, v = nrz(levels_of(SENT), edge=0.2 * UI)
    result = eye(t, v, UI, SENT, UI / 2, 2, 124)
    assert result.eye_height_vppd == pytest.approx(1.2, abs=1e-9)
    assert result.eye_width_ui == 63 / 64


@pytest.mark.parametrize("reverse", [False, True])
def test_eye_takes_worst_levels_in_both_orders(reverse):
    # Early bits are weak and late bits strong, or the other way round.
    early = [0.45 if bit else -0.6 for bit in SENT[:64]]
    late = [0.6 if bit else -0.5 for bit in SENT[64:]]
    levels = late + early if reverse else early + late
    sent = SENT[64:] + SENT[:64] if reverse else SENT
    t, v = nrz(levels, edge=0.2 * UI)
    result = eye(t, v, UI, sent, UI / 2, 1, 125)
    assert result.eye_height_vppd == pytest.approx(0.95, abs=1e-9)


def test_eye_closed_gives_negative_height():
    # An isolated weak bit is worst at its centre, so the best phase is there.
    levels = levels_of(SENT)
    lone_one = next(i for i in range(40, 120) if SENT[i - 1:i + 2] == [0, 1, 0])
    lone_zero = next(i for i in range(40, 120) if SENT[i - 1:i + 2] == [1, 0, 1])
    levels[lone_one] = -0.1
    levels[lone_zero] = 0.05
    t, v = nrz(levels, edge=0.2 * UI)
    result = eye(t, v, UI, SENT, UI / 2, 2, 124)
    assert result.eye_height_vppd == pytest.approx(-0.15, abs=1e-9)
    assert result.eye_width_ui == 0.0


def test_eye_needs_ones_and_zeros():
    t, v = nrz([0.6] * 20, edge=0.2 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, [1] * 20, UI / 2, 1, 18)


# CROSSINGS

def test_crossings_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0, -1.0, 1.0])
    times, directions = crossings(t, v, 0.0, 5.0)
    assert times == pytest.approx([0.5, 2.75, 4.5])
    assert list(directions) == [1, -1, 1]
    times, directions = crossings(t, v, 1.0, 4.5)
    assert times == pytest.approx([2.75]) and list(directions) == [-1]


def test_crossings_window_outside_the_waveform_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="not inside"):
        crossings(t, np.sin(9 * t), -0.1, 1.0)
    with pytest.raises(ValueError):
        crossings(t, np.sin(9 * t)[:-1], 0.0, 1.0)


# CLOCK

def clock(duty, periods=12, edge=150e-12, delay=0.4e-9, grid=5e-12):
    """Trapezoid clock of +-0.3 V that rises through 0 at delay + k * PERIOD."""
    return trapezoid_clock(duty, periods, edge, delay, grid, PERIOD)


@pytest.mark.parametrize("duty, expected", [(0.58, 400e-12), (0.42, -400e-12), (0.5, 0.0), (0.505, 25e-12)])
def test_high_minus_low_known_answer(duty, expected):
    t, v = clock(duty)
    assert high_minus_low(t, v, 1e-9, 11 * PERIOD, PERIOD) == pytest.approx(expected, abs=0.5e-12)


def test_high_minus_low_swapped_polarity_reads_the_other_sign():
    t, v = clock(0.58)
    assert high_minus_low(t, -v, 1e-9, 11 * PERIOD, PERIOD) == pytest.approx(-400e-12, abs=0.5e-12)


def test_high_minus_low_window_starting_in_a_high_phase_counts_whole_periods():
    t, v = clock(0.58)
    start = 0.4e-9 + 2 * PERIOD + 0.3 * PERIOD
    assert high_minus_low(t, v, start, start + 6 * PERIOD, PERIOD) == pytest.approx(400e-12, abs=0.5e-12)


def test_high_minus_low_too_few_periods_raise():
    t, v = clock(0.58)
    with pytest.raises(ValueError, match="whole periods"):
        high_minus_low(t, v, 1e-9, 1e-9 + 2.5 * PERIOD, PERIOD)


def test_high_minus_low_wrong_period_raises():
    t, v = clock(0.58)
    with pytest.raises(ValueError, match="nominal"):
        high_minus_low(t, v, 1e-9, 11 * PERIOD, 2 * PERIOD)


def test_high_minus_low_glitch_raises():
    t, v = clock(0.58)
    glitch = (t > 6.0e-9) & (t < 6.05e-9)
    v = np.where(glitch, -0.3, v)
    with pytest.raises(ValueError):
        high_minus_low(t, v, 1e-9, 11 * PERIOD, PERIOD)


def test_high_minus_low_garbled_waveform_raises():
    t, v = clock(0.58)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        high_minus_low(t, bad, 1e-9, 11 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        high_minus_low(t[::-1], v, 1e-9, 11 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        high_minus_low(t, v[:-1], 1e-9, 11 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        high_minus_low(t, v, 1e-9, 40 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        high_minus_low(t, np.full_like(v, 0.3), 1e-9, 11 * PERIOD, PERIOD)


# EVEN AND ODD UIS

def segment(first, length):
    return prbs7(first) + [1 - i % 2 for i in range(length)] + [0] * 8


@pytest.mark.parametrize("first", [40, 41])
@pytest.mark.parametrize("shift", [17e-12, -17e-12])
def test_even_minus_odd_known_answer(first, shift):
    # Odd boundaries late by shift lengthen every even UI and shorten every odd one.
    sent = segment(first, 32)
    assert sent[first:first + 4] == [1, 0, 1, 0]
    t, v = nrz(levels_of(sent, 0.3, -0.3), edge=0.3 * UI, shift=shift, delay=1.1e-9)
    result = even_minus_odd(t, v, UI, 1.1e-9 + UI / 2, first, first + 31)
    assert result == pytest.approx(2 * shift * 1e12, abs=0.01)


def test_even_minus_odd_without_distortion_is_zero():
    sent = segment(40, 32)
    t, v = nrz(levels_of(sent), edge=0.4 * UI)
    assert even_minus_odd(t, v, UI, UI / 2, 40, 71) == pytest.approx(0.0, abs=0.01)


def test_even_minus_odd_missing_crossing_fails():
    sent = segment(40, 32)
    sent[55] = sent[54]
    t, v = nrz(levels_of(sent), edge=0.3 * UI)
    with pytest.raises(ValueError, match="crossings"):
        even_minus_odd(t, v, UI, UI / 2, 40, 71)


def test_even_minus_odd_extra_crossing_fails():
    sent = segment(40, 32)
    t, v = flip(*nrz(levels_of(sent), edge=0.3 * UI), 50.45 * UI, 50.55 * UI)
    with pytest.raises(ValueError, match="crossings"):
        even_minus_odd(t, v, UI, UI / 2, 40, 71)


def test_even_minus_odd_rejects_short_or_outside_segment():
    sent = segment(40, 32)
    t, v = nrz(levels_of(sent), edge=0.3 * UI)
    with pytest.raises(ValueError):
        even_minus_odd(t, v, UI, UI / 2, 40, 42)
    with pytest.raises(ValueError):
        even_minus_odd(t, v, UI, UI / 2, 70, 100)


# EVEN AND ODD UIS FITTED OVER PRBS CROSSINGS

def placed_nrz(sent, lateness, edge=0.2 * UI, grid=UI / 61, seed=3):
    """Bit i centred at (i + 0.5) UI with +-0.6 V levels; boundary n | n + 1 at (n + 1) UI + lateness[n]."""
    bounds = np.arange(1, len(sent)) * UI + np.asarray(lateness[:len(sent) - 1])
    corners_t, corners_v = [0.0], [0.6 if sent[0] else -0.6]
    for n, bound in enumerate(bounds):
        corners_t += [bound - edge / 2, bound + edge / 2]
        corners_v += [0.6 if sent[n] else -0.6, 0.6 if sent[n + 1] else -0.6]
    end = len(sent) * UI
    corners_t.append(end)
    corners_v.append(corners_v[-1])
    rng = np.random.default_rng(seed)
    times = np.cumsum(rng.uniform(0.2, 1.8, size=int(2 * end / grid)) * grid)
    t = np.union1d(corners_t, times[times < end])
    return t, np.interp(t, corners_t, corners_v)


def lateness_of(sent, even_minus_odd_s, isi_s=None, rise_s=0.0, constant_s=0.0):
    """Boundary lateness n | n + 1 with a known even/odd, a rise-fall offset and ISI, {offset from n: seconds}."""
    sent = np.asarray(sent)
    lateness = np.zeros(sent.size)
    for n in range(8, sent.size - 2):
        direction = 2 * sent[n + 1] - 1
        parity = 0.25 if n % 2 == 0 else -0.25
        isi = sum(weight * (2 * sent[n + offset] - 1) for offset, weight in (isi_s or {}).items())
        lateness[n] = constant_s + parity * even_minus_odd_s + direction * (rise_s + isi)
    return lateness


@pytest.mark.parametrize("even_minus_odd_ps", [12.0, -12.0, 0.0])
def test_prbs_fit_known_answer_with_isi(even_minus_odd_ps):
    sent = prbs7(180)
    lateness = lateness_of(sent, even_minus_odd_ps * 1e-12, isi_s={-6: -2e-12, -2: -4e-12, -1: -15e-12, 2: 3e-12},
                           rise_s=6e-12, constant_s=9e-12)
    t, v = placed_nrz(sent, lateness)
    fit = prbs_even_minus_odd(t, v, UI, UI / 2, sent, 40, 166)
    assert fit.even_minus_odd_ps == pytest.approx(even_minus_odd_ps, abs=0.05)
    assert fit.crossings == int(np.count_nonzero(np.diff(sent[40:167])))
    assert fit.residual_ps < 0.05 and fit.standard_error_ps < 0.05


def test_prbs_fit_separates_parity_from_isi():
    # Strong ISI alone gives no even/odd, where the crossings' plain parity means read one.
    sent = prbs7(180)
    lateness = lateness_of(sent, 0.0, isi_s={-3: -5e-12, -2: -8e-12, -1: -30e-12, 2: 5e-12})
    t, v = placed_nrz(sent, lateness)
    assert prbs_even_minus_odd(t, v, UI, UI / 2, sent, 40, 166).even_minus_odd_ps == pytest.approx(0.0, abs=0.05)
    changes = 40 + np.flatnonzero(np.diff(sent[40:167]))
    late = lateness[changes]
    plain = 2 * (late[changes % 2 == 0].mean() - late[changes % 2 == 1].mean()) * 1e12
    assert abs(plain) > 1.0


def low_pass_nrz(sent, even_minus_odd_s, tau, offset=0.0, step=UI / 50):
    """NRZ with even UIs longer by even_minus_odd_s, through a first-order low pass, plus a baseline offset.

    The response to each edge is exact, so the crossings carry no grid error.
    """
    levels = np.where(np.asarray(sent) == 1, 0.6, -0.6)
    bounds = np.arange(1, levels.size) * UI + np.where(np.arange(1, levels.size) % 2 == 1, even_minus_odd_s / 2, 0.0)
    t = np.arange(0, levels.size * UI, step)
    v = np.full(t.size, levels[0] + offset)
    for bound, jump in zip(bounds, np.diff(levels)):
        after = t > bound
        v[after] += jump * (1 - np.exp(-(t[after] - bound) / tau))
    return t, v


@pytest.mark.parametrize("even_minus_odd_ps", [10.0, -10.0])
def test_prbs_fit_through_a_low_pass_and_a_baseline_offset(even_minus_odd_ps):
    # The low pass delays every crossing by about 0.69 tau, which t0 leaves in the constant term.
    sent = prbs7(180)
    tau = 0.35 * UI
    t, v = low_pass_nrz(sent, even_minus_odd_ps * 1e-12, tau, offset=0.03)
    fit = prbs_even_minus_odd(t, v, UI, UI / 2 + 0.69 * tau, sent, 40, 166)
    assert fit.even_minus_odd_ps == pytest.approx(even_minus_odd_ps, abs=0.1 * abs(even_minus_odd_ps))
    assert 0 < fit.standard_error_ps < 0.5


def test_prbs_fit_needs_more_crossings_than_terms():
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    with pytest.raises(ValueError, match="terms"):
        prbs_even_minus_odd(t, v, UI, UI / 2, sent, 40, 70, before=14, after=1, least=4)


def test_prbs_fit_bit_order_is_not_searched():
    # Bits one place late swap every parity, so the figure changes sign.
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    late = prbs_even_minus_odd(t + UI, v, UI, UI / 2, [0] + list(sent[:-1]), 41, 167)
    assert late.even_minus_odd_ps == pytest.approx(-12.0, abs=0.05)


def test_prbs_fit_too_few_crossings_fails():
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    with pytest.raises(ValueError, match="at least 32"):
        prbs_even_minus_odd(t, v, UI, UI / 2, sent, 40, 90)


def test_prbs_fit_on_a_1010_segment_fails():
    # Every crossing of 1010 has the parity of its direction, so the two cannot be told apart.
    sent = [0] * 10 + [1 - i % 2 for i in range(80)] + [0] * 4
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    with pytest.raises(ValueError, match="apart"):
        prbs_even_minus_odd(t, v, UI, UI / 2, sent, 10, 89)


def test_prbs_fit_missing_or_extra_crossing_fails():
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    changes = 40 + np.flatnonzero(np.diff(sent[40:167]))
    steady = 40 + np.flatnonzero(np.diff(sent[40:167]) == 0)
    glitched = flip(t, v, (steady[3] + 0.9) * UI, (steady[3] + 1.1) * UI)
    with pytest.raises(ValueError, match="crossings"):
        prbs_even_minus_odd(*glitched, UI, UI / 2, sent, 40, 166)
    wrong = list(sent)
    wrong[changes[5] + 1] = wrong[changes[5]]
    with pytest.raises(ValueError, match="crossings"):
        prbs_even_minus_odd(t, v, UI, UI / 2, wrong, 40, 166)


def test_prbs_fit_inverted_waveform_fails():
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    with pytest.raises(ValueError, match="other way"):
        prbs_even_minus_odd(t, -v, UI, UI / 2, sent, 40, 166)


def test_prbs_fit_garbled_input_fails():
    sent = prbs7(180)
    t, v = placed_nrz(sent, lateness_of(sent, 12e-12))
    bad = v.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError):
        prbs_even_minus_odd(t, bad, UI, UI / 2, sent, 40, 166)
    with pytest.raises(ValueError):
        prbs_even_minus_odd(t, v[:-1], UI, UI / 2, sent, 40, 166)
    with pytest.raises(ValueError):
        prbs_even_minus_odd(t, v, UI, UI / 2, [2 if bit else 0 for bit in sent], 40, 166)
    with pytest.raises(ValueError):
        prbs_even_minus_odd(t, v, UI, UI / 2, sent, 1, 166)
    with pytest.raises(ValueError):
        prbs_even_minus_odd(t, v, UI, UI / 2, sent, 40, 179)
    with pytest.raises(ValueError, match="not inside"):
        prbs_even_minus_odd(t, v, UI, UI / 2 + 40 * UI, sent, 40, 166)


# POWER

def test_power_constant_supplies():
    t = np.linspace(0, 10e-9, 51)
    supplies = [(4.0, np.full_like(t, -0.044)), (1.2, np.full_like(t, -0.020))]
    assert power_mw(t, supplies, 1e-9, 9e-9) == pytest.approx(200.0, rel=1e-9)


def test_power_weights_by_time():
    # Dense steps at 10 mA and sparse ones at 30 mA: a plain sample mean gives about 11 mW.
    t = np.concatenate((np.linspace(0, 5e-9, 200), [5e-9 + 1e-15, 7.5e-9, 10e-9]))
    current = np.where(t <= 5e-9, -0.010, -0.030)
    assert power_mw(t, [(1.0, current)], 0.0, 10e-9) == pytest.approx(20.0, abs=1e-3)
    assert power_mw(t, [(1.0, current)], 2.5e-9, 7.5e-9) == pytest.approx(20.0, abs=1e-3)


def test_power_sign():
    t = np.linspace(0, 1e-9, 11)
    assert power_mw(t, [(1.2, np.full_like(t, 0.010))], 0.0, 1e-9) == pytest.approx(-12.0)


def test_power_bad_input_fails():
    t = np.linspace(0, 1e-9, 11)
    current = np.full_like(t, -0.01)
    with pytest.raises(ValueError):
        power_mw(t, [], 0.0, 1e-9)
    with pytest.raises(ValueError):
        power_mw(t, [(1.2, current[:-1])], 0.0, 1e-9)
    with pytest.raises(ValueError):
        power_mw(t, [(1.2, current)], 0.0, 2e-9)
    with pytest.raises(ValueError):
        power_mw(t, [(1.2, current)], 0.5e-9, 0.5e-9)
    current[3] = np.nan
    with pytest.raises(ValueError):
        power_mw(t, [(1.2, current)], 0.0, 1e-9)


# MODEL AGREEMENT

def test_relative_error_known_answer_and_order():
    from kamrail.measure import relative_error_pct
    assert relative_error_pct(1.0, 0.8) == pytest.approx(25.0)
    assert relative_error_pct(0.8, 1.0) == pytest.approx(20.0)
    assert relative_error_pct(0.6, 1.2) == pytest.approx(50.0)


@pytest.mark.parametrize("estimate, reference", [(1.0, 0.0), (1.0, -0.5), (float("nan"), 1.0), (1.0, float("inf"))])
def test_relative_error_bad_input(estimate, reference):
    from kamrail.measure import relative_error_pct
    with pytest.raises(ValueError):
        relative_error_pct(estimate, reference)


# SPREAD OF SAMPLES

def test_spread_known_answer():
    mean, sigma, bound = measure.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert bound == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_spread_of_a_negative_mean_takes_its_magnitude():
    assert measure.spread([-1.0, -3.0], least=2) == pytest.approx((-2.0, 2 ** 0.5, 2.0 + 3 * 2 ** 0.5))
    assert measure.spread([-1.0, -2.0, -3.0, -4.0])[2] == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


@pytest.mark.parametrize("values, least, message", [([1.0, 2.0], 3, "at least 3"), ([5.0], 2, "at least 2"),
                                                    ([1.0, 2.0, math.inf], 3, "finite"),
                                                    ([[1.0, 2.0, 3.0]], 3, "at least 3")])
def test_spread_rejects_too_few_or_bad_values(values, least, message):
    with pytest.raises(ValueError, match=message):
        measure.spread(values, least=least)


# FIGURE LOGS

def test_read_figures_takes_required_and_optional_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note = text\neven_odd_ps = 12.5\nother: 3\nmodel_dcc_code = 55\n")
    assert measure.read_figures(log, ["even_odd_ps"], ["model_dcc_code", "absent"]) == {
        "even_odd_ps": 12.5, "model_dcc_code": 55.0}


@pytest.mark.parametrize("text, message", [("", "no even_odd_ps"), ("even_odd_ps = 1\neven_odd_ps = 2\n", "twice"),
                                           ("even_odd_ps = high\n", "not a number"),
                                           ("even_odd_ps = nan\n", "is nan"), ("even_odd_ps = 1 2\n", "unparsed")])
def test_read_figures_refuses_missing_repeated_or_garbled_figures(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_figures(log, ["even_odd_ps"])
    with pytest.raises(ValueError, match="no such file"):
        measure.read_figures(tmp_path / "absent.log", ["even_odd_ps"])
