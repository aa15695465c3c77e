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
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.2 / 0.04)), rel=1e-7)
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
    assert result["ber_log10"] == pytest.approx(math.log10(expected), rel=1e-7)


def test_post_slices_subtract_one_ui_later():
    # Three slices of 0.02 V each add a tap of -0.06 V one UI after the main cursor.
    result = estimate(spikes({40: 0.2}), spikes({40: 0.02}), k=3, noise_mv=40.0)
    expected = 0.5 * (q((0.2 - 0.06) / 0.04) + q((0.2 + 0.06) / 0.04))
    assert result["ber_log10"] == pytest.approx(math.log10(expected), rel=1e-7)
    assert result["phase_ps"] == pytest.approx(40 * STEP_PS)


def test_jitter_adds_slope_times_jitter_in_power():
    # The next cursor sits on a ramp of 2 mV a sample, so the slope there is 2 mV / step.
    pulse = spikes({40: 0.2, 71: -0.002, 73: 0.002})
    slope = 0.002 / (STEP_PS * 1e-12)
    sigma = math.hypot(0.04, 5e-12 * slope)
    result = estimate(pulse, noise_mv=40.0, jitter_ps=5.0)
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.2 / sigma)), rel=1e-7)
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
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.25 / 0.04)), rel=1e-7)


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
    assert np.sum(chances * levels) == pytest.approx(0.0, abs=1e-7)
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
    assert rates[centre] == pytest.approx(math.log10(0.5 * math.erfc(5.0 / math.sqrt(2))), abs=1e-7)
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


# EYE AT A RATE

def q_inverse(rate):
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if q(middle) > rate else (low, middle)
    return (low + high) / 2


def at_rate(h_main, noise_mv=10.0, jitter_ps=0.0, dj_ps=0.0, rate=-12.0, ui_ps=UI_PS, step_ps=STEP_PS):
    return stateye.eye_at_rate(h_main, np.zeros_like(h_main), 0, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps, rate)


def test_log_q_follows_erfc_and_the_far_tail():
    x = np.linspace(-8, 37, 901)
    expected = np.array([math.log(0.5 * math.erfc(value / math.sqrt(2))) for value in x])
    assert np.max(np.abs(log_q(x) - expected)) < 2e-7
    for value in (50.0, 300.0):
        series = -value ** 2 / 2 - math.log(value * math.sqrt(2 * math.pi)) + math.log1p(-1 / value ** 2)
        assert log_q(value)[0] == pytest.approx(series, rel=1e-9)


