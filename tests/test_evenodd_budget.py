import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import prbs7

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import evenodd_budget  # noqa: E402
from kamrail.evenodd_budget import Entry, InputError, budget, budget_table, worst  # noqa: E402

# The case tables follow duty = 0.5 + 0.004 (code - zero) at 2500 ps, 20 ps of even/odd a code, with the zero at
# 9.6 (+8%) and 54.3 (-8%); drv_en moves the duty by -0.0006 (-3 ps) and +0.0004 (+2 ps), and skew_ps is 0.5.
CASES = Path(__file__).resolve().parent / "cases" / "evenodd"
RUN = CASES / "run"
UI = 1.25e-9


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def rows_of(text):
    """Cells of each table row by its first cell."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Line"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


def whole_case(run, **given):
    options = dict(dccs=[run], mux=CASES / "mux_skew", mismatch=CASES / "lane_mismatch")
    options.update(given)
    return rows_of(budget(run, run, **options))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS

def test_model_lines_known_answer():
    plus = evenodd_budget.model_lines(RUN / "spec/model/tt_duty_error_0.08", "tt", 0.08, "p")
    minus = evenodd_budget.model_lines(RUN / "spec/model/tt_duty_error_-0.08", "tt", -0.08, "m")
    # Code 9 against 9.6 is -0.6 LSB, code 55 against 54.3 is +0.7 LSB
    assert plus["rounding"].value == pytest.approx(-12.0, abs=1e-6)
    assert minus["rounding"].value == pytest.approx(14.0, abs=1e-6)
    assert plus["sensor"].value == pytest.approx(-2.0, abs=1e-6)
    assert minus["sensor"].value == pytest.approx(1.0, abs=1e-6)
    assert plus["drv_en"].value == pytest.approx(-3.0, abs=1e-6)
    assert minus["drv_en"].value == pytest.approx(2.0, abs=1e-6)


def test_whole_table_known_answer(run):
    rows = whole_case(run)
    tt, slow, fast, worst_corner = 2, 3, 4, 5
    # The worst of -8% and +8% is taken both ways round: -8% for the rounding and the lane, +8% for the others
    assert rows["Loop's rounding, trained code against the crossings' zero"][tt].startswith("+14.0 (-8%, code 55")
    assert rows["Sensor's zero against the crossings' zero"][tt].startswith("-2.0 (+8%")
    assert rows["drv_en raised after training"][tt].startswith("-3.0 (+8%, code 9")
    assert rows["Lane against the model at the trained code"][tt].startswith("-3.0 (-8%, code 55, printed")
    assert rows["Clock path under mismatch, each sample's rounding taken out"][tt] == \
        "7.0 (+8%, 3 samples, mean +1.00, sigma 2.00, run/dcc)"
    assert rows["Mux and predriver skew under mismatch"][slow].startswith("6.5 (3 samples, main path, mean -0.50")
    assert rows["Mux and predriver skew under mismatch"][tt] == "not run"
    total = rows["Total, fixed lines added, 3 sigma lines root-sum-squared (limit 40)"]
    assert total[tt] == "at least 22.0 + 7.0 = 29.0, without mux and predriver"
    assert total[fast] == "not run"
    assert total[worst_corner] == "22.0 + 9.6 = 31.6"
    assert rows["Lane with mismatch samples, even_odd_ps"][slow] == \
        "worst 14.0 (-8%, slow_duty_error_-0.08_sample_2), mean + 3 sigma 19.0 (+8%), 6 samples, lane_mismatch"


def test_every_cell_names_its_run(run):
    rows = whole_case(run)
    for title, cells in rows.items():
        for cell in cells[2:5]:
            assert cell, f"{title} has a blank cell"
            if cell != "not run" and not title.startswith("Total"):
                assert "run/" in cell or "mux_skew" in cell or "lane_mismatch" in cell


def test_dcc_residual_known_answer(run):
    # Sample 3: trips 10 10 9 10, zero 10.5, trim 11, so 10 ps of rounding comes off its 13 ps
    corner, entry = evenodd_budget.dcc_line(run, {("tt", 0.08): run / "spec/model/tt_duty_error_0.08"}, "run/dcc")
    assert corner == "tt" and entry.duty == 0.08
    assert entry.value == pytest.approx(7.0, abs=1e-9)


def test_dcc_residual_sign(run):
    for number in (1, 2, 3):
        log = run / f"spec/dcc/tt_duty_error_0.08_sample_{number}/command.log"
        text = log.read_text().splitlines()
        value = float(next(line for line in text if line.startswith("high_minus_low_ps")).split("=")[1])
        edit(log, f"high_minus_low_ps = {value:.2f}", f"high_minus_low_ps = {value - 4:.2f}")
    _, entry = evenodd_budget.dcc_line(run, {("tt", 0.08): run / "spec/model/tt_duty_error_0.08"}, "run/dcc")
    # Residuals -3, -5, -1: mean -3, sigma 2
    assert entry.value == pytest.approx(9.0, abs=1e-9)
    assert "mean -3.00" in entry.detail


def test_worst_in_both_orders():
    small, large = Entry(3.0, -0.08, "", "a"), Entry(-5.0, 0.08, "", "b")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    first, second = Entry(4.0, -0.08, "", "a"), Entry(-4.0, 0.08, "", "b")
    assert worst([first, second]) is first


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_worst_corner_in_both_orders(order):
    values = dict(zip(order, (2.0, -6.0)))
    entries = {("rounding", corner): [Entry(value, 0.08, "code 9", corner)] for corner, value in values.items()}
    runs = {("rounding", corner): {-0.08, 0.08} for corner in values}
    rows = rows_of(budget_table(entries, runs, {}))
    assert rows["Loop's rounding, trained code against the crossings' zero"][5] == f"-6.0 ({order[1]})"


@pytest.mark.parametrize("reverse", [False, True])
def test_spread_line_takes_the_larger_run(reverse):
    runs = [Entry(4.0, 0.08, "10 samples", "a"), Entry(9.0, 0.08, "100 samples", "b")]
    entries = {("clock", "tt"): runs[::-1] if reverse else runs}
    rows = rows_of(budget_table(entries, {}, {}))
    cell = rows["Clock path under mismatch, each sample's rounding taken out"]
    assert cell[2].startswith("9.0 (+8%, 100 samples, b); 4.0")
    total = rows["Total, fixed lines added, 3 sigma lines root-sum-squared (limit 40)"]
    assert total[2].startswith("at least 0.0 + 9.0")


def test_one_duty_not_run(run):
    shutil.rmtree(run / "spec/model/tt_duty_error_-0.08")
    rows = whole_case(run)
    assert rows["Loop's rounding, trained code against the crossings' zero"][2] == \
        "-12.0 (+8%, code 9, -0.60 LSB, run/model/tt_duty_error_0.08; -8% not run)"


def test_absent_folders_read_not_run(tmp_path):
    absent = tmp_path / "absent"
    rows = rows_of(budget(absent, absent, [absent], tmp_path / "mux", None, tmp_path / "mismatch"))
    for title, cells in rows.items():
        assert all(cell == "not run" for cell in cells[2:6]), title
    assert "0.0" not in "".join(cell for cells in rows.values() for cell in cells[2:])


def test_mismatch_folder_without_summary_reads_not_run(run, tmp_path):
    folder = tmp_path / "lane_mismatch"
    folder.mkdir()
    rows = whole_case(run, mismatch=folder)
    assert rows["Lane with mismatch samples, even_odd_ps"][2:5] == ["not run"] * 3


# COMPUTED LANE FIGURES

def write_lane(folder, even_minus_odd_ps, code=55):
    """lane.dat and lane.json of a PRBS7 stream whose even UIs are longer by even_minus_odd_ps, with linear edges."""
    bits = prbs7(216)
    bounds = np.arange(1, len(bits)) * UI + np.where(np.arange(1, len(bits)) % 2 == 1, even_minus_odd_ps * 0.5e-12, 0.0)
    corners_t, corners_v = [0.0], [0.6 if bits[0] else -0.6]
    for n, bound in enumerate(bounds):
        corners_t += [bound - 0.1 * UI, bound + 0.1 * UI]
        corners_v += [0.6 if bits[n] else -0.6, 0.6 if bits[n + 1] else -0.6]
    t = np.union1d(corners_t, np.arange(0, len(bits) * UI, UI / 40))
    v = np.interp(t, corners_t, corners_v)
    lines = ["time vdiff ivhv ivdd v(clk200)"] + [f"{time:.9e} {value:.6e} -1e-3 -1e-2 0" for time, value in zip(t, v)]
    (folder / "lane.dat").write_text("\n".join(lines) + "\n")
    (folder / "lane.json").write_text(json.dumps({"corner": "tt", "ui": UI, "t0": UI / 2, "first": 40, "last": 166,
                                                  "bits": bits, "codes": {"dcc": code, "ffe": 0, "c2": 0}}))


def unprinted(folder):
    log = folder / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(("even_odd_prbs_signed_ps", "model_even_odd_signed_ps"))))


@pytest.mark.parametrize("even_minus_odd_ps", [13.5, -13.5])
def test_lane_line_computed_from_the_files(run, even_minus_odd_ps):
    folder = run / "spec/lane/tt_duty_error_-0.08"
    unprinted(folder)
    write_lane(folder, even_minus_odd_ps)
    entry = evenodd_budget.lane_line(folder, "tt", -0.08, "l")
    # The model gives +16.5 ps at code 55
    assert entry.value == pytest.approx(even_minus_odd_ps - 16.5, abs=0.05)
    assert "computed" in entry.detail


def test_computed_lane_names_its_method(run):
    folder = run / "spec/lane/tt_duty_error_-0.08"
    unprinted(folder)
    write_lane(folder, 13.5)
    text = budget(run, run, [run], CASES / "mux_skew", None, None)
    assert "code 55, computed, run/lane/tt_duty_error_-0.08" in text
    assert "- computed:" in text


def test_computed_lane_with_another_code_fails(run):
    folder = run / "spec/lane/tt_duty_error_-0.08"
    unprinted(folder)
    write_lane(folder, 13.5, code=54)
    with pytest.raises(InputError, match="ran DCC code 54"):
        evenodd_budget.lane_line(folder, "tt", -0.08, "l")


def test_computed_lane_without_its_waveform_fails(run):
    folder = run / "spec/lane/tt_duty_error_-0.08"
    unprinted(folder)
    write_lane(folder, 13.5)
    (folder / "lane.dat").unlink()
    with pytest.raises(ValueError, match="lane.dat"):
        evenodd_budget.lane_line(folder, "tt", -0.08, "l")


# MISSING, GARBLED AND INCONSISTENT INPUTS

@pytest.mark.parametrize("folder, old, new, message", [
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10\n", "", "no model_dcc_code"),
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10", "model_dcc_code = ten", "not a number"),
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10", "model_dcc_code = 10.5", "not a whole number"),
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10", "model_dcc_code = 10\nmodel_dcc_code = 10", "twice"),
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10", "model_dcc_code = 11", "is not the printed"),
    ("lane/tt_duty_error_0.08", "model_even_odd_signed_ps = 5.50", "model_even_odd_signed_ps = -5.50",
     "is not the table's"),
    ("lane/tt_duty_error_0.08", "model_even_odd_signed_ps = 5.50\n", "", "without the other"),
    ("lane/tt_duty_error_0.08", "model_timed_out = 0", "model_timed_out = 1", "timed out"),
    ("lane/tt_duty_error_0.08", "model_dcc_code = 10", "model_dcc_code = 30", "outside the drv_en-high table"),
    ("model/tt_duty_error_0.08", "dcc_code = 9", "dcc_code = 8", "is not the printed"),
    ("model/tt_duty_error_0.08", "crossing_zero_code = 9.600", "crossing_zero_code = 9.700", "not the table's"),
    ("model/tt_duty_error_0.08", "sensor_zero_offset_lsb = -0.100\n", "", "no sensor_zero_offset_lsb"),
    ("model/tt_duty_error_0.08", "even_odd_signed_ps = -14.50", "even_odd_signed_ps = 14.50", "not the table's"),
    ("model/tt_duty_error_0.08", "timed_out = 0", "timed_out = 1", "timed out"),
    ("model/tt_duty_error_0.08/model_params.txt", "corner tt", "corner slow", "is for slow"),
    ("model/tt_duty_error_-0.08/model_params.txt", "duty_error -0.08", "duty_error 0.08", "not tt at -0.08"),
    ("dcc/tt_duty_error_0.08_sample_2", "trim = 9", "trim = 10", r"not \(S \+ 5\) >> 2"),
    ("dcc/tt_duty_error_0.08_sample_2", "high_minus_low_ps = -1.00\n", "", "no trim or high_minus_low_ps"),
    ("dcc/tt_duty_error_0.08_sample_2/decisions.txt", "0 0 9 1 1", "0 0 9 1 x", "not a number"),
])
def test_bad_input_fails(run, folder, old, new, message):
    path = run / "spec" / folder
    edit(path if path.is_file() else path / "command.log", old, new)
    with pytest.raises(ValueError, match=message):
        budget(run, run, [run], CASES / "mux_skew", None, None)


def test_missing_params_fails(run):
    (run / "spec/lane/tt_duty_error_-0.08/model_params.txt").unlink()
    with pytest.raises(ValueError, match="model_params.txt"):
        budget(run, run, [run])


def test_missing_command_log_fails(run):
    (run / "spec/model/tt_duty_error_0.08/command.log").unlink()
    with pytest.raises(InputError, match="command.log: no such file"):
        budget(run, run)


def test_two_runs_of_one_setting_fail(run):
    shutil.copytree(run / "spec/lane/tt_duty_error_0.08", run / "spec/lane/tt_bitrate_gbps_0.8_duty_error_0.08")
    with pytest.raises(InputError, match="same setting"):
        budget(run, run)


def test_stray_run_folder_fails(run):
    (run / "spec/lane/typical").mkdir()
    with pytest.raises(InputError, match="not a run folder"):
        budget(run, run)


def test_dcc_without_its_model_run_fails(run):
    shutil.rmtree(run / "spec/model/tt_duty_error_0.08")
    with pytest.raises(InputError, match="no model bench run at tt"):
        budget(run, run, [run])


def test_dcc_with_two_samples_fails(run):
    shutil.rmtree(run / "spec/dcc/tt_duty_error_0.08_sample_3")
    with pytest.raises(InputError, match="at least 3"):
        budget(run, run, [run])


def test_timed_out_dcc_sample_fails(run):
    # A search that stopped at code 0 with the decision 1, and no trips printed
    folder = run / "spec/dcc/tt_duty_error_0.08_sample_1"
    (folder / "command.log").write_text("SearchTimeOut: search (0, 0) reached code 0\n")
    rows = ["chop half code fine jump changed_ns edge_ns q dec output_mv cpu_s",
            "0 0 1 1 1 0.000 50.000 1 1 2.000 0.0", "0 0 0 1 1 60.000 110.000 1 1 1.000 6.0"]
    (folder / "decisions.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(InputError, match="timed out"):
        budget(run, run, [run])


@pytest.mark.parametrize("old, new, message", [
    ("main_even_minus_odd_ps -0.50 2.00 6.50", "main_even_minus_odd_ps -0.50 2.00 3.50", "is not"),
    ("main_even_minus_odd_ps -0.50 2.00 6.50", "main_even_minus_odd_ps -0.50 2.00", "four fields"),
    ("main_even_minus_odd_ps -0.50 2.00 6.50", "main_even_minus_odd_ps -0.50 two 6.50", "garbled"),
    ("figure mean sigma abs_mean_plus_3sigma", "figures", "no statistics header"),
    ("slow_sample_2", "fast_sample_2", "corners"),
])
def test_garbled_mux_summary_fails(tmp_path, old, new, message):
    folder = tmp_path / "mux_skew"
    shutil.copytree(CASES / "mux_skew", folder)
    edit(folder / "summary.txt", old, new)
    with pytest.raises(InputError, match=message):
        evenodd_budget.mux_line(folder, "mux_skew")


def test_mux_folder_without_summary_fails(run, tmp_path):
    (tmp_path / "mux_skew").mkdir()
    with pytest.raises(InputError, match="no summary"):
        budget(run, run, [], tmp_path / "mux_skew")


def test_recorded_mux_figure(run, tmp_path):
    rows = whole_case(run, mux=tmp_path / "mux_skew", pending=CASES / "pending")
    cell = rows["Mux and predriver skew under mismatch"]
    assert cell[3].startswith("10.5 (10 samples, main path, mean -0.78, sigma 3.25, recorded in")
    assert cell[2] == "not run"


def test_recorded_mux_figure_garbled_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text((CASES / "pending").read_text().replace("sigma 3.25 ps", "sigma 1.25 ps"))
    with pytest.raises(InputError, match="is not"):
        evenodd_budget.recorded_mux_line(pending)
    pending.write_text((CASES / "pending").read_text().replace("10.5 ps for the main path", "10.5 ps for the path"))
    with pytest.raises(InputError, match="gives no corner"):
        evenodd_budget.recorded_mux_line(pending)


def test_pending_without_the_row_reads_not_run(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ci_time   the run took 27 minutes\n")
    rows = whole_case(run, mux=tmp_path / "mux_skew", pending=pending)
    assert rows["Mux and predriver skew under mismatch"][2:5] == ["not run"] * 3


@pytest.mark.parametrize("old, new, message", [
    ("- even_odd_ps worst: 11.00 ps", "- even_odd_ps worst: eleven ps", "needs its even_odd_ps worst"),
    ("= 19.00 ps against", "= 19.00 ps against\n- even_odd_ps worst: 12.00 ps (x) against", "repeated"),
    ("| slow_duty_error_0.08_sample_3 |", "| tt_duty_error_0.08_sample_3 |", "corners"),
])
def test_garbled_mismatch_summary_fails(tmp_path, old, new, message):
    folder = tmp_path / "lane_mismatch"
    shutil.copytree(CASES / "lane_mismatch", folder)
    edit(folder / "summary.md", old, new)
    with pytest.raises(InputError, match=message):
        evenodd_budget.mismatch_summary(folder, "lane_mismatch")


def test_command_line_fails_on_bad_input(run, capsys):
    edit(run / "spec/lane/tt_duty_error_0.08/command.log", "model_dcc_code = 10\n", "")
    with pytest.raises(SystemExit) as stopped:
        evenodd_budget.main(["--lane", str(run), "--model", str(run)])
    assert "no model_dcc_code" in str(stopped.value)


def test_command_line_prints_the_table(run, capsys):
    evenodd_budget.main(["--lane", str(run), "--model", str(run), "--dcc", str(run)])
    assert "| Loop's rounding" in capsys.readouterr().out
