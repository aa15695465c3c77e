import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import dcc_fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "dcc_run"
TIMED_OUT_RUN = CASES / "dcc_run_timeout"
SAMPLE = "tt_duty_error_0.08_sample_1"
INF = math.inf


# SYNTHETIC PARTS

def outcomes(zero, offset, half_step=0.5):
    """The loop's searches on a part: each trips at the floor of its threshold, and the first to pass an end stops."""
    result = []
    for chop, half in dcc_fit.SEARCHES:
        trip = math.floor(zero - half_step * half + (offset if chop else -offset))
        if trip < 0:
            return result + [("low", 0)]
        if trip > 62:
            return result + [("high", 63)]
        result.append(("trip", trip))
    return result


def population(count, mean_z, mean_v, sigma_z, sigma_v, rho, seed):
    covariance = [[sigma_z ** 2, rho * sigma_z * sigma_v], [rho * sigma_z * sigma_v, sigma_v ** 2]]
    parts = np.random.default_rng(seed).multivariate_normal([mean_z, mean_v], covariance, count)
    found = [outcomes(zero, offset) for zero, offset in parts]
    return [dcc_fit.intervals(part) for part in found], [part[-1][0] != "trip" for part in found]


def deviations(result, truth):
    return {name: (result["figures"][name] - value) / result["errors"][name] for name, value in zip(dcc_fit.NAMES, truth)}


# ESTIMATES AND BOUNDS

def test_estimates_of_the_dcc_note_example():
    zero, offset = dcc_fit.estimates([("trip", 8), ("trip", 11), ("trip", 8), ("trip", 11)])
    assert (zero, offset) == (10.25, 1.5)
    zero, offset = dcc_fit.estimates([("trip", 11), ("trip", 8), ("trip", 11), ("trip", 8)])
    assert (zero, offset) == (10.25, -1.5)


def test_estimates_need_four_trips():
    with pytest.raises(ValueError):
        dcc_fit.estimates([("trip", 8), ("low", 0)])


@pytest.mark.parametrize("found, expected", [
    ([("trip", 7), ("trip", 4), ("trip", 7), ("trip", 4)], [(7.5, 8.0), (4.5, 5.0)]),
    ([("trip", 7), ("trip", 4), ("trip", 6), ("trip", 4)], [(7.0, 7.5), (4.5, 5.0)]),
    ([("low", 0)], [(-INF, 0.0), (-INF, INF)]),
    ([("trip", 9), ("low", 0)], [(9.0, 10.0), (-INF, 0.0)]),
    ([("trip", 0), ("trip", 12), ("low", 0)], [(0.0, 0.5), (12.0, 13.0)]),
    ([("trip", 0), ("trip", 0), ("trip", 0), ("low", 0)], [(0.5, 1.0), (0.0, 0.5)]),
    ([("trip", 55), ("high", 63)], [(55.0, 56.0), (63.0, INF)]),
    ([("high", 63)], [(63.0, INF), (-INF, INF)]),
])
def test_bounds_of_chop_low_and_high(found, expected):
    assert dcc_fit.intervals(found) == expected


def test_disagreeing_searches_give_their_hull():
    bounds = dcc_fit.intervals([("trip", 7), ("trip", 4), ("trip", 4), ("trip", 4)])
    assert bounds == [(4.5, 8.0), (4.5, 5.0)]


# NORMAL MASS

@pytest.mark.parametrize("rho", [-0.6, 0.0, 0.5])
def test_quadrant_mass_known_answer(rho):
    mass = dcc_fit.rectangle_mass([-INF, 0.0], [-INF, 0.0], 0.0, 0.0, 1.0, 1.0, rho)[0]
    assert mass == pytest.approx(0.25 + math.asin(rho) / (2 * math.pi), abs=1e-6)


def test_mass_of_a_small_cell_is_the_density_times_its_area():
    mass = dcc_fit.rectangle_mass([1.0, 1.01], [2.0, 2.01], 1.0, 2.0, 2.0, 0.5, 0.0)[0]
    assert mass == pytest.approx(1e-4 / (2 * math.pi * 2.0 * 0.5), rel=1e-3)


def test_mass_follows_the_mean_and_spread():
    wide = dcc_fit.rectangle_mass([-1.0, 1.0], [-INF, INF], 0.0, 0.0, 2.0, 1.0, 0.0)[0]
    assert wide == pytest.approx(math.erf(0.5 / math.sqrt(2)), abs=1e-6)
    shifted = dcc_fit.rectangle_mass([-INF, INF], [3.0, INF], 0.0, 3.0, 1.0, 1.0, 0.3)[0]
    assert shifted == pytest.approx(0.5, abs=1e-6)


def test_erfc_known_answers():
    for x in (-3.0, -0.4, 0.0, 0.7, 2.5, 5.0):
        assert dcc_fit.erfc(x) == pytest.approx(math.erfc(x), rel=2e-7)


