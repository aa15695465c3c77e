import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import trapezoid_clock

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import characterise as char  # noqa: E402
from kamrail import draws  # noqa: E402

PERIOD = 2.5e-9
UI = PERIOD / 2


def clock(duty, periods=6, edge=200e-12, delay=0.3e-9, grid=7e-12):
    """Trapezoid clock of +-0.3 V, rising through 0 at delay + k * PERIOD."""
    return trapezoid_clock(duty, periods, edge, delay, grid, PERIOD)


def alternating(levels_per_ui, shift, edge=300e-12, offset=None, grid=5e-12):
    """1010 waveform with ones in even UIs; boundary k moves by shift when k is odd."""
    count = len(levels_per_ui)
    bounds = np.arange(count + 1) * UI + np.where(np.arange(count + 1) % 2 == 1, shift, 0.0)
    corners_t, corners_v = [0.0], [levels_per_ui[0]]
    for k in range(1, count):
        corners_t += [bounds[k] - edge / 2, bounds[k] + edge / 2]
        corners_v += [levels_per_ui[k - 1], levels_per_ui[k]]
    corners_t.append(bounds[count])
    corners_v.append(levels_per_ui[-1])
    t = np.union1d(corners_t, np.arange(0, bounds[count], grid))
    v = np.interp(t, corners_t, corners_v)
    if offset is not None:
        v = v + offset(t)
    return t, v


def cascade(t, u, taus, oversample=10):
    """Three first-order sections in cascade on u held between samples, run on a finer grid."""
    fine = np.linspace(t[0], t[-1], (t.size - 1) * oversample + 1)
    step = fine[1] - fine[0]
    out = np.asarray(u, dtype=float)[np.minimum(np.searchsorted(t, fine, side="right") - 1, t.size - 1)]
    for tau in taus:
        decay = np.exp(-step / tau)
        state = out[0]
        filtered = np.empty_like(out)
        for index, value in enumerate(out):
            filtered[index] = state
            state = state * decay + value * (1 - decay)
        out = filtered
    return out[::oversample]


# CROSSINGS AND DUTY

@pytest.mark.parametrize("duty", [0.42, 0.58])
def test_duty_in_window_either_edge_first(duty):
    t, v = clock(duty)
    rise_first = char.duty_in_window(t, v, 0.3e-9 + PERIOD - 0.1e-9, PERIOD)
    fall_first = char.duty_in_window(t, v, 0.3e-9 + PERIOD + 0.2e-9, PERIOD)
    assert rise_first == pytest.approx(duty, abs=1e-9)
    assert fall_first == pytest.approx(duty, abs=1e-9)


def test_duty_of_swapped_sides_is_the_complement():
    t, v = clock(0.58)
    assert char.duty_in_window(t, -v, 0.3e-9 + PERIOD - 0.1e-9, PERIOD) == pytest.approx(0.42, abs=1e-9)


def test_duty_table_reads_each_window():
    t1, v1 = clock(0.45, periods=3)
    t2, v2 = clock(0.55, periods=3, delay=0.3e-9 + 3 * PERIOD)
    keep = t2 > t1[-1]
    t, v = np.concatenate((t1, t2[keep])), np.concatenate((v1, v2[keep]))
    starts = np.array([PERIOD + 0.1e-9, 4 * PERIOD + 0.1e-9])
    assert char.duty_table(t, v, starts, PERIOD) == pytest.approx([0.45, 0.55], abs=1e-9)


def test_duty_window_with_a_missing_edge_raises():
    t, v = clock(0.5)
    v = np.where((t > 1.5 * PERIOD) & (t < 2.2 * PERIOD), 0.3, v)
    with pytest.raises(ValueError, match="expected one of each"):
        char.duty_in_window(t, v, PERIOD, PERIOD)


@pytest.mark.parametrize("bad", ["nan", "short", "outside"])
def test_duty_rejects_garbled_input(bad):
    t, v = clock(0.5)
    start = PERIOD
    if bad == "nan":
        v = v.copy()
        v[10] = np.nan
    elif bad == "short":
        v = v[:-1]
    else:
        start = t[-1]
    with pytest.raises(ValueError):
        char.duty_in_window(t, v, start, PERIOD)


# SKEW

@pytest.mark.parametrize("shift", [20e-12, -20e-12])
def test_skew_sign(shift):
    t, v = alternating([0.6, -0.6] * 12, shift)
    assert char.skew(t, v, 2 * UI, 22 * UI, UI) == pytest.approx(2 * shift, abs=1e-14)
    assert char.skew(t, -v, 2 * UI, 22 * UI, UI) == pytest.approx(-2 * shift, abs=1e-14)


@pytest.mark.parametrize("shift", [15e-12, -15e-12])
def test_mid_level_skew_ignores_a_slow_tail(shift):
    def tail(t):
        return -0.08 * np.exp(-t / 20e-9)

    t, v = alternating([0.6, -0.6] * 16, shift, offset=tail)
    start = 4 * UI - UI / 2 + 1e-12
    assert abs(char.skew(t, v, start, start + 24 * UI, UI) - 2 * shift) > 10e-12
    assert char.mid_level_skew(t, v, start, start + 24 * UI, UI) == pytest.approx(2 * shift, abs=0.1e-12)


def test_skew_needs_alternating_crossings():
    t, v = alternating([0.6, -0.6, 0.6, 0.6, -0.6, 0.6, -0.6, 0.6], 0.0)
    with pytest.raises(ValueError):
        char.skew(t, v, 0.5 * UI, 7.5 * UI, UI)


def segment_after_zeros(launch, delay, bits, shift=0.0, tail=6):
    """-0.6 V, then a 1010 segment whose first 1 is the bit launched at launch, delayed by delay.

    Every odd boundary of the segment moves by shift, so the even UIs are 2 shift longer than the odd.
    """
    count = bits + tail
    boundaries = launch + delay + np.arange(count + 1) * UI + np.where(np.arange(count + 1) % 2 == 1, shift, 0.0)
    levels = [0.6 if index % 2 == 0 else -0.6 for index in range(bits)] + [-0.6] * tail
    corners_t, corners_v = [0.0, boundaries[0] - 50e-12], [-0.6, -0.6]
    for index, level in enumerate(levels):
        corners_t += [boundaries[index] + 50e-12, boundaries[index + 1] - 50e-12]
        corners_v += [level, level]
    t = np.union1d(corners_t, np.arange(0, corners_t[-1], 5e-12))
    return t, np.interp(t, corners_t, corners_v)


@pytest.mark.parametrize("pattern_start", [char.PULSE_BIT, char.PATTERN_START])
def test_pattern_window_follows_the_segment_start(pattern_start):
    launch, delay = 6.2 * UI, 1.3 * UI
    t, v = segment_after_zeros(launch, delay, 60)
    start, stop = char.pattern_window(t, v, launch, UI, pattern_start)
    skipped = pattern_start + char.PATTERN_BITS - char.PATTERN_MEASURED - char.PULSE_BIT
    assert start == pytest.approx(launch + delay + (skipped - 0.5) * UI, abs=1e-15)
    assert stop - start == pytest.approx(char.PATTERN_MEASURED * UI, abs=1e-15)


