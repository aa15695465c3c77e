import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import dcc, draws, measure  # noqa: E402

PERIOD = 2.5e-9
MV_PER_LSB = 4.52


def threshold(level, calls=None):
    """decide(code, fine) of a comparator that reads 1 above level."""
    def decide(code, fine):
        if calls is not None:
            calls.append((code, fine))
        return int(code > level)
    return decide


def loop(zero, offset_lsb, half_step=0.5):
    """decide(code, chop, half, fine) as in the DCC note: the offset favours 1 with chop low."""
    def decide(code, chop, half, fine):
        offset = -offset_lsb if chop else offset_lsb
        return int(code - zero + half_step * half + offset > 0)
    return decide


# ONE SEARCH

@pytest.mark.parametrize("level", [3.2, 10.47, 31.5, 40.01, 57.9])
@pytest.mark.parametrize("guess", [None, 0, 12, 33, 63])
def test_trip_is_the_floor_of_the_threshold(level, guess):
    calls = []
    trip, order = dcc.find_trip(threshold(level, calls), guess)
    assert trip == math.floor(level)
    assert order == calls
    assert (trip, True) in calls and (trip + 1, True) in calls


@pytest.mark.parametrize("level, trip", [(0.2, 0), (0.99, 0), (62.01, 62), (62.9, 62)])
@pytest.mark.parametrize("guess", [None, 0, 31, 63])
def test_trips_at_the_range_ends_are_valid(level, trip, guess):
    assert dcc.find_trip(threshold(level), guess)[0] == trip


@pytest.mark.parametrize("guess", [None, 0, 31, 63])
@pytest.mark.parametrize("value", [0, 1])
def test_search_that_never_changes_decision_raises(value, guess):
    with pytest.raises(dcc.SearchTimeOut):
        dcc.find_trip(lambda code, fine: value, guess)


@pytest.mark.parametrize("value", [2, -1, None, 0.5, "1"])
def test_decision_that_is_not_a_bit_raises(value):
    with pytest.raises(ValueError):
        dcc.find_trip(lambda code, fine: value)


@pytest.mark.parametrize("guess", [-1, 64])
def test_guess_outside_the_codes_raises(guess):
    with pytest.raises(ValueError):
        dcc.find_trip(threshold(20.5), guess)


def test_bisection_takes_at_most_seven_decisions_with_no_guess():
    counts = [len(dcc.find_trip(threshold(level + 0.5))[1]) for level in range(63)]
    assert max(counts) <= 8
    assert np.mean(counts) <= 7


def test_coarse_decisions_lie_two_codes_from_the_bracket():
    _, order = dcc.find_trip(threshold(19.5))
    assert order[0] == (31, False)
    assert order[-2:] in ([(19, True), (20, True)], [(20, True), (19, True)])


@pytest.mark.parametrize("coarse_level, fine_level", [(20.5, 19.5), (18.5, 19.5)])
def test_fine_decision_overrules_a_coarse_one(coarse_level, fine_level):
    def decide(code, fine):
        return int(code > (fine_level if fine else coarse_level))
    trip, order = dcc.find_trip(decide)
    assert trip == 19
    assert (19, True) in order and (20, True) in order


# FOUR SEARCHES AND THE TRIM

@pytest.mark.parametrize("zero, offset_mv, trips, trim", [
    (20.9, 0.0, [20, 20, 20, 20], 21),
    (20.47, 6.9, [18, 21, 18, 21], 20),
    (20.47, -6.9, [21, 18, 21, 18], 20),
    (20.47, 10.0, [18, 22, 17, 22], 21),
    (20.47, -10.0, [22, 18, 22, 17], 21),
    (10.47, 6.9, [8, 11, 8, 11], 10),
])
def test_trips_and_trim_of_the_dcc_note(zero, offset_mv, trips, trim):
    found, log = dcc.search_trips(loop(zero, offset_mv / MV_PER_LSB))
    assert found == trips
    assert dcc.trim_code(found) == trim
    assert [entry[:2] for entry in log][0] == (0, 0)
    searches = [entry[:2] for entry in log]
    assert searches == sorted(searches, key=dcc.SEARCHES.index)


def test_trim_stays_within_three_quarters_of_an_lsb():
    for zero in np.linspace(4.03, 58.97, 41):
        for offset in (-2.7, -1.1, 0.0, 0.6, 2.3):
            trips, _ = dcc.search_trips(loop(zero, offset))
            assert abs(dcc.trim_code(trips) - zero) <= 0.75 + 1e-9


