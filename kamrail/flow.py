import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
AGREEMENT_NS = 0.01        # the flow's final report prints two decimals
PHYSICAL = ("Fill cell", "Tap cell", "Endcap cell")

RULE = re.compile(r"=+")
DASHES = re.compile(r"-+")
SLACK = re.compile(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)")
WORST = re.compile(r"worst slack max (-?\d+(?:\.\d+)?)")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
POWER_TOTAL = re.compile(r"Total" + rf"\s+{NUMBER}" * 4 + r"\s+[\d.]+%")
CELL_ROW = re.compile(r"\s+(\S.*?)\s+(\d+)\s+(\d+(?:\.\d+)?)")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def sections(text):
    """The report's sections by title, each framed by a rule of '=', the title and a rule of '-'."""
    lines = text.splitlines()
    found = {}
    starts = [index for index in range(len(lines) - 2)
              if RULE.fullmatch(lines[index].strip()) and DASHES.fullmatch(lines[index + 2].strip())]
    for number, start in enumerate(starts):
        title = lines[start + 1].strip()
        if title in found:
            raise FlowError(f"section {title!r} appears twice")
        stop = starts[number + 1] if number + 1 < len(starts) else len(lines)
        found[title] = "\n".join(lines[start + 3:stop])
    return found


def section(text, title):
    found = sections(text)
    if title not in found:
        raise FlowError(f"no section {title!r}")
    return found[title]


def slack_of(line):
    """The slack on a report_checks slack line; a sign that disagrees with its verdict is garbled."""
    match = SLACK.fullmatch(line.rstrip())
    if match is None:
        raise FlowError(f"garbled slack line: {line.strip()!r}")
    value = float(match.group(1))
    if (value < 0) != (match.group(2) == "VIOLATED"):
        raise FlowError(f"slack and verdict disagree: {line.strip()!r}")
    return value


def paths(body):
    """Path type, corner and slack of every path in a report_checks section."""
    found = []
    for chunk in re.split(r"^(?=Startpoint:)", body, flags=re.MULTILINE):
        if not chunk.startswith("Startpoint:"):
            continue
        kind = re.search(r"^Path Type: (\w+)\s*$", chunk, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", chunk, re.MULTILINE)
        slacks = [slack_of(line) for line in chunk.splitlines() if "slack (" in line]
        if kind is None or corner is None or len(slacks) != 1:
            raise FlowError(f"garbled path: {chunk.splitlines()[0]!r}")
        found.append((kind.group(1), corner.group(1), slacks[0]))
    if not found:
        raise FlowError("a report_checks section holds no path")
    return found


def worst_path_slack(body, delay, corner=None):
    worst = None
    for kind, named, slack in paths(body):
        if kind != delay:
            raise FlowError(f"a {kind} path in a -path_delay {delay} section")
        if corner is not None and named != corner:
            raise FlowError(f"a path of corner {named} in the section of corner {corner}")
        worst = slack if worst is None else min(worst, slack)
    return worst


def corner_slacks(text):
    """Worst setup and hold slack of each corner, over every path group."""
    figures = {}
    for corner in CORNERS:
        for check, delay in CHECKS:
            body = section(text, f"finish report_checks -path_delay {delay} -corner {corner}")
            figures[check, corner] = worst_path_slack(body, delay, corner)
    return figures


def final_slacks(text):
    """Worst setup and hold slack over both corners, as the flow's final report gives them."""
    worst = WORST.fullmatch(section(text, "finish report_worst_slack").strip())
    if worst is None:
        raise FlowError("garbled report_worst_slack section")
    setup = worst_path_slack(section(text, "finish report_checks -path_delay max"), "max")
    if abs(setup - float(worst.group(1))) > AGREEMENT_NS:
        raise FlowError(f"worst slack max {worst.group(1)} disagrees with the worst path, {setup}")
    hold = worst_path_slack(section(text, "finish report_checks -path_delay min"), "min")
    return {"setup": setup, "hold": hold}


def check_agreement(corners, final):
    for check, _ in CHECKS:
        worst = min(corners[check, corner] for corner in CORNERS)
        if abs(worst - final[check]) > AGREEMENT_NS:
            raise FlowError(f"the corner report's worst {check} slack {worst:.3f} ns disagrees with "
                            f"the final report's {final[check]:.3f} ns")


def power_mw(text):
    """Total power of each corner in mW."""
    body = section(text, "finish report_power")
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    found = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        totals = [line for line in table.splitlines() if line.startswith("Total")]
        if len(totals) != 1:
            raise FlowError(f"the power table of corner {corner} has {len(totals)} total lines")
        match = POWER_TOTAL.fullmatch(totals[0].rstrip())
        if match is None:
            raise FlowError(f"garbled power total: {totals[0]!r}")
        found[corner] = float(match.group(4)) * 1e3
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError(f"no power table for {', '.join(missing)}")
    return found


def largest_power_mw(text):
    return max(power_mw(text).values())


def cell_count(text):
    """Instances of the final report's cell usage, fill and tap cells left out."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise FlowError(f"the log has {len(starts)} cell type reports")
    counts = {}
    for line in lines[starts[0] + 1:]:
        match = CELL_ROW.fullmatch(line.rstrip())
        if match is None:
            raise FlowError(f"garbled cell type row: {line!r}")
        name, count = match.group(1), int(match.group(2))
        if name == "Total":
            if count != sum(counts.values()):
                raise FlowError(f"the cell types add up to {sum(counts.values())}, not {count}")
            return sum(value for kind, value in counts.items() if kind not in PHYSICAL)
        counts[name] = count
    raise FlowError("the cell type report has no total")


def drc_count(report, log):
    """Violations in the detailed router's DRC report, which must match its last count in the log."""
    entries = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = DRT_COUNT.findall(log)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the DRC report lists {entries} violations, the router's last count is {counts[-1]}")
    return entries


def antenna_count(log):
    """Nets of the last antenna check in the routing log."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise FlowError("the routing log has no antenna check")
    return int(counts[-1])


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    final = read(reports / "6_finish.rpt")
    corners = corner_slacks(read(reports / "6_finish_corners.rpt"))
    check_agreement(corners, final_slacks(final))

    route_log = read(logs / "5_2_route.log")
    # The antenna report is empty when routing is clean, but it must exist
    read(reports / "drt_antennas.log")
    violations = drc_count(read(reports / "5_route_drc.rpt"), route_log) + antenna_count(route_log)

    values = {f"{check}_slack_{corner}_ns": corners[check, corner] for corner in CORNERS for check, _ in CHECKS}
    values["route_violations"] = violations
    values["power_mw"] = largest_power_mw(final)
    values["cells"] = cell_count(read(logs / "6_report.log"))
    return values


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited with {done.returncode}; last lines of {log}:\n{tail}")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = (Path(folder) if folder else ROOT / "build" / "flow").resolve()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {values[name]:.3f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"power_mw = {values['power_mw']:.3f}")
    print(f"cells = {values['cells']}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