@pytest.mark.parametrize("shift", [12e-12, -12e-12])
def test_skew_of_the_short_segment(shift):
    launch, delay = 6.2 * UI, 1.3 * UI
    t, v = segment_after_zeros(launch, delay, char.PATTERN_BITS, shift)
    start, stop = char.pattern_window(t, v, launch, UI, char.PULSE_BIT)
    assert char.mid_level_skew(t, v, start, stop, UI) == pytest.approx(2 * shift, abs=0.1e-12)


def test_pattern_window_needs_the_first_rise():
    t = np.linspace(0, 40 * UI, 4001)
    with pytest.raises(ValueError, match="never crosses"):
        char.pattern_window(t, np.full_like(t, -0.6), 6 * UI, UI, char.PULSE_BIT)


# PULSES

def smooth_pulse(t):
    return 0.4 * np.exp(-((t - 1.5 * UI) / (0.5 * UI)) ** 2) + 0.02 * np.exp(-t / (6 * UI)) * (t > 0)


def test_pulse_response_of_a_linear_system():
    launch = 6.1 * UI
    t = np.union1d(np.linspace(0, 50 * UI, 40001), launch + np.arange(1024) * UI / 32)
    ripple = 0.004 * np.sin(2 * np.pi * t / PERIOD + 0.3)
    level = -0.9 + ripple
    single = level + 2 * smooth_pulse(t - launch)
    expected = smooth_pulse(np.arange(1024) * UI / 32)
    result = char.pulse_response(t, single, launch, PERIOD)
    assert result.shape == (1024,)
    assert result == pytest.approx(expected, abs=2e-6)
    assert char.post_response(t, level - 2 * smooth_pulse(t - launch), launch, PERIOD) == pytest.approx(
        expected, abs=2e-6)


def test_pulse_response_needs_the_whole_span():
    t = np.linspace(0, 20 * UI, 2001)
    with pytest.raises(ValueError):
        char.pulse_response(t, np.zeros_like(t), 4 * UI, PERIOD)
    with pytest.raises(ValueError):
        char.pulse_response(t, np.zeros_like(t), 1 * UI, PERIOD, length=64)


def test_launch_time_picks_the_rise_near_nominal():
    t, v = clock(0.5, delay=0.31e-9)
    assert char.launch_time(t, v, 0.31e-9 + 3 * PERIOD + 0.2e-9, PERIOD) == pytest.approx(
        0.31e-9 + 3 * PERIOD, abs=1e-15)
    with pytest.raises(ValueError):
        char.launch_time(t, v, 0.31e-9 + 3.5 * PERIOD, PERIOD)


# DUTY SENSOR

def test_duty_step_time():
    assert char.duty_step_time(100e-9, 0.45, 0.55, PERIOD) == pytest.approx(100e-9)
    assert char.duty_step_time(100e-9, 0.5, 0.45, PERIOD) == pytest.approx(100e-9 - 0.025 * PERIOD)


def test_sense_gain_and_its_sign():
    assert char.sense_gain(-0.055, 0.0562, 0.45, 0.55) == pytest.approx(11.12)
    assert char.sense_gain(0.0562, -0.055, 0.45, 0.55) == pytest.approx(-11.12)
    with pytest.raises(ValueError):
        char.sense_gain(-0.055, 0.0562, 0.55, 0.45)


@pytest.mark.parametrize("taus", [(13e-9, 5e-9, 2.5e-9), (20e-9, 3e-9, 1e-9)])
def test_fit_sections_known_taus(taus):
    t = np.arange(0, 130e-9, 20e-12) + 50e-9
    response = -0.06 + 0.12 * char.sections_step(t - 50e-9, taus)
    fitted, sizes, misfit = char.fit_sections(t, response, [50e-9], 50e-9, t[-1], count=3)
    assert fitted == pytest.approx(taus, rel=2e-3)
    assert sizes == pytest.approx([0.12], rel=1e-4)
    assert misfit < 1e-5


def test_fit_sections_with_steps_before_settling():
    taus = (30e-9, 9e-9, 4e-9)
    t = np.arange(0, 300e-9, 20e-12)
    response = 0.4 + 0.002 * char.sections_step(t - 40e-9, taus) * (t >= 40e-9)
    response += -0.06 * char.sections_step(t - 120e-9, taus) * (t >= 120e-9)
    response += 0.12 * char.sections_step(t - 200e-9, taus) * (t >= 200e-9)
    fitted, sizes, misfit = char.fit_sections(t, response, [40e-9, 120e-9, 200e-9], 10e-9, t[-1], count=3)
    assert fitted == pytest.approx(taus, rel=2e-3)
    assert sizes == pytest.approx([0.002, -0.06, 0.12], rel=1e-4)


def test_fit_sections_removes_a_clocked_disturbance():
    taus = (13e-9, 5e-9, 2.5e-9)
    t = np.arange(0, 130e-9, 20e-12)
    kick = 0.8e-3 * np.exp(-((t % 10e-9) / 0.3e-9))
    response = 0.11 * char.sections_step(t, taus) + kick
    groups = np.minimum((t % 10e-9) / 10e-9 * 100, 99).astype(int)
    plain, _, plain_misfit = char.fit_sections(t, response, [0.0], 0.0, t[-1], count=3)
    fitted, _, misfit = char.fit_sections(t, response, [0.0], 0.0, t[-1], groups, count=3)
    assert fitted == pytest.approx(taus, rel=5e-3)
    assert misfit < plain_misfit / 5


@pytest.mark.parametrize("tau", [4.4e-9, 9e-9])
def test_fit_of_equal_sections(tau):
    t = np.arange(0, 100e-9, 20e-12)
    response = 0.05 - 0.1 * char.sections_step(t - 10e-9, [tau] * 4) * (t >= 10e-9)
    fitted, sizes, misfit = char.fit_sections(t, response, [10e-9], 0.0, t[-1], count=4, equal=True)
    assert fitted == pytest.approx([tau] * 4, rel=1e-4)
    assert sizes == pytest.approx([-0.1], rel=1e-5)
    assert misfit < 1e-5


def test_fit_of_four_free_sections():
    taus = (9e-9, 5e-9, 3e-9, 1.5e-9)
    t = np.arange(0, 100e-9, 20e-12)
    response = 0.1 * char.sections_step(t - 10e-9, taus) * (t >= 10e-9)
    fitted, _, misfit = char.fit_sections(t, response, [10e-9], 0.0, t[-1], count=4)
    assert fitted.shape == (4,)
    assert misfit < 1e-4
    # The fitted cascade answers a step as the true one does
    x = np.linspace(0, 60e-9, 601)
    assert char.sections_step(x, fitted) == pytest.approx(char.sections_step(x, taus), abs=1e-3)


