import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import lane  # noqa: E402

OPERATING_POINT = [
    "Error: Transient op failed, timestep too small",
    "Error: The operating point could not be simulated successfully.",
    "run simulation(s) aborted",
]


def test_operating_point_failure_is_told_from_other_errors():
    assert lane.operating_point_failed(OPERATING_POINT)
    assert not lane.operating_point_failed(["Error: RHS \"v(modp) - v(modn)\" invalid", "run simulation(s) aborted"])
    assert not lane.operating_point_failed(["Error: timestep too small at 12.5 ns", "run simulation(s) aborted"])
    assert not lane.operating_point_failed([])


def test_without_klu_takes_out_that_line_alone():
    deck = "title\n.options klu\n.tran 31.250p 297.5n 0 50p\n.end\n"
    assert lane.without_klu(deck) == "title\n.tran 31.250p 297.5n 0 50p\n.end\n"
    assert lane.without_klu(deck.replace(".options klu", ".OPTIONS KLU ")) == "title\n.tran 31.250p 297.5n 0 50p\n.end\n"


@pytest.mark.parametrize("deck", ["title\n.tran 1n 10n\n", "title\n.options klu\n.options klu\n"])
def test_without_klu_needs_one_klu_line(deck):
    with pytest.raises(ValueError, match="klu"):
        lane.without_klu(deck)

