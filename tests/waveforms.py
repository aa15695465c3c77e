import numpy as np


def trapezoid_clock(duty, periods, edge, delay, grid, period=2.5e-9):
    """Clock of +-0.3 V that rises through 0 at delay + k * period, with linear edges."""
    corners_t, corners_v = [0.0], [-0.3]
    for k in range(periods):
        rise = delay + k * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [-0.3, 0.3, 0.3, -0.3]
    t = np.union1d(corners_t, np.arange(0, delay + periods * period, grid))
    return t, np.interp(t, corners_t, corners_v)


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