def test_about_sixteen_decisions():
    counts = []
    for zero in np.linspace(4.1, 20.9, 29):
        for offset in (-1.5, -0.5, 0.5, 1.5):
            counts.append(len(dcc.search_trips(loop(zero, offset))[1]))
    assert np.mean(counts) <= 17
    assert max(counts) <= 22


@pytest.mark.parametrize("first_guess", [0, 10, 31, 63])
def test_first_guess_gives_the_same_trips(first_guess):
    for zero in np.linspace(4.03, 58.97, 23):
        for offset in (-2.7, 0.0, 1.3):
            decide = loop(zero, offset)
            assert dcc.search_trips(decide, first_guess)[0] == dcc.search_trips(decide)[0]


def test_first_guess_near_the_zero_saves_decisions():
    guessed, bisected = [], []
    for zero in np.linspace(8.1, 11.9, 20):
        for offset in (-1.5, -0.5, 0.5, 1.5):
            guessed.append(len(dcc.search_trips(loop(zero, offset), 10)[1]))
            bisected.append(len(dcc.search_trips(loop(zero, offset))[1]))
    assert np.mean(guessed) <= np.mean(bisected) - 2
    assert dcc.search_trips(loop(10.5, 0.0), 10)[1][0] == (0, 0, 10, True)


# THRESHOLD ESTIMATES FROM THE SENSOR OUTPUT

def sensor(zero, front, back, comparator, half_step=0.5, slope=3.3e-3):
    """decide(code, chop, half, fine) and the sensor output at the last decision, offsets in LSB.

    front lies ahead of the chop swap and back behind it; comparator is the
    comparator's own offset, which the output does not show.
    """
    last = {}

    def decide(code, chop, half, fine):
        sign = 1 - 2 * chop
        output = slope * (sign * (code - zero + half_step * half + front) + back)
        last["output"] = output
        return int(output > slope * comparator) ^ chop

    return decide, lambda: last["output"]


def test_estimate_finds_the_pair_in_three_decisions():
    calls = []
    trip, order = dcc.find_trip(threshold(10.3, calls), 30, hint=lambda: 10.6)
    assert trip == 10
    assert order == [(30, True), (11, True), (10, True)]
    trip, order = dcc.find_trip(threshold(40.3), 30, hint=lambda: 40.6)
    assert trip == 40 and order == [(30, True), (40, True), (41, True)]


@pytest.mark.parametrize("level, estimate, order", [(9.5, 10.2, [9, 10]), (10.5, 10.2, [9, 10, 11]),
                                                    (8.5, 8.7, [10, 9, 8]), (8.5, 9.4, [10, 9, 8])])
def test_code_nearer_the_guess_goes_first(level, estimate, order):
    trip, decided = dcc.find_trip(threshold(level), 9 if estimate > 10 else 10, hint=lambda: estimate)
    assert trip == math.floor(level) and [code for code, _ in decided] == order


@pytest.mark.parametrize("estimate", [None, math.nan, 40.2, 20.2, 0.4, 62.9, -5.0, 99.0])
def test_poor_estimate_gives_the_same_trip(estimate):
    for level in (3.2, 10.3, 29.5, 30.5, 57.9):
        for guess in (0, 10, 30, 63):
            assert dcc.find_trip(threshold(level), guess, hint=lambda: estimate)[0] == math.floor(level)


@pytest.mark.parametrize("level, guess, estimate, order", [(14.5, 5, 15.4, [5, 15, 14]),
                                                           (12.5, 5, 15.4, [5, 15, 14, 12, 13, 12]),
                                                           (16.5, 25, 15.4, [25, 16, 17])])
def test_decision_against_the_estimate_steps_out_from_it(level, guess, estimate, order):
    trip, decided = dcc.find_trip(threshold(level), guess, hint=lambda: estimate)
    assert trip == math.floor(level) and [code for code, _ in decided] == order


def test_estimate_on_the_wrong_side_of_the_guess_is_not_tried():
    for level, estimate in ((31.5, 12.0), (20.5, 40.0)):
        trip, order = dcc.find_trip(threshold(level), 30, hint=lambda: estimate)
        assert (trip, order) == dcc.find_trip(threshold(level), 30)


