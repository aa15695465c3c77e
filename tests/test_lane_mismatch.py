import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kamrail import lane_mismatch  # noqa: E402

LOG = """model_even_odd_ps = 5.27
model_dcc_code = 56
model_decisions = 31
model_timed_out = 0
bit_errors = {errors}
bits_checked = 127
eye_height_vppd = 1.4351
even_odd_ps = {even_odd}
power_mw = 198.04
cpu_seconds = 287.6
"""


def write_run(folder, values, duty=-0.08, errors=0, signed=None):
    """One sample folder and log for each even/odd value, samples numbered from 1 in the order given."""
    for number, value in enumerate(values, 1):
        sample = folder / "spec" / "lane_mismatch" / f"slow_duty_error_{duty}_sample_{number}"
        sample.mkdir(parents=True)
        text = LOG.format(errors=errors, even_odd=value)
        if signed is not None:
            text += f"even_odd_signed_ps = {signed[number - 1]}\neven_odd_prbs_signed_ps = {signed[number - 1] / 2}\n"
        (sample / "command.log").write_text(text)


def run_summary(folder, expected=3, duties=(-0.08,)):
    return lane_mismatch.summary(lane_mismatch.sample_logs(folder), expected, duties)


# ONE SAMPLE

def test_read_sample_takes_the_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.format(errors=2, even_odd=13.43))
    found = lane_mismatch.read_sample(log)
    assert found == {"bit_errors": 2.0, "bits_checked": 127.0, "even_odd_ps": 13.43, "model_even_odd_ps": 5.27,
                     "model_dcc_code": 56.0, "cpu_seconds": 287.6}
    log.write_text(LOG.format(errors=0, even_odd=1) + "even_odd_signed_ps = -12.5\neven_odd_prbs_signed_ps = 3\n")
    found = lane_mismatch.read_sample(log)
    assert found["even_odd_signed_ps"] == -12.5 and found["even_odd_prbs_signed_ps"] == 3.0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("even_odd_ps = 13.43\n", ""),
    lambda text: text + "even_odd_ps = 13.43\n",
    lambda text: text.replace("even_odd_ps = 13.43", "even_odd_ps = thirteen"),
    lambda text: text.replace("even_odd_ps = 13.43", "even_odd_ps = 13.43 ps"),
    lambda text: text.replace("even_odd_ps = 13.43", "even_odd_ps = nan"),
    lambda text: text + "even_odd_signed_ps = 1.0\n",
    lambda text: "lane: the DCC loop timed out on the model, so drv_en stays low and the lane is not run\n",
    lambda text: "",
])
def test_read_sample_refuses_a_missing_or_garbled_log(tmp_path, change):
    log = tmp_path / "command.log"
    log.write_text(change(LOG.format(errors=0, even_odd=13.43)))
    with pytest.raises(ValueError):
        lane_mismatch.read_sample(log)