def test_binomial_p_value():
    assert dcc_fit.binomial_p_value(0, 10, 0.5) == pytest.approx(2 / 1024)
    assert dcc_fit.binomial_p_value(5, 10, 0.5) == pytest.approx(1.0)
    assert dcc_fit.binomial_p_value(0, 100, 0.0) == pytest.approx(1.0)
    assert dcc_fit.binomial_p_value(3, 100, 0.0) == 0.0


# FIT

@pytest.mark.parametrize("rho", [0.4, -0.5])
def test_fit_recovers_an_uncut_population(rho):
    truth = (32.0, 0.3, 1.7, 1.5, rho)
    bounds, cut = population(300, *truth, seed=21)
    assert not any(cut)
    result = dcc_fit.fit(bounds)
    assert all(abs(value) < 3 for value in deviations(result, truth).values())
    assert result["errors"]["sigma_z"] < 0.15 and result["errors"]["rho"] < 0.1
    assert sum(dcc_fit.time_out_rates(result["theta"])) < 1e-6


@pytest.mark.parametrize("truth, end", [((5.5, 0.5, 2.0, 3.0, 0.4), 0), ((5.5, 0.5, 2.0, 3.0, -0.4), 0),
                                        ((58.0, -0.5, 2.0, 3.0, 0.4), 1), ((58.0, -0.5, 2.0, 3.0, -0.4), 1)])
def test_fit_with_censored_parts_recovers_the_population(truth, end):
    count = 300
    bounds, cut = population(count, *truth, seed=5)
    measured = sum(cut)
    assert 30 < measured < 150

    result = dcc_fit.fit(bounds)
    assert all(abs(value) < 3 for value in deviations(result, truth).values())
    rates = dcc_fit.time_out_rates(result["theta"])
    assert rates[1 - end] < 1e-3
    assert dcc_fit.binomial_p_value(measured, count, sum(rates)) > 0.05

    # Leaving the timed-out parts out shrinks the spread and halves the predicted rate
    naive = dcc_fit.fit(bounds, leave_out=cut)
    assert max(abs(value) for value in deviations(naive, truth).values()) > 4
    assert sum(dcc_fit.time_out_rates(naive["theta"])) * count < 0.6 * measured
    assert dcc_fit.binomial_p_value(measured, count, sum(dcc_fit.time_out_rates(naive["theta"]))) < 1e-3


def test_correlation_sign_is_kept():
    positive = dcc_fit.fit(population(200, 8.0, 0.0, 2.0, 2.5, 0.6, seed=8)[0])["figures"]["rho"]
    negative = dcc_fit.fit(population(200, 8.0, 0.0, 2.0, 2.5, -0.6, seed=8)[0])["figures"]["rho"]
    assert positive > 0.4 and negative < -0.4


def test_fit_needs_three_trained_parts():
    bounds, _ = population(2, 32.0, 0.0, 1.0, 1.0, 0.0, seed=1)
    with pytest.raises(ValueError):
        dcc_fit.fit(bounds + [[(-INF, 0.0), (-INF, INF)]])
    with pytest.raises(ValueError):
        dcc_fit.fit([])


def test_leave_out_must_match_the_samples():
    bounds, _ = population(5, 32.0, 0.0, 1.0, 1.0, 0.0, seed=1)
    with pytest.raises(ValueError):
        dcc_fit.fit(bounds, leave_out=[False] * 4)


# RUN FOLDERS

def test_read_run_known_answer():
    samples = dcc_fit.read_run(RUN)
    assert [sample["sample"] for sample in samples] == [1, 2]
    assert [sample["outcomes"] for sample in samples] == [
        [("trip", 7), ("trip", 4), ("trip", 7), ("trip", 4)], [("trip", 14), ("trip", 13), ("trip", 14), ("trip", 12)]]
    assert not any(sample["timed_out"] for sample in samples)
    assert samples[0]["corner"] == "tt" and samples[0]["duty_error"] == 0.08
    assert samples[1]["figures"]["trip_margin_codes"] == 12


def test_timed_out_sample_is_read_as_censored():
    [sample] = dcc_fit.read_run(TIMED_OUT_RUN)
    assert sample["timed_out"] and sample["outcomes"] == [("low", 0)]
    assert sample["duty_error"] == 0.15 and sample["sample"] == 0
    assert sample["end_output_mv"] == pytest.approx(30.634)
    assert dcc_fit.intervals(sample["outcomes"]) == [(-INF, 0.0), (-INF, INF)]


def test_table_lists_every_sample():
    table = dcc_fit.sample_table(dcc_fit.read_run(RUN) + dcc_fit.read_run(TIMED_OUT_RUN))
    lines = table.splitlines()
    assert len(lines) == 5
    assert "| 1 | trained | 7 4 7 4 | 6.25 | -1.50 | 4 | 6 | 10 | 3.84 |" in lines[2]
    assert "timed out at code 0" in lines[4]


