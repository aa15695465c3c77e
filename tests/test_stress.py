import shutil
import subprocess

import pytest

from kamrail import stress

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
    deck = "peak test\n" + netlist + deck_top + ".tran 10p 3n\n.control\nrun\n"
    deck += "\n".join(stress.control_lines(pairs)) + "\n.endc\n.end\n"
    (tmp_path / "peak.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "peak.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = stress.read_pairs(done.stdout, len(pairs))
    worst = stress.peaks(found, values, "test")
    assert worst["lv"][0] == pytest.approx(3.9, abs=1e-3)     # gate -0.4 V against drain 3.5 V
    assert worst["lv"][2] == "gd"
    assert worst["junction"][0] == pytest.approx(3.5, abs=1e-3)
    assert stress.forward_peak(found, values, "test")[0] == pytest.approx(-0.5, abs=1e-3)  # never forward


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
