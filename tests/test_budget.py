import math

import numpy as np
import pytest

from kamrail import budget


def test_termination_follows_the_rppd_corner():
    assert budget.termination_ohms("tt") == pytest.approx(45.0)
    assert budget.termination_ohms("slow") == pytest.approx(49.5)
    assert budget.termination_ohms("fast") == pytest.approx(40.5)
    with pytest.raises(ValueError, match="no corner"):
        budget.termination_ohms("nokit")


def test_return_loss_of_a_resistor_and_of_a_capacitor():
    # 90 ohm on a 45 ohm line: |Gamma| = 1/3
    loss, _ = budget.worst_return_loss_db(90.0, 0.0)
    assert loss == pytest.approx(-20 * math.log10(1 / 3), abs=1e-6)
    # matched termination with 1 pF: |Gamma| = x / sqrt(4 + x^2), x = w R C, worst at the band's top
    loss, frequency = budget.worst_return_loss_db(45.0, 1e-12)
    x = 2 * math.pi * 800e6 * 45.0 * 1e-12
    assert frequency == pytest.approx(800e6)
    assert loss == pytest.approx(-20 * math.log10(x / math.sqrt(4 + x * x)), abs=1e-6)
    # twice the capacitance is about 6 dB worse, not better
    assert budget.worst_return_loss_db(45.0, 2e-12)[0] < loss - 5


def test_pad_network_refuses_bad_values():
    with pytest.raises(ValueError):
        budget.pad_network(-45.0, 1e-12, np.array([1e9]))
    with pytest.raises(ValueError):
        budget.pad_network(45.0, -1e-12, np.array([1e9]))


def test_swing_from_current_and_load():
    assert budget.swing_vppd("tt") == pytest.approx(2 * 43.75e-3 * 22.5 * 0.95)
    assert budget.swing_vppd("slow") == pytest.approx(2 * 43.75e-3 * 0.95 * (49.5 * 45 / 94.5) * 0.95)
    assert budget.swing_vppd("fast", trace_factor=1.0) == pytest.approx(2 * 43.75e-3 * 1.05 * (40.5 * 45 / 85.5))


def test_table_has_every_corner_and_the_pad_total():
    rows = budget.table()
    assert [row[0] for row in rows] == ["tt", "slow", "fast"]
    assert all(row[2] == pytest.approx(sum(budget.PAD_PARTS.values())) for row in rows)
    # the high rppd corner is the worse match at low frequency and so the worst here
    assert min(rows, key=lambda row: row[3])[0] == "slow"
