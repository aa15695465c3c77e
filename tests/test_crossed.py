import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import characterise, crossed  # noqa: E402

PERIOD = 2.5e-9
GRID = 5e-12
EDGE = 60e-12
TIMING = crossed.range_timing()


def clock(duties, start=0.0, stop=None, delay=0.4e-9, level=0.3):
    """Trapezoid clock of +-level; period k rises through 0 at start + delay + k PERIOD and stays high
    for duties(k) of the period."""
    if stop is None:
        stop = start + len(duties) * PERIOD
    t = np.arange(start, stop + GRID / 2, GRID)
    corners_t, corners_v = [start], [-level]
    for k, duty in enumerate(duties):
        rise = start + delay + k * PERIOD
        fall = rise + duty * PERIOD
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [-level, level, level, -level]
    corners_t.append(stop + PERIOD)
    corners_v.append(-level)
    return t, np.interp(t, corners_t, corners_v)


def high_wave(duty_32=0.50, duty_63=0.62, level_32=1e-3, level_63=0.145, half=2.6e-3, tau=5e-9,
              swings=(0.60, 0.58)):
    """Waveforms of the high deck: code 32 up to the middle, code 63 after it."""
    stop = TIMING["high"] + TIMING["tail"]
    periods = int(np.ceil(stop / PERIOD)) + 1
    switch = int(round(TIMING["middle"] / PERIOD))
    duties = [duty_32 if k < switch else duty_63 for k in range(periods)]
    t, dclk = clock(duties, stop=stop)
    after = np.clip(t - TIMING["middle"], 0, None)
    sensed = np.where(t < TIMING["middle"], level_32, level_63 + (level_32 - level_63) * np.exp(-after / tau))
    unit = dclk / 0.6
    return {"t": t, "dclk": dclk, "v(clkp)": 0.9 + unit * swings[0], "v(clkn)": 0.9 - unit * swings[1],
            "sensed": sensed, "half_step": np.full(t.size, half)}


def low_wave(duty=0.35, drift=0.0):
    stop = TIMING["low"] + TIMING["tail"]
    periods = int(np.ceil(stop / PERIOD)) + 1
    t, dclk = clock([duty + drift * k for k in range(periods)], stop=stop)
    return {"t": t, "dclk": dclk}


# CORNER HEADERS

def test_crossing_headers():
    assert crossed.header_levels(crossed.header_path("ff_wcs")) == {"vdd": 1.26, "vhv": 4.2}
    assert crossed.header_levels(crossed.header_path("ss_bcs")) == {"vdd": 1.14, "vhv": 3.8}
    for name in crossed.CROSSINGS:
        assert crossed.header_path(name).is_file()


@pytest.mark.parametrize("text", [".param vhv=4.0\n", ".param vdd=1.2\n.param vdd=1.3\n.param vhv=4.0\n",
                                  ".param vdd=x\n.param vhv=4.0\n", ".param vdd=-1\n.param vhv=4.0\n"])
def test_bad_header(tmp_path, text):
    header = tmp_path / "header_nokit.spice"
    header.write_text(".lib cornerMOSlv.lib mos_tt\n" + text)
    with pytest.raises(crossed.CrossedError):
        crossed.header_levels(header)


def test_missing_header(tmp_path):
    with pytest.raises(crossed.CrossedError, match="no such header"):
        crossed.crossing_settings("nokit", tmp_path / "cells.spice", root=tmp_path)


def test_missing_netlist(tmp_path):
    with pytest.raises(crossed.CrossedError, match="netlist"):
        crossed.crossing_settings("ff_wcs", tmp_path / "cells.spice")


# DECKS

def test_sweep_order_is_gray():
    timing = crossed.sweep_timing()
    codes = timing["codes"]
    assert sorted(codes) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))
    assert np.allclose(timing["windows"] - timing["starts"], PERIOD)


