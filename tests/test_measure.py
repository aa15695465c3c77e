import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail.measure import align, even_odd, eye, power_mw, read_wrdata  # noqa: E402

UI = 1.25e-9
STEP = UI / 32


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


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


# EVEN AND ODD UIS

def segment(first, length):
    return prbs7(first) + [1 - i % 2 for i in range(length)] + [0] * 8


@pytest.mark.parametrize("first", [40, 41])
@pytest.mark.parametrize("shift", [17e-12, -17e-12])
def test_even_odd_known_answer(first, shift):
    sent = segment(first, 32)
    assert sent[first:first + 4] == [1, 0, 1, 0]
    t, v = nrz(levels_of(sent, 0.3, -0.3), edge=0.3 * UI, shift=shift, delay=1.1e-9)
    result = even_odd(t, v, UI, 1.1e-9 + UI / 2, first, first + 31)
    assert result == pytest.approx(34.0, abs=0.01)


def test_even_odd_without_distortion_is_zero():
    sent = segment(40, 32)
    t, v = nrz(levels_of(sent), edge=0.4 * UI)
    assert even_odd(t, v, UI, UI / 2, 40, 71) == pytest.approx(0.0, abs=0.01)


def test_even_odd_missing_crossing_fails():
    sent = segment(40, 32)
    sent[55] = sent[54]
    t, v = nrz(levels_of(sent), edge=0.3 * UI)
    with pytest.raises(ValueError, match="crossings"):
        even_odd(t, v, UI, UI / 2, 40, 71)


def test_even_odd_extra_crossing_fails():
    sent = segment(40, 32)
    t, v = flip(*nrz(levels_of(sent), edge=0.3 * UI), 50.45 * UI, 50.55 * UI)
    with pytest.raises(ValueError, match="crossings"):
        even_odd(t, v, UI, UI / 2, 40, 71)


def test_even_odd_rejects_short_or_outside_segment():
    sent = segment(40, 32)
    t, v = nrz(levels_of(sent), edge=0.3 * UI)
    with pytest.raises(ValueError):
        even_odd(t, v, UI, UI / 2, 40, 42)
    with pytest.raises(ValueError):
        even_odd(t, v, UI, UI / 2, 70, 100)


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
