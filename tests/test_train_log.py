import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail.model import parse_train_log  # noqa: E402

EYES = [0.80, 0.86, 0.91, 0.95, 0.97, 0.99, 0.98, 0.94, 0.90, 0.85, 0.80]


def log(eyes=EYES, best=5, timed_out=0, swept=None, extra=(), drop=()):
    swept = int(not timed_out) if swept is None else swept
    lines = ["VCD info: ignored", "train.status = 3", f"train.timed_out = {timed_out}", "train.dcc_code = 11",
             "train.decisions = 29", "train.even_odd_ps = 1.250", "train.even_odd_signed_ps = -1.250",
             f"train.ffe_swept = {swept}"]
    if swept:
        lines += [f"train.ffe_eye FFE {code} {eye:.6f}" for code, eye in enumerate(eyes)]
        lines += [f"train.ffe_code = {best}", f"train.eye_height_vppd = {eyes[best]:.6f}"]
    lines += list(extra) + ["train.done"]
    return "\n".join(line for line in lines if not any(line.startswith(name) for name in drop))


# KNOWN ANSWER

def test_figures():
    figures = parse_train_log(log())
    assert figures["dcc_code"] == 11
    assert figures["ffe_code"] == 5
    assert figures["eye_height_vppd"] == pytest.approx(0.99)
    assert figures["even_odd_ps"] == pytest.approx(1.25)
    assert figures["even_odd_signed_ps"] == pytest.approx(-1.25)
    assert figures["ffe_eyes"][0] == pytest.approx(0.80) and figures["ffe_eyes"][10] == pytest.approx(0.80)


def test_time_out_has_no_sweep():
    figures = parse_train_log(log(timed_out=1))
    assert figures["timed_out"] == 1 and figures["ffe_swept"] == 0
    assert "ffe_code" not in figures and "eye_height_vppd" not in figures


def test_run_without_pulses_has_no_sweep():
    figures = parse_train_log(log(swept=0))
    assert figures["timed_out"] == 0 and figures["ffe_swept"] == 0
    assert figures["dcc_code"] == 11 and figures["even_odd_ps"] == pytest.approx(1.25)
    assert "ffe_code" not in figures and "ffe_eyes" not in figures


def test_sweep_in_a_run_said_not_swept_is_refused():
    text = log(swept=0).replace("train.done", "train.ffe_eye FFE 0 0.8\ntrain.done")
    with pytest.raises(ValueError, match="not swept"):
        parse_train_log(text)


def test_sweep_flag_other_than_0_or_1_is_refused():
    with pytest.raises(ValueError, match="ffe_swept"):
        parse_train_log(log(swept=2))


def test_sweep_flag_with_time_out_is_refused():
    with pytest.raises(ValueError, match="after a time-out"):
        parse_train_log(log(timed_out=1, swept=1))


# WORST PICKED IN BOTH ORDERS

def test_best_code_must_hold_the_largest_eye():
    with pytest.raises(ValueError, match="largest"):
        parse_train_log(log(best=4))
    rising = sorted(EYES)
    assert parse_train_log(log(eyes=rising, best=10))["ffe_code"] == 10
    falling = sorted(EYES, reverse=True)
    assert parse_train_log(log(eyes=falling, best=0))["ffe_code"] == 0


# MISSING AND GARBLED

@pytest.mark.parametrize("drop", ["train.dcc_code", "train.timed_out", "train.done", "train.ffe_eye FFE 7",
                                  "train.ffe_code", "train.even_odd_ps", "train.even_odd_signed_ps",
                                  "train.ffe_swept"])
def test_missing_line(drop):
    with pytest.raises(ValueError):
        parse_train_log(log(drop=(drop,)))


@pytest.mark.parametrize("extra", ["train.dcc_code = 12", "train.dcc_code = x", "train.even_odd_ps = nan",
                                   "train.ffe_eye FFE 11 0.5", "train.ffe_eye FFE 3 0.5", "train.ffe_eye 3 0.5",
                                   "train.mystery = 1", "train.done", "train.ffe_swept = 1"])
def test_garbled_or_repeated_line(extra):
    with pytest.raises(ValueError):
        parse_train_log(log(extra=(extra,)))


@pytest.mark.parametrize("signed", ["1.350", "-1.150", "0.000"])
def test_signed_even_odd_must_match_the_magnitude(signed):
    text = log().replace("train.even_odd_signed_ps = -1.250", f"train.even_odd_signed_ps = {signed}")
    with pytest.raises(ValueError, match="magnitude"):
        parse_train_log(text)


def test_signed_even_odd_of_either_sign():
    text = log().replace("train.even_odd_signed_ps = -1.250", "train.even_odd_signed_ps = 1.250")
    assert parse_train_log(text)["even_odd_signed_ps"] == pytest.approx(1.25)


def test_sweep_after_time_out_is_refused():
    text = log(timed_out=1).replace("train.done", "train.ffe_code = 3\ntrain.done")
    with pytest.raises(ValueError, match="after a time-out"):
        parse_train_log(text)


def test_empty_log():
    with pytest.raises(ValueError):
        parse_train_log("")


# TRAINING TRACE

