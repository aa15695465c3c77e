import shutil
import subprocess
from pathlib import Path

import pytest

from kamrail import stress

CASES = Path(__file__).resolve().parent / "cases"

NETLIST = """
* two levels, a continuation line and comments of both kinds
.subckt cell in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u  $ pull-down
xp out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ; pull-up
xr out vss vss rppd w=1u l=2u
.ends cell
.subckt top a y vdd vss
x1 a mid vdd vss cell
x2 mid y vdd vss cell
xcas y mid hv_node 0 sg13_hv_nmos w=1u l=0.45u
xesd vdd y vss diodevdd_2kv m=5
xpull y a vss vss sg13_lv_nmos w={wpull} ps={2*wpull + 0.68u} l = 1u
.ends top
"""


# NETLIST

def test_hierarchy_names_nodes_as_ngspice_does():
    circuits = stress.parse_subcircuits(NETLIST)
    devices = stress.expand(circuits, [("xtop", ("in", "out", "vdd", "0"), "top")])
    by_name = {device.name: device for device in devices}
    assert set(by_name) == {"xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp", "xtop.xcas", "xtop.xesd", "xtop.xpull"}
    assert by_name["xtop.xpull"].nodes == ("out", "in", "0", "0")
    assert by_name["xtop.x1.xn"].nodes == ("xtop.mid", "in", "0", "0")
    assert by_name["xtop.x2.xp"].nodes == ("out", "xtop.mid", "vdd", "vdd")
    assert by_name["xtop.xcas"].nodes == ("out", "xtop.mid", "xtop.hv_node", "0")
    assert by_name["xtop.xesd"].nodes == ("vdd", "out", "0")


def test_extracted_netlist_with_capital_names_and_capacitors():
    # Magic's extraction: flat, X and C in capitals (read in lower case, as ngspice does), passives as kit subcircuits
    text = """* drv_stage, extracted by Magic
.subckt stage in out vss
Cw0 in out 1.2e-16
X0 out in net_1_2 vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u ng=1 l=0.45u pre_layout=0
X1 out net_1_2 vss rhigh l=80u w=0.5u
X2 out net_1_2 cap_cmim l=5.75u w=5.75u
.ends stage
"""
    devices = stress.expand(stress.parse_subcircuits(text), [("xdrv_stage", ("a", "b", "0"), "stage")])
    assert devices == [stress.Device("xdrv_stage.x0", "sg13_hv_nmos", ("b", "a", "xdrv_stage.net_1_2", "0"))]
    assert stress.STAGE.search(devices[0].name)


