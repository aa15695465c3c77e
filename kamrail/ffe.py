import math
import os
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kamrail import measure

UI = 1.25e-9
RUN_BITS = 8
CODES = range(11)


class Transition(NamedTuple):
    rising: bool
    run_level: float          # 8th bit of the preceding run, at mid-UI (V)
    transition_level: float   # first bit after the crossing, at mid-UI (V)
    deemph_db: float


class CodeResult(NamedTuple):
    rising_db: float
    falling_db: float
    deemph_db: float          # mean of the two polarities


def deemphasis_db(transition_level, run_level):
    """20 log10 of the transition bit over the settled run, as magnitudes.

    The two levels must lie on opposite sides of zero.
    """
    levels = (float(transition_level), float(run_level))
    if not all(math.isfinite(level) for level in levels):
        raise ValueError(f"levels must be finite, not {levels}")
    if levels[0] * levels[1] >= 0:
        raise ValueError(f"transition and run levels {levels} are not of opposite sign")
    return 20 * math.log10(-levels[0] / levels[1])


def zero_crossings(t, v):
    """Times at which v changes sign, by linear interpolation; v > 0 counts as high."""
    t, v = measure.check_waveform(t, v)
    high = v > 0
    edges = np.flatnonzero(high[:-1] != high[1:])
    before, after = v[edges], v[edges + 1]
    return t[edges] + (t[edges + 1] - t[edges]) * before / (before - after)


def transitions(t, v, ui=UI, run_bits=RUN_BITS):
    """Every crossing that follows a run of at least run_bits bits.

    Crossings stand for the bit boundaries. The first crossing only opens the
    first run, and a shorter run anywhere raises.
    """
    t, v = measure.check_waveform(t, v)
    crossings = zero_crossings(t, v)
    if crossings.size < 2:
        raise ValueError(f"{crossings.size} zero crossings, at least two needed")

    found = []
    for previous, crossing in zip(crossings[:-1], crossings[1:]):
        if crossing - previous < (run_bits - 0.5) * ui:
            raise ValueError(
                f"a run of {(crossing - previous) / ui:.2f} UI ends at {crossing:.4g} s, "
                f"shorter than {run_bits} bits"
            )
        run_time = previous + (run_bits - 0.5) * ui
        transition_time = crossing + ui / 2
        if transition_time > t[-1]:
            raise ValueError(f"the waveform ends before the middle of the bit after {crossing:.4g} s")
        run_level = float(np.interp(run_time, t, v))
        transition_level = float(np.interp(transition_time, t, v))
        found.append(Transition(transition_level > 0, run_level, transition_level,
                                deemphasis_db(transition_level, run_level)))
    return found


def code_result(found):
    """Mean de-emphasis of the rising and of the falling transitions, and their mean."""
    rising = [item.deemph_db for item in found if item.rising]
    falling = [item.deemph_db for item in found if not item.rising]
    if not rising or not falling:
        raise ValueError(f"{len(rising)} rising and {len(falling)} falling transitions, one of each needed")
    rising_db, falling_db = float(np.mean(rising)), float(np.mean(falling))
    return CodeResult(rising_db, falling_db, (rising_db + falling_db) / 2)


def monotonic_steps(values):
    """Steps from the first value upward in which the value rises, up to the first that does not."""
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("values must be finite")
    steps = 0
    for lower, higher in zip(values[:-1], values[1:]):
        if not higher > lower:
            break
        steps += 1
    return steps


def read_code(folder, code):
    data = measure.read_wrdata(Path(folder) / f"ffe_code{code}.dat", ["vmod"])
    return code_result(transitions(data["t"], data["vmod"]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this bench through signoff")

    results = [read_code(folder, code) for code in CODES]
    for code, result in zip(CODES, results):
        print(f"deemph_code{code}_db = {result.deemph_db:.3f}")

    spread = max(abs(result.rising_db - result.falling_db) for result in results)
    print(f"rise_fall_spread_db = {spread:.3f}")
    print(f"deemph_max_db = {results[-1].deemph_db:.3f}")
    print(f"monotonic_steps = {monotonic_steps([result.deemph_db for result in results])}")


if __name__ == "__main__":
    main()