def test_trace_rows(tmp_path):
    from kamrail.traceplot import read_trace
    path = tmp_path / "trace.txt"
    path.write_text("120.000 0 0 0 32 1 1\n230.000 0 0 0 31 1 1\n340.000 1 1 0 30 1 0\n450.000 3 1 1 29 0 1\n")
    rows = read_trace(path)
    assert rows.shape == (4, 4)
    assert list(rows[:, 2]) == [32, 31, 30, 29]
    assert list(rows[:, 3]) == [1, 1, 0, 1]


@pytest.mark.parametrize("line", ["120.0 0 0 0 32 1 0", "120.0 1 0 0 32 1 1", "120.0 0 0 0 64 1 1",
                                  "120.0 0 0 0 32 1", "12x 0 0 0 32 1 1", "120.0 4 0 0 32 1 1"])
def test_trace_garbled(tmp_path, line):
    from kamrail.traceplot import read_trace
    path = tmp_path / "trace.txt"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        read_trace(path)


def test_trace_missing_or_empty(tmp_path):
    from kamrail.traceplot import read_trace
    with pytest.raises(ValueError):
        read_trace(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError):
        read_trace(tmp_path / "empty.txt")


# PRINTED FIGURES

def figures(**changes):
    from kamrail.characterise import ZERO_KEYS
    base = {"timed_out": 0, "ffe_swept": 1, "pulses": True, "eye_height_vppd": 1.25, "ffe_code": 3, "even_odd_ps": 7.5,
            "even_odd_signed_ps": -7.5, "dcc_code": 9, "decisions": 30,
            "zeros": {key: 0.125 for key in ZERO_KEYS},
            "rate": {"eye_height_1e12_vppd": 1.2, "eye_width_1e12_ui": 0.95, "noise_mv": 0.43, "jitter_ps": 0.59,
                     "dj_ps": 0.23, "clock_noise_mv": 2.2, "clock_slope_mv_per_ps": 3.7, "ber_log10": -40.0,
                     "noise_cpu_seconds": 28.0}}
    base.update(changes)
    return base


def printed(capsys, values, prefix=""):
    from kamrail.model import print_model
    print_model(values, prefix)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_swept_run_prints_its_eye(capsys):
    lines = printed(capsys, figures(), prefix="model_")
    assert lines["model_eye_height_vppd"] == "1.2500" and lines["model_ffe_code"] == "3"
    assert lines["model_even_odd_ps"] == "7.50" and lines["model_timed_out"] == "0"
    assert lines["model_even_odd_signed_ps"] == "-7.50" and lines["model_dcc_code"] == "9"


def test_time_out_prints_a_closed_eye(capsys):
    lines = printed(capsys, figures(timed_out=1, ffe_swept=0))
    assert lines["eye_height_vppd"] == "0.0000"
    assert "ber_log10" not in lines and "ffe_code" not in lines
    assert lines["timed_out"] == "1"


def test_zeros_are_printed_only_where_compared(capsys):
    lines = printed(capsys, figures(ffe_swept=0, pulses=False))
    assert lines["sensor_zero_offset_lsb"] == "0.125" and lines["sensor_zero_model_error_lsb"] == "0.125"
    lines = printed(capsys, figures(zeros=None), prefix="model_")
    assert not [key for key in lines if "zero" in key] and lines["model_dcc_code"] == "9"


@pytest.mark.parametrize("timed_out", [0, 1])
def test_run_without_pulses_prints_no_eye(capsys, timed_out):
    lines = printed(capsys, figures(timed_out=timed_out, ffe_swept=0, pulses=False))
    assert "eye_height_vppd" not in lines and "ber_log10" not in lines
    assert lines["even_odd_ps"] == "7.50" and lines["dcc_code"] == "9"


@pytest.mark.parametrize("duty_error, pulses", [(0.0, True), (0.08, False), (-0.08, False)])
def test_pulses_only_where_an_eye_is_judged(tmp_path, monkeypatch, duty_error, pulses):
    from kamrail import model
    asked = []

    def characterise(settings, folder, with_pulses, with_zeros):
        asked.append((with_pulses, with_zeros))
        if with_zeros:
            (folder / "characterise.txt").write_text("".join(f"{key} = 0.125\n" for key in model.characterise.ZERO_KEYS))
        return tmp_path / "p.txt", 0.0

    def train(settings, folder, params):
        return {"timed_out": 0, "ffe_swept": 0, "even_odd_ps": 1.0, "dcc_code": 9, "decisions": 30}

    monkeypatch.setattr(model.characterise, "characterise", characterise)
    monkeypatch.setattr(model, "train", train)
    settings = {"dir": tmp_path, "duty_error": duty_error}
    if pulses:
        with pytest.raises(SystemExit, match="swept FFE 0 times with pulses 1"):
            model.run_model(settings)
    else:
        figures = model.run_model(settings)
        assert figures["pulses"] is False and figures["zeros"]["sensor_zero_offset_lsb"] == 0.125
    # the zeros are compared where an eye is not judged, and never when the lane asks
    assert asked == [(pulses, not pulses)]
    if not pulses:
        assert model.run_model(settings, zeros=False)["zeros"] is None
        assert asked[-1] == (False, False)
