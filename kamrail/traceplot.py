"""Training trace of model runs, trim code against decision, as a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kamrail import eyeplot

SEARCHES = ["chop 0, half 0", "chop 1, half 0", "chop 0, half 1", "chop 1, half 1"]


def read_trace(path):
    """Rows of a training trace: time_ns search chop half code q dec."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 7:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 7")
        try:
            time = float(fields[0])
            search, chop, half, code, q, dec = (int(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not (0 <= search <= 3 and search == 2 * half + chop and 0 <= code <= 63 and q in (0, 1)
                and dec == q ^ chop):
            raise ValueError(f"{path}:{number}: inconsistent decision {line.strip()!r}")
        rows.append((time, search, code, dec))
    if not rows:
        raise ValueError(f"{path}: no decisions")
    return np.array(rows)


def main(out, runs):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for label, path in runs:
        rows = read_trace(path)
        decision = np.arange(1, len(rows) + 1)
        axes.step(decision, rows[:, 2], where="post", linewidth=1, label=label)
        for search in range(4):
            chosen = rows[:, 1] == search
            axes.plot(decision[chosen], rows[chosen, 2], linestyle="none", marker="o^sv"[search], markersize=3,
                      color="black", alpha=0.5, label=SEARCHES[search] if label == runs[0][0] else None)
    axes.set_xlabel("decision")
    axes.set_ylabel("dcc_adjust code")
    axes.set_ylim(0, 63)
    sources = sorted({eyeplot.netlist_source(Path(path).parent) for _, path in runs})
    axes.set_title(f"DCC training on the model at tt (make training-plot)\nparameters from {' and '.join(sources)}",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 4 or len(sys.argv) % 2 != 0:
        raise SystemExit("usage: python3 -m kamrail.traceplot OUT.png LABEL TRACE [LABEL TRACE ...]")
    main(sys.argv[1], list(zip(sys.argv[2::2], sys.argv[3::2])))