@pytest.mark.parametrize("front, back, comparator", [(0.0, 0.0, 0.0), (0.8, -0.3, 2.1), (-1.2, 1.7, -6.9),
                                                     (0.3, 4.2, 3.3), (0.0, -2.6, -0.4)])
def test_sensor_output_gives_the_same_trips_with_fewer_decisions(front, back, comparator):
    plain_counts, read_counts = [], []
    for zero in np.linspace(10.03, 50.97, 21):
        decide, reading = sensor(zero, front, back, comparator)
        plain, plain_log = dcc.search_trips(decide, 32)
        found, log = dcc.search_trips(decide, 32, reading, 3.3e-3)
        assert found == plain
        assert dcc.search_trips(decide, 32, reading, 6.6e-3)[0] == plain
        assert dcc.search_trips(decide, 32, lambda: -reading(), 3.3e-3)[0] == plain
        plain_counts.append(len(plain_log))
        read_counts.append(len(log))
    assert max(read_counts) < max(plain_counts)
    assert np.mean(read_counts) <= np.mean(plain_counts) - 3


def test_thresholds_of_the_sensor_model():
    decide, _ = sensor(20.47, 0.5, 1.0, 2.5)
    assert dcc.search_trips(decide, 20)[0] == [math.floor(20.47 - 0.5 + 1.5), math.floor(20.47 - 0.5 - 1.5),
                                                math.floor(20.47 - 1.0 + 1.5), math.floor(20.47 - 1.0 - 1.5)]


