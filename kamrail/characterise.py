import itertools
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from kamrail import draws, measure
from kamrail.measure import crossings

ROOT = Path(__file__).resolve().parent.parent

UI_SAMPLES = 32
PULSE_UIS = 32
PULSE_LENGTH = UI_SAMPLES * PULSE_UIS
CODES = 64


def deck_jobs(text):
    """Decks run at once: 4, or the count that a run of many samples side by side sets in KAMRAIL_DECK_JOBS."""
    if text is None:
        return 4
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"KAMRAIL_DECK_JOBS is {text!r}, not a count of 1 or more")
    return int(text)


PARALLEL = deck_jobs(os.environ.get("KAMRAIL_DECK_JOBS"))


def register_reset(field, path=ROOT / "rtl/regs.sv"):
    """Reset value of a register field, read from the RTL so that the benches follow it."""
    text = Path(path).read_text()
    found = re.findall(rf"^\s*{field}\s*<=\s*\d+'d(\d+)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} reset assignments of {field}, expected one")
    return int(found[0])


C2_CODE = register_reset("c2")

# Predrivers, driver and pads as tx_lane wires them, from the predriver inputs on
OUTPUT_END = """xpre_main mainp mainn gmp gmn vbn_data vdd 0 predrv m=25
xpre_post postp postn gpp gpn vbn_data vdd 0 predrv m=10
xdrv_ctrl drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vb vgp vgn vdd vhv 0 drv_ctrl
xdrv_stage gmp gmn gpp gpn en_main enb_main en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9
+ sw0 sw1 sw2 vbn_drv vb vgp vgn outp outn vhv 0 drv_stage
xpadp padp outp vhv 0 txpad
xpadn padn outn vhv 0 txpad"""

MODULATOR = """* BOND WIRES, TRACE AND MODULATOR
lbond_p padp trace_inp 1n
lbond_n padn trace_inn 1n
xtrace trace_inp trace_inn modp modn 0 trace
rmodp modp vhv_board 45
rmodn modn vhv_board 45
cmodp modp 0 150f
cmodn modn 0 150f"""

# Bench levels
EDGE = 100e-12             # 0 to 100 % of a linear ramp, 60 ps from 20 to 80 %
MUX_CLOCK_SWING = 0.65     # clkbuf output, below vdd
MUX_CLOCK_OHMS = 140       # clkbuf load resistor
MUX_CLOCK_EDGE = 350e-12   # 0 to 100 %, about clkbuf's own 20-80 % edge of 220 ps at tt
DATA_OHMS = 500            # ser42 output driver
LOGIC_OHMS = 200

# Print step and largest step of each deck, in s, or in UIs for the decks that carry data. Each is the
# coarsest of those tried at which halving both moved no parameter by a meaningful amount at any corner.
STEPS = {
    "clock": (10e-12, 35e-12),
    "pulse_main": (1 / 64, 1 / 40),
    "pulse_post": (1 / 16, 1 / 10),
    "skew": (1 / 64, 1 / 40),
    "sense": (40e-12, 100e-12),
    "compare": (80e-12, 400e-12),
}

# Clock decks
CODE_PHASE = -0.03         # code changes just ahead of a bench rising edge, away from every output crossing
START_CODE = 32            # code of the operating point, where dcc_adjust is balanced and the sensor starts near 0
CLOCK_HOLD = 2             # bench periods a code, the last one measured
CLOCK_SETTLE = 40          # bench periods at the first code before the sweep; dcc_adjust's DAC loop settles from the operating point in about 100 ns
START_PERIODS = 60         # bench periods from the start of the zero deck to its first reading
HIGH_SETTLE = 45           # bench periods at the first code of clock_high, which reads no sensor
BENCH_CLOCK_HIGH = 1.2
BENCH_CLOCK_LOW = 0.8
NOMINAL_STEP = 0.0038      # duty per code of the plan, to guess where the zero lies
HIGH_CODES = 6             # codes taken with drv_en high, around the zero where training ends
HIGH_BELOW = 2             # of them below the code under the model's zero

# drv_ctrl's decoupling on the lane's vdd. Without it, on the bare vdd bond wire, the drv_en-high deck's even/odd
# at the trained code lies 0.8 to 1.2 ps lower at +8% and 0.3 to 0.4 ps higher at -8%, away from the lane's. The
# predrivers on the mux outputs would move it by another 0.1 to 0.5 ps, and are left out because they add about
# a tenth to the deck's CPU time.
VDD_DECOUPLING = """* VDD DECOUPLING OF DRV_CTRL
xdecap_vdd vdd 0 cap_cmim w=60u l=60u m=4
xdamp_vdd vdd vdd_damp 0 rppd w=40u l=0.5u m=2
xdecap_vdd_damp vdd_damp 0 cap_cmim w=60u l=60u m=20"""

# Duty sensor: its section count, and the nodes whose mean it balances ({p} and {n} are its clock inputs)
SENSE_SECTIONS = 4
SENSE_EQUAL_SECTIONS = False   # one time constant for all sections, for equal sections that do not load each other
SENSED_CLOCK = ("xsense.limp", "xsense.limn")   # the limiter's outputs, whose mean the sections pass on

# Pulse decks, in UIs from the first rising edge of the mux clock
PULSE_BIT = 6
PATTERN_START = PULSE_BIT + PULSE_UIS + 1
PATTERN_BITS = 14
PATTERN_MEASURED = 10

# Sensor deck
SENSE_DUTY_LOW = 0.45
SENSE_DUTY_HIGH = 0.55
SENSE_START = 100e-9       # the limiter front and the sections settle from the mid-level start within about 50 ns
SENSE_BASELINE = 20e-9     # of output ahead of the half step that the fit reads
SENSE_SEGMENT = 130e-9     # ten times the slowest section of the plan
SENSE_SETTLE_TAUS = 3      # segment over the slowest section, so the fit can tell the sections apart
SENSE_MEAN_PERIODS = 20    # end of each duty segment over which the sensed clock's mean is read

# Sensor zero deck
ZERO_START_LSB = 4         # start of the first code, counted as a step of this size
ZERO_RESIDUAL_LSB = 0.02   # of a one-LSB step left when a code is read
ZERO_WINDOW = 2            # clk100 periods read at the end of each setting

# Comparator deck
CMP_STEP = 0.1e-3
CMP_SPAN = 2e-3
CMP_TRIP_BAND = 3  # steps of mixed decisions allowed at the threshold
CMP_SPAN_MISMATCH = 10e-3  # five sigma of the comparator's offset in a mismatch sample at slow
CMP_PERIOD = 10e-9
CMP_OHMS = 2000
CMP_SETTLE_FARADS = 0.25e-12

ZERO_KEYS = ("sensor_zero_model_error_lsb", "sensor_zero_offset_lsb", "sensor_zero_code", "sensor_zero_model_code",
             "crossing_zero_code")
PULSE_KEYS = ("pulse_step_ps", "pulse_main", "pulse_post")
PARAM_KEYS = {
    "corner": 1,
    "duty_error": 1,
    "ui_ps": 1,
    "period_ps": 1,
    "duty_table": CODES,
    "mean_table_mv": CODES,
    "duty_high_first": 1,
    "duty_table_high": HIGH_CODES,
    "skew_ps": 1,
    "sense_scale": 1,
    "sense_half_mv": 1,
    "sense_tau_ns": SENSE_SECTIONS,
    "cmp_vos_mv": 1,
    "pulse_step_ps": 1,
    "pulse_main": PULSE_LENGTH,
    "pulse_post": PULSE_LENGTH,
}


# DECKS

def _ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def _pwl(points):
    return " ".join(f"{_ns(when)} {volts:.4f}" for when, volts in points)


