import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^\s*cpu_seconds\s*=\s*(\S+)\s*$")


def run_seconds(log):
    """CPU seconds that one command bench run printed, or None where it printed none."""
    found = []
    for number, line in enumerate(Path(log).read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise ValueError(f"{log}:{number}: cpu_seconds is not a number: {match.group(1)!r}") from None
        if not value >= 0 or value == float("inf"):
            raise ValueError(f"{log}:{number}: cpu_seconds of {value} is not a CPU time")
        found.append(value)
    if len(found) > 1:
        raise ValueError(f"{log}: cpu_seconds printed {len(found)} times")
    return found[0] if found else None


def origin(log, root):
    """(configuration or fault, bench) of a run's command.log below a signoff run folder."""
    parts = Path(log).relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{log}: not below a spec folder")
    bench = parts[parts.index("spec") + 1]
    where = Path(root).name
    if parts[0] == "faults":
        where = f"{where} fault {parts[1]}"
    return where, bench


def collect(roots):
    """Sum of CPU seconds for each (origin, bench), the run count, and the runs that printed none."""
    totals = defaultdict(lambda: [0, 0.0])
    silent = []
    for root in map(Path, roots):
        if not root.is_dir():
            raise FileNotFoundError(f"{root}: no signoff run folder")
        logs = sorted(root.rglob("command.log"))
        if not logs:
            raise ValueError(f"{root}: no command bench ran")
        for log in logs:
            key = origin(log, root)
            seconds = run_seconds(log)
            if seconds is None:
                silent.append(str(log.parent.relative_to(root)))
                continue
            totals[key][0] += 1
            totals[key][1] += seconds
    return dict(totals), silent


def report(roots):
    totals, silent = collect(roots)
    lines = [f"{'run':36s} {'bench':8s} {'runs':>5s} {'cpu_s':>9s}"]
    for (where, bench), (runs, seconds) in sorted(totals.items()):
        lines.append(f"{where:36s} {bench:8s} {runs:5d} {seconds:9.1f}")
    total = sum(seconds for _, seconds in totals.values())
    lines.append(f"cpu_seconds_benches = {total:.1f}")
    lines.append(f"cpu_minutes_benches = {total / 60:.1f}")
    lines.append(f"runs with no CPU figure = {len(silent)}")
    lines += [f"  {folder}" for folder in silent]
    lines.append("Deck benches (swing, rl, ffe, stage_rl), extraction, DRC, LVS and the builds print no CPU figure; "
                 "the whole run's CPU is printed by .ci/run.")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: python3 -m kamrail.cpu_report SIGNOFF_RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        print(report(argv))
    except (OSError, ValueError) as error:
        print(f"cpu_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
