import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import characterise as char  # noqa: E402

PERIOD = 2.5e-9
UI = PERIOD / 2


def clock(duty, periods=6, edge=200e-12, delay=0.3e-9, grid=7e-12):
    """Trapezoid clock of +-0.3 V, rising through 0 at delay + k * PERIOD."""
    corners_t, corners_v = [0.0], [-0.3]
    for k in range(periods):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [-0.3, 0.3, 0.3, -0.3]
    stop = delay + periods * PERIOD
    t = np.union1d(corners_t, np.arange(0, stop, grid))
    return t, np.interp(t, corners_t, corners_v)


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
def test_fit_three_poles_known_taus(taus):
    t = np.arange(0, 130e-9, 20e-12) + 50e-9
    response = -0.06 + 0.12 * char.three_pole_step(t - 50e-9, taus)
    fitted, sizes, misfit = char.fit_three_poles(t, response, [50e-9], 50e-9, t[-1])
    assert fitted == pytest.approx(taus, rel=2e-3)
    assert sizes == pytest.approx([0.12], rel=1e-4)
    assert misfit < 1e-5


def test_fit_three_poles_with_steps_before_settling():
    taus = (30e-9, 9e-9, 4e-9)
    t = np.arange(0, 300e-9, 20e-12)
    response = 0.4 + 0.002 * char.three_pole_step(t - 40e-9, taus) * (t >= 40e-9)
    response += -0.06 * char.three_pole_step(t - 120e-9, taus) * (t >= 120e-9)
    response += 0.12 * char.three_pole_step(t - 200e-9, taus) * (t >= 200e-9)
    fitted, sizes, misfit = char.fit_three_poles(t, response, [40e-9, 120e-9, 200e-9], 10e-9, t[-1])
    assert fitted == pytest.approx(taus, rel=2e-3)
    assert sizes == pytest.approx([0.002, -0.06, 0.12], rel=1e-4)


def test_fit_three_poles_removes_a_clocked_disturbance():
    taus = (13e-9, 5e-9, 2.5e-9)
    t = np.arange(0, 130e-9, 20e-12)
    kick = 0.8e-3 * np.exp(-((t % 10e-9) / 0.3e-9))
    response = 0.11 * char.three_pole_step(t, taus) + kick
    groups = np.minimum((t % 10e-9) / 10e-9 * 100, 99).astype(int)
    plain, _, plain_misfit = char.fit_three_poles(t, response, [0.0], 0.0, t[-1])
    fitted, _, misfit = char.fit_three_poles(t, response, [0.0], 0.0, t[-1], groups)
    assert fitted == pytest.approx(taus, rel=5e-3)
    assert misfit < plain_misfit / 5


def test_three_pole_step_starts_at_zero_and_settles():
    shape = char.three_pole_step(np.array([0.0, 1e-6]), (13e-9, 5e-9, 2.5e-9))
    assert shape == pytest.approx([0.0, 1.0], abs=1e-12)
    equal = char.three_pole_step(np.array([10e-9]), (5e-9, 5e-9, 5e-9))
    assert np.isfinite(equal).all()


def test_sense_figures_on_a_synthetic_sensor():
    settings = {"bitrate_gbps": 0.8}
    timing = char.sense_timing(settings)
    gain, half, taus = 11.05e-3, 2.1e-3, (13e-9, 5e-9, 2.5e-9)
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 20e-12)) + 1)
    low_on = char.duty_step_time(timing["low_on"], 0.5, char.SENSE_DUTY_LOW, timing["period"])
    u = np.zeros_like(t)
    u[(t >= timing["half_on"]) & (t < low_on)] = half
    u[(t >= low_on) & (t < timing["high_on"])] = gain * (100 * (char.SENSE_DUTY_LOW - 0.5))
    u[t >= timing["high_on"]] = gain * (100 * (char.SENSE_DUTY_HIGH - 0.5))
    u += 0.3e-3 * np.sin(2 * np.pi * t / timing["period"])
    sensed = cascade(t, u, taus)
    q = np.where(sensed > 0, 1.2, 0.0)
    figures = char.sense_figures(t, sensed, q, timing, 1.2)
    assert figures["gain_mv"] == pytest.approx(11.05, rel=1e-3)
    assert figures["half_mv"] == pytest.approx(2.1, rel=2e-3)
    assert figures["taus"] == pytest.approx(taus, rel=2e-2)

    figures = char.sense_figures(t, -sensed, 1.2 - q, timing, 1.2)
    assert figures["gain_mv"] == pytest.approx(-11.05, rel=1e-3)
    assert figures["half_mv"] == pytest.approx(-2.1, rel=2e-3)


def test_sense_figures_reject_a_sensor_too_slow_for_the_deck():
    timing = char.sense_timing({"bitrate_gbps": 0.8})
    t = np.linspace(0, timing["stop"], int(round(timing["stop"] / 20e-12)) + 1)
    u = np.where(t >= timing["high_on"], 0.05, -0.05)
    sensed = cascade(t, u, (60e-9, 5e-9, 2e-9))
    with pytest.raises(ValueError, match="too slow"):
        char.sense_figures(t, sensed, np.where(sensed > 0, 1.2, 0.0), timing, 1.2)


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
        "skew_ps": -1.25,
        "sense_gain_mv": 11.05,
        "sense_half_mv": 2.1,
        "sense_tau_ns": np.array([13.0, 5.0, 2.5]),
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
        lines = [line.replace("11.05", "11,05") for line in lines]
    elif edit == "unknown":
        lines.append("sense_gain 11.05")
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
    clock = char.clock_deck(dict(DECK_SETTINGS), char.clock_timing(DECK_SETTINGS))
    skew = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "skew"), "skew")
    main = char.pulse_deck(DECK_SETTINGS, char.pulse_timing(DECK_SETTINGS, "pulse_main"), "pulse_main")
    assert ".tran 20.000p" in clock and " 0 70.000p" in clock
    assert ".tran 39.062p" in skew and " 0 62.500p" in skew
    assert ".tran 19.531p" in main and " 0 31.250p" in main
    monkeypatch.setitem(char.STEPS, "sense", (40e-12, 100e-12))
    sense = char.sense_deck(DECK_SETTINGS, char.sense_timing(DECK_SETTINGS))
    assert ".tran 40.000p" in sense and " 0 100.000p" in sense


@pytest.mark.parametrize("pulses, decks", [(True, ["clock", "pulse_main", "pulse_post", "sense", "compare"]),
                                           (False, ["clock", "skew", "sense", "compare"])])
def test_characterise_runs_the_decks_that_the_run_needs(tmp_path, monkeypatch, pulses, decks):
    class Ran(Exception):
        pass

    def fake(folder, names, **options):
        raise Ran(names)

    monkeypatch.setattr(char, "run_decks", fake)
    settings = dict(DECK_SETTINGS, corner="tt")
    with pytest.raises(Ran) as ran:
        char.characterise(settings, tmp_path, pulses)
    assert ran.value.args[0] == decks
    assert sorted(path.stem for path in tmp_path.glob("*.sp")) == sorted(decks)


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
