import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_stream_tb.sv"


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH (Icarus Verilog is required)")
    return path


def _run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(
            f"{Path(command[0]).name} exited with {result.returncode}:\n"
            f"{result.stdout}{result.stderr}"
        )
    return result


def prbs_line_bits(prbs_nibbles, pattern_nibbles, zero_nibbles=4, order=7):
    """Bits that tx_logic puts on the line, earliest first: PRBS, then the 1010 segment, then zeros."""
    if order not in (7, 31):
        raise ValueError(f"order must be 7 or 31, not {order}")
    counts = (prbs_nibbles, pattern_nibbles, zero_nibbles)
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise ValueError(f"nibble counts must be non-negative integers, not {counts}")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL under {ROOT / 'rtl'}")
    if not BENCH.is_file():
        raise RuntimeError(f"missing source {BENCH}")
    sources.append(BENCH)
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")

    with tempfile.TemporaryDirectory(prefix="kamrail_stream_") as folder:
        folder = Path(folder)
        image = folder / "logic_stream.vvp"
        stream = folder / "stream.txt"

        # BUILD AND RUN
        _run([iverilog, "-g2012", "-s", "logic_stream_tb", "-o", str(image), *map(str, sources)], folder)
        command = [vvp, "-n", str(image), f"+out={stream}", f"+prbs={prbs_nibbles}",
                   f"+pattern={pattern_nibbles}", f"+zeros={zero_nibbles}"]
        if order == 31:
            command.append("+prbs31")
        log = _run(command, folder)
        if "FATAL" in log.stdout or "ERROR" in log.stdout:
            raise RuntimeError(f"testbench reported a failure:\n{log.stdout}")
        if not stream.is_file():
            raise RuntimeError(f"testbench wrote no stream file:\n{log.stdout}")

        # PARSE
        lines = stream.read_text().splitlines()

    expected = sum(counts)
    if len(lines) != expected:
        raise RuntimeError(f"stream has {len(lines)} lines, expected {expected}")
    bits = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 4 or any(field not in ("0", "1") for field in fields):
            raise RuntimeError(f"bad stream line {number}: {line!r}")
        bits.extend(int(field) for field in fields)
    return bits


def prbs7_line_bits(prbs_nibbles, pattern_nibbles, zero_nibbles=4):
    return prbs_line_bits(prbs_nibbles, pattern_nibbles, zero_nibbles, order=7)
