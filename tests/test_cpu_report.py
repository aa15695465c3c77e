import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import cpu_report  # noqa: E402


def write_run(root, relative, text):
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def run_folder(tmp_path):
    root = tmp_path / "kamrail"
    write_run(root, "spec/lane/tt_duty_error_0.0", "bit_errors = 0\ncpu_seconds = 400.5\n")
    write_run(root, "spec/lane/slow_duty_error_0.0", "cpu_seconds = 200.0\neye_height_vppd = 1.5\n")
    write_run(root, "spec/model/tt_duty_error_0.08", "cpu_seconds = 90\n")
    write_run(root, "faults/sense_chop_inverted/run/spec/model/slow_duty_error_0.0", "cpu_seconds = 30.0\n")
    return root


def test_sums_each_bench_and_fault_apart(run_folder):
    totals, silent = cpu_report.collect([run_folder])
    assert totals[("kamrail", "lane")] == [2, pytest.approx(600.5)]
    assert totals[("kamrail", "model")] == [1, pytest.approx(90.0)]
    assert totals[("kamrail fault sense_chop_inverted", "model")] == [1, pytest.approx(30.0)]
    assert silent == []
    text = cpu_report.report([run_folder])
    assert "cpu_seconds_benches = 720.5" in text
    assert "cpu_minutes_benches = 12.0" in text


def test_two_folders_add_up_in_either_order(run_folder, tmp_path):
    other = tmp_path / "drv_stage"
    write_run(other, "spec/lane/fast_duty_error_0.0", "cpu_seconds = 9.5\n")
    for roots in ([run_folder, other], [other, run_folder]):
        totals, _ = cpu_report.collect(roots)
        assert totals[("drv_stage", "lane")] == [1, pytest.approx(9.5)]
        assert totals[("kamrail", "lane")] == [2, pytest.approx(600.5)]


def test_a_run_without_a_figure_is_listed_not_counted(run_folder):
    write_run(run_folder, "spec/stress/fast", "lane: ngspice failed\n")
    totals, silent = cpu_report.collect([run_folder])
    assert ("kamrail", "stress") not in totals
    assert silent == ["spec/stress/fast"]
    assert "runs with no CPU figure = 1" in cpu_report.report([run_folder])


@pytest.mark.parametrize("text", ["cpu_seconds = fast\n", "cpu_seconds = -3\n", "cpu_seconds = nan\n",
                                  "cpu_seconds = 1\ncpu_seconds = 2\n"])
def test_garbled_figure_fails(run_folder, text):
    write_run(run_folder, "spec/dcc/tt_sample_1", text)
    with pytest.raises(ValueError):
        cpu_report.collect([run_folder])


def test_missing_folder_or_no_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_report.collect([tmp_path / "absent"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        cpu_report.collect([tmp_path / "empty"])
    assert cpu_report.main([str(tmp_path / "absent")]) == 1
    assert cpu_report.main([]) == 2
