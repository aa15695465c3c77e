import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODES = 64
LAST_TRIP = CODES - 2
SEARCHES = ((0, 0), (1, 0), (0, 1), (1, 1))  # (chop, half) in the loop's order
HALF_STEP = 0.5

SAMPLE_FOLDER = re.compile(r"(?P<corner>[a-z_]+?)_duty_error_(?P<error>[-+]?\d+(\.\d+)?)(_sample_(?P<sample>\d+))?")
FIGURE_LINE = re.compile(r"(?P<name>[a-z0-9_]+) = (?P<value>[-+]?\d+(\.\d+)?)")
TRIP_NAME = re.compile(r"trip_chop(?P<chop>[01])_half(?P<half>[01])")
TIME_OUT_LINE = re.compile(r"(kamrail\.dcc\.)?SearchTimeOut: ")
DECISION_COLUMNS = "chop half code fine jump changed_ns edge_ns q dec output_mv cpu_s".split()


class RunError(ValueError):
    pass


# READING A RUN FOLDER

def read_decisions(path):
    """Rows of decisions.txt as dicts, every column checked."""
    if not path.is_file():
        raise RunError(f"missing {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != DECISION_COLUMNS:
        raise RunError(f"{path}: the header is not '{' '.join(DECISION_COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(DECISION_COLUMNS):
            raise RunError(f"{path}:{number}: {len(words)} columns, {len(DECISION_COLUMNS)} expected")
        try:
            row = {name: int(word) if name in ("chop", "half", "code", "fine", "jump", "q", "dec") else float(word)
                   for name, word in zip(DECISION_COLUMNS, words)}
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {line!r}") from None
        if row["chop"] not in (0, 1) or row["half"] not in (0, 1) or row["dec"] not in (0, 1) \
                or not 0 <= row["code"] < CODES or not all(map(math.isfinite, row.values())):
            raise RunError(f"{path}:{number}: a setting, code or decision out of range in {line!r}")
        rows.append(row)
    if not rows:
        raise RunError(f"{path} lists no decision")
    return rows


def search_outcomes(rows, where):
    """Trip or end of every search that ran, in order: ("trip", k), ("low", 0) or ("high", 63).

    The last decision at a code stands, except that a fine one is never
    overruled by a coarse one.
    """
    order = []
    for row in rows:
        search = (row["chop"], row["half"])
        if not order or order[-1][0] != search:
            if search in [done for done, _ in order]:
                raise RunError(f"{where}: search {search} runs twice")
            order.append((search, {}))
        decided = order[-1][1]
        if row["fine"] or row["code"] not in decided or not decided[row["code"]][1]:
            decided[row["code"]] = (row["dec"], row["fine"])
    if [search for search, _ in order] != list(SEARCHES[:len(order)]):
        raise RunError(f"{where}: searches {[search for search, _ in order]} are not in the loop's order")

    outcomes = []
    for index, (search, decided) in enumerate(order):
        low = max((code for code, (dec, _) in decided.items() if dec == 0), default=-1)
        high = min((code for code, (dec, _) in decided.items() if dec == 1), default=CODES)
        if low > high:
            raise RunError(f"{where}: search {search} decides 0 at code {low} above 1 at code {high}")
        if high - low != 1:
            raise RunError(f"{where}: search {search} ends with no pair of codes (0 up to {low}, 1 from {high})")
        if low == -1:
            outcome = ("low", 0)
        elif high == CODES:
            outcome = ("high", CODES - 1)
        else:
            outcome = ("trip", low)
        if outcome[0] != "trip" and index != len(order) - 1:
            raise RunError(f"{where}: search {search} reached code {outcome[1]} but a later search ran")
        outcomes.append(outcome)
    return outcomes


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            if match["name"] in figures:
                raise RunError(f"{path}: {match['name']} is printed twice")
            figures[match["name"]] = float(match["value"])
    return figures


def read_sample(folder):
    """One sample folder: its settings, figures, search outcomes and whether it timed out."""
    match = SAMPLE_FOLDER.fullmatch(folder.name)
    if match is None:
        raise RunError(f"{folder.name} is not named CORNER_duty_error_ERROR_sample_N or CORNER_duty_error_ERROR")
    log = folder / "command.log"
    if not log.is_file():
        raise RunError(f"missing {log}")
    text = log.read_text()
    figures = read_figures(log)
    rows = read_decisions(folder / "decisions.txt")
    outcomes = search_outcomes(rows, folder.name)
    timed_out = any(TIME_OUT_LINE.match(line) for line in text.splitlines())

    trips = {}
    for name, value in figures.items():
        trip = TRIP_NAME.fullmatch(name)
        if trip:
            trips[(int(trip["chop"]), int(trip["half"]))] = value
    if timed_out:
        if trips:
            raise RunError(f"{log} prints trips and a search time-out")
        if outcomes[-1][0] == "trip":
            raise RunError(f"{log}: a search timed out, but its decisions end at a trip")
    else:
        if sorted(trips) != sorted(SEARCHES):
            raise RunError(f"{log} prints neither four trips nor a search time-out")
        if len(outcomes) != 4 or [trips[search] for search in SEARCHES] != [value for _, value in outcomes]:
            raise RunError(f"{log}: trips {[trips[search] for search in SEARCHES]} differ from those of "
                           f"decisions.txt, {outcomes}")
    figures.setdefault("decisions", float(len(rows)))
    figures.setdefault("cpu_seconds", rows[-1]["cpu_s"])
    return {"sample": int(match["sample"] or 0), "corner": match["corner"], "duty_error": float(match["error"]),
            "outcomes": outcomes, "timed_out": timed_out, "figures": figures, "end_output_mv": rows[-1]["output_mv"]}


def read_run(run):
    """Every sample of a dcc run folder, by sample number; all of one corner and input duty error."""
    run = Path(run)
    bench = run / "spec" / "dcc"
    if not bench.is_dir():
        raise RunError(f"{run} holds no spec/dcc folder")
    folders = sorted(path for path in bench.iterdir() if path.is_dir())
    if not folders:
        raise RunError(f"{bench} holds no sample")
    samples = sorted((read_sample(folder) for folder in folders), key=lambda sample: sample["sample"])
    settings = {(sample["corner"], sample["duty_error"]) for sample in samples}
    if len(settings) != 1:
        raise RunError(f"{run} mixes settings {sorted(settings)}")
    numbers = [sample["sample"] for sample in samples]
    if len(set(numbers)) != len(numbers):
        raise RunError(f"{run} repeats a sample number")
    return samples


# INTERVALS OF THE CHOP-LOW AND CHOP-HIGH THRESHOLDS

def intervals(outcomes, half_step=HALF_STEP):
    """Bounds [lower, upper) of a = z - v (chop low) and b = z + v (chop high), in codes.

    A search with half high trips at its threshold less the half step. A trip
    k gives [k, k + 1), a search that stopped at code 0 with decision 1 an
    upper bound of 0, and one at code 63 with decision 0 a lower bound of 63.
    When the two searches of a chop setting disagree by more than the half
    step, as a decision that sits a fraction of a millivolt from its threshold
    can make them, their hull is taken.
    """
    bounds = {0: [], 1: []}
    for (chop, half), (kind, code) in zip(SEARCHES, outcomes):
        shift = half_step * half
        if kind == "trip":
            bounds[chop].append((code + shift, code + 1 + shift))
        elif kind == "low":
            bounds[chop].append((-math.inf, shift))
        else:
            bounds[chop].append((CODES - 1 + shift, math.inf))
    result = []
    for chop in (0, 1):
        if not bounds[chop]:
            result.append((-math.inf, math.inf))
            continue
        lower = max(low for low, _ in bounds[chop])
        upper = min(high for _, high in bounds[chop])
        if lower >= upper:
            lower = min(low for low, _ in bounds[chop])
            upper = max(high for _, high in bounds[chop])
        result.append((lower, upper))
    return result


def estimates(outcomes):
    """Zero and offset of a part whose four searches tripped: S/4 + 0.75 and the chop-high less chop-low trips over 4."""
    if len(outcomes) != 4 or any(kind != "trip" for kind, _ in outcomes):
        raise ValueError("a part needs four trips for its estimates")
    low = outcomes[0][1] + outcomes[2][1]
    high = outcomes[1][1] + outcomes[3][1]
    return (low + high) / 4 + 0.75, (high - low) / 4


# BIVARIATE NORMAL OVER RECTANGLES

LIMIT = 9.0                        # standard deviations, beyond which the mass is below 1e-18
NODES, WEIGHTS = np.polynomial.legendre.leggauss(48)
ERFC_COEFFICIENTS = (-1.26551223, 1.00002368, 0.37409196, 0.09678418, -0.18628806, 0.27886807, -1.13520398,
                     1.48851587, -0.82215223, 0.17087277)


def erfc(x):
    """Complementary error function within 1.2e-7 of its value everywhere (Chebyshev fit, Numerical Recipes)."""
    x = np.asarray(x, dtype=float)
    magnitude = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * magnitude)
    series = np.zeros_like(t)
    for coefficient in reversed(ERFC_COEFFICIENTS[1:]):
        series = t * (coefficient + series)
    value = t * np.exp(-magnitude * magnitude + ERFC_COEFFICIENTS[0] + series)
    return np.where(x >= 0, value, 2.0 - value)


def normal_cdf(x):
    return 0.5 * erfc(-np.asarray(x, dtype=float) / math.sqrt(2.0))


def rectangle_mass(a_bounds, b_bounds, mean_a, mean_b, sigma_a, sigma_b, rho):
    """P(a in [a0, a1), b in [b0, b1)) of a bivariate normal, for arrays of bounds (infinite allowed)."""
    a_bounds = np.asarray(a_bounds, dtype=float).reshape(-1, 2)
    b_bounds = np.asarray(b_bounds, dtype=float).reshape(-1, 2)
    lower = np.clip((a_bounds[:, 0] - mean_a) / sigma_a, -LIMIT, LIMIT)
    upper = np.clip((a_bounds[:, 1] - mean_a) / sigma_a, -LIMIT, LIMIT)
    half_width = (upper - lower) / 2
    u = (lower + upper)[:, None] / 2 + half_width[:, None] * NODES[None, :]
    spread = sigma_b * math.sqrt(1.0 - rho * rho)
    centre = mean_b + rho * sigma_b * u
    inside = normal_cdf((b_bounds[:, 1:2] - centre) / spread) - normal_cdf((b_bounds[:, 0:1] - centre) / spread)
    density = np.exp(-u * u / 2) / math.sqrt(2 * math.pi)
    return half_width * np.sum(WEIGHTS[None, :] * density * inside, axis=1)


# FIT

NAMES = ("mean_z", "mean_v", "sigma_z", "sigma_v", "rho")


def to_chop(theta):
    """Means, spreads and correlation of a and b from the unconstrained parameters."""
    mean_a, mean_b, log_a, log_b, atanh_rho = theta
    return mean_a, mean_b, math.exp(log_a), math.exp(log_b), math.tanh(atanh_rho)


def to_zero_offset(theta):
    """mean_z, mean_v, sigma_z, sigma_v and rho of z = (a + b) / 2 and v = (b - a) / 2."""
    mean_a, mean_b, sigma_a, sigma_b, rho = to_chop(theta)
    covariance = rho * sigma_a * sigma_b
    sigma_z = math.sqrt(max(sigma_a ** 2 + sigma_b ** 2 + 2 * covariance, 0.0)) / 2
    sigma_v = math.sqrt(max(sigma_a ** 2 + sigma_b ** 2 - 2 * covariance, 0.0)) / 2
    rho_zv = (sigma_b ** 2 - sigma_a ** 2) / 4 / (sigma_z * sigma_v) if sigma_z > 0 and sigma_v > 0 else 0.0
    return np.array([(mean_a + mean_b) / 2, (mean_b - mean_a) / 2, sigma_z, sigma_v, rho_zv])


def negative_log_likelihood(theta, a_bounds, b_bounds):
    mass = rectangle_mass(a_bounds, b_bounds, *to_chop(theta))
    if not np.all(mass > 0):
        return math.inf
    return -float(np.sum(np.log(mass)))


def nelder_mead(function, start, scale, iterations=4000, tolerance=1e-9):
    points = [np.asarray(start, dtype=float)]
    for i in range(len(start)):
        point = points[0].copy()
        point[i] += scale[i]
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) < tolerance and np.max(np.abs(points[-1] - points[0])) < 1e-6:
            break
        centroid = np.mean(points[:-1], axis=0)
        reflected = centroid + (centroid - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centroid + 2 * (centroid - points[-1])
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centroid + 0.5 * (points[-1] - centroid)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for i in range(1, len(points)):
                    points[i] = points[0] + 0.5 * (points[i] - points[0])
                    values[i] = function(points[i])
    best = int(np.argmin(values))
    return points[best], values[best]


def hessian(function, point, step=1e-3):
    size = len(point)
    matrix = np.zeros((size, size))
    for i in range(size):
        for j in range(i, size):
            shifts = []
            for si, sj in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                moved = np.array(point, dtype=float)
                moved[i] += si * step
                moved[j] += sj * step
                shifts.append(function(moved))
            matrix[i, j] = matrix[j, i] = (shifts[0] - shifts[1] - shifts[2] + shifts[3]) / (4 * step * step)
    return matrix


def jacobian(function, point, step=1e-6):
    base = np.asarray(function(point), dtype=float)
    columns = []
    for i in range(len(point)):
        moved = np.array(point, dtype=float)
        moved[i] += step
        columns.append((np.asarray(function(moved), dtype=float) - base) / step)
    return np.stack(columns, axis=-1)


def fit(bounds, leave_out=None):
    """Maximum-likelihood mean, spread and correlation of zero and offset.

    bounds holds one ((a0, a1), (b0, b1)) per sample, a timed-out sample
    with its open bounds. leave_out marks samples to drop; dropping the
    timed-out ones biases the fit wherever the range cuts the population.
    Returns the parameters in chop terms (theta), the five figures of NAMES,
    their standard errors and the covariance of theta.
    """
    if leave_out is not None:
        bounds = [pair for pair, dropped in zip(bounds, leave_out, strict=True) if not dropped]
    if not bounds:
        raise ValueError("no sample to fit")
    a_bounds = np.array([pair[0] for pair in bounds], dtype=float)
    b_bounds = np.array([pair[1] for pair in bounds], dtype=float)
    closed = np.all(np.isfinite(a_bounds), axis=1) & np.all(np.isfinite(b_bounds), axis=1)
    if closed.sum() < 3:
        raise ValueError(f"{closed.sum()} samples with every trip, at least 3 needed for a start")

    a_mid = a_bounds[closed].mean(axis=1)
    b_mid = b_bounds[closed].mean(axis=1)
    sigma_a = max(float(np.std(a_mid)), 0.3)
    sigma_b = max(float(np.std(b_mid)), 0.3)
    rho = float(np.clip(np.corrcoef(a_mid, b_mid)[0, 1], -0.9, 0.9)) if np.std(a_mid) > 0 and np.std(b_mid) > 0 else 0.0
    start = np.array([a_mid.mean(), b_mid.mean(), math.log(sigma_a), math.log(sigma_b), math.atanh(rho)])

    def objective(theta):
        if abs(theta[4]) > 6 or abs(theta[2]) > 6 or abs(theta[3]) > 6:
            return math.inf
        return negative_log_likelihood(theta, a_bounds, b_bounds)

    theta, _ = nelder_mead(objective, start, [0.5, 0.5, 0.2, 0.2, 0.2])
    theta, _ = nelder_mead(objective, theta, [0.05, 0.05, 0.02, 0.02, 0.02])
    curvature = hessian(objective, theta)
    try:
        covariance = np.linalg.inv(curvature)
    except np.linalg.LinAlgError:
        raise ValueError("the likelihood has no curvature at its maximum; the samples cannot fix every figure") from None
    if not np.all(np.isfinite(covariance)) or np.any(np.diag(covariance) <= 0):
        raise ValueError("the likelihood is not peaked at its maximum; the samples cannot fix every figure")
    figures = to_zero_offset(theta)
    gradient = jacobian(to_zero_offset, theta)
    errors = np.sqrt(np.maximum(np.diag(gradient @ covariance @ gradient.T), 0.0))
    return {"theta": theta, "figures": dict(zip(NAMES, figures)), "errors": dict(zip(NAMES, errors)),
            "covariance": covariance}


# TIME-OUT RATES

def time_out_rates(theta, half_step=HALF_STEP):
    """Fractions of parts that time out at the bottom (z - |v| - half_step < 0) and at the top (z + |v| >= 63).

    In chop terms the bottom end is min(a, b) < half_step and the top end
    max(a, b) >= 63.
    """
    chop = to_chop(theta)
    inf = math.inf
    bottom = 1.0 - float(rectangle_mass([half_step, inf], [half_step, inf], *chop)[0])
    top = 1.0 - float(rectangle_mass([-inf, CODES - 1], [-inf, CODES - 1], *chop)[0])
    return bottom, top


def rate_errors(result, half_step=HALF_STEP):
    gradient = jacobian(lambda theta: np.array(time_out_rates(theta, half_step)), result["theta"], step=1e-5)
    return np.sqrt(np.maximum(np.diag(gradient @ result["covariance"] @ gradient.T), 0.0))


def binomial_p_value(count, total, rate):
    """Probability of a count no likelier than the one seen, for total parts at the rate."""
    rate = min(max(rate, 0.0), 1.0)
    counts = np.arange(total + 1)
    log_choose = np.array([math.lgamma(total + 1) - math.lgamma(k + 1) - math.lgamma(total - k + 1) for k in counts])
    with np.errstate(divide="ignore", invalid="ignore"):
        log_pmf = log_choose + counts * np.log(rate if rate > 0 else 1e-300) \
            + (total - counts) * np.log(1 - rate if rate < 1 else 1e-300)
    pmf = np.exp(log_pmf)
    return float(min(1.0, pmf[pmf <= pmf[count] * (1 + 1e-9)].sum()))


# REPORT

def sample_table(samples):
    rows = ["| Sample | Result | Trips (0,0) (1,0) (0,1) (1,1) | Zero (code) | Offset (LSB) | Trip margin | "
            "Trim | Decisions | even_odd_ps | CPU (s) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for sample in samples:
        outcomes = sample["outcomes"]
        trips = " ".join(str(code) if kind == "trip" else f"end {code}" for kind, code in outcomes)
        figures = sample["figures"]
        if sample["timed_out"]:
            kind, code = outcomes[-1]
            result = f"timed out at code {code}, sensor output {sample['end_output_mv']:+.2f} mV"
            zero = offset = margin = trim = even_odd = "-"
        else:
            result = "trained"
            zero, offset = (f"{value:.2f}" for value in estimates(outcomes))
            margin = f"{figures['trip_margin_codes']:.0f}" if "trip_margin_codes" in figures else "-"
            trim = f"{figures.get('trim', math.nan):.0f}"
            even_odd = f"{figures.get('even_odd_ps', math.nan):.2f}"
        cpu = f"{figures['cpu_seconds']:.0f}" if "cpu_seconds" in figures else "-"
        decisions = f"{figures['decisions']:.0f}" if "decisions" in figures else "-"
        rows.append(f"| {sample['sample']} | {result} | {trips} | {zero} | {offset} | {margin} | {trim} | "
                    f"{decisions} | {even_odd} | {cpu} |")
    return "\n".join(rows)


def report(run):
    samples = read_run(run)
    bounds = [intervals(sample["outcomes"]) for sample in samples]
    timed_out = [sample["timed_out"] for sample in samples]
    corner, duty_error = samples[0]["corner"], samples[0]["duty_error"]
    lines = [f"run = {run}", f"corner = {corner}", f"duty_error = {duty_error:g}", f"samples = {len(samples)}",
             f"timed_out = {sum(timed_out)}"]

    result = fit(bounds)
    for name in NAMES:
        lines.append(f"{name} = {result['figures'][name]:.3f} +- {result['errors'][name]:.3f}")
    bottom, top = time_out_rates(result["theta"])
    bottom_error, top_error = rate_errors(result)
    lines.append(f"predicted_timeout_bottom = {bottom:.4f} +- {bottom_error:.4f}")
    lines.append(f"predicted_timeout_top = {top:.4f} +- {top_error:.4f}")
    rate = bottom + top
    lines.append(f"predicted_timeouts = {rate * len(samples):.1f} of {len(samples)}")
    lines.append(f"measured_timeouts = {sum(timed_out)} of {len(samples)}")
    lines.append(f"binomial_p = {binomial_p_value(sum(timed_out), len(samples), rate):.3f}")

    if any(timed_out):
        try:
            naive = fit(bounds, leave_out=timed_out)
        except ValueError as error:
            lines.append(f"trained samples alone: no fit, {error}")
        else:
            lines.append("trained samples alone: "
                         + ", ".join(f"{name} {naive['figures'][name]:.3f}" for name in NAMES)
                         + f", predicted time-outs {sum(time_out_rates(naive['theta'])) * len(samples):.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kamrail.dcc_fit",
                                     description="Zero and offset of the DCC loop over a dcc run folder.")
    parser.add_argument("run", type=Path)
    parser.add_argument("--table", action="store_true", help="print the figures of every sample and fit nothing")
    options = parser.parse_args(argv)
    try:
        if options.table:
            print(sample_table(read_run(options.run)))
        else:
            print(report(options.run))
    except (RunError, ValueError) as error:
        print(f"dcc_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
