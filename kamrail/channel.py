import argparse
import functools
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"
DECK_COMMAND = "python3 -m kamrail.channel --deck"
PLOT_COMMAND = "python3 -m kamrail.channel --plot"

# LINE FIGURES
ODD_IMPEDANCE = 45.0          # ohm a line, 90 ohm differential
EVEN_IMPEDANCE = 60.0         # ohm a line, edge-coupled stripline
DELAY = 0.5e-9                # s, both modes
DC_RESISTANCE = 0.5           # ohm a line
LOSS_FREQUENCY = 400e6
LOSS = 4.0                    # dB differential at LOSS_FREQUENCY
SKIN_LOSS = 2.5
DIELECTRIC_LOSS = 1.5
SECTIONS = 20

# BRANCH FITS
# The loss tangent comes out near 0.27. A causal dielectric with that loss must gain capacitance
# toward low frequency, and the wideband Debye form used here holds the tangent flat from
# 10 MHz to 10 GHz only, which keeps the gain near 1.67 times at DC.
SKIN_POLES = np.geomspace(100e3, 30e9, 8)
DIELECTRIC_BAND = (10e6, 10e9)
DIELECTRIC_POLES = np.geomspace(*DIELECTRIC_BAND, 6)

# DRIVE
SOURCE_RESISTANCE = ODD_IMPEDANCE   # ohm a side, load the same
UNIT_INTERVAL = 1.25e-9
PULSE_START = 100e-12
PULSE_EDGE = 50e-12                 # 0 to 100 %


def angular(frequency):
    return 2 * np.pi * np.asarray(frequency, dtype=float)


def dielectric_shape(frequency):
    low, high = angular(DIELECTRIC_BAND)
    omega = angular(frequency)
    return np.log((high + 1j * omega) / (low + 1j * omega)) / np.log(high / low)


@dataclass(frozen=True)
class Line:
    self_inductance: float      # H, whole line
    mutual_inductance: float
    ground_capacitance: float   # F, whole line, at LOSS_FREQUENCY
    coupling_capacitance: float
    skin_coefficient: float     # ohm / sqrt(rad/s)
    loss_tangent: float         # at LOSS_FREQUENCY
    capacitance_high: float     # above the dielectric band, per unit of the 400 MHz value
    capacitance_step: float     # added across the band, same unit

    @property
    def odd_inductance(self):
        return self.self_inductance - self.mutual_inductance

    @property
    def odd_capacitance(self):
        return self.ground_capacitance + 2 * self.coupling_capacitance

    @property
    def coupling(self):
        return self.mutual_inductance / self.self_inductance

    def capacitance_ratio(self, frequency):
        return self.capacitance_high + self.capacitance_step * dielectric_shape(frequency)

    def series(self, frequency):
        s = 1j * angular(frequency)
        return DC_RESISTANCE + self.skin_coefficient * np.sqrt(s) + s * self.odd_inductance

    def shunt(self, frequency):
        s = 1j * angular(frequency)
        return s * self.odd_capacitance * self.capacitance_ratio(frequency)


def scaled_line(scale):
    odd_inductance = ODD_IMPEDANCE * DELAY
    even_inductance = EVEN_IMPEDANCE * DELAY
    odd_capacitance = DELAY / ODD_IMPEDANCE
    even_capacitance = DELAY / EVEN_IMPEDANCE

    # Low-loss split at 400 MHz
    neper = np.log(10) / 20
    skin_resistance = 2 * ODD_IMPEDANCE * SKIN_LOSS * neper * scale
    loss_tangent = 2 * DIELECTRIC_LOSS * neper * scale / (angular(LOSS_FREQUENCY) * DELAY)
    skin_coefficient = skin_resistance / np.real(np.sqrt(1j * angular(LOSS_FREQUENCY)))

    # Causal dielectric, real part 1 at 400 MHz
    shape = dielectric_shape(LOSS_FREQUENCY)
    step = -loss_tangent / shape.imag
    return Line(
        self_inductance=(even_inductance + odd_inductance) / 2,
        mutual_inductance=(even_inductance - odd_inductance) / 2,
        ground_capacitance=even_capacitance,
        coupling_capacitance=(odd_capacitance - even_capacitance) / 2,
        skin_coefficient=float(skin_coefficient),
        loss_tangent=float(loss_tangent),
        capacitance_high=float(1 - step * shape.real),
        capacitance_step=float(step),
    )


