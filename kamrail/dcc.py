import ctypes
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from kamrail import characterise, measure
from kamrail.characterise import prepare_folder, run_decks, settings_from_environment
from kamrail.draws import draw_cells, draw_stand_ins, mismatch_draws, subcircuits
from kamrail.model import cpu_seconds

CODES = 64
SEARCHES = ((0, 0), (1, 0), (0, 1), (1, 1))  # (chop, half) in the RTL's order

# Bench levels
EDGE = 100e-12             # 0 to 100 % of a linear ramp
LOGIC_OHMS = 2000          # output resistance of a minimum logic cell
SYNCHRONISER_FARADS = 3e-15

# Comparator clock in place of the divider's toggles
# Rising crossing of vdd / 2 modulo the word period, high time, and 0 to 100 % rise and fall of clk100, read from
# runs of the bench with the whole clkdiv without mismatch at +8 % (tt over a whole search, slow and fast from 60 to
# 160 ns at code 10)
CLK100 = {"tt": (9.059e-9, 5.052e-9, 183e-12, 172e-12), "slow": (9.520e-9, 5.085e-9, 255e-12, 247e-12),
          "fast": (8.745e-9, 5.033e-9, 131e-12, 131e-12)}

# Bias outputs
BIAS_OUTPUTS = ("vbn_clk", "vbn_data")
DATA_OHMS = 3000           # bias shows 2.3 to 3.5 kohm at vbn_data with drv_en high at the three corners

# Sensor sections fitted to the characterisation's sensor deck at each corner
SENSOR_TAUS = {"tt": (8.670e-9, 3.878e-9, 3.873e-9, 3.869e-9), "slow": (10.104e-9, 5.914e-9, 4.319e-9, 4.315e-9),
               "fast": (6.436e-9, 4.766e-9, 2.664e-9, 2.661e-9)}
FINE_LSB = 0.05
COARSE_LSB = 0.8
START_JUMP = CODES         # the sensor starts at the clock's mid level, tens of LSB from its average
# The range loop of dcc_adjust rings for about 130 ns at tt and 200 ns at slow after the operating point, which is
# taken with the clock stopped, so no decision comes earlier
START_SETTLE = 200e-9

# Rise of the sensor output avgp - avgn a code with chop low, read at the trip pairs in runs of this bench without
# mismatch at +8 %; it only chooses the codes that a search tries first
SENSOR_SLOPE = {"tt": 3.50e-3, "slow": 3.23e-3, "fast": 3.62e-3}

# Search
PLAN_LSB = 0.0038          # duty an LSB in the plan; it only places the first search's starting code

# Decisions
# q is read late in the clk100 period, which the SR latch holds it through: the comparator settles within 3.1 ns
# at slow, but takes longer within tens of microvolts of its threshold
Q_DELAY = 8e-9             # after the clk100 rising edge
EDGE_WINDOW = 1e-9         # a clk100 edge must lie this close to its predicted time

# Final clock
CODE_SETTLE = 10e-9        # dcc_adjust and clkbuf after the trim is set
ENABLE_SETTLE = 60e-9      # the bias boost window closes about 50 ns after drv_en rises
MEASURED_PERIODS = 8       # two clk100 periods, so the comparator's kick on every fourth period averages out
HORIZON = 4e-6             # upper bound of the transient; stops end it far earlier
MAX_STEP = 25e-12


class SearchTimeOut(ValueError):
    """A search reached code 0 or 63 with no change of decision."""


# SEARCH

