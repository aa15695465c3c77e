import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kamrail import characterise, eyeplot, stateye

PRINTED = {"ffe_code": int, "noise_mv": float, "jitter_ps": float, "dj_ps": float, "eye_height_1e12_vppd": float,
           "eye_width_1e12_ui": float}
PER_SAMPLE = 4            # bathtub points a pulse sample


def printed_figures(log_path):
    """The figures of PRINTED that a model run printed, each exactly once."""
    path = Path(log_path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    found = {}
    for key, kind in PRINTED.items():
        values = re.findall(rf"^{key} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{path}: {len(values)} {key} lines, expected one")
        try:
            found[key] = kind(values[0])
        except ValueError:
            raise ValueError(f"{path}: {key} is not a number: {values[0]!r}") from None
        if not math.isfinite(found[key]):
            raise ValueError(f"{path}: {key} is not finite")
    return found


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m kamrail.bathtubplot MODEL_RUN_FOLDER LABEL OUT.png")
    folder, label, out = Path(argv[1]), argv[2], argv[3]
    values = characterise.read_params(folder / "model_params.txt")
    run = printed_figures(folder / "command.log")
    eye = (values["pulse_main"], values["pulse_post"], run["ffe_code"], run["noise_mv"], run["jitter_ps"])
    offsets, rates = stateye.bathtub(*eye, values["ui_ps"], values["pulse_step_ps"], run["dj_ps"], PER_SAMPLE)
    contour = stateye.eye_at_rate(*eye, run["dj_ps"], values["ui_ps"], values["pulse_step_ps"])

    # The plot redraws the run's eye from its printed figures, so both must agree to their printed digits.
    for key, mine in (("eye_height_1e12_vppd", contour["height_v"]), ("eye_width_1e12_ui", contour["width_ui"])):
        if abs(mine - run[key]) > 1e-4:
            raise SystemExit(f"{key}: the run printed {run[key]} and the plot finds {mine:.4f}")
    walls = [wall - contour["peak_ps"] for wall in contour["walls_ps"]]

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.plot(offsets, rates, color="tab:blue")
    axes.axhline(stateye.TARGET_LOG10, color="grey", linewidth=0.8, linestyle="--")
    for wall in walls:
        axes.axvline(wall, color="tab:red", linewidth=0.8)
    axes.annotate("", xy=(walls[0], stateye.TARGET_LOG10 + 3), xytext=(walls[1], stateye.TARGET_LOG10 + 3),
                  arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    axes.text((walls[0] + walls[1]) / 2, stateye.TARGET_LOG10 + 4,
              f"at 1e-12: {run['eye_width_1e12_ui']:.3f} UI, {run['eye_height_1e12_vppd']:.3f} Vppd",
              ha="center", fontsize=8, color="tab:red")
    axes.set_xlabel("sampling phase from the pulse peak (ps)")
    axes.set_ylabel("log10 error rate")
    axes.set_ylim(stateye.FLOOR_LOG10 - 1, 0)
    axes.set_title(f"Model estimate, {label}, FFE {run['ffe_code']}\n"
                   f"{run['noise_mv']:.2f} mV rms noise, {run['jitter_ps']:.2f} ps rms and {run['dj_ps']:.2f} ps "
                   f"dual-Dirac jitter, from the run's .noise decks\n"
                   f"parameters from {eyeplot.netlist_source(folder)}, rates under 1e-40 drawn at 1e-40 "
                   f"(make bathtub)", fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"eye at 1e-12 = {contour['width_ui']:.4f} UI, {contour['height_v']:.4f} Vppd, "
          f"walls {walls[0]:.0f} and {walls[1]:.0f} ps from the pulse peak")


if __name__ == "__main__":
    main(sys.argv)