def line_network(line, frequency):
    if not isinstance(frequency, skrf.Frequency):
        frequency = skrf.Frequency.from_f(np.atleast_1d(frequency), unit="Hz")
    series = line.series(frequency.f)
    shunt = line.shunt(frequency.f)
    media = DefinedGammaZ0(frequency, z0_port=ODD_IMPEDANCE, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt))
    return media.line(1, unit="m", name="trace")


@functools.cache
def design():
    # The low-loss split ignores the internal inductance and the reflections. Both terms are
    # scaled together until the matched line loses LOSS at 400 MHz.
    low, high = 0.5, 2.0
    for _ in range(50):
        scale = (low + high) / 2
        s21 = line_network(scaled_line(scale), LOSS_FREQUENCY).s[0, 1, 0]
        if -20 * np.log10(abs(s21)) > LOSS:
            high = scale
        else:
            low = scale
    return scaled_line((low + high) / 2)


def ideal_network(frequency):
    return line_network(design(), frequency)


def insertion_loss(s21):
    return -20 * np.log10(np.abs(s21))


# LADDER BRANCHES
def fit_positive(matrix, target):
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    if np.any(solution <= 0):
        raise ValueError("branch fit gave a non-positive element")
    return solution


@functools.cache
def skin_cells():
    # Parallel R-L cells in series, fitted to sqrt(s) from 300 kHz to 10 GHz
    poles = angular(SKIN_POLES)
    frequency = np.geomspace(300e3, 10e9, 400)
    s = 1j * angular(frequency)
    weight = 1 / np.abs(np.sqrt(s))
    cells = s[:, None] / (s[:, None] + poles[None, :])
    resistance = fit_positive(cells * weight[:, None], np.sqrt(s) * weight) * design().skin_coefficient
    return resistance, resistance / poles


@functools.cache
def dielectric_branches():
    # A capacitor and series R-C branches, fitted to the capacitance ratio from 1 MHz to 10 GHz
    line = design()
    poles = angular(DIELECTRIC_POLES)
    frequency = np.geomspace(1e6, 10e9, 400)
    s = 1j * angular(frequency)
    columns = np.hstack([np.ones((len(frequency), 1)), 1 / (1 + s[:, None] / poles[None, :])])
    ratio = fit_positive(columns, line.capacitance_ratio(frequency))
    return ratio[0], ratio[1:], 1 / poles


def number(value):
    return f"{value:.6g}"


def trace_deck():
    line = design()
    resistance, inductance = skin_cells()
    direct, ratio, time_constant = dielectric_branches()
    loss = insertion_loss(ideal_network(LOSS_FREQUENCY).s[0, 1, 0])
    lines = [
        f"* Generated by {DECK_COMMAND} from kamrail/channel.py. Edit that file instead.",
        f"* Odd mode {number(ODD_IMPEDANCE)} ohm, even mode {number(EVEN_IMPEDANCE)} ohm, "
        f"{number(DELAY * 1e9)} ns, {number(DC_RESISTANCE)} ohm DC a line.",
        f"* The line loses {loss:.2f} dB at 400 MHz, differential, into 45 ohm a side.",
        "",
        "* COUPLED TRACE",
        ".subckt trace inp inn outp outn gnd",
    ]
    previous = ("inp", "inn")
    lines.append("xshunt0 inp inn gnd trace_shunt weight=0.5")
    for index in range(1, SECTIONS + 1):
        node = ("outp", "outn") if index == SECTIONS else (f"n{index}p", f"n{index}n")
        weight = 0.5 if index == SECTIONS else 1
        lines.append(f"xseries{index} {previous[0]} {previous[1]} {node[0]} {node[1]} trace_series")
        lines.append(f"xshunt{index} {node[0]} {node[1]} gnd trace_shunt weight={weight}")
        previous = node
    lines += [".ends trace", ""]

    lines += [
        "* ONE SECTION",
        ".subckt trace_series ap an bp bn",
        "xskinp ap sp trace_skin",
        "xskinn an sn trace_skin",
        f"lp sp bp {number(line.self_inductance / SECTIONS)}",
        f"ln sn bn {number(line.self_inductance / SECTIONS)}",
        f"kpn lp ln {number(line.coupling)}",
        ".ends trace_series",
        "",
        "* SKIN CELLS",
        ".subckt trace_skin a b",
        f"rdc a c0 {number(DC_RESISTANCE / SECTIONS)}",
    ]
    for index, (r, l) in enumerate(zip(resistance, inductance), start=1):
        end = "b" if index == len(resistance) else f"c{index}"
        lines.append(f"r{index} c{index - 1} {end} {number(r / SECTIONS)}")
        lines.append(f"l{index} c{index - 1} {end} {number(l / SECTIONS)}")
    lines += [".ends trace_skin", ""]

    per_section = 1 / SECTIONS
    lines += [
        "* SHUNT AT ONE NODE",
        ".subckt trace_shunt p n gnd weight=1",
        f"xgroundp p gnd trace_dielectric capacitance={{weight*{number(line.ground_capacitance * per_section)}}}",
        f"xgroundn n gnd trace_dielectric capacitance={{weight*{number(line.ground_capacitance * per_section)}}}",
        f"xcoupling p n trace_dielectric capacitance={{weight*{number(line.coupling_capacitance * per_section)}}}",
        ".ends trace_shunt",
        "",
        "* DIELECTRIC BRANCHES",
        "* Values are the capacitance at 400 MHz. The branches add up to "
        f"{number(direct + ratio.sum())} times that at DC.",
        ".subckt trace_dielectric a b capacitance=1p",
        f"c0 a b {{capacitance*{number(direct)}}}",
    ]
    for index, (part, tau) in enumerate(zip(ratio, time_constant), start=1):
        lines.append(f"r{index} a d{index} {{{number(tau / part)}/capacitance}}")
        lines.append(f"c{index} d{index} b {{capacitance*{number(part)}}}")
    lines += [".ends trace_dielectric", ""]
    return "\n".join(lines)