@pytest.mark.parametrize("slope", [None, 0.0, -3.3e-3])
def test_reading_without_a_positive_slope_raises(slope):
    decide, reading = sensor(20.47, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        dcc.search_trips(decide, 20, reading, slope)


@pytest.mark.parametrize("duty_error, code", [(0.08, 10), (-0.08, 53), (0.0, 32), (0.0038, 31), (-0.0038, 33),
                                              (0.5, 0), (-0.5, 63)])
def test_expected_code(duty_error, code):
    assert dcc.expected_code(duty_error) == code


@pytest.mark.parametrize("duty_error", [math.nan, math.inf])
def test_expected_code_of_no_number_raises(duty_error):
    with pytest.raises(ValueError):
        dcc.expected_code(duty_error)


@pytest.mark.parametrize("zero", [-3.0, 70.0])
def test_duty_error_beyond_the_range_times_out(zero):
    with pytest.raises(dcc.SearchTimeOut):
        dcc.search_trips(loop(zero, 0.3))


@pytest.mark.parametrize("trips, trim", [([8, 11, 8, 11], 10), ([0, 0, 0, 0], 1), ([62, 62, 62, 62], 63),
                                         ([20, 21, 20, 21], 21), ([19, 20, 19, 20], 20)])
def test_trim_rule(trips, trim):
    assert dcc.trim_code(trips) == trim


@pytest.mark.parametrize("trips", [[8, 11, 8], [8, 11, 8, 11, 9], [63, 0, 0, 0], [-1, 3, 3, 3], [2.5, 3, 3, 3],
                                   [True, 3, 3, 3], ["8", 11, 8, 11]])
def test_garbled_trips_raise(trips):
    with pytest.raises(ValueError):
        dcc.trim_code(trips)


@pytest.mark.parametrize("trips, margin", [([8, 11, 8, 11], 8), ([55, 56, 55, 55], 6), ([0, 9, 0, 9], 0),
                                           ([53, 62, 53, 62], 0), ([3, 60, 30, 30], 2), ([60, 3, 30, 30], 2),
                                           ([4, 57, 31, 31], 4), ([31, 31, 31, 31], 31), ([1, 61, 1, 61], 1)])
def test_trip_margin(trips, margin):
    assert dcc.trip_margin(trips) == margin


@pytest.mark.parametrize("trips", [[8, 11, 8], [], [8, 11, 8, None], [8, 11, 8, 63], [8, 11, 8, -1],
                                   [8, 11, 8, 11, 9], [8.0, 11, 8, 11]])
def test_trip_margin_of_missing_or_garbled_trips_raises(trips):
    with pytest.raises(ValueError):
        dcc.trip_margin(trips)


# MINUS EIGHT PERCENT

def test_first_guess_at_minus_eight_percent_finds_the_trips():
    for zero in (54.6, 56.0, 56.8):
        for front, back, comparator in ((0.0, 0.0, 0.0), (0.4, -1.1, 2.6), (-0.7, 2.2, -3.1)):
            decide, reading = sensor(zero, front, back, comparator, slope=2.55e-3)
            plain, _ = dcc.search_trips(decide)
            found, log = dcc.search_trips(decide, dcc.expected_code(-0.08), reading, 2.55e-3)
            assert found == plain
            assert log[0][2] == 53


def test_sensor_output_rises_with_the_code_at_both_ends():
    for zero in (8.0, 56.0):
        decide, reading = sensor(zero, 0.0, 0.0, 0.0)
        outputs = []
        for code in (zero - 3, zero + 3):
            decide(int(code), 0, 0, True)
            outputs.append(reading())
        assert outputs[1] > outputs[0]


@pytest.mark.parametrize("zero, offset", [(63.2, 0.0), (58.0, 5.2), (58.0, -5.2), (62.7, 0.4)])
def test_search_past_code_sixty_two_times_out_at_sixty_three(zero, offset):
    calls = []

    def decide(code, chop, half, fine):
        calls.append((code, chop, half))
        return loop(zero, offset)(code, chop, half, fine)

    with pytest.raises(dcc.SearchTimeOut, match="0 at code 63"):
        dcc.search_trips(decide, dcc.expected_code(-0.08))
    code, chop, half = calls[-1]
    assert loop(zero, offset)(63, chop, half, True) == 0


def test_trip_at_sixty_two_is_valid_at_minus_eight_percent():
    trips, _ = dcc.search_trips(loop(58.2, 4.6), dcc.expected_code(-0.08))
    assert trips == [53, 62, 53, 62]
    assert dcc.trip_margin(trips) == 0


# SETTLE

@pytest.mark.parametrize("jump, fine, expected", [(1, True, math.log(20)), (4, True, math.log(80)),
                                                   (4, False, math.log(5)), (64, False, math.log(80))])
def test_settle_of_one_section_known_answer(monkeypatch, jump, fine, expected):
    monkeypatch.setitem(dcc.SENSOR_TAUS, "tt", (10e-9,))
    assert dcc.settle_time(jump, "tt", fine) == pytest.approx(expected * 10e-9, rel=1e-6)


def test_settle_of_equal_sections_known_answer(monkeypatch):
    monkeypatch.setitem(dcc.SENSOR_TAUS, "tt", (4e-9, 4e-9))
    settle = dcc.settle_time(1, "tt")
    assert math.exp(-settle / 4e-9) * (1 + settle / 4e-9) == pytest.approx(0.05, rel=1e-6)


def test_settle_follows_the_corners():
    waits = [dcc.settle_time(1, corner) for corner in ("fast", "tt", "slow")]
    assert waits == sorted(waits)


def test_settle_grows_with_the_jump_and_coarse_is_shorter():
    times = [dcc.settle_time(jump, "tt") for jump in (1, 2, 4, 16, 64)]
    assert times == sorted(times) and times[0] < times[-1]
    assert dcc.settle_time(16, "tt", fine=False) < dcc.settle_time(16, "tt")


@pytest.mark.parametrize("jump, corner", [(0, "tt"), (-2, "tt"), (3, "typical"), (1, "")])
def test_settle_rejects_bad_input(jump, corner):
    with pytest.raises(ValueError):
        dcc.settle_time(jump, corner)


# DECISIONS

def word_clock(vdd=1.2, edges=(10e-9, 20e-9, 30e-9)):
    corners_t, corners_v = [0.0], [0.0]
    for rise in edges:
        corners_t += [rise - 25e-12, rise + 25e-12, rise + 5e-9 - 25e-12, rise + 5e-9 + 25e-12]
        corners_v += [0.0, vdd, vdd, 0.0]
    corners_t.append(40e-9)
    corners_v.append(0.0)
    t = np.union1d(corners_t, np.arange(0, 40e-9, 20e-12))
    return t, np.interp(t, corners_t, corners_v)


def test_rising_edge_of_the_word_clock():
    t, clk = word_clock()
    assert dcc.rising_edge(t, clk, 20.3e-9, 1e-9, 1.2) == pytest.approx(20e-9, abs=1e-12)


@pytest.mark.parametrize("near, window", [(15e-9, 1e-9), (20e-9, 12e-9), (25.0e-9, 1e-9)])
def test_no_single_rising_edge_raises(near, window):
    t, clk = word_clock()
    with pytest.raises(ValueError):
        dcc.rising_edge(t, clk, near, window, 1.2)


def test_read_q():
    t = np.linspace(0, 10e-9, 101)
    q = np.where(t < 5e-9, 0.01, 1.19)
    assert dcc.read_q(t, q, 2e-9, 1.2) == 0
    assert dcc.read_q(t, q, 8e-9, 1.2) == 1
    with pytest.raises(ValueError, match="between the rails"):
        dcc.read_q(t, np.full_like(t, 0.6), 2e-9, 1.2)
    with pytest.raises(ValueError, match="outside"):
        dcc.read_q(t, q, 12e-9, 1.2)
    bad = q.copy()
    bad[3] = np.inf
    with pytest.raises(ValueError):
        dcc.read_q(t, bad, 2e-9, 1.2)


# SIMULATOR

@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.sp").write_text("rc step\nv1 a 0 dc 0\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n\n.end\n")
    simulator = dcc.Ngspice(folder / "rc.log")
    simulator.command(f"source {folder / 'rc.sp'}")
    return simulator


def test_altered_source_takes_effect_on_resume(spice):
    spice.run_until(2e-9, first=True)
    assert spice.vector("v(b)")[-1] == pytest.approx(0.0, abs=1e-9)
    spice.command("alter v1 dc = 1")
    spice.run_until(4e-9, first=False)
    t, b = spice.vector("time"), spice.vector("v(b)")
    assert np.interp(3e-9, t, b) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert np.interp(1.9e-9, t, b) == pytest.approx(0.0, abs=1e-9)


def test_unknown_vector_raises(spice):
    with pytest.raises(dcc.SimulationError):
        spice.vector("v(nowhere)")


def test_missing_deck_raises(spice, tmp_path):
    with pytest.raises(dcc.SimulationError):
        spice.command(f"source {tmp_path / 'missing.sp'}")


# COMPARATOR CLOCK

def pulse_wave(line, stop, grid=5e-12):
    """Waveform of a 'v... pulse(v1 v2 delay rise fall width period)' line up to stop."""
    units = {"n": 1e-9, "p": 1e-12}
    items = line.split("pulse(")[1].rstrip(")").split()
    low, high = float(items[0]), float(items[1])
    delay, rise, fall, width, period = [float(item[:-1]) * units[item[-1]] for item in items[2:]]
    t = np.arange(0, stop, grid)
    phase = np.mod(t - delay, period)
    corners_t = [0.0, rise, rise + width, rise + width + fall, period]
    level = np.interp(phase, corners_t, [0.0, 1.0, 1.0, 0.0, 0.0])
    return t, np.where(t < delay, low, low + (high - low) * level)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_comparator_clock_has_the_divider_timing(corner):
    phase, high, rise, fall = dcc.CLK100[corner]
    t, clk = pulse_wave(dcc.comparator_clock(corner, 1.2, PERIOD), 60e-9, grid=1e-12)
    times, directions = measure.crossings(t, clk - 0.6, 0, 55e-9)
    rises, falls = times[directions > 0], times[directions < 0]
    assert rises == pytest.approx(phase + 4 * PERIOD * np.arange(rises.size), abs=2e-12)
    assert rises.size == 5
    assert falls - rises[:falls.size] == pytest.approx(np.full(falls.size, high), abs=2e-12)
    assert clk.max() == pytest.approx(1.2) and clk.min() == pytest.approx(0.0)


def test_comparator_clock_edges_known_answer(monkeypatch):
    monkeypatch.setitem(dcc.CLK100, "tt", (3e-9, 5e-9, 200e-12, 100e-12))
    t, clk = pulse_wave(dcc.comparator_clock("tt", 1.0, PERIOD), 20e-9, grid=1e-12)
    assert np.interp(3.1e-9, t, clk) == pytest.approx(1.0, abs=0.01)
    assert np.interp(2.95e-9, t, clk) == pytest.approx(0.25, abs=0.01)
    assert np.interp(8.025e-9, t, clk) == pytest.approx(0.25, abs=0.01)
    assert np.interp(13e-9, t, clk) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("timing", [(0.05e-9, 5e-9, 200e-12, 200e-12), (6e-9, 9.95e-9, 200e-12, 200e-12),
                                    (12e-9, 5e-9, 200e-12, 200e-12)])
def test_comparator_clock_outside_a_word_period_raises(monkeypatch, timing):
    monkeypatch.setitem(dcc.CLK100, "tt", timing)
    with pytest.raises(ValueError):
        dcc.comparator_clock("tt", 1.2, PERIOD)


def test_comparator_clock_of_unknown_corner_raises():
    with pytest.raises(ValueError):
        dcc.comparator_clock("typical", 1.2, PERIOD)


@pytest.mark.parametrize("ready, edge", [(77e-9, 79.059e-9), (79.059e-9, 79.059e-9), (79.06e-9, 89.059e-9),
                                         (0.0, 9.059e-9), (132.5e-9, 139.059e-9)])
def test_next_edge(ready, edge):
    assert dcc.next_edge(ready, 9.059e-9, 10e-9) == pytest.approx(edge, abs=1e-15)


def test_next_edge_of_no_period_raises():
    with pytest.raises(ValueError):
        dcc.next_edge(77e-9, 9e-9, 0.0)


# BIAS OUTPUTS

def test_read_levels_known_answer():
    text = "v(vbn_clk) = 5.638377e-01\nv(vbn_data) = 5.169271e-06\n"
    assert dcc.read_levels(text) == {"vbn_clk": pytest.approx(0.5638377), "vbn_data": pytest.approx(5.169271e-06)}
    swapped = "v(vbn_data) = 5.637e-01\n\nv(vbn_clk) = 5.638377e-01\n"
    assert dcc.read_levels(swapped) == {"vbn_clk": pytest.approx(0.5638377), "vbn_data": pytest.approx(0.5637)}


@pytest.mark.parametrize("text", ["", "v(vbn_clk) = 5.638377e-01\n", "v(vbn_clk) = 0.56\nv(vbn_data) = nan\n",
                                  "v(vbn_clk) = 0.56\nv(vbn_data) = 0.5x\n", "v(vbn_clk) = 0.56\nv(vbn_data) 0.5\n",
                                  "v(vbn_clk) = 0.56\nv(vbn_clk) = 0.56\nv(vbn_data) = 0.5\n",
                                  "Error: no such vector\nv(vbn_clk) = 0.56\nv(vbn_data) = 0.5\n"])
def test_garbled_levels_raise(text):
    with pytest.raises(ValueError):
        dcc.read_levels(text)


def test_check_levels():
    low, high = {"vbn_clk": 0.564, "vbn_data": 5e-6}, {"vbn_clk": 0.564, "vbn_data": 0.563}
    dcc.check_levels(low, high, 1.2)
    for bad_low, bad_high in [(high, low), (low, low), (high, high), ({"vbn_clk": 0.0, "vbn_data": 0.0}, high),
                              (low, {"vbn_clk": 1.3, "vbn_data": 0.563}), (low, {"vbn_clk": 0.05, "vbn_data": 0.56}),
                              ({"vbn_clk": 0.564, "vbn_data": -0.01}, high)]:
        with pytest.raises(ValueError):
            dcc.check_levels(bad_low, bad_high, 1.2)


# DECKS

SETTINGS = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2, "vhv": 4.0, "duty_error": 0.08,
            "bitrate_gbps": 0.8}
