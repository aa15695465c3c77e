import re
import sys
from pathlib import Path

from kamrail import measure
from kamrail.mux_skew import sample_order

LIMIT_PS = 40.0
CHECKED_BITS = 127
REQUIRED = ("bit_errors", "bits_checked", "even_odd_ps", "model_even_odd_ps", "model_dcc_code", "cpu_seconds")
SIGNED = ("even_odd_signed_ps", "even_odd_prbs_signed_ps")  # printed by lanes that measure even/odd with its sign
FOLDER = re.compile(r"(?P<corner>[a-z]+)_duty_error_(?P<duty>-?\d+(\.\d+)?)_sample_(?P<sample>\d+)")


# SAMPLES

def read_sample(path):
    """The lane's figures from one sample's log: every REQUIRED one, and those of SIGNED that it prints.

    A missing, repeated or unparsed figure of either list raises, and so
    does a log that prints only one of the signed figures.
    """
    found = measure.read_figures(path, REQUIRED, SIGNED)
    signed = [name for name in SIGNED if name in found]
    if signed and len(signed) != len(SIGNED):
        raise ValueError(f"{path}: {', '.join(signed)} without the other signed figures")
    return found


def sample_logs(folder, bench="lane_mismatch"):
    """Sample logs of a run folder by input duty error, each list in sample order; a stray folder name raises."""
    runs = {}
    for sample in Path(folder).glob(f"spec/{bench}/*"):
        match = FOLDER.fullmatch(sample.name)
        if not match:
            raise ValueError(f"{sample}: not a sample folder")
        runs.setdefault(float(match.group("duty")), []).append(sample / "command.log")
    return {duty: sorted(logs, key=sample_order) for duty, logs in sorted(runs.items())}


# SUMMARY

def worst(rows, name, key=abs):
    """(sample, value) of the row whose figure is largest under key; the first such row wins a tie."""
    if not rows:
        raise ValueError("no samples")
    best = None
    for sample, row in rows:
        if best is None or key(row[name]) > key(best[1]):
            best = (sample, row[name])
    return best


def verdict(value, limit=LIMIT_PS):
    return "met" if value <= limit else "missed"


def summary(runs, expected, duties):
    """Table of every sample, then each setting's worst and mean plus three sigma against the row; text and a pass flag.

    runs maps each input duty error to its sample logs. Every duty error
    of duties must hold exactly expected samples, and no other may appear.
    """
    if sorted(runs) != sorted(duties):
        raise ValueError(f"samples at input duty errors {sorted(runs)}, expected {sorted(duties)}")
    passed = True
    lines = []
    for duty in sorted(duties):
        logs = runs[duty]
        if len(logs) != expected:
            raise ValueError(f"{len(logs)} sample logs at {duty:+.2f} input duty error, {expected} expected")
        rows, failed = [], []
        for log in logs:
            try:
                rows.append((log.parent.name, read_sample(log)))
            except ValueError as error:
                failed.append(str(error))
        if failed:
            raise ValueError(f"{len(failed)} of {len(logs)} samples at {duty:+.2f} have no figures:\n" + "\n".join(failed))
        signed = [name for name in SIGNED if name in rows[0][1]]
        if any([name for name in SIGNED if name in row] != signed for _, row in rows):
            raise ValueError(f"at {duty:+.2f} some samples print signed even/odd and others do not")
        names = ["bit_errors", "bits_checked", "even_odd_ps", *signed, "model_even_odd_ps", "model_dcc_code",
                 "cpu_seconds"]

        lines.append(f"## Input duty error {duty * 100:+.0f}%")
        lines.append("")
        lines.append("| sample | " + " | ".join(names) + " |")
        lines.append("|---" * (len(names) + 1) + "|")
        for sample, row in rows:
            cells = [f"{row[name]:.0f}" if name in ("bit_errors", "bits_checked", "model_dcc_code") else
                     f"{row[name]:.1f}" if name == "cpu_seconds" else f"{row[name]:.2f}" for name in names]
            lines.append(f"| {sample} | " + " | ".join(cells) + " |")
        lines.append("")

        errors = sum(int(row["bit_errors"]) for _, row in rows)
        short = [sample for sample, row in rows if row["bits_checked"] < CHECKED_BITS]
        sample, largest = worst(rows, "even_odd_ps")
        mean, sigma, bound = measure.spread([row["even_odd_ps"] for _, row in rows], least=2)
        checks = [(errors == 0 and not short, f"bit errors: {errors} in all samples"
                   + (f", fewer than {CHECKED_BITS} bits checked in {', '.join(short)}" if short else "")),
                  (largest <= LIMIT_PS, f"even_odd_ps worst: {largest:.2f} ps ({sample}) against {LIMIT_PS:.0f} ps, "
                   f"{verdict(largest)}"),
                  (bound <= LIMIT_PS, f"even_odd_ps mean plus three sigma: {mean:.2f} + 3 x {sigma:.2f} = "
                   f"{bound:.2f} ps against {LIMIT_PS:.0f} ps, {verdict(bound)}")]
        for name in signed:
            sample, largest = worst(rows, name)
            mean, sigma, bound = measure.spread([row[name] for _, row in rows], least=2)
            checks.append((max(abs(largest), bound) <= LIMIT_PS, f"{name}: worst {largest:+.2f} ps ({sample}), mean {mean:+.2f} ps, "
                           f"sigma {sigma:.2f} ps, |mean| plus three sigma {bound:.2f} ps against {LIMIT_PS:.0f} ps, "
                           f"{verdict(max(abs(largest), bound))}"))
        for held, line in checks:
            passed &= held
            lines.append(f"- {line}")
        lines.append("")
    return "\n".join(lines), passed


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m kamrail.lane_mismatch RUN_FOLDER SAMPLES DUTY_ERRORS (as -0.08,0.08)")
    folder, expected = Path(sys.argv[1]), int(sys.argv[2])
    duties = [float(word) for word in sys.argv[3].split(",")]
    text, passed = summary(sample_logs(folder), expected, duties)
    (folder / "summary.md").write_text(text)
    print(text, end="")
    if not passed:
        raise SystemExit("lane-mismatch: a sample has bit errors, or even/odd misses the row")


if __name__ == "__main__":
    main()
