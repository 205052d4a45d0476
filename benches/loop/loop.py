#!/usr/bin/env python3
"""Closed-loop bench: all analog blocks as transistors, the Verilated logic acting through d_cosim."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import pllmeas  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["bias", "dac", "lpf", "vco", "div", "bpd", "obuf"]

# Loop settings of the run: beta = 0.12 and alpha = beta/32 as 0.16 fractions, 1-code quantizer step.
# In a run without noise the detector's gain is set by the loop's own limit cycle rather than by
# jitter, so g is preset and the estimator stays off. g = 1.0 (4.12) is also the value that 1/g holds
# from reset until the estimator's divider first refreshes it, so the loop has its final gain as soon
# as the loop filter's products are loaded, 17 cycles after reset.
BETA = 7864
ALPHA = 246
G_PRESET = 4096
STEP = 0

# open-loop runs at once during the band and code search
PARALLEL_RUNS = 3


class BenchError(Exception):
    pass


def run(command, folder, log):
    """Runs a tool in the run folder; any failure ends the bench. The bench's own time limit is signoff's."""
    with open(folder / log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited {done.returncode}, see {folder / log}")
    return text


def ngspice(folder, deck):
    text = run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|error:|.*Timestep too small|.*singular matrix)", line)]
    if bad:
        raise BenchError(f"ngspice in {deck}: {bad[0].strip()}")
    return text


def value(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise BenchError(f"no value of {name} in the ngspice output")
    return float(found[-1])


def kit_inverters(folder):
    """Copies the kit's inverter and buffer cells into the run folder (never into the repository)."""
    text = KIT_CELLS.read_text()
    cells = []
    for name in ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_2"):
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not body:
            raise BenchError(f"{name} is missing from {KIT_CELLS}")
        cells.append(body.group(0))
    (folder / "kit_cells.spice").write_text("\n".join(cells) + "\n")


def head(title, corner, behavioural):
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {corner.get('analog', ROOT / 'analog/pll_analog.spice')}", ".include kit_cells.spice"]
    if behavioural:
        lines.append(f".include {ROOT / 'benches/loop/behavioural.spice'}")
    lines += [".option method=trap", f"vdda vdda 0 {corner['vdd']}", f"vddd vddd 0 {corner['vdd']}"]
    return lines