LEVELS = {"vbn_clk": 0.5638, "vbn_data": 5e-6}


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_decks_list_the_blocks_in_the_order_of_the_whole_bench():
    search = instances(dcc.deck(SETTINGS, "tt", 10, PERIOD, LEVELS, (1643, 1268)))
    whole = instances(dcc.bias_deck(SETTINGS, 10, PERIOD))
    assert whole == ["xbias", "xdcc", "xclkbuf", "xclkdiv", "xmux_main", "xmux_post", "xsense", "xcompare"]
    kept = [name for name in search if not name.startswith(("xbias_draw", "xdivider_draw"))]
    assert kept == ["xdcc", "xclkbuf", "xfront", "xmux_main", "xmux_post", "xsense", "xcompare", "xrclk", "xcclk",
                    "xcdata"]
    assert search.index("xdcc") > max(index for index, name in enumerate(search) if name.startswith("xbias_draw"))
    divider = [index for index, name in enumerate(search) if name.startswith("xdivider_draw")]
    assert search.index("xfront") < min(divider) and max(divider) < search.index("xmux_main")


def test_search_deck_drives_the_bias_outputs_and_clk100():
    text = dcc.deck(SETTINGS, "slow", 10, PERIOD, LEVELS, (1643, 1268))
    assert "vbias_clk bias_clk 0 dc 0.563800" in text
    assert "vbias_data bias_data 0 dc 0.000005" in text
    assert dcc.comparator_clock("slow", 1.2, PERIOD) in text
    assert "xfront clkp clkn clk400c vbn_clk vdd 0 clkdiv_front" in text
    assert "vdrv_en" not in text and "iref" not in text