def _includes(settings, channel=False):
    lines = [f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"']
    if channel:
        lines.append(f'.include "{ROOT / "benches/channel.sp"}"')
    return "\n".join(lines)


def _supplies(settings):
    return f"""* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {settings['vhv']}
vdds vdd_board 0 {settings['vdd']}
vlogs vlog 0 {settings['vdd']}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u"""


def _tie(net, value):
    return f"rtie_{net} {'vlog' if value else '0'} {net} {LOGIC_OHMS}"


def _steps(name, net, changes, initial, high, ohms):
    """A logic source that steps to each (time, level) and reaches net through a resistor."""
    points = [(0.0, initial * high)]
    level = initial
    for when, new in changes:
        if new != level:
            points += [(when - EDGE / 2, level * high), (when + EDGE / 2, new * high)]
            level = new
    return f"v{name} {name}_src 0 pwl({_pwl(points)})\nr{name} {name}_src {net} {ohms}"


def _mux_clock(settings, first_rise, period, duties=None):
    """CML clock as clkbuf gives it, through clkbuf's load resistance.

    duties lists the p-side high fraction of each period from first_rise. With
    a list both sides sit at the mid level until the middle of the first high
    phase, so a filter on the clock starts at its own average.
    """
    vdd = settings["vdd"]
    high, low = vdd, vdd - MUX_CLOCK_SWING
    edge = MUX_CLOCK_EDGE
    if duties is None:
        timing = f"{_ns(first_rise - edge / 2)} {_ns(edge)} {_ns(edge)} {_ns(period / 2 - edge)} {_ns(period)}"
        return (f"vckp ckp_src 0 pulse({low:.4f} {high:.4f} {timing})\n"
                f"vckn ckn_src 0 pulse({high:.4f} {low:.4f} {timing})\n"
                f"rckp ckp_src ckp {MUX_CLOCK_OHMS}\nrckn ckn_src ckn {MUX_CLOCK_OHMS}")

    middle = (high + low) / 2
    p_side = [(0.0, middle)]
    for index, duty in enumerate(duties):
        rise = first_rise + index * period
        fall = rise + duty * period
        if index == 0:
            rise += duty * period / 2
        p_side += [(rise - edge / 2, low if index else middle), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, low)]
    n_side = [(when, high + low - volts) for when, volts in p_side]
    return (f"vckp ckp_src 0 pwl({_pwl(p_side)})\nvckn ckn_src 0 pwl({_pwl(n_side)})\n"
            f"rckp ckp_src ckp {MUX_CLOCK_OHMS}\nrckn ckn_src ckn {MUX_CLOCK_OHMS}")


def _control(lines, stop, step, max_step, vectors, output, options=""):
    # No deck here takes .options klu: it doubled the clock deck's CPU and saved nothing in the others.
    body = "\n".join(lines)
    return f"""{options}.tran {step * 1e12:.3f}p {_ns(stop)} 0 {max_step * 1e12:.3f}p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
{body}
wrdata {output} {' '.join(vectors)}
.endc
.end
"""


def clock_timing(settings, codes, hold=CLOCK_HOLD, settle=CLOCK_SETTLE):
    """Code changes and measurement windows of a clock deck that holds each code of codes in turn.

    The first code is held from the start for settle more periods, so the
    sensor on the clock starts near its own average. Each code then lasts
    hold periods, and the last of them is its window.
    """
    period = 2e-9 / settings["bitrate_gbps"]
    first_rise = 2 * period
    slot = hold * period
    starts = first_rise + (settle + CODE_PHASE) * period + slot * np.arange(len(codes))
    return {"period": period, "first_rise": first_rise, "codes": list(codes), "starts": starts,
            "windows": starts + (hold - 1) * period, "stop": starts[-1] + slot + 0.1 * period}


def sweep_codes(settings):
    """Every code, in the direction that reaches the zero last, so the sensor on the clock has long
    settled from its start when the codes that matter are read."""
    guess = 32 - settings["duty_error"] / NOMINAL_STEP
    return list(range(CODES)) if guess >= 32 else list(range(CODES - 1, -1, -1))


def high_first(code):
    """First of the HIGH_CODES codes taken with drv_en high, for a model zero above code."""
    return min(max(code - HIGH_BELOW, 0), CODES - HIGH_CODES)


def bench_clock(settings, first_rise, period):
    """Bench clock at 0.5 + duty_error through 50 ohm, both sides at the mid level until the middle of the
    high phase ahead of first_rise, so a filter on the clock path starts near its own average."""
    duty = 0.5 + settings["duty_error"]
    high, low = BENCH_CLOCK_HIGH, BENCH_CLOCK_LOW
    middle = (high + low) / 2
    before = first_rise - period
    points = [(0.0, middle), (before + duty * period / 2, middle), (before + duty * period / 2 + EDGE / 2, high)]
    for rise in (before, first_rise):
        if rise == first_rise:
            points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high)]
        points += [(rise + duty * period - EDGE / 2, high), (rise + duty * period + EDGE / 2, low)]
    points.append((first_rise + period - EDGE / 2, low))
    repeat = _ns(first_rise - EDGE / 2)
    n_side = [(when, high + low - volts) for when, volts in points]
    return (f"vckp ckp_src 0 pwl({_pwl(points)}) r={repeat}\nvckn ckn_src 0 pwl({_pwl(n_side)}) r={repeat}\n"
            f"rckp ckp_src ckp 50\nrckn ckn_src ckn 50")


def sensed_nodes(p, n):
    """Nodes of the clock that duty_sense averages, for a sensor whose clock inputs are p and n."""
    return SENSED_CLOCK[0].format(p=p, n=n), SENSED_CLOCK[1].format(p=p, n=n)


def _code_bits(timing, vdd):
    """Code bits from START_CODE, the first code from the first code change ahead of first_rise."""
    applied = [timing["first_rise"] + CODE_PHASE * timing["period"], *timing["starts"][1:]]
    lines = []
    for bit in range(6):
        changes = [(when, (code >> bit) & 1) for when, code in zip(applied, timing["codes"])]
        lines.append(_steps(f"code{bit}", f"code{bit}", changes, (START_CODE >> bit) & 1, vdd, LOGIC_OHMS))
    return "\n".join(lines)


def bias_outputs(drv_en):
    """The devices of bias that set vbn_clk and vbn_data with drv_en held, at bias's sizes.

    vbn_clk and vbn_data drive only gates, so their levels are those of the
    whole block, and each keeps its own filter and decap. vbn_drv and vb are
    left out, since no clock path block takes them.
    """
    lines = ["* Master diode and the vbn_clk filter",
             "xmaster iref iref 0 0 sg13_lv_nmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             "xrclk iref vbn_clk 0 rppd w=1u l=38u",
             "xcclk vbn_clk 0 cap_cmim w=52u l=52u",
             "cw_vbn_clk vbn_clk 0 80f"]
    if drv_en:
        lines += ["* PMOS reference and the main source of vbn_data, switched on",
                  "xmref bias_pgate vbn_clk 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
                  "xpref bias_pdrain bias_pgate vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u",
                  "xsref bias_pgate 0 bias_pdrain vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u",
                  "xcpref vdd bias_pgate cap_cmim w=36u l=36u",
                  "xrgate bias_pgate bias_gate_main 0 rppd w=1u l=77u",
                  "xcgate vdd bias_gate_main cap_cmim w=36u l=36u",
                  "xsrc_main bias_src_main bias_gate_main vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p "
                  "ps=16.7u pd=16.7u",
                  "xsw_main vbn_data 0 bias_src_main vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u"]
    enb = "0" if drv_en else "vdd"
    lines += [f"* vbn_data diode, decap and its pull-down, {'off' if drv_en else 'on'}",
              "xdiode vbn_data vbn_data 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              f"xpull vbn_data {enb} 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
              "xdecap vbn_data 0 cap_cmim w=36u l=36u",
              "cw_vbn_data vbn_data 0 200f"]
    return "\n".join(lines)


