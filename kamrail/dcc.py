import ctypes
import math
import os
import time
from pathlib import Path

import numpy as np

from kamrail import characterise, measure
from kamrail.characterise import crossings, prepare_folder, settings_from_environment
from kamrail.model import cpu_seconds

CODES = 64
SEARCHES = ((0, 0), (1, 0), (0, 1), (1, 1))  # (chop, half) in the RTL's order

# Bench levels
EDGE = 100e-12             # 0 to 100 % of a linear ramp
LOGIC_OHMS = 2000          # output resistance of a minimum logic cell
SYNCHRONISER_FARADS = 3e-15
RESET_RELEASE = 2.75       # bench periods, mid low phase

# Sensor sections fitted to the characterisation's sensor deck at each corner
SENSOR_TAUS = {"tt": (8.670e-9, 3.878e-9, 3.873e-9, 3.869e-9), "slow": (10.104e-9, 5.914e-9, 4.319e-9, 4.315e-9),
               "fast": (6.436e-9, 4.766e-9, 2.664e-9, 2.661e-9)}
FINE_LSB = 0.05
COARSE_LSB = 0.8
START_JUMP = CODES         # the sensor starts at the clock's mid level, tens of LSB from its average

# Search
PLAN_LSB = 0.0038          # duty an LSB in the plan; it only places the first search's starting code

# Decisions
Q_DELAY = 2e-9             # q is read this long after the clk100 rising edge; it settles within 0.7 ns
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

def find_trip(decide, guess=None):
    """Lower code k of the pair k, k + 1 at which decide(code, fine) goes from 0 to 1.

    With no guess the search bisects the whole range. With a guess it first
    steps out from the guess by 1, 2, 4 ... codes until the decision changes
    and then bisects. A decision may be coarse (fine false) when its code
    lies at least two codes from the guess and from both ends of the
    bracket, since the threshold then lies more than a code away unless that
    code ends up as one of the pair. Both codes of the pair are decided fine
    before the search ends, again if their first decision was coarse.
    Returns the trip and the (code, fine) pairs in the order decided.
    """
    decided = {}
    order = []

    def bracket():
        low = max((code for code, (value, _) in decided.items() if value == 0), default=-1)
        high = min((code for code, (value, _) in decided.items() if value == 1), default=CODES)
        if low >= high:
            raise ValueError(f"decision 0 at code {low} above decision 1 at code {high}")
        return low, high

    def probe(code):
        low, high = bracket()
        near_guess = guess is not None and abs(code - guess) < 2
        fine = near_guess or code - low < 2 or high - code < 2 or code in decided
        value = decide(code, fine)
        if value not in (0, 1):
            raise ValueError(f"decision at code {code} is {value!r}, not 0 or 1")
        decided[code] = (value, fine)
        order.append((code, fine))
        return value

    # STEP OUT FROM THE GUESS
    if guess is not None:
        if not 0 <= guess < CODES:
            raise ValueError(f"guess {guess} is outside codes 0 to {CODES - 1}")
        step = 1
        if probe(guess):
            while bracket()[0] < 0 < bracket()[1]:
                probe(max(bracket()[1] - step, 0))
                step *= 2
        else:
            while bracket()[1] >= CODES and bracket()[0] < CODES - 1:
                probe(min(bracket()[0] + step, CODES - 1))
                step *= 2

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


def trim_code(trips):
    """The RTL's trim: (S + 5) >> 2 for S the sum of the four trips, each from 0 to 62."""
    trips = list(trips)
    if len(trips) != 4:
        raise ValueError(f"{len(trips)} trips, four needed")
    for trip in trips:
        if isinstance(trip, bool) or not isinstance(trip, (int, np.integer)) or not 0 <= trip <= CODES - 2:
            raise ValueError(f"trip {trip!r} is not a code from 0 to {CODES - 2}")
    return (int(sum(trips)) + 5) >> 2