def find_trip(decide, guess=None, hint=None):
    """Lower code k of the pair k, k + 1 at which decide(code, fine) goes from 0 to 1.

    With no guess the search bisects the whole range. With a guess it first
    steps out from the guess by 1, 2, 4 ... codes until the decision changes
    and then bisects. hint, when given, is called after the decision at the
    guess and returns an estimate of the threshold or None. The search then
    tries the pair around that estimate and steps out from there, so a good
    estimate saves decisions and a poor one costs a few.
    A decision may be coarse (fine false) when its code lies at least two
    codes from the guess, from the estimate and from both ends of the
    bracket, since the threshold then lies more than a code away unless that
    code ends up as one of the pair. Both codes of the pair are decided fine
    before the search ends, again if their first decision was coarse.
    Returns the trip and the (code, fine) pairs in the order decided.
    """
    decided = {}
    order = []
    centres = [] if guess is None else [guess]

    def bracket():
        low = max((code for code, (value, _) in decided.items() if value == 0), default=-1)
        high = min((code for code, (value, _) in decided.items() if value == 1), default=CODES)
        if low >= high:
            raise ValueError(f"decision 0 at code {low} above decision 1 at code {high}")
        return low, high

    def probe(code):
        low, high = bracket()
        near = any(abs(code - centre) < 2 for centre in centres)
        fine = near or code - low < 2 or high - code < 2 or code in decided
        value = decide(code, fine)
        if value not in (0, 1):
            raise ValueError(f"decision at code {code} is {value!r}, not 0 or 1")
        decided[code] = (value, fine)
        order.append((code, fine))
        return value

    def step_out(code, value):
        """Probe 1, 2, 4 ... codes away from code, whose decision is value, until the decision changes.

        Steps go down from a 1 and up from a 0, never past the other end of the bracket.
        """
        step = 1
        while True:
            low, high = bracket()
            code = max(code - step, low + 1) if value else min(code + step, high - 1)
            if not low < code < high or probe(code) != value:
                return
            step *= 2

    # STEP OUT FROM THE GUESS, OR FROM THE PAIR AROUND THE ESTIMATE
    if guess is not None:
        if not 0 <= guess < CODES:
            raise ValueError(f"guess {guess} is outside codes 0 to {CODES - 1}")
        above = probe(guess)
        estimate = hint() if hint is not None else None
        below = None
        if estimate is not None and math.isfinite(estimate):
            centres.append(estimate)
            below = min(max(math.floor(estimate), 0), CODES - 2)
        # Of the two codes around the estimate, the one nearer the guess goes first. A decision that contradicts
        # the estimate steps out from there, since the estimate is seldom more than a few codes off.
        if above and below is not None and below < guess:
            if below + 1 < guess and not probe(below + 1):
                step_out(below + 1, 0)
            elif probe(below):
                step_out(below, 1)
        elif not above and below is not None and below + 1 > guess:
            if below > guess and probe(below):
                step_out(below, 1)
            elif not probe(below + 1):
                step_out(below + 1, 0)
        else:
            step_out(guess, above)

    # BISECTION, THEN BOTH CODES OF THE PAIR FINE
    while True:
        low, high = bracket()
        if high - low > 1:
            probe((low + high) // 2)
            continue
        coarse = [code for code in (low, high) if code in decided and not decided[code][1]]
        if not coarse:
            break
        probe(coarse[0])

    if low < 0:
        raise SearchTimeOut("the decision is 1 at code 0, so the search would stop there with no trip")
    if high >= CODES:
        raise SearchTimeOut(f"the decision is 0 at code {CODES - 1}, so the search would stop there with no trip")
    return low, order


def checked_trips(trips):
    trips = list(trips)
    if len(trips) != 4:
        raise ValueError(f"{len(trips)} trips, four needed")
    for trip in trips:
        if isinstance(trip, bool) or not isinstance(trip, (int, np.integer)) or not 0 <= trip <= CODES - 2:
            raise ValueError(f"trip {trip!r} is not a code from 0 to {CODES - 2}")
    return [int(trip) for trip in trips]


def trim_code(trips):
    """The RTL's trim: (S + 5) >> 2 for S the sum of the four trips, each from 0 to 62."""
    return (sum(checked_trips(trips)) + 5) >> 2


def trip_margin(trips):
    """Least distance in codes of any of the four trips from a trip at either end, (0, 1) or (62, 63)."""
    return min(min(trip, CODES - 2 - trip) for trip in checked_trips(trips))


def search_trips(decide, first_guess=None, reading=None, slope=None):
    """The four trips in the RTL's order; decide(code, chop, half, fine) gives dec = q XOR chop.

    The first search starts from first_guess, or bisects the whole range
    when there is none. The second starts from the first trip, and the last
    two from the trip of the earlier search with the same chop. Returns the
    trips and a list of (chop, half, code, fine).

    reading, when given, returns the sensor output avgp - avgn at the last
    decision, and slope is its rise a code with chop low. Each search then
    estimates its threshold from the output at its first code. Chop turns
    the sign of the output's slope and of the comparator's offset, which
    the output does not show. That offset is taken as the first trip's
    threshold less the zero of the output at its pair, and zero before.
    """
    if reading is not None and not (slope is not None and slope > 0):
        raise ValueError(f"slope {slope!r} must be positive to estimate a threshold")
    trips = []
    log = []
    outputs = {}
    offset = 0.0

    def output_zero(chop, half, code):
        sign = 1 - 2 * chop
        return code - outputs[(chop, half, code)] / (sign * slope)

    for chop, half in SEARCHES:
        if not trips:
            guess = first_guess
        elif half == 0:
            guess = trips[0]
        else:
            guess = trips[SEARCHES.index((chop, 0))]

        def decide_here(code, fine, chop=chop, half=half):
            value = decide(code, chop, half, fine)
            if reading is not None:
                outputs[(chop, half, code)] = reading()
            return value

        def hint(chop=chop, half=half, guess=guess):
            return output_zero(chop, half, guess) + (1 - 2 * chop) * offset

        trip, decided = find_trip(decide_here, guess, hint if reading is not None else None)
        trips.append(trip)
        log += [(chop, half, code, fine) for code, fine in decided]
        if reading is not None and len(trips) == 1:
            offset = trip + 0.5 - (output_zero(chop, half, trip) + output_zero(chop, half, trip + 1)) / 2
    return trips, log


def expected_code(duty_error):
    """Code nearest the zero that the plan's LSB gives for an input duty error, within the codes."""
    if not math.isfinite(duty_error):
        raise ValueError(f"duty error {duty_error!r} is not a number")
    return min(max(math.floor((CODES - 1) / 2 - duty_error / PLAN_LSB + 0.5), 0), CODES - 1)


def settle_time(jump, corner, fine=True):
    """Wait after a step of jump LSB at the sensor until the rest is under FINE_LSB, or COARSE_LSB.

    The step response is that of the sensor's sections as fitted at the
    corner. A change of chop or half counts as a one-LSB step.
    """
    if corner not in SENSOR_TAUS:
        raise ValueError(f"no sensor time constants for corner {corner!r}")
    if not jump >= 1:
        raise ValueError(f"a step of {jump} LSB; a change is at least 1")
    return characterise.settle_time(SENSOR_TAUS[corner], (FINE_LSB if fine else COARSE_LSB) / jump)


# WAVEFORMS

def rising_edge(t, clock, near, window, vdd):
    """Time of the single rising crossing of clock through vdd / 2 within window of near."""
    times, directions = measure.crossings(t, np.asarray(clock, dtype=float) - vdd / 2, near - window, near + window)
    rises = times[directions > 0]
    if rises.size != 1:
        raise ValueError(f"{rises.size} rising clk100 crossings within {window * 1e9:.2f} ns of {near * 1e9:.3f} ns")
    return float(rises[0])


def next_edge(ready, phase, word_period):
    """First rising edge of clk100 at or after ready, for edges at phase modulo the word period."""
    if not word_period > 0:
        raise ValueError("the word period must be positive")
    return phase + math.ceil((ready - phase) / word_period) * word_period


def ready_time(now, changed_at, settle):
    """Earliest time of the next decision: the sensor settled after the last change, and never before START_SETTLE."""
    if not (math.isfinite(now) and math.isfinite(changed_at) and math.isfinite(settle)) or settle < 0:
        raise ValueError("the times must be finite and the settle time not negative")
    return max(now, changed_at + settle, START_SETTLE)


def read_q(t, q, when, vdd):
    """q as 0 or 1 at when; a level between 20 % and 80 % of vdd raises."""
    t, q = measure.check_waveform(t, q)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"q is read at {when * 1e9:.3f} ns, outside the waveform")
    level = float(np.interp(when, t, q))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"q is {level:.3f} V at {when * 1e9:.3f} ns, between the rails")
    return int(level > vdd / 2)


