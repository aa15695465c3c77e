import math

import numpy as np

FLOOR_LOG10 = -40.0       # rates below this are reported at it; Gaussian tails say nothing that far out
TARGET_LOG10 = -12.0      # rate at which the eye's height and width are stated
SUPPORT_LIMIT = 4096      # ISI levels kept exactly before they are binned
THRESHOLDS = 41           # threshold scan, across half the main cursor either side of 0
SMALLEST_CURSOR = 1e-9    # V; smaller cursors cannot move the rate
PHASE_TOLERANCE = 1e-3    # samples, for the walls of the eye
LEVEL_STEPS = 32          # bisections of a contour level, to below 1e-9 of its span
GOLDEN_STEPS = 20         # golden-section steps of the best phase, to 1e-4 of a sample
FAR_SIGMAS = 37.5         # Q beyond this is below 1e-300

# Chebyshev fit of log(erfc(z)) for z >= 0, absolute error below 1.2e-7 at every z (Numerical Recipes, erfcc)
ERFC_FIT = (-1.26551223, 1.00002368, 0.37409196, 0.09678418, -0.18628806, 0.27886807, -1.13520398, 1.48851587,
            -0.82215223, 0.17087277)


def log_q(x):
    """Natural logarithm of the standard normal's tail probability, elementwise and finite far into the tail.

    The fit is taken in the log domain, so it holds where the rate itself
    would underflow, and phases can still be told apart there.
    """
    x = np.atleast_1d(np.asarray(x, dtype=float))
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + 0.5 * z)
    series = np.zeros_like(z)
    for coefficient in ERFC_FIT[:0:-1]:
        series = (series + coefficient) * t
    upper = math.log(0.5) + np.log(t) - z * z + ERFC_FIT[0] + series
    return np.where(x >= 0, upper, np.log1p(-np.exp(upper)))


def q_function(x):
    """Tail probability of the standard normal, elementwise."""
    return np.exp(log_q(x))


def _log_sum(terms):
    terms = np.asarray(terms, dtype=float)
    largest = terms.max()
    return float(largest + math.log(np.sum(np.exp(terms - largest))))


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
    return _log_sum(terms) / math.log(10)


# STATISTICAL EYE