@pytest.mark.parametrize("rate", [-12.0, -6.0])
def test_gaussian_eye_height_at_a_rate(rate):
    # one cursor, no ISI: 2 (A - Q^-1(rate) sigma), 2 (0.2 - 7.034 * 0.01) at 1e-12
    result = at_rate(spikes({40: 0.2}), noise_mv=10.0, rate=rate)
    assert result["height_v"] == pytest.approx(2 * (0.2 - q_inverse(10 ** rate) * 0.01), abs=1e-8)
    assert result["phase_ps"] == pytest.approx(40 * STEP_PS, abs=0.1)
    assert q_inverse(1e-12) == pytest.approx(7.0345, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_eye_takes_the_best_phase_in_both_orders(first, second):
    result = at_rate(spikes({40: first, 45: second}), noise_mv=10.0)
    best = 40 if first > second else 45
    assert result["height_v"] == pytest.approx(2 * (0.25 - q_inverse(1e-12) * 0.01), abs=1e-8)
    assert result["phase_ps"] == pytest.approx(best * STEP_PS, abs=0.1)


def test_eye_width_of_a_triangle():
    # No jitter: the eye is open at 0 V while Q(0.1 (1 - 2u) / sigma) / 2 stays under 1e-12, u in UIs from the peak
    main = triangle(32, uis=8, peak_ui=3)
    sigma = 0.002
    half = (1 - q_inverse(2e-12) * sigma / 0.1) / 2
    result = stateye.eye_at_rate(main, np.zeros_like(main), 0, sigma * 1e3, 0.0, 0.0, 800, 25)
    assert result["width_ui"] == pytest.approx(2 * half, abs=2e-4)
    assert result["height_v"] == pytest.approx(2 * (0.1 - q_inverse(1e-12) * sigma), abs=1e-7)


@pytest.mark.parametrize("dj_ps", [8.0, 40.0])
def test_dual_dirac_narrows_the_width_by_exactly_its_size(dj_ps):
    # Each wall takes the Dirac that lies nearer to it, at half the chance, so the eye at 1e-12 with DJ is
    # the eye at 2e-12 without it, less DJ.
    main = triangle(32, uis=8, peak_ui=3)
    plain = stateye.eye_at_rate(main, np.zeros_like(main), 0, 2.0, 0.0, 0.0, 800, 25, math.log10(2e-12))
    shifted = stateye.eye_at_rate(main, np.zeros_like(main), 0, 2.0, 0.0, dj_ps, 800, 25)
    assert shifted["width_ui"] == pytest.approx(plain["width_ui"] - dj_ps / 800, abs=2e-4)


def test_random_jitter_closes_the_width():
    main = triangle(32, uis=8, peak_ui=3)
    quiet = stateye.eye_at_rate(main, np.zeros_like(main), 0, 2.0, 0.0, 0.0, 800, 25)
    shaky = stateye.eye_at_rate(main, np.zeros_like(main), 0, 2.0, 5.0, 0.0, 800, 25)
    # both cursors at the wall slope by 0.1 V a UI, so sigma = hypot(2 mV, 5 ps * sqrt(2) * 0.125 mV/ps)
    sigma = math.hypot(0.002, 5e-12 * math.sqrt(2) * 0.1 / 800e-12)
    assert shaky["width_ui"] == pytest.approx(1 - q_inverse(2e-12) * sigma / 0.1, abs=2e-4)
    assert quiet["width_ui"] - shaky["width_ui"] > 0.01
    assert shaky["height_v"] <= quiet["height_v"]


def test_closed_eye_gives_zero():
    result = at_rate(spikes({40: 0.2}), noise_mv=100.0)
    assert result["height_v"] == 0.0 and result["width_ui"] == 0.0


@pytest.mark.parametrize("even_odd, expected", [(8.0, 4.0), (-8.0, 4.0), (0.0, 0.0)])
def test_dual_dirac_is_half_the_even_odd(even_odd, expected):
    assert stateye.dual_dirac_ps(even_odd) == expected
    with pytest.raises(ValueError):
        stateye.dual_dirac_ps(math.nan)


@pytest.mark.parametrize("case", ["negative dj", "dj of a UI", "nan dj", "rate", "positive rate"])
def test_bad_eye_inputs_raise(case):
    dj, rate = 0.0, -12.0
    if case == "negative dj":
        dj = -1.0
    elif case == "dj of a UI":
        dj = UI_PS
    elif case == "nan dj":
        dj = math.nan
    elif case == "rate":
        rate = math.nan
    else:
        rate = 1.0
    with pytest.raises(ValueError):
        at_rate(spikes({40: 0.2}), dj_ps=dj, rate=rate)


def test_rate_with_dual_dirac_is_the_mean_of_both_instants():
    # A cursor that falls by 2 mV a sample beside the peak: DJ of two samples reads one sample either side.
    pulse = spikes({39: 0.198, 40: 0.2, 41: 0.196})
    result = estimate(pulse, noise_mv=40.0)
    shifted = ber_estimate(pulse, np.zeros(LENGTH), 0, 40.0, 0.0, UI_PS, STEP_PS, dj_ps=2 * STEP_PS)
    expected = 0.5 * (q(0.198 / 0.04) + q(0.196 / 0.04))
    assert result["ber_log10"] == pytest.approx(math.log10(q(0.2 / 0.04)), rel=1e-7)
    assert shifted["ber_log10"] == pytest.approx(math.log10(expected), rel=1e-7)


# PRINTED FIGURES OF A RUN, FOR THE BATHTUB

RUN_LOG = """eye_height_vppd = 1.5001
ffe_code = 2
eye_height_1e12_vppd = 1.4450
eye_width_1e12_ui = 0.9541
noise_mv = 0.431
jitter_ps = 0.594
dj_ps = 0.15
ber_log10 = -40.00
"""


def test_printed_figures_of_a_run(tmp_path):
    from kamrail.bathtubplot import printed_figures
    (tmp_path / "command.log").write_text(RUN_LOG)
    found = printed_figures(tmp_path / "command.log")
    assert found == {"ffe_code": 2, "noise_mv": 0.431, "jitter_ps": 0.594, "dj_ps": 0.15,
                     "eye_height_1e12_vppd": 1.445, "eye_width_1e12_ui": 0.9541}


@pytest.mark.parametrize("old, new", [
    ("dj_ps = 0.15\n", ""), ("ffe_code = 2\n", "ffe_code = 2\nffe_code = 3\n"), ("noise_mv = 0.431", "noise_mv = 0,431"),
    ("jitter_ps = 0.594", "jitter_ps = nan"), ("ffe_code = 2", "ffe_code = 2.5")])
def test_printed_figures_refuse_a_bad_log(tmp_path, old, new):
    from kamrail.bathtubplot import printed_figures
    (tmp_path / "command.log").write_text(RUN_LOG.replace(old, new))
    with pytest.raises(ValueError):
        printed_figures(tmp_path / "command.log")
    with pytest.raises(ValueError):
        printed_figures(tmp_path / "absent.log")