def test_code_bits():
    text = crossed._bits([32, 63], [0.0, 100e-9], 1.2)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vcode5"].endswith("pwl(0.0000n 1.2000)")
    for bit in range(5):
        assert lines[f"vcode{bit}"].endswith("pwl(0.0000n 0.0000 99.9500n 0.0000 100.0500n 1.2000)")


def pwl_changes(deck, source):
    """(time in s, new level) of each ramp of a PWL source in a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
              for word in line.split("pwl(")[1].split(")")[0].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [value for a, b in zip(points, points[1:]) if a[1] != b[1] for value in ((a[0] + b[0]) / 2, b[1])]


def test_decks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = crossed.crossing_settings("ff_wcs", netlist)
    high = crossed.high_deck(settings, TIMING, "ff_wcs_high")
    assert "rtie_half 0 half " in high and "rtie_half_copy vlog half_copy " in high
    assert characterise.bias_outputs(1) in high and "xbias" not in high
    # The divider runs while the swing is read at code 32 and is held in reset from the change to code 63
    assert "xclkdiv clkp clkn rst clk400c clk200 clk100 vbn_clk vdd 0 clkdiv\n" in high
    change = (crossed.MIDDLE_PERIODS + crossed.CODE_PHASE) * PERIOD
    assert pwl_changes(high, "vrst") == pytest.approx([crossed.RESET_RELEASE * PERIOD, 0.0, change + PERIOD, 1.26])
    assert pwl_changes(high, "vcode0") == pytest.approx([change, 1.26])
    low = crossed.low_deck(settings, TIMING, "ff_wcs_low")
    assert characterise.bias_outputs(1) in low and "vbn_clk vdd 0 clkdiv_front\n" in low and " rst" not in low
    assert "wrdata ff_wcs_high.dat v(clkp) v(clkn) dclk sensed half_step" in high
    assert "vdds vdd_board 0 1.26" in high
    sweep = crossed.sweep_deck(settings, crossed.sweep_timing(), "ff_wcs_table")
    assert characterise.bias_outputs(0) in sweep and "clkdiv_front\n" in sweep


# MEASUREMENTS

def test_window_mean():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.2 + 0.1 * np.sin(2 * np.pi * t / PERIOD)
    assert crossed.window_mean(t, v, 1e-9, 1e-9 + 2 * PERIOD) == pytest.approx(0.2, abs=1e-6)
    assert crossed.window_mean(t, t, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)
    with pytest.raises(crossed.CrossedError):
        crossed.window_mean(t, v, 6e-9, 2e-9)
    with pytest.raises(crossed.CrossedError):
        crossed.window_mean(t, v, 8e-9, 12e-9)


def test_window_swing():
    t, v = clock([0.5] * 4)
    assert crossed.window_swing(t, v, 0, 4 * PERIOD - GRID) == pytest.approx(0.6)
    with pytest.raises(crossed.CrossedError):
        crossed.window_swing(t, v, 0, 20e-9)


@pytest.mark.parametrize("duty", [0.35, 0.5, 0.62])
def test_mean_duty(duty):
    t, v = clock([duty] * 6)
    assert crossed.mean_duty(t, v, 0, 5, PERIOD) == pytest.approx(duty, abs=1e-6)


def test_settled():
    assert crossed.settled((1.0, 1.05), 0.1, "x") == 1.05
    with pytest.raises(crossed.CrossedError, match="still moves"):
        crossed.settled((1.0, 1.2), 0.1, "x")
    with pytest.raises(crossed.CrossedError):
        crossed.settled((1.0, float("nan")), 0.1, "x")


def test_known_figures():
    figures = crossed.crossing_figures({0: 0.35, 32: 0.50, 63: 0.62}, {32: 0.001, 63: 0.145}, 0.0026)
    assert figures["range_low_pct"] == pytest.approx(15.0)
    assert figures["range_high_pct"] == pytest.approx(12.0)
    assert figures["step_pct"] == pytest.approx(27 / 63)
    assert figures["gain_mv"] == pytest.approx(12.0)
    assert figures["lsb_mv"] == pytest.approx(12.0 * 27 / 63)
    assert figures["half_lsb"] == pytest.approx(2.6 / (12.0 * 27 / 63))


def test_swapped_signs():
    reversed_trim = crossed.crossing_figures({0: 0.62, 32: 0.50, 63: 0.35}, {32: 0.001, 63: -0.179}, 0.0026)
    assert reversed_trim["range_low_pct"] == pytest.approx(-12.0)
    assert reversed_trim["range_high_pct"] == pytest.approx(-15.0)
    negative_half = crossed.crossing_figures({0: 0.35, 32: 0.50, 63: 0.62}, {32: 0.001, 63: 0.145}, -0.0026)
    assert negative_half["half_lsb"] == pytest.approx(-2.6 / (12.0 * 27 / 63))


@pytest.mark.parametrize("duties, levels, half", [
    ({0: 0.35, 63: 0.62}, {32: 0.001, 63: 0.145}, 0.0026),
    ({0: 0.35, 32: 0.50, 63: 0.62}, {32: 0.001}, 0.0026),
    ({0: 0.35, 32: 0.50, 63: 0.62}, {32: 0.001, 63: float("nan")}, 0.0026),
    ({0: 0.35, 32: 0.50, 63: 0.62}, {32: 0.001, 63: 0.145}, float("nan")),
    ({0: 0.35, 32: 0.50, 63: 0.5002}, {32: 0.001, 63: 0.145}, 0.0026),
    ({0: 0.0, 32: 0.50, 63: 0.62}, {32: 0.001, 63: 0.145}, 0.0026),
])
def test_missing_or_bad_readings(duties, levels, half):
    with pytest.raises(crossed.CrossedError):
        crossed.crossing_figures(duties, levels, half)


def test_crossing_from_waveforms():
    figures = crossed.read_crossing(high_wave(), low_wave(), TIMING)
    assert figures["range_low_pct"] == pytest.approx(15.0, abs=1e-3)
    assert figures["range_high_pct"] == pytest.approx(12.0, abs=1e-3)
    assert figures["half_lsb"] == pytest.approx(2.6 / (12.0 * 27 / 63), rel=1e-3)
    assert figures["swing_v"] == pytest.approx(0.58, abs=1e-6)
    assert figures["duty_code32"] == pytest.approx(0.50, abs=1e-6)


def test_worst_swing_in_either_order():
    assert crossed.read_crossing(high_wave(swings=(0.58, 0.60)), low_wave(), TIMING)["swing_v"] == \
        pytest.approx(0.58, abs=1e-6)
    assert crossed.read_crossing(high_wave(swings=(0.61, 0.63)), low_wave(), TIMING)["swing_v"] == \
        pytest.approx(0.61, abs=1e-6)


def test_unsettled_sensor_fails():
    with pytest.raises(crossed.CrossedError, match="sensor level at code 63"):
        crossed.read_crossing(high_wave(tau=100e-9), low_wave(), TIMING)


def test_drifting_duty_fails():
    with pytest.raises(crossed.CrossedError, match="duty at code 0"):
        crossed.read_crossing(high_wave(), low_wave(drift=2e-5), TIMING)


def test_short_waveform_fails():
    wave = low_wave()
    short = {"t": wave["t"][: wave["t"].size // 2], "dclk": wave["dclk"][: wave["t"].size // 2]}
    with pytest.raises(ValueError):
        crossed.read_crossing(high_wave(), short, TIMING)


def test_garbled_waveform_fails():
    wave = high_wave()
    wave["sensed"][wave["t"].size - 100] = np.nan
    with pytest.raises(ValueError):
        crossed.read_crossing(wave, low_wave(), TIMING)


# TRIM TABLES

def sweep_wave(table):
    """The sweep deck's clock with the duty of each code in its slot."""
    timing = crossed.sweep_timing()
    first = int(round(timing["starts"][0] / PERIOD))
    duties = [0.5] * first + [table[code] for code in timing["codes"] for _ in range(2)] + [0.5] * 3
    t, dclk = clock(duties, delay=0.3e-9)
    return {"t": t, "dclk": dclk}, timing