def test_deck_instances_are_found_by_name():
    deck = "title\nxdut a\n+ b vdd 0 top\n.subckt other p\nxdut p q\n.ends other\n"
    assert stress.top_instances(deck, ["xdut"]) == [("xdut", ("a", "b", "vdd", "0"), "top")]
    with pytest.raises(ValueError, match="no instance"):
        stress.top_instances(deck, ["xmissing"])


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxn x x 0 0 sg13_lv_nmos\n", "no .ends"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
    ("+ x y\n", "continuation"),
    (".subckt a x\nxn x x 0 0 sg13_lv_nmos w={2*wpull l=1u\n.ends a\n", "braces"),
    (".ends\n", "without"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        stress.parse_subcircuits(text)


def test_unknown_subcircuit_and_wrong_node_count_fail():
    circuits = stress.parse_subcircuits(NETLIST + ".subckt odd a\nxq a a 0 0 mystery_device\n.ends odd\n")
    with pytest.raises(ValueError, match="mystery_device"):
        stress.expand(circuits, [("xodd", ("n1",), "odd")])
    with pytest.raises(ValueError, match="ports"):
        stress.expand(circuits, [("xtop", ("a", "b"), "top")])
    with pytest.raises(ValueError, match="no kit device"):
        stress.expand({"empty": ([], [])}, [("xe", (), "empty")])


# PEAKS

def _measure(devices, values_by_nodes):
    pairs, found = stress.quantities(devices)
    values = {}
    for index, (a, b) in enumerate(pairs):
        if (a, b) in values_by_nodes:
            values[index] = values_by_nodes[(a, b)]
        else:
            high, low = values_by_nodes[(b, a)]
            values[index] = (-low, -high)
    return found, values


def test_stage_pattern_keeps_only_the_drawn_stage():
    assert stress.STAGE.search("xdrv_stage.xm12.xswn") and stress.STAGE.search("xlane.xdrv_stage.xp9.xcasp")
    assert stress.STAGE.search("xlane.xdrv_stage.x17") and stress.STAGE.search("xdrv_stage.xc2p0.xsw")
    assert not stress.STAGE.search("xdrv_ctrl.xls0.xclamp") and not stress.STAGE.search("xlane.xdrv_ctrl.xenm_inv.xp")
    assert not stress.STAGE.search("xlane.xser.xme1.xp") and not stress.STAGE.search("xmydrv_stage.x1")
    devices = [stress.Device("xdrv_stage.xm0.xswn", "sg13_lv_nmos", ("d1", "g1", "0", "0")),
               stress.Device("xdrv_ctrl.xenb0.xn", "sg13_lv_nmos", ("d2", "g2", "0", "0"))]
    levels = {("d1", "0"): (1.0, 0.0), ("g1", "0"): (1.0, 0.0), ("g1", "d1"): (0.2, -0.4),
              ("d2", "0"): (1.25, 0.0), ("g2", "0"): (1.1, 0.0), ("g2", "d2"): (0.3, -0.2)}
    found, values = _measure(devices, levels)
    assert stress.peaks(found, values, "case")["lv"][:2] == (1.25, "xdrv_ctrl.xenb0.xn")
    assert stress.peaks(found, values, "case", stress.STAGE)["lv"][:2] == (1.0, "xdrv_stage.xm0.xswn")


def test_terminal_peak_takes_both_polarities_and_the_worst_device():
    devices = [stress.Device("m1", "sg13_lv_nmos", ("d1", "g1", "0", "0")),
               stress.Device("m2", "sg13_lv_nmos", ("d2", "g2", "0", "0"))]
    levels = {("d1", "0"): (0.9, 0.0), ("g1", "0"): (1.0, -1.3), ("g1", "d1"): (0.2, -0.4),
              ("d2", "0"): (1.25, 0.0), ("g2", "0"): (1.1, 0.0), ("g2", "d2"): (0.3, -0.2)}
    found, values = _measure(devices, levels)
    worst = stress.peaks(found, values, "case")
    assert worst["lv"][:3] == (1.3, "m1", "gs")

    # the same two devices in the other order
    found, values = _measure(list(reversed(devices)), levels)
    assert stress.peaks(found, values, "case")["lv"][:3] == (1.3, "m1", "gs")


def test_junction_reads_reverse_bias_with_the_right_sign():
    devices = [stress.Device("mn", "sg13_hv_nmos", ("drain", "gate", "0", "0")),
               stress.Device("mp", "sg13_lv_pmos", ("out", "in", "vdd", "vdd"))]
    levels = {("drain", "0"): (3.0, -0.7), ("gate", "0"): (1.0, 0.0), ("drain", "gate"): (2.0, -1.7),
              ("out", "vdd"): (0.1, -1.2), ("in", "vdd"): (0.0, -1.2), ("in", "out"): (1.2, -1.2),
              ("vdd", "0"): (1.26, 1.14)}
    found, values = _measure(devices, levels)
    worst = stress.peaks(found, values, "case")
    assert worst["junction"][:3] == (3.0, "mn", "db")
    assert worst["hv"][:3] == (3.0, "mn", "ds")
    forward = stress.forward_peak(found, values, "case")
    assert forward[:3] == (0.7, "mn", "db")


def test_diode_junctions_follow_anode_and_cathode():
    devices = [stress.Device("d_up", "diodevdd_2kv", ("vhv", "pad", "0")),
               stress.Device("d_dn", "diodevss_2kv", ("vhv", "pad", "0"))]
    levels = {("pad", "vhv"): (0.2, -1.5), ("0", "pad"): (-2.5, -4.1), ("0", "vhv"): (-3.8, -4.2)}
    found, values = _measure(devices, levels)
    worst = stress.peaks(found, values, "case")
    assert worst["junction"][:3] == (4.2, "d_up", "vss-vdd")
    assert "lv" not in worst and "hv" not in worst
    assert stress.forward_peak(found, values, "case")[:3] == (0.2, "d_up", "pad-vdd")


def test_merge_keeps_the_larger_in_both_orders():
    small = {"lv": (1.1, "a", "gs", "one")}
    large = {"lv": (1.2, "b", "ds", "two")}
    assert stress.merge(dict(small), large)["lv"][1] == "b"
    assert stress.merge(dict(large), small)["lv"][1] == "b"


# LOG

def test_log_pairs_read_and_garbled_lines_fail():
    log = "noise\nstress_pair 0 1.5 -0.25\nstress_pair 1 2 1\n"
    assert stress.read_pairs(log, 2) == {0: (1.5, -0.25), 1: (2.0, 1.0)}
    with pytest.raises(ValueError, match="1 of 2"):
        stress.read_pairs("stress_pair 0 1 0\n", 2)
    with pytest.raises(ValueError, match="repeated"):
        stress.read_pairs("stress_pair 0 1 0\nstress_pair 0 1 0\n", 1)
    with pytest.raises(ValueError, match="garbled"):
        stress.read_pairs("stress_pair 0 one 0\n", 1)
    with pytest.raises(ValueError, match="above"):
        stress.read_pairs("stress_pair 0 0.5 1.5\n", 1)
    with pytest.raises(ValueError, match="garbled"):
        stress.read_pairs("stress_pair 0 1.5 0.5 extra\n", 1)


def test_c2_steps_switch_each_bit_once():
    steps = ((0, 0.0), (7, 100e-9), (5, 200e-9))
    assert stress._steps_pwl(steps, 0, 1.2, 1e-10) == "0.0000n 0.0000 100.0000n 0.0000 100.1000n 1.2000"
    assert stress._steps_pwl(steps, 1, 1.2, 1e-10) == ("0.0000n 0.0000 100.0000n 0.0000 100.1000n 1.2000 "
                                                      "200.0000n 1.2000 200.1000n 0.0000")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
def test_ngspice_prints_the_known_peak(tmp_path):
    # resistor stand-ins under the kit's device names, so that no kit is needed
    netlist = """.subckt sg13_lv_nmos d g s b
rds d s 1k
rgs g s 1meg
.ends sg13_lv_nmos
.subckt stage in out
xm out in 0 0 sg13_lv_nmos
.ends stage
"""
    deck_top = "vin in 0 pwl(0 0 1n 1.25 2n -0.4 3n 0)\nvout out 0 pwl(0 3.0 1n 0.5 2n 3.5 3n 3.0)\nxdut in out stage\n"
    devices = stress.expand(stress.parse_subcircuits(netlist), stress.top_instances(deck_top, ["xdut"]))
    pairs, found = stress.quantities(devices)
    deck = "peak test\n" + netlist + deck_top + stress.save_line(pairs) + "\n.tran 10p 3n\n.control\nrun\n"
    deck += "\n".join(stress.control_lines(pairs)) + "\n.endc\n.end\n"
    (tmp_path / "peak.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "peak.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = stress.read_pairs(done.stdout, len(pairs))
    worst = stress.peaks(found, values, "test")
    assert worst["lv"][0] == pytest.approx(3.9, abs=1e-3)     # gate -0.4 V against drain 3.5 V
    assert worst["lv"][2] == "gd"
    assert worst["junction"][0] == pytest.approx(3.5, abs=1e-3)
    assert stress.forward_peak(found, values, "test")[0] == pytest.approx(-0.5, abs=1e-3)  # never forward

    # A node left out of the save leaves a stale pair line, so the run must fail on ngspice's errors
    (tmp_path / "peak.sp").write_text(deck.replace(stress.save_line(pairs), ".save v(in)"))
    with pytest.raises(RuntimeError, match="ngspice failed on peak"):
        stress.characterise.run_decks(tmp_path, ["peak"], output="{deck}.log", parallel=1)


def test_save_line_holds_every_node_once_and_the_extras():
    pairs = [("0", "b"), ("a", "b"), ("a", "c")]
    assert stress.save_line(pairs, ["i(vdds)"]) == ".save v(a) v(b) v(c) i(vdds)"
    many = stress.save_line([(f"n{index:02d}", "0") for index in range(10)])
    assert many == ".save v(n00) v(n01) v(n02) v(n03) v(n04) v(n05) v(n06) v(n07)\n+ v(n08) v(n09)"
    with pytest.raises(ValueError, match="nothing to save"):
        stress.save_line([])


def test_decks_put_the_save_ahead_of_the_analysis(monkeypatch):
    settings = {"header": "h", "netlist": "n", "vdd": 1.2, "vhv": 4.0, "bitrate_gbps": 0.8}
    for case in stress.driver_cases(0):
        deck = stress.driver_deck(settings, case, [0, 1] * 64, [], ".save v(a)")
        assert "\n.save v(a)\n.options klu\n.tran " in deck
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    bits = [index % 2 for index in range(40)]
    deck = stress.lane_deck(LANE_SETTINGS, bits, stress.LANE_CODES, [], ".save v(a)\n+ v(b)")
    assert "\n.save v(a)\n+ v(b)\n.tran 20.0p " in deck
    assert ".save" not in stress.lane_deck(LANE_SETTINGS, bits, stress.LANE_CODES, [])


# C2 SWEEP

def _entry(lv, hv):
    return {"lv": [1.3, "logic", "ds", "c"], "hv": [3.6, "shifter", "ds", "c"],
            "stage_lv": [lv, "m", "ds", "c"], "stage_hv": [hv, "m", "ds", "c"]}


def test_c2_choice_takes_the_worst_corner_and_ffe_code():
    reports = {"tt": {"ffe0_c2_0": _entry(1.2, 3.0), "ffe10_c2_0": _entry(1.2, 3.5),
                      "ffe0_c2_7": _entry(1.2, 3.2), "ffe10_c2_7": _entry(1.2, 3.2)},
               "fast": {"ffe0_c2_0": _entry(1.25, 3.1), "ffe10_c2_0": _entry(1.25, 3.1),
                        "ffe0_c2_7": _entry(1.25, 3.3), "ffe10_c2_7": _entry(1.25, 3.3)}}
    margins = stress.c2_margins(reports)
    assert margins[0][0] == pytest.approx(1 - 3.5 / 3.63)
    assert margins[7][0] == pytest.approx(1 - 1.25 / 1.32)     # the lv peak at fast is the smaller margin
    assert len(margins[0]) == 8 and margins[0] == sorted(margins[0])
    assert stress.best_c2(margins) == 7
    # an lv peak past its limit makes the margin negative whatever the hv margin
    assert stress.c2_margins({"tt": {"ffe0_c2_1": _entry(1.4, 3.0)}})[1][0] < 0


def test_c2_choice_in_both_orders_and_on_ties():
    assert stress.best_c2({7: [0.1, 0.3], 0: [0.2, 0.3]}) == 0
    assert stress.best_c2({0: [0.1, 0.3], 7: [0.2, 0.3]}) == 7
    assert stress.best_c2({3: [0.1, 0.2], 2: [0.1, 0.3]}) == 2
    assert stress.best_c2({2: [0.1, 0.2], 3: [0.1, 0.3]}) == 3
    assert stress.best_c2({3: [0.1, 0.2], 2: [0.1, 0.2]}) == 2


def test_c2_sweep_rejects_foreign_or_uneven_cases():
    with pytest.raises(ValueError, match="not a sweep case"):
        stress.c2_margins({"tt": {"lane_prbs7": _entry(1.2, 3.0)}})
    with pytest.raises(ValueError, match="unevenly"):
        stress.c2_margins({"tt": {"ffe0_c2_0": _entry(1.2, 3.0), "ffe10_c2_0": _entry(1.2, 3.0),
                                  "ffe0_c2_1": _entry(1.2, 3.0)}})
    with pytest.raises(ValueError, match="lacks"):
        stress.c2_margins({"tt": {"ffe0_c2_0": {"lv": [1.2, "m", "ds", "c"], "stage_lv": [1.2, "m", "ds", "c"]}}})
    with pytest.raises(ValueError, match="no sweep"):
        stress.best_c2({})


def test_driver_cases_hold_each_c2_code_for_a_whole_pass():
    cases = {case.name: case for case in stress.driver_cases(4)}
    assert cases["ffe0_c2_0_to_7"].c2 == ((0, 0), (7, 127)) and cases["ffe0_c2_0_to_7"].bits == 254
    assert cases["ffe10_c2_7_to_0"].ffe == 10 and cases["ffe10_c2_7_to_0"].c2 == ((7, 0), (0, 127))
    assert cases["drv_en_low"].enable_off == 48 and cases["drv_en_low"].c2 == ((4, 0),)
    assert cases["vdd_absent"].vdd_absent


# CMOS CELLS

def test_edge_gaps_name_each_missing_edge():
    # every stream rises from the flops' reset level and falls again
    assert stress.edge_gaps([1, 1, 1, 1, 0, 0, 0, 0]) == []
    # held ones never fall
    assert stress.edge_gaps([1] * 8) == ["d0 falling", "d1 falling", "d2 falling", "d3 falling",
                                         "even falling", "odd falling"]
    # zeros after reset never rise
    assert "d2 rising" in stress.edge_gaps([0] * 8) and "odd rising" in stress.edge_gaps([0] * 8)
    # only d1 toggles, so the odd stream has both edges and the even stream none
    gaps = stress.edge_gaps([0, 1, 0, 0, 0, 0, 0, 0])
    assert gaps == ["d0 rising", "d0 falling", "d2 rising", "d2 falling", "d3 rising", "d3 falling",
                    "even rising", "even falling"]


@pytest.mark.parametrize("bits", [[1, 0, 1], [1, 0, 1, 0], [1, 0, 2, 0, 1, 0, 1, 0], []])
def test_edge_gaps_reject_partial_or_garbled_runs(bits):
    with pytest.raises(ValueError, match="whole nibbles"):
        stress.edge_gaps(bits)


def test_cell_bits_take_the_first_covering_run():
    stream = [0] * 8 + [1, 1, 1, 1, 0, 0, 0, 0] + [1, 0, 1, 0] * 2
    assert stress.cell_bits(stream, 2) == (2, [1, 1, 1, 1, 0, 0, 0, 0])
    with pytest.raises(ValueError, match="no run of 2 nibbles"):
        stress.cell_bits([0] * 16, 2)
    with pytest.raises(ValueError, match="no run of 7 nibbles"):
        stress.cell_bits(stream, 7)


def test_cell_events_fall_inside_the_run_in_order():
    events = stress.cell_events(5)
    first = stress.RESET_RELEASE + 0.25
    assert stress.RESET_RELEASE < events.enable_on < events.enable_off < events.stop
    assert events.enable_on < events.chop_off < events.enable_off
    written = [when for when, _ in events.ffe + events.c2]
    assert all(first < when < events.stop for when in written)
    # FFE written both ways with drv_en high and with it low
    high = [code for when, code in events.ffe if events.enable_on < when < events.enable_off]
    low = [code for when, code in events.ffe if when > events.enable_off]
    assert high == [10, 5] and low == [10, 5]
    assert [code for _, code in events.c2] == [7, stress.CELL_CODES["c2"]]


LANE = """* lane
.subckt tx_lane a b clk q vdd vss
xone a mid vdd vss one
xtwo mid b clk
+ vdd vss two
xpre b q vdd vss pre m=25
.ends tx_lane
.subckt other a vss
xone a vss one
.ends other
"""


def test_lane_blocks_keep_the_lane_wiring():
    assert stress.tx_lane_blocks(LANE, ["xtwo", "xpre"]) == ["xtwo mid b clk vdd 0 two", "xpre b q vdd 0 pre m=25"]
    assert stress.tx_lane_blocks(LANE, ["xone"]) == ["xone a mid vdd 0 one"]
    with pytest.raises(ValueError, match="no instance xthree"):
        stress.tx_lane_blocks(LANE, ["xone", "xthree"])


def test_cells_deck_carries_every_block_klu_and_the_events(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    settings = {"header": tmp_path / "header.spice", "netlist": CASES / "stage_wiring.spice",
                "vdd": 1.26, "vhv": 4.2, "bitrate_gbps": 0.8}
    events = stress.cell_events(2)
    deck = stress.cells_deck(settings, [1, 1, 1, 1, 0, 0, 0, 0], events, 2e-12, ["echo marker"])
    assert [name for name, _, _ in stress.top_instances(deck, stress.CELL_BLOCKS)] == stress.CELL_BLOCKS
    assert ".options klu\n.tran 2.000p " in deck and "echo marker\necho stress_done" in deck
    assert f"{events.stop * 2.5:.4f}n 0 2.000p" in deck
    # chop starts high and falls once
    assert f"vchop chop_src 0 pwl(0.0000n 1.2600 {events.chop_off * 2.5:.4f}n 1.2600" in deck
    assert deck.count("xflop") == 4 and "xpre_tails vdd vbn_data" in deck
    assert "meas tran q_rise" in deck and "fall=last" in deck
    # the sensor starts from the operating point, and only q is set
    assert "\n.ic v(q)=0\n" in deck and "v(xsense." not in deck
    # the drawn stage's wiring of the main enables, on the nets that tx_lane gives its ports
    assert "\ncwire_en_main_enb_main en_main enb_main 3.0000f\n" in deck
    assert "\ncwire_en_main_vbn_drv en_main vbn_drv 4.0000f\n" in deck
    assert "\ncwire_en_main_gnd en_main 0 20.8500f\n" in deck
    assert "\ncwire_enb_main_sw0 enb_main sw0 7.0000f\n" in deck
    assert "\ncwire_enb_main_gnd enb_main 0 10.0000f\n" in deck


def test_driver_deck_uses_klu():
    settings = {"header": "h", "netlist": "n", "vdd": 1.2, "vhv": 4.0, "bitrate_gbps": 0.8}
    for case in stress.driver_cases(0):
        assert "\n.options klu\n.tran " in stress.driver_deck(settings, case, [0, 1] * 64, [])


def test_decisions_need_a_rise_then_a_fall():
    log = (CASES / "cmos_cells_tail.log").read_text()
    rise, fall = stress.decisions(log)
    assert (rise, fall) == (pytest.approx(3.982994e-09), pytest.approx(2.394834e-08))
    with pytest.raises(ValueError, match="no q_fall"):
        stress.decisions("q_rise              =  4.09e-09\n meas tran q_fall when v(q)=0.630 fall=last failed!\n")
    with pytest.raises(ValueError, match="no q_rise and no q_fall"):
        stress.decisions("stress_done\n")
    with pytest.raises(ValueError, match="before it rose"):
        stress.decisions("q_rise = 2e-08\nq_fall = 1e-08\n")
    with pytest.raises(ValueError, match="garbled"):
        stress.decisions("q_rise = 2e-08\nq_fall = soon\n")


# STEP CHECK

def _peaks_of(levels):
    devices = [stress.Device("xser.xa.xn", "sg13_lv_nmos", ("d1", "g1", "0", "0")),
               stress.Device("xdrv_ctrl.xls0.xcas", "sg13_hv_nmos", ("d2", "g2", "s2", "0"))]
    found, values = _measure(devices, levels)
    return stress.device_peaks(found, values)


COARSE = {("d1", "0"): (1.30, -0.02), ("g1", "0"): (1.26, 0.0), ("g1", "d1"): (0.1, -1.33),
          ("d2", "s2"): (3.0, 0.0), ("g2", "s2"): (1.5, 0.0), ("g2", "d2"): (0.2, -2.5),
          ("d2", "0"): (4.2, 0.0), ("s2", "0"): (1.2, 0.0)}


def test_device_peaks_take_the_worst_terminal_of_each_device():
    peaks = _peaks_of(COARSE)
    assert peaks["xser.xa.xn"] == (1.33, "gd", "lv")
    assert peaks["xdrv_ctrl.xls0.xcas"] == (3.0, "ds", "hv")
    assert stress.kind_peak(peaks, "lv") == (1.33, "xser.xa.xn", "gd")
    assert stress.kind_peak(peaks, "hv") == (3.0, "xdrv_ctrl.xls0.xcas", "ds")
    with pytest.raises(ValueError, match="no lv device"):
        stress.kind_peak({"m": (3.0, "ds", "hv")}, "lv")


def test_step_change_finds_the_largest_move_in_both_orders():
    fine = dict(COARSE)
    fine[("g1", "d1")] = (0.1, -1.342)     # the lv kick reads 12 mV higher at half the step
    fine[("d2", "s2")] = (3.004, 0.0)      # the hv device 4 mV
    coarse_peaks, fine_peaks = _peaks_of(COARSE), _peaks_of(fine)
    change, device, before, after = stress.step_change(coarse_peaks, fine_peaks)
    assert change == pytest.approx(0.012) and device == "xser.xa.xn"
    assert (before, after) == (1.33, 1.342)
    change, device, before, after = stress.step_change(fine_peaks, coarse_peaks)
    assert change == pytest.approx(0.012) and device == "xser.xa.xn" and (before, after) == (1.342, 1.33)
    # a peak that falls at the finer step counts as much as one that rises
    lower = dict(COARSE)
    lower[("d2", "s2")] = (2.99, 0.0)
    assert stress.step_change(coarse_peaks, _peaks_of(lower))[:2] == (pytest.approx(0.01), "xdrv_ctrl.xls0.xcas")


def test_step_change_needs_the_same_devices():
    peaks = _peaks_of(COARSE)
    fewer = {"xser.xa.xn": peaks["xser.xa.xn"]}
    with pytest.raises(ValueError, match="different devices"):
        stress.step_change(peaks, fewer)
    with pytest.raises(ValueError, match="different devices"):
        stress.step_change(fewer, peaks)
    with pytest.raises(ValueError, match="no devices"):
        stress.step_change({}, {})


def test_step_summary_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no step check runs"):
        stress.step_summary(tmp_path)
    run = tmp_path / "tt/spec/stress/tt"
    run.mkdir(parents=True)
    with pytest.raises(ValueError, match="no short case"):
        stress.step_summary(tmp_path)
    # a case at its step without its run at half the step
    (run / "dcc_code_steps.sp").write_text(".tran 2.000p 32.5n 0 2.000p\n")
    with pytest.raises(ValueError, match="no such file"):
        stress.step_summary(tmp_path)


def test_short_case_names_give_the_step_and_its_half():
    assert stress.short_case("cmos_cells")[::2] == ("cmos_cells", stress.CELL_STEP)
    assert stress.short_case("cmos_cells_half")[::2] == ("cmos_cells", stress.CELL_STEP / 2)
    assert stress.short_case("dcc_code_steps")[::2] == ("dcc_code_steps", stress.CODE_STEP)
    assert stress.short_case("dcc_code_steps_half")[::2] == ("dcc_code_steps", stress.CODE_STEP / 2)
    for name in ("lane_prbs7", "dcc_code_steps_quarter", "_half", "1"):
        with pytest.raises(ValueError, match="no short case"):
            stress.short_case(name)


def test_deck_step_reads_the_largest_step():
    assert stress.deck_step("title\n.options klu\n.tran 4.000p 30.0000n 0 4.000p\n.end\n") == pytest.approx(4e-12)
    assert stress.deck_step(".tran 1.000p 30n 0 2.000p\n") == pytest.approx(2e-12)
    with pytest.raises(ValueError, match="0 .tran lines"):
        stress.deck_step(".tran 4p 30n\n")
    with pytest.raises(ValueError, match="2 .tran lines"):
        stress.deck_step(".tran 4p 30n 0 4.000p\n.tran 4p 30n 0 2.000p\n")


LANE_SETTINGS = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.2, "vhv": 4.0,
                 "duty_error": 0.0, "bitrate_gbps": 0.8}


def test_lane_case_runs_at_its_own_step(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    bits = [index % 2 for index in range(40)]
    text = stress.lane_deck(LANE_SETTINGS, bits, stress.LANE_CODES, ["let stress_diff = v(a)"])
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1
    fields = tran[0].split()
    assert fields[1] == fields[4] == "20.0p"
    assert float(fields[2].rstrip("n")) == pytest.approx(stress.lane_stop(LANE_SETTINGS, bits) * 1e9, abs=1e-4)
    assert text.index("let stress_diff") < text.index("echo stress_done") < text.index(".endc")


def test_lane_case_stops_two_periods_past_its_nibbles(monkeypatch):
    # 40 bits from a first edge at 7.5 ns: ten nibbles over 50 ns, then two 2.5 ns periods
    bits = [index % 2 for index in range(40)]
    assert stress.lane_stop(LANE_SETTINGS, bits) == pytest.approx(62.5e-9, abs=1e-15)
    assert stress.lane_stop(LANE_SETTINGS, bits) < stress.lane.timing(LANE_SETTINGS, bits)["stop"]
    monkeypatch.setattr(stress, "LANE_TAIL_PERIODS", 9)
    with pytest.raises(ValueError, match="past the lane's own"):
        stress.lane_stop(LANE_SETTINGS, bits)


def test_driver_end_starts_on_the_step_grid_with_its_first_edge():
    settings = {"header": "h", "netlist": "n", "vdd": 1.2, "vhv": 4.0, "bitrate_gbps": 0.8}
    case = stress.Case("ffe10_c2_7_to_0", 10, ((7, 0), (0, 4)), 0, False, 8)
    deck = stress.driver_deck(settings, case, [1, 0, 0, 1], [])
    main = next(line for line in deck.splitlines() if line.startswith("vmain "))
    assert main.split()[3:7] == ["pwl(0.0000n", "0.0000", "1.0000n", "0.0000"]
    # C2 written half a UI ahead of bit 4, stop 4 UI past bit 8
    assert "5.3750n 1.2000 5.4750n 0.0000" in next(line for line in deck.splitlines() if line.startswith("vc2b0 "))
    assert "\n.tran 31.250p 16.0000n 0 50.000p\n" in deck
    assert (stress.DRIVER_START / 50e-12) == pytest.approx(round(stress.DRIVER_START / 50e-12), abs=1e-9)


def test_lane_case_refuses_a_deck_without_one_tran_line(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    bits = [index % 2 for index in range(40)]
    monkeypatch.setattr(stress.lane, "deck", lambda *args: "title\n.tran 1p 2n\n.tran 1p 2n\n.control\n.endc\n.end\n")
    with pytest.raises(ValueError):
        stress.lane_deck(LANE_SETTINGS, bits, stress.LANE_CODES, [])
    monkeypatch.setattr(stress.lane, "deck", lambda *args: "title\n.control\n.endc\n.end\n")
    with pytest.raises(ValueError):
        stress.lane_deck(LANE_SETTINGS, bits, stress.LANE_CODES, [])


# STAGE WIRING

def _wiring():
    return (CASES / "stage_wiring.spice").read_text()


def test_wire_loads_sum_each_neighbour_once():
    loads = stress.wire_loads(_wiring(), "drv_stage", ["en_main", "enb_main"])
    assert loads.keys() == {("en_main", "enb_main"), ("en_main", "vss"), ("en_main", "net_3_1"), ("en_main", "vbn"),
                            ("en_main", "outp"), ("enb_main", "vss"), ("enb_main", "sw0")}
    assert loads[("en_main", "enb_main")] == pytest.approx(3e-15, rel=1e-9)
    assert loads[("en_main", "vss")] == pytest.approx(20e-15, rel=1e-9)
    assert loads[("en_main", "net_3_1")] == pytest.approx(0.75e-15, rel=1e-9)
    assert loads[("enb_main", "vss")] == pytest.approx(10e-15, rel=1e-9)
    assert loads[("enb_main", "sw0")] == pytest.approx(7e-15, rel=1e-9)
    # the other subcircuit's 1 pF and the sw0 to sw1 capacitor are no part of either wire
    assert sum(loads.values()) == pytest.approx(44.85e-15, rel=1e-9)


def test_wire_loads_put_the_shared_capacitor_under_the_first_net():
    loads = stress.wire_loads(_wiring(), "drv_stage", ["enb_main", "en_main"])
    assert loads[("enb_main", "en_main")] == pytest.approx(3e-15, rel=1e-9)
    assert ("en_main", "enb_main") not in loads
    alone = stress.wire_loads(_wiring(), "drv_stage", ["en_main"])
    assert alone[("en_main", "enb_main")] == pytest.approx(3e-15, rel=1e-9)


@pytest.mark.parametrize("field, farads", [("2e-15", 2e-15), ("2f", 2e-15), ("0.002p", 2e-15), ("2ff", 2e-15),
                                           (".5n", 0.5e-9), ("3", 3.0)])
def test_capacitance_units(field, farads):
    assert stress._farads(field) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text, nets, message", [
    (".subckt other a b\nc1 a b 1f\n.ends other\n", ["a"], "no subcircuit drv_stage"),
    (".subckt drv_stage a b\nc1 a b 1f\n.ends drv_stage\n", ["a", "c"], "no port c"),
    (".subckt drv_stage a b c\nc1 a b 1f\n.ends drv_stage\n", ["c"], "no wire capacitance on c"),
    (".subckt drv_stage a b\nc1 a b 1x\n.ends drv_stage\n", ["a"], "garbled capacitance"),
    (".subckt drv_stage a b\nc1 a b\n.ends drv_stage\n", ["a"], "no value"),
    (".subckt drv_stage a b\nc1 a b -1f\n.ends drv_stage\n", ["a"], "from a to b"),
    (".subckt drv_stage a b\nc1 a a 1f\n.ends drv_stage\n", ["a"], "from a to a"),
])
def test_wire_loads_refuse_a_missing_or_garbled_extraction(text, nets, message):
    with pytest.raises(ValueError, match=message):
        stress.wire_loads(text, "drv_stage", nets)


def test_wire_load_lines_map_ports_to_the_deck_nets():
    loads = {("en_main", "enb_main"): 3e-15, ("en_main", "vss"): 20e-15, ("en_main", "net_3_1"): 0.75e-15,
             ("en_main", "vbn"): 4e-15, ("en_main", "outp"): 0.1e-15, ("enb_main", "vss"): 10e-15}
    ports = ["en_main", "enb_main", "vbn", "outp", "vss"]
    wiring = ["en_main", "enb_main", "vbn_drv", "outp", "0"]
    lines = stress.wire_load_lines(loads, ports, wiring, {"en_main", "enb_main", "vbn_drv", "0"})
    assert lines == ["cwire_en_main_gnd en_main 0 20.8500f",
                     "cwire_en_main_enb_main en_main enb_main 3.0000f",
                     "cwire_en_main_vbn_drv en_main vbn_drv 4.0000f",
                     "cwire_enb_main_gnd enb_main 0 10.0000f"]
    with pytest.raises(ValueError, match="4 nets for a cell with 5 ports"):
        stress.wire_load_lines(loads, ports, wiring[:4], {"en_main"})


# DCC CODE STEPS

def _pwl_levels(line):
    """Levels of a PWL source line after each corner point, as (time in ns, volts)."""
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(body[index][:-1]), float(body[index + 1])) for index in range(0, len(body), 2)]


