import math
from pathlib import Path

import numpy as np

from kamrail import characterise, measure
from kamrail.characterise import (DATA_OHMS, EDGE, MODULATOR, MUX_CLOCK_OHMS, MUX_CLOCK_SWING, OUTPUT_END, _includes,
                                  _ns, _supplies, _tie)

# Band of every integral, as multiples of the bit rate. Below fb/1667 the receiver's clock recovery follows
# timing wander and its gain control follows amplitude wander. Above 10 fb, far past the bandwidth of a modulator
# and receiver built for this rate, only the white noise of the terminations is left.
BAND_LOW = 1 / 1667
BAND_HIGH = 10.0
POINTS_PER_DECADE = 20

# Clock path decks
CLOCK_HIGH = 1.2            # V, the bench clock of the characterisation, 50 ohm a side
CLOCK_LOW = 0.8
CLOCK_OHMS = 50
SLOPE_PERIODS = 2           # the last whole period is measured, after the ramp stage has settled
SLOPE_STEPS = (2e-12, 10e-12)
SLOPE_WINDOW = 30e-12       # s either side of a crossing, fitted with a straight line
OFFSET_LIMIT = 0.1          # largest output offset at the crossing bias, as a fraction of the clock's swing

DECKS = ("noise_data", "noise_clock", "slope_clock")


def band(settings):
    """Lower and upper frequency of the noise integrals in Hz, rounded as the decks write them."""
    rate = settings["bitrate_gbps"] * 1e9
    if not rate > 0:
        raise ValueError(f"bit rate must be positive, not {settings['bitrate_gbps']}")
    return float(f"{BAND_LOW * rate:.6g}"), float(f"{BAND_HIGH * rate:.6g}")


# DECKS

def _quiet(name, node_a, node_b, ohms):
    """A bench source resistance without noise, since the source it stands for is off chip or outside the path."""
    return f"r{name} {node_a} {node_b} {ohms} noisy=0"


def _noise_control(settings, output, source, name, probes=()):
    low, high = band(settings)
    # One point past the upper end, since the sweep stops at the last point below its stop frequency.
    stop = high * 10 ** (1 / POINTS_PER_DECADE)
    lines = "\n".join(probes)
    # KLU breaks .noise, so the deck asks for the sparse solver. The last field of .noise keeps every device's
    # share, and sqrnoise keeps them in V^2/Hz, so a negative one shows.
    return f""".options sparse
.noise v({output}) {source} dec {POINTS_PER_DECADE} {low:.6g} {stop:.6g} 1
.control
set num_threads=1
set sqrnoise
set filetype=ascii
{lines}
run
setplot noise1
write {name}.raw
.endc
.end
"""


def data_deck(settings, ffe_code, c2_code=characterise.C2_CODE):
    """The driver end from the muxes on, through pads, bond wires and trace into the modulator, in a run of ones.

    The mux clock holds the even side on. The bench's data and clock
    sources add no noise, so the figure holds the muxes, predrivers, bias,
    drv_ctrl, drv_stage, pads, trace and the modulator's terminations.
    """
    if isinstance(ffe_code, bool) or ffe_code not in range(11):
        raise ValueError(f"FFE code {ffe_code!r} is outside 0 to 10")
    vdd = settings["vdd"]
    ties = [_tie("drv_en", 1)]
    ties += [_tie(f"pen{index}", int(index < ffe_code)) for index in range(10)]
    ties += [_tie(f"c2b{index}", (c2_code >> index) & 1) for index in range(3)]
    data = []
    for net in ("me", "mo", "pe", "po"):
        data += [f"v{net} {net}_src 0 {vdd}" + (" ac 1" if net == "me" else ""),
                 _quiet(net, f"{net}_src", net, DATA_OHMS),
                 f"v{net}b {net}b_src 0 0", _quiet(f"{net}b", f"{net}b_src", f"{net}b", DATA_OHMS)]

    return f"""kamrail noise: driver end at the modulator
{_includes(settings, channel=True)}

{_supplies(settings)}

* MUX CLOCK, EVEN SIDE ON
vckp ckp_src 0 {vdd:.4f}
vckn ckn_src 0 {vdd - MUX_CLOCK_SWING:.4f}
{_quiet("ckp", "ckp_src", "ckp", MUX_CLOCK_OHMS)}
{_quiet("ckn", "ckn_src", "ckn", MUX_CLOCK_OHMS)}

* REGISTER BITS
{chr(10).join(ties)}

* DATA, ONES ON BOTH TAPS
{chr(10).join(data)}

* BIAS
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias

* DATA PATH
xmux_main me meb mo mob ckp ckn mainp mainn vbn_data vdd 0 mux21
xmux_post pe peb po pob ckp ckn postp postn vbn_data vdd 0 mux21
{OUTPUT_END}

{MODULATOR}

{_noise_control(settings, "modp, modn", "vme", "noise_data")}"""