def clock_path(settings, clock, controls, drv_en, chop=None, full_bias=True, divider=True):
    """Supplies, bench clock, bias and the clock path with every load that clkbuf drives in the lane.

    clock holds the bench clock's lines and controls the lines that drive
    code0 to code5 (and rst for the divider). chop is the line that drives
    chop, tied low by default. Without full_bias only bias_outputs stand for
    the bias block, and without divider clkdiv_front stands for clkdiv, for
    a deck that reads no divided clock.
    """
    if full_bias:
        bias = f"""* BIAS
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias
{_tie("drv_en", drv_en)}"""
    else:
        bias = f"""* BIAS OUTPUTS, DRV_EN {'HIGH' if drv_en else 'LOW'}
{bias_outputs(drv_en)}"""
    load = "xclkdiv clkp clkn rst clk400c clk200 clk100 vbn_clk vdd 0 clkdiv" if divider else \
        "xclkdiv clkp clkn clk400c vbn_clk vdd 0 clkdiv_front"
    return f"""{_supplies(settings)}

* BENCH CLOCK, 50 OHM A SIDE
{clock}

{bias}

* CODE BITS AND CONTROLS
{controls}

* CLOCK PATH
xdcc ckp ckn dccp dccn code0 code1 code2 code3 code4 code5 vbn_clk vdd 0 dcc_adjust
xclkbuf dccp dccn clkp clkn vbn_clk vdd 0 clkbuf

* LOADS
* Both muxes carry a static 1010 pattern, so their outputs switch on every clock edge.
{_tie("even_high", 1)}
{_tie("even_low", 0)}
{_tie("odd_high", 1)}
{_tie("odd_low", 0)}
xmux_main even_high even_low odd_low odd_high clkp clkn mainp mainn vbn_data vdd 0 mux21
xmux_post even_high even_low odd_low odd_high clkp clkn postp postn vbn_data vdd 0 mux21
{chop or _tie("chop", 0)}
{_tie("half", 0)}
xsense clkp clkn chop half avgp avgn vdd 0 duty_sense
{load}"""


def _clock_path(settings, timing, drv_en, chop_changes=(), full_bias=False, divider=True):
    """The characterisation's clock path from its bench clock, with the code bits and reset of timing."""
    vdd = settings["vdd"]
    controls = [_code_bits(timing, vdd)]
    if divider:
        release = timing["first_rise"] - 0.25 * timing["period"]
        controls.append(_steps("rst", "rst", [(release, 0)], 1, vdd, LOGIC_OHMS))
    chop = _steps("chop", "chop", list(chop_changes)[1:], list(chop_changes)[0][1], vdd, LOGIC_OHMS) \
        if chop_changes else None
    return clock_path(settings, bench_clock(settings, timing["first_rise"], timing["period"]), "\n".join(controls),
                      drv_en, chop, full_bias, divider)


def clock_deck(settings, timing, drv_en, name, full_bias=False, divider=False):
    """The clock path through its codes with drv_en held: the mux clock and the clock that the sensor averages.

    With drv_en high, the state whose duty sets even/odd, the deck also
    carries drv_ctrl's decoupling on vdd.
    """
    sensed_p, sensed_n = sensed_nodes("clkp", "clkn")
    probes = ["let dclk = v(clkp) - v(clkn)", f"let clock = v({sensed_p}) - v({sensed_n})"]
    loads = f"\n{VDD_DECOUPLING}\n" if drv_en else ""
    return f"""kamrail characterisation: clock path against code, drv_en {'high' if drv_en else 'low'}
{_includes(settings)}

{_clock_path(settings, timing, drv_en, full_bias=full_bias, divider=divider)}
{loads}
{_control(probes, timing["stop"], *STEPS["clock"], ["dclk", "clock"], name + ".dat")}"""


def settle_time(taus, residual):
    """Time after a unit step at the sensor input until less than residual of it is left."""
    if not 0 < residual < 1:
        raise ValueError("the residual must lie between 0 and 1")
    taus = np.asarray(taus, dtype=float)
    low, high = 0.0, 100 * float(np.max(taus))
    if 1 - sections_step(high, taus) > residual:
        raise ValueError("the sections do not settle")
    for _ in range(60):
        middle = (low + high) / 2
        if 1 - sections_step(middle, taus) > residual:
            low = middle
        else:
            high = middle
    return high


def zero_timing(settings, code, taus):
    """Codes code and code + 1, each with chop low and high, each held until the sensor has settled and then
    read over ZERO_WINDOW clk100 periods."""
    period = 2e-9 / settings["bitrate_gbps"]
    word = 4 * period
    order = [(code, 0), (code, 1), (code + 1, 1), (code + 1, 0)]
    holds = []
    for index in range(len(order)):
        jump = ZERO_START_LSB if index == 0 else 1
        settle = settle_time(taus, ZERO_RESIDUAL_LSB / jump)
        if index == 0:
            settle = max(settle, START_PERIODS * period)
        holds.append((math.ceil(settle / word) + ZERO_WINDOW) * word)
    first_rise = 2 * period
    starts = first_rise + CODE_PHASE * period + np.concatenate(([0.0], np.cumsum(holds)[:-1]))
    ends = starts + np.array(holds)
    return {"period": period, "first_rise": first_rise, "codes": [item[0] for item in order],
            "chops": [item[1] for item in order], "starts": starts, "windows": ends - ZERO_WINDOW * word,
            "window": ZERO_WINDOW * word, "stop": ends[-1] + 0.1 * period}


def zero_deck(settings, timing, full_bias=False):
    """The clock path and the sensor with its comparator at two codes, each with chop low and high, drv_en low."""
    chops = list(zip(timing["starts"], timing["chops"]))
    clock_p, clock_n = sensed_nodes("clkp", "clkn")
    probes = ["let sensed = v(avgp) - v(avgn)", "let dclk = v(clkp) - v(clkn)", f"let clock = v({clock_p}) - v({clock_n})"]
    return f"""kamrail characterisation: sensor zero
{_includes(settings)}

{_clock_path(settings, timing, 0, chops, full_bias)}
xcompare avgp avgn clk100 q vdd 0 strongarm

{_control(probes, timing["stop"], *STEPS["clock"], ["sensed", "dclk", "clock"], "zero.dat")}"""


def pulse_timing(settings, name):
    ui = 1e-9 / settings["bitrate_gbps"]
    first_rise = ui
    last = {"pulse_main": PATTERN_START + PATTERN_BITS + 1, "pulse_post": PULSE_BIT + PULSE_UIS,
            "skew": PULSE_BIT + PATTERN_BITS + 1}[name]
    return {"ui": ui, "period": 2 * ui, "first_rise": first_rise, "stop": first_rise + (last + 0.25) * ui}


def _stream(name, bits, timing, vdd):
    """One mux input pair: bit i sits on the even pair when i is even, set up half a UI before its launch."""
    ui, first_rise = timing["ui"], timing["first_rise"]
    lines = []
    for parity, side in ((0, "e"), (1, "o")):
        line_bits = [(first_rise + (index - 0.5) * ui, bit) for index, bit in enumerate(bits) if index % 2 == parity]
        true = f"{name}{side}"
        lines.append(_steps(true, true, line_bits[1:], line_bits[0][1], vdd, DATA_OHMS))
        lines.append(_steps(f"{true}b", f"{true}b", [(when, 1 - bit) for when, bit in line_bits[1:]],
                            1 - line_bits[0][1], vdd, DATA_OHMS))
    return "\n".join(lines)


def pulse_deck(settings, timing, name):
    """Mux to modulator: one main 1 amid zeros, then a 1010 segment (pulse_main), one 1 on a post slice
    (pulse_post), or the 1010 segment alone from the launch bit on (skew)."""
    count = int((timing["stop"] - timing["first_rise"]) / timing["ui"]) + 1
    single = [0] * count
    single[PULSE_BIT] = 1
    zeros = [0] * count
    main, post_stream = zeros, zeros
    if name == "pulse_post":
        post_stream = single
    else:
        start = PATTERN_START if name == "pulse_main" else PULSE_BIT
        main = list(single)
        for index in range(start, start + PATTERN_BITS):
            main[index] = 1 - index % 2
    post = name == "pulse_post"
    c2 = [(C2_CODE >> index) & 1 for index in range(3)]
    ties = [_tie("drv_en", 1)]
    ties += [_tie(f"pen{index}", 1 if post and index == 0 else 0) for index in range(10)]
    ties += [_tie(f"c2b{index}", bit) for index, bit in enumerate(c2)]
    vdd = settings["vdd"]

    return f"""kamrail characterisation: {name.replace('_', ' ')}
{_includes(settings, channel=True)}

{_supplies(settings)}

* MUX CLOCK, 50 % DUTY
{_mux_clock(settings, timing['first_rise'], timing['period'])}

* REGISTER BITS
{chr(10).join(ties)}

* DATA
{_stream("m", main, timing, vdd)}
{_stream("p", post_stream, timing, vdd)}

* BIAS
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv 0 bias

* DATA PATH
xmux_main me meb mo mob ckp ckn mainp mainn vbn_data vdd 0 mux21
xmux_post pe peb po pob ckp ckn postp postn vbn_data vdd 0 mux21
{OUTPUT_END}

{MODULATOR}

{_control(["let vdiff = v(modp) - v(modn)", "let dclk = v(ckp) - v(ckn)"], timing["stop"],
          *(timing["ui"] * fraction for fraction in STEPS[name]), ["vdiff", "dclk"], name + ".dat")}"""


