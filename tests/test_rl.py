import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import rl  # noqa: E402

BAND = np.linspace(10e6, 800e6, 80)


def write_wrdata(path, frequency, z_diff, rows=None):
    lines = [" frequency       zdiff_re        zdiff_im"]
    for values in zip(frequency, np.real(z_diff), np.imag(z_diff)):
        lines.append(" " + "".join(f"{value: .8e} " for value in values))
    if rows is not None:
        lines += rows
    path.write_text("\n".join(lines) + "\n")


def parallel_rc(frequency, ohms, farads):
    return ohms / (1 + 2j * math.pi * frequency * ohms * farads)


# KNOWN ANSWERS

def test_resistive_loads():
    # 60 and 30 ohm a side against 45 ohm a side
    assert rl.return_loss_db(120.0) == pytest.approx(16.902, abs=0.001)
    assert rl.return_loss_db(60.0) == pytest.approx(13.979, abs=0.001)
    assert rl.return_loss_db(90.0) == np.inf


def test_capacitive_load_worst_at_top():
    farads = 0.5e-12  # differential
    frequency = np.linspace(1e6, 2e9, 2000)
    z_diff = parallel_rc(frequency, 90.0, farads)
    worst = rl.worst_in_band(frequency, z_diff)

    top = frequency[frequency <= 800e6 + 1][-1]
    x = 2 * math.pi * top * 90.0 * farads
    expected = -20 * math.log10(x / math.sqrt(4 + x * x))
    assert worst.frequency_hz == pytest.approx(top)
    assert worst.loss_db == pytest.approx(expected, abs=1e-9)


def test_band_edges_and_outside_points():
    frequency = np.array([1e6, 10e6, 400e6, 800e6, 1e9])
    z_diff = np.array([10.0, 90.0, 120.0, 95.0, 10.0])
    worst = rl.worst_in_band(frequency, z_diff)
    assert worst.frequency_hz == 400e6
    assert worst.loss_db == pytest.approx(16.902, abs=0.001)


@pytest.mark.parametrize("frequency", [np.linspace(20e6, 800e6, 10), np.linspace(10e6, 700e6, 10)])
def test_sweep_must_cover_band(frequency):
    with pytest.raises(ValueError, match="does not cover"):
        rl.worst_in_band(frequency, np.full(frequency.size, 90.0 + 0j))


def test_bad_impedance():
    with pytest.raises(ValueError):
        rl.return_loss_db([90.0, np.nan])
    with pytest.raises(ValueError):
        rl.worst_in_band(BAND, np.full(BAND.size - 1, 90.0))


# WORST STATE

def test_worst_state_in_both_orders():
    low = rl.Worst(14.0, 800e6)
    high = rl.Worst(18.0, 790e6)
    assert rl.worst_state({"enabled": low, "disabled": high}) == ("enabled", low)
    assert rl.worst_state({"enabled": high, "disabled": low}) == ("disabled", low)
    assert rl.worst_state({"disabled": low, "enabled": high}) == ("disabled", low)
    with pytest.raises(ValueError):
        rl.worst_state({})


# FILES

def test_read_impedance(tmp_path):
    z_diff = parallel_rc(BAND, 88.0, 0.6e-12)
    write_wrdata(tmp_path / "rl.dat", BAND, z_diff)
    frequency, read = rl.read_impedance(tmp_path / "rl.dat")
    assert np.allclose(frequency, BAND, rtol=1e-8)
    assert np.allclose(read, z_diff, rtol=1e-7)


@pytest.mark.parametrize("row", [" 8.1e+08 90.0", " 8.1e+08 90.0 nan", " 8.1e+08 9O.0 1.0", " 5.0e+08 90.0 1.0"])
def test_garbled_file_raises(tmp_path, row):
    write_wrdata(tmp_path / "rl.dat", BAND, np.full(BAND.size, 90.0 + 0j), rows=[row])
    with pytest.raises(ValueError):
        rl.read_impedance(tmp_path / "rl.dat")


def test_main_prints_worst_state(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "rl_enabled.dat", BAND, parallel_rc(BAND, 90.0, 0.5e-12))
    write_wrdata(tmp_path / "rl_disabled.dat", BAND, np.full(BAND.size, 120.0 + 0j))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rl.main([])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    x = 2 * math.pi * 800e6 * 90.0 * 0.5e-12
    assert float(figures["rl_enabled_db"]) == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=0.001)
    assert float(figures["rl_enabled_mhz"]) == 800.0
    assert float(figures["rl_disabled_db"]) == pytest.approx(16.902, abs=0.001)
    assert float(figures["return_loss_db"]) == pytest.approx(16.902, abs=0.001)


def test_main_needs_both_states(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "rl_enabled.dat", BAND, np.full(BAND.size, 90.0 + 0j))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no such file"):
        rl.main([])
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        rl.main([])


def test_main_reads_only_the_states_asked_for(tmp_path, monkeypatch, capsys):
    # stage_rl writes the enabled state alone; a disabled file lying beside it is not read
    write_wrdata(tmp_path / "rl_enabled.dat", BAND, parallel_rc(BAND, 90.0, 0.5e-12))
    write_wrdata(tmp_path / "rl_disabled.dat", BAND, np.full(BAND.size, 120.0 + 0j))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    rl.main(["enabled"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    x = 2 * math.pi * 800e6 * 90.0 * 0.5e-12
    assert set(figures) == {"rl_enabled_db", "rl_enabled_mhz", "return_loss_db"}
    assert float(figures["return_loss_db"]) == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=0.001)


def test_main_refuses_an_unknown_state_and_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="unknown state"):
        rl.main(["enable"])
    with pytest.raises(ValueError, match="no such file"):
        rl.main(["disabled"])
