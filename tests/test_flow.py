import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNER_REPORT = (CASES / "flow_finish_corners.rpt").read_text()
FINAL_REPORT = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
CELL_LOG = (CASES / "flow_report.log").read_text()

# The case reports come from the routed logic with the bus inputs made late, so that setup fails at slow
KNOWN = {("setup", "slow"): -0.150, ("hold", "slow"): 0.230, ("setup", "fast"): 1.192, ("hold", "fast"): 0.067}

FILES = {
    "reports/6_finish.rpt": "flow_finish.rpt",
    "reports/6_finish_corners.rpt": "flow_finish_corners.rpt",
    "reports/5_route_drc.rpt": "flow_route_drc.rpt",
    "logs/5_2_route.log": "flow_route.log",
    "logs/6_report.log": "flow_report.log",
}


def work_tree(root):
    for target, case in FILES.items():
        folder, name = target.split("/")
        path = root / folder / flow.STAGE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    (root / "reports" / flow.STAGE / "drt_antennas.log").write_text("")
    return root


def reverse_paths(text):
    """Each section's paths in the opposite order."""
    pieces = re.split(r"(?m)^(?=={10,}$)", text)
    turned = []
    for piece in pieces:
        chunks = re.split(r"(?m)^(?=Startpoint:)", piece)
        turned.append(chunks[0] + "".join(reversed(chunks[1:])))
    return "".join(turned)


def one_path(text, corner, delay):
    body = flow.section(text, f"finish report_checks -path_delay {delay} -corner {corner}")
    return "Startpoint:" + body.split("Startpoint:")[1]


def with_slack(path, value):
    verdict = "VIOLATED" if value < 0 else "MET"
    return re.sub(r"(?m)^\s*-?\d+\.\d+\s+slack \(\w+\)$", f"{value:16.3f}   slack ({verdict})", path)


# CORNER REPORT

def test_known_answers():
    assert flow.corner_slacks(CORNER_REPORT) == pytest.approx(KNOWN, abs=1e-9)


def test_worst_path_in_both_orders():
    assert flow.corner_slacks(reverse_paths(CORNER_REPORT)) == pytest.approx(KNOWN, abs=1e-9)
    path = one_path(CORNER_REPORT, "slow", "max")
    for first, second in ((0.5, -0.2), (-0.2, 0.5), (0.3, 0.1), (0.1, 0.3)):
        body = with_slack(path, first) + "\n" + with_slack(path, second)
        assert flow.worst_path_slack(body, "max", "slow") == pytest.approx(min(first, second))


def test_corners_not_swapped():
    swapped = (CORNER_REPORT.replace("-corner slow", "-corner other")
               .replace("-corner fast", "-corner slow").replace("-corner other", "-corner fast"))
    with pytest.raises(flow.FlowError, match="corner"):
        flow.corner_slacks(swapped)


def test_setup_and_hold_not_swapped():
    swapped = (CORNER_REPORT.replace("-path_delay max", "-path_delay other")
               .replace("-path_delay min", "-path_delay max").replace("-path_delay other", "-path_delay min"))
    with pytest.raises(flow.FlowError, match="path in a -path_delay"):
        flow.corner_slacks(swapped)


def test_missing_corner_section():
    text = CORNER_REPORT.replace("finish report_checks -path_delay min -corner fast", "finish report_checks")
    with pytest.raises(flow.FlowError, match="-corner fast"):
        flow.corner_slacks(text)


def test_section_without_paths():
    body = flow.section(CORNER_REPORT, "finish report_checks -path_delay min -corner fast")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.corner_slacks(CORNER_REPORT.replace(body, "No paths found.\n"))


@pytest.mark.parametrize("line", ["-0.l50   slack (VIOLATED)", "0.150   slack (VIOLATED)", "-0.150   slack (MET)",
                                  "-0.150   slack"])
def test_garbled_slack(line):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(CORNER_REPORT.replace("-0.150   slack (VIOLATED)", line))


def test_path_without_corner():
    with pytest.raises(flow.FlowError, match="garbled path"):
        flow.corner_slacks(CORNER_REPORT.replace("Corner: fast\n", "", 1))


# FINAL REPORT

def test_final_report():
    assert flow.final_slacks(FINAL_REPORT) == pytest.approx({"setup": -0.15, "hold": 0.07})
    flow.check_agreement(KNOWN, flow.final_slacks(FINAL_REPORT))


def test_disagreement_fails():
    late = dict(KNOWN)
    late["hold", "fast"] = 0.167
    with pytest.raises(flow.FlowError, match="hold"):
        flow.check_agreement(late, flow.final_slacks(FINAL_REPORT))
    with pytest.raises(flow.FlowError, match="worst slack max"):
        flow.final_slacks(FINAL_REPORT.replace("worst slack max -0.15", "worst slack max 0.15"))


def test_power_known_answer():
    assert flow.power_mw(FINAL_REPORT) == pytest.approx({"slow": 3.66, "fast": 5.58})


def test_largest_power_in_both_orders():
    swapped = FINAL_REPORT.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: other", "Corner: fast")
    assert flow.power_mw(swapped) == pytest.approx({"slow": 5.58, "fast": 3.66})
    assert flow.largest_power_mw(swapped) == pytest.approx(5.58)
    assert flow.largest_power_mw(FINAL_REPORT) == pytest.approx(5.58)


def test_garbled_power():
    with pytest.raises(flow.FlowError, match="power total"):
        flow.power_mw(FINAL_REPORT.replace("5.58e-03 100.0%", "5.58e-O3 100.0%"))
    with pytest.raises(flow.FlowError, match="no power table"):
        flow.power_mw(FINAL_REPORT.replace("Corner: fast", "Corner: typ"))


# ROUTING AND CELLS

def test_violations_known_answer():
    assert flow.drc_count(DRC_REPORT, ROUTE_LOG) == 3
    assert flow.antenna_count(ROUTE_LOG) == 1


def test_clean_routing():
    clean = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.drc_count("", clean) == 0


def test_drc_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="DRC report"):
        flow.drc_count("", ROUTE_LOG)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.drc_count(DRC_REPORT, ROUTE_LOG.replace("[INFO DRT-0199]", "[INFO DRT-0000]"))


def test_missing_antenna_check():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_count(ROUTE_LOG.replace("ANT-0002", "ANT-0000"))


def test_cells_known_answer():
    assert flow.cell_count(CELL_LOG) == 1313


@pytest.mark.parametrize("old, new", [("Inverter                                 94", "Inverter                                 9x"),
                                      ("Total                                 12921", "Total                                 12922"),
                                      ("  Total", "  Sum")])
def test_garbled_cells(old, new):
    with pytest.raises(flow.FlowError):
        flow.cell_count(CELL_LOG.replace(old, new))


# WHOLE BENCH

def test_figures(tmp_path):
    values = flow.figures(work_tree(tmp_path))
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.150)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.230)
    assert values["setup_slack_fast_ns"] == pytest.approx(1.192)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.067)
    assert values["route_violations"] == 4
    assert values["power_mw"] == pytest.approx(5.58)
    assert values["cells"] == 1313


@pytest.mark.parametrize("name", [*FILES, "reports/drt_antennas.log"])
def test_missing_file(tmp_path, name):
    root = work_tree(tmp_path)
    folder, file = name.split("/")
    (root / folder / flow.STAGE / file).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(root)


def test_failing_flow(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho stopped in floorplan\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.FlowError, match="exited with 3"):
        flow.run_flow(tmp_path / "work")


def test_main_fails_without_reports(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main() == 1