def test_table_follows_codes():
    table = 0.35 + 0.004 * np.arange(64)
    wave, timing = sweep_wave(table)
    assert np.allclose(crossed.table_of(wave, timing), table, atol=1e-6)


def test_trim_range():
    table = 0.35 + 0.004 * np.arange(64)
    low, high, step = crossed.trim_range(table)
    assert (low, high, step) == pytest.approx((12.8, 12.4, 0.4))
    with pytest.raises(crossed.CrossedError):
        crossed.trim_range(table[:63])
    with pytest.raises(crossed.CrossedError):
        crossed.trim_range(np.where(np.arange(64) == 5, 1.2, table))


def test_widest_in_either_order():
    narrow = 0.40 + 0.003 * np.arange(64)
    wide = 0.35 + 0.005 * np.arange(64)
    assert crossed.widest({"ss_bcs": narrow, "ff_wcs": wide}) == "ff_wcs"
    assert crossed.widest({"ff_wcs": wide, "ss_bcs": narrow}) == "ff_wcs"
    assert crossed.widest({"ff_wcs": narrow, "ss_bcs": wide}) == "ss_bcs"
    with pytest.raises(crossed.CrossedError):
        crossed.widest({})


def read_table(path):
    values = {}
    lines = Path(path).read_text().splitlines()
    for line in lines:
        if line and not line.startswith("#"):
            key, *items = line.split()
            values[key] = items
    return lines[0], values