# NGSPICE SHARED LIBRARY

class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SimulationError(RuntimeError):
    pass


class Ngspice:
    """One transient in libngspice, stopped and resumed from Python.

    The library reads .spiceinit from the working directory when it starts,
    so the caller changes to the run folder first.
    """

    def __init__(self, log_path):
        self.lines = []
        self.exited = None
        self.log_path = Path(log_path)
        self.lib = ctypes.CDLL("libngspice.so.0")
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # Keep the callbacks referenced for as long as the library may call them
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(self._stat), _EXIT(self._exit))
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.command("set num_threads=1")

    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _errors(self, start):
        found = []
        for line in self.lines[start:]:
            text = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
            lowered = text.strip().lower()
            if lowered.startswith(("error", "fatal")) or "aborted" in lowered or "timestep too small" in lowered:
                found.append(text.strip())
        return found

    def write_log(self):
        self.log_path.write_text("\n".join(self.lines) + "\n")

    def command(self, text):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        failed = self._errors(start)
        if status != 0 or failed or self.exited is not None:
            self.write_log()
            raise SimulationError(f"ngspice failed on '{text}' (status {status}, exit {self.exited}); "
                                  f"see {self.log_path}\n" + "\n".join(failed[:10]))

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        length = info.contents.length
        if length < 2 or not info.contents.real:
            raise SimulationError(f"vector {name} holds {length} real values")
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def run_until(self, when, first):
        """Run or resume the transient until just past when; a transient that stops short raises."""
        self.command("delete all")
        self.command(f"stop when time > {when:.6e}")
        self.command("run" if first else "resume")
        reached = self.vector("time")[-1]
        if reached < when:
            self.write_log()
            raise SimulationError(f"the transient stopped at {reached * 1e9:.3f} ns, short of {when * 1e9:.3f} ns; "
                                  f"see {self.log_path}")
        return reached