def _clock_path(settings, dcc_code, source):
    """The clock path at dcc_code with the whole bias block, whose noise reaches the clock, and the divider
    running."""
    if isinstance(dcc_code, bool) or dcc_code not in range(characterise.CODES):
        raise ValueError(f"DCC code {dcc_code!r} is outside 0 to {characterise.CODES - 1}")
    controls = [_tie(f"code{bit}", (dcc_code >> bit) & 1) for bit in range(6)] + [_tie("rst", 0)]
    return characterise.clock_path(settings, source, "\n".join(controls), 1, full_bias=True, divider=True)


def clock_noise_deck(settings, dcc_code):
    """The clock path at the trained code with both bench clock inputs at their mid level.

    Every stage is then balanced, as it is where its own output crosses. The
    operating point's output offset is written out, so that a bias far from a
    crossing is refused. The bench clock adds no noise, so the figure is
    the jitter that the clock path adds.
    """
    middle = (CLOCK_HIGH + CLOCK_LOW) / 2
    source = "\n".join([f"vckp ckp_src 0 {middle} ac 1", f"vckn ckn_src 0 {middle}",
                        _quiet("ckp", "ckp_src", "ckp", CLOCK_OHMS), _quiet("ckn", "ckn_src", "ckn", CLOCK_OHMS)])
    probes = ["op", "let offset = v(clkp) - v(clkn)", 'echo "offset_v = $&offset" > noise_clock_op.txt']
    return f"""kamrail noise: clock path at a crossing
{_includes(settings)}

{_clock_path(settings, dcc_code, source)}

{_noise_control(settings, "clkp, clkn", "vckp", "noise_clock", probes)}"""


def slope_timing(settings):
    period = 2e-9 / settings["bitrate_gbps"]
    first_rise = period
    stop = first_rise + SLOPE_PERIODS * period
    return {"period": period, "first_rise": first_rise, "stop": stop,
            "window": (stop - 1.25 * period, stop - 0.25 * period)}


def slope_deck(settings, dcc_code, timing):
    """The same clock path and loads in a transient at the bench clock, for the edge slope at the mux clock."""
    period, first_rise = timing["period"], timing["first_rise"]
    duty = 0.5 + settings["duty_error"]
    edges = f"{_ns(first_rise - EDGE / 2)} {_ns(EDGE)} {_ns(EDGE)} {_ns(duty * period - EDGE)} {_ns(period)}"
    source = "\n".join([f"vckp ckp_src 0 pulse({CLOCK_LOW} {CLOCK_HIGH} {edges})",
                        f"vckn ckn_src 0 pulse({CLOCK_HIGH} {CLOCK_LOW} {edges})",
                        f"rckp ckp_src ckp {CLOCK_OHMS}", f"rckn ckn_src ckn {CLOCK_OHMS}"])
    step, largest = SLOPE_STEPS
    return f"""kamrail noise: clock path edges
{_includes(settings)}

{_clock_path(settings, dcc_code, source)}

.tran {step * 1e12:.3f}p {_ns(timing["stop"])} 0 {largest * 1e12:.3f}p
.control
set num_threads=1
set filetype=ascii
run
write slope_clock.raw v(clkp) v(clkn)
.endc
.end
"""


# RESULT FILES