# PULSE RESPONSE
def drive(time, width=UNIT_INTERVAL, edge=PULSE_EDGE, start=PULSE_START):
    # Differential source voltage, 1 V peak, 50 % points one width apart
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def fft_frequency(time_step, points):
    step = 1 / (time_step * points)
    return skrf.Frequency(step, step * (points // 2), points // 2, unit="Hz")


def pulse_response(network, dc_gain, time_step, width=UNIT_INTERVAL, edge=PULSE_EDGE, start=PULSE_START):
    frequency = network.f
    points = 2 * len(frequency)
    expected = fft_frequency(time_step, points).f
    if not np.allclose(frequency, expected, rtol=1e-9):
        raise ValueError("network is not on the FFT grid of this time step")

    s21 = np.concatenate([[dc_gain], network.s[:, 1, 0]])
    time = np.arange(points) * time_step
    spectrum = np.fft.rfft(drive(time, width, edge, start)) * s21 / 2
    return time, np.fft.irfft(spectrum, points)


def ideal_pulse(time_step=5e-12, points=16384):
    # The line is a plain resistance at DC, where the scikit-rf media is undefined
    dc_gain = 2 * ODD_IMPEDANCE / (2 * ODD_IMPEDANCE + DC_RESISTANCE)
    return pulse_response(ideal_network(fft_frequency(time_step, points)), dc_gain, time_step)


# NGSPICE
class SimulationError(RuntimeError):
    pass


def read_wrdata(path, vectors=1, complex_values=False):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no ngspice output in {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable ngspice output in {path.name}: {error}") from error
    width = (3 if complex_values else 2) * vectors
    if table.shape[1] != width or not np.all(np.isfinite(table)):
        raise SimulationError(f"garbled ngspice output in {path.name}, shape {table.shape}")
    axis = table[:, 0]
    if np.any(np.diff(axis) <= 0):
        raise SimulationError(f"ngspice output in {path.name} is not monotonic")
    if complex_values:
        return axis, table[:, 1::3] + 1j * table[:, 2::3]
    return axis, table[:, 1::2]


def drive_deck(include, analysis):
    side = number(SOURCE_RESISTANCE)
    pulse = (f"pulse(0 {{sign*0.5}} {number(PULSE_START)} {number(PULSE_EDGE)} {number(PULSE_EDGE)} "
             f"{number(UNIT_INTERVAL - PULSE_EDGE)} 1u)")
    return "\n".join([
        "* Trace driven differentially, 45 ohm source and load a side",
        f".include {Path(include).resolve()}",
        "",
        f"vp sp 0 dc 0 ac 0.5 {pulse.replace('sign', '1')}",
        f"vn sn 0 dc 0 ac 0.5 180 {pulse.replace('sign', '-1')}",
        f"rsp sp inp {side}",
        f"rsn sn inn {side}",
        "xtrace inp inn outp outn 0 trace",
        f"rlp outp 0 {side}",
        f"rln outn 0 {side}",
        "",
        ".control",
        "set num_threads=1",
        *analysis,
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(deck, output):
    with tempfile.TemporaryDirectory(prefix="kamrail_channel_") as folder:
        folder = Path(folder)
        (folder / "run.cir").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, capture_output=True, text=True)
        try:
            return output(folder)
        except SimulationError as error:
            log = (result.stdout + result.stderr).strip().splitlines()[-10:]
            raise SimulationError(f"{error} (ngspice exit {result.returncode})\n" + "\n".join(log)) from None


def check_end(axis, end, name):
    if not np.isclose(axis[-1], end, rtol=1e-6):
        raise SimulationError(f"ngspice {name} stopped at {axis[-1]:.6g}, not {end:.6g}")


def simulate_loss(include=DECK, start=10e6, stop=2e9, per_decade=50):
    sweep = f"lin 1 {number(start)}" if start == stop else f"dec {per_decade} {number(start)}"
    analysis = [f"ac {sweep} {number(stop)}", "wrdata ac.txt v(outp,outn)"]
    frequency, output = run_ngspice(drive_deck(include, analysis),
                                    lambda folder: read_wrdata(folder / "ac.txt", complex_values=True))
    check_end(frequency, stop, "ac")

    # S21 is twice the output because the matched load takes half the source voltage
    return frequency, 2 * output[:, 0]


def simulate_pulse(include=DECK, time_step=5e-12, stop=10e-9):
    step = number(time_step)
    analysis = [f"tran {step} {number(stop)} 0 {step}", "linearize v(outp) v(outn)", "wrdata tran.txt v(outp,outn)"]
    time, output = run_ngspice(drive_deck(include, analysis),
                               lambda folder: read_wrdata(folder / "tran.txt"))
    check_end(time, stop, "transient")
    return time, output[:, 0]


# PLOT
def plot(path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, s21 = simulate_loss()
    ideal = ideal_network(frequency)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency, insertion_loss(ideal.s[:, 1, 0]), label="scikit-rf line", linewidth=2.5, color="0.7")
    axes.semilogx(frequency, insertion_loss(s21), label="ngspice ladder, 20 sections", color="C0")
    axes.plot([LOSS_FREQUENCY], [LOSS], "o", color="C3", label=f"{LOSS} dB at 400 MHz")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title(f"{PLOT_COMMAND}\nngspice ac of benches/channel.sp, 45 ohm a side", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def summary():
    line = design()
    network = ideal_network([10e6, LOSS_FREQUENCY])
    series, shunt = line.series(network.f), line.shunt(network.f)
    impedance = 2 * np.sqrt(series / shunt)
    print(f"self inductance     {line.self_inductance * 1e9:.3f} nH, coupling {line.coupling:.4f}")
    print(f"ground capacitance  {line.ground_capacitance * 1e12:.3f} pF, coupling {line.coupling_capacitance * 1e12:.3f} pF")
    print(f"skin resistance     {np.real(line.skin_coefficient * np.sqrt(1j * angular(LOSS_FREQUENCY))):.2f} ohm at 400 MHz")
    print(f"loss tangent        {line.loss_tangent:.4f} at 400 MHz")
    print(f"loss at 400 MHz     {insertion_loss(network.s[1, 1, 0]):.3f} dB")
    for frequency, value in zip(network.f, impedance):
        print(f"differential Zc     {abs(value):.1f} ohm at {frequency / 1e6:g} MHz")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m kamrail.channel")
    parser.add_argument("--deck", nargs="?", const=DECK, type=Path, metavar="PATH",
                        help=f"write the trace deck (default {DECK.relative_to(ROOT)})")
    parser.add_argument("--plot", nargs="?", const=PLOT, type=Path, metavar="PATH",
                        help=f"run ngspice and plot the loss (default {PLOT.relative_to(ROOT)})")
    arguments = parser.parse_args()
    if arguments.deck:
        arguments.deck.write_text(trace_deck())
    if arguments.plot:
        plot(arguments.plot)
    if not (arguments.deck or arguments.plot):
        summary()


if __name__ == "__main__":
    main()
