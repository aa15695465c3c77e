import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kamrail import draws  # noqa: E402

CASES = ROOT / "tests" / "cases" / "draws"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit")
NETLIST = (CASES / "cells.spice").read_text()
LANE = (CASES / "lane_cells.sp").read_text()
MISMATCH_HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.option seed=7
.temp 27
"""
NOMINAL_HEADER = MISMATCH_HEADER.replace("_mismatch", "")


def deck(*body, folder="."):
    includes = [f'.include "{folder}/{name}"' for name in ("header.spice", "cells.spice")]
    return "\n".join(["test deck", *includes, *body, ".end"]) + "\n"


def order(text):
    """Top-level instance names of a deck, the stand-ins as one entry with the numbers they draw."""
    sizes = {f"dcc_draws{size}": size for size in draws.DRAW_BLOCKS}
    names = []
    for item in draws.top_instances(text):
        if item["cell"] in sizes:
            if names and isinstance(names[-1], int):
                names[-1] += sizes[item["cell"]]
            else:
                names.append(sizes[item["cell"]])
        else:
            names.append(item["name"])
    return names


# HEADER AND NETLIST

def test_header_draws_mismatch_only_with_a_mismatch_section():
    assert draws.draws_mismatch(MISMATCH_HEADER)
    assert not draws.draws_mismatch(NOMINAL_HEADER)
    with pytest.raises(ValueError, match="no .lib"):
        draws.draws_mismatch(".temp 27\n.option seed=1\n")


def test_block_counts_of_the_case_netlist():
    cells = draws.subcircuits("\n".join(draws.joined(NETLIST)))
    assert draws.mismatch_draws(cells, "blk_a") == 2 * 24 + 2
    assert draws.mismatch_draws(cells, "blk_front") == 24
    assert draws.mismatch_draws(cells, "blk_b") == 24 + 24 + 3
    assert draws.mismatch_draws(cells, "blk_c") == 24
    assert draws.mismatch_draws(cells, "blk_pad") == 0  # ESD diodes draw nothing


def test_lane_slots_follow_continuation_lines():
    assert draws.lane_slots(LANE) == [("xa", "blk_a"), ("xb", "blk_b"), ("xc", "blk_c"), ("xd", "blk_a"),
                                      ("xpad", "blk_pad")]
    with pytest.raises(ValueError, match="tx_lane"):
        draws.lane_slots(NETLIST)


# LAYOUT

def test_left_out_blocks_are_stood_in_for_in_the_lanes_order():
    text = deck("vs s 0 1", "xbench s 0 rppd w=1u l=10u", "xc s n 0 0 blk_c", "xa s n 0 blk_a")
    laid = draws.lay_out(text, NETLIST, LANE)
    assert order(laid) == ["xa", 51, "xc", "xbench"]
    assert laid.splitlines()[0] == "test deck"
    assert laid.index('.include "./cells.spice"') < laid.index("xa s n 0 blk_a") < laid.index("vs s 0 1")


def test_a_leading_cell_stands_for_its_block_and_the_rest_is_drawn_after_it():
    laid = draws.lay_out(deck("xd q r 0 blk_a", "xb p q 0 blk_front"), NETLIST, LANE)
    assert order(laid) == [50, "xb", 27 + 24, "xd"]
    assert "xb p q 0 blk_front\nxdraw_b_rest_10_0" in laid


def test_blocks_after_the_last_present_one_are_left_out():
    assert order(draws.lay_out(deck("xa s n 0 blk_a"), NETLIST, LANE)) == ["xa"]


def test_a_lane_deck_puts_tx_lane_ahead_of_the_bench_cells():
    text = deck("xbench s 0 rppd w=1u l=10u", "xlane a b c d e f g h", "+ i j 0 tx_lane")
    laid = draws.lay_out(text, NETLIST, LANE)
    assert order(laid) == ["xlane", "xbench"]
    assert "xlane a b c d e f g h\n+ i j 0 tx_lane" in laid


@pytest.mark.parametrize("body, message", [
    (["xsomething s n 0 blk_a"], "no block name"),
    (["xa s n 0 0 blk_c"], "neither"),
    (["xa s n 0 blk_a", "xa s n 0 blk_a"], "repeated"),
    (["xlane a b c d e f g h i j 0 tx_lane", "xa s n 0 blk_a"], "other blocks"),
    (["vs s 0 1"], "no block"),
])
def test_layout_refuses_a_deck_it_cannot_place(body, message):
    with pytest.raises(ValueError, match=message):
        draws.lay_out(deck(*body), NETLIST, LANE)


def test_a_block_of_unknown_draws_left_out_raises():
    netlist = NETLIST.replace("xm2 s n vss vss sg13_lv_nmos", "xm2 s n vss vss mystery_device")
    with pytest.raises(ValueError, match="mystery_device"):
        draws.lay_out(deck("xc s n 0 0 blk_c"), netlist, LANE)


def test_a_nominal_run_keeps_its_deck(tmp_path):
    (tmp_path / "header.spice").write_text(NOMINAL_HEADER)
    text = deck("xc s n 0 0 blk_c", "xa s n 0 blk_a")
    settings = {"header": tmp_path / "header.spice", "netlist": tmp_path / "missing.spice"}
    assert draws.laid_out(settings, text) == text


# CHECK

def test_device_paths_of_a_deck_are_those_of_tx_lane():
    laid = draws.lay_out(deck("xb p q 0 blk_front", "xc s n 0 0 blk_c"), NETLIST, LANE)
    assert draws.ip_devices(laid, LANE, NETLIST) == {"xb.xfront.xm1.nsg13_lv_nmos": "n.xb.xm1.nsg13_lv_nmos",
                                                     "xc.xm1.nsg13_lv_nmos": "n.xc.xm1.nsg13_lv_nmos"}
    lane = draws.ip_devices(deck("xlane a b c d e f g h i j 0 tx_lane"), LANE, NETLIST)
    assert lane["xb.xfront.xm1.nsg13_lv_nmos"] == "n.xlane.xb.xfront.xm1.nsg13_lv_nmos"
    assert len(lane) == 2 + 2 + 1 + 2


def test_read_probes_needs_every_probe_once():
    devices = ["n.xa.xm1.nsg13_lv_nmos"]
    text = "@n.xa.xm1.nsg13_lv_nmos[delvto] = -1.5e-03\n@n.xa.xm1.nsg13_lv_nmos[factuo] = 1.01\n"
    assert draws.read_probes(text, devices) == {devices[0]: (-1.5e-3, 1.01)}
    with pytest.raises(ValueError, match="not printed"):
        draws.read_probes(text.splitlines()[0], devices)
    with pytest.raises(ValueError, match="twice"):
        draws.read_probes(text + text.splitlines()[0], devices)
    with pytest.raises(ValueError, match="not a number"):
        draws.read_probes(text.replace("1.01", "garbage"), devices)


def test_compare_draws_in_both_orders():
    lane = {"a": (1e-3, 1.0), "b": (-2e-3, 0.99)}
    assert draws.compare_draws(lane, {"b": (-2e-3, 0.99)}) == 1
    with pytest.raises(ValueError, match="other numbers"):
        draws.compare_draws(lane, {"a": (-2e-3, 0.99)})
    with pytest.raises(ValueError, match="other numbers"):
        draws.compare_draws({"a": (-2e-3, 0.99)}, {"a": (1e-3, 1.0)})
    with pytest.raises(ValueError, match="not in the lane"):
        draws.compare_draws(lane, {"c": (1e-3, 1.0)})
    with pytest.raises(ValueError, match="no MOSFET"):
        draws.compare_draws(lane, {})


BIAS = ["vg g 0 0.6", "vs s 0 0", "vdrain d 0 0.6"] + [f"rtie_{node} {node} 0 1meg" for node in "npqrtuw"]


def with_op(text):
    """The deck with an operating point that prints the drain current of blk_c."""
    return text.replace(".end\n", ".control\nset num_threads=1\nop\nprint i(vdrain)\n.endc\n.end\n")


@pytest.fixture
def run_folder(tmp_path):
    if shutil.which("ngspice") is None or not SPICEINIT.is_file():
        pytest.fail("the draw check needs ngspice and the kit")
    (tmp_path / ".spiceinit").write_text(SPICEINIT.read_text())
    (tmp_path / "header.spice").write_text(MISMATCH_HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST + LANE)
    lane = deck(*BIAS, "xbench g 0 0 rppd w=1u l=10u", "xlane s n p q g d r t u w 0 tx_lane", folder=tmp_path)
    (tmp_path / "lane.sp").write_text(draws.lay_out(lane, NETLIST, LANE))
    return tmp_path


def test_check_passes_a_laid_out_deck_and_catches_a_shift_of_one_draw(run_folder):
    compare = draws.lay_out(deck(*BIAS, "xc d g s 0 blk_c", "xb p q 0 blk_front", folder=run_folder), NETLIST, LANE)
    (run_folder / "compare.sp").write_text(compare)
    assert draws.check_folder(run_folder, LANE) == ["lane: 7 MOSFETs of the IP",
                                                     "compare: 2 MOSFETs draw as in the lane deck"]

    shifted = compare.replace("xdraw_a_50_0 draws dcc_draws50\n", "xdraw_a_50_0 draws dcc_draws50\nxextra draws dcc_draws1\n")
    assert shifted != compare
    (run_folder / "compare.sp").write_text(shifted)
    with pytest.raises(ValueError, match="2 of 2 devices draw other numbers"):
        draws.check_folder(run_folder, LANE)

    # As written, without the layout, blk_c draws the numbers of the lane's first device
    (run_folder / "compare.sp").write_text(deck(*BIAS, "xc d g s 0 blk_c", folder=run_folder))
    with pytest.raises(ValueError, match="other numbers"):
        draws.check_folder(run_folder, LANE)


def test_check_refuses_a_folder_without_mismatch_or_decks(run_folder):
    with pytest.raises(ValueError, match="no characterisation deck"):
        draws.check_folder(run_folder, LANE)
    (run_folder / "compare.sp").write_text(deck(*BIAS, "xc d g s 0 blk_c", folder=run_folder))
    (run_folder / "header.spice").write_text(NOMINAL_HEADER)
    with pytest.raises(ValueError, match="draws no mismatch"):
        draws.check_folder(run_folder, LANE)


def test_threshold_shift_reaches_the_drain_current(run_folder):
    """blk_c, biased alike, carries the same current in the lane deck and in a laid-out deck of its own."""
    def current(text, name):
        (run_folder / f"{name}.sp").write_text(with_op(text))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        found = re.search(r"i\(vdrain\) = (\S+)", done.stdout)
        assert found, done.stdout + done.stderr
        return float(found.group(1))

    alone = deck(*BIAS, "xc d g s 0 blk_c", folder=run_folder)
    in_lane = current((run_folder / "lane.sp").read_text(), "lane_op")
    laid = current(draws.lay_out(alone, NETLIST, LANE), "laid_op")
    plain = current(alone, "plain_op")
    assert in_lane == laid
    assert abs(plain - in_lane) > 1e-4 * abs(in_lane)