def search_trips(decide, first_guess=None):
    """The four trips in the RTL's order; decide(code, chop, half, fine) gives dec = q XOR chop.

    The first search starts from first_guess, or bisects the whole range
    when there is none. The second starts from the first trip, and the last
    two from the trip of the earlier search with the same chop. Returns the
    trips and a list of (chop, half, code, fine).
    """
    trips = []
    log = []
    for chop, half in SEARCHES:
        if not trips:
            guess = first_guess
        elif half == 0:
            guess = trips[0]
        else:
            guess = trips[SEARCHES.index((chop, 0))]
        trip, decided = find_trip(lambda code, fine: decide(code, chop, half, fine), guess)
        trips.append(trip)
        log += [(chop, half, code, fine) for code, fine in decided]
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
    times, directions = crossings(t, np.asarray(clock, dtype=float) - vdd / 2, near - window, near + window)
    rises = times[directions > 0]
    if rises.size != 1:
        raise ValueError(f"{rises.size} rising clk100 crossings within {window * 1e9:.2f} ns of {near * 1e9:.3f} ns")
    return float(rises[0])


def read_q(t, q, when, vdd):
    """q as 0 or 1 at when; a level between 20 % and 80 % of vdd raises."""
    t, q = measure.check_waveform(t, q)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"q is read at {when * 1e9:.3f} ns, outside the waveform")
    level = float(np.interp(when, t, q))
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"q is {level:.3f} V at {when * 1e9:.3f} ns, between the rails")
    return int(level > vdd / 2)


def high_minus_low(t, v, start, stop, period):
    """Mean high phase less mean low phase of a differential clock in [start, stop), in s.

    The high phase is where v > 0. Only whole periods from the first rising
    crossing count, at least three, and each must be within 10 % of period.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    times, directions = crossings(t, v, start, stop)
    first = np.flatnonzero(directions > 0)
    if first.size == 0:
        raise ValueError("no rising crossing in the window")
    times, directions = times[first[0]:], directions[first[0]:]
    if np.any(directions[1:] == directions[:-1]):
        raise ValueError("the clock's crossings do not alternate")
    count = (times.size - 1) // 2
    if count < 3:
        raise ValueError(f"{count} whole periods in the window, at least three needed")
    rises = times[0:2 * count + 1:2]
    falls = times[1:2 * count:2]
    if np.any(np.abs(np.diff(rises) - period) > 0.1 * period):
        raise ValueError("a clock period is more than 10 % from its nominal length")
    high = falls - rises[:-1]
    low = rises[1:] - falls
    return float(np.mean(high - low))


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


def deck(settings, start_code, period):
    vdd = settings["vdd"]
    duty = 0.5 + settings["duty_error"]
    release = RESET_RELEASE * period

    def driven(net, level):
        return f"v{net} {net}_src 0 dc {level * vdd}\nr{net} {net}_src {net} {LOGIC_OHMS}"

    controls = [driven(f"code{bit}", (start_code >> bit) & 1) for bit in range(6)]
    controls += [driven("chop", 0), driven("half", 0), driven("drv_en", 0)]

    return f"""kamrail dcc trim search
.include "{settings['header']}"
.include "{settings['netlist']}"

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {settings['vhv']}
vdds vdd_board 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* BENCH CLOCK, 50 OHM A SIDE
{clock_source("ckp", period, duty, 1.2, 0.8)}
{clock_source("ckn", period, duty, 0.8, 1.2)}

* RESET
vrst rst_src 0 pwl(0 {vdd} {_ns(release)} {vdd} {_ns(release + EDGE)} 0)
rrst rst_src rst {LOGIC_OHMS}

* REGISTER BITS AND DRIVER ENABLE
* Each is a level that the bench alters between decisions, through a logic cell's output resistance. Kit
* inverters in their place cost about a fifth of the bench's CPU time, and no decision reads their edges.
{chr(10).join(controls)}