def test_sections_step_starts_at_zero_and_settles():
    shape = char.sections_step(np.array([0.0, 1e-6]), (13e-9, 5e-9, 2.5e-9))
    assert shape == pytest.approx([0.0, 1.0], abs=1e-12)
    nearly = char.sections_step(np.array([10e-9]), (5e-9, 5e-9 * (1 - 1e-6), 5e-9))
    assert np.isfinite(nearly).all()


@pytest.mark.parametrize("count", [1, 2, 4])
def test_sections_step_of_equal_sections(count):
    tau = 4.4e-9
    x = np.linspace(0, 40e-9, 81)
    u = x / tau
    erlang = 1 - np.exp(-u) * sum(u ** k / math.factorial(k) for k in range(count))
    assert char.sections_step(x, [tau] * count) == pytest.approx(erlang, abs=1e-12)
    # Sections 0.05 % apart are pulled 0.1 % apart, close to the equal ones
    spread = tau * (1 + 5e-4 * np.arange(count))
    assert char.sections_step(x, spread) == pytest.approx(erlang, abs=2e-3)


def test_sections_step_of_distinct_sections():
    taus = (7e-9, 4.4e-9, 3e-9, 1.5e-9)
    x = np.array([2e-9, 10e-9, 30e-9])
    expected = np.ones_like(x)
    for i, tau in enumerate(taus):
        weight = np.prod([tau / (tau - other) for j, other in enumerate(taus) if j != i])
        expected -= weight * np.exp(-x / tau)
    assert char.sections_step(x, taus[::-1]) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(ValueError):
        char.sections_step(x, [])
    with pytest.raises(ValueError):
        char.sections_step(x, [4e-9, -1e-9])


def test_settle_time_of_one_section():
    assert char.settle_time([10e-9], 0.01) == pytest.approx(10e-9 * math.log(100), rel=1e-9)
    assert char.settle_time([10e-9, 10e-9], 0.01) > char.settle_time([10e-9], 0.01)
    with pytest.raises(ValueError):
        char.settle_time([10e-9], 1.5)


def sensed_clock(t, timing, high=0.64, low=-0.66, edge=200e-12):
    """Trapezoid clock with the sensor deck's duties: 50 %, then 45 % from low_on, 55 % from high_on."""
    period = timing["period"]
    corners_t, corners_v = [0.0], [low]
    rise = timing["first_rise"]
    while rise < t[-1] + period:
        duty = 0.5 if rise < timing["low_on"] - period / 2 else (
            char.SENSE_DUTY_LOW if rise < timing["high_on"] - period / 2 else char.SENSE_DUTY_HIGH)
        corners_t += [rise - edge / 2, rise + edge / 2, rise + duty * period - edge / 2, rise + duty * period + edge / 2]
        corners_v += [low, high, high, low]
        rise += period
    return np.interp(t, corners_t, corners_v)


# At 1.0 Gb/s a comparator edge falls within a quarter period of the deck's end
@pytest.mark.parametrize("bitrate", [0.8, 1.0])
def test_sense_figures_on_a_synthetic_sensor(monkeypatch, bitrate):
    monkeypatch.setattr(char, "SENSE_SECTIONS", 3)
    settings = {"bitrate_gbps": bitrate}
    timing = char.sense_timing(settings)
    gain, half, taus = 11.05e-3, 2.1e-3, (13e-9, 5e-9, 2.5e-9)
    # ngspice ends the deck at its stop time as printed, a hair before the stop that the timing holds
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 20e-12)) + 1)
    t[-1] -= 1e-15
    low_on = char.duty_step_time(timing["low_on"], 0.5, char.SENSE_DUTY_LOW, timing["period"])
    u = np.zeros_like(t)
    u[(t >= timing["half_on"]) & (t < low_on)] = half
    u[(t >= low_on) & (t < timing["high_on"])] = gain * (100 * (char.SENSE_DUTY_LOW - 0.5))
    u[t >= timing["high_on"]] = gain * (100 * (char.SENSE_DUTY_HIGH - 0.5))
    u += 0.3e-3 * np.sin(2 * np.pi * t / timing["period"])
    sensed = cascade(t, u, taus)
    q = np.where(sensed > 0, 1.2, 0.0)
    clock = sensed_clock(t, timing)
    figures = char.sense_figures(t, sensed, clock, q, timing, 1.2)
    assert figures["gain_mv"] == pytest.approx(11.05, rel=1e-3)
    # The clock's mean moves by 1.3 V times the 10 % step of duty
    assert figures["scale"] == pytest.approx(0.1105 / 0.13, rel=1e-3)
    assert figures["half_mv"] == pytest.approx(2.1, rel=2e-3)
    assert figures["taus"] == pytest.approx(taus, rel=2e-2)

    figures = char.sense_figures(t, -sensed, clock, 1.2 - q, timing, 1.2)
    assert figures["gain_mv"] == pytest.approx(-11.05, rel=1e-3)
    assert figures["scale"] == pytest.approx(-0.1105 / 0.13, rel=1e-3)
    assert figures["half_mv"] == pytest.approx(-2.1, rel=2e-3)
    assert char.sense_figures(t, sensed, -clock, q, timing, 1.2)["scale"] == pytest.approx(-0.85, rel=1e-3)


@pytest.mark.parametrize("equal", [False, True])
def test_sense_figures_of_four_equal_sections(monkeypatch, equal):
    monkeypatch.setattr(char, "SENSE_SECTIONS", 4)
    monkeypatch.setattr(char, "SENSE_EQUAL_SECTIONS", equal)
    timing = char.sense_timing({"bitrate_gbps": 0.8})
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 40e-12)) + 1)
    u = np.where(t >= timing["high_on"], 0.065, -0.065)
    sensed = cascade(t, u, (4.4e-9,) * 4)
    figures = char.sense_figures(t, sensed, sensed_clock(t, timing), np.where(sensed > 0, 1.2, 0.0), timing, 1.2)
    assert figures["taus"] == pytest.approx([4.4e-9] * 4, rel=2e-2)
    assert figures["scale"] == pytest.approx(1.0, rel=1e-3)


def test_sense_figures_need_a_clock_that_moves(monkeypatch):
    monkeypatch.setattr(char, "SENSE_SECTIONS", 3)
    timing = char.sense_timing({"bitrate_gbps": 0.8})
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 20e-12)) + 1)
    u = np.where(t >= timing["high_on"], 0.05, -0.05)
    sensed = cascade(t, u, (13e-9, 5e-9, 2.5e-9))
    with pytest.raises(ValueError, match="does not move"):
        char.sense_figures(t, sensed, np.zeros_like(t), np.where(sensed > 0, 1.2, 0.0), timing, 1.2)