# DECK

def _ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def clock_source(name, period, duty, high, low):
    """Bench clock through 50 ohm; it starts at the mid level up to the middle of the first high phase.

    From the second period on, the PWL repeats one period, and its edges are
    those of the lane's pulse source: the rise starts each period, and the
    high time at the mid level is duty times the period.
    """
    middle = (high + low) / 2
    start = duty * period / 2
    points = [(0.0, middle), (start, middle), (start + EDGE / 2, high),
              (duty * period, high), (duty * period + EDGE, low),
              (period, low), (period + EDGE, high), (period + duty * period, high),
              (period + duty * period + EDGE, low), (2 * period, low)]
    text = " ".join(f"{_ns(when)} {volts:.4f}" for when, volts in points)
    return f"v{name} {name}_src 0 pwl({text}) r={_ns(period)}\nr{name} {name}_src {name} 50"


def left_out_draws(netlist_text):
    """Mismatch draws of bias and of clkdiv without clkdiv_front, the blocks that the search deck leaves out."""
    cells = subcircuits(netlist_text)
    return mismatch_draws(cells, "bias"), mismatch_draws(cells, "clkdiv") - mismatch_draws(cells, "clkdiv_front")


def comparator_clock(corner, vdd, period):
    """clk100 as a pulse source with the divider's phase, high time and edges at the corner.

    A PWL source with r= gave one wrong point at a repeat boundary in a slow run, so this is a pulse.
    """
    if corner not in CLK100:
        raise ValueError(f"no clk100 timing for corner {corner!r}")
    phase, high, rise, fall = CLK100[corner]
    word = 4 * period
    start = phase - rise / 2
    width = high - (rise + fall) / 2
    if not (0 < start and phase < word and width > 0 and phase + high + fall / 2 < start + word):
        raise ValueError(f"clk100 at {phase * 1e9:.3f} ns with {high * 1e9:.3f} ns high does not fit one word period")
    return (f"vclk100 clk100 0 pulse(0 {vdd} {_ns(start)} {rise * 1e12:.1f}p {fall * 1e12:.1f}p {_ns(width)} "
            f"{_ns(word)})")


def _driven(net, level, vdd):
    return f"v{net} {net}_src 0 dc {level * vdd}\nr{net} {net}_src {net} {LOGIC_OHMS}"


