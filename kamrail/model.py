"""Model bench: characterise the blocks on transistors, train the logic around the model, report the model's figures."""

import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from kamrail import characterise, noise, stateye
from kamrail.characterise import settings_from_environment

ROOT = Path(__file__).resolve().parent.parent

FFE_CODES = 11
TRAIN_KEYS = {"status": int, "timed_out": int, "dcc_code": int, "decisions": int, "even_odd_ps": float,
              "even_odd_signed_ps": float, "ffe_swept": int, "ffe_code": int, "eye_height_vppd": float}
SWEEP_KEYS = ("ffe_code", "eye_height_vppd")

# Statistical eye from the .noise runs, all estimates; a rate below 1e-40 is printed as -40
RATE_LINES = (("eye_height_1e12_vppd", ".4f"), ("eye_width_1e12_ui", ".4f"), ("noise_mv", ".3f"), ("jitter_ps", ".3f"),
              ("dj_ps", ".2f"), ("clock_noise_mv", ".3f"), ("clock_slope_mv_per_ps", ".3f"), ("ber_log10", ".2f"),
              ("noise_cpu_seconds", ".1f"))


# TRAINING LOG

def parse_train_log(text):
    """Figures of the training bench's log; every line is required exactly once."""
    found = {}
    eyes = {}
    done = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("train."):
            continue
        if line == "train.done":
            done += 1
            continue
        if line.startswith("train.ffe_eye"):
            fields = line.split()
            if len(fields) != 4 or fields[1] != "FFE":
                raise ValueError(f"line {number}: garbled FFE eye line {line!r}")
            try:
                code, height = int(fields[2]), float(fields[3])
            except ValueError:
                raise ValueError(f"line {number}: garbled FFE eye line {line!r}") from None
            if code in eyes or not 0 <= code < FFE_CODES or not math.isfinite(height):
                raise ValueError(f"line {number}: FFE code {code} repeated or out of range")
            eyes[code] = height
            continue
        name, equals, value = line.partition("=")
        key = name.strip()[len("train."):]
        if not equals or key not in TRAIN_KEYS:
            raise ValueError(f"line {number}: unknown line {line!r}")
        if key in found:
            raise ValueError(f"line {number}: {key} printed twice")
        try:
            found[key] = TRAIN_KEYS[key](value.strip())
        except ValueError:
            raise ValueError(f"line {number}: {key} is not a number: {value.strip()!r}") from None
        if isinstance(found[key], float) and not math.isfinite(found[key]):
            raise ValueError(f"line {number}: {key} is not finite")

    # A time-out leaves drv_en low, and a parameter file without pulses leaves no eye, so no FFE sweep runs
    for key in ("timed_out", "ffe_swept"):
        if found.get(key) not in (0, 1):
            raise ValueError(f"training log lacks {key} or gives a value other than 0 or 1")
    swept = found["ffe_swept"] == 1
    if swept and found["timed_out"]:
        raise ValueError("training log holds an FFE sweep after a time-out")
    needed = set(TRAIN_KEYS) if swept else set(TRAIN_KEYS) - set(SWEEP_KEYS)
    missing = sorted(needed - set(found))
    if missing:
        raise ValueError(f"training log lacks {', '.join(missing)}")
    if not swept:
        if eyes or any(key in found for key in SWEEP_KEYS):
            cause = "after a time-out" if found["timed_out"] else "that it says was not swept"
            raise ValueError(f"training log holds an FFE sweep {cause}")
    elif sorted(eyes) != list(range(FFE_CODES)):
        raise ValueError(f"training log has eyes for FFE codes {sorted(eyes)}, expected 0 to {FFE_CODES - 1}")
    if done != 1:
        raise ValueError("training log does not end with train.done exactly once")
    if abs(abs(found["even_odd_signed_ps"]) - found["even_odd_ps"]) > 0.0015:
        raise ValueError(f"even_odd_ps {found['even_odd_ps']} is not the magnitude of "
                         f"even_odd_signed_ps {found['even_odd_signed_ps']}")
    if swept:
        if eyes[found["ffe_code"]] != max(eyes.values()):
            raise ValueError(f"FFE code {found['ffe_code']} is not the one with the largest eye")
        found["ffe_eyes"] = [eyes[code] for code in range(FFE_CODES)]
    return found


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SystemExit(f"{name} is not on PATH")
    return path


