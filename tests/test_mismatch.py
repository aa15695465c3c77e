import re
import sys
from pathlib import Path

import numpy as np
import pytest
from waveforms import trapezoid_clock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kamrail import dcc, draws, mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
SLOW_HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4
.temp 95
.param vdd=1.14
"""
PERIOD = 2.5e-9


def standard(values):
    """values scaled to mean 0 and sample standard deviation 1."""
    values = np.asarray(values, dtype=float)
    values = values - values.mean()
    return values / values.std(ddof=1)


# HEADER

def test_slow_header_gets_the_kit_mismatch_sections():
    nominal, drawn = mismatch.model_headers(SLOW_HEADER)
    sections = re.findall(r"^\.lib \S+ (\w+)$", drawn, re.M)
    assert sections == ["mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch",
                        "hbt_wcs_mismatch", "dio_ss"]
    assert re.findall(r"^\.lib \S+ (\w+)$", nominal, re.M) == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs",
                                                                "dio_ss"]
    assert ".temp 95" in drawn and ".param vdd=1.14" in nominal


def test_header_seed_is_dropped_and_other_options_kept():
    for text in mismatch.model_headers(SLOW_HEADER):
        assert "seed" not in text
        assert ".option reltol=1e-4" in text


def test_header_that_already_draws_mismatch_is_read():
    text = SLOW_HEADER.replace("mos_ss\n", "mos_ss_mismatch\n").replace("res_wcs", "res_wcs_mismatch")
    nominal, drawn = mismatch.model_headers(text)
    assert "mos_ss_mismatch" not in nominal and "res_wcs_mismatch" not in nominal
    assert drawn == mismatch.model_headers(SLOW_HEADER)[1]


@pytest.mark.parametrize("old, new", [
    ("mos_ss\n", "mos_ss_stat\n"),
    ("mos_ss\n", "mos_xx\n"),
    ("res_wcs", "res_high"),
    ("cornerCAP.lib", "cornerCAPX.lib"),
    ("dio_ss", "dio_ss_mismatch"),
    ("cornerHBT.lib hbt_wcs", "cornerHBT.lib hbt_wcs extra"),
])
def test_unknown_section_raises(old, new):
    with pytest.raises(ValueError):
        mismatch.model_headers(SLOW_HEADER.replace(old, new, 1))


@pytest.mark.parametrize("family", ["cornerMOSlv", "cornerRES", "cornerCAP"])
def test_header_without_a_section_raises(family):
    text = "\n".join(line for line in SLOW_HEADER.splitlines() if family not in line)
    if family == "cornerMOSlv":
        text = text.replace(f".lib {MODELS}/cornerMOShv.lib mos_ss\n", "")
    with pytest.raises(ValueError):
        mismatch.model_headers(text)


# NETLIST COPY

def kit_devices(text):
    """(subcircuit, instance, switched off) of every kit device, read line by line with continuations joined."""
    found = []
    cell = None
    cards = re.sub(r"\n\+", " ", text).splitlines()
    for card in cards:
        words = card.split(";")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            cell = words[1]
        elif words[0] == ".ends":
            cell = None
        elif words[0].lower().startswith("x") and set(words) & set(draws.KIT_DRAWS):
            found.append((cell, words[0], "mm_ok=0" in words))
    return found


CASE_CELLS = {"dcc_adjust": {"dcc_adjust", "dcc_adjust_bit"}, "clkbuf": {"clkbuf"}, "mux21": {"mux21"},
              "clkdiv_front": {"clkdiv_front"}, "duty_sense": {"duty_sense", "duty_sense_tg"},
              "strongarm": {"strongarm", "strongarm_inv"}}


@pytest.mark.parametrize("block", list(mismatch.SHARE_BLOCKS))
def test_copy_switches_off_every_device_of_the_other_blocks(block):
    text = (CASES / "mismatch_cells.sp").read_text()
    copy, count = mismatch.switch_off(text, mismatch.SHARE_BLOCKS[block])
    kept = set().union(*(CASE_CELLS[cell] for cell in mismatch.SHARE_BLOCKS[block]))
    off = set().union(*CASE_CELLS.values()) - kept
    devices = kit_devices(copy)
    assert len(devices) == len(kit_devices(text)) == 18
    for cell, name, switched in devices:
        assert switched == (cell in off), (cell, name)
    assert count == sum(switched for _, _, switched in devices)
    assert ("bias", "xmirror", False) in devices


def test_copy_with_every_block_drawn_changes_nothing_but_the_given_mm_ok():
    text = (CASES / "mismatch_cells.sp").read_text()
    copy, count = mismatch.switch_off(text, mismatch.BENCH_CELLS)
    assert count == 0
    assert copy == text


def test_continuation_and_comment_survive():
    copy, _ = mismatch.switch_off((CASES / "mismatch_cells.sp").read_text(), ("duty_sense",))
    assert "xramp_p rn inp tail vss sg13_lv_nmos w=4u l=0.13u mm_ok=0  ; ramp pair" in copy
    assert "+ l=0.13u mm_ok=0" in copy
    assert "mm_ok=1" not in copy


@pytest.mark.parametrize("block", list(mismatch.SHARE_BLOCKS))
def test_copy_of_the_lane_circuits(block):
    text = "\n".join((ROOT / "circuits" / f"{name}.sp").read_text()
                     for name in ("dcc_adjust", "clkbuf", "mux21", "clkdiv", "duty_sense", "strongarm"))
    copy, count = mismatch.switch_off(text, mismatch.SHARE_BLOCKS[block])
    hierarchy = {"dcc_adjust": {"dcc_adjust", "dcc_adjust_bit", "dcc_adjust_replica"}, "clkbuf": {"clkbuf"},
                 "mux21": {"mux21"}, "clkdiv_front": {"clkdiv_front"},
                 "duty_sense": {"duty_sense", "duty_sense_tg", "duty_sense_string8", "duty_sense_string32"},
                 "strongarm": {"strongarm", "strongarm_inv"}}
    kept = set().union(*(hierarchy[cell] for cell in mismatch.SHARE_BLOCKS[block]))
    off = set().union(*hierarchy.values()) - kept
    devices = kit_devices(copy)
    assert count == sum(cell in off for cell, _, _ in devices) > 0
    for cell, name, switched in devices:
        assert switched == (cell in off), (cell, name)


def test_cell_outside_the_bench_raises():
    with pytest.raises(ValueError):
        mismatch.switch_off((CASES / "mismatch_cells.sp").read_text(), ("bias",))


def test_shared_subcircuit_raises():
    text = (CASES / "mismatch_cells.sp").read_text().replace(
        "xbuf setb outp vdd vss strongarm_inv", "xbuf setb outp vdd vss duty_sense_tg")
    with pytest.raises(ValueError):
        mismatch.switch_off(text, ("duty_sense",))


def test_unknown_device_raises():
    text = (CASES / "mismatch_cells.sp").read_text().replace("rppd w=2u l=5.9u", "rfoo w=2u l=5.9u")
    with pytest.raises(ValueError):
        mismatch.switch_off(text, ("strongarm",))


def test_missing_cell_raises():
    text = (CASES / "mismatch_cells.sp").read_text().replace(".subckt mux21", ".subckt mux22")
    with pytest.raises(ValueError):
        mismatch.switch_off(text, ("duty_sense",))


def test_forced_and_held_nodes_must_exist():
    text = (ROOT / "circuits" / "duty_sense.sp").read_text() + (ROOT / "circuits" / "dcc_adjust.sp").read_text()
    mismatch.check_nodes(text, "duty_sense", mismatch.SWAP_INPUTS)
    mismatch.check_nodes(text, "dcc_adjust", mismatch.LOOP_NODES)
    with pytest.raises(ValueError):
        mismatch.check_nodes(text.replace("midp", "mid_p"), "duty_sense", mismatch.SWAP_INPUTS)
    with pytest.raises(ValueError):
        mismatch.check_nodes(text, "dcc_adjust", ("midp",))
    with pytest.raises(ValueError):
        mismatch.check_nodes(text, "clkbuf", ("outp",))


# STATISTICS

def test_statistics_known_set():
    base = standard([0.3, -1.2, 2.1, 0.4, -0.7, 1.5, -2.2, 0.9, -0.1, -1.0])
    other = standard(np.array([1.0, 0.5, -0.5, -1.0, 2.0, -2.0, 0.3, -0.3, 0.8, -0.8]))
    other = standard(other - np.dot(other, base) / np.dot(base, base) * base)
    v = 1.5 * base + 0.25
    z = 1.7 * (0.6 * base + 0.8 * other) - 0.4
    figures = mismatch.statistics(v, z)
    assert figures["sigma_v_lsb"] == pytest.approx(1.5, rel=1e-9)
    assert figures["sigma_z_lsb"] == pytest.approx(1.7, rel=1e-9)
    assert figures["mean_v_lsb"] == pytest.approx(0.25, abs=1e-12)
    assert figures["mean_z_lsb"] == pytest.approx(-0.4, abs=1e-12)
    assert figures["correlation_vz"] == pytest.approx(0.6, abs=1e-9)
    assert figures["mean_trip_distance_lsb"] == pytest.approx(np.mean(2 * np.abs(v)))
    assert figures["samples"] == 10
    assert figures["sigma_precision_pct"] == pytest.approx(100 / np.sqrt(18))


def test_statistics_tells_a_factor_of_two_and_the_order_of_v_and_z():
    v = 1.5 * standard([0.3, -1.2, 2.1, 0.4, -0.7, 1.5])
    z = 3.0 * standard([1.0, 0.2, -0.4, 0.9, -1.5, 0.1])
    figures = mismatch.statistics(v, z)
    assert figures["sigma_v_lsb"] == pytest.approx(1.5)
    assert figures["sigma_z_lsb"] == pytest.approx(3.0)
    swapped = mismatch.statistics(z, v)
    assert swapped["sigma_v_lsb"] == pytest.approx(3.0)
    assert swapped["sigma_z_lsb"] == pytest.approx(1.5)
    assert mismatch.statistics(v, -z)["correlation_vz"] == pytest.approx(-figures["correlation_vz"])


@pytest.mark.parametrize("v, z", [
    ([1.0, 2.0], [1.0, 2.0]),
    ([1.0, 2.0, np.nan], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, np.inf, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
])
def test_garbled_samples_raise(v, z):
    with pytest.raises(ValueError):
        mismatch.statistics(v, z)


# CONVERSION TO LSB

def test_lsb_scale_known_answer():
    step, gain = mismatch.lsb_scale({"duty": 0.5075, "sense": 7.17e-3}, {"duty": 0.5151, "sense": 14.29e-3}, 2)
    assert step == pytest.approx(0.0038)
    assert gain == pytest.approx(3.56e-3)


@pytest.mark.parametrize("second, codes", [
    ({"duty": 0.4999, "sense": 14.29e-3}, 2),
    ({"duty": 0.5151, "sense": 0.0}, 2),
    ({"duty": 0.5151, "sense": 14.29e-3}, 0),
])
def test_lsb_scale_of_a_wrong_sign_raises(second, codes):
    with pytest.raises(ValueError):
        mismatch.lsb_scale({"duty": 0.5075, "sense": 7.17e-3}, second, codes)


STEP = 0.0036
GAIN = 3.4e-3
NOMINAL = {"duty": 0.5075, "sense": 7.0e-3, "trip_low": 0.02e-3, "trip_high": -0.02e-3}


def part(duty_lsb=0.0, front_mv=0.0, behind_mv=0.0, unchopped_mv=0.0):
    """Readings of a part whose clock is duty_lsb LSB longer high at the fixed code, whose sensor front adds
    front_mv, and whose stages behind the swap add behind_mv (chopped) and unchopped_mv."""
    duty = NOMINAL["duty"] + duty_lsb * STEP
    sense = NOMINAL["sense"] + GAIN / STEP * (duty - NOMINAL["duty"]) + front_mv * 1e-3
    middle = (NOMINAL["trip_low"] + NOMINAL["trip_high"]) / 2 + unchopped_mv * 1e-3
    return {"duty": duty, "sense": sense, "trip_low": middle - behind_mv * 1e-3, "trip_high": middle + behind_mv * 1e-3}


@pytest.mark.parametrize("readings, v, z, z_clock", [
    (part(), 0.0, 0.0, 0.0),
    (part(duty_lsb=2.0), 0.0, -2.0, -2.0),
    (part(duty_lsb=-1.5), 0.0, 1.5, 1.5),
    (part(front_mv=1.7), 0.0, -0.5, 0.0),
    (part(unchopped_mv=-3.4), 0.0, -1.0, 0.0),
    (part(behind_mv=6.8), 2.0, 0.0, 0.0),
    (part(behind_mv=-5.1), -1.5, 0.0, 0.0),
    (part(duty_lsb=1.0, front_mv=-3.4, behind_mv=3.4, unchopped_mv=1.7), 1.0, 0.5, -1.0),
])
def test_offsets_in_lsb_known_answer(readings, v, z, z_clock):
    found = mismatch.offsets_lsb(readings, NOMINAL, STEP, GAIN)
    assert found[0] == pytest.approx(v, abs=1e-9)
    assert found[1] == pytest.approx(z, abs=1e-9)
    assert found[2] == pytest.approx(z_clock, abs=1e-9)
    assert found[1] == pytest.approx(found[2] + found[3], abs=1e-12)


def test_offset_sign_follows_the_dcc_note():
    """An offset that favours dec = 1 with chop low lowers the chop-low trip and gives a positive v."""
    low = mismatch.find_trip(lambda difference: int(difference + 5e-3 > 0))
    high = mismatch.find_trip(lambda difference: int(difference - 5e-3 > 0))
    v, z, _, _ = mismatch.offsets_lsb(dict(NOMINAL, trip_low=low, trip_high=high), NOMINAL, STEP, GAIN)
    assert v == pytest.approx(5 / 3.4, abs=0.03)
    assert z == pytest.approx(0.0, abs=0.03)


# TRIP SEARCH

@pytest.mark.parametrize("offset", [7.3e-3, -12.1e-3, 0.0, 0.4e-3, -31.9e-3, 46.0e-3, -97.5e-3])
def test_trip_of_a_model_comparator(offset):
    calls = []

    def decide(difference):
        calls.append(difference)
        return int(difference > offset)
    trip = mismatch.find_trip(decide)
    resolution = 2 * mismatch.SPAN / 2 ** mismatch.DECISIONS
    assert abs(trip - offset) <= resolution / 2 + 1e-12
    assert len(calls) == mismatch.DECISIONS


@pytest.mark.parametrize("offset", [129e-3, -129e-3, 0.5])
def test_trip_beyond_the_span_raises(offset):
    with pytest.raises(mismatch.TripOutside):
        mismatch.find_trip(lambda difference: int(difference > offset))


@pytest.mark.parametrize("offset, centre", [(-7.3e-3, -7.1e-3), (12.1e-3, 11.0e-3), (0.2e-3, -1.2e-3)])
def test_near_search_known_answer(offset, centre):
    trip = mismatch.find_trip(lambda difference: int(difference > offset), mismatch.NEAR_SPAN,
                              mismatch.NEAR_DECISIONS, centre)
    assert abs(trip - offset) <= mismatch.NEAR_SPAN / 2 ** mismatch.NEAR_DECISIONS + 1e-12


@pytest.mark.parametrize("offset", [-9.0e-3, -5.4e-3])
def test_near_search_that_misses_raises(offset):
    with pytest.raises(mismatch.TripOutside):
        mismatch.find_trip(lambda difference: int(difference > offset), mismatch.NEAR_SPAN,
                           mismatch.NEAR_DECISIONS, -7.1e-3)


class ModelBack(mismatch.BehindSwap):
    """The stages behind the swap as a gain, a buffer offset, a chopped offset and an unchopped one."""

    def __init__(self, chopped, unchopped, gain=0.74, buffer=-5.9e-3):
        self.chopped, self.unchopped, self.gain, self.buffer = chopped, unchopped, gain, buffer
        self.trace = []

    def decide(self, chop, difference):
        sign = -1 if chop else 1
        output = self.buffer + sign * self.gain * difference
        dec = int(difference + sign * self.chopped - self.unchopped > 0)
        self.trace.append((chop, difference, dec ^ chop, output))
        return dec


@pytest.mark.parametrize("chopped, unchopped", [(7.0e-3, 0.0), (-20.0e-3, 0.3e-3), (3.0e-3, 2.5e-3),
                                                (-1.0e-3, -4.0e-3)])
def test_trips_at_both_chop_settings(chopped, unchopped):
    back = ModelBack(chopped, unchopped)
    low, high = back.trips()
    resolution = 2 * mismatch.SPAN / 2 ** mismatch.DECISIONS
    assert low == pytest.approx(unchopped - chopped, abs=resolution)
    assert high == pytest.approx(unchopped + chopped, abs=resolution)
    near = abs(unchopped) < mismatch.NEAR_SPAN / 2
    assert len(back.trace) == mismatch.DECISIONS + (mismatch.NEAR_DECISIONS if near else
                                                    mismatch.NEAR_DECISIONS + mismatch.DECISIONS)


@pytest.mark.parametrize("offset", [7.3e-3, -12.1e-3, 0.0])
def test_comparator_of_the_wrong_polarity_raises(offset):
    with pytest.raises(ValueError):
        mismatch.find_trip(lambda difference: int(difference < offset))


@pytest.mark.parametrize("value", [2, -1, None, 0.5])
def test_decision_that_is_not_a_bit_raises(value):
    with pytest.raises(ValueError):
        mismatch.find_trip(lambda difference: value)


def back_trace(low_gain=0.74, high_gain=-0.74, offset=-5.9e-3):
    trace = []
    for chop, gain in ((0, low_gain), (1, high_gain)):
        for difference in (0.0, 24e-3, 12e-3, 18e-3):
            trace.append((chop, difference, 0, offset + gain * difference))
    return trace


def test_back_gain_check():
    mismatch.check_back_gain(back_trace())
    for trace in (back_trace(high_gain=0.74), back_trace(low_gain=0.1), back_trace(low_gain=0.0, high_gain=0.0),
                  back_trace()[:5]):
        with pytest.raises(ValueError):
            mismatch.check_back_gain(trace)


# WAVEFORMS

def readings(duty, sense_mv, periods=14, edge=150e-12, delay=0.4e-9, grid=5e-12, swap=False):
    """Vectors of a clock of the given duty and a sensor front whose difference has a ripple about sense_mv."""
    t, clock = trapezoid_clock(duty, periods, edge, delay, grid, PERIOD)
    if swap:
        clock = -clock
    ripple = 2e-3 * np.sin(2 * np.pi * (t - delay) / PERIOD)
    vectors = {"time": t, "v(clkp)": 0.8 + clock / 2, "v(clkn)": 0.8 - clock / 2,
               "v(xsense.midp)": 0.9 + (sense_mv * 1e-3 + ripple) / 2,
               "v(xsense.midn)": 0.9 - (sense_mv * 1e-3 + ripple) / 2}
    for node in mismatch.LOOP_NODES:
        vectors[f"v(xdcc.{node})"] = np.full(t.size, 0.6)
    return vectors


@pytest.mark.parametrize("duty, sense_mv", [(0.5, 0.0), (0.5076, 7.17), (0.46, -3.2)])
def test_clock_reading_known_answer(duty, sense_mv):
    found = mismatch.clock_reading(readings(duty, sense_mv), 2e-9, PERIOD)
    assert found["duty"] == pytest.approx(duty, abs=1e-5)
    assert found["sense"] == pytest.approx(sense_mv * 1e-3, abs=2e-6)
    assert found["common"] == pytest.approx(0.9, abs=1e-9)
    assert found["clock_level"] == pytest.approx(0.8 + 0.15 * (2 * duty - 1), abs=1e-4)
    assert found["loop"] == {node: pytest.approx(0.6) for node in mismatch.LOOP_NODES}


def test_clock_reading_of_a_swapped_clock_reads_the_other_side():
    assert mismatch.clock_reading(readings(0.46, 0.0, swap=True), 2e-9, PERIOD)["duty"] == pytest.approx(0.54, abs=1e-5)


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "flat", "time"])
def test_garbled_vectors_raise(garble):
    vectors = readings(0.5076, 7.17)
    if garble == "missing":
        del vectors["v(xsense.midn)"]
    elif garble == "nan":
        vectors["v(xsense.midp)"][100] = np.nan
    elif garble == "short":
        vectors = {name: values[: values.size // 4] for name, values in vectors.items()}
    elif garble == "flat":
        vectors["v(clkp)"] = vectors["v(clkn)"].copy()
    else:
        vectors["time"][50] = vectors["time"][49]
    with pytest.raises((ValueError, KeyError)):
        mismatch.clock_reading(vectors, 2e-9, PERIOD)


def test_window_mean_known_answer():
    t = np.linspace(0, 10e-9, 101)
    assert mismatch.window_mean(t, 3 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        mismatch.window_mean(t, t, 6e-9, 11e-9)


# DECKS

def test_clock_deck_holds_the_loop_and_leaves_the_comparator_out(tmp_path):
    settings = {"vdd": 1.14, "vhv": 3.8, "duty_error": 0.08, "bitrate_gbps": 0.8}
    levels = {"vbn_clk": 0.62, "vbn_data": 0.0}
    deck = mismatch.clock_deck(settings, tmp_path / "h.lib", tmp_path / "n.sp", 10, PERIOD, levels,
                               {"amp_zero": 0.6003, "amp_out": 0.5998})
    assert ".ic v(xdcc.amp_zero)=0.600300 v(xdcc.amp_out)=0.599800" in deck
    assert "strongarm" not in deck and "xcompare" not in deck
    assert "xsense clkp clkn chop half avgp avgn vdd 0 duty_sense" in deck
    for line in deck.splitlines():
        if line.startswith("x") and set(line.split()) & {"rppd", "cap_cmim"}:
            assert "mm_ok=0" in line
    assert ".ic" not in mismatch.clock_deck(settings, tmp_path / "h.lib", tmp_path / "n.sp", 10, PERIOD, levels)


def test_back_deck_forces_the_swap_inputs(tmp_path):
    deck = mismatch.back_deck({"vdd": 1.14}, "slow", tmp_path / "h.lib", tmp_path / "n.sp", PERIOD, 0.9055, 0.8)
    assert "vmidp xsense.midp 0 dc 0.905500" in deck
    assert "vmidn xsense.midn 0 dc 0.905500" in deck
    assert "xcompare avgp avgn clk100 q vdd 0 strongarm" in deck
    with pytest.raises(ValueError):
        mismatch.back_deck({"vdd": 1.14}, "typical", tmp_path / "h.lib", tmp_path / "n.sp", PERIOD, 0.9, 0.8)