class _Eye:
    """The combined pulse with its noise and jitter, evaluated at any phase, in samples from the pulse's start.

    Every cursor adds +-1 ISI. Noise and random jitter add in power, the
    jitter through the rms slope of the waveform at the phase over all
    symbol patterns. Deterministic jitter is a dual Dirac: the sample is
    taken half of it early or half of it late with equal chance.
    """

    def __init__(self, h_main, h_post, k, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps):
        h_main = _pulse("h_main", h_main)
        h_post = _pulse("h_post", h_post)
        if h_post.size != h_main.size:
            raise ValueError(f"h_post has {h_post.size} samples and h_main {h_main.size}")
        if isinstance(k, bool) or not float(k).is_integer() or k < 0:
            raise ValueError(f"k must be a non-negative whole number, not {k!r}")
        self.noise = _positive("noise_mv", noise_mv) * 1e-3
        self.jitter = _positive("jitter_ps", jitter_ps, zero_allowed=True) * 1e-12
        dj = _positive("dj_ps", dj_ps, zero_allowed=True)
        ui = _positive("ui_ps", ui_ps)
        self.step = _positive("step_ps", step_ps)
        samples = ui / self.step
        if abs(samples - round(samples)) > 1e-6 * samples or round(samples) < 2:
            raise ValueError(f"ui_ps / step_ps must be a whole number of at least 2, not {samples:g}")
        self.samples = int(round(samples))
        if h_main.size < 2 * self.samples:
            raise ValueError("the pulses must span at least two UIs")
        if dj >= ui_ps:
            raise ValueError(f"dj_ps must be less than a UI, not {dj}")

        self.pulse = combined_pulse(h_main, h_post, int(k), self.samples)
        if self.pulse.max() <= 0:
            raise ValueError("the combined pulse is never positive")
        self.slope = np.gradient(self.pulse, self.step * 1e-12)
        self.index = np.arange(self.pulse.size, dtype=float)
        self.peak = int(np.argmax(self.pulse))
        self.shifts = (-dj / 2 / self.step, dj / 2 / self.step) if dj > 0 else (0.0,)
        self.cache = {}

    def at(self, phase):
        """Main cursor, sigma and ISI levels of one sampling instant, phase in samples."""
        key = round(float(phase), 9)
        if key not in self.cache:
            first = phase - self.samples * math.floor(phase / self.samples)
            positions = np.arange(first, self.pulse.size - 1 + 1e-9, self.samples)
            values = np.interp(positions, self.index, self.pulse)
            slopes = np.interp(positions, self.index, self.slope)
            own = int(np.argmin(np.abs(positions - phase)))
            main = float(np.interp(phase, self.index, self.pulse))
            rms_slope = math.sqrt(float(np.sum(slopes ** 2)))
            levels, chances = isi_distribution(np.delete(values, own))
            self.cache[key] = {"main": main, "sigma": math.hypot(self.noise, self.jitter * rms_slope),
                               "slope": rms_slope, "levels": levels, "chances": chances}
        return self.cache[key]

    def instants(self, phase):
        return [self.at(phase + shift) for shift in self.shifts]

    def rate(self, phase, threshold=0.0):
        """log10 of the mean error rate at a phase and threshold."""
        rates = [log10_error_rate(point["main"], point["levels"], point["chances"], point["sigma"], threshold)
                 for point in self.instants(phase)]
        return _log_sum(np.array(rates) * math.log(10) - math.log(len(rates))) / math.log(10)

    def log10_miss(self, phase, level, one):
        """log10 of the chance that a one falls below level (one true) or a zero rises above it.

        Only ISI levels within FAR_SIGMAS of the level count. Beyond that a
        term is below 1e-300, so it cannot move the result against any
        target rate.
        """
        terms = []
        for point in self.instants(phase):
            levels, chances, sigma = point["levels"], point["chances"], point["sigma"]
            if one:
                near = slice(0, np.searchsorted(levels, level - point["main"] + FAR_SIGMAS * sigma))
                argument = (point["main"] + levels[near] - level) / sigma
            else:
                near = slice(np.searchsorted(levels, point["main"] + level - FAR_SIGMAS * sigma), None)
                argument = (point["main"] - levels[near] + level) / sigma
            terms.append(np.log(chances[near]) + log_q(argument) - math.log(len(self.shifts)))
        terms = np.concatenate(terms)
        return _log_sum(terms) / math.log(10) if terms.size else -math.inf

    def contour(self, phase, one, target):
        """The level at which a one (one true) or a zero has exactly the target rate of crossing it."""
        spread = max(float(np.max(np.abs(point["levels"]))) + abs(point["main"]) + 60 * point["sigma"]
                     for point in self.instants(phase))
        low, high = -spread, spread
        for _ in range(LEVEL_STEPS):
            middle = (low + high) / 2
            beyond = self.log10_miss(phase, middle, one) > target
            if beyond == one:
                high = middle
            else:
                low = middle
        return (low + high) / 2

    def height(self, phase, target):
        return self.contour(phase, True, target) - self.contour(phase, False, target)

    def open_at_zero(self, phase, target):
        return max(self.log10_miss(phase, 0.0, True), self.log10_miss(phase, 0.0, False)) <= target


# ESTIMATES

def dual_dirac_ps(even_odd_ps):
    """Deterministic jitter (peak to peak of a dual Dirac) of a clock whose even UIs outlast its odd ones.

    An even UI is half the even/odd longer than the UI and an odd one half
    of it shorter, so every other crossing sits half the even/odd away from
    the grid of the others. Folded onto one UI, the crossings form two groups
    that far apart, a quarter of the even/odd either side of their mean.
    """
    value = float(even_odd_ps)
    if not math.isfinite(value):
        raise ValueError(f"even/odd must be finite, not {even_odd_ps!r}")
    return abs(value) / 2

