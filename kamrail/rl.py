import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kamrail import measure

REFERENCE_OHMS = 90.0          # 45 ohm a side
BAND_HZ = (10e6, 800e6)
STATES = ("enabled", "disabled")


class Worst(NamedTuple):
    loss_db: float
    frequency_hz: float


def return_loss_db(z_diff, reference=REFERENCE_OHMS):
    """-20 log10 |Gamma| of a differential impedance against the differential reference."""
    z_diff = np.asarray(z_diff, dtype=complex)
    if not np.all(np.isfinite(z_diff)):
        raise ValueError("impedance holds NaN or infinite values")
    if not reference > 0:
        raise ValueError(f"the reference must be positive, not {reference}")
    gamma = np.abs((z_diff - reference) / (z_diff + reference))
    with np.errstate(divide="ignore"):
        return -20 * np.log10(gamma)


def worst_in_band(frequency, z_diff, band=BAND_HZ):
    """Lowest return loss over the band and its frequency. The sweep must cover the band."""
    frequency = np.asarray(frequency, dtype=float)
    z_diff = np.asarray(z_diff, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != z_diff.shape or frequency.size < 2:
        raise ValueError("frequency and impedance must be one-dimensional arrays of equal length")
    low, high = band
    slack = 1e-6 * high
    if frequency.min() > low + slack or frequency.max() < high - slack:
        raise ValueError(
            f"sweep {frequency.min():.4g} to {frequency.max():.4g} Hz does not cover "
            f"{low:.4g} to {high:.4g} Hz"
        )

    inside = (frequency >= low - slack) & (frequency <= high + slack)
    loss = return_loss_db(z_diff[inside])
    index = int(np.argmin(loss))
    return Worst(float(loss[index]), float(frequency[inside][index]))


def worst_state(results):
    """Name and Worst of the state with the lowest return loss."""
    if not results:
        raise ValueError("no states given")
    name = min(results, key=lambda state: results[state].loss_db)
    return name, results[name]


def read_impedance(path):
    data = measure.read_wrdata(path, ["zdiff_re", "zdiff_im"])
    return data["t"], data["zdiff_re"] + 1j * data["zdiff_im"]


def main(argv=None):
    """Prints the worst return loss of each state the deck wrote, then the worst of them.

    The states are the arguments (default: enabled and disabled); each needs its rl_STATE.dat.
    """
    states = list(argv if argv is not None else sys.argv[1:]) or list(STATES)
    unknown = [state for state in states if state not in STATES]
    if unknown:
        raise SystemExit(f"unknown state {', '.join(unknown)}; the states are {', '.join(STATES)}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this bench through signoff")

    results = {}
    for state in states:
        results[state] = worst_in_band(*read_impedance(Path(folder) / f"rl_{state}.dat"))
        print(f"rl_{state}_db = {results[state].loss_db:.3f}")
        print(f"rl_{state}_mhz = {results[state].frequency_hz / 1e6:.1f}")

    _, worst = worst_state(results)
    print(f"return_loss_db = {worst.loss_db:.3f}")


if __name__ == "__main__":
    main()