def read_raw(path):
    """Plot name, vector names and values (one column a vector) of an ngspice ASCII raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise ValueError(f"{path}: no {key} line")
    if header["Flags"] != "real":
        raise ValueError(f"{path}: flags {header['Flags']!r}, expected real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise ValueError(f"{path}: garbled variable or point count") from None
    if count < 2 or points < 2:
        raise ValueError(f"{path}: {count} vectors of {points} points, at least two of two needed")
    if lines[number] != "Variables:" or len(lines) < number + count + 2 or lines[number + count + 1] != "Values:":
        raise ValueError(f"{path}: the Variables section does not hold {count} vectors")

    names, kinds = [], []
    for index, line in enumerate(lines[number + 1:number + count + 1]):
        fields = line.strip("\t ").split("\t")
        if len(fields) < 3 or fields[0] != str(index):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
        kinds.append(fields[2])

    tokens = " ".join(lines[number + count + 2:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        values = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    values = values[:, 1:]
    if not np.all(np.isfinite(values)):
        bad = sorted({names[column] for column in np.flatnonzero(~np.all(np.isfinite(values), axis=0))})
        raise ValueError(f"{path}: NaN or infinite values in {', '.join(bad[:5])}")
    return header["Plotname"], names, kinds, values


def read_noise(path):
    """Frequency (Hz) and output noise density (V^2/Hz) of a .noise run that kept every device's share.

    A negative share fails, since the sum would hide it: the kit gives some
    fully-on switches a negative thermal noise.
    """
    plot, names, kinds, values = read_raw(path)
    if not plot.startswith("Noise Spectral Density"):
        raise ValueError(f"{path}: plot {plot!r} is not a noise spectrum")
    column = {name: index for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum"):
        if name not in column:
            raise ValueError(f"{path}: no {name} vector")
    if kinds[column["onoise_spectrum"]] != "voltage^2-density":
        raise ValueError(f"{path}: onoise_spectrum is {kinds[column['onoise_spectrum']]}, expected "
                         f"voltage^2-density (set sqrnoise)")
    shares = [index for index, name in enumerate(names) if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not shares:
        raise ValueError(f"{path}: no device shares of the output noise")
    negative = [names[index] for index in shares if values[:, index].min() < 0]
    if negative:
        raise ValueError(f"{path}: negative noise from {len(negative)} sources, first {', '.join(negative[:3])}")

    frequency, density = values[:, column["frequency"]], values[:, column["onoise_spectrum"]]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise ValueError(f"{path}: output noise density is not positive at every frequency")
    return frequency, density


def read_offset(path):
    """Output offset in V that the clock noise deck wrote at its operating point."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].startswith("offset_v = "):
        raise ValueError(f"{path}: expected one offset_v line")
    try:
        value = float(lines[0].split("=", 1)[1])
    except ValueError:
        raise ValueError(f"{path}: garbled offset {lines[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: offset is not finite")
    return value


def read_clock(path):
    """Time and differential mux clock of the slope deck."""
    plot, names, _, values = read_raw(path)
    column = {name.lower(): index for index, name in enumerate(names)}
    for name in ("time", "v(clkp)", "v(clkn)"):
        if name not in column:
            raise ValueError(f"{path}: no {name} vector in {plot!r}")
    return values[:, column["time"]], values[:, column["v(clkp)"]] - values[:, column["v(clkn)"]]


# FIGURES