def _clock_path(settings, start_code, period, bias, divider):
    """Supplies, bench clock, register bits, bias, clock path with the divider, mux loads, sensor and comparator.

    The kit draws every device's mismatch in the order of the netlist. Both decks list the blocks in this order,
    with bias and the divider or with stand-ins that draw as many numbers in their place, so every block that both
    decks simulate carries the same sample in both, and the sample of the bench that simulated every block.
    """
    vdd = settings["vdd"]
    duty = 0.5 + settings["duty_error"]
    controls = [_driven(f"code{bit}", (start_code >> bit) & 1, vdd) for bit in range(6)]
    controls += [_driven("chop", 0, vdd), _driven("half", 0, vdd)]

    return f""".include "{settings['header']}"
.include "{settings['netlist']}"

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {settings['vhv']}
vdds vdd_board 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n

* BENCH CLOCK, 50 OHM A SIDE
{clock_source("ckp", period, duty, 1.2, 0.8)}
{clock_source("ckn", period, duty, 0.8, 1.2)}

* REGISTER BITS
* Each is a level that the bench alters between decisions, through a logic cell's output resistance. Kit
* inverters in their place cost about a fifth of the bench's CPU time, and no decision reads their edges.
{chr(10).join(controls)}

* BIAS
{bias}

* CLOCK PATH
xdcc ckp ckn dccp dccn code0 code1 code2 code3 code4 code5 vbn_clk vdd 0 dcc_adjust
xclkbuf dccp dccn clkp clkn vbn_clk vdd 0 clkbuf
{divider}

* MUX LOADS
* Both muxes carry a static 1010 pattern, so their outputs switch on every clock edge once drv_en is high.
vdata_high data_high_src 0 {vdd}
rdata_high data_high_src data_high {LOGIC_OHMS}
rdata_low data_low 0 {LOGIC_OHMS}
xmux_main data_high data_low data_low data_high clkp clkn mainp mainn vbn_data vdd 0 mux21
xmux_post data_high data_low data_low data_high clkp clkn postp postn vbn_data vdd 0 mux21

* DUTY SENSOR AND COMPARATOR
xsense clkp clkn chop half avgp avgn vdd 0 duty_sense
xcompare avgp avgn clk100 q vdd 0 strongarm
cq q 0 {SYNCHRONISER_FARADS}  ; input of the synchroniser, a minimum logic cell
"""


def bias_deck(settings, start_code, period):
    """The clock path with the whole clkdiv and bias; operating points at drv_en low and high."""
    vdd = settings["vdd"]
    probes = " ".join(f"v({net})" for net in BIAS_OUTPUTS)
    bias = f"""iref vdd_board iref 100u
{_driven("drv_en", 0, vdd)}
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias"""
    divider = f"vrst rst 0 {vdd}\nxclkdiv clkp clkn rst clk400c clk200 clk100 vbn_clk vdd 0 clkdiv"
    return f"""kamrail dcc bias operating points
{_clock_path(settings, start_code, period, bias, divider)}
.control
set num_threads=1
op
print {probes} > bias_low.txt
alter vdrv_en dc = {vdd}
op
print {probes} > bias_high.txt
.endc
.end
"""


def read_levels(text):
    """Bias output levels from ngspice's 'v(net) = volts' lines; a missing, repeated or garbled one raises."""
    levels = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*v\((\w+)\)\s*=\s*(\S+)\s*", line)
        if not found:
            raise ValueError(f"unread line {line!r}")
        net, value = found.groups()
        if net in levels:
            raise ValueError(f"{net} given twice")
        try:
            levels[net] = float(value)
        except ValueError:
            raise ValueError(f"{net} is {value!r}, not a number") from None
        if not math.isfinite(levels[net]):
            raise ValueError(f"{net} is {value}")
    missing = [net for net in BIAS_OUTPUTS if net not in levels]
    if missing:
        raise ValueError(f"no level for {', '.join(missing)}")
    return {net: levels[net] for net in BIAS_OUTPUTS}


def check_levels(low, high, vdd):
    """Both sets of levels lie within the rails, and vbn_data is off at drv_en low and on at drv_en high."""
    for levels in (low, high):
        for net in BIAS_OUTPUTS:
            if not 0 <= levels[net] <= vdd:
                raise ValueError(f"{net} at {levels[net]:.4f} V lies outside the rails")
    if not low["vbn_data"] < 0.1 * vdd < high["vbn_data"]:
        raise ValueError(f"vbn_data is {low['vbn_data']:.4f} V at drv_en low and {high['vbn_data']:.4f} V at drv_en "
                         f"high; it must be off and then on")
    if not min(low["vbn_clk"], high["vbn_clk"]) > 0.2 * vdd:
        raise ValueError(f"vbn_clk is {low['vbn_clk']:.4f} V and {high['vbn_clk']:.4f} V, so the clock path has no "
                         f"bias")


