import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import noise  # noqa: E402

# An ngspice noise result in its ASCII raw format: white noise of two sources, 3e-18 and 1e-18 V^2/Hz,
# at four frequencies
CASE_HEADER = """Title: white noise of two sources, a test case of kamrail/noise.py
Date: none
Command: none, a test case
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 5
No. Points: 4
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_r.xload.r1\tvoltage^2-density
\t3\tonoise_n.xpair.nsg13_lv_nmos\tvoltage^2-density
\t4\tonoise_spectrum\tvoltage^2-density
Values:
"""
CASE_TEXT = CASE_HEADER + "\n".join(
    f" {index}\t{frequency:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in (1e-16, 3e-18, 1e-18, 4e-18))
    for index, frequency in enumerate((1e6, 1e7, 1e8, 1e9))) + "\n"
SETTINGS = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.2, "vhv": 4.0,
            "bitrate_gbps": 0.8, "duty_error": 0.0}


def sweep(low=1e5, high=1e10, per_decade=20):
    return np.logspace(math.log10(low), math.log10(high), int(round(math.log10(high / low) * per_decade)) + 1)


# INTEGRALS

def test_white_noise_over_a_band():
    frequency = sweep()
    density = np.full(frequency.size, 4e-18)
    assert noise.integrate(frequency, density, 2e6, 5e8) == pytest.approx(4e-18 * (5e8 - 2e6), rel=1e-12)
    assert noise.rms(frequency, density, 1e6, 1e9) == pytest.approx(math.sqrt(4e-18 * 999e6), rel=1e-12)


def test_flicker_and_roll_off_are_exact():
    frequency = sweep()
    assert noise.integrate(frequency, 1e-9 / frequency, 1e6, 1e8) == pytest.approx(1e-9 * math.log(100), rel=1e-9)
    # a single pole: 1 / f^2 well above the corner
    assert noise.integrate(frequency, 1e2 / frequency ** 2, 1e7, 1e9) == pytest.approx(1e2 * (1e-7 - 1e-9),
                                                                                           rel=1e-9)


def test_zero_density_is_joined_by_straight_lines():
    assert noise.integrate([1.0, 3.0], [0.0, 2.0], 1.0, 3.0) == pytest.approx(2.0)


@pytest.mark.parametrize("low, high", [(1e4, 1e8), (1e6, 2e10), (1e8, 1e8), (1e8, 1e6)])
def test_band_outside_the_sweep_or_empty_fails(low, high):
    frequency = sweep()
    with pytest.raises(ValueError):
        noise.integrate(frequency, np.full(frequency.size, 1e-18), low, high)


@pytest.mark.parametrize("case", ["negative", "nan", "falling", "short"])
def test_bad_spectra_fail(case):
    frequency, density = sweep(), np.full(sweep().size, 1e-18)
    if case == "negative":
        density[5] = -1e-18
    elif case == "nan":
        density[5] = np.nan
    elif case == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:1], density[:1]
    with pytest.raises(ValueError):
        noise.integrate(frequency, density, frequency.min(), frequency.max() * 0.99 + frequency.min() * 0.01)


def test_band_follows_the_bit_rate():
    low, high = noise.band(SETTINGS)
    assert low == pytest.approx(0.8e9 / 1667, rel=1e-6) and high == pytest.approx(8e9)
    assert noise.band(dict(SETTINGS, bitrate_gbps=1.0))[1] == pytest.approx(10e9)


# SLOPE AND JITTER

def trapezoid(rise, fall, period=2.5e-9, swing=0.65, grid=2e-12, periods=3):
    """Differential clock of +-swing whose crossings have the given slopes in V/s."""
    corners_t, corners_v = [0.0], [-swing]
    for index in range(periods):
        start = 0.3e-9 + index * period
        corners_t += [start - swing / rise, start + swing / rise]
        corners_v += [-swing, swing]
        middle = start + period / 2
        corners_t += [middle - swing / fall, middle + swing / fall]
        corners_v += [swing, -swing]
    t = np.union1d(corners_t, np.arange(0, periods * period, grid))
    return t, np.interp(t, corners_t, corners_v)


@pytest.mark.parametrize("rise, fall", [(3e9, 5e9), (5e9, 3e9)])
def test_worst_slope_in_both_orders(rise, fall):
    t, v = trapezoid(rise, fall)
    slopes, directions = noise.edge_slopes(t, v, 2.8e-9, 5.3e-9)
    assert slopes[directions > 0] == pytest.approx([rise], rel=1e-6)
    assert slopes[directions < 0] == pytest.approx([-fall], rel=1e-6)
    assert noise.worst_slope(t, v, 2.8e-9, 5.3e-9) == pytest.approx(3e9, rel=1e-6)


def test_window_without_one_edge_of_each_kind_fails():
    t, v = trapezoid(3e9, 5e9)
    with pytest.raises(ValueError):
        noise.worst_slope(t, v, 2.8e-9, 3.0e-9)
    with pytest.raises(ValueError):
        noise.worst_slope(t, v, 0.1e-9, 5.3e-9)