def test_read_sample_needs_the_log(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        lane_mismatch.read_sample(tmp_path / "command.log")


# WORST AND STATISTICS

@pytest.mark.parametrize("values, sample, value", [
    ([3.0, -7.0, 5.0], "b", -7.0),
    ([5.0, 7.0, -3.0], "b", 7.0),
    ([-7.0, 3.0, 5.0], "a", -7.0),
    ([5.0, 3.0, -7.0], "c", -7.0),
])
def test_worst_is_the_largest_magnitude_in_any_order(values, sample, value):
    rows = [(name, {"x": item}) for name, item in zip("abc", values)]
    assert lane_mismatch.worst(rows, "x") == (sample, value)


def test_summary_known_answer_meets_the_row(tmp_path):
    write_run(tmp_path, [1.0, 3.0, 2.0])
    text, passed = run_summary(tmp_path)
    assert passed
    assert "even_odd_ps worst: 3.00 ps (slow_duty_error_-0.08_sample_2) against 40 ps, met" in text
    assert "2.00 + 3 x 1.00 = 5.00 ps against 40 ps, met" in text
    assert text.count("| slow_duty_error_-0.08_sample_") == 3


def test_summary_known_answer_misses_the_row_by_its_spread(tmp_path):
    # Every sample is under 40 ps, and the mean plus three sigma is 20 + 3 x 10 = 50 ps
    write_run(tmp_path, [30.0, 10.0, 20.0])
    text, passed = run_summary(tmp_path)
    assert not passed
    assert "worst: 30.00 ps (slow_duty_error_-0.08_sample_1) against 40 ps, met" in text
    assert "20.00 + 3 x 10.00 = 50.00 ps against 40 ps, missed" in text


def test_summary_misses_the_row_on_the_worst_sample(tmp_path):
    write_run(tmp_path, [41.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    text, passed = run_summary(tmp_path, expected=10)
    assert not passed
    assert "41.00 ps (slow_duty_error_-0.08_sample_1) against 40 ps, missed" in text


def test_summary_fails_on_bit_errors(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0], errors=1)
    text, passed = run_summary(tmp_path)
    assert not passed
    assert "bit errors: 3 in all samples" in text


def test_summary_takes_the_signed_figures_with_their_sign(tmp_path):
    write_run(tmp_path, [12.0, 10.0, 14.0], signed=[-12.0, -10.0, -14.0])
    text, passed = run_summary(tmp_path)
    assert passed
    assert "even_odd_signed_ps: worst -14.00 ps (slow_duty_error_-0.08_sample_3), mean -12.00 ps" in text
    assert "|mean| plus three sigma 18.00 ps" in text
    assert "even_odd_prbs_signed_ps: worst -7.00 ps" in text


def test_summary_of_both_settings(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0], duty=-0.08)
    write_run(tmp_path, [4.0, 5.0, 6.0], duty=0.08)
    text, passed = run_summary(tmp_path, duties=(-0.08, 0.08))
    assert passed
    assert text.index("Input duty error -8%") < text.index("Input duty error +8%")
    assert "6.00 ps (slow_duty_error_0.08_sample_3)" in text


def test_summary_refuses_a_missing_sample_log(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "spec/lane_mismatch/slow_duty_error_-0.08_sample_2/command.log").unlink()
    with pytest.raises(ValueError, match="(?s)1 of 3 samples.*sample_2"):
        run_summary(tmp_path)


@pytest.mark.parametrize("values, expected, duties", [
    ([1.0, 2.0], 3, (-0.08,)),
    ([1.0, 2.0, 3.0, 4.0], 3, (-0.08,)),
    ([1.0, 2.0, 3.0], 3, (-0.08, 0.08)),
    ([], 3, (-0.08,)),
])
def test_summary_refuses_a_wrong_count_of_samples(tmp_path, values, expected, duties):
    write_run(tmp_path, values)
    with pytest.raises(ValueError):
        run_summary(tmp_path, expected, duties)


def test_summary_refuses_signed_figures_in_some_samples_only(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0])
    log = tmp_path / "spec/lane_mismatch/slow_duty_error_-0.08_sample_3/command.log"
    log.write_text(log.read_text() + "even_odd_signed_ps = 3\neven_odd_prbs_signed_ps = 1\n")
    with pytest.raises(ValueError, match="some samples"):
        run_summary(tmp_path)


def test_stray_folder_raises(tmp_path):
    write_run(tmp_path, [1.0, 2.0, 3.0])
    (tmp_path / "spec/lane_mismatch/slow_duty_error_-0.08").mkdir()
    with pytest.raises(ValueError, match="not a sample folder"):
        lane_mismatch.sample_logs(tmp_path)


def test_summary_misses_the_row_on_the_signed_figures_alone(tmp_path):
    # Magnitudes as printed meet the row, and the signed figures spread over both signs
    write_run(tmp_path, [12.0, 10.0, 14.0], signed=[-30.0, 30.0, -39.0])
    text, passed = run_summary(tmp_path)
    assert not passed
    assert "even_odd_ps mean plus three sigma: 12.00 + 3 x 2.00 = 18.00 ps against 40 ps, met" in text
    assert "even_odd_signed_ps: worst -39.00 ps (slow_duty_error_-0.08_sample_3)" in text
    assert text.count("missed") == 2  # both signed figures