def bias_levels(settings, start_code, period, folder):
    """Levels of bias's outputs at drv_en low and high, at the run's corner and mismatch sample."""
    (folder / "bias.sp").write_text(bias_deck(settings, start_code, period))
    run_decks(folder, ["bias"], output="bias_high.txt", parallel=1)
    low = read_levels((folder / "bias_low.txt").read_text())
    high = read_levels((folder / "bias_high.txt").read_text())
    check_levels(low, high, settings["vdd"])
    return low, high


def deck(settings, corner, start_code, period, levels, draws):
    """The search deck; draws gives the mismatch draws of bias and of the divider's toggles, left out of it."""
    vdd = settings["vdd"]
    bias_draws, divider_draws = draws
    bias = f"""* Stand-ins draw bias's mismatch numbers, which the sources below do not need.
{draw_cells()}
{draw_stand_ins("bias_draw", bias_draws)}"""
    divider = f"""xfront clkp clkn clk400c vbn_clk vdd 0 clkdiv_front  ; the divider's front as the load on clkp and clkn
{draw_stand_ins("divider_draw", divider_draws)}"""
    return f"""kamrail dcc trim search
{_clock_path(settings, start_code, period, bias, divider)}
* COMPARATOR CLOCK
* The divider's toggles are left out, so a source with their timing at the corner drives clk100.
{comparator_clock(corner, vdd, period)}

* BIAS OUTPUTS
* Sources hold vbn_clk and vbn_data at bias's operating points, taken in this sample at drv_en low and altered
* to those at drv_en high. vbn_clk keeps bias's own filter. The boost transient after drv_en rises is not
* simulated, because it ends before the reading with drv_en high starts and no decision falls in it.
vbias_clk bias_clk 0 dc {levels['vbn_clk']:.6f}
xrclk bias_clk vbn_clk 0 rppd w=1u l=38u  ; as in bias, 10k with the decap a 40 ns filter
xcclk vbn_clk 0 cap_cmim w=52u l=52u  ; 4 pF
cw_vbn_clk vbn_clk 0 80f
vbias_data bias_data 0 dc {levels['vbn_data']:.6f}
rbias_data bias_data vbn_data {DATA_OHMS}
xcdata vbn_data 0 cap_cmim w=36u l=36u  ; bias_gated's 2 pF decap
cw_vbn_data vbn_data 0 200f

* At code 9 and tt a maximum step of 25 ps keeps the clock's high-low difference within 0.3 ps and the sensor within
* 0.06 mV of a run at 12.5 ps, where 50 ps moved them by up to 2.0 ps and 0.47 mV.
.options klu
.tran 10p {_ns(HORIZON)} 0 {MAX_STEP * 1e12:g}p
.end
"""


# BENCH