def sense_timing(settings):
    period = 2e-9 / settings["bitrate_gbps"]
    first_rise = 2 * period
    segment = round(SENSE_SEGMENT / period) * period
    half_on = first_rise + round(SENSE_START / period) * period
    low_on = half_on + segment
    high_on = low_on + segment
    stop = high_on + segment
    return {"period": period, "first_rise": first_rise, "half_on": half_on, "low_on": low_on,
            "high_on": high_on, "stop": stop, "clock100": first_rise + 0.5 * period, "clock100_period": 4 * period}


def sense_deck(settings, timing):
    """duty_sense with its comparator: 50 %, then the half step, then 45 % and a step to 55 %."""
    period, first_rise = timing["period"], timing["first_rise"]
    count = int(math.ceil((timing["stop"] - first_rise) / period)) + 1
    duties = []
    for index in range(count):
        rise = first_rise + index * period
        if rise < timing["low_on"] - period / 2:
            duties.append(0.5)
        elif rise < timing["high_on"] - period / 2:
            duties.append(SENSE_DUTY_LOW)
        else:
            duties.append(SENSE_DUTY_HIGH)
    vdd = settings["vdd"]
    half = _steps("half", "half", [(timing["half_on"], 1), (timing["low_on"], 0)], 0, vdd, LOGIC_OHMS)
    clock_p, clock_n = sensed_nodes("ckp", "ckn")

    return f"""kamrail characterisation: duty sensor
{_includes(settings)}

* SUPPLY
vdds vdd 0 {vdd}

* MUX CLOCK
* Both sides start at the mid level, so the filters begin near their average.
{_mux_clock(settings, first_rise, period, duties)}

* CONTROLS
{_tie("chop", 0)}
{half}

* WORD CLOCK
vclk clk_src 0 pulse(0 {vdd} {_ns(timing['clock100'] - 25e-12)} 50p 50p {_ns(2 * period - 50e-12)} {_ns(4 * period)})
rclk clk_src clk100 100

* SENSOR AND ITS COMPARATOR
xsense ckp ckn chop half avgp avgn vdd 0 duty_sense
xcompare avgp avgn clk100 q vdd 0 strongarm

{_control(["let sensed = v(avgp) - v(avgn)", f"let clock = v({clock_p}) - v({clock_n})"], timing["stop"],
          *STEPS["sense"], ["sensed", "clock", "v(q)"], "sense.dat")}"""


def compare_levels(span=CMP_SPAN):
    """Differential input of each decision: a staircase up, then down, to +-span."""
    if not span >= 2 * CMP_STEP:
        raise ValueError(f"a staircase span of {span} V holds too few steps")
    count = int(round(span / CMP_STEP))
    up = [CMP_STEP * index for index in range(-count, count + 1)]
    return up + up[::-1]


def compare_deck(settings, levels):
    """strongarm alone, one decision a step of the staircase, inputs through a source impedance."""
    vdd = settings["vdd"]
    middle = vdd - MUX_CLOCK_SWING / 2
    sides = []
    for name, sign in (("inp", 1), ("inn", -1)):
        points = [(0.0, middle + sign * levels[0] / 2)]
        for index in range(1, len(levels)):
            change = index * CMP_PERIOD + 0.05 * CMP_PERIOD
            points += [(change, middle + sign * levels[index - 1] / 2), (change + 0.01 * CMP_PERIOD,
                       middle + sign * levels[index] / 2)]
        sides.append(f"v{name} {name}_src 0 pwl({' '.join(f'{_ns(when)} {volts:.7f}' for when, volts in points)})")
        sides.append(f"r{name} {name}_src {name} {CMP_OHMS}")
        sides.append(f"c{name} {name} 0 {CMP_SETTLE_FARADS}")
    stop = len(levels) * CMP_PERIOD
    tight = ".options reltol=1e-4\n"

    return f"""kamrail characterisation: comparator offset
{_includes(settings)}

* SUPPLY
vdds vdd 0 {vdd}

* STAIRCASE
{chr(10).join(sides)}

* WORD CLOCK
vclk clk_src 0 pulse(0 {vdd} {_ns(CMP_PERIOD / 2)} 50p 50p {_ns(CMP_PERIOD / 2 - 50e-12)} {_ns(CMP_PERIOD)})
rclk clk_src clk 100

* COMPARATOR
xcompare inp inn clk q vdd 0 strongarm

* Decisions rest on a fraction of a millivolt, and at the default tolerance some at +-0.5 mV come out wrong.
{_control(["let vin = v(inp) - v(inn)"], stop, *STEPS["compare"], ["vin", "v(q)"], "compare.dat", tight)}"""


# WAVEFORM CHECKS

def _covers(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{what} from {start:.6g} s to {stop:.6g} s is not inside the waveform "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")


# CLOCK

def duty_in_window(t, v, start, period):
    """High fraction of a periodic clock from the one rise and one fall in [start, start + period).

    Either edge may come first. A window that holds another count of edges raises.
    """
    if not period > 0:
        raise ValueError("period must be positive")
    times, directions = crossings(t, v, start, start + period)
    rises, falls = times[directions > 0], times[directions < 0]
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"{rises.size} rising and {falls.size} falling crossings from {start:.6g} s "
                         f"in one period, expected one of each")
    high = (falls[0] - rises[0]) % period
    return float(high / period)


def duty_table(t, v, starts, period):
    return np.array([duty_in_window(t, v, start, period) for start in starts])


def mean_in_window(t, v, start, length):
    """Mean of v over [start, start + length), the waveform taken as linear between its points."""
    if not length > 0:
        raise ValueError("the window must have a positive length")
    t, v = measure.check_waveform(t, v)
    stop = start + length
    _covers(t, start, stop, "mean window")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / length)


def mean_table(t, v, starts, period, tau=0.0):
    """Mean of v over one period from each start, with the lag of a first-order filter of time constant tau
    on v taken out: for such a filter the input's mean is the output's plus tau times its change, over the period."""
    t, v = measure.check_waveform(t, v)
    starts = np.asarray(starts, dtype=float)
    change = np.interp(starts + period, t, v) - np.interp(starts, t, v)
    return np.array([mean_in_window(t, v, start, period) for start in starts]) + tau * change / period


def clock_lag(t, v, step, period, periods=SENSE_MEAN_PERIODS):
    """Time constant of the first-order lag of v behind a step of its input at time step, from the means of
    the periods that follow; 0 when the first period already reads within 10 % of the final mean.

    A sensor that loads its own clock input moves that input's mean by a few
    percent of a step for as long as the sensor settles, which is no lag of
    the input and stays under the 10 %.
    """
    means = mean_table(t, v, step + period * np.arange(periods), period)
    final = means[-1]
    rest = (final - means[:-1]) / (final - mean_in_window(t, v, step - period, period))
    if not np.all(np.isfinite(rest)):
        raise ValueError("the sensed clock does not step")
    if abs(rest[0]) < 0.1:
        return 0.0
    used = np.flatnonzero(rest > 0.05)
    used = used[used == np.arange(used.size)]
    if used.size < 2:
        raise ValueError("the sensed clock's lag cannot be told from its step")
    slope = np.polyfit(used * period, np.log(rest[used]), 1)[0]
    if not slope < 0:
        raise ValueError("the sensed clock does not settle after its step")
    return float(-1 / slope)


# PULSES

