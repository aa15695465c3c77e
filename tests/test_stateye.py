import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import stateye  # noqa: E402
from kamrail.stateye import ber_estimate, isi_distribution, log_q  # noqa: E402

UI_PS = 1250.0
STEP_PS = UI_PS / 32
LENGTH = 1024


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def spikes(values):
    pulse = np.zeros(LENGTH)
    for index, value in values.items():
        pulse[index] = value
    return pulse


def estimate(h_main, h_post=None, k=0, noise_mv=40.0, jitter_ps=0.0):
    h_post = np.zeros(LENGTH) if h_post is None else h_post
    return ber_estimate(h_main, h_post, k, noise_mv, jitter_ps, UI_PS, STEP_PS)


# KNOWN ANSWERS

def test_single_cursor_is_q_of_a_over_sigma():
    result = estimate(spikes({40: 0.2}), noise_mv=40.0)
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.2 / 0.04)), rel=1e-9)
    assert result["phase_ps"] == pytest.approx(40 * STEP_PS)
    assert result["threshold_mv"] == 0.0
    assert result["main_mv"] == pytest.approx(200.0)
    assert result["noise_mv"] == 40.0 and result["jitter_ps"] == 0.0
    assert not result["floored"]


@pytest.mark.parametrize("where", [40 + 32, 40 - 32, 40 + 5 * 32])
@pytest.mark.parametrize("tap", [0.05, -0.05])
def test_one_isi_tap(where, tap):
    result = estimate(spikes({40: 0.2, where: tap}), noise_mv=40.0)
    expected = 0.5 * (q((0.2 - abs(tap)) / 0.04) + q((0.2 + abs(tap)) / 0.04))
    assert result["ber_log10"] == pytest.approx(math.log10(expected), rel=1e-9)


def test_post_slices_subtract_one_ui_later():
    # Three slices of 0.02 V each add a tap of -0.06 V one UI after the main cursor.
    result = estimate(spikes({40: 0.2}), spikes({40: 0.02}), k=3, noise_mv=40.0)
    expected = 0.5 * (q((0.2 - 0.06) / 0.04) + q((0.2 + 0.06) / 0.04))
    assert result["ber_log10"] == pytest.approx(math.log10(expected), rel=1e-9)
    assert result["phase_ps"] == pytest.approx(40 * STEP_PS)


def test_jitter_adds_slope_times_jitter_in_power():
    # The next cursor sits on a ramp of 2 mV a sample, so the slope there is 2 mV / step.
    pulse = spikes({40: 0.2, 71: -0.002, 73: 0.002})
    slope = 0.002 / (STEP_PS * 1e-12)
    sigma = math.hypot(0.04, 5e-12 * slope)
    result = estimate(pulse, noise_mv=40.0, jitter_ps=5.0)
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.2 / sigma)), rel=1e-9)
    assert result["sigma_mv"] == pytest.approx(sigma * 1e3)


def test_larger_noise_gives_a_larger_rate():
    pulse = spikes({40: 0.2, 72: 0.03, 104: -0.02})
    rates = [estimate(pulse, noise_mv=noise)["ber_log10"] for noise in (20.0, 30.0, 45.0)]
    assert rates[0] < rates[1] < rates[2]
    assert estimate(pulse, noise_mv=30.0, jitter_ps=0.0)["ber_log10"] <= estimate(
        pulse, noise_mv=30.0, jitter_ps=8.0)["ber_log10"]


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_best_phase_in_both_orders(first, second):
    result = estimate(spikes({40: first, 45: second}), noise_mv=40.0)
    best = 40 if first > second else 45
    assert result["phase_ps"] == pytest.approx(best * STEP_PS)
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.25 / 0.04)), rel=1e-9)


def test_rate_is_floored_and_says_so():
    result = estimate(spikes({40: 0.5}), noise_mv=1.0)
    assert result["ber_log10"] == -40.0
    assert result["floored"]


def test_far_tail_still_orders_phases():
    assert log_q(np.array([35.0]))[0] > log_q(np.array([36.0]))[0]
    assert log_q(np.array([29.999]))[0] == pytest.approx(log_q(np.array([30.001]))[0], abs=0.07)


def test_binned_isi_keeps_mean_and_variance():
    rng = np.random.default_rng(5)
    cursors = rng.normal(0, 0.01, 24)
    levels, chances = isi_distribution(cursors)
    assert levels.size <= 4096
    assert chances.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(chances * levels) == pytest.approx(0.0, abs=1e-9)
    assert np.sum(chances * levels ** 2) == pytest.approx(np.sum(cursors ** 2), rel=0.01)


# BAD INPUTS

@pytest.mark.parametrize("case", ["nan", "lengths", "negative k", "fraction k", "zero noise", "negative jitter",
                                  "step", "never positive", "empty", "text noise"])
def test_bad_inputs_raise(case):
    h_main, h_post = spikes({40: 0.2}), np.zeros(LENGTH)
    k, noise, jitter, ui, step = 0, 40.0, 1.0, UI_PS, STEP_PS
    if case == "nan":
        h_main[3] = np.nan
    elif case == "lengths":
        h_post = h_post[:-1]
    elif case == "negative k":
        k = -1
    elif case == "fraction k":
        k = 1.5
    elif case == "zero noise":
        noise = 0.0
    elif case == "negative jitter":
        jitter = -1.0
    elif case == "step":
        step = UI_PS / 31.5
    elif case == "never positive":
        h_main = -h_main
    elif case == "empty":
        h_main, h_post = np.zeros(0), np.zeros(0)
    else:
        noise = "five"
    with pytest.raises(ValueError):
        ber_estimate(h_main, h_post, k, noise, jitter, ui, step)


# BATHTUB

def triangle(samples_per_ui, uis=4, peak_ui=1, height=0.1):
    t = np.arange(uis * samples_per_ui) / samples_per_ui - peak_ui
    return height * np.clip(1 - np.abs(t), 0, None)


def test_bathtub_of_a_triangle_pulse():
    samples = 8
    main = triangle(samples)
    offsets, rates = stateye.bathtub(main, np.zeros_like(main), 0, noise_mv=20, jitter_ps=0,
                                     ui_ps=800, step_ps=100)
    assert offsets[0] == pytest.approx(-800) and offsets[-1] == pytest.approx(800) and offsets.size == 2 * samples + 1
    centre = int(np.argmin(np.abs(offsets)))
    # no ISI at the peak: Q(100 mV / 20 mV)
    assert rates[centre] == pytest.approx(math.log10(0.5 * math.erfc(5.0 / math.sqrt(2))), abs=1e-9)
    # symmetric, and worse at every step away from the peak
    assert np.allclose(rates, rates[::-1])
    assert np.all(np.diff(rates[:centre + 1]) < 0) and np.all(np.diff(rates[centre:]) > 0)


def test_bathtub_follows_noise_and_keeps_the_floor():
    main = triangle(8)
    _, quiet = stateye.bathtub(main, np.zeros_like(main), 0, 1, 0, 800, 100)
    _, noisy = stateye.bathtub(main, np.zeros_like(main), 0, 40, 0, 800, 100)
    # inside the eye more noise is never better; outside it both read about one half
    inside = quiet < -1
    assert inside.sum() >= 5 and np.all(noisy[inside] > quiet[inside])
    assert quiet.min() == pytest.approx(stateye.FLOOR_LOG10)
    with pytest.raises(ValueError):
        stateye.bathtub(main, np.zeros(5), 0, 1, 0, 800, 100)
