import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import channel  # noqa: E402

TIME_STEP = 5e-12
STOP = 10e-9
POINTS = 16384


def resistor_trace(folder):
    path = folder / "resistor.sp"
    path.write_text(".subckt trace inp inn outp outn gnd\nr1 inp outp 45\nr2 inn outn 45\n.ends trace\n")
    return path


@pytest.fixture(scope="module")
def ladder_pulse():
    return channel.simulate_pulse(time_step=TIME_STEP, stop=STOP)


@pytest.fixture(scope="module")
def ideal_pulse():
    time, voltage = channel.ideal_pulse(TIME_STEP, POINTS)
    count = int(round(STOP / TIME_STEP)) + 1
    return time[:count], voltage[:count]


# DECK AND LINE FIGURES
def test_deck_is_generated_from_module():
    assert channel.DECK.read_text() == channel.trace_deck()


def test_line_figures():
    line = channel.design()
    assert line.odd_inductance == pytest.approx(22.5e-9)
    assert line.odd_capacitance == pytest.approx(0.5e-9 / 45)
    even = np.sqrt((line.self_inductance + line.mutual_inductance) / line.ground_capacitance)
    assert even == pytest.approx(channel.EVEN_IMPEDANCE)
    assert np.real(line.series(1e-3)) == pytest.approx(0.5, abs=1e-3)


def test_loss_split():
    # Low-loss attenuation of each term at 400 MHz, R/2Z and GZ/2
    line = channel.design()
    neper = 20 / np.log(10)
    skin = np.real(line.series(400e6) - 0.5) / (2 * 45) * neper
    dielectric = np.real(line.shunt(400e6)) * 45 / 2 * neper
    assert skin / dielectric == pytest.approx(2.5 / 1.5, rel=1e-3)
    assert skin + dielectric == pytest.approx(4.0, abs=0.1)


def test_lossless_line():
    # Matched and lossless but for 0.5 ohm a line, the pair is a 0.5 ns delay
    line = dataclasses.replace(channel.design(), skin_coefficient=0.0, loss_tangent=0.0,
                               capacitance_high=1.0, capacitance_step=0.0)
    s21 = channel.line_network(line, 400e6).s[0, 1, 0]
    assert abs(s21) == pytest.approx(90 / 90.5, abs=1e-3)
    assert np.degrees(np.angle(s21)) == pytest.approx(-72.0, abs=0.5)


# LADDER IN NGSPICE
def test_loss_at_400mhz():
    frequency, s21 = channel.simulate_loss(start=400e6, stop=400e6)
    assert frequency[0] == pytest.approx(400e6)
    assert channel.insertion_loss(s21[0]) == pytest.approx(4.0, abs=0.3)


def test_loss_follows_ideal_line():
    frequency, s21 = channel.simulate_loss(start=10e6, stop=2e9, per_decade=20)
    ideal = channel.ideal_network(frequency).s[:, 1, 0]
    assert np.max(np.abs(channel.insertion_loss(s21) - channel.insertion_loss(ideal))) < 0.3


def test_pulse_matches_fft(ladder_pulse, ideal_pulse):
    time, voltage = ladder_pulse
    ideal_time, ideal = ideal_pulse
    np.testing.assert_allclose(time, ideal_time, atol=1e-15)

    peak = np.argmax(voltage)
    ideal_peak = np.argmax(ideal)
    assert voltage[peak] == pytest.approx(ideal[ideal_peak], rel=0.05)
    assert abs(time[peak] - ideal_time[ideal_peak]) <= 40e-12
    assert np.max(np.abs(voltage[peak:] - ideal[peak:])) < 0.02 * ideal[ideal_peak]


def test_pulse_is_positive_and_settles(ladder_pulse):
    time, voltage = ladder_pulse
    assert voltage.max() > 0.3
    assert voltage.min() > -0.01
    assert voltage[-1] < 0.01


# KNOWN ANSWER
def test_resistor_loss(tmp_path):
    # 45 ohm a side in series gives S21 = 2/3, 3.52 dB
    frequency, s21 = channel.simulate_loss(resistor_trace(tmp_path), start=1e6, stop=1e9, per_decade=2)
    np.testing.assert_allclose(s21, 2 / 3, atol=1e-6)
    assert channel.insertion_loss(s21) == pytest.approx(20 * np.log10(1.5), abs=1e-4)


def test_resistor_pulse(tmp_path):
    time, voltage = channel.simulate_pulse(resistor_trace(tmp_path), time_step=TIME_STEP, stop=STOP)
    frequency = channel.fft_frequency(TIME_STEP, POINTS)
    flat = skrf.Network(frequency=frequency, s=np.tile([[0, 2 / 3], [2 / 3, 0]], (len(frequency), 1, 1)))
    _, expected = channel.pulse_response(flat, 2 / 3, TIME_STEP)
    assert voltage.max() == pytest.approx(1 / 3, rel=1e-3)
    np.testing.assert_allclose(voltage, expected[:len(voltage)], atol=2e-3)


# MISSING OR GARBLED OUTPUT
@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2\n2 3\n", "1 2 3\n2 nan 3\n", "2 1 1\n1 1 1\n"])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(channel.SimulationError):
        channel.read_wrdata(path, complex_values=True)


def test_missing_output_fails(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.read_wrdata(tmp_path / "absent.txt")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.simulate_loss(tmp_path / "absent.sp")
    with pytest.raises(channel.SimulationError):
        channel.simulate_pulse(tmp_path / "absent.sp")