def launch_time(t, clock, nominal, period):
    """Rising crossing of the mux clock nearest the nominal launch, within a quarter period."""
    times, directions = crossings(t, clock, nominal - period / 4, nominal + period / 4)
    rises = times[directions > 0]
    if rises.size != 1:
        raise ValueError(f"{rises.size} rising clock crossings within a quarter period of {nominal:.6g} s")
    return float(rises[0])


def pulse_response(t, v, launch, period, length=PULSE_LENGTH):
    """(v - all-zero level) / 2 from the launch, at UI/32.

    The all-zero level is the period that ends one period before the launch,
    repeated, so the clock's own feedthrough ripple cancels.
    """
    t, v = measure.check_waveform(t, v)
    per_period = UI_SAMPLES * 2
    step = period / per_period
    times = launch + step * np.arange(length)
    _covers(t, launch - 2 * period, times[-1], "pulse")
    level = np.interp(launch - 2 * period + step * np.arange(per_period), t, v)
    baseline = np.resize(level, length)
    return (np.interp(times, t, v) - baseline) / 2


def post_response(t, v, launch, period):
    """pulse_response of one post slice, negated so that a slice that subtracts gives a positive pulse."""
    return -pulse_response(t, v, launch, period)


def skew(t, v, start, stop, ui):
    """Mean even UI minus mean odd UI in s, on a 1010 segment that carries its ones in even UIs.

    Every UI between start and stop must begin and end on a crossing that
    alternates in direction, so a rising crossing starts an even UI.
    """
    times, directions = crossings(t, v, start, stop)
    if times.size < 5:
        raise ValueError(f"{times.size} crossings in the 1010 segment, at least five needed")
    if np.any(directions[1:] == directions[:-1]):
        raise ValueError("crossings in the 1010 segment do not alternate")
    lengths = np.diff(times)
    if np.any(np.abs(lengths - ui) > ui / 2):
        raise ValueError("a UI of the 1010 segment is more than half a UI off")
    even = lengths[directions[:-1] > 0]
    odd = lengths[directions[:-1] < 0]
    return float(even.mean() - odd.mean())


def pattern_window(t, v, launch, ui, pattern_start=PATTERN_START):
    """Start and end of the measured part of the 1010 segment at the modulator, from the delay of the
    first rising crossing after the launch of bit PULSE_BIT (the main pulse, or the segment's first 1)."""
    times, directions = crossings(t, v, launch, launch + 4 * ui)
    rises = times[directions > 0]
    if rises.size == 0:
        raise ValueError("the main pulse never crosses zero within four UIs of its launch")
    delay = rises[0] - launch
    first = pattern_start + PATTERN_BITS - PATTERN_MEASURED
    start = launch + (first - PULSE_BIT) * ui + delay - ui / 2
    return start, start + PATTERN_MEASURED * ui


def mid_level_skew(t, v, start, stop, ui):
    """skew() about the segment's own mid level.

    A 1010 segment that follows a long run of zeros sits on the channel's slow
    tail for tens of UIs, which moves every crossing at 0 V. The mid level at
    each crossing is the mean of the levels in the middle of the UIs on either
    side, so it follows the tail but not a duty error, which would move the
    mean level instead. The first and last crossings only bound the UIs.
    """
    t, v = measure.check_waveform(t, v)
    times, _ = crossings(t, v, start, stop)
    if times.size < 7:
        raise ValueError(f"{times.size} crossings in the 1010 segment, at least seven needed")
    plateaus = np.interp((times[:-1] + times[1:]) / 2, t, v)
    levels = (plateaus[:-1] + plateaus[1:]) / 2
    shifted = v - np.interp(t, times[1:-1], levels)
    return skew(t, shifted, (times[0] + times[1]) / 2, (times[-2] + times[-1]) / 2, ui)


# DUTY SENSOR

def sense_gain(low, high, duty_low, duty_high):
    """avgp - avgn in mV per 1 % of duty, from its levels in V at two duties."""
    if not duty_high > duty_low:
        raise ValueError("the second duty must be the higher one")
    return (high - low) * 1e3 / ((duty_high - duty_low) * 100)


def sections_step(x, taus):
    """Unit step response of first-order sections in cascade, one a time constant, at times x >= 0."""
    taus = np.sort(np.atleast_1d(np.asarray(taus, dtype=float)))[::-1]
    if taus.ndim != 1 or taus.size == 0 or not np.all(taus > 0):
        raise ValueError("one or more positive time constants are needed")
    x = np.maximum(np.asarray(x, dtype=float), 0.0)

    # Equal sections
    if taus[-1] > taus[0] * (1 - 1e-9):
        u = x / taus[0]
        term = np.ones_like(u)
        total = np.ones_like(u)
        for k in range(1, taus.size):
            term = term * u / k
            total += term
        return 1.0 - np.exp(-u) * total

    # Sections closer than 0.1 % are pulled apart, which keeps the partial fractions finite.
    for index in range(1, taus.size):
        taus[index] = min(taus[index], taus[index - 1] / 1.001)
    response = np.ones_like(x)
    for i in range(taus.size):
        weight = 1.0
        for j in range(taus.size):
            if j != i:
                weight *= taus[i] / (taus[i] - taus[j])
        response -= weight * np.exp(-x / taus[i])
    return response


def _expand(logs, count):
    """Time constants from the fitted logarithms: one each, or a single one for equal sections."""
    taus = np.exp(logs)
    return np.repeat(taus, count) if taus.size == 1 else taus


def _group_means(values, groups, counts):
    return np.bincount(groups, weights=values, minlength=counts.size)[groups] / counts[groups]


def _step_residual(t, y, steps, groups, counts, taus):
    """Misfit of y to a sum of scaled steps plus one free level for each group, with the best scales."""
    shapes = []
    for when in steps:
        shape = np.where(t >= when, sections_step(t - when, taus), 0.0)
        shapes.append(shape - _group_means(shape, groups, counts))
    normal = np.array([[np.sum(a * b) for b in shapes] for a in shapes])
    right = np.array([np.sum(a * y) for a in shapes])
    try:
        sizes = np.linalg.solve(normal, right)
    except np.linalg.LinAlgError:
        return y, np.zeros(len(steps))
    return y - sum(size * shape for size, shape in zip(sizes, shapes)), sizes


def fit_sections(t, v, steps, start, stop, groups=None, count=SENSE_SECTIONS, equal=False):
    """Time constants (slowest first, s) of count sections whose steps at the given times best match v.

    Each step has a size of its own, and every group of samples (all of them
    by default) a free level, so the response need not settle between steps,
    and a disturbance that repeats on a known clock drops out when each group
    is one phase of it. With equal true, every section has the same time
    constant and only that one is fitted, which a fit of free time constants
    cannot find, since their order then has no meaning. A coarse grid picks
    the start, and damped Gauss-Newton on the logarithms refines it.
    Returns the taus, the step sizes and the rms misfit as a fraction of the
    largest step.
    """
    t, v = measure.check_waveform(t, v)
    _covers(t, start, stop, "step fit")
    if count < 1:
        raise ValueError("at least one section is needed")
    steps = np.atleast_1d(np.asarray(steps, dtype=float))
    if steps.size == 0 or np.any(steps < start) or np.any(steps >= stop):
        raise ValueError("every step must fall inside the fitted span")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 20 * steps.size:
        raise ValueError("too few samples to fit")
    x = t[inside]
    if groups is None:
        groups = np.zeros(x.size, dtype=int)
    else:
        groups = np.asarray(groups)
        if groups.shape != x.shape or groups.dtype.kind not in "iu" or groups.min() < 0:
            raise ValueError("groups must give a non-negative integer for every sample in the fit")
        groups = np.unique(groups, return_inverse=True)[1]
    counts = np.bincount(groups).astype(float)
    y = v[inside] - _group_means(v[inside], groups, counts)
    span = stop - steps.min()
    free = 1 if equal else count

    def residual_of(logs):
        return _step_residual(x, y, steps, groups, counts, _expand(logs, count))

    def cost_of(logs):
        return float(np.sum(residual_of(logs)[0] ** 2))

    # COARSE GRID
    grid = np.log(np.geomspace(span / 2000, span / 2, 16 if free < 4 else 12))
    best = None
    for chosen in itertools.combinations(range(grid.size), free):
        logs = grid[list(chosen)]
        cost = cost_of(logs)
        if best is None or cost < best[0]:
            best = (cost, logs)
    cost, logs = best

    # DAMPED GAUSS-NEWTON
    bounds = np.log(span / 1e5), np.log(span * 10)
    damping = 1e-3
    for _ in range(200):
        residual, _ = residual_of(logs)
        jacobian = np.empty((x.size, free))
        for n in range(free):
            shifted = logs.copy()
            shifted[n] += 1e-6
            jacobian[:, n] = (residual_of(shifted)[0] - residual) / 1e-6
        normal = np.einsum("ni,nj->ij", jacobian, jacobian)
        gradient = np.einsum("ni,n->i", jacobian, residual)
        improved = False
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = np.clip(logs + change, *bounds)
            trial_cost = cost_of(trial)
            if trial_cost < cost:
                logs, improved = trial, True
                damping = max(damping / 10, 1e-12)
                relative = (cost - trial_cost) / max(cost, 1e-300)
                cost = trial_cost
                break
            damping *= 10
        if not improved or relative < 1e-12:
            break

    residual, sizes = residual_of(logs)
    largest = float(np.max(np.abs(sizes)))
    if largest == 0:
        raise ValueError("the response shows no step")
    misfit = float(np.sqrt(np.mean(residual ** 2)) / largest)
    return np.sort(_expand(logs, count))[::-1], sizes, misfit


