import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# The package file sorts first, which Icarus needs ahead of its users.
MODEL_SOURCES = sorted((ROOT / "model").glob("*.sv"))

LSB = 0.0038
PERIOD_PS = 2500.0


# RUNNERS

def simulate(tmp_path, sources, plusargs=(), top=None, strict=True):
    """Compile and run in Icarus; returns (exit code, output). strict fails on any warning."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    image = tmp_path / "sim.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    if top:
        command += ["-s", top]
    built = subprocess.run(command + [str(source) for source in sources],
                           capture_output=True, text=True)
    if built.returncode != 0 or (strict and built.stderr.strip()):
        raise RuntimeError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def run_case(tmp_path, case, plusargs=()):
    code, output = simulate(tmp_path, MODEL_SOURCES + [CASES / f"{case}.sv"], plusargs, top=case)
    if code != 0 or "FATAL" in output:
        raise RuntimeError(f"{case} failed (exit {code}):\n{output}")
    return output


def run_fatal(tmp_path, case, plusargs):
    code, output = simulate(tmp_path, MODEL_SOURCES + [CASES / f"{case}.sv"], plusargs, top=case)
    assert code != 0 and "FATAL" in output, output
    return output


def rows(output, label):
    found = [line.split()[1:] for line in output.splitlines() if line.startswith(label + " ")]
    if not found:
        raise ValueError(f"no '{label}' lines in:\n{output}")
    return found


def write_params(path, **keys):
    lines = ["# test parameters"]
    for key, value in keys.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        lines.append(" ".join([key] + [str(item) for item in values]))
    path.write_text("\n".join(lines) + "\n")
    return path


# REFERENCES

def sections_step(t_ns, taus):
    """Unit step response of first-order sections in cascade, all distinct or all equal."""
    if len(set(taus)) == 1:
        u = t_ns / taus[0]
        return 1.0 - math.exp(-u) * sum(u ** k / math.factorial(k) for k in range(len(taus)))
    response = 1.0
    for i, tau in enumerate(taus):
        weight = 1.0
        for j, other in enumerate(taus):
            if j != i:
                weight *= tau / (tau - other)
        response -= weight * math.exp(-t_ns / tau)
    return response


def test_sections_reference():
    taus = (13.0, 5.0, 2.5)
    assert sections_step(0.0, taus) == pytest.approx(0.0, abs=1e-12)
    assert sections_step(1000.0, taus) == pytest.approx(1.0)
    # A cascade of n sections starts as t^n / (n! product of taus)
    assert sections_step(0.01, taus) == pytest.approx(0.01 ** 3 / (6 * 13 * 5 * 2.5), rel=1e-2)
    assert sections_step(0.01, (4.4,) * 4) == pytest.approx(0.01 ** 4 / (24 * 4.4 ** 4), rel=1e-2)
    assert sections_step(4.4, (4.4,)) == pytest.approx(1 - math.exp(-1))


# DUTY SENSOR

def test_sensor_step_defaults(tmp_path):
    output = run_case(tmp_path, "sense_step_tb")
    for after, value in rows(output, "step"):
        expected = 10.0 * sections_step(float(after), (13.0, 5.0, 2.5))
        assert float(value) == pytest.approx(expected, rel=1e-6, abs=1e-9), after


def test_sensor_step_from_file(tmp_path):
    params = write_params(tmp_path / "params.txt", sense_scale=-0.6, sense_half_mv=1.5,
                          sense_tau_ns=[3.0, 20.0, 8.0])
    output = run_case(tmp_path, "sense_step_tb", [f"+params={params}"])
    for after, value in rows(output, "step"):
        expected = -6.0 * sections_step(float(after), (20.0, 8.0, 3.0))
        assert float(value) == pytest.approx(expected, rel=1e-6, abs=1e-9), after


@pytest.mark.parametrize("taus", [(4.4, 4.4, 4.4, 4.4), (7.0, 4.4, 3.0, 1.5), (9.0,)])
def test_sensor_step_with_other_section_counts(tmp_path, taus):
    params = write_params(tmp_path / "params.txt", sense_scale=1.3, sense_half_mv=1.5, sense_tau_ns=list(taus))
    output = run_case(tmp_path, "sense_step_tb", [f"+params={params}"])
    for after, value in rows(output, "step"):
        expected = 13.0 * sections_step(float(after), taus)
        assert float(value) == pytest.approx(expected, rel=1e-6, abs=1e-9), after


def test_sensor_with_too_many_sections_fails(tmp_path):
    params = write_params(tmp_path / "params.txt", sense_scale=1.0, sense_half_mv=1.5, sense_tau_ns=[4.0] * 9)
    assert "at most 8" in run_fatal(tmp_path, "sense_step_tb", [f"+params={params}"])


def test_half_step_sits_ahead_of_chop(tmp_path):
    settled = {(int(chop), int(half), float(mean)): float(value)
               for chop, half, mean, value in rows(run_case(tmp_path, "sense_chop_tb"), "settled")}
    assert settled[(0, 1, 0.0)] == pytest.approx(2.1, abs=1e-4)
    assert settled[(1, 1, 0.0)] == pytest.approx(-2.1, abs=1e-4)
    assert settled[(0, 0, 10.0)] == pytest.approx(10.0, abs=1e-4)
    assert settled[(1, 0, 10.0)] == pytest.approx(-10.0, abs=1e-4)
    assert settled[(1, 1, 10.0)] == pytest.approx(-12.1, abs=1e-4)
    assert settled[(0, 1, -10.0)] == pytest.approx(-7.9, abs=1e-4)


# COMPARATOR

def test_comparator_offset_both_signs(tmp_path):
    output = run_case(tmp_path, "cmp_tb")
    assert rows(output, "start") == [["0", "0", "0"]]
    # Columns: no offset, +2 mV, -2 mV
    expected = {-3.0: "000", -1.0: "010", 1.0: "110", 3.0: "111"}
    after = {float(level): "".join(bits) for level, *bits in rows(output, "after")}
    assert after == expected
    # Before its edge each comparator still holds the previous decision,
    # which is that of 0 mV for the first level.
    before = [(float(level), "".join(bits)) for level, *bits in rows(output, "before")]
    previous = "010"
    for level, bits in before:
        assert bits == previous, level
        previous = expected[level]


def test_comparator_offset_from_file(tmp_path):
    params = write_params(tmp_path / "params.txt", cmp_vos_mv=-1.5)
    output = run_case(tmp_path, "cmp_tb", [f"+params={params}"])
    after = {float(level): "".join(bits) for level, *bits in rows(output, "after")}
    # The file sets every instance's offset
    assert after == {-3.0: "000", -1.0: "000", 1.0: "000", 3.0: "111"}


# CLOCK PATH

def test_adjust_default_table(tmp_path):
    output = run_case(tmp_path, "adjust_tb", ["+duty_in=0.55", "+high_from=30", "+high_to=33"])
    table = {int(code): float(value) for code, value in rows(output, "duty")}
    means = {int(code): float(value) for code, value in rows(output, "mean")}
    assert len(table) == 64 and len(means) == 64
    for code, value in table.items():
        assert value == pytest.approx(0.55 + (code - 32) * LSB, abs=1e-9), code
        assert means[code] == pytest.approx((value - 0.5) * 100 * 11.05, abs=1e-5), code
    assert table[0] < table[32] < table[63]
    # Without a file drv_en moves nothing
    high = {int(code): float(value) for code, value in rows(output, "high")}
    assert high == pytest.approx({code: table[code] for code in range(30, 34)}, abs=1e-9)


def test_adjust_output_before_any_change(tmp_path):
    output = run_case(tmp_path, "adjust_tb", ["+duty_in=0.5"])
    start = [float(value) for (value,) in rows(output, "start")]
    assert start == [pytest.approx(0.5, abs=1e-9)]


def adjust_tables(first=20):
    low = [0.6 - 0.004 * code for code in range(64)]
    return dict(duty_table=low, mean_table_mv=[3.0 + 0.5 * code for code in range(64)], duty_high_first=first,
                duty_table_high=[low[code] - 0.0007 for code in range(first, first + 6)])


def test_adjust_tables_from_file(tmp_path):
    # The mean is not the duty's: it reads its own table, offset and of the other slope. With drv_en
    # high the duty comes from the drv_en-high table and the mean stays the drv_en-low one.
    tables = adjust_tables()
    params = write_params(tmp_path / "params.txt", **tables)
    output = run_case(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5", "+high_from=20", "+high_to=25"])
    table = {int(code): float(value) for code, value in rows(output, "duty")}
    read = {int(code): float(value) for code, value in rows(output, "mean")}
    assert [table[code] for code in range(64)] == pytest.approx(tables["duty_table"], abs=1e-9)
    assert [read[code] for code in range(64)] == pytest.approx(tables["mean_table_mv"], abs=1e-6)
    high = {int(code): float(value) for code, value in rows(output, "high")}
    assert [high[code] for code in range(20, 26)] == pytest.approx(tables["duty_table_high"], abs=1e-9)
    high_mean = {int(code): float(value) for code, value in rows(output, "high_mean")}
    assert [high_mean[code] for code in range(20, 26)] == pytest.approx(tables["mean_table_mv"][20:26], abs=1e-6)


@pytest.mark.parametrize("code", [19, 26])
def test_adjust_refuses_drv_en_high_outside_its_table(tmp_path, code):
    params = write_params(tmp_path / "params.txt", **adjust_tables())
    output = run_fatal(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5", f"+high_from={code}",
                                               f"+high_to={code}"])
    assert "outside codes 20 to 25" in output


@pytest.mark.parametrize("key", ["mean_table_mv", "duty_high_first", "duty_table_high"])
def test_adjust_needs_every_table(tmp_path, key):
    tables = adjust_tables()
    del tables[key]
    params = write_params(tmp_path / "params.txt", **tables)
    assert key in run_fatal(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5"])


@pytest.mark.parametrize("first", [59, 2.5, -1])
def test_adjust_refuses_a_bad_first_code(tmp_path, first):
    params = write_params(tmp_path / "params.txt", **dict(adjust_tables(), duty_high_first=first))
    assert "duty_high_first" in run_fatal(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5"])


def test_clock_path_sign_and_factor(tmp_path):
    output = run_case(tmp_path, "path_tb")
    skew = {float(duty): float(value) for duty, value in rows(output, "even_odd")}
    assert skew == pytest.approx({0.48: -100.0, 0.50: 0.0, 0.52: 100.0}, abs=1e-6)


def test_clock_path_period_and_skew(tmp_path):
    output = run_case(tmp_path, "path_tb", ["+ui_ps=1000"])
    skew = {float(duty): float(value) for duty, value in rows(output, "even_odd")}
    assert skew == pytest.approx({0.48: -80.0, 0.50: 0.0, 0.52: 80.0}, abs=1e-6)

    params = write_params(tmp_path / "params.txt", period_ps=2000, skew_ps=-7.5)
    output = run_case(tmp_path, "path_tb", [f"+params={params}"])
    skew = {float(duty): float(value) for duty, value in rows(output, "even_odd")}
    assert skew == pytest.approx({0.48: -87.5, 0.50: -7.5, 0.52: 72.5}, abs=1e-6)


# DRIVER

def test_driver_default_pulse(tmp_path):
    output = run_case(tmp_path, "driver_tb")
    eyes = {int(code): float(value) for code, value in rows(output, "eye")}
    # Cursors 0.5 and 0.1 V, post slices of 0.5/25 and 0.1/25 V one UI later
    for code in range(11):
        post = 0.1 - code * 0.5 / 25
        second = code * 0.1 / 25
        assert eyes[code] == pytest.approx(2 * (0.5 - abs(post) - second), abs=1e-9), code
    assert max(eyes, key=eyes.get) == 5
    bits, errors = (int(value) for value in rows(output, "line")[0])
    assert bits > 1000 and errors == 0


def two_tap_params(tmp_path, main, post_cursor, post_slice, ui_ps=1250.0):
    samples = 1024
    pulse_main = [0.0] * samples
    pulse_post = [0.0] * samples
    pulse_main[100] = main
    pulse_main[132] = post_cursor
    pulse_post[100] = post_slice
    return write_params(tmp_path / "params.txt", ui_ps=ui_ps, pulse_step_ps=ui_ps / 32,
                        pulse_main=pulse_main, pulse_post=pulse_post)


@pytest.mark.parametrize("code", [3, 5])
def test_driver_two_tap_eye(tmp_path, code):
    # With A at the cursor, B one UI later and a post slice C at the cursor,
    # v = A a(n) + (B - k C) a(n-1), so the eye is 2 (A - |B - k C|).
    params = two_tap_params(tmp_path, 0.4, 0.1, 0.03)
    output = run_case(tmp_path, "driver_tb", [f"+params={params}", f"+ffe_first={code}", f"+ffe_last={code}"])
    eye = float(rows(output, "eye")[0][1])
    assert eye == pytest.approx(2 * (0.4 - abs(0.1 - code * 0.03)), abs=1e-9)


def test_driver_fresh_eye_after_measure(tmp_path):
    # Code 2 closes the eye more than code 3, so a window that kept it would
    # not read 0.78 at code 3.
    params = two_tap_params(tmp_path, 0.4, 0.1, 0.03)
    output = run_case(tmp_path, "driver_tb", [f"+params={params}", "+ffe_first=2", "+ffe_last=4"])
    eyes = {int(code): float(value) for code, value in rows(output, "eye")}
    assert eyes == pytest.approx({2: 0.72, 3: 0.78, 4: 0.76}, abs=1e-9)


def test_driver_at_one_gigabit(tmp_path):
    params = two_tap_params(tmp_path, 0.4, -0.1, 0.03, ui_ps=1000.0)
    output = run_case(tmp_path, "driver_tb", [f"+params={params}", "+ui_ps=1000",
                                              "+ffe_first=0", "+ffe_last=0"])
    assert float(rows(output, "eye")[0][1]) == pytest.approx(0.6, abs=1e-9)
    assert int(rows(output, "line")[0][1]) == 0


def test_driver_rejects_other_clock(tmp_path):
    params = two_tap_params(tmp_path, 0.4, 0.1, 0.03, ui_ps=1000.0)
    run_fatal(tmp_path, "driver_tb", [f"+params={params}", "+ffe_first=0", "+ffe_last=0"])


# PARAMETER FILE

def test_missing_key_fails(tmp_path):
    params = write_params(tmp_path / "params.txt", period_ps=2500)
    output = run_fatal(tmp_path, "path_tb", [f"+params={params}"])
    assert "skew_ps" in output


@pytest.mark.parametrize("text", [
    "period_ps 2500\nskew_ps 1.5.2\n",
    "period_ps 2500\nskew_ps 1.5e\n",
    "period_ps 2500\nskew_ps\n",
    "period_ps 2500\nskew_ps 0\nsense_gain_mv 11,05\n",
    "period_ps 2500\nskew_ps 0\ncorner tt slow\n",
    "period_ps 2500\nskew_ps 0\nskew_ps 1\n",
    "period_ps 2500 2600\nskew_ps 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    params = tmp_path / "params.txt"
    params.write_text(text)
    run_fatal(tmp_path, "path_tb", [f"+params={params}"])


@pytest.mark.parametrize("key", ["duty_table", "mean_table_mv", "duty_table_high"])
def test_short_table_fails(tmp_path, key):
    tables = adjust_tables()
    tables[key] = tables[key][:-1]
    params = write_params(tmp_path / "params.txt", **tables)
    assert key in run_fatal(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5"])


@pytest.mark.parametrize("key", ["duty_table", "duty_table_high"])
def test_table_in_percent_fails(tmp_path, key):
    tables = adjust_tables()
    tables[key] = [100 * value for value in tables[key]]
    params = write_params(tmp_path / "params.txt", **tables)
    assert "fraction" in run_fatal(tmp_path, "adjust_tb", [f"+params={params}", "+duty_in=0.5"])


def test_absent_file_fails(tmp_path):
    run_fatal(tmp_path, "path_tb", [f"+params={tmp_path / 'none.txt'}"])


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        run_case(tmp_path, "path_tb")


# TRAINING BENCH

def train(tmp_path, plusargs):
    sources = sorted((ROOT / "rtl").glob("*.sv")) + MODEL_SOURCES + [ROOT / "benches/train_tb.sv"]
    return simulate(tmp_path, sources, plusargs, top="train_tb", strict=False)


def test_training_bench(tmp_path):
    trace = tmp_path / "trace.txt"
    code, output = train(tmp_path, ["+duty_error=0.08", f"+trace={trace}"])
    assert code == 0 and "FATAL" not in output, output
    lines = [line for line in output.splitlines() if line.startswith("train.")]
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert lines[-1] == "train.done"
    assert figures["train.status"] == "3" and figures["train.timed_out"] == "0"

    # The zero lies at code 32 - 0.08 / LSB = 10.95
    assert int(figures["train.dcc_code"]) == 11
    assert float(figures["train.even_odd_ps"]) <= 0.75 * 2 * LSB * PERIOD_PS
    assert abs(float(figures["train.even_odd_signed_ps"])) == float(figures["train.even_odd_ps"])

    eyes = [float(line.split()[3]) for line in lines if line.startswith("train.ffe_eye FFE")]
    assert len(eyes) == 11
    assert eyes[0] == pytest.approx(0.8, abs=1e-6) and eyes[5] == pytest.approx(0.96, abs=1e-6)
    assert figures["train.ffe_code"] == "5"
    assert float(figures["train.eye_height_vppd"]) == pytest.approx(0.96, abs=1e-6)

    decisions = [line.split() for line in trace.read_text().splitlines()]
    assert len(decisions) == int(figures["train.decisions"]) > 20
    for _, search, chop, half, _, q, dec in decisions:
        assert int(search) == 2 * int(half) + int(chop)
        assert int(dec) == int(q) ^ int(chop)


def corner_params(path, pulses=None, mean_offset_mv=0.0, drv_en_step=0.0, high_first=8):
    """A whole corner file with the plan's figures; pulses adds the three pulse keys.

    The mean table is 11.05 mV per % of the duty plus mean_offset_mv, and the drv_en-high
    duty is drv_en_step above the drv_en-low one, from code high_first for six codes.
    """
    low = [0.58 + (code - 32) * LSB for code in range(64)]
    keys = dict(corner="tt", duty_error=0.08, ui_ps=1250.0, period_ps=PERIOD_PS, duty_table=low,
                mean_table_mv=[(duty - 0.5) * 1105.0 + mean_offset_mv for duty in low], duty_high_first=high_first,
                duty_table_high=[low[code] + drv_en_step for code in range(high_first, high_first + 6)], skew_ps=0.0,
                sense_scale=1.0, sense_half_mv=2.1, sense_tau_ns=[13.0, 5.0, 2.5], cmp_vos_mv=0.0)
    if pulses:
        keys.update(pulse_step_ps=1250.0 / 32, pulse_main=pulses[0], pulse_post=pulses[1])
    return write_params(path, **keys)


# CROSSINGS' ZERO

@pytest.mark.parametrize("step", [0.0, 0.001, -0.002])
def test_crossings_zero_from_the_drv_en_high_table(step):
    from kamrail.model import crossings_zero_code
    # The drv_en-low table crosses 50 % at code 32 - 0.08 / LSB = 10.947, and drv_en moves it by step / LSB
    low = np.array([0.58 + (code - 32) * LSB for code in range(64)])
    params = {"duty_table": low, "duty_high_first": 8, "duty_table_high": low[8:14] + step}
    assert crossings_zero_code(params) == pytest.approx(32 - (0.08 + step) / LSB, abs=1e-4)


def test_crossings_zero_of_a_falling_table():
    from kamrail.model import crossings_zero_code
    params = {"duty_high_first": 20, "duty_table_high": [0.51, 0.506, 0.502, 0.498, 0.494, 0.49]}
    assert crossings_zero_code(params) == pytest.approx(22.5)


@pytest.mark.parametrize("table", [[0.49, 0.492, 0.494, 0.496, 0.497, 0.499], [0.51, 0.52, 0.53, 0.54, 0.55, 0.56],
                                   [0.49, 0.51, 0.49, 0.51, 0.49, 0.51], [0.49, float("nan"), 0.5, 0.51, 0.52, 0.53]])
def test_crossings_zero_outside_the_table_fails(table):
    from kamrail.model import crossings_zero_code
    with pytest.raises(ValueError, match="does not cross 50 %"):
        crossings_zero_code({"duty_high_first": 20, "duty_table_high": table})


def train_lines(output):
    lines = [line for line in output.splitlines() if line.startswith("train.")]
    return lines, dict(line.split(" = ") for line in lines if " = " in line)


def test_training_without_pulses_skips_the_sweep(tmp_path):
    params = corner_params(tmp_path / "params.txt")
    code, output = train(tmp_path, [f"+params={params}"])
    assert code == 0 and "FATAL" not in output, output
    lines, figures = train_lines(output)
    assert figures["train.timed_out"] == "0" and figures["train.ffe_swept"] == "0"
    assert int(figures["train.dcc_code"]) == 11
    assert not any(line.startswith(("train.ffe_eye", "train.ffe_code", "train.eye_height")) for line in lines)
    assert lines[-1] == "train.done"


@pytest.mark.parametrize("offset_mv, code", [(-4 * 4.199, 15), (4 * 4.199, 7)])
def test_training_follows_the_mean_table(tmp_path, offset_mv, code):
    # An offset of 4 LSB in the mean moves the trained code 4 codes from the duty's zero (10.95), and
    # the even/odd comes from the drv_en-high table at that code, not from the drv_en-low one.
    params = corner_params(tmp_path / "params.txt", mean_offset_mv=offset_mv, drv_en_step=0.001, high_first=code - 2)
    status, output = train(tmp_path, [f"+params={params}"])
    assert status == 0 and "FATAL" not in output, output
    _, figures = train_lines(output)
    assert int(figures["train.dcc_code"]) == code
    duty = 0.58 + (code - 32) * LSB + 0.001
    assert float(figures["train.even_odd_ps"]) == pytest.approx(abs(2 * duty - 1) * PERIOD_PS, abs=2e-3)
    # A duty above 50 % makes the high phase, and so the even UI, the longer
    assert float(figures["train.even_odd_signed_ps"]) == pytest.approx((2 * duty - 1) * PERIOD_PS, abs=2e-3)


def test_training_that_ends_outside_the_drv_en_high_table_stops(tmp_path):
    params = corner_params(tmp_path / "params.txt", high_first=20)
    status, output = train(tmp_path, [f"+params={params}"])
    assert status != 0 and "outside codes 20 to 25" in output


def test_training_with_pulses_sweeps(tmp_path):
    pulse_main = [0.0] * 1024
    pulse_post = [0.0] * 1024
    pulse_main[100], pulse_main[132], pulse_post[100] = 0.4, 0.1, 0.03
    params = corner_params(tmp_path / "params.txt", (pulse_main, pulse_post))
    code, output = train(tmp_path, [f"+params={params}"])
    assert code == 0 and "FATAL" not in output, output
    lines, figures = train_lines(output)
    assert figures["train.ffe_swept"] == "1"
    eyes = [float(line.split()[3]) for line in lines if line.startswith("train.ffe_eye FFE")]
    assert eyes == pytest.approx([2 * (0.4 - abs(0.1 - k * 0.03)) for k in range(11)], abs=1e-9)
    assert figures["train.ffe_code"] == "3"


def test_driver_without_pulses_refuses_an_eye(tmp_path):
    params = write_params(tmp_path / "params.txt", ui_ps=1250.0)
    output = run_fatal(tmp_path, "driver_tb", [f"+params={params}", "+ffe_first=0", "+ffe_last=0"])
    assert "no pulse responses" in output


@pytest.mark.parametrize("keys", [{"pulse_post": [0.0] * 1024}, {"pulse_step_ps": 39.0625}])
def test_driver_refuses_part_of_the_pulse_keys(tmp_path, keys):
    params = write_params(tmp_path / "params.txt", ui_ps=1250.0, **keys)
    output = run_fatal(tmp_path, "driver_tb", [f"+params={params}", "+ffe_first=0", "+ffe_last=0"])
    assert "without pulse_main" in output


def test_training_bench_needs_duty_error(tmp_path):
    code, output = train(tmp_path, [])
    assert code != 0 and "duty_error" in output