def test_sense_figures_reject_a_sensor_too_slow_for_the_deck(monkeypatch):
    monkeypatch.setattr(char, "SENSE_SECTIONS", 3)
    timing = char.sense_timing({"bitrate_gbps": 0.8})
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 20e-12)) + 1)
    u = np.where(t >= timing["high_on"], 0.05, -0.05)
    sensed = cascade(t, u, (60e-9, 5e-9, 2e-9))
    with pytest.raises(ValueError, match="too slow"):
        char.sense_figures(t, sensed, sensed_clock(t, timing), np.where(sensed > 0, 1.2, 0.0), timing, 1.2)


# MEAN OF THE SENSED CLOCK

def uneven_clock(duty, high, low, rise_edge, fall_edge, periods=6, delay=0.3e-9, grid=7e-12):
    """Clock with unequal levels and edges, rising through the mid level at delay + k * PERIOD."""
    corners_t, corners_v = [0.0], [low]
    for k in range(periods):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - rise_edge / 2, rise + rise_edge / 2, fall - fall_edge / 2, fall + fall_edge / 2]
        corners_v += [low, high, high, low]
    t = np.union1d(corners_t, np.arange(0, delay + periods * PERIOD, grid))
    return t, np.interp(t, corners_t, corners_v)


@pytest.mark.parametrize("high, low, rise_edge, fall_edge", [(0.62, -0.66, 100e-12, 300e-12),
                                                             (0.66, -0.62, 300e-12, 100e-12)])
def test_mean_of_a_clock_with_unequal_levels_and_edges(high, low, rise_edge, fall_edge):
    duty = 0.53
    t, v = uneven_clock(duty, high, low, rise_edge, fall_edge)
    # Each linear edge sits at the middle level for its whole length, and the
    # levels hold for the rest of the high and low times.
    flat_high = duty * PERIOD - (rise_edge + fall_edge) / 2
    flat_low = PERIOD - flat_high - rise_edge - fall_edge
    expected = (high * flat_high + low * flat_low + (high + low) / 2 * (rise_edge + fall_edge)) / PERIOD
    start = 0.3e-9 + PERIOD + 0.37e-9
    assert char.mean_in_window(t, v, start, PERIOD) == pytest.approx(expected, abs=1e-9)
    assert char.mean_in_window(t, -v, start, PERIOD) == pytest.approx(-expected, abs=1e-9)
    assert char.mean_table(t, v, [start, start + PERIOD], PERIOD) == pytest.approx([expected] * 2, abs=1e-9)


def test_mean_follows_the_duty():
    low_t, low_v = uneven_clock(0.45, 0.65, -0.65, 100e-12, 100e-12)
    high_t, high_v = uneven_clock(0.55, 0.65, -0.65, 100e-12, 100e-12)
    start = 0.3e-9 + PERIOD
    assert char.mean_in_window(low_t, low_v, start, PERIOD) == pytest.approx(-0.065, abs=1e-9)
    assert char.mean_in_window(high_t, high_v, start, PERIOD) == pytest.approx(0.065, abs=1e-9)


@pytest.mark.parametrize("bad", ["nan", "short", "outside", "length"])
def test_mean_rejects_garbled_input(bad):
    t, v = clock(0.5)
    start, length = PERIOD, PERIOD
    if bad == "nan":
        v = v.copy()
        v[10] = np.nan
    elif bad == "short":
        v = v[:-1]
    elif bad == "outside":
        start = t[-1] - PERIOD / 2
    else:
        length = 0.0
    with pytest.raises(ValueError):
        char.mean_in_window(t, v, start, length)


def filtered(t, u, tau):
    """u through a first-order filter of time constant tau, exactly for u linear between samples."""
    out = np.empty_like(u)
    out[0] = u[0]
    for index in range(1, t.size):
        step = t[index] - t[index - 1]
        decay = np.exp(-step / tau)
        slope = (u[index] - u[index - 1]) / step
        out[index] = (out[index - 1] - u[index - 1] + slope * tau) * decay + u[index] - slope * tau
    return out


@pytest.mark.parametrize("tau", [3e-9, 6.5e-9])
def test_mean_table_takes_out_a_first_order_lag(tau):
    # A clock that steps its duty from 45 % to 55 % at its fifth rise, seen through a filter
    t1, v1 = clock(0.45, periods=5, grid=2e-12)
    t2, v2 = clock(0.55, periods=25, delay=0.3e-9 + 5 * PERIOD, grid=2e-12)
    keep = t2 > t1[-1]
    t, v = np.concatenate((t1, t2[keep])), np.concatenate((v1, v2[keep]))
    lagged = filtered(t, v, tau)
    step = 0.3e-9 + 5 * PERIOD - 0.05e-9
    # The joint cuts the first rising edge short, so the windows start one period later
    starts = step + PERIOD * np.arange(1, 5)
    plain = char.mean_table(t, lagged, starts, PERIOD)
    assert plain[0] < 0.025
    assert char.mean_table(t, lagged, starts, PERIOD, tau) == pytest.approx([0.03] * 4, abs=2e-4)
    assert char.clock_lag(t, lagged, step, PERIOD, periods=20) == pytest.approx(tau, rel=0.03)


def test_clock_lag_of_a_clock_without_a_filter():
    t1, v1 = clock(0.45, periods=5)
    t2, v2 = clock(0.55, periods=25, delay=0.3e-9 + 5 * PERIOD)
    keep = t2 > t1[-1]
    t, v = np.concatenate((t1, t2[keep])), np.concatenate((v1, v2[keep]))
    assert char.clock_lag(t, v, 0.3e-9 + 5 * PERIOD - 0.05e-9, PERIOD, periods=20) == 0.0
    with pytest.raises(ValueError):
        char.clock_lag(t, np.full_like(v, 0.1), 0.3e-9 + 5 * PERIOD - 0.05e-9, PERIOD, periods=20)


# ZEROS

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_code_between_codes(sign):
    values = sign * (np.arange(64) - 20.3) * 5e-3
    assert char.zero_code(values) == pytest.approx(20.3, abs=1e-12)
    assert char.zero_code(values[::-1]) == pytest.approx(63 - 20.3, abs=1e-12)


@pytest.mark.parametrize("values", [np.linspace(0.1, 0.4, 64), np.array([-1.0, 1.0, -1.0, 1.0]),
                                    np.array([-1.0, np.nan, 1.0]), np.array([1.0])])
def test_zero_code_needs_exactly_one_sign_change(values):
    with pytest.raises(ValueError):
        char.zero_code(values)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_chop_average_removes_the_offset(offset):
    duty_term = 1.7e-3
    assert char.chop_average(duty_term + offset, -duty_term + offset) == pytest.approx(duty_term, abs=1e-15)


def readings_of(zero, gain, offset, code):
    """Settled outputs of a sensor with its zero at zero, gain V a code and an offset behind the chop swap."""
    return {(setting, chop): (1 - 2 * chop) * gain * (setting - zero) + offset
            for setting in (code, code + 1) for chop in (0, 1)}


