import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import mux_skew  # noqa: E402

PERIOD = mux_skew.PERIOD
EDGE = 100e-12
DELAY = 0.2e-9
FIRST_RISE = 1.175e-9      # the deck's clock
SWITCH = 21.5e-9           # pattern changes between the two windows


def square(boundaries, levels, amplitude, stop=42e-9, edge=EDGE):
    """Level levels[i] from boundaries[i], with linear edges centred on each change of level."""
    corners_t, corners_v = [0.0], [amplitude * (2 * levels[0] - 1)]
    for when, before, after in zip(boundaries[1:], levels[:-1], levels[1:]):
        if before != after:
            corners_t += [when - edge / 2, when + edge / 2]
            corners_v += [amplitude * (2 * before - 1), amplitude * (2 * after - 1)]
    corners_t.append(stop)
    corners_v.append(corners_v[-1])
    t = np.arange(0, stop, 5e-12)  # one grid for every signal; a crossing on a linear edge reads exactly
    return t, np.interp(t, corners_t, corners_v)


def clock(high_minus_low=0.0):
    rises = FIRST_RISE + PERIOD * np.arange(17)
    boundaries, levels = [0.0], [0]
    for rise in rises:
        boundaries += [rise, rise + PERIOD / 2 + high_minus_low / 2]
        levels += [1, 0]
    return square(boundaries, levels, 0.325)


def data(skew, ones, even_high_first=True, pins=0.0):
    """A path whose even UI is longer by skew and whose ones are longer by ones, 1010 then 0101 after SWITCH.

    The even UI starts with each clock rise plus DELAY; pins is the clock's
    own high-low difference, which the path follows.
    """
    boundaries, levels = [0.0], [int(not even_high_first)]
    for index in range(17):
        start = FIRST_RISE + DELAY + index * PERIOD
        even_bit = int(even_high_first) if start < SWITCH else int(not even_high_first)
        even_ui = PERIOD / 2 + (skew + pins) / 2 + (ones / 2 if even_bit else -ones / 2)
        boundaries += [start, start + even_ui]
        levels += [even_bit, 1 - even_bit]
    return square(boundaries, levels, 0.3)


# READINGS OF BOTH PHASES

@pytest.mark.parametrize("readings", [[(3.0, True), (1.0, False)], [(1.0, False), (3.0, True)]])
def test_split_known_answer_in_both_orders(readings):
    assert mux_skew.split(readings) == pytest.approx((2.0, 1.0, 3.0))


def test_split_signs():
    assert mux_skew.split([(-3.0, True), (-1.0, False)]) == pytest.approx((-2.0, -1.0, 3.0))
    assert mux_skew.split([(1.0, True), (3.0, False)]) == pytest.approx((2.0, -1.0, 3.0))


@pytest.mark.parametrize("readings", [[(1.0, True)], [(1.0, True), (2.0, True)], [(1.0, True), (math.nan, False)],
                                      [(1.0, True), (2.0, False), (3.0, True)], []])
def test_split_rejects_bad_readings(readings):
    with pytest.raises(ValueError):
        mux_skew.split(readings)


# ONE PATH

@pytest.mark.parametrize("even_high_first", [True, False])
@pytest.mark.parametrize("skew, ones", [(6e-12, 2e-12), (-6e-12, 2e-12), (2e-12, -6e-12)])
def test_path_known_answer(skew, ones, even_high_first):
    t, path = data(skew, ones, even_high_first)
    _, reference = clock()
    figures = mux_skew.path_figures(t, path, reference, even_high_first)
    assert figures["even_minus_odd_ps"] == pytest.approx(skew, abs=0.05e-12)
    assert figures["ones_minus_zeros_ps"] == pytest.approx(ones, abs=0.05e-12)
    assert figures["worst_ps"] == pytest.approx(abs(skew) + abs(ones), abs=0.05e-12)


def test_clock_skew_at_the_pins_is_taken_off():
    t, path = data(6e-12, 2e-12, pins=4e-12)
    _, reference = clock(4e-12)
    figures = mux_skew.path_figures(t, path, reference, True)
    assert figures["even_minus_odd_ps"] == pytest.approx(6e-12, abs=0.05e-12)
    assert figures["ones_minus_zeros_ps"] == pytest.approx(2e-12, abs=0.05e-12)


def test_inverted_path_swaps_ones_and_zeros_only():
    t, path = data(6e-12, 2e-12)
    _, reference = clock()
    figures = mux_skew.path_figures(t, -path, reference, False)
    assert figures["even_minus_odd_ps"] == pytest.approx(6e-12, abs=0.05e-12)
    assert figures["ones_minus_zeros_ps"] == pytest.approx(-2e-12, abs=0.05e-12)