def test_code_flops_launch_one_code_a_cycle_with_the_high_reset_bit_from_q_n():
    lines = stress.code_flops((32, 31, 30, 31), 2.5e-9, 2.5e-9, 1.2, 100e-12).splitlines()
    flops = [line for line in lines if line.startswith("xcode_flop")]
    assert len(flops) == 6 and all("clk200" in line and "rst_n" in line for line in flops)
    # bits 0 to 4 reset low and come from Q; bit 5 resets high and comes from Q_N
    assert flops[0].split()[1:5] == ["code0", "code0_qn", "clk200", "code0_d"]
    assert flops[5].split()[1:5] == ["code5_q", "code5", "clk200", "code5_d"]
    sources = {line.split()[0]: line for line in lines if line.startswith("vcode_d")}
    # D is set up half a clk200 cycle (2.5 ns) ahead of each launch edge at 7.5, 12.5 and 17.5 ns
    assert _pwl_levels(sources["vcode_d0"]) == [(0.0, 0.0), (5.0, 0.0), (5.1, 1.2), (10.0, 1.2), (10.1, 0.0),
                                                (15.0, 0.0), (15.1, 1.2)]
    assert _pwl_levels(sources["vcode_d1"]) == [(0.0, 0.0), (5.0, 0.0), (5.1, 1.2)]
    # bit 5 falls on 32 to 31 and stays low, so its inverted D rises once
    assert _pwl_levels(sources["vcode_d5"]) == [(0.0, 0.0), (5.0, 0.0), (5.1, 1.2)]
    # a code that resets low in every bit takes every bit from Q
    assert "xcode_flop5 code5 code5_qn" in stress.code_flops((0, 1), 2.5e-9, 2.5e-9, 1.2, 100e-12)