# MISMATCH DRAWS

NETLIST = """.subckt leaf a b vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u m={2*n} ; comment sg13_lv_pmos
xc a vss cap_cmim w=5u l=5u
r1 a b 1k
.ends leaf
.subckt top a b vss
xr a b vss rppd w=1u l=10u
xl1 a b vss leaf
xl2 a b vss leaf n=3
xh a b vss vss sg13_hv_pmos w=1u l=0.45u
.ends top
"""


def drawn(text):
    """Numbers that the stand-in instances in text draw, from their subcircuit names."""
    return sum(int(line.split("dcc_draws")[1]) for line in text.splitlines() if line.startswith("x"))


def test_mismatch_draws_known_answer():
    cells = draws.subcircuits(NETLIST)
    assert draws.mismatch_draws(cells, "leaf") == 24 + 2
    assert draws.mismatch_draws(cells, "top") == 3 + 2 * 26 + 24


def test_mismatch_draws_of_an_unknown_device_or_cell_raise():
    cells = draws.subcircuits(NETLIST.replace("cap_cmim", "cap_nokit"))
    with pytest.raises(ValueError, match="cap_nokit"):
        draws.mismatch_draws(cells, "top")
    with pytest.raises(ValueError, match="no subcircuit"):
        draws.mismatch_draws(draws.subcircuits(NETLIST), "bias")


