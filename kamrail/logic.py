import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("failures", "cases", "timeouts_flagged", "reset_unknowns")
TOP = "logic_tb"
LOG = "logic.log"
CROSSED_TABLE = Path("benches") / "crossed_table.txt"

FIGURE_LINE = re.compile(r"logic\.(\w+) = (\S+)")
COUNT = re.compile(r"\d+")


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