def test_jitter_is_noise_over_slope():
    # 2 mV rms on an edge of 4 mV/ps is 0.5 ps rms
    assert noise.jitter_seconds(2e-3, 4e9) == pytest.approx(0.5e-12)
    for volts, slope in [(2e-3, 0.0), (2e-3, -4e9), (math.nan, 4e9), (-1e-3, 4e9)]:
        with pytest.raises(ValueError):
            noise.jitter_seconds(volts, slope)


# RESULT FILES

def test_read_noise_case(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(CASE_TEXT)
    frequency, density = noise.read_noise(path)
    assert list(frequency) == [1e6, 1e7, 1e8, 1e9]
    assert density == pytest.approx([4e-18] * 4)
    assert noise.rms(frequency, density, 1e6, 1e9) == pytest.approx(math.sqrt(4e-18 * 999e6), rel=1e-12)


def edited(tmp_path, old, new, count=1):
    text = CASE_TEXT
    assert old in text
    path = tmp_path / "case.raw"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("\t3.000000000000000e-18", "\t-3.000000000000000e-18"),   # a device with negative noise
    ("\t1.000000000000000e-18", "\tnan"),                      # nan from a device
    ("\t4.000000000000000e-18", "\t4.0O0e-18"),                 # garbled number
    ("onoise_spectrum\tvoltage^2-density", "onoise_spectrum\tvoltage-density"),  # V/sqrt(Hz), no sqrnoise
    ("No. Points: 4", "No. Points: 5"),                          # truncated
    ("No. Variables: 5", "No. Variables: 4"),
    ("Noise Spectral Density Curves", "Transient Analysis"),
    ("Flags: real", "Flags: complex"),
    ("onoise_spectrum", "total"),
    (" 1\t1.000000000000000e+07", " 1\t1.000000000000000e+05"),  # frequencies out of order
])
def test_bad_noise_files_fail(tmp_path, old, new):
    count = 4 if old.startswith("\t") else 1
    with pytest.raises(ValueError):
        noise.read_noise(edited(tmp_path, old, new, count))


def test_negative_share_names_its_device(tmp_path):
    path = edited(tmp_path, "\t3.000000000000000e-18", "\t-3.000000000000000e-18", 1)
    with pytest.raises(ValueError, match="negative noise from 1 sources, first onoise_r.xload.r1"):
        noise.read_noise(path)


def test_missing_or_empty_noise_file_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_noise(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(ValueError):
        noise.read_noise(tmp_path / "empty.raw")


def test_noise_file_without_device_shares_fails(tmp_path):
    header = ["Title: t", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
              "No. Variables: 2", "No. Points: 2", "Variables:", "\t0\tfrequency\tfrequency grid=3",
              "\t1\tonoise_spectrum\tvoltage^2-density", "Values:", " 0\t1e6", "\t4e-18", " 1\t1e7", "\t4e-18"]
    (tmp_path / "case.raw").write_text("\n".join(header) + "\n")
    with pytest.raises(ValueError, match="device shares"):
        noise.read_noise(tmp_path / "case.raw")


@pytest.mark.parametrize("text, expected", [("offset_v = 0.0042\n", 0.0042), ("offset_v = -1e-05\n", -1e-5)])
def test_read_offset(tmp_path, text, expected):
    (tmp_path / "op.txt").write_text(text)
    assert noise.read_offset(tmp_path / "op.txt") == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "offset_v = nan\n", "offset = 0.1\n", "offset_v = 0.1\noffset_v = 0.2\n",
                                  "offset_v = 1,5\n"])
def test_bad_offset_fails(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(ValueError):
        noise.read_offset(tmp_path / "op.txt")
    with pytest.raises(ValueError):
        noise.read_offset(tmp_path / "absent.txt")


# DECKS

def test_data_deck_enables_the_trained_post_slices():
    deck = noise.data_deck(SETTINGS, 3)
    for index in range(10):
        assert f"rtie_pen{index} {'vlog' if index < 3 else '0'} pen{index} " in deck
    assert ".noise v(modp, modn) vme dec 20 479904 " in deck and "klu" not in deck.lower()
    assert "set sqrnoise" in deck and " 1\n.control" in deck


def test_clock_decks_hold_the_trained_code():
    deck = noise.clock_noise_deck(SETTINGS, 37)
    for bit in range(6):
        assert f"rtie_code{bit} {'vlog' if (37 >> bit) & 1 else '0'} code{bit} " in deck
    assert "vckp ckp_src 0 1.0 ac 1" in deck and "vckn ckn_src 0 1.0\n" in deck
    assert "noisy=0" in deck and "klu" not in deck.lower()
    slope = noise.slope_deck(SETTINGS, 32, noise.slope_timing(SETTINGS))
    assert "rtie_code5 vlog code5" in slope
    # The bias block's noise reaches the clock, so both decks keep it whole, and the divider runs
    for text in (deck, slope):
        assert "xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias\nrtie_drv_en vlog drv_en " in text
        assert "clk100 vbn_clk vdd 0 clkdiv\n" in text and "rtie_rst 0 rst " in text


@pytest.mark.parametrize("code", [-1, 11, 2.5, True])
def test_data_deck_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        noise.data_deck(SETTINGS, code)


@pytest.mark.parametrize("code", [-1, 64, True])
def test_clock_deck_refuses_a_bad_code(code):
    with pytest.raises(ValueError):
        noise.clock_noise_deck(SETTINGS, code)