@pytest.mark.parametrize("steps, message", [((32, 30), "one step a cycle"), ((32, 32), "one step a cycle"),
                                            ((), "at least one"), ((63, 64), "from 0 to 63"),
                                            ((0, -1), "from 0 to 63")])
def test_code_flops_refuse_jumps_and_codes_out_of_range(steps, message):
    with pytest.raises(ValueError, match=message):
        stress.code_flops(steps, 2.5e-9, 2.5e-9, 1.2, 100e-12)


def test_code_steps_switch_all_six_bits_both_ways():
    steps = stress.CODE_STEPS
    assert steps[0] == 32
    for bit in range(6):
        levels = [(code >> bit) & 1 for code in steps]
        pairs = set(zip(levels, levels[1:]))
        assert (0, 1) in pairs and (1, 0) in pairs, f"bit {bit}"
    changed = [bin(earlier ^ later).count("1") for earlier, later in zip(steps, steps[1:])]
    assert changed.count(6) >= 2


def test_code_deck_carries_the_clock_path_its_loads_and_the_flops(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    settings = {"header": tmp_path / "header.spice", "netlist": CASES / "stage_wiring.spice",
                "vdd": 1.26, "vhv": 4.2, "bitrate_gbps": 0.8}
    deck = stress.code_deck(settings, (32, 31, 32), 2e-12, ["echo marker"], ".save v(vdd)")
    assert [name for name, _, _ in stress.top_instances(deck, stress.CODE_BLOCKS)] == stress.CODE_BLOCKS
    assert "xdrv_ctrl" not in deck and "xser" not in deck
    # the flops launch on the divider's clk200, three codes from a release at 0.75 periods: stop at 17.5 ns
    assert deck.count("sg13g2_dfrbp_1") == 6
    assert "\n.save v(vdd)\n.options klu\n.tran 2.000p 17.5000n 0 2.000p\n" in deck
    assert "echo marker\necho stress_done" in deck
    # drv_en held low, the lane's vdd decoupling, and the predrivers as loads on the mux outputs
    assert "ven en_src 0 pwl(0 0)" in deck
    assert stress.characterise.VDD_DECOUPLING in deck and stress.PREDRIVER_LOADS in deck
    assert stress.code_stop((32, 31, 32), 2.5e-9) == pytest.approx(17.5e-9)