def integrate(frequency, density, low, high):
    """Integral of a density from low to high, exact where the density is a power of frequency between points.

    Points where the density is zero are joined by straight lines. The band
    must lie inside the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be one-dimensional arrays of equal length, at least two")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must be positive and rising, densities not negative")
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the sweep "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    def at(f, f1, f2, s1, s2):
        if s1 > 0 and s2 > 0:
            return s1 * (f / f1) ** (math.log(s2 / s1) / math.log(f2 / f1))
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)

    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        start, end = max(f1, low), min(f2, high)
        if end <= start:
            continue
        a, b = at(start, f1, f2, s1, s2), at(end, f1, f2, s1, s2)
        if a > 0 and b > 0:
            power = math.log(b / a) / math.log(end / start)
            if abs(power + 1) < 1e-9:
                total += a * start * math.log(end / start)
            else:
                total += a * start / (power + 1) * ((end / start) ** (power + 1) - 1)
        else:
            total += (a + b) / 2 * (end - start)
    return total


def rms(frequency, density, low, high):
    return math.sqrt(integrate(frequency, density, low, high))


def edge_slopes(t, v, start, stop, window=SLOPE_WINDOW):
    """Slope (V/s, signed) of v at each zero crossing in [start, stop), from a straight line through every
    sample within window of the crossing."""
    times, directions = measure.crossings(t, v, start, stop)
    if times.size == 0:
        raise ValueError("no clock crossing in the window")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    slopes = []
    for when, direction in zip(times, directions):
        near = np.abs(t - when) <= window
        if np.count_nonzero(near) < 4:
            raise ValueError(f"fewer than four samples within {window * 1e12:g} ps of the crossing at {when:.6g} s")
        slope = np.polyfit(t[near] - when, v[near], 1)[0]
        if np.sign(slope) != direction:
            raise ValueError(f"the straight line at {when:.6g} s runs against the crossing")
        slopes.append(float(slope))
    return np.array(slopes), directions


def worst_slope(t, v, start, stop):
    """The gentler of one rising and one falling crossing in the window, in V/s; either edge launches data."""
    slopes, directions = edge_slopes(t, v, start, stop)
    if np.count_nonzero(directions > 0) != 1 or np.count_nonzero(directions < 0) != 1:
        raise ValueError(f"{np.count_nonzero(directions > 0)} rising and {np.count_nonzero(directions < 0)} "
                         f"falling crossings in the window, expected one of each")
    return float(np.min(np.abs(slopes)))


def jitter_seconds(noise_volts, slope):
    """Random jitter rms of a crossing: voltage noise rms over the edge slope."""
    if not (math.isfinite(noise_volts) and noise_volts >= 0):
        raise ValueError(f"noise must be finite and not negative, not {noise_volts}")
    if not (math.isfinite(slope) and slope > 0):
        raise ValueError(f"the slope must be positive, not {slope}")
    return noise_volts / slope


def figures(folder, settings):
    """Noise, slope and jitter from the decks' files in folder."""
    folder = Path(folder)
    low, high = band(settings)
    frequency, density = read_noise(folder / "noise_data.raw")
    data_noise = rms(frequency, density, low, high)
    frequency, density = read_noise(folder / "noise_clock.raw")
    clock_noise = rms(frequency, density, low, high)

    timing = slope_timing(settings)
    t, v = read_clock(folder / "slope_clock.raw")
    slope = worst_slope(t, v, *timing["window"])
    offset = read_offset(folder / "noise_clock_op.txt")
    if abs(offset) > OFFSET_LIMIT * 2 * MUX_CLOCK_SWING:
        raise ValueError(f"the clock path's output sits {offset * 1e3:.1f} mV from a crossing at its noise bias")
    return {"noise_mv": data_noise * 1e3, "clock_noise_mv": clock_noise * 1e3, "slope_mv_per_ps": slope * 1e-9,
            "jitter_ps": jitter_seconds(clock_noise, slope) * 1e12, "clock_offset_mv": offset * 1e3,
            "band_hz": (low, high)}


def run(settings, folder, ffe_code, dcc_code):
    """Write and run the three decks in folder; returns the figures and the decks' CPU seconds."""
    folder = Path(folder)
    characterise.prepare_folder(folder)
    (folder / "noise_data.sp").write_text(data_deck(settings, ffe_code))
    (folder / "noise_clock.sp").write_text(clock_noise_deck(settings, dcc_code))
    (folder / "slope_clock.sp").write_text(slope_deck(settings, dcc_code, slope_timing(settings)))
    seconds = characterise.run_decks(folder, list(DECKS), output="{deck}.raw", parallel=1)
    found = figures(folder, settings)
    found["cpu_seconds"] = sum(seconds.values())
    lines = [f"cpu_seconds_{deck} = {seconds[deck]:.1f}" for deck in DECKS]
    lines += [f"band_hz = {found['band_hz'][0]:.6g} {found['band_hz'][1]:.6g}",
              f"clock_offset_mv = {found['clock_offset_mv']:.6f}"]
    (folder / "noise.txt").write_text("\n".join(lines) + "\n")
    return found
