"""Eye diagram of one lane run folder, as a small PNG."""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kamrail import measure


def netlist_source(folder):
    """What the run simulated: its cells.spice marks each extracted block with a comment."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    extracted = re.findall(r"^\* (\w+), extracted by ", path.read_text(), re.MULTILINE)
    return f"schematic, extracted {', '.join(sorted(set(extracted)))}" if extracted else "schematic"


def main(folder, out):
    folder = Path(folder)
    source = netlist_source(folder)
    summary = json.loads((folder / "lane.json").read_text())
    wave = measure.read_wrdata(folder / "lane.dat", ["vdiff"])
    t, v, ui, t0 = wave["t"], wave["vdiff"], summary["ui"], summary["t0"]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    phase = np.linspace(-ui, ui, 129)
    for index in range(summary["first"], summary["last"]):
        centre = t0 + index * ui
        axes.plot((phase) * 1e12, np.interp(centre + phase, t, v), color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time from bit centre (ps)")
    axes.set_ylabel("v(modp) - v(modn) (V)")
    codes = summary["codes"]
    axes.set_title(f"Lane eye at {summary['corner']}, {summary['last'] - summary['first'] + 1} PRBS7 bits, {source}\n"
                   f"trained FFE {codes['ffe']} and DCC {codes['dcc']}, height {summary['eye_height_vppd']:.2f} V, "
                   f"width {summary['eye_width_ui']:.2f} UI (make eye)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m kamrail.eyeplot RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