def test_command_line(capsys):
    assert dcc_fit.main(["--table", str(RUN)]) == 0
    assert "| 2 | trained | 14 13 14 12 |" in capsys.readouterr().out
    assert dcc_fit.main([str(RUN)]) == 1
    assert "at least 3" in capsys.readouterr().err


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run, run / "spec" / "dcc" / SAMPLE


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("damage", ["no decisions", "no log", "header", "columns", "number", "decision",
                                    "trip differs", "no trips", "order", "no pair", "name", "twice"])
def test_garbled_sample_fails(tmp_path, damage):
    run, sample = copy_run(tmp_path)
    decisions, log = sample / "decisions.txt", sample / "command.log"
    if damage == "no decisions":
        decisions.unlink()
    elif damage == "no log":
        log.unlink()
    elif damage == "header":
        rewrite(decisions, "output_mv", "output")
    elif damage == "columns":
        rewrite(decisions, "0 0 10 1 64", "0 0 10 1")
    elif damage == "number":
        rewrite(decisions, "0 0 10 1 64", "0 0 1O 1 64")
    elif damage == "decision":
        rewrite(decisions, "0 0 10 1 64 0.000 79.059 1 1", "0 0 10 1 64 0.000 79.059 1 2")
    elif damage == "trip differs":
        rewrite(log, "trip_chop1_half0 = 4", "trip_chop1_half0 = 5")
    elif damage == "no trips":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("trip_chop1")))
    elif damage == "order":
        lines = decisions.read_text().splitlines()
        decisions.write_text("\n".join([lines[0]] + [line for line in lines[1:] if line.startswith("1 0")]
                                       + [line for line in lines[1:] if not line.startswith("1 0")]) + "\n")
    elif damage == "no pair":
        lines = decisions.read_text().splitlines()
        decisions.write_text("\n".join(line for line in lines if not line.startswith("0 1")) + "\n")
    elif damage == "name":
        sample.rename(sample.parent / "tt_sample_1")
    elif damage == "twice":
        log.write_text(log.read_text() + "trim = 6\n")
    with pytest.raises(dcc_fit.RunError):
        dcc_fit.read_run(run)
    assert dcc_fit.main(["--table", str(run)]) == 1


def test_time_out_with_decisions_that_trip_fails(tmp_path):
    run, sample = copy_run(tmp_path)
    (sample / "command.log").write_text("SearchTimeOut: the decision is 1 at code 0\n")
    with pytest.raises(dcc_fit.RunError):
        dcc_fit.read_run(run)


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(dcc_fit.RunError):
        dcc_fit.read_run(tmp_path / "none")
    (tmp_path / "empty" / "spec" / "dcc").mkdir(parents=True)
    with pytest.raises(dcc_fit.RunError):
        dcc_fit.read_run(tmp_path / "empty")


def test_mixed_settings_fail(tmp_path):
    run, _ = copy_run(tmp_path)
    shutil.copytree(TIMED_OUT_RUN / "spec" / "dcc" / "tt_duty_error_0.15", run / "spec" / "dcc" / "tt_duty_error_0.15")
    with pytest.raises(dcc_fit.RunError, match="mixes"):
        dcc_fit.read_run(run)


def test_report_of_a_run_folder(tmp_path):
    run = tmp_path / "run"
    bench = run / "spec" / "dcc"
    header = " ".join(dcc_fit.DECISION_COLUMNS)
    parts = [(9.3, 1.2), (8.1, -2.3), (10.6, 0.4), (7.4, 3.1), (9.9, -0.8), (8.8, 2.2), (2.1, 3.6)]
    for number, (zero, offset) in enumerate(parts, 1):
        folder = bench / f"slow_duty_error_0.08_sample_{number}"
        folder.mkdir(parents=True)
        rows = [header]
        found = outcomes(zero, offset)
        for (chop, half), (kind, code) in zip(dcc_fit.SEARCHES, found):
            if kind == "trip":
                rows += [f"{chop} {half} {code} 1 1 0 0 0 0 -1.0 1.0", f"{chop} {half} {code + 1} 1 1 0 0 0 1 1.0 2.0"]
            else:
                rows.append(f"{chop} {half} 0 1 1 0 0 0 1 5.0 3.0")
        (folder / "decisions.txt").write_text("\n".join(rows) + "\n")
        if found[-1][0] == "trip":
            log = "".join(f"trip_chop{chop}_half{half} = {code}\n"
                          for (chop, half), (_, code) in zip(dcc_fit.SEARCHES, found))
        else:
            log = "SearchTimeOut: the decision is 1 at code 0, so the search would stop there with no trip\n"
        (folder / "command.log").write_text(log)

    text = dcc_fit.report(run)
    assert "samples = 7" in text and "timed_out = 1" in text and "measured_timeouts = 1 of 7" in text
    assert "corner = slow" in text and "duty_error = 0.08" in text
    for name in dcc_fit.NAMES:
        assert f"{name} = " in text
    assert "trained samples alone" in text
