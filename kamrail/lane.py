"""Whole transistor lane at one corner: PRBS7 from the RTL through every block, pads and trace."""

import json
import os
import subprocess
import sys
from pathlib import Path

from kamrail import characterise, draws, measure, model, stimulus
from kamrail.characterise import C2_CODE, register_reset

ROOT = Path(__file__).resolve().parent.parent

# Stream layout in nibbles (four line bits a clk200 cycle)
WARMUP_NIBBLES = 10
CHECKED_BITS = 127
PRBS_NIBBLES = WARMUP_NIBBLES + 33
PATTERN_NIBBLES = 8
TAIL_NIBBLES = 3

# Bench times in clock periods of the 400 MHz clock
RESET_RELEASE = 2.75  # mid low phase, so the divider's first edge is the next rising one
ENABLE_AT = 3.5


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {volts:.4f}" for time, volts in points)


def data_sources(bits, period, first_edge, vdd, edge):
    """One PWL a flip-flop input; each nibble is set up half a clk200 cycle ahead of its launch edge."""
    nibbles = [bits[index:index + 4] for index in range(0, len(bits), 4)]
    lines = []
    for lane_bit in range(4):
        level = nibbles[0][lane_bit] * vdd
        points = [(0.0, level)]
        for count, nibble in enumerate(nibbles[1:], start=1):
            change = first_edge + (count - 0.5) * 2 * period
            new = nibble[lane_bit] * vdd
            if new != level:
                points += [(change, level), (change + edge, new)]
                level = new
        lines.append(f"vdata{lane_bit} dsrc{lane_bit} 0 pwl({pwl(points)})")
        lines.append(f"rdata{lane_bit} dsrc{lane_bit} dset{lane_bit} 200")
        lines.append(f"xflop{lane_bit} d{lane_bit} dq{lane_bit}_n clk200 dset{lane_bit} rst_n vlog 0 sg13g2_dfrbp_1")
    return "\n".join(lines)


def deck(settings, bits, timing, codes):
    vdd, vhv = settings["vdd"], settings["vhv"]
    period, ui, stop = timing["period"], timing["ui"], timing["stop"]
    duty = 0.5 + settings["duty_error"]
    edge = 100e-12  # 0 to 100 % of a linear ramp, 60 ps from 20 to 80 %
    high = duty * period - edge
    release = RESET_RELEASE * period
    enable = ENABLE_AT * period
    ffe = [1 if index < codes["ffe"] else 0 for index in range(10)]
    dcc = [(codes["dcc"] >> index) & 1 for index in range(6)]
    c2 = [(codes["c2"] >> index) & 1 for index in range(3)]
    stdcell = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    def tie(net, value):
        return f"xtie_{net} {net} vlog 0 sg13g2_tie{'hi' if value else 'lo'}"

    static = [tie(f"code{index}", bit) for index, bit in enumerate(dcc)]
    static += [tie(f"pen{index}", bit) for index, bit in enumerate(ffe)]
    static += [tie(f"c2b{index}", bit) for index, bit in enumerate(c2)]
    static += [tie("chop", 0), tie("half", 0)]

    return f"""kamrail lane
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{stdcell}"
.include "{ROOT / 'benches/channel.sp'}"
.include "{ROOT / 'circuits/tx_lane.sp'}"

* SUPPLIES AND BOND WIRES
vhvs vhv_board 0 {vhv}
vdds vdd_board 0 {vdd}
vlogs vlog 0 {vdd}
lbond_vhv vhv_board vhv 1n
lbond_vdd vdd_board vdd 1n
iref vdd_board iref 100u

* CLOCK, 50 OHM A SIDE
vckp ckp_src 0 pulse({0.8} {1.2} 0 {edge} {edge} {high} {period})
vckn ckn_src 0 pulse({1.2} {0.8} 0 {edge} {edge} {high} {period})
rckp ckp_src ckp 50
rckn ckn_src ckn 50

* RESET AND ENABLE THROUGH LOGIC CELLS
vrst rst_src 0 pwl(0 0 {release * 1e9:.4f}n 0 {(release + edge) * 1e9:.4f}n {vdd})
rrst rst_src rst_in 200
xrst_buf rst_n rst_in vlog 0 sg13g2_buf_2
xrst_inv rst rst_n vlog 0 sg13g2_inv_1
ven en_src 0 pwl(0 0 {enable * 1e9:.4f}n 0 {(enable + edge) * 1e9:.4f}n {vdd})
ren en_src en_in 200
xen_buf drv_en en_in vlog 0 sg13g2_buf_2

* REGISTER BITS
{chr(10).join(static)}

* PRBS7 NIBBLES FROM THE RTL
{data_sources(bits, period, timing['first_edge'], vdd, edge)}

* LANE
xlane d0 d1 d2 d3 ckp ckn rst drv_en iref
+ code0 code1 code2 code3 code4 code5 chop half
+ pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2
+ padp padn clk200 clk100 q vdd vhv 0 tx_lane

{characterise.MODULATOR}

.options klu
.tran {ui / 40 * 1e12:.3f}p {stop * 1e9:.4f}n 0 {ui / 25 * 1e12:.3f}p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vdiff = v(modp) - v(modn)
let ivhv = i(vhvs)
let ivdd = i(vdds)
wrdata lane.dat vdiff ivhv ivdd v(clk200)
.endc
.end
"""


