import sys
from pathlib import Path

import numpy as np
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


# DECISION COUNT

def stepped(zero, offset, half_step=0.5):
    """The loop's searches decision by decision: (decisions, trips), trips None on a time-out at an end."""
    code, decisions, trips = 32, 0, []
    for chop, half in ((0, 0), (1, 0), (0, 1), (1, 1)):
        first, down = True, False
        while True:
            dec = code - zero + half_step * half + (-offset if chop else offset) > 0
            decisions += 1
            if not first and dec != down:
                code = code if down else code - 1
                trips.append(code)
                break
            if (dec and code == 0) or (not dec and code == 63):
                return decisions, None
            code += -1 if dec else 1
            first, down = False, dec
    return decisions, trips


def test_decisions_known_answer():
    decisions, trips, trained = logic.search_decisions(8.0, 5.0)
    assert (int(decisions), trips.tolist(), bool(trained)) == (66, [3, 13, 2, 12], True)


def test_offset_of_the_other_sign_swaps_the_chop_searches():
    decisions, trips, _ = logic.search_decisions(8.0, -5.0)
    assert trips.tolist() == [13, 3, 12, 2]
    assert int(decisions) == stepped(8.0, -5.0)[0] == 20 + 11 + 11 + 11


def test_decisions_follow_the_loop_decision_by_decision():
    generator = np.random.default_rng(7)
    zeros = generator.uniform(-2.0, 65.0, 400)
    offsets = generator.uniform(-12.0, 12.0, 400)
    for half_step in (0.35, 0.5, 0.65):
        decisions, trips, trained = logic.search_decisions(zeros, offsets, half_step)
        for i in range(zeros.size):
            count, found = stepped(zeros[i], offsets[i], half_step)
            assert trained[i] == (found is not None)
            if found is not None:
                assert (decisions[i], trips[i].tolist()) == (count, found)


def test_trips_at_both_ends_train():
    _, trips, trained = logic.search_decisions([0.6, 62.9], [0.0, 0.0])
    assert trained.tolist() == [True, True]
    assert trips.tolist() == [[0, 0, 0, 0], [62, 62, 62, 62]]
    assert not logic.search_decisions(0.4, 0.0)[2]
    assert not logic.search_decisions(63.0, 0.0)[2]


def test_three_sigma_parts_need_more_than_the_old_floor_and_fit_the_new_one():
    plus, zero, offset, half_step = logic.worst_decisions(8.0, 5.1, 4.5)
    minus = logic.worst_decisions(56.0, 5.1, 4.5)[0]
    assert (plus, minus) == (65, 63)
    assert 2 ** 6 < plus < 2 ** 7 / 1.9
    assert logic.search_decisions(zero, offset, half_step)[2]


def test_every_part_that_trains_fits_the_default_limit():
    assert logic.worst_decisions(31.5, 31.5, 31.5, grid=0.05)[0] == 224


@pytest.mark.parametrize("zero, offset", [(float("nan"), 0.0), (8.0, float("inf"))])
def test_decisions_of_no_number_raise(zero, offset):
    with pytest.raises(ValueError):
        logic.search_decisions(zero, offset)


def test_region_where_no_part_trains_raises():
    with pytest.raises(ValueError):
        logic.worst_decisions(-20.0, 2.0, 1.0)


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
    assert values == {"failures": 0, "cases": 12, "timeouts_flagged": 3, "reset_unknowns": 0}
    assert (tmp_path / logic.LOG).is_file()