def test_wrong_phase_of_the_first_window_reads_the_other_sign():
    t, path = data(6e-12, 2e-12)
    _, reference = clock()
    figures = mux_skew.path_figures(t, path, reference, False)
    assert figures["even_minus_odd_ps"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert figures["ones_minus_zeros_ps"] == pytest.approx(2e-12, abs=0.05e-12)


def test_path_that_stops_toggling_raises():
    t, path = data(6e-12, 2e-12)
    _, reference = clock()
    path = np.where(t > 30e-9, 0.3, path)
    with pytest.raises(ValueError):
        mux_skew.path_figures(t, path, reference, True)


# THE DECK'S WAVEFORM FILE

def write_run(path, columns):
    names = list(columns)
    t = columns[names[0]][0]
    lines = [" time " + " ".join(names)]
    lines += [f"{when:.6e} " + " ".join(f"{columns[name][1][index]:.6e}" for name in names)
              for index, when in enumerate(t)]
    path.write_text("\n".join(lines) + "\n")


def test_run_figures_from_a_file(tmp_path):
    t, reference = clock()
    _, main = data(6e-12, 2e-12, True)
    _, post = data(-3e-12, 1e-12, False)
    write_run(tmp_path / "run.dat", {"vclk": (t, reference), "vmain": (t, main), "vpost": (t, post),
                                    "vmod": (t, main)})
    figures = mux_skew.run_figures(tmp_path / "run.dat")
    assert figures["main_even_minus_odd_ps"] == pytest.approx(6.0, abs=0.1)
    assert figures["post_even_minus_odd_ps"] == pytest.approx(-3.0, abs=0.1)
    assert figures["post_ones_minus_zeros_ps"] == pytest.approx(1.0, abs=0.1)
    assert figures["clock_high_minus_low_1_ps"] == pytest.approx(0.0, abs=0.1)


def test_run_with_a_missing_column_or_file_raises(tmp_path):
    t, reference = clock()
    _, main = data(6e-12, 2e-12)
    write_run(tmp_path / "run.dat", {"vclk": (t, reference), "vmain": (t, main), "vmod": (t, main)})
    with pytest.raises(ValueError, match="vpost"):
        mux_skew.run_figures(tmp_path / "run.dat")
    with pytest.raises(ValueError):
        mux_skew.run_figures(tmp_path / "missing.dat")


# SUMMARY OF THE SAMPLES

NAMES = [f"{path}_{figure}" for path in ("main", "post") for figure in mux_skew.FIGURES]


def write_log(path, values):
    lines = ["ngspice output and other lines", "note: rusage"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    lines.append("cpu_seconds = 42.0")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_deck_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 3870\nTotal analysis time (seconds) = 59.1331\n")
    assert mux_skew.deck_seconds(log) == pytest.approx(59.1331)


@pytest.mark.parametrize("text", ["No. of Data Rows : 3870\n", "Total analysis time (seconds) = 1.0\n" * 2,
                                  "Total analysis time (seconds) = fast\n", "Total analysis time (seconds) = nan\n"])
def test_deck_seconds_missing_or_garbled_raises(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        mux_skew.deck_seconds(log)
    with pytest.raises(ValueError):
        mux_skew.deck_seconds(tmp_path / "missing.log")


def test_summary_of_three_samples(tmp_path):
    logs = []
    for index, main in zip((2, 10, 1), (3.0, 5.0, 1.0)):
        values = {name: 0.5 for name in NAMES}
        values["main_worst_ps"] = main
        logs.append(tmp_path / f"slow_sample_{index}" / "post.log")
        write_log(logs[-1], values)
    text = mux_skew.summary(logs, 3)
    assert "main_worst_ps 3.00 2.00 9.00" in text
    rows = [line.split() for line in text.splitlines()[1:4]]
    assert [row[0] for row in rows] == ["slow_sample_1", "slow_sample_2", "slow_sample_10"]
    assert [row[3] for row in rows] == ["1.00", "3.00", "5.00"]
    assert rows[0][-1] == "42.0"


def test_summary_with_a_sample_short_raises(tmp_path):
    logs = []
    for index in range(3):
        logs.append(tmp_path / f"sample{index}" / "post.log")
        write_log(logs[-1], {name: 1.0 for name in NAMES})
    with pytest.raises(ValueError, match="expected"):
        mux_skew.summary(logs, 4)


@pytest.mark.parametrize("garble", ["missing", "nan", "text", "twice"])
def test_summary_with_a_garbled_sample_raises(tmp_path, garble):
    logs = []
    for index in range(3):
        values = {name: 1.0 for name in NAMES}
        if index == 1:
            if garble == "missing":
                del values["post_worst_ps"]
            elif garble == "nan":
                values["post_worst_ps"] = "nan"
            elif garble == "text":
                values["post_worst_ps"] = "1.0ps"
        logs.append(tmp_path / f"sample{index}" / "post.log")
        write_log(logs[-1], values)
        if index == 1 and garble == "twice":
            with open(logs[-1], "a") as log:
                log.write("post_worst_ps = 2.0\n")
    with pytest.raises(ValueError):
        mux_skew.summary(logs, 3)


def test_summary_of_a_missing_log_raises(tmp_path):
    with pytest.raises(ValueError):
        mux_skew.summary([tmp_path / "a.log", tmp_path / "b.log", tmp_path / "c.log"], 3)
