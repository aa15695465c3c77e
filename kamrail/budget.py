import sys

import numpy as np
import skrf

LINE_OHMS = 45.0                 # each arm's line and far end
BAND_HZ = (10e6, 800e6)
POINTS = 80

# rppd sheet resistance by corner (ohm/sq); the terminations are 45 ohm at 260
RPPD_SHEET = {"tt": 260.0, "slow": 286.0, "fast": 234.0}
TERMINATION_OHMS = 45.0

# PAD CAPACITANCE, one arm, in farads
PAD_PARTS = {
    "ESD diodes at the pad's bias": 216e-15,
    "pad metal stack": 80e-15,
    "run from the stage to the pad": 20e-15,
    "stage wiring to vss, vhv and VG (extraction)": 200e-15,
    "coupling to the other arm, twice in the odd mode (extraction)": 2 * 62e-15,
    "35 cascode drains, junction and overlap": 35 * 15e-15,
    "C2 bank at code 0 and R1": 50e-15,
}

# SWING
SLICE_AMPS = 1.75e-3
MAIN_SLICES = 25
CURRENT_ERROR = {"tt": 0.0, "slow": -0.05, "fast": 0.05}   # mirror and bias error allowed
TRACE_FACTOR = 0.95              # DC and unsettled skin loss of the trace over a 64-bit run


def termination_ohms(corner):
    if corner not in RPPD_SHEET:
        raise ValueError(f"no corner {corner!r}; the corners are {', '.join(RPPD_SHEET)}")
    return TERMINATION_OHMS * RPPD_SHEET[corner] / RPPD_SHEET["tt"]


def pad_network(termination, farads, frequency_hz):
    """One arm seen from the line: the termination in parallel with the pad's capacitance."""
    if not termination > 0 or not farads >= 0:
        raise ValueError("the termination must be positive and the capacitance not negative")
    frequency = skrf.Frequency.from_f(np.asarray(frequency_hz, dtype=float), unit="hz")
    impedance = termination / (1 + 2j * np.pi * frequency.f * termination * farads)
    gamma = (impedance - LINE_OHMS) / (impedance + LINE_OHMS)
    return skrf.Network(frequency=frequency, s=gamma.reshape(-1, 1, 1), z0=LINE_OHMS)


def worst_return_loss_db(termination, farads, band=BAND_HZ, points=POINTS):
    """Lowest return loss over the band and its frequency."""
    network = pad_network(termination, farads, np.linspace(band[0], band[1], points))
    loss = -network.s_db[:, 0, 0]
    index = int(np.argmin(loss))
    return float(loss[index]), float(network.f[index])


def swing_vppd(corner, trace_factor=TRACE_FACTOR):
    """Low-frequency differential swing at the modulator with FFE off."""
    current = MAIN_SLICES * SLICE_AMPS * (1 + CURRENT_ERROR[corner])
    termination = termination_ohms(corner)
    load = termination * LINE_OHMS / (termination + LINE_OHMS)
    return 2 * current * load * trace_factor


def table():
    farads = sum(PAD_PARTS.values())
    rows = []
    for corner in RPPD_SHEET:
        loss, frequency = worst_return_loss_db(termination_ohms(corner), farads)
        rows.append((corner, termination_ohms(corner), farads, loss, frequency, swing_vppd(corner)))
    return rows


def main():
    print("| Corner | Termination (ohm) | Pad capacitance (pF) | Return loss (dB) | at (MHz) | Swing, FFE off (Vppd) |")
    print("|---|---|---|---|---|---|")
    for corner, termination, farads, loss, frequency, swing in table():
        print(f"| {corner} | {termination:.1f} | {farads * 1e12:.2f} | {loss:.1f} | {frequency / 1e6:.0f} | {swing:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