# q is read late in the comparator period, which the SR latch holds it through, because near its threshold the
# comparator takes longer than its 3.1 ns at slow
DECISION_READ = 0.8


def kickback_groups(t, start, stop, first_edge, clock_period, q, vdd, bins=100):
    """One group for each phase bin of the comparator clock and each pair of successive decisions.

    The comparator kicks its inputs on every clock edge, by an amount that
    depends on the decision it takes and the one before, so each group sees
    the same kick.
    """
    t, q = measure.check_waveform(t, q)
    times = t[(t >= start) & (t <= stop)]
    cycle = np.floor((times - first_edge) / clock_period).astype(int)
    if cycle.min() < 1:
        raise ValueError("the fit starts before the second comparator decision")
    phase = np.minimum(((times - first_edge) / clock_period - cycle) * bins, bins - 1).astype(int)
    edges = first_edge + clock_period * np.arange(cycle.min() - 1, cycle.max() + 1)
    decided = decisions(t, q, edges + DECISION_READ * clock_period, vdd)
    now = decided[cycle - cycle.min() + 1]
    before = decided[cycle - cycle.min()]
    return (2 * before + now) * bins + phase


def duty_step_time(rise, before, after, period):
    """Time of the level step that stands for a duty change starting with the period that rises at rise.

    The extra (or missing) high time of every period is a comb of pulses, whose
    low-frequency part is a step half a period ahead of the first pulse's
    centre.
    """
    return rise + (before + after - 1) * period / 2


def sense_figures(t, sensed, clock, q, timing, vdd):
    """Gain, scale, half step, time constants and misfit of the sensor deck, from one fit of all three steps.

    The scale is the 45 % to 55 % step of the output over that of the mean of
    the clock that the sensor averages, read over the last SENSE_MEAN_PERIODS
    of each segment.
    """
    period = timing["period"]
    steps = [timing["half_on"], duty_step_time(timing["low_on"], 0.5, SENSE_DUTY_LOW, period),
             duty_step_time(timing["high_on"], SENSE_DUTY_LOW, SENSE_DUTY_HIGH, period)]
    # The fit starts shortly before the half step, once the start from the mid level has settled
    lead = math.floor((timing["half_on"] - SENSE_BASELINE - timing["clock100"]) / timing["clock100_period"])
    start = timing["clock100"] + max(lead, 2) * timing["clock100_period"]
    # The fit ends early, so the decision that groups its last samples is read inside the waveform whatever
    # the bit rate
    end = timing["stop"] - DECISION_READ * timing["clock100_period"]
    groups = kickback_groups(t, start, end, timing["clock100"], timing["clock100_period"], q, vdd)
    taus, sizes, misfit = fit_sections(t, sensed, steps, start, end, groups, SENSE_SECTIONS, SENSE_EQUAL_SECTIONS)
    segment = timing["stop"] - timing["high_on"]
    if SENSE_SETTLE_TAUS * taus[0] > segment:
        raise ValueError(f"the slowest sensor section ({taus[0] * 1e9:.1f} ns) is too slow "
                         f"for the {segment * 1e9:.0f} ns segments of the deck")
    if misfit > 0.01:
        raise ValueError(f"{SENSE_SECTIONS} sections leave {misfit * 100:.2f} % of the sensor step unexplained")
    span = SENSE_MEAN_PERIODS * period
    low = mean_in_window(t, clock, timing["high_on"] - span, span)
    high = mean_in_window(t, clock, end - span, span)
    if not abs(high - low) > 0:
        raise ValueError("the mean of the sensed clock does not move with its duty")
    gain = sense_gain(0.0, sizes[2], SENSE_DUTY_LOW, SENSE_DUTY_HIGH)
    lag = clock_lag(t, clock, timing["high_on"], period)
    # The half step is small beside the duty steps, so the fit's size for it carries their misfit. It is read
    # instead as the change of the settled output over two clk100 periods, which hold whole cycles of kickback.
    span = 2 * timing["clock100_period"]
    half = mean_in_window(t, sensed, timing["low_on"] - span, span) - mean_in_window(t, sensed, timing["half_on"] - span, span)
    return {"gain_mv": gain, "scale": float(sizes[2] / (high - low)), "half_mv": half * 1e3, "taus": taus,
            "misfit": misfit, "lag": lag}


# ZEROS

def zero_code(values):
    """Code at which values, one a code, cross zero, interpolated between the two codes that bracket it.

    The table must change sign exactly once; a value of exactly zero counts as positive.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a table of finite values, one a code, is needed")
    above = values >= 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise ValueError(f"the table changes sign {changes.size} times, expected once")
    code = int(changes[0])
    return code + float(values[code] / (values[code] - values[code + 1]))


def chop_average(chop_low, chop_high):
    """Sensor output with the offset behind the chop swap removed: chop inverts the duty term only."""
    return (chop_low - chop_high) / 2


def sensor_zero(code, readings):
    """Transistor sensor's zero from its settled outputs at code and code + 1, each with chop low and high.

    readings maps (code, chop) to the output in V. The zero is interpolated
    between the two chop averages, or extrapolated up to one code beyond them.
    """
    try:
        below = chop_average(readings[(code, 0)], readings[(code, 1)])
        above = chop_average(readings[(code + 1, 0)], readings[(code + 1, 1)])
    except KeyError as missing:
        raise ValueError(f"no sensor reading at code and chop {missing.args[0]}") from None
    if not (math.isfinite(below) and math.isfinite(above)) or below == above:
        raise ValueError("the sensor reads the same at both codes, so its zero is undecided")
    zero = code + below / (below - above)
    if not code - 1 <= zero <= code + 2:
        raise ValueError(f"the transistor sensor's zero ({zero:.2f}) lies more than one code from "
                         f"codes {code} and {code + 1}, where it was read")
    return zero


def zero_figures(sensor, model, crossings):
    """The three zero codes and the two differences, in LSB."""
    return {"sensor_zero_code": sensor, "sensor_zero_model_code": model, "crossing_zero_code": crossings,
            "sensor_zero_model_error_lsb": abs(model - sensor), "sensor_zero_offset_lsb": sensor - crossings}


# COMPARATOR

def decisions(t, q, times, vdd):
    """q read at each time as 0 or 1; a level between the rails raises."""
    t, q = measure.check_waveform(t, q)
    _covers(t, min(times), max(times), "decisions")
    values = np.interp(times, t, q)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise ValueError("q sits between the rails when it is read")
    return (values > vdd / 2).astype(int)


def _trip(levels, decided):
    # A mismatch sample can decide 1, 0, 1 on neighbouring steps at its threshold, so the trip is the middle of
    # the band from the first 1 to the last 0, and that band may hold at most CMP_TRIP_BAND steps
    if decided[0] != 0 or decided[-1] != 1:
        raise ValueError("decisions along the staircase do not go from all 0 to all 1")
    first_one = int(np.argmax(decided))
    last_zero = decided.size - 1 - int(np.argmax(decided[::-1] == 0))
    if last_zero - first_one + 1 > CMP_TRIP_BAND:
        raise ValueError(f"decisions along the staircase flip more than once outside a band of {CMP_TRIP_BAND} steps")
    return (levels[first_one] + levels[last_zero]) / 2


def comparator_offset(levels, decided):
    """Offset added to inp - inn, from a staircase that rises and then falls through the trip.

    Each half must flip exactly once. The offset is minus the mean of the two
    trip points, and half their difference is the hysteresis.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided)
    if levels.ndim != 1 or levels.shape != decided.shape or levels.size < 4 or levels.size % 2:
        raise ValueError("levels and decisions must be equal, even-length lists")
    if not np.all(np.isfinite(levels)) or not np.all((decided == 0) | (decided == 1)):
        raise ValueError("levels must be finite and decisions 0 or 1")
    half = levels.size // 2
    rising, falling = levels[:half], levels[half:][::-1]
    if np.any(np.diff(rising) <= 0) or np.any(np.diff(falling) <= 0):
        raise ValueError("the staircase must rise and then fall")
    up = _trip(rising, decided[:half])
    down = _trip(falling, decided[half:][::-1])
    return -(up + down) / 2 + 0.0, (up - down) / 2