def test_written_table(tmp_path):
    table = 0.52 + 0.0047 * np.arange(64)
    path = tmp_path / "table.txt"
    crossed.write_table(path, "ff_wcs", table, 0.15, "make crossed-table")
    first, values = read_table(path)
    assert first.startswith("# Generated by make crossed-table")
    assert values["corner"] == ["ff_wcs"] and float(values["duty_error"][0]) == 0.15
    assert np.allclose([float(item) for item in values["duty_table"]], table, atol=1e-6)


def test_committed_table():
    first, values = read_table(crossed.ROOT / "benches" / "crossed_table.txt")
    assert first.startswith("# Generated by make crossed-table")
    assert values["corner"][0] in crossed.CROSSINGS
    assert float(values["duty_error"][0]) == crossed.TABLE_DUTY_ERROR
    duties = np.array([float(item) for item in values["duty_table"]])
    assert duties.shape == (64,) and np.all((duties > 0) & (duties < 1))


def test_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit):
        crossed.main()


def test_failed_crossing_fails_the_bench(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.delenv(crossed.TABLE_VARIABLE, raising=False)
    figures = crossed.read_crossing(high_wave(), low_wave(), TIMING)
    figures["cpu"] = 1.0
    monkeypatch.setattr(crossed, "run", lambda *args: ({"ff_wcs": figures}, {}))
    assert crossed.main() == 0
    assert "range_low_pct_ff_wcs = 15.000" in capsys.readouterr().out
    monkeypatch.setattr(crossed, "run", lambda *args: ({"ff_wcs": figures}, {"ss_bcs": "the duty still moves"}))
    assert crossed.main() == 1
    captured = capsys.readouterr()
    assert "half_step_lsb_ff_wcs = 0.506" in captured.out and "ss_bcs" in captured.err


def test_monotonic_table():
    table = 0.35 + 0.004 * np.arange(64)
    crossed.check_monotonic(table, "ff_wcs")
    table[7] = table[6]
    with pytest.raises(crossed.CrossedError, match="from code 6 to 7"):
        crossed.check_monotonic(table, "ff_wcs")
