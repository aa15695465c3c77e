import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail.stimulus import prbs7_line_bits, prbs_line_bits  # noqa: E402

PRBS_NIBBLES = 70
PATTERN_NIBBLES = 5
ZERO_NIBBLES = 3


def reference_prbs7(count, seed=0x7F):
    # Bit k of state is the bit sent k + 1 places earlier.
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


@pytest.fixture(scope="module")
def stream():
    return prbs7_line_bits(PRBS_NIBBLES, PATTERN_NIBBLES, ZERO_NIBBLES)


# REFERENCE

def test_reference_has_period_127():
    bits = reference_prbs7(3 * 127)
    assert bits[127:254] == bits[:127]
    for period in range(1, 127):
        assert bits[period:period + 127] != bits[:127]


def test_reference_visits_every_nonzero_state_once():
    bits = reference_prbs7(127 + 6)
    states = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(states) == 127
    assert (0,) * 7 not in states


# RTL STREAM

def test_stream_length(stream):
    assert len(stream) == 4 * (PRBS_NIBBLES + PATTERN_NIBBLES + ZERO_NIBBLES)


def test_stream_matches_reference(stream):
    count = 4 * PRBS_NIBBLES
    assert stream[:count] == reference_prbs7(count)


def test_stream_repeats_after_127_bits(stream):
    assert stream[127:4 * PRBS_NIBBLES] == stream[:4 * PRBS_NIBBLES - 127]


def test_recurrence_holds_across_nibble_boundaries(stream):
    # A nibble sent d3 first breaks the recurrence inside every nibble.
    bits = stream[:4 * PRBS_NIBBLES]
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7], f"bit {n}"


def test_pattern_starts_with_d0(stream):
    start = 4 * PRBS_NIBBLES
    segment = stream[start:start + 4 * PATTERN_NIBBLES]
    assert segment == [1, 0] * (2 * PATTERN_NIBBLES)
    assert stream[start + 4 * PATTERN_NIBBLES:] == [0] * (4 * ZERO_NIBBLES)


@pytest.mark.parametrize("prbs_nibbles", [0, 1, 2, 3])
def test_word_port_segment_at_either_load_phase(prbs_nibbles):
    # The hand-over from PRBS to the word port falls on either half of a word.
    bits = prbs_line_bits(prbs_nibbles, 3, 2)
    start = 4 * prbs_nibbles
    assert bits[:start] == reference_prbs7(start)
    assert bits[start:] == [1, 0] * 6 + [0] * 8


def test_prbs31_recurrence():
    bits = prbs_line_bits(40, 0, 0, order=31)
    assert any(bits)
    for n in range(31, len(bits)):
        assert bits[n] == bits[n - 28] ^ bits[n - 31], f"bit {n}"
    assert any(bits[n] != bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


# FAILURES

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        prbs7_line_bits(4, 1)


@pytest.mark.parametrize("arguments", [(-1, 1), (4, -2), (4, 1, 2, 15), (4.0, 1)])
def test_bad_arguments_fail(arguments):
    with pytest.raises(ValueError):
        prbs_line_bits(*arguments)