# PARAMETER FILE

def _format(value):
    if isinstance(value, str):
        return value
    return f"{float(value) + 0.0:.7g}"


def _pulses_given(keys, where):
    """Whether the pulse keys are present; they come all together or not at all."""
    given = [key for key in PULSE_KEYS if key in keys]
    if given and len(given) != len(PULSE_KEYS):
        missing = [key for key in PULSE_KEYS if key not in keys]
        raise ValueError(f"{where}: {', '.join(given)} without {', '.join(missing)}")
    return bool(given)


def write_params(path, values):
    """Write every key of the parameter file in order; a missing key or a wrong count raises.

    The pulse keys may be left out together, for a run that judges no eye.
    """
    pulses = _pulses_given(values, "parameters")
    lines = []
    for key, count in PARAM_KEYS.items():
        if key in PULSE_KEYS and not pulses:
            continue
        if key not in values:
            raise ValueError(f"no value for {key}")
        value = values[key]
        items = [value] if isinstance(value, str) or np.ndim(value) == 0 else list(value)
        if len(items) != count:
            raise ValueError(f"{key} has {len(items)} values, expected {count}")
        if key == "corner":
            if not isinstance(value, str) or not value or any(char.isspace() for char in value):
                raise ValueError(f"corner must be one word, not {value!r}")
        elif not all(math.isfinite(float(item)) for item in items):
            raise ValueError(f"{key} holds a value that is not finite")
        lines.append(" ".join([key] + [_format(item) for item in items]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_params(path):
    """Parameter file as a dict: corner a string, single values floats, lists numpy arrays.

    A file without the pulse keys, written for a run that judges no eye, gives a dict without them.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, items = fields[0], fields[1:]
        if key not in PARAM_KEYS:
            raise ValueError(f"{path}:{number}: unknown key {key!r}")
        if key in values:
            raise ValueError(f"{path}:{number}: {key} given twice")
        if len(items) != PARAM_KEYS[key]:
            raise ValueError(f"{path}:{number}: {key} has {len(items)} values, expected {PARAM_KEYS[key]}")
        if key == "corner":
            values[key] = items[0]
            continue
        try:
            numbers = np.array([float(item) for item in items])
        except ValueError:
            raise ValueError(f"{path}:{number}: {key} holds a value that is not a number") from None
        if not np.all(np.isfinite(numbers)):
            raise ValueError(f"{path}:{number}: {key} holds a value that is not finite")
        values[key] = float(numbers[0]) if PARAM_KEYS[key] == 1 else numbers
    pulses = _pulses_given(values, path)
    missing = [key for key in PARAM_KEYS if key not in values and (pulses or key not in PULSE_KEYS)]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


# RUNS

def _launch(folder, deck):
    log = open(folder / f"{deck}.log", "w")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    log.close()
    return process


def prepare_folder(folder):
    """Create a run folder with the kit's .spiceinit, which loads the compiled device models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not kit.is_file():
        raise RuntimeError(f"no kit .spiceinit at {kit}; set PDK_ROOT")
    shutil.copy(kit, folder / ".spiceinit")


def run_decks(folder, decks, output="{deck}.dat", parallel=PARALLEL):
    """Run the decks, at most parallel at once; returns the CPU seconds of each.

    Each ngspice is reaped with wait4 so that its own CPU time is known.
    A deck that exits non-zero, reports an error or writes no data raises.
    """
    waiting = list(decks)
    running = {}
    seconds = {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                deck = waiting.pop(0)
                running[deck] = _launch(folder, deck)
            finished = None
            for deck, process in running.items():
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    process.returncode = os.waitstatus_to_exitcode(status)
                    finished = deck
                    break
            if finished is None:
                time.sleep(0.05)
                continue
            process = running.pop(finished)
            seconds[finished] = usage.ru_utime + usage.ru_stime
            text = (folder / f"{finished}.log").read_text(errors="replace")
            failed = [line for line in text.splitlines()
                      if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()]
            if process.returncode != 0 or failed or not (folder / output.format(deck=finished)).is_file():
                detail = "\n".join(failed[:10])
                raise RuntimeError(f"ngspice failed on {finished} (exit {process.returncode}); "
                                   f"see {folder / (finished + '.log')}\n{detail}")
    finally:
        for process in running.values():
            process.kill()
            process.wait()
    return seconds


def _corner(settings):
    corner = settings.get("corner") or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise ValueError("no corner name: set SIGNOFF_CORNER")
    return corner


def _zero_readings(folder, zero, code, sensor, duty_low, mean_low):
    """Sensor readings of the zero deck by (code, chop), and the zeros; the two codes' table entries take
    the deck's settled duty and mean."""
    wave = measure.read_wrdata(folder / "zero.dat", ["sensed", "dclk", "clock"])
    readings = {}
    settled = {setting: ([], []) for setting in (code, code + 1)}
    for setting, chop, start in zip(zero["codes"], zero["chops"], zero["windows"]):
        readings[(setting, chop)] = mean_in_window(wave["t"], wave["sensed"], start, zero["window"])
        starts = start + zero["period"] * np.arange(int(round(zero["window"] / zero["period"])))
        settled[setting][0].extend(duty_table(wave["t"], wave["dclk"], starts, zero["period"]))
        settled[setting][1].extend(mean_table(wave["t"], wave["clock"], starts, zero["period"], sensor["lag"]))
    for setting, (duties, means) in settled.items():
        duty_low[setting], mean_low[setting] = np.mean(duties), np.mean(means)
    return readings, zero_figures(sensor_zero(code, readings), zero_code(mean_low), zero_code(duty_low - 0.5))


def characterise(settings, folder, pulses=True, zeros=True):
    """Write and run the decks in folder, extract the parameters and write model_params.txt.

    With pulses false the two pulse decks give way to the short skew deck,
    and the file has no pulse keys. The sensor zero deck and the drv_en-high
    clock deck run last, at codes around the zero of the first clock deck's
    mean. With zeros false the zero deck is left out, and the tables keep the
    sweep's readings at its two codes. Returns the file's path and the CPU
    seconds of ngspice; the zeros go to characterise.txt.
    """
    folder = Path(folder)
    corner = _corner(settings)
    prepare_folder(folder)

    # A mismatch sample's decks hold bias itself, not copies of its output devices, and list the IP's blocks as
    # the lane deck does, so that every device draws its numbers of the lane deck
    drawn = draws.draws_mismatch(Path(settings["header"]).read_text())

    def write(name, text):
        (folder / f"{name}.sp").write_text(draws.laid_out(settings, text))

    # DECKS
    sweep = clock_timing(settings, sweep_codes(settings))
    sense = sense_timing(settings)
    # A mismatch sample's offset reaches +-4 mV at slow, past the nominal staircase, so its staircase is wider
    levels = compare_levels(CMP_SPAN_MISMATCH if drawn else CMP_SPAN)
    data = ["pulse_main", "pulse_post"] if pulses else ["skew"]
    timings = {name: pulse_timing(settings, name) for name in data}
    write("clock_low", clock_deck(settings, sweep, 0, "clock_low", full_bias=drawn))
    for name in data:
        write(name, pulse_deck(settings, timings[name], name))
    write("sense", sense_deck(settings, sense))
    write("compare", compare_deck(settings, levels))
    seconds = run_decks(folder, ["clock_low", "sense", *data, "compare"])

    # CLOCK WITH DRV_EN LOW
    wave = measure.read_wrdata(folder / "clock_low.dat", ["dclk", "clock"])
    duty_low, mean_low = np.empty(CODES), np.empty(CODES)
    duty_low[sweep["codes"]] = duty_table(wave["t"], wave["dclk"], sweep["windows"], sweep["period"])
    clock_wave = wave

    # PULSES AND SKEW
    first = timings[data[0]]
    ui, period = first["ui"], first["period"]
    nominal = first["first_rise"] + PULSE_BIT * ui
    found = {}
    for name in data:
        wave = measure.read_wrdata(folder / f"{name}.dat", ["vdiff", "dclk"])
        launch = launch_time(wave["t"], wave["dclk"], nominal, period)
        if name == "pulse_post":
            found[name] = post_response(wave["t"], wave["vdiff"], launch, period)
            continue
        if name == "pulse_main":
            found[name] = pulse_response(wave["t"], wave["vdiff"], launch, period)
        start, stop = pattern_window(wave["t"], wave["vdiff"], launch, ui,
                                     PATTERN_START if name == "pulse_main" else PULSE_BIT)
        found["skew_ps"] = mid_level_skew(wave["t"], wave["vdiff"], start, stop, ui) * 1e12

    # SENSOR AND COMPARATOR
    wave = measure.read_wrdata(folder / "sense.dat", ["sensed", "clock", "v(q)"])
    sensor = sense_figures(wave["t"], wave["sensed"], wave["clock"], wave["v(q)"], sense, settings["vdd"])
    mean_low[sweep["codes"]] = mean_table(clock_wave["t"], clock_wave["clock"], sweep["windows"], sweep["period"],
                                          sensor["lag"])
    wave = measure.read_wrdata(folder / "compare.dat", ["vin", "v(q)"])
    times = (np.arange(len(levels)) + 0.9) * CMP_PERIOD
    decided = decisions(wave["t"], wave["v(q)"], times, settings["vdd"])
    applied = np.interp((np.arange(len(levels)) + 0.5) * CMP_PERIOD, wave["t"], wave["vin"])
    if np.max(np.abs(applied - np.array(levels))) > 0.02 * CMP_STEP:
        raise ValueError("the comparator inputs did not settle to the staircase before a decision")
    vos, hysteresis = comparator_offset(levels, decided)

    # SENSOR ZERO AND DRV_EN HIGH
    code = min(max(int(math.floor(zero_code(mean_low))), 0), CODES - 2)
    zero = zero_timing(settings, code, sensor["taus"])
    lowest = high_first(code)
    high = clock_timing(settings, range(lowest, lowest + HIGH_CODES), settle=HIGH_SETTLE)
    write("clock_high", clock_deck(settings, high, 1, "clock_high", full_bias=drawn))
    if zeros:
        write("zero", zero_deck(settings, zero, full_bias=drawn))
    seconds.update(run_decks(folder, ["zero", "clock_high"] if zeros else ["clock_high"]))

    wave = measure.read_wrdata(folder / "clock_high.dat", ["dclk"])
    duty_high = duty_table(wave["t"], wave["dclk"], high["windows"], high["period"])

    # At the two codes of the zero deck the sensor has settled, so the tables take its settled mean and duty there
    if zeros:
        readings, found_zeros = _zero_readings(folder, zero, code, sensor, duty_low, mean_low)

    values = {
        "corner": corner,
        "duty_error": settings["duty_error"],
        "ui_ps": ui * 1e12,
        "period_ps": period * 1e12,
        "duty_table": duty_low,
        "mean_table_mv": mean_low * 1e3,
        "duty_high_first": lowest,
        "duty_table_high": duty_high,
        "skew_ps": found["skew_ps"],
        "sense_scale": sensor["scale"],
        "sense_half_mv": sensor["half_mv"],
        "sense_tau_ns": sensor["taus"] * 1e9,
        "cmp_vos_mv": vos * 1e3,
    }
    if pulses:
        values.update(pulse_step_ps=ui / UI_SAMPLES * 1e12, pulse_main=found["pulse_main"],
                      pulse_post=found["pulse_post"])
    path = write_params(folder / "model_params.txt", values)
    lines = [f"cpu_seconds_{deck} = {seconds[deck]:.1f}" for deck in sorted(seconds)]
    lines += [f"sense_gain_mv = {sensor['gain_mv']:.3f}", f"sense_clock_lag_ns = {sensor['lag'] * 1e9:.3f}",
              f"sense_misfit = {sensor['misfit']:.5f}",
              f"cmp_hysteresis_mv = {hysteresis * 1e3:.3f}"]
    if zeros:
        lines += [f"sensor_zero_reading_mv {setting} {chop} = {value * 1e3:.4f}"
                  for (setting, chop), value in readings.items()]
        lines += [f"{key} = {found_zeros[key]:.4f}" for key in ZERO_KEYS]
    (folder / "characterise.txt").write_text("\n".join(lines) + "\n")
    return path, sum(seconds.values())


def read_zeros(folder):
    """The zero figures of characterise.txt in folder; each must be there exactly once, as a number."""
    path = Path(folder) / "characterise.txt"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, _, value = line.partition(" = ")
        if key not in ZERO_KEYS:
            continue
        if key in found:
            raise ValueError(f"{path}:{number}: {key} given twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {key} is not a number: {value!r}") from None
        if not math.isfinite(found[key]):
            raise ValueError(f"{path}:{number}: {key} is not finite")
    missing = [key for key in ZERO_KEYS if key not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def settings_from_environment():
    env = os.environ
    try:
        return {
            "dir": Path(env["SIGNOFF_DIR"]),
            "header": Path(env["SIGNOFF_HEADER"]),
            "netlist": Path(env["SIGNOFF_NETLIST"]),
            "vdd": float(env["SIGNOFF_VDD"]),
            "vhv": float(env["SIGNOFF_VHV"]),
            "duty_error": float(env["SIGNOFF_DUTY_ERROR"]),
            "bitrate_gbps": float(env["SIGNOFF_BITRATE_GBPS"]),
        }
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set; run this bench through signoff") from None


def main():
    settings = settings_from_environment()
    started = time.time()
    path, seconds = characterise(settings, settings["dir"])
    values = read_params(path)
    table = values["duty_table"]
    print(f"corner = {values['corner']}")
    print(f"duty_code32 = {table[32]:.4f}")
    print(f"duty_range = {table[0]:.4f} {table[63]:.4f}")
    print(f"duty_high = {values['duty_high_first']:.0f} {' '.join(f'{duty:.4f}' for duty in values['duty_table_high'])}")
    print(f"mean_code32_mv = {values['mean_table_mv'][32]:.3f}")
    print(f"skew_ps = {values['skew_ps']:.2f}")
    print(f"pulse_main_peak_v = {values['pulse_main'].max():.4f}")
    print(f"pulse_post_peak_v = {values['pulse_post'].max():.4f}")
    print(f"sense_scale = {values['sense_scale']:.4f}")
    print(f"sense_half_mv = {values['sense_half_mv']:.3f}")
    print(f"sense_tau_ns = {' '.join(f'{tau:.2f}' for tau in values['sense_tau_ns'])}")
    print(f"cmp_vos_mv = {values['cmp_vos_mv']:.3f}")
    print((settings["dir"] / "characterise.txt").read_text(), end="")
    print(f"cpu_seconds = {seconds:.1f}")
    print(f"wall_seconds = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