@pytest.mark.parametrize("gain", [4.5e-3, -4.5e-3])
@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_sensor_zero_known_answer(gain, offset):
    assert char.sensor_zero(20, readings_of(20.3, gain, offset, 20)) == pytest.approx(20.3, abs=1e-12)
    # A zero a little outside the two codes is extrapolated
    assert char.sensor_zero(20, readings_of(21.4, gain, offset, 20)) == pytest.approx(21.4, abs=1e-12)


def test_sensor_zero_refuses_bad_readings():
    readings = readings_of(20.3, 4.5e-3, 0.0, 20)
    del readings[(21, 1)]
    with pytest.raises(ValueError, match="no sensor reading"):
        char.sensor_zero(20, readings)
    with pytest.raises(ValueError, match="undecided"):
        char.sensor_zero(20, {key: 1e-3 for key in readings_of(20.3, 4.5e-3, 0.0, 20)})
    with pytest.raises(ValueError, match="more than one code"):
        char.sensor_zero(20, readings_of(24.0, 4.5e-3, 0.0, 20))
    bad = readings_of(20.3, 4.5e-3, 0.0, 20)
    bad[(20, 0)] = float("nan")
    with pytest.raises(ValueError):
        char.sensor_zero(20, bad)


def test_zero_figures_signs():
    figures = char.zero_figures(10.2, 10.05, 9.6)
    assert figures["sensor_zero_model_error_lsb"] == pytest.approx(0.15)
    assert figures["sensor_zero_offset_lsb"] == pytest.approx(0.6)
    figures = char.zero_figures(9.6, 10.05, 10.2)
    assert figures["sensor_zero_model_error_lsb"] == pytest.approx(0.45)
    assert figures["sensor_zero_offset_lsb"] == pytest.approx(-0.6)
    assert set(figures) == set(char.ZERO_KEYS)


def zero_lines(values):
    return "".join(f"{key} = {value}\n" for key, value in values.items())


def test_read_zeros(tmp_path):
    figures = char.zero_figures(10.2, 10.05, 9.6)
    (tmp_path / "characterise.txt").write_text("cpu_seconds_zero = 50.0\n" + zero_lines(figures))
    assert char.read_zeros(tmp_path) == pytest.approx(figures)


@pytest.mark.parametrize("edit", ["missing", "garbled", "twice", "nan", "absent"])
def test_read_zeros_refuses_bad_files(tmp_path, edit):
    figures = {key: f"{value:.4f}" for key, value in char.zero_figures(10.2, 10.05, 9.6).items()}
    text = zero_lines(figures)
    if edit == "missing":
        text = "".join(line + "\n" for line in text.splitlines() if not line.startswith("crossing"))
    elif edit == "garbled":
        text = text.replace("0.6000", "0,6000")
    elif edit == "twice":
        text += "sensor_zero_code = 10.2\n"
    elif edit == "nan":
        text = text.replace("0.6000", "nan")
    if edit != "absent":
        (tmp_path / "characterise.txt").write_text(text)
    with pytest.raises(ValueError):
        char.read_zeros(tmp_path)


# COMPARATOR

def staircase():
    up = list(np.arange(-20, 21) * 0.1e-3)
    return up + up[::-1]


@pytest.mark.parametrize("vos", [0.73e-3, -0.73e-3])
def test_comparator_offset_known_answer(vos):
    levels = staircase()
    decided = [int(level + vos > 0) for level in levels]
    offset, hysteresis = char.comparator_offset(levels, decided)
    assert offset == pytest.approx(vos, abs=0.05e-3 + 1e-12)
    assert hysteresis == pytest.approx(0.0, abs=1e-12)


def test_comparator_offset_with_hysteresis():
    levels = staircase()
    half = len(levels) // 2
    decided = [int(level > 0.35e-3) for level in levels[:half]] + [int(level > -0.15e-3) for level in levels[half:]]
    offset, hysteresis = char.comparator_offset(levels, decided)
    assert offset == pytest.approx(-0.1e-3, abs=1e-12)
    assert hysteresis == pytest.approx(0.25e-3, abs=1e-12)


@pytest.mark.parametrize("case", ["no flip", "two flips", "odd length", "not a bit"])
def test_comparator_offset_rejects_bad_staircases(case):
    levels = staircase()
    decided = [int(level > 0) for level in levels]
    if case == "no flip":
        decided = [0] * len(levels)
    elif case == "two flips":
        decided[5] = 1
    elif case == "odd length":
        levels, decided = levels[:-1], decided[:-1]
    else:
        decided[3] = 2
    with pytest.raises(ValueError):
        char.comparator_offset(levels, decided)


def test_decisions_reject_q_between_rails():
    t = np.linspace(0, 10e-9, 101)
    q = np.full_like(t, 0.6)
    with pytest.raises(ValueError, match="between the rails"):
        char.decisions(t, q, [5e-9], 1.2)


# PARAMETER FILE

def parameters():
    rng = np.random.default_rng(3)
    return {
        "corner": "slow",
        "duty_error": 0.08,
        "ui_ps": 1250.0,
        "period_ps": 2500.0,
        "duty_table": 0.46 + 0.0038 * np.arange(64),
        "mean_table_mv": -52.0 + 4.9 * np.arange(64),
        "duty_high_first": 8.0,
        "duty_table_high": 0.4895 + 0.0038 * np.arange(6),
        "skew_ps": -1.25,
        "sense_scale": 1.05,
        "sense_half_mv": 2.1,
        "sense_tau_ns": np.array([13.0, 5.0, 2.5, 1.0][:char.SENSE_SECTIONS]),
        "cmp_vos_mv": -0.05,
        "pulse_step_ps": 39.0625,
        "pulse_main": rng.normal(0, 0.1, 1024),
        "pulse_post": rng.normal(0, 0.004, 1024),
    }


def test_parameter_file_round_trip(tmp_path):
    values = parameters()
    path = char.write_params(tmp_path / "model_params.txt", values)
    back = char.read_params(path)
    assert set(back) == set(values)
    assert back["corner"] == "slow"
    for key, value in values.items():
        if key != "corner":
            assert np.asarray(back[key]) == pytest.approx(np.asarray(value), rel=1e-6, abs=1e-12)
    assert isinstance(back["ui_ps"], float)
    assert back["pulse_main"].shape == (1024,)
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(char.PARAM_KEYS)


def test_parameter_reader_skips_comments(tmp_path):
    path = char.write_params(tmp_path / "p.txt", parameters())
    path.write_text("# corner tt\n\n" + path.read_text())
    assert char.read_params(path)["corner"] == "slow"