def analog_instance(behavioural, code_nets, band, n_code=N_DIV):
    """pll_analog between the kit drivers; band and N are static levels from the supply rails."""
    band_nets = ["vddd" if band >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    n_nets = ["vddd" if n_code >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    lines = ["xpll vdda 0 vdda ref_clk " + " ".join(code_nets) + " " + " ".join(band_nets) + " "
             + " ".join(n_nets) + " early clk_out pll_analog",
             "* clock-tree load",
             "xtree clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]
    return lines


def behavioural_analog(text, behavioural):
    """A copy of pll_analog whose chosen blocks are the behavioural stand-ins."""
    for block in behavioural:
        text = re.sub(rf"(?m)( pll_{block})$", rf"\1_behav", text)
    return text


def reference_driver(source):
    """The reference enters through two kit inverters, as it would from the clock pad's buffer."""
    return [source,
            "xref1 ref_src 0 0 vddd vddd ref_b sky130_fd_sc_hd__inv_2",
            "xref2 ref_b 0 0 vddd vddd ref_clk sky130_fd_sc_hd__inv_4"]


def code_drivers(levels=None):
    """Kit buffers (two inverters each) between the logic's outputs, or static levels, and the DAC's code inputs."""
    lines, nets = [], []
    for bit in range(7, -1, -1):
        drive = f"logic_c{bit}" if levels is None else ("vddd" if levels >> bit & 1 else "0")
        lines.append(f"xcode{bit} {drive} 0 0 vddd vddd code{bit} sky130_fd_sc_hd__buf_2")
        nets.append(f"code{bit}")
    return lines, nets


def register_ic(code, vdd):
    """The DAC's input register starts holding code, so the operating point is already the filter's
    settled state for it. Each flop's slave node s1 holds the complement of its bit, and the reference
    starts high, which keeps the slave closed until the first falling edge loads the same code."""
    nodes = [f"v(xpll.xdac.xff{bit}.s1)={0 if code >> bit & 1 else vdd:g}" for bit in range(8)]
    return ".ic " + " ".join(nodes)


def open_loop_frequency(folder, corner, behavioural, band, code, name, periods, f_floor=380e6):
    """Ring frequency of the loop's own netlist with the DAC held at one code, and the control voltage.
    The filter starts settled (register_ic), so only the ring's bias needs the first 25 ns."""
    settle = 25e-9
    drivers, nets = code_drivers(levels=code)
    deck = head(f"open loop, band {band}, code {code}", corner, behavioural)
    deck += reference_driver(f"vref ref_src 0 pulse({corner['vdd']} 0 1n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})")
    deck += drivers + analog_instance(behavioural, nets, band)
    if "dac" not in behavioural:
        deck.append(register_ic(code, corner["vdd"]))
    # long enough for the periods down to f_floor
    stop = settle + (periods + 2) / f_floor
    half = corner["vdd"] / 2
    deck += [f".tran 20p {stop:.4e} 0 20p",
             f".meas tran t_first when v(clk_out)={half} rise=1 td={settle:.4e}",
             f".meas tran t_last when v(clk_out)={half} rise={periods + 1} td={settle:.4e}",
             f".meas tran vctrl avg v(xpll.vctrl) from={settle:.4e} to={stop:.4e}",
             f".meas tran f_hz param='{periods}/(t_last-t_first)'",
             ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    text = ngspice(folder, f"{name}.sp")
    return value(text, "f_hz"), value(text, "vctrl")


def open_loop_many(folder, corner, behavioural, runs):
    """Several open-loop runs at once, each ngspice on one thread; runs are (band, code, periods, f_floor)."""
    def one(run_args):
        band, code, periods, f_floor = run_args
        return open_loop_frequency(folder, corner, behavioural, band, code, f"band{band}_code{code}", periods, f_floor)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return list(pool.map(one, runs))


def choose_band(folder, corner, behavioural, log):
    """The band nearest the target at code 128. A higher band is a faster ring (fewer bank capacitors),
    and the period grows about linearly with the capacitors switched in, so bands 0, 16 and 31 predict
    the band, and its neighbours are measured to choose among them."""
    tried = {}

    def measure(bands):
        bands = sorted({band for band in bands if 0 <= band <= 31} - set(tried))
        for band, (f_hz, _) in zip(bands, open_loop_many(folder, corner, behavioural, [(band, 128, 16, 380e6) for band in bands])):
            tried[band] = f_hz
            log(f"band {band} at code 128: {f_hz / 1e6:.2f} MHz")

    measure([0, 16, 31])
    if not tried[0] < tried[16] < tried[31]:
        raise BenchError("bands 0, 16 and 31 are not in order of frequency; the band search expects band 31 fastest")
    known = sorted(tried)
    periods = [1 / tried[band] for band in known]
    predicted = int(round(float(np.interp(-1 / F_TARGET, [-period for period in periods], known))))
    # three rounds at most; a round measures the predicted band and both its neighbours
    for _ in range(3):
        measure([predicted - 1, predicted, predicted + 1])
        band = min(tried, key=lambda one: abs(tried[one] - F_TARGET))
        below = [one for one in tried if tried[one] <= F_TARGET]
        above = [one for one in tried if tried[one] > F_TARGET]
        if below and above and max(below) + 1 == min(above):
            return band, tried[band]
        predicted = band + (1 if tried[band] < F_TARGET else -1)
    raise BenchError(f"no two adjacent bands bracket {F_TARGET / 1e6:.0f} MHz at code 128 after three rounds")


def preset_code(folder, corner, behavioural, band, f_128, log):
    """The exact fractional code for the target, from two adjacent codes of the chosen band."""
    other = 144 if f_128 < F_TARGET else 112
    (f_other, _), = open_loop_many(folder, corner, behavioural, [(band, other, 16, 380e6)])
    slope = (f_other - f_128) / (other - 128)
    if slope <= 0:
        raise BenchError(f"the ring does not speed up with the code in band {band} ({f_128:.4g} Hz at 128, {f_other:.4g} Hz at {other})")
    guess = 128 + (F_TARGET - f_128) / slope
    # the coarse slope can miss by a few codes, so the pair is measured again around a new estimate, three times at most
    for _ in range(3):
        lower = int(math.floor(guess))
        if not 0 <= lower < 255:
            raise BenchError(f"band {band} needs code {guess:.2f} for {F_TARGET / 1e6:.0f} MHz, outside the DAC")
        pair = open_loop_many(folder, corner, behavioural, [(band, code, 60, 0.9 * F_TARGET) for code in (lower, lower + 1)])
        (f_a, v_a), (f_b, v_b) = pair
        if f_b <= f_a:
            raise BenchError(f"codes {lower} and {lower + 1} of band {band} give {f_a:.6g} and {f_b:.6g} Hz")
        guess = lower + (F_TARGET - f_a) / (f_b - f_a)
        log(f"codes {lower}, {lower + 1}: {f_a / 1e6:.4f}, {f_b / 1e6:.4f} MHz; preset {guess:.4f}")
        if lower - 0.5 <= guess <= lower + 1.5:
            return guess, v_a + (v_b - v_a) * (guess - lower), f_b - f_a
    raise BenchError(f"no pair of codes in band {band} brackets {F_TARGET / 1e6:.0f} MHz after three tries")


def build_logic(folder, integral, band):
    """Verilates pll_core behind its d_cosim wrapper with the presets as parameters."""
    sources = [ROOT / "rtl" / name for name in ("pll_core.sv", "loop_filter.sv", "dsm.sv", "gain_lms.sv")]
    parameters = {"INTEGRAL_PRESET": integral, "G_PRESET": G_PRESET, "BETA": BETA, "ALPHA": ALPHA,
                  "STEP": STEP, "EST_ENABLE": 0, "FREEZE": 0, "BAND_PRESET": band}
    # vlnggen names the library after the one .v file, and exits 0 even when Verilator fails
    command = ["ngspice", "vlnggen", "--", "--top-module", "pll_cosim",
               *(f"-G{key}={val}" for key, val in parameters.items()), str(ROOT / "rtl/pll_cosim.v"), *map(str, sources)]
    run(command, folder, "vlnggen.log")
    if not (folder / "pll_cosim.so").is_file():
        raise BenchError(f"vlnggen made no pll_cosim.so, see {folder / 'vlnggen.log'}")


def reference_edges(t_first, cycles, step_cycle, step_s, vdd):
    """PWL of the reference source: high at first, falling at 1 ns so the DAC takes the preset code,
    then rising edges at t_first + k*T_REF, all later by step_s from step_cycle on."""
    edge = 50e-12
    points = [(0, vdd), (1e-9, vdd), (1e-9 + edge, 0)]
    for k in range(cycles):
        rise = t_first + k * T_REF + (step_s if k >= step_cycle else 0)
        points += [(rise, 0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0)]
    return "vref ref_src 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def loop_deck(corner, behavioural, band, start_code, ref_source, release_s, stop_s, name):
    deck = head("closed loop", corner, behavioural)
    deck += reference_driver(ref_source)
    drivers, nets = code_drivers()
    deck += drivers + analog_instance(behavioural, nets, band)
    deck += [
        "* reset released on a falling reference edge",
        f"vrst rst_src 0 pwl(0 0 {release_s:.6e} 0 {release_s + 50e-12:.6e} {corner['vdd']})",
        "rrst rst_src rst_n 1k",
        "crst rst_n 0 5f",
        "* the logic, Verilated",
        ".model logic_in adc_bridge(in_low={0} in_high={0} rise_delay=10p fall_delay=10p)".format(corner["vdd"] / 2),
        ".model logic_out dac_bridge(out_low=0 out_high={0} out_undef={1} input_load=1f t_rise=80p t_fall=80p)".format(
            corner["vdd"], corner["vdd"] / 2),
        ".model core d_cosim simulation=\"./pll_cosim.so\" delay=1n",
        "abridge_in [ref_clk early rst_n] [d_ref d_early d_rst] logic_in",
        "alogic [d_ref d_early d_rst] [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_b4 d_b3 d_b2 d_b1 d_b0] core",
        "abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] "
        "[logic_c7 logic_c6 logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0] logic_out",
        *([register_ic(start_code, corner["vdd"])] if "dac" not in behavioural else []),
        f".tran 20p {stop_s:.6e} 0 20p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}_wave.txt v(ref_clk) v(xpll.div_out) v(clk_out) i(vdda)",
        ".endc",
        ".end"]
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to run as behavioural stand-ins")
    parser.add_argument("--settle-cycles", type=int, default=70)
    parser.add_argument("--hold-cycles", type=int, default=40)
    parser.add_argument("--step-ps", type=float, default=100)
    parser.add_argument("--any-corner", action="store_true", help="run the whole transistor loop at a corner other than tt")
    args = parser.parse_args()

    behavioural = [block for block in args.behavioural.split(",") if block]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no such block: {', '.join(sorted(unknown))}")
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run it through signoff (missing {', '.join(missing)})")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": float(os.environ["SIGNOFF_VDD"]), "name": os.environ.get("SIGNOFF_CORNER", "?")}
    started = time.time()
    if corner["name"] != "tt" and not args.any_corner:
        raise BenchError(f"at {corner['name']} the transistor loop would take over an hour and a half, and the "
                         "specification's two-run method for such corners is not built yet; the loop runs at tt only")
    # The whole transistor loop takes longer than a CI run may last, so it runs only when asked for
    # (make loop sets LOOP_RUN=full).
    if os.environ.get("LOOP_RUN") != "full":
        raise BenchError("the all-transistor loop takes over 95 minutes at tt on this machine, more than a CI run may "
                         "last; run it with make loop (LOOP_RUN=full)")

    def log(message):
        print(f"# {message}", flush=True)

    kit_inverters(folder)
    if behavioural:
        analog = behavioural_analog((ROOT / "analog/pll_analog.spice").read_text(), behavioural)
        (folder / "pll_analog_mixed.spice").write_text(analog)
        corner["analog"] = folder / "pll_analog_mixed.spice"

    band, f_128 = choose_band(folder, corner, behavioural, log)
    exact, vctrl, slope = preset_code(folder, corner, behavioural, band, f_128, log)
    integral = round(exact * 65536)
    build_logic(folder, integral, band)

    # Open-loop run of the whole deck with the logic held in reset, for the divider's edge times.
    # the loop filter's products are loaded 17 cycles after reset, so the loop runs for 23 cycles before the step
    cycles_before = 25
    stop_probe = 80e-9
    # the logic holds the preset's integer part on the DAC until reset is released
    start_code = integral >> 16
    probe = loop_deck(corner, behavioural, band, start_code,
                      f"vref ref_src 0 pwl(0 {corner['vdd']} 1n {corner['vdd']} 1.05n 0)", stop_probe * 2, stop_probe, "probe")
    (folder / "probe.sp").write_text("\n".join(probe) + "\n")
    ngspice(folder, "probe.sp")
    wave_time, columns = pllmeas.read_wave(folder / "probe_wave.txt", ["v(xpll.div_out)"])
    div_edges = pllmeas.rising_edges(wave_time, columns["v(xpll.div_out)"], corner["vdd"])
    div_edges = [t for t in div_edges if t > 30e-9]
    if not div_edges:
        raise BenchError("the divider gave no rising edge in the open-loop probe")
    t_first = div_edges[0]

    total = cycles_before + args.settle_cycles + args.hold_cycles
    release = t_first + 2 * T_REF + T_REF / 2
    t_step = t_first + cycles_before * T_REF
    stop = t_first + (total - 0.5) * T_REF
    source = reference_edges(t_first, total, cycles_before, args.step_ps * 1e-12, corner["vdd"])
    deck = loop_deck(corner, behavioural, band, start_code, source, release, stop, "loop")
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    ngspice(folder, "loop.sp")

    print(f"band = {band}")
    print(f"preset_code = {exact:.4f}")
    print(f"code_step_mhz = {slope / 1e6:.4f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}", flush=True)
    measured = subprocess.run(
        ["/usr/bin/python3", str(ROOT / "tools/pllmeas.py"), "--wave", "loop_wave.txt", "--ref", "v(ref_clk)",
         "--div", "v(xpll.div_out)", "--out", "v(clk_out)", "--current", "i(vdda)", "--vdd", str(corner["vdd"]),
         "--step-time", f"{t_step - T_REF / 2:.6e}", "--hold-cycles", str(args.hold_cycles),
         "--fref", str(F_REF), "--csv", "phase_error.csv"], cwd=folder)
    if measured.returncode != 0:
        raise BenchError("the measurement of the loop run failed")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pllmeas.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