class Bench:
    """The clock path in one transient; each call to decide() sets the inputs, settles and reads q."""

    SAVED = ["v(clkp)", "v(clkn)", "v(clk100)", "v(q)", "v(avgp)", "v(avgn)"]

    def __init__(self, settings, corner, folder, start_code):
        self.corner = corner
        self.vdd = settings["vdd"]
        self.period = 2e-9 / settings["bitrate_gbps"]
        self.word_period = 4 * self.period
        self.state = {"code": start_code, "chop": 0, "half": 0}
        self.now = 0.0
        self.changed_at = 0.0
        self.jump = START_JUMP
        self.started = False
        self.trace = []
        self.output = None

        self.low, self.high = bias_levels(settings, start_code, self.period, folder)
        draws = left_out_draws(Path(settings["netlist"]).read_text())
        (folder / "dcc.sp").write_text(deck(settings, corner, start_code, self.period, self.low, draws))
        self.spice = Ngspice(folder / "dcc.log")
        self.spice.command(f"source {folder / 'dcc.sp'}")
        self.spice.command("save " + " ".join(self.SAVED))

    def _set(self, net, level):
        self.spice.command(f"alter v{net} dc = {level * self.vdd:.4f}")

    def _apply(self, code, chop, half):
        for bit in range(6):
            if (code >> bit) & 1 != (self.state["code"] >> bit) & 1:
                self._set(f"code{bit}", (code >> bit) & 1)
        if chop != self.state["chop"]:
            self._set("chop", chop)
        if half != self.state["half"]:
            self._set("half", half)
        jump = abs(code - self.state["code"])
        changed = jump > 0 or chop != self.state["chop"] or half != self.state["half"]
        self.state = {"code": code, "chop": chop, "half": half}
        return max(jump, 1) if changed else 0

    def _run_to(self, when):
        self.now = self.spice.run_until(when, first=not self.started)
        self.started = True

    def decide(self, code, chop, half, fine):
        jump = self._apply(code, chop, half)
        if jump and self.started:
            self.changed_at, self.jump = self.now, jump
        ready = ready_time(self.now, self.changed_at, settle_time(self.jump, self.corner, fine))
        predicted = next_edge(ready, CLK100[self.corner][0], self.word_period)
        if self.now < predicted + Q_DELAY:
            self._run_to(predicted + Q_DELAY + EDGE_WINDOW)
        t = self.spice.vector("time")
        edge = rising_edge(t, self.spice.vector("v(clk100)"), predicted, EDGE_WINDOW, self.vdd)
        q = read_q(t, self.spice.vector("v(q)"), edge + Q_DELAY, self.vdd)
        self.output = float(np.interp(edge, t, self.spice.vector("v(avgp)") - self.spice.vector("v(avgn)")))
        decision = q ^ chop
        self.trace.append({"chop": chop, "half": half, "code": code, "fine": int(fine), "jump": self.jump,
                           "changed_ns": self.changed_at * 1e9, "edge_ns": edge * 1e9, "q": q, "dec": decision,
                           "output_mv": self.output * 1e3, "cpu_s": cpu_seconds()})
        return decision

    def reading(self):
        """Sensor output avgp - avgn at the clk100 edge of the last decision."""
        return self.output

    def _measure(self, wait):
        start = self.now + wait
        stop = start + MEASURED_PERIODS * self.period
        self._run_to(stop)
        t = self.spice.vector("time")
        clock = self.spice.vector("v(clkp)") - self.spice.vector("v(clkn)")
        return measure.high_minus_low(t, clock, start, stop, self.period)

    def finish(self, code):
        """Mux clock at the trim with chop and half low, first with drv_en low as in training, then high."""
        self._apply(code, 0, 0)
        training = self._measure(CODE_SETTLE)
        self.spice.command(f"alter vbias_clk dc = {self.high['vbn_clk']:.6f}")
        self.spice.command(f"alter vbias_data dc = {self.high['vbn_data']:.6f}")
        return training, self._measure(ENABLE_SETTLE)

    def write_waveforms(self, folder):
        self.spice.command("set wr_singlescale")
        self.spice.command("set wr_vecnames")
        self.spice.command(f"wrdata {folder / 'dcc.dat'} {' '.join(self.SAVED)}")

    def write_trace(self, folder):
        """The decisions and the simulator's log, also after a failure."""
        self.spice.write_log()
        rows = ["chop half code fine jump changed_ns edge_ns q dec output_mv cpu_s"]
        rows += [f"{row['chop']} {row['half']} {row['code']} {row['fine']} {row['jump']} {row['changed_ns']:.3f} "
                 f"{row['edge_ns']:.3f} {row['q']} {row['dec']} {row['output_mv']:.3f} {row['cpu_s']:.1f}"
                 for row in self.trace]
        (folder / "decisions.txt").write_text("\n".join(rows) + "\n")


def main():
    settings = settings_from_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    folder = settings["dir"].resolve()
    started = time.time()

    prepare_folder(folder)
    os.environ["PDK"] = "ihp-sg13g2"
    os.chdir(folder)

    start_code = expected_code(settings["duty_error"])
    bench = Bench(settings, corner, folder, start_code)
    loaded = cpu_seconds()
    try:
        trips, _ = search_trips(bench.decide, start_code, bench.reading, SENSOR_SLOPE[corner])
        trim = trim_code(trips)
        training, difference = bench.finish(trim)
        bench.write_waveforms(folder)
    finally:
        bench.write_trace(folder)

    for (chop, half), trip in zip(SEARCHES, trips):
        print(f"trip_chop{chop}_half{half} = {trip}")
    print(f"trip_margin_codes = {trip_margin(trips)}")
    print(f"trim = {trim}")
    print(f"decisions = {len(bench.trace)}")
    print(f"high_minus_low_training_ps = {training * 1e12:.2f}")
    print(f"high_minus_low_ps = {difference * 1e12:.2f}")
    print(f"even_odd_ps = {abs(difference) * 1e12:.2f}")
    print(f"simulated_ns = {bench.now * 1e9:.1f}")
    print(f"cpu_seconds_load = {loaded:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
