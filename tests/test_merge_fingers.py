import pytest

from kamrail import merge_fingers

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
Cw0 a vss 1.5e-16
Cw1 a b 2e-17
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 a b vss rhigh l=80u w=0.5u
X4 a vss vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u m=2 pre_layout=0
X5 vss vss
+ vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.45u pre_layout=0
X6 a vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.45u pre_layout=0
.ends cell
"""


def mos_lines(text):
    return sorted(line for line in text.splitlines() if line.startswith("X") and "nmos" in line)


def fields(line):
    parts = line.split()
    return parts[1:6], dict(part.split("=") for part in parts[6:])


def test_parallel_fingers_merge_with_areas_at_their_own_nodes():
    text, fingers, devices = merge_fingers.merge(EXTRACTED)
    assert (fingers, devices) == (6, 4)
    lines = mos_lines(text)
    merged = [line for line in lines if line.startswith("X0 ")]
    assert len(merged) == 1
    nodes, params = fields(merged[0])
    assert nodes == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    # X1 is the same channel the other way round: its source area lies on a, its drain area on b
    assert float(params["w"]) == pytest.approx(10e-6)
    assert params["ng"] == "2"
    assert float(params["ad"]) == pytest.approx(0.95e-12 + 0.95e-12)
    assert float(params["as"]) == pytest.approx(1.7e-12 + 1.7e-12)
    assert float(params["pd"]) == pytest.approx(5.38e-6 + 5.38e-6)
    assert float(params["ps"]) == pytest.approx(10.68e-6 + 10.68e-6)
    assert params["l"] == "0.13u" and params["pre_layout"] == "0"


def test_other_lengths_multipliers_and_shorts_stay_apart():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    lines = {line.split()[0]: line for line in mos_lines(text)}
    assert set(lines) == {"X0", "X2", "X4", "X5"}
    _, params = fields(lines["X2"])
    assert params["l"] == "0.5u" and float(params["w"]) == pytest.approx(5e-6)
    # X4 (m=2) and X6 share a, vss and the gate vss: two fingers of 2u and one of 1u
    _, params = fields(lines["X4"])
    assert float(params["w"]) == pytest.approx(5e-6) and params["ng"] == "3" and "m" not in params
    assert float(params["ad"]) == pytest.approx(2e-12 + 1e-12)
    assert float(params["as"]) == pytest.approx(4e-12 + 1e-12)
    # a device with drain and source on one net is left as it was
    assert lines["X5"].split()[1:5] == ["vss", "vss", "vss", "vss"]


def test_capacitors_and_other_devices_pass_unchanged():
    text, _, _ = merge_fingers.merge(EXTRACTED)
    assert "Cw0 a vss 1.5e-16" in text and "Cw1 a b 2e-17" in text
    assert "X3 a b vss rhigh l=80u w=0.5u" in text
    assert text.splitlines()[1] == ".subckt cell a b g vss" and text.rstrip().endswith(".ends cell")


def test_merge_is_the_same_in_either_order_of_fingers():
    lines = EXTRACTED.splitlines()
    swapped = "\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:])
    first = {line.split()[0]: fields(line)[1] for line in mos_lines(merge_fingers.merge(EXTRACTED)[0])}
    second = {line.split()[0]: fields(line)[1] for line in mos_lines(merge_fingers.merge(swapped)[0])}
    # the merged device takes its name and orientation from its first finger
    assert first["X0"]["ad"] == second["X1"]["as"] and first["X0"]["as"] == second["X1"]["ad"]
    assert first["X0"]["w"] == second["X1"]["w"]


@pytest.mark.parametrize("text, message", [
    (".subckt c a\nX0 a a sg13_lv_nmos w=1u l=1u\n.ends c\n", "four nodes"),
    (".subckt c a\nX0 a a a a sg13_lv_nmos l=1u\n.ends c\n", "without w"),
    (".subckt c a\nX0 a a a a sg13_lv_nmos w=1u l=1u\n", "without .ends"),
    (".subckt c a\nX0 a b c d sg13_lv_nmos w=1x l=1u\nX1 a b c d sg13_lv_nmos w=1u l=1u\n.ends c\n", "not a number"),
    (".subckt c a\nQ1 a b c npn\n.ends c\n", "unparsed line"),
    ("+ w=1u\n", "continuation"),
    ("X0 a b c d sg13_lv_nmos w=1u l=1u\n", "outside a .subckt"),
    (".subckt c a\nX0 a b c d sg13_lv_nmos w= l=1u\n.ends c\n", "garbled parameter"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        merge_fingers.merge(text)


def test_main_needs_a_file_with_transistors(tmp_path, capsys):
    with pytest.raises(SystemExit, match="no such file"):
        merge_fingers.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt c a\nCw0 a 0 1f\n.ends c\n")
    with pytest.raises(SystemExit, match="no kit MOS"):
        merge_fingers.main(["merge", str(empty), str(tmp_path / "out.spice")])
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED)
    merge_fingers.main(["merge", str(source), str(tmp_path / "out.spice")])
    assert "6 fingers in, 4 devices out" in capsys.readouterr().out
    assert (tmp_path / "out.spice").read_text().startswith("* cell.spice with parallel fingers merged")
