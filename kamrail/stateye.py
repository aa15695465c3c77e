import math

import numpy as np

FLOOR_LOG10 = -40.0
SUPPORT_LIMIT = 4096      # ISI levels kept exactly before they are binned
THRESHOLDS = 41           # threshold scan, across half the main cursor either side of 0
SMALLEST_CURSOR = 1e-9    # V; smaller cursors cannot move the rate

_erfc = np.frompyfunc(math.erfc, 1, 1)


def q_function(x):
    """Tail probability of the standard normal, elementwise."""
    return 0.5 * _erfc(np.asarray(x, dtype=float) / math.sqrt(2)).astype(float)


def log_q(x):
    """Natural logarithm of q_function, finite far into the tail.

    Beyond x = 30 the asymptotic series is used (relative error below 1e-7),
    so phases whose rates would underflow can still be told apart.
    """
    x = np.asarray(x, dtype=float)
    near = np.minimum(x, 30.0)
    result = np.log(q_function(near))
    far = x > 30.0
    tail = x[far]
    result[far] = (-tail ** 2 / 2 - np.log(tail * math.sqrt(2 * math.pi))
                   + np.log1p(-1 / tail ** 2 + 3 / tail ** 4))
    return result


# INPUT CHECKS

def _pulse(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _positive(name, value, zero_allowed=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
        raise ValueError(f"{name} must be {'non-negative' if zero_allowed else 'positive'}, not {value}")
    return value


# PULSE AND ISI

def combined_pulse(h_main, h_post, k, samples_per_ui):
    """h_main - k * h_post delayed one UI, since the post stream carries the previous bit."""
    length = h_main.size + samples_per_ui
    pulse = np.zeros(length)
    pulse[:h_main.size] = h_main
    pulse[samples_per_ui:samples_per_ui + h_post.size] -= k * h_post
    return pulse


def isi_distribution(cursors, limit=SUPPORT_LIMIT):
    """Levels and probabilities of sum(a_j * c_j) over independent, equally likely a_j = +-1.

    Levels stay exact (merged to 1 nV) until there are more than limit of
    them; from then on they are spread onto a uniform grid, each level
    split between its two neighbours so the mean is kept.
    """
    levels = np.zeros(1)
    chances = np.ones(1)
    for cursor in np.asarray(cursors, dtype=float):
        if abs(cursor) < SMALLEST_CURSOR:
            continue
        levels = np.concatenate((levels + cursor, levels - cursor))
        chances = np.concatenate((chances, chances)) / 2
        keys, index = np.unique(np.round(levels * 1e9), return_inverse=True)
        if keys.size <= limit:
            chances = np.bincount(index, weights=chances)
            levels = keys * 1e-9
            continue

        # UNIFORM GRID
        grid = np.linspace(levels.min(), levels.max(), limit)
        width = grid[1] - grid[0]
        position = (levels - grid[0]) / width
        lower = np.clip(np.floor(position).astype(int), 0, limit - 2)
        upper_share = position - lower
        spread = np.bincount(lower, weights=chances * (1 - upper_share), minlength=limit)
        spread += np.bincount(lower + 1, weights=chances * upper_share, minlength=limit)
        keep = spread > 0
        levels, chances = grid[keep], spread[keep]
    return levels, chances


def log10_error_rate(main, levels, chances, sigma, threshold=0.0):
    """log10 of the mean error rate of +-main with ISI levels, Gaussian sigma and a threshold."""
    terms = np.concatenate((np.log(chances / 2) + log_q((main + levels - threshold) / sigma),
                            np.log(chances / 2) + log_q((main - levels + threshold) / sigma)))
    largest = terms.max()
    return float((largest + math.log(np.sum(np.exp(terms - largest)))) / math.log(10))


# ESTIMATE

def _eye(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps):
    """The combined pulse, its samples a UI, its step, the noise in V, and a function giving each phase's rate."""
    h_main = _pulse("h_main", h_main)
    h_post = _pulse("h_post", h_post)
    if h_post.size != h_main.size:
        raise ValueError(f"h_post has {h_post.size} samples and h_main {h_main.size}")
    if isinstance(k, bool) or not float(k).is_integer() or k < 0:
        raise ValueError(f"k must be a non-negative whole number, not {k!r}")
    noise = _positive("noise_mv", noise_mv) * 1e-3
    jitter = _positive("jitter_ps", jitter_ps, zero_allowed=True) * 1e-12
    ui = _positive("ui_ps", ui_ps)
    step = _positive("step_ps", step_ps)
    samples = ui / step
    if abs(samples - round(samples)) > 1e-6 * samples or round(samples) < 2:
        raise ValueError(f"ui_ps / step_ps must be a whole number of at least 2, not {samples:g}")
    samples = int(round(samples))
    if h_main.size < 2 * samples:
        raise ValueError("the pulses must span at least two UIs")

    pulse = combined_pulse(h_main, h_post, int(k), samples)
    if pulse.max() <= 0:
        raise ValueError("the combined pulse is never positive")
    slope = np.gradient(pulse, step * 1e-12)

    def at_phase(phase):
        main = pulse[phase]
        others = np.concatenate((pulse[phase % samples:phase:samples], pulse[phase + samples::samples]))
        rms_slope = math.sqrt(float(np.sum(slope[phase % samples::samples] ** 2)))
        sigma = math.hypot(noise, jitter * rms_slope)
        levels, chances = isi_distribution(others)
        return {"rate": log10_error_rate(main, levels, chances, sigma), "phase": phase, "main": main,
                "sigma": sigma, "slope": rms_slope, "levels": levels, "chances": chances}

    return pulse, samples, step, noise, at_phase


def ber_estimate(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps):
    """log10 of the bit error rate of a statistical eye at its best phase and threshold.

    Every cursor of the combined pulse adds +-1 ISI. Noise (noise_mv rms,
    differential) and random jitter (jitter_ps rms times the rms slope of the
    waveform at the sampling phase over all symbol patterns) add in power.
    The rate is floored at 1e-40, which the result says.
    """
    pulse, samples, step, noise, at_phase = _eye(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps)
    peak = int(np.argmax(pulse))
    phases = range(max(peak - samples // 2, 0), min(peak + samples - samples // 2, pulse.size))

    # BEST PHASE AT THE MIDDLE THRESHOLD
    best = None
    for phase in phases:
        entry = at_phase(phase)
        if best is None or entry["rate"] < best["rate"]:
            best = entry

    # THRESHOLD AT THAT PHASE
    span = max(abs(best["main"]), noise) / 2
    threshold = 0.0
    for trial in np.linspace(-span, span, THRESHOLDS):
        rate = log10_error_rate(best["main"], best["levels"], best["chances"], best["sigma"], trial)
        if rate < best["rate"]:
            best["rate"], threshold = rate, float(trial)

    floored = best["rate"] < FLOOR_LOG10
    return {
        "ber_log10": max(best["rate"], FLOOR_LOG10),
        "floored": floored,
        "phase_ps": best["phase"] * step,
        "threshold_mv": threshold * 1e3,
        "main_mv": best["main"] * 1e3,
        "sigma_mv": best["sigma"] * 1e3,
        "slope_mv_per_ps": best["slope"] * 1e-9,
        "noise_mv": noise * 1e3,
        "jitter_ps": float(jitter_ps),
    }


def bathtub(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps):
    """log10 of the error rate at the middle threshold against the sampling phase.

    The phase runs from one UI before the pulse's peak to one UI after it, in ps from the peak, so that
    both walls of the eye show however the peak sits in it; each rate is floored at 1e-40 as in ber_estimate.
    """
    pulse, samples, step, _, at_phase = _eye(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps)
    peak = int(np.argmax(pulse))
    phases = [phase for phase in range(peak - samples, peak + samples + 1) if 0 <= phase < pulse.size]
    offsets = np.array([(phase - peak) * step for phase in phases])
    rates = np.array([max(at_phase(phase)["rate"], FLOOR_LOG10) for phase in phases])
    return offsets, rates