def train(settings, folder, params):
    """Run the RTL around the model in Icarus at the corner's parameters and input duty error."""
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    sources.append(ROOT / "benches/train_tb.sv")
    image = folder / "train.vvp"
    built = subprocess.run([_tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{built.stdout}{built.stderr}")

    ui_ps = 1000.0 / settings["bitrate_gbps"]
    command = [_tool("vvp"), "-n", str(image), f"+params={params}", f"+duty_error={settings['duty_error']}",
               f"+ui_ps={ui_ps}", f"+trace={folder / 'trace.txt'}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "train.log").write_text(done.stdout + done.stderr)
    fatal = [line for line in done.stdout.splitlines() if line.startswith(("FATAL", "ERROR"))]
    if done.returncode != 0 or fatal:
        raise SystemExit(f"training bench failed (exit {done.returncode}); see {folder / 'train.log'}")
    return parse_train_log(done.stdout)


def eye_judged(settings):
    """Only the even/odd rows are judged away from 0 % input duty error, so only runs at 0 % need an eye."""
    return settings["duty_error"] == 0.0


def zeros_judged(settings):
    """The sensor zero rows are judged where the trim moves the clock's edges, at +-8 % input duty error."""
    return settings["duty_error"] != 0.0


def run_model(settings, zeros=None):
    """Characterise, train and estimate; returns the figures that the model prints.

    zeros says whether the characterisation compares the sensor zeros; by
    default it does where the model bench's zero rows are judged.
    """
    folder = settings["dir"]
    pulses = eye_judged(settings)
    if zeros is None:
        zeros = zeros_judged(settings)
    params, _ = characterise.characterise(settings, folder, pulses, zeros)
    trained = train(settings, folder, params)
    if trained["ffe_swept"] != int(pulses and not trained["timed_out"]):
        raise SystemExit(f"training bench swept FFE {trained['ffe_swept']} times with pulses {int(pulses)} "
                         f"and time-out {trained['timed_out']}; see {folder / 'train.log'}")
    trained["pulses"] = pulses
    trained["zeros"] = characterise.read_zeros(folder) if zeros else None
    if trained["ffe_swept"]:
        values = characterise.read_params(params)
        found = noise.run(settings, folder, trained["ffe_code"], trained["dcc_code"])
        dj_ps = stateye.dual_dirac_ps(trained["even_odd_ps"])
        eye = (values["pulse_main"], values["pulse_post"], trained["ffe_code"], found["noise_mv"], found["jitter_ps"])
        estimate = stateye.ber_estimate(*eye, values["ui_ps"], values["pulse_step_ps"], dj_ps)
        contour = stateye.eye_at_rate(*eye, dj_ps, values["ui_ps"], values["pulse_step_ps"])
        trained["rate"] = {"eye_height_1e12_vppd": contour["height_v"], "eye_width_1e12_ui": contour["width_ui"],
                           "noise_mv": found["noise_mv"], "jitter_ps": found["jitter_ps"], "dj_ps": dj_ps,
                           "clock_noise_mv": found["clock_noise_mv"], "clock_slope_mv_per_ps": found["slope_mv_per_ps"],
                           "ber_log10": estimate["ber_log10"], "noise_cpu_seconds": found["cpu_seconds"]}
    return trained


def print_model(figures, prefix=""):
    """Figures of a run; a run that judges no eye prints none.

    A time-out holds drv_en low, so the driver carries no current and the eye
    height is 0. The sensor zeros are printed by the runs that compare them.
    The lane prints the same figures under a prefix, since its own eye and
    even/odd carry the plain names.
    """
    lines = []
    if figures["ffe_swept"]:
        rate = figures["rate"]
        lines += [f"eye_height_vppd = {figures['eye_height_vppd']:.4f}", f"ffe_code = {figures['ffe_code']}"]
        lines += [f"{key} = {rate[key]:{form}}" for key, form in RATE_LINES]
    elif figures["pulses"] and figures["timed_out"]:
        lines.append("eye_height_vppd = 0.0000")
    lines += [f"even_odd_ps = {figures['even_odd_ps']:.2f}",
              f"even_odd_signed_ps = {figures['even_odd_signed_ps']:.2f}", f"dcc_code = {figures['dcc_code']}",
              f"decisions = {figures['decisions']}", f"timed_out = {figures['timed_out']}"]
    if figures["zeros"] is not None:
        lines += [f"{key} = {figures['zeros'][key]:.3f}" for key in characterise.ZERO_KEYS]
    for line in lines:
        print(prefix + line)


def crossings_zero_code(params):
    """Fractional code at which the mux clock's drv_en-high duty table of a parameter file crosses 50 %."""
    first = int(params["duty_high_first"])
    table = params["duty_table_high"]
    try:
        return first + characterise.zero_code([duty - 0.5 for duty in table])
    except ValueError:
        raise ValueError(f"the duty with drv_en high does not cross 50 % within codes {first} to "
                         f"{first + len(table) - 1} ({', '.join(f'{duty:.4f}' for duty in table)})") from None


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    mine = resource.getrusage(resource.RUSAGE_SELF)
    return used.ru_utime + used.ru_stime + mine.ru_utime + mine.ru_stime


def main():
    figures = run_model(settings_from_environment())
    print_model(figures)
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    if figures["timed_out"]:
        print("model: the DCC loop timed out", file=sys.stderr)


if __name__ == "__main__":
    main()
