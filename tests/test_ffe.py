import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import ffe  # noqa: E402

UI = ffe.UI
EDGE = 100e-12


def waveform(levels, edge=EDGE, start=0.4e-9):
    """Bit i holds levels[i] from start + i UI, with linear edges centred on the boundaries."""
    corners_t, corners_v = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = start + index * UI
            corners_t += [boundary - edge / 2, boundary + edge / 2]
            corners_v += [levels[index - 1], levels[index]]
    corners_t.append(start + len(levels) * UI)
    corners_v.append(levels[-1])
    t = np.union1d(corners_t, np.arange(0, corners_t[-1], UI / 50))
    return t, np.interp(t, corners_t, corners_v)


def emphasised(bits, main, post):
    """Level of each bit with a post tap that subtracts the previous bit."""
    signs = [2 * bit - 1 for bit in bits]
    return [main * sign - post * previous for sign, previous in zip(signs, [signs[0]] + signs[:-1])]


PATTERN = [0] * 9 + [1] * 8 + [0] * 8 + [1] * 3


def write_wrdata(path, t, v, rows=None):
    lines = [" time            vmod"]
    lines += [f" {time: .8e}  {value: .8e} " for time, value in zip(t, v)]
    if rows is not None:
        lines += rows
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS

def test_deemphasis_ratio():
    assert ffe.deemphasis_db(2.0, -1.0) == pytest.approx(6.0206, abs=1e-4)
    assert ffe.deemphasis_db(-2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert ffe.deemphasis_db(1.0, -2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("levels", [(2.0, 1.0), (-2.0, -1.0), (2.0, 0.0), (0.0, -1.0), (math.nan, -1.0)])
def test_deemphasis_needs_opposite_signs(levels):
    with pytest.raises(ValueError):
        ffe.deemphasis_db(*levels)


def test_transition_twice_the_run():
    t, v = waveform(emphasised(PATTERN, 1.5, 0.5))
    found = ffe.transitions(t, v)
    assert [item.rising for item in found] == [False, True]
    for item in found:
        assert item.deemph_db == pytest.approx(6.0206, abs=1e-3)
        assert abs(item.run_level) == pytest.approx(1.0, abs=1e-6)
    result = ffe.code_result(found)
    assert result.deemph_db == pytest.approx(6.0206, abs=1e-3)


def test_no_tap_reads_zero():
    t, v = waveform(emphasised(PATTERN, 1.0, 0.0))
    assert ffe.code_result(ffe.transitions(t, v)).deemph_db == pytest.approx(0.0, abs=1e-9)


def test_added_tap_reads_negative():
    t, v = waveform(emphasised(PATTERN, 1.0, -0.4))
    result = ffe.code_result(ffe.transitions(t, v))
    assert result.deemph_db == pytest.approx(20 * math.log10(0.6 / 1.4), abs=1e-3)


def test_polarities_kept_apart():
    levels = [-1.0] * 9 + [2.0] + [1.0] * 7 + [-1.5] + [-1.0] * 7 + [2.0] * 3
    t, v = waveform(levels)
    result = ffe.code_result(ffe.transitions(t, v))
    assert result.falling_db == pytest.approx(20 * math.log10(1.5), abs=1e-3)
    assert result.rising_db == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert result.deemph_db == pytest.approx((result.falling_db + result.rising_db) / 2)

    inverted = ffe.code_result(ffe.transitions(t, -v))
    assert inverted.rising_db == pytest.approx(result.falling_db)
    assert inverted.falling_db == pytest.approx(result.rising_db)


def test_eighth_bit_of_a_longer_run():
    levels = [-1.0] * 9 + [2.0] + [1.0] * 7 + [0.8] * 4 + [-2.0] + [-1.0] * 7 + [2.0] * 2
    t, v = waveform(levels)
    falling = ffe.transitions(t, v)[0]
    assert falling.run_level == pytest.approx(1.0, abs=1e-6)
    assert falling.deemph_db == pytest.approx(6.0206, abs=1e-3)


# BAD WAVEFORMS

def test_short_run_raises():
    t, v = waveform(emphasised([0] * 9 + [1] * 8 + [0] * 5 + [1] * 3, 1.5, 0.5))
    with pytest.raises(ValueError, match="shorter than 8 bits"):
        ffe.transitions(t, v)


def test_one_polarity_raises():
    t, v = waveform(emphasised([0] * 9 + [1] * 8 + [0] * 3, 1.5, 0.5))
    with pytest.raises(ValueError, match="one of each"):
        ffe.code_result(ffe.transitions(t, v))


def test_no_crossing_raises():
    t, v = waveform([-1.0] * 20)
    with pytest.raises(ValueError, match="zero crossings"):
        ffe.transitions(t, v)


def test_waveform_ending_early_raises():
    t, v = waveform(emphasised(PATTERN, 1.5, 0.5))
    keep = t < 0.4e-9 + 25.3 * UI
    with pytest.raises(ValueError, match="ends before"):
        ffe.transitions(t[keep], v[keep])


# MONOTONIC STEPS

@pytest.mark.parametrize("values, steps", [
    ([0.0, 0.7, 1.4, 2.1], 3),
    ([0.0, 0.7, 0.7, 2.1], 1),
    ([0.0, -0.1, 1.4, 2.1], 0),
    ([0.0, 0.7, 1.4, 1.2, 3.0, 4.0], 2),
    ([0.0], 0),
])
def test_monotonic_steps(values, steps):
    assert ffe.monotonic_steps(values) == steps


def test_monotonic_steps_rejects_nan():
    with pytest.raises(ValueError):
        ffe.monotonic_steps([0.0, math.nan, 1.0])


# FILES AND FIGURES

def write_codes(folder, posts):
    for code, post in enumerate(posts):
        t, v = waveform(emphasised(PATTERN, 1.0, post))
        write_wrdata(folder / f"ffe_code{code}.dat", t, v)


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_main_figures(tmp_path, monkeypatch, capsys):
    posts = [code / 25 for code in ffe.CODES]
    write_codes(tmp_path, posts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ffe.main()
    figures = figures_of(capsys.readouterr().out)

    for code, post in zip(ffe.CODES, posts):
        expected = 20 * math.log10((1 + post) / (1 - post))
        assert figures[f"deemph_code{code}_db"] == pytest.approx(expected, abs=0.002)
    assert figures["deemph_code0_db"] == 0.0
    assert figures["deemph_max_db"] == pytest.approx(7.360, abs=0.002)
    assert figures["monotonic_steps"] == 10


def test_main_takes_the_highest_code(tmp_path, monkeypatch, capsys):
    posts = [code / 25 for code in ffe.CODES]
    posts[6] = posts[5]
    posts[10] = posts[8]
    write_codes(tmp_path, posts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ffe.main()
    figures = figures_of(capsys.readouterr().out)
    assert figures["deemph_max_db"] == pytest.approx(figures["deemph_code8_db"])
    assert figures["monotonic_steps"] == 5


def test_main_missing_code_raises(tmp_path, monkeypatch):
    write_codes(tmp_path, [code / 25 for code in range(10)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no such file"):
        ffe.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        ffe.main()


@pytest.mark.parametrize("row", [" 4.0e-08 nan", " 4.0e-08 1.0 2.0", " 4.0e-08 l.0", " 1.0e-09 1.0"])
def test_garbled_file_raises(tmp_path, row):
    t, v = waveform(emphasised(PATTERN, 1.0, 0.2))
    write_wrdata(tmp_path / "ffe_code3.dat", t, v, rows=[row])
    with pytest.raises(ValueError):
        ffe.read_code(tmp_path, 3)