def run_lane(folder, name):
    """Runs name.sp in folder into lane.log; the error lines, or an empty list where ngspice ran through."""
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "lane.log").write_text(output)
    failed = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode != 0 and not failed:
        failed = [f"ngspice exited with {done.returncode}"]
    return failed


def operating_point_failed(errors):
    """Whether ngspice's error lines say that the transient's operating point was not found."""
    return any("operating point could not be simulated" in line.lower() for line in errors)


def without_klu(text):
    """The deck with its .options klu line taken out; a deck without exactly one such line raises."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip().lower() == ".options klu"]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} '.options klu' lines, not one")
    del lines[found[0]]
    return "".join(lines)


def timing(settings, bits):
    ui = 1e-9 / settings["bitrate_gbps"]
    period = 2 * ui
    first_edge = (RESET_RELEASE + 0.25) * period
    stop = first_edge + (len(bits) / 2 + 8) * period
    return {"ui": ui, "period": period, "first_edge": first_edge, "stop": stop}


def main():
    settings = model.settings_from_environment()
    folder = settings["dir"]

    # TRAINING ON THE MODEL
    # The sensor zeros are judged in the model bench alone
    trained = model.run_model(settings, zeros=False)
    model.print_model(trained, prefix="model_")
    if trained["timed_out"]:
        raise SystemExit("lane: the DCC loop timed out on the model, so drv_en stays low and the lane is not run")
    # C2 stays at the register's reset value, as in the characterisation, and so does FFE where no sweep ran
    ffe = trained["ffe_code"] if trained["ffe_swept"] else register_reset("ffe")
    codes = {"dcc": trained["dcc_code"], "ffe": ffe, "c2": C2_CODE}

    # TRANSISTOR LANE
    bits = stimulus.prbs7_line_bits(PRBS_NIBBLES, PATTERN_NIBBLES, TAIL_NIBBLES)
    times = timing(settings, bits)
    # In a mismatch sample tx_lane goes ahead of the bench's flip-flops and cells, as in the characterisation's decks
    (folder / "lane.sp").write_text(draws.laid_out(settings, deck(settings, bits, times, codes)))

    failed = run_lane(folder, "lane")
    if failed and operating_point_failed(failed):
        # KLU lost the operating point of one mismatch sample that the default solver finds, so that deck runs again
        # without it; a run that passes with KLU never comes here
        (folder / "lane_sparse.sp").write_text(without_klu((folder / "lane.sp").read_text()))
        print("lane: the operating point failed with KLU, so the deck runs again without it", file=sys.stderr)
        failed = run_lane(folder, "lane_sparse")
    if failed:
        print("\n".join(failed[:10]), file=sys.stderr)
        raise SystemExit(f"lane: ngspice failed; see {folder / 'lane.log'}")

    wave = measure.read_wrdata(folder / "lane.dat", ["vdiff", "ivhv", "ivdd"])
    t, v, ui = wave["t"], wave["vdiff"], times["ui"]

    first = WARMUP_NIBBLES * 4
    last = first + CHECKED_BITS - 1
    pattern_first = PRBS_NIBBLES * 4 + 2
    pattern_last = (PRBS_NIBBLES + PATTERN_NIBBLES) * 4 - 3
    fit = measure.align(t, v, ui, bits, first, last, times["first_edge"], times["first_edge"] + 24 * ui)
    opening = measure.eye(t, v, ui, bits, fit.t0, first, last)
    height, width = opening.eye_height_vppd, opening.eye_width_ui
    # mux21 passes ser42's me, the even line bits (d0, d2), while clkp is above clkn, so even is the high phase
    signed = measure.even_minus_odd(t, v, ui, opening.centre, pattern_first, pattern_last)
    fitted = measure.prbs_even_minus_odd(t, v, ui, opening.centre, bits, first, last)
    crossings_zero = model.crossings_zero_code(characterise.read_params(folder / "model_params.txt"))
    window = (fit.t0 + (first - 0.5) * ui, fit.t0 + (last + 0.5) * ui)
    power = measure.power_mw(t, [(settings["vhv"], wave["ivhv"]), (settings["vdd"], wave["ivdd"])], *window)

    summary = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "ui": ui, "t0": opening.centre, "first": first, "last": last,
               "bits": bits, "eye_height_vppd": height, "eye_width_ui": width, "bit_errors": fit.errors,
               "model_eye_height_vppd": trained.get("eye_height_vppd"), "codes": codes}
    (folder / "lane.json").write_text(json.dumps(summary))

    print(f"bit_errors = {fit.errors}")
    print(f"bits_checked = {fit.checked}")
    print(f"eye_height_vppd = {height:.4f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"even_odd_ps = {abs(signed):.2f}")
    print(f"even_odd_signed_ps = {signed:.2f}")
    print(f"even_odd_prbs_signed_ps = {fitted.even_minus_odd_ps:.2f}")
    print(f"even_odd_prbs_standard_error_ps = {fitted.standard_error_ps:.2f}")
    print(f"crossings_zero_code = {crossings_zero:.3f}")
    print(f"power_mw = {power:.2f}")
    print(f"latency_ns = {(fit.t0 - times['first_edge']) * 1e9:.3f}")
    print(f"c2_code = {codes['c2']}")
    print(f"ffe_code = {codes['ffe']}")
    # A run without pulses has no model eye to compare
    if trained["ffe_swept"]:
        error = measure.relative_error_pct(trained["eye_height_vppd"], height)
        print(f"eye_height_error_pct = {error:.2f}")
    print(f"cpu_seconds = {model.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
