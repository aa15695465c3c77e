import math
import os
import re
import sys
from pathlib import Path

from kamrail import measure

PERIOD = 2.5e-9
WINDOWS = ((3.5e-9, 21.0e-9), (23.5e-9, 41.5e-9))  # main carries 1010 in the first and 0101 in the second

# Probed signal and whether its even bits are high in the first window
PATHS = {"main": ("vmain", True), "post": ("vpost", False), "mod": ("vmod", True)}
FIGURES = ("even_minus_odd_ps", "ones_minus_zeros_ps", "worst_ps")


# MEASUREMENT

def even_minus_odd(t, v, start, stop, even_high, period=PERIOD):
    """Mean even UI less mean odd UI on a 1010 or 0101 segment, in s.

    The even UI is the high phase when even_high is true and the low phase
    otherwise.
    """
    difference = measure.high_minus_low(t, v, start, stop, period)
    return difference if even_high else -difference


def split(readings):
    """Skew of the clock edges and of the bit values from readings (even less odd, even bits high) of both phases.

    A path whose even UI is longer by s and whose ones are longer by p reads
    s + p with its even bits high and s - p with them low. Returns s, p and
    the larger magnitude of the two readings, which is what a 1010 segment of
    either phase shows.
    """
    readings = list(readings)
    phases = {even_high for _, even_high in readings}
    if len(readings) != 2 or phases != {True, False}:
        raise ValueError("one reading with the even bits high and one with them low are needed")
    values = [value for value, _ in readings]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"readings must be finite, not {values}")
    skew = sum(values) / 2
    ones = sum(value if even_high else -value for value, even_high in readings) / 2
    return skew, ones, max(abs(value) for value in values)


def path_figures(t, v, clock, even_high_first, windows=WINDOWS, period=PERIOD):
    """Even/odd figures of one path in s, each less the clock's own high-low difference at the mux pins."""
    readings = []
    for index, (start, stop) in enumerate(windows):
        even_high = even_high_first if index == 0 else not even_high_first
        pins = measure.high_minus_low(t, clock, start, stop, period)
        readings.append((even_minus_odd(t, v, start, stop, even_high, period) - pins, even_high))
    return dict(zip(FIGURES, split(readings)))


def run_figures(path):
    """Every path's figures and the clock's high-low difference, in ps, from the deck's waveform file."""
    names = ["vclk"] + [signal for signal, _ in PATHS.values()]
    data = measure.read_wrdata(path, names)
    t, clock = data["t"], data["vclk"]
    figures = {f"clock_high_minus_low_{index + 1}_ps": measure.high_minus_low(t, clock, *window, PERIOD) * 1e12
               for index, window in enumerate(WINDOWS)}
    for name, (signal, even_high) in PATHS.items():
        for key, value in path_figures(t, data[signal], clock, even_high).items():
            figures[f"{name}_{key}"] = value * 1e12
    return figures


ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")


def deck_seconds(path):
    """CPU seconds of the transient from the deck's log, where rusage printed them once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = [match.group(1) for match in map(ANALYSIS_TIME.match, path.read_text(errors="replace").splitlines())
             if match]
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lines of analysis time, one expected")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: analysis time {found[0]!r} is not a number") from None
    if not 0 <= seconds < math.inf:
        raise ValueError(f"{path}: analysis time {seconds}")
    return seconds


# SUMMARY OF THE SAMPLES

def sample_order(log):
    """Sort key of a sample's log: its folder's name, with a trailing sample number compared as a number."""
    name = Path(log).parent.name
    match = re.fullmatch(r"(.*?)(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else (name, -1)


def summary(logs, expected):
    """Table of every sample and the statistics of each figure, as text; a missing or garbled sample raises."""
    logs = sorted(logs, key=sample_order)
    if len(logs) != expected:
        raise ValueError(f"{len(logs)} sample logs, {expected} expected")
    names = [f"{path}_{figure}" for path in ("main", "post") for figure in FIGURES]
    rows = [measure.read_figures(log, names + ["cpu_seconds"]) for log in logs]
    lines = ["sample " + " ".join(names) + " cpu_seconds"]
    lines += [f"{Path(log).parent.name} " + " ".join(f"{row[name]:.2f}" for name in names) + f" {row['cpu_seconds']:.1f}"
              for log, row in zip(logs, rows)]
    lines.append("")
    lines.append("figure mean sigma abs_mean_plus_3sigma")
    for name in names:
        mean, sigma, bound = measure.spread([row[name] for row in rows])
        lines.append(f"{name} {mean:.2f} {sigma:.2f} {bound:.2f}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--summary":
        folder, expected = Path(sys.argv[2]), int(sys.argv[3])
        text = summary(folder.glob("spec/mux_skew/*/post.log"), expected)
        (folder / "summary.txt").write_text(text)
        print(text, end="")
        return
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this post script through signoff")
    for name, value in run_figures(Path(folder) / "mux_skew.dat").items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_seconds = {deck_seconds(Path(folder) / 'run.log'):.1f}")


if __name__ == "__main__":
    main()