@pytest.mark.parametrize("edit", ["missing", "count", "garbled", "unknown", "twice", "nan"])
def test_parameter_reader_rejects_bad_files(tmp_path, edit):
    path = char.write_params(tmp_path / "p.txt", parameters())
    lines = path.read_text().splitlines()
    if edit == "missing":
        lines = [line for line in lines if not line.startswith("skew_ps")]
    elif edit == "count":
        lines = [line + " 0.1" if line.startswith("sense_tau_ns") else line for line in lines]
    elif edit == "garbled":
        lines = [line.replace("sense_scale 1.05", "sense_scale 1,05") for line in lines]
    elif edit == "unknown":
        lines.append("sense_gain_mv 11.05")
    elif edit == "twice":
        lines.append(lines[5])
    else:
        lines = [line.replace("-1.25", "nan") for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        char.read_params(path)
    with pytest.raises(ValueError):
        char.read_params(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit", ["missing", "short", "corner", "inf"])
def test_parameter_writer_rejects_bad_values(tmp_path, edit):
    values = parameters()
    if edit == "missing":
        del values["cmp_vos_mv"]
    elif edit == "short":
        values["duty_table"] = values["duty_table"][:63]
    elif edit == "corner":
        values["corner"] = "two words"
    else:
        values["skew_ps"] = float("inf")
    with pytest.raises(ValueError):
        char.write_params(tmp_path / "p.txt", values)


def test_parameter_file_without_pulses(tmp_path):
    values = parameters()
    for key in char.PULSE_KEYS:
        del values[key]
    path = char.write_params(tmp_path / "p.txt", values)
    back = char.read_params(path)
    assert set(back) == set(values)
    assert back["skew_ps"] == pytest.approx(-1.25)


@pytest.mark.parametrize("kept", ["pulse_main", "pulse_post", "pulse_step_ps"])
def test_parameter_file_with_part_of_the_pulses_is_refused(tmp_path, kept):
    values = parameters()
    for key in char.PULSE_KEYS:
        if key != kept:
            del values[key]
    with pytest.raises(ValueError, match="without"):
        char.write_params(tmp_path / "p.txt", values)
    path = char.write_params(tmp_path / "whole.txt", parameters())
    lines = [line for line in path.read_text().splitlines()
             if line.split()[0] not in char.PULSE_KEYS or line.split()[0] == kept]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="without"):
        char.read_params(path)


# DECKS

DECK_SETTINGS = {"header": "/h.spice", "netlist": "/n.spice", "vdd": 1.2, "vhv": 4.0, "duty_error": 0.0,
                 "bitrate_gbps": 0.8}


def run_settings(folder):
    """DECK_SETTINGS at tt with a header of the kit's typical sections, which draws no mismatch."""
    header = Path(folder) / "h.spice"
    header.write_text(".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    return dict(DECK_SETTINGS, corner="tt", header=header)


def pwl_changes(deck, source):
    """(time in s, new level) of each ramp of a PWL source in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
              for word in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    return [value for a, b in zip(points, points[1:]) if a[1] != b[1] for value in ((a[0] + b[0]) / 2, b[1])]


def test_skew_deck_carries_the_segment_alone():
    timing = char.pulse_timing(DECK_SETTINGS, "skew")
    deck = char.pulse_deck(DECK_SETTINGS, timing, "skew")
    launch = timing["first_rise"] + (char.PULSE_BIT - 0.5) * UI
    # Ones on the even pair from PULSE_BIT for PATTERN_BITS bits, zeros on the odd pair and the post stream
    assert pwl_changes(deck, "vme") == pytest.approx([launch, 1.2, launch + char.PATTERN_BITS * UI, 0.0])
    assert pwl_changes(deck, "vmo") == [] and pwl_changes(deck, "vpe") == []
    assert timing["stop"] == pytest.approx(timing["first_rise"] + (char.PULSE_BIT + char.PATTERN_BITS + 1.25) * UI)
    main = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "pulse_main"), "pulse_main")
    assert pwl_changes(main, "vme")[:4] == pytest.approx([launch, 1.2, launch + 2 * UI, 0.0])
    post = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "pulse_post"), "pulse_post")
    assert pwl_changes(post, "vme") == []
    assert pwl_changes(post, "vpe") == pytest.approx([launch, 1.2, launch + 2 * UI, 0.0])


def test_decks_take_their_steps(monkeypatch):
    monkeypatch.setitem(char.STEPS, "clock", (20e-12, 70e-12))
    monkeypatch.setitem(char.STEPS, "skew", (1 / 32, 1 / 20))
    clock = char.clock_deck(dict(DECK_SETTINGS), char.clock_timing(DECK_SETTINGS, range(64)), 0, "clock_low")
    zero = char.zero_deck(DECK_SETTINGS, char.zero_timing(DECK_SETTINGS, 20, [13e-9, 5e-9, 2.5e-9]))
    skew = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "skew"), "skew")
    main = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "pulse_main"), "pulse_main")
    assert ".tran 20.000p" in clock and " 0 70.000p" in clock
    assert ".tran 20.000p" in zero and " 0 70.000p" in zero
    assert ".tran 39.062p" in skew and " 0 62.500p" in skew
    assert ".tran 19.531p" in main and " 0 31.250p" in main
    monkeypatch.setitem(char.STEPS, "sense", (40e-12, 100e-12))
    sense = char.sense_deck(DECK_SETTINGS, char.sense_timing(DECK_SETTINGS))
    assert ".tran 40.000p" in sense and " 0 100.000p" in sense


@pytest.mark.parametrize("drv_en", [0, 1])
def test_clock_deck_holds_drv_en_and_steps_each_code(drv_en):
    codes = list(range(63, -1, -1))
    timing = char.clock_timing(DECK_SETTINGS, codes)
    deck = char.clock_deck(DECK_SETTINGS, timing, drv_en, "clock")
    assert char.bias_outputs(drv_en) in deck and "xbias" not in deck
    assert "xclkdiv clkp clkn clk400c vbn_clk vdd 0 clkdiv_front\n" in deck and " rst" not in deck
    # The operating point is at code 32. The first code follows just ahead of the first edge and is held
    # through the settle, and then bit 0 changes at every code.
    assert "vcode5 code5_src 0 pwl(0.0000n 1.2000 " in deck
    changes = pwl_changes(deck, "vcode0")
    first = timing["first_rise"] + char.CODE_PHASE * PERIOD
    assert changes[0::2] == pytest.approx([first] + list(timing["starts"][1:]), abs=1e-12)
    assert changes[1::2] == [1.2 * (code & 1) for code in codes]
    assert timing["starts"][0] == pytest.approx(timing["first_rise"] + (char.CLOCK_SETTLE + char.CODE_PHASE) * PERIOD)
    assert timing["windows"] - timing["starts"] == pytest.approx([(char.CLOCK_HOLD - 1) * PERIOD] * 64)
    sensed_p, sensed_n = char.sensed_nodes("clkp", "clkn")
    assert f"let clock = v({sensed_p}) - v({sensed_n})" in deck
    assert (char.VDD_DECOUPLING in deck) == bool(drv_en)


def _instances(path, names):
    """Instance lines of path by name, split into fields, with vss renamed 0 and end-of-line comments cut."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split("$")[0].split()
        if fields and fields[0] in names:
            found[fields[0]] = ["0" if field == "vss" else field for field in fields]
    return found


def test_vdd_decoupling_copies_drv_ctrl():
    lines = [line.split() for line in char.VDD_DECOUPLING.splitlines() if line and not line.startswith("*")]
    names = [fields[0] for fields in lines]
    assert names == ["xdecap_vdd", "xdamp_vdd", "xdecap_vdd_damp"]
    ctrl = _instances(char.ROOT / "circuits/drv_ctrl.sp", names)
    assert [ctrl[name] for name in names] == lines


@pytest.mark.parametrize("duty_error, first", [(0.08, 63), (0.0, 0), (-0.08, 0)])
def test_sweep_reaches_the_zero_last(duty_error, first):
    codes = char.sweep_codes(dict(DECK_SETTINGS, duty_error=duty_error))
    assert sorted(codes) == list(range(64)) and codes[0] == first
    assert abs(np.diff(codes)).max() == 1


def test_drv_en_high_codes_stay_inside_the_range():
    assert char.high_first(20) == 20 - char.HIGH_BELOW
    assert char.high_first(0) == 0
    assert char.high_first(62) == 64 - char.HIGH_CODES


def test_bench_clock_starts_at_the_mid_level():
    line = char.bench_clock(dict(DECK_SETTINGS, duty_error=0.08), 5e-9, PERIOD).splitlines()[0]
    values = [float(word.rstrip("n")) for word in line.split("pwl(")[1].split(")")[0].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 1.0) and points[1] == pytest.approx((2.5 + 0.29 * 2.5, 1.0))
    # From the rise at 5 ns the source repeats one period: high for 58 % of it at the mid level
    repeat = float(line.split("r=")[1].rstrip("n"))
    assert repeat == pytest.approx(5.0 - 0.05)
    period = [(when, volts) for when, volts in points if when >= repeat]
    assert period[-1][0] - period[0][0] == pytest.approx(2.5)
    high = [when for when, volts in period if volts == 1.2]
    assert (high[-1] + high[0]) / 2 - 5.0 == pytest.approx(0.58 * 2.5 / 2)


def test_zero_deck_visits_both_codes_with_both_chops():
    taus = [13e-9, 5e-9, 2.5e-9]
    timing = char.zero_timing(DECK_SETTINGS, 20, taus)
    deck = char.zero_deck(DECK_SETTINGS, timing)
    assert list(zip(timing["codes"], timing["chops"])) == [(20, 0), (20, 1), (21, 1), (21, 0)]
    assert pwl_changes(deck, "vchop") == pytest.approx([timing["starts"][1], 1.2, timing["starts"][3], 0.0])
    assert pwl_changes(deck, "vcode0") == pytest.approx([timing["starts"][2], 1.2])
    assert pwl_changes(deck, "vcode5") == pytest.approx([timing["starts"][0], 0.0])
    assert pwl_changes(deck, "vcode2") == pytest.approx([timing["starts"][0], 1.2])
    assert char.bias_outputs(0) in deck and "xbias" not in deck
    # The comparator takes clk100, so the zero deck keeps the whole divider
    assert "xcompare avgp avgn clk100" in deck and "clk100 vbn_clk vdd 0 clkdiv\n" in deck
    # Each setting is read over its last two clk100 periods, after the sensor has settled
    word = 4 * PERIOD
    holds = np.diff(np.append(timing["starts"], timing["windows"][-1] + timing["window"]))
    assert timing["stop"] > timing["windows"][-1] + timing["window"]
    assert timing["window"] == pytest.approx(2 * word)
    assert holds[1] - timing["window"] >= char.settle_time(taus, char.ZERO_RESIDUAL_LSB)
    assert holds[0] - timing["window"] >= char.settle_time(taus, char.ZERO_RESIDUAL_LSB / char.ZERO_START_LSB)
    assert holds[0] - timing["window"] >= char.START_PERIODS * PERIOD
    fast = char.zero_timing(DECK_SETTINGS, 20, [4.4e-9] * 4)
    assert fast["windows"][0] - fast["starts"][0] == pytest.approx(
        math.ceil(char.START_PERIODS / 4) * word, abs=1e-12)
    assert np.allclose(holds / word, np.round(holds / word))


def _bias_devices():
    """Device lines of circuits/bias.sp by subcircuit and instance name, split into fields."""
    devices, current = {}, None
    for line in (char.ROOT / "circuits/bias.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = devices.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            current[fields[0]] = fields
    return devices


@pytest.mark.parametrize("drv_en", [0, 1])
def test_bias_outputs_copy_the_bias_block(drv_en):
    devices = _bias_devices()
    block, gated = devices["bias"], devices["bias_gated"]
    assert "wpull=1u lpull=1u" in " ".join(block["xdata"]) and "vbn_data pgate pgate en enb" in " ".join(block["xdata"])
    renames = {"vss": "0", "pgate": "bias_pgate", "pdrain": "bias_pdrain", "out": "vbn_data",
               "gate_main": "bias_gate_main", "src_main": "bias_src_main", "enb": "0" if drv_en else "vdd"}
    lines = [line.split() for line in char.bias_outputs(drv_en).splitlines() if not line.startswith("*")]
    for fields in lines:
        source = block.get(fields[0]) or gated[fields[0]]
        expected = [renames.get(field, field) for field in source]
        if fields[0] == "xpull":
            # bias passes wpull=1u lpull=1u to the vbn_data copy of bias_gated
            expected = expected[:6] + ["w=1u", "l=1u", "as=0.34p", "ad=0.34p", "ps=2.68u", "pd=2.68u"]
        assert fields == expected
    names = [fields[0] for fields in lines]
    assert {"xmaster", "xrclk", "xcclk", "cw_vbn_clk", "xdiode", "xpull", "xdecap", "cw_vbn_data"} <= set(names)
    assert ("xsw_main" in names) == bool(drv_en) and ("xsrc_main" in names) == bool(drv_en)
    assert len(names) == len(set(names))


def test_sensed_clock_nodes(monkeypatch):
    monkeypatch.setattr(char, "SENSED_CLOCK", ("{p}", "{n}"))
    assert char.sensed_nodes("clkp", "clkn") == ("clkp", "clkn")
    monkeypatch.setattr(char, "SENSED_CLOCK", ("xsense.restp", "xsense.restn"))
    assert char.sensed_nodes("ckp", "ckn") == ("xsense.restp", "xsense.restn")
    deck = char.sense_deck(DECK_SETTINGS, char.sense_timing(DECK_SETTINGS))
    assert "let clock = v(xsense.restp) - v(xsense.restn)" in deck


@pytest.mark.parametrize("pulses, decks", [(True, ["clock_low", "sense", "pulse_main", "pulse_post", "compare"]),
                                           (False, ["clock_low", "sense", "skew", "compare"])])
def test_characterise_runs_the_decks_that_the_run_needs(tmp_path, monkeypatch, pulses, decks):
    class Ran(Exception):
        pass

    def fake(folder, names, **options):
        raise Ran(names)

    monkeypatch.setattr(char, "run_decks", fake)
    with pytest.raises(Ran) as ran:
        char.characterise(run_settings(tmp_path), tmp_path, pulses)
    assert ran.value.args[0] == decks
    assert sorted(path.stem for path in tmp_path.glob("*.sp")) == sorted(decks)


@pytest.mark.parametrize("header", ["time dclk", "time dclk clock"])
def test_characterise_refuses_a_clock_record_without_its_mean_or_with_garbage(tmp_path, monkeypatch, header):
    def fake(folder, names, **options):
        rows = ["0 0.1 0.0", "1e-9 nan 0.0"] if "clock" in header else ["0 0.1", "1e-9 0.2"]
        (Path(folder) / "clock_low.dat").write_text(header + "\n" + "\n".join(rows) + "\n")
        return {name: 0.0 for name in names}

    monkeypatch.setattr(char, "run_decks", fake)
    with pytest.raises(ValueError, match="clock|finite|number"):
        char.characterise(run_settings(tmp_path), tmp_path, False)


# RUNS

def test_failed_simulation_raises(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "clock.sp").write_text("* empty\n")
    with pytest.raises(RuntimeError, match="ngspice failed on clock"):
        char.run_decks(tmp_path, ["clock"])


def test_simulation_without_data_raises(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "sense.sp").write_text("* empty\n")
    with pytest.raises(RuntimeError, match="ngspice failed on sense"):
        char.run_decks(tmp_path, ["sense"])


def test_characterise_needs_a_corner_name(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ValueError, match="corner"):
        char.characterise({"vdd": 1.2}, tmp_path)


def test_register_reset_reads_the_rtl(tmp_path):
    rtl = tmp_path / "regs.sv"
    rtl.write_text("if (!rst_n) begin\n    c2    <= 3'd6;\n    ffe <= 4'd0;\nend else\n    c2 <= wdata[2:0];\n")
    assert char.register_reset("c2", rtl) == 6
    assert char.register_reset("ffe", rtl) == 0
    with pytest.raises(ValueError, match="0 reset"):
        char.register_reset("settle", rtl)
    rtl.write_text("c2 <= 3'd6;\nc2 <= 3'd2;\n")
    with pytest.raises(ValueError, match="2 reset"):
        char.register_reset("c2", rtl)


# MISMATCH SAMPLES

@pytest.mark.parametrize("text, jobs", [(None, 4), ("1", 1), ("8", 8)])
def test_deck_jobs(text, jobs):
    assert char.deck_jobs(text) == jobs


@pytest.mark.parametrize("text", ["0", "-1", "two", ""])
def test_deck_jobs_refuses_a_count_that_is_not_one_or_more(text):
    with pytest.raises(ValueError, match="KAMRAIL_DECK_JOBS"):
        char.deck_jobs(text)


def test_a_mismatch_sample_lists_the_blocks_as_the_lane_deck(tmp_path, monkeypatch):
    class Ran(Exception):
        pass

    def fake(folder, names, **options):
        raise Ran(names)

    root = Path(char.ROOT)
    header = tmp_path / "h.spice"
    header.write_text(".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch\n"
                      ".option seed=3\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((root / "circuits").glob("*.sp"))))
    monkeypatch.setattr(char, "run_decks", fake)
    with pytest.raises(Ran):
        char.characterise(dict(DECK_SETTINGS, corner="tt", header=header, netlist=netlist), tmp_path, False)

    def blocks(name):
        found = draws.top_instances((tmp_path / f"{name}.sp").read_text())
        return [item["name"] for item in found if not item["cell"].startswith("dcc_draws")]

    # bias itself, not copies of its output devices, and clkdiv_front at clkdiv's place
    assert blocks("clock_low") == ["xbias", "xdcc", "xclkbuf", "xclkdiv", "xsense", "xmux_main", "xmux_post"]
    assert blocks("sense") == ["xsense", "xcompare"]
    assert blocks("compare") == ["xcompare"]
    assert blocks("skew")[:9] == ["xbias", "xmux_main", "xmux_post", "xpre_main", "xpre_post", "xdrv_ctrl",
                                  "xdrv_stage", "xpadp", "xpadn"]
    compare = (tmp_path / "compare.sp").read_text()
    assert compare.index("xdraw_bias_50_0 ") < compare.index("xdraw_sense_") < compare.index("xcompare ")


def test_compare_staircase_spans_the_nominal_and_the_mismatch_offsets():
    nominal = char.compare_levels()
    assert len(nominal) == 82
    assert max(nominal) == pytest.approx(2e-3) and min(nominal) == pytest.approx(-2e-3)
    wide = char.compare_levels(char.CMP_SPAN_MISMATCH)
    assert len(wide) == 402
    assert max(wide) == pytest.approx(10e-3) and wide[:201] == wide[201:][::-1]


def test_wide_staircase_finds_an_offset_past_the_nominal_span():
    levels = np.array(char.compare_levels(char.CMP_SPAN_MISMATCH))
    offset, hysteresis = char.comparator_offset(levels, (levels + 4.05e-3 > 0).astype(int))
    assert offset == pytest.approx(4.0e-3, abs=0.06e-3) and hysteresis == pytest.approx(0.0)
    with pytest.raises(ValueError, match="from all 0 to all 1"):
        nominal = np.array(char.compare_levels())
        char.comparator_offset(nominal, (nominal + 4.05e-3 > 0).astype(int))
    with pytest.raises(ValueError, match="too few steps"):
        char.compare_levels(0.1e-3)


@pytest.mark.parametrize("band", [[1, 0], [1, 0, 0], [1, 0, 1]])
def test_mixed_decisions_at_the_threshold_give_the_middle_of_their_band(band):
    levels = np.array(char.compare_levels(char.CMP_SPAN_MISMATCH))
    half = levels.size // 2
    rising = (levels[:half] > 1.75e-3).astype(int)
    first = int(np.argmax(rising))
    rising[first:first + len(band)] = band
    decided = np.concatenate((rising, rising[::-1]))
    offset, hysteresis = char.comparator_offset(levels, decided)
    last_zero = first + len(band) - 1 - band[::-1].index(0)
    assert offset == pytest.approx(-(levels[first] + levels[last_zero]) / 2, abs=1e-12)
    assert hysteresis == pytest.approx(0.0, abs=1e-12)


def test_mixed_decisions_past_the_band_raise():
    levels = np.array(char.compare_levels())
    decided = (levels > 0).astype(int)
    half = levels.size // 2
    first = int(np.argmax(decided[:half]))
    decided[first + char.CMP_TRIP_BAND] = 0
    decided[-1 - first - char.CMP_TRIP_BAND] = 0
    with pytest.raises(ValueError, match="band of 3 steps"):
        char.comparator_offset(levels, decided)