* BIAS
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias

* CLOCK PATH
xdcc ckp ckn dccp dccn code0 code1 code2 code3 code4 code5 vbn_clk vdd 0 dcc_adjust
xclkbuf dccp dccn clkp clkn vbn_clk vdd 0 clkbuf
xclkdiv clkp clkn rst clk400c clk200 clk100 vbn_clk vdd 0 clkdiv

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
        self.edge = None
        self.trace = []

        (folder / "dcc.sp").write_text(deck(settings, self.state["code"], self.period))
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

    def _next_edge(self, ready):
        """First clk100 rising edge at or after ready, predicted from the last edge of the start-up."""
        if self.edge is None:
            self._run_to(ready + Q_DELAY)
            t, clock = self.spice.vector("time"), self.spice.vector("v(clk100)")
            times, directions = crossings(t, clock - self.vdd / 2, t[0], t[-1])
            rises = times[directions > 0]
            if rises.size < 2:
                raise SimulationError("clk100 shows fewer than two rising edges after the start-up")
            self.edge = float(rises[-1])
        count = math.ceil((ready - self.edge) / self.word_period)
        return self.edge + count * self.word_period

    def decide(self, code, chop, half, fine):
        jump = self._apply(code, chop, half)
        if jump and self.started:
            self.changed_at, self.jump = self.now, jump
        ready = max(self.now, self.changed_at + settle_time(self.jump, self.corner, fine))
        predicted = self._next_edge(ready)
        if self.now < predicted + Q_DELAY:
            self._run_to(predicted + Q_DELAY + EDGE_WINDOW)
        t = self.spice.vector("time")
        edge = rising_edge(t, self.spice.vector("v(clk100)"), predicted, EDGE_WINDOW, self.vdd)
        q = read_q(t, self.spice.vector("v(q)"), edge + Q_DELAY, self.vdd)
        decision = q ^ chop
        self.trace.append({"chop": chop, "half": half, "code": code, "fine": int(fine), "jump": self.jump,
                           "changed_ns": self.changed_at * 1e9, "edge_ns": edge * 1e9, "q": q, "dec": decision,
                           "cpu_s": cpu_seconds()})
        return decision

    def _measure(self, wait):
        start = self.now + wait
        stop = start + MEASURED_PERIODS * self.period
        self._run_to(stop)
        t = self.spice.vector("time")
        clock = self.spice.vector("v(clkp)") - self.spice.vector("v(clkn)")
        return high_minus_low(t, clock, start, stop, self.period)

    def finish(self, code):
        """Mux clock at the trim with chop and half low, first with drv_en low as in training, then high."""
        self._apply(code, 0, 0)
        training = self._measure(CODE_SETTLE)
        self._set("drv_en", 1)
        return training, self._measure(ENABLE_SETTLE)

    def write_waveforms(self, folder):
        self.spice.command("set wr_singlescale")
        self.spice.command("set wr_vecnames")
        self.spice.command(f"wrdata {folder / 'dcc.dat'} {' '.join(self.SAVED)}")

    def write_trace(self, folder):
        """The decisions and the simulator's log, also after a failure."""
        self.spice.write_log()
        rows = ["chop half code fine jump changed_ns edge_ns q dec cpu_s"]
        rows += [f"{row['chop']} {row['half']} {row['code']} {row['fine']} {row['jump']} {row['changed_ns']:.3f} "
                 f"{row['edge_ns']:.3f} {row['q']} {row['dec']} {row['cpu_s']:.1f}" for row in self.trace]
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
        trips, _ = search_trips(bench.decide, start_code)
        trim = trim_code(trips)
        training, difference = bench.finish(trim)
        bench.write_waveforms(folder)
    finally:
        bench.write_trace(folder)

    for (chop, half), trip in zip(SEARCHES, trips):
        print(f"trip_chop{chop}_half{half} = {trip}")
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
