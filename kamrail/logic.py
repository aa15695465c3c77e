import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "cases", "timeouts_flagged", "reset_unknowns")
TOP = "logic_tb"
LOG = "logic.log"
CROSSED_TABLE = Path("benches") / "crossed_table.txt"

FIGURE_LINE = re.compile(r"logic\.(\w+) = (\S+)")
COUNT = re.compile(r"\d+")


# DCC search rule of rtl/dcc_loop.sv
START_CODE = 32
LAST_TRIP = 62
SEARCHES = ((0, 0), (1, 0), (0, 1), (1, 1))  # (chop, half) in the loop's order


class BenchError(RuntimeError):
    pass


def parse_log(text):
    """The four counts of a bench log, each printed exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("logic."):
            continue
        match = FIGURE_LINE.fullmatch(line.rstrip())
        if match is None:
            raise BenchError(f"line {number} is garbled: {line!r}")
        name, value = match.groups()
        if name not in FIGURES:
            raise BenchError(f"line {number} names no figure of the bench: {line!r}")
        if name in values:
            raise BenchError(f"logic.{name} is printed twice, again at line {number}")
        if not COUNT.fullmatch(value):
            raise BenchError(f"logic.{name} is not a count: {value!r}")
        values[name] = int(value)

    missing = [f"logic.{name}" for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"the log has no {', '.join(missing)}")
    return values


def check_log(text):
    """A $fatal or $error of the bench or the model fails the run whatever the counts say."""
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR")) or "$fatal" in line:
            raise BenchError(f"the bench stopped: {line.strip()}")


def sources(root=ROOT):
    rtl = sorted((root / "rtl").glob("*.sv"))
    model = sorted((root / "model").glob("*.sv"))
    bench = root / "benches" / f"{TOP}.sv"
    if not rtl:
        raise BenchError(f"no RTL under {root / 'rtl'}")
    if not model:
        raise BenchError(f"no model under {root / 'model'}")
    if not bench.is_file():
        raise BenchError(f"missing {bench}")
    return [*rtl, *model, bench]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH (Icarus Verilog is required)")
    return path


def run_bench(folder, root=ROOT, table=None, options=()):
    """Builds and runs the bench in folder and returns its counts.

    table replaces the committed trim table of the crossed corner, and options
    are further plusargs of the run (+crossed_only runs that case alone).
    """
    folder = Path(folder)
    files = sources(root)
    table = Path(table if table is not None else Path(root) / CROSSED_TABLE).resolve()
    if not table.is_file():
        raise BenchError(f"missing {table}, the crossed corner's trim table (make crossed-table)")
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / f"{TOP}.vvp"
    log = folder / LOG

    built = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(image), *map(str, files)],
                           cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog exited with {built.returncode}:\n{built.stdout}{built.stderr}")

    ran = subprocess.run([vvp, "-n", str(image), f"+crossed_table={table}", *options], cwd=folder,
                         capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    try:
        if ran.returncode != 0:
            raise BenchError(f"vvp exited with {ran.returncode}")
        check_log(ran.stdout + ran.stderr)
        return parse_log(ran.stdout)
    except BenchError as error:
        tail = "\n".join((ran.stdout + ran.stderr).splitlines()[-20:])
        raise BenchError(f"{error}\nlast lines of {log}:\n{tail}") from None


# DECISION COUNT

def search_decisions(zero, offset, half_step=0.5):
    """Decisions of one training of dcc_loop for parts with a zero and an offset in LSB.

    The offset favours decision 1 with chop low, so the threshold of a search
    is zero - half_step * half - offset with chop low and zero - half_step *
    half + offset with chop high, and its trip is the floor of that. A search
    starts at its first code with no decision and steps one code a decision,
    so it takes start - trip + 1 decisions going down and trip - start + 2
    going up. Arrays broadcast. Returns the decisions, the trips (last axis of
    four) and whether every trip lies in 0 to 62; decisions past a missing
    trip are not counted and mean nothing.
    """
    zero, offset = np.broadcast_arrays(np.asarray(zero, dtype=float), np.asarray(offset, dtype=float))
    if not (np.all(np.isfinite(zero)) and np.all(np.isfinite(offset)) and math.isfinite(half_step)):
        raise ValueError("zero, offset and half step must be numbers")
    start = np.full(zero.shape, START_CODE)
    decisions = np.zeros(zero.shape, dtype=int)
    trained = np.ones(zero.shape, dtype=bool)
    trips = []
    for chop, half in SEARCHES:
        threshold = zero - half_step * half + (offset if chop else -offset)
        trip = np.floor(threshold).astype(int)
        decisions += np.where(start > threshold, start - trip + 1, trip - start + 2)
        trained &= (trip >= 0) & (trip <= LAST_TRIP)
        trips.append(trip)
        start = trip
    return decisions, np.stack(trips, axis=-1), trained


def worst_decisions(centre, zero_spread, offset_spread, half_steps=(0.35, 0.5, 0.65), grid=0.01):
    """Largest decision count of a part that trains, over zeros within centre +- zero_spread and offsets
    within +- offset_spread (LSB). Returns the count, the zero, the offset and the half step of that part.
    """
    if not (zero_spread >= 0 and offset_spread >= 0 and grid > 0):
        raise ValueError("spreads must not be negative and the grid must be positive")
    zeros = centre + np.linspace(-zero_spread, zero_spread, int(round(2 * zero_spread / grid)) + 1)
    offsets = np.linspace(-offset_spread, offset_spread, int(round(2 * offset_spread / grid)) + 1)
    zero, offset = np.meshgrid(zeros, offsets, indexing="ij")
    worst = None
    for half_step in half_steps:
        decisions, _, trained = search_decisions(zero, offset, half_step)
        if not trained.any():
            continue
        index = np.unravel_index(np.argmax(np.where(trained, decisions, -1)), decisions.shape)
        if worst is None or decisions[index] > worst[0]:
            worst = (int(decisions[index]), float(zero[index]), float(offset[index]), half_step)
    if worst is None:
        raise ValueError("no part in the region trains")
    return worst


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            values = run_bench(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="kamrail_logic_") as scratch:
                values = run_bench(scratch)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