def ber_estimate(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps, dj_ps=0.0):
    """log10 of the bit error rate of the statistical eye at its best phase and threshold.

    The rate is floored at 1e-40, which the result says.
    """
    eye = _Eye(h_main, h_post, k, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps)
    samples = eye.samples
    phases = range(max(eye.peak - samples // 2, 0), min(eye.peak + samples - samples // 2, eye.pulse.size))

    # BEST PHASE AT THE MIDDLE THRESHOLD
    best_phase, best_rate = None, None
    for phase in phases:
        rate = eye.rate(phase)
        if best_rate is None or rate < best_rate:
            best_phase, best_rate = phase, rate

    # THRESHOLD AT THAT PHASE
    centre = eye.at(best_phase)
    span = max(abs(centre["main"]), eye.noise) / 2
    threshold = 0.0
    for trial in np.linspace(-span, span, THRESHOLDS):
        rate = eye.rate(best_phase, trial)
        if rate < best_rate:
            best_rate, threshold = rate, float(trial)

    return {
        "ber_log10": max(best_rate, FLOOR_LOG10),
        "floored": best_rate < FLOOR_LOG10,
        "phase_ps": best_phase * eye.step,
        "threshold_mv": threshold * 1e3,
        "main_mv": centre["main"] * 1e3,
        "sigma_mv": centre["sigma"] * 1e3,
        "slope_mv_per_ps": centre["slope"] * 1e-9,
        "noise_mv": eye.noise * 1e3,
        "jitter_ps": eye.jitter * 1e12,
    }


def _wall(eye, inside, outside, target):
    """Phase between an open and a closed phase where the eye closes, by bisection."""
    while abs(outside - inside) > PHASE_TOLERANCE:
        middle = (inside + outside) / 2
        if eye.open_at_zero(middle, target):
            inside = middle
        else:
            outside = middle
    return (inside + outside) / 2


def eye_at_rate(h_main, h_post, k, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps, log10_rate=TARGET_LOG10):
    """Height (V) and width (UI) of the eye inside the contour of the given rate.

    The height is the largest distance, over phases, between the level that
    ones fall below and the level that zeros rise above at that rate. The
    width is the span of phases around the best one where both stay clear of
    0 V at that rate. A closed eye gives zero for both.
    """
    eye = _Eye(h_main, h_post, k, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps)
    target = float(log10_rate)
    if not -300 < target < 0:
        raise ValueError(f"log10_rate must lie between -300 and 0, not {log10_rate}")
    samples = eye.samples
    lowest, highest = max(eye.peak - samples, 0), min(eye.peak + samples, eye.pulse.size - 1)

    # BEST WHOLE-SAMPLE PHASE WITHIN A QUARTER UI OF THE PEAK
    heights = {phase: eye.height(phase, target)
               for phase in range(max(eye.peak - samples // 4, 0), min(eye.peak + samples // 4, highest) + 1)}
    best = max(heights, key=lambda phase: (heights[phase], -abs(phase - eye.peak)))

    # BEST PHASE BETWEEN ITS NEIGHBOURS
    ratio = (math.sqrt(5) - 1) / 2
    left, right = max(best - 1, lowest), min(best + 1, highest)
    for _ in range(GOLDEN_STEPS):
        first, second = right - ratio * (right - left), left + ratio * (right - left)
        if eye.height(first, target) >= eye.height(second, target):
            right = second
        else:
            left = first
    centre = (left + right) / 2
    height = max(eye.height(centre, target), heights[best])
    if height <= 0 or not eye.open_at_zero(centre, target) and not eye.open_at_zero(best, target):
        return {"height_v": max(height, 0.0), "width_ui": 0.0, "phase_ps": centre * eye.step,
                "peak_ps": eye.peak * eye.step}
    start = centre if eye.open_at_zero(centre, target) else float(best)

    # WALLS
    walls = []
    for direction in (-1, 1):
        inside = start
        outside = math.floor(start) + 1 if direction > 0 else math.ceil(start) - 1
        while eye.open_at_zero(outside, target):
            inside = outside
            outside += direction
            if not lowest <= outside <= highest:
                raise ValueError("the eye stays open over the whole scan, so its width is undecided")
        walls.append(_wall(eye, inside, outside, target))
    return {"height_v": height, "width_ui": (walls[1] - walls[0]) / samples, "phase_ps": centre * eye.step,
            "peak_ps": eye.peak * eye.step, "walls_ps": (walls[0] * eye.step, walls[1] * eye.step)}


def bathtub(h_main, h_post, k, noise_mv, jitter_ps, ui_ps, step_ps, dj_ps=0.0, per_sample=1):
    """log10 of the error rate at the middle threshold against the sampling phase.

    The phase runs from one UI before the pulse's peak to one UI after it, in ps from the peak, so that
    both walls of the eye show however the peak sits in it; each rate is floored at 1e-40 as in ber_estimate.
    """
    eye = _Eye(h_main, h_post, k, noise_mv, jitter_ps, dj_ps, ui_ps, step_ps)
    if isinstance(per_sample, bool) or not isinstance(per_sample, int) or per_sample < 1:
        raise ValueError(f"per_sample must be a positive whole number, not {per_sample!r}")
    steps = np.arange(-eye.samples * per_sample, eye.samples * per_sample + 1) / per_sample
    phases = [eye.peak + step for step in steps if 0 <= eye.peak + step <= eye.pulse.size - 1]
    offsets = np.array([(phase - eye.peak) * eye.step for phase in phases])
    rates = np.array([max(eye.rate(phase), FLOOR_LOG10) for phase in phases])
    return offsets, rates
