import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kamrail import characterise, eyeplot, model, stateye


def trained_ffe(log_path):
    """The FFE code that a model run printed."""
    path = Path(log_path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = re.findall(r"^ffe_code = (\d+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} ffe_code lines, expected one")
    return int(found[0])


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m kamrail.bathtubplot MODEL_RUN_FOLDER LABEL OUT.png")
    folder, label, out = Path(argv[1]), argv[2], argv[3]
    values = characterise.read_params(folder / "model_params.txt")
    ffe = trained_ffe(folder / "command.log")
    offsets, rates = stateye.bathtub(values["pulse_main"], values["pulse_post"], ffe, model.NOISE_MV,
                                     model.JITTER_PS, values["ui_ps"], values["pulse_step_ps"])

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot(offsets, rates, color="tab:blue")
    axes.axhline(-12, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("sampling phase from the pulse peak (ps)")
    axes.set_ylabel("log10 error rate")
    axes.set_ylim(stateye.FLOOR_LOG10 - 1, 0)
    axes.set_title(f"Model estimate at {label}, FFE {ffe}, {model.NOISE_MV:g} mV rms noise, {model.JITTER_PS:g} ps rms jitter\n"
                   f"parameters from {eyeplot.netlist_source(folder)} (make bathtub)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    inside = offsets[rates <= -12]
    width = inside.max() - inside.min() if inside.size else 0.0
    print(f"bathtub width at 1e-12 = {width:.0f} ps of {values['ui_ps']:.0f} ps, floor {stateye.FLOOR_LOG10:g}")


if __name__ == "__main__":
    main(sys.argv)
