import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

GOOD = """case 1 lock at 50% and +-8%
  +8%: trips 10 10 10 10, trim 11, residual +0.053 LSB
FAIL 2 time-out at +-15%: drv_en high
logic.failures = 1
logic.cases = 10
logic.timeouts_flagged = 2
logic.reset_unknowns = 0
logic_tb.sv:887: $finish called at 126295000 (1ps)
"""


# PARSER

def test_known_answer():
    assert logic.parse_log(GOOD) == {"failures": 1, "cases": 10, "timeouts_flagged": 2, "reset_unknowns": 0}


def test_order_of_lines_does_not_matter():
    lines = GOOD.splitlines()
    reordered = "\n".join(reversed(lines))
    assert logic.parse_log(reordered) == logic.parse_log(GOOD)


@pytest.mark.parametrize("name", logic.FIGURES)
def test_missing_line(name):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(f"logic.{name} "))
    with pytest.raises(logic.BenchError, match=name):
        logic.parse_log(text)


@pytest.mark.parametrize("value", ["1.5", "-1", "x", "", "2 3", "0x10"])
def test_garbled_number(value):
    with pytest.raises(logic.BenchError):
        logic.parse_log(GOOD.replace("logic.cases = 10", f"logic.cases = {value}"))


def test_repeated_line():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_log(GOOD + "logic.failures = 0\n")


def test_unknown_figure():
    with pytest.raises(logic.BenchError, match="no figure"):
        logic.parse_log(GOOD + "logic.passes = 3\n")


def test_garbled_line():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_log(GOOD.replace("logic.failures = 1", "logic.failures: 1"))


def test_empty_log():
    with pytest.raises(logic.BenchError):
        logic.parse_log("")


@pytest.mark.parametrize("line", ["FATAL: benches/logic_tb.sv:10: bench still running",
                                  "ERROR: model/driver_model.sv:3: bad pulse"])
def test_fatal_in_log(line):
    with pytest.raises(logic.BenchError, match="stopped"):
        logic.check_log(GOOD + line + "\n")


def test_clean_log_passes_check():
    logic.check_log(GOOD)


# COMMAND

def test_missing_sources(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic.BenchError, match="RTL"):
        logic.run_bench(tmp_path, root=tmp_path)


def test_missing_simulator(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run_bench(tmp_path)


def test_broken_bench_fails(tmp_path):
    root = tmp_path / "project"
    for folder in ("rtl", "model", "benches"):
        (root / folder).mkdir(parents=True)
    (root / "rtl" / "empty.sv").write_text("module empty; endmodule\n")
    (root / "model" / "none.sv").write_text("module none; endmodule\n")
    (root / "benches" / "logic_tb.sv").write_text(
        'module logic_tb; initial begin $display("logic.failures = 0"); $fatal(1, "stop"); end endmodule\n')
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(logic.BenchError):
        logic.run_bench(run, root=root)


def test_missing_table(tmp_path):
    with pytest.raises(logic.BenchError, match="trim table"):
        logic.run_bench(tmp_path, table=tmp_path / "crossed_table.txt")


def test_garbled_table(tmp_path):
    text = (logic.ROOT / logic.CROSSED_TABLE).read_text()
    garbled = tmp_path / "crossed_table.txt"
    garbled.write_text(text.replace("duty_table ", "duty_table 0.5x "))
    with pytest.raises(logic.BenchError):
        logic.run_bench(tmp_path, table=garbled, options=["+crossed_only"])


def test_crossed_case_alone(tmp_path):
    values = logic.run_bench(tmp_path, options=["+crossed_only"])
    assert values == {"failures": 0, "cases": 2, "timeouts_flagged": 1, "reset_unknowns": 0}


def test_table_within_reach_fails(tmp_path):
    values = logic.run_bench(tmp_path, table=CASES / "crossed_table_in_reach.txt", options=["+crossed_only"])
    assert values["failures"] > 0 and values["timeouts_flagged"] == 0


def test_whole_bench(tmp_path):
    values = logic.run_bench(tmp_path)
    assert values == {"failures": 0, "cases": 11, "timeouts_flagged": 3, "reset_unknowns": 0}
    assert (tmp_path / logic.LOG).is_file()
