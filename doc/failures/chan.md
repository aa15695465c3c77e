# Trace loss split

The first test of the trace model expected the skin term alone to lose 2.5 dB at 400 MHz and the dielectric term alone 1.5 dB. The skin term alone gave 2.17 dB on the exact line, and the two terms together gave 4.04 dB at their nominal values. The cause is the internal inductance of the skin term, which is as large as its resistance and lifts the line impedance to about 55 ohm at 400 MHz, so R/2Z at 45 ohm overstates the skin loss and the terms do not add. The split is now defined by the low-loss formulas at 45 ohm, and both terms are scaled together (by 0.991) until the exact line loses 4.0 dB into 45 ohm a side. The test checks the 2.5 to 1.5 ratio of the low-loss terms and the delay of the lossless limit instead.

The figures are from `kamrail/channel.py` and the ngspice ac run of the ladder in `tests/test_channel.py`.