def test_left_out_draws_subtract_the_front():
    text = NETLIST + ".subckt clkdiv_front a vss\nxl a a vss leaf\n.ends\n"
    text += ".subckt clkdiv a vss\nxf a vss clkdiv_front\nxt a a vss top\n.ends\n"
    text += ".subckt bias a vss\nxt a a vss top\nxc a vss cap_cmim w=1u l=1u\n.ends\n"
    assert dcc.left_out_draws(text) == (79 + 2, 79)


@pytest.mark.parametrize("count", [0, 1, 9, 10, 49, 50, 1643, 1268])
def test_stand_ins_draw_the_count(count):
    assert drawn(draws.draw_stand_ins("bias_draw", count)) == count


def test_stand_in_cells_draw_their_size():
    text = draws.draw_cells()
    for size in draws.DRAW_BLOCKS:
        body = text.split(f".subckt dcc_draws{size} node")[1].split(".ends")[0]
        assert body.count("agauss(0, 1, 1)") == size
        assert all(f"draw{index}" in body.split("rdraw")[1] for index in range(size))


def test_negative_draws_raise():
    with pytest.raises(ValueError):
        draws.draw_stand_ins("bias_draw", -1)


def test_bias_deck_reads_both_enable_levels():
    text = dcc.bias_deck(SETTINGS, 10, PERIOD)
    control = text.split(".control")[1]
    assert control.index("bias_low.txt") < control.index("alter vdrv_en dc = 1.2") < control.index("bias_high.txt")
    assert "set num_threads=1" in control


def test_bias_levels_of_a_deck_that_fails_raise(tmp_path):
    settings = dict(SETTINGS, header=str(tmp_path / "missing_header.spice"), netlist=str(tmp_path / "missing.spice"))
    with pytest.raises(RuntimeError, match="ngspice failed on bias"):
        dcc.bias_levels(settings, 10, PERIOD, tmp_path)


# FIRST DECISION

def test_first_decision_waits_for_the_range_loop():
    assert dcc.ready_time(0.0, 0.0, 77e-9) == pytest.approx(200e-9)
    assert dcc.ready_time(0.0, 0.0, 250e-9) == pytest.approx(250e-9)


def test_later_decisions_wait_for_the_sensor_alone():
    assert dcc.ready_time(300e-9, 300e-9, 41e-9) == pytest.approx(341e-9)
    assert dcc.ready_time(400e-9, 300e-9, 41e-9) == pytest.approx(400e-9)


@pytest.mark.parametrize("now, changed_at, settle", [(float("nan"), 0.0, 1e-9), (0.0, float("inf"), 1e-9),
                                                     (0.0, 0.0, -1e-9)])
def test_ready_time_rejects_bad_input(now, changed_at, settle):
    with pytest.raises(ValueError):
        dcc.ready_time(now, changed_at, settle)
