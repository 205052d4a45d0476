#!/usr/bin/env python3
"""Closed-loop bench: the settling run, ten reference cycles on transistors and the model's comparison,
the ten cycles alone with LOOP_RUN=short, or the whole transistor loop with LOOP_RUN=full."""

import argparse
import concurrent.futures
import contextlib
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches/model"))
import blocks  # noqa: E402
import pllmeas  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N_DIV = 20
F_TARGET = N_DIV * F_REF
REF_EDGE = 50e-12
BLOCKS = ["bias", "dac", "lpf", "vco", "div", "bpd", "obuf"]
MODEL = ROOT / "build/model/pll_model"

# Loop settings of the runs: beta = 0.12 and alpha = beta/32 as 0.16 fractions, 1-code quantizer step.
# In a run without noise the detector's gain is set by the loop's own limit cycle rather than by
# jitter, so g is preset and the estimator stays off. The loop filter holds the products of these
# values from reset, so the loop has its final gain from the first edge it acts on.
BETA = 7864
ALPHA = 246
G_PRESET = 4096
STEP = 0

# Settling run: reset is released on the falling edge of cycle 2 (as in the model), the step comes
# at STEP_CYCLE, and the run holds HOLD_CYCLES after SETTLE_CYCLES.
STEP_CYCLE = 15
SETTLE_CYCLES = 60
HOLD_CYCLES = 40
STEP_PS = 100

# The settling run's longest time step. The transistors that the divider edge drives hold the step
# down around it: a run at 20 ps placed every divider edge within 0.01 ps of one at 200 ps.
SETTLING_MAX_STEP = 200e-12

# Ten reference cycles on transistors; reset is released before the first edge, and the first
# reference edge is placed on the probe's first divider edge after PROBE_FROM.
SHORT_CYCLES = 10
PROBE_FROM = 16e-9

# Settle, periods and lowest expected frequency of the preset pair's open-loop runs and of the fit's
# side runs.
PAIR_RUN = (16e-9, 20, 0.95 * F_TARGET)
SIDE_RUN = (14e-9, 10, 0.85 * F_TARGET)

# The band search and the pair's first guess run bias and VCO alone, with vctrl held at the DAC's
# static level for the code. The ring starts from p1 held RING_KICK under its metastable level, and
# its period settles within about 0.03% after RING_SETTLE periods.
RING_KICK = 0.05
RING_SETTLE = 6
RING_PERIODS = 6

# The model's step response is judged from the step until both runs have stayed within the
# limit cycle's band for SETTLED_STAY cycles, and never past SETTLE_CYCLES after the step. The band
# is the larger of the two runs' peak |error| over the hold, and at most BAND_MOST_PS: a slipping
# loop fills its hold with half-period errors, which would make every cycle look settled.
SETTLED_STAY = 8
BAND_MOST_PS = 30

# Simulations at once, one ngspice thread each. signoff exposes no worker count to a command bench.
WORKERS = max(1, int(os.environ.get("LOOP_WORKERS", min(2, os.cpu_count() or 1))))


class BenchError(Exception):
    pass


MEASURE_ERRORS = (BenchError, pllmeas.MeasureError, blocks.MeasureError)


SLOTS = threading.BoundedSemaphore(WORKERS)
PRINTING = threading.Lock()


def show(line):
    with PRINTING:
        print(line, flush=True)


def say(message):
    show(f"# {message}")


@contextlib.contextmanager
def slot(name):
    """One of the WORKERS slots around a simulation or build, with a line as it starts and ends."""
    with SLOTS:
        started = time.time()
        say(f"start {name}")
        try:
            yield
        finally:
            say(f"end {name} after {(time.time() - started) / 60:.2f} min")


# The model bench's block functions call blocks.ngspice, so it takes a worker slot here as well.
def blocks_ngspice(folder, name, deck, unslotted=blocks.ngspice):
    with slot(name):
        return unslotted(folder, name, deck)


blocks.ngspice = blocks_ngspice


def run(command, folder, log):
    """Runs a tool in the run folder; any failure ends the bench. The bench's own time limit is signoff's."""
    with slot(pathlib.Path(log).stem), open(folder / log, "w") as out:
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


def head(title, corner, analog=None, extra=()):
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {analog or corner.get('analog', ROOT / 'analog/pll_analog.spice')}",
             ".include kit_cells.spice"]
    lines += [f".include {path}" for path in (*corner.get("extra", ()), *extra)]
    lines += [".option method=trap", f"vdda vdda 0 {corner['vdd']}", f"vddd vddd 0 {corner['vdd']}"]
    return lines


def analog_instance(code_nets, band, n_code=N_DIV):
    """pll_analog between the kit drivers; band and N are static levels from the supply rails."""
    band_nets = ["vddd" if band >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    n_nets = ["vddd" if n_code >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    return ["xpll vdda 0 vdda ref_clk " + " ".join(code_nets) + " " + " ".join(band_nets) + " "
            + " ".join(n_nets) + " early clk_out pll_analog",
            "* clock-tree load",
            "xtree clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"]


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


def register_ic(code, vdd, dac="xpll.xdac"):
    """The DAC's input register starts holding code, so the operating point is already the filter's
    settled state for it. Each flop's slave node s1 holds the complement of its bit, and the reference
    starts high, which keeps the slave closed until the first falling edge loads the same code."""
    nodes = [f"v({dac}.xff{bit}.s1)={0 if code >> bit & 1 else vdd:g}" for bit in range(8)]
    return ".ic " + " ".join(nodes)


# Open-loop runs of the corner's netlist

WAVE_PROBES = ["v(xpll.ring_out)", "v(xpll.div_out)", "v(ref_src)", "v(ref_clk)"]


def open_loop(folder, corner, band, code, name, settle, periods, f_floor, wave=False):
    """Ring frequency of the whole netlist with the DAC held at one code, and vctrl at the operating
    point, before the ring starts. The filter starts settled (register_ic) and the ring starts by
    itself within a few ns. The reference runs as in the loop, since the DAC's clock moves the ring by
    about 1e-4. The running ring kicks vctrl 0.1 to 0.3 mV lower, which the settling run's stand-in
    does not, so the stand-in is fitted against the level without the ring, the one it sees itself."""
    drivers, nets = code_drivers(levels=code)
    stop = settle + (periods + 2) / f_floor
    vdd = corner["vdd"]
    deck = head(f"open loop, band {band}, code {code}", corner)
    deck += reference_driver(f"vref ref_src 0 pulse({vdd} 0 1n {REF_EDGE:g} {REF_EDGE:g} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})")
    deck += drivers + analog_instance(nets, band)
    deck.append(register_ic(code, corner["vdd"]))
    half = corner["vdd"] / 2
    saved = ["v(clk_out)", "v(xpll.vctrl)"] + (WAVE_PROBES if wave else [])
    # Measures go in the control section: with .meas lines beside one, batch mode ran the
    # transient a second time after it.
    deck += [".save " + " ".join(saved), f".tran 20p {stop:.4e} 0 20p", ".control", "run",
             f"meas tran t_first when v(clk_out)={half} rise=1 td={settle:.4e}",
             f"meas tran t_last when v(clk_out)={half} rise={periods + 1} td={settle:.4e}",
             "let vctrl = v(xpll.vctrl)[0]", "print vctrl",
             f"let f_hz = {periods}/(t_last-t_first)", "print f_hz"]
    if wave:
        deck += ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}_wave.txt {' '.join(WAVE_PROBES)}"]
    deck.append(".endc")
    deck.append(".end")
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    text = ngspice(folder, f"{name}.sp")
    return value(text, "f_hz"), value(text, "vctrl")


def open_loop_many(folder, corner, runs):
    """Several open-loop runs side by side; runs are (band, code, settle, periods, f_floor, wave)."""
    def one(run_args):
        band, code, settle, periods, f_floor, wave = run_args
        return open_loop(folder, corner, band, code, f"band{band}_code{code}", settle, periods, f_floor, wave)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, runs))


def ring_alone(folder, corner, code, vctrl, runs):
    """Ring frequency of bias and VCO alone with vctrl held at vctrl, for each (band, f_floor) of runs,
    in one ngspice session: one operating point and kick, and the bands changed by alter."""
    vdd = corner["vdd"]
    bits = (4, 3, 2, 1, 0)
    name = f"ring_code{code}_" + "_".join(str(band) for band, _ in runs)
    deck = [f"* ring alone, code {code}", f".include {corner['header']}", f".include {corner['netlist']}",
            ".option method=trap", f"vdd vdd 0 {vdd}", f".param vc={vctrl:.7f} kick=0.8"]
    deck += [f"vb{bit} band{bit} 0 dc 0" for bit in bits]
    deck += blocks.ring_path([f"band{bit}" for bit in bits])
    deck += [".ic v(xvco.p1)={kick}", ".control", "set wr_singlescale", "set wr_vecnames", "op",
             f"let kick_level = v(xvco.p1) - {RING_KICK}", 'set kick_text = "$&kick_level"', "destroy all",
             "alterparam kick = $kick_text", "reset"]
    for band, f_floor in runs:
        stop = (RING_SETTLE + RING_PERIODS + 1.5) / f_floor
        deck += [f"alter vb{bit} dc = {vdd if band >> bit & 1 else 0:g}" for bit in bits]
        deck += ["save v(xvco.p1)", f"tran 20p {stop:.4e} 0 20p", f"wrdata {name}_band{band}.txt v(xvco.p1)",
                 "destroy all"]
    deck += [".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    ngspice(folder, f"{name}.sp")
    found = {}
    for band, _ in runs:
        times, columns = pllmeas.read_wave(folder / f"{name}_band{band}.txt", ["v(xvco.p1)"])
        found[band] = ring_frequency(times, columns["v(xvco.p1)"], vdd)
        if found[band] is None:
            raise BenchError(f"the ring alone gave too few periods in band {band} at code {code}")
    return found


def ring_frequency(times, node, vdd):
    """Frequency over RING_PERIODS periods after RING_SETTLE, or None with too few edges."""
    edges = blocks.crossings(times, node, vdd / 2)
    if edges.size < RING_SETTLE + RING_PERIODS + 1:
        return None
    return RING_PERIODS / (edges[RING_SETTLE + RING_PERIODS] - edges[RING_SETTLE])


def choose_band(folder, corner, dac, log):
    """The band nearest the target at code 128, on the ring alone. A higher band is a faster ring
    (fewer bank capacitors), and the period grows about linearly with the capacitors switched in, so
    bands 16 and 31 predict the band, and one neighbour at a time is measured until two adjacent bands
    bracket the target."""
    tried = {}

    def measure(bands):
        bands = sorted({band for band in bands if 0 <= band <= 31} - set(tried))
        runs = [(band, (0.3 if band in (16, 31) else 0.8) * F_TARGET) for band in bands]
        for band, hertz in ring_alone(folder, corner, 128, dac.vctrl(128), runs).items():
            tried[band] = hertz
            log(f"band {band} at code 128, ring alone: {hertz / 1e6:.2f} MHz")

    measure([16, 31])
    if not tried[16] < tried[31]:
        raise BenchError("band 31 is not faster than band 16; the band search expects band 31 fastest")
    per_band = (1 / tried[31] - 1 / tried[16]) / 15
    predicted = int(round(16 + (1 / F_TARGET - 1 / tried[16]) / per_band))
    predicted = min(max(predicted, 0), 31)
    for _ in range(4):
        measure([predicted])
        below = [one for one in tried if tried[one] <= F_TARGET]
        above = [one for one in tried if tried[one] > F_TARGET]
        if below and above and max(below) + 1 == min(above):
            band = min((max(below), min(above)), key=lambda one: abs(tried[one] - F_TARGET))
            return band, tried[band]
        # the target past an end band's code 128: that band, with the preset away from 128
        if 31 in below or 0 in above:
            band = 31 if 31 in below else 0
            return band, tried[band]
        predicted += 1 if tried[predicted] < F_TARGET else -1
        if not 0 <= predicted <= 31:
            break
    raise BenchError(f"no two adjacent bands bracket {F_TARGET / 1e6:.0f} MHz at code 128")


def preset_code(folder, corner, band, at_128, dac, log):
    """The exact fractional code for the target, from two adjacent codes of the chosen band on the
    whole netlist. Returns it with the pair's lower code and the (code, f_hz, vctrl_v) points measured.
    The ring alone at code 128 (at_128) and 16 codes towards the target gives the slope and a rough
    code. It reads about 2e-4 fast at tt, since the DAC's clock holds vctrl a little under its static
    level in the whole netlist, so the first pair is placed from a run of the whole netlist 6 codes
    below the rough code (above it near code 0), which the ring fit needs as a side point anyway."""
    points = {}
    other = 144 if at_128 < F_TARGET else 112
    at_other = ring_alone(folder, corner, other, dac.vctrl(other), [(band, 0.8 * F_TARGET)])[band]
    log(f"band {band} at code {other}, ring alone: {at_other / 1e6:.2f} MHz")
    slope = (at_other - at_128) / (other - 128)
    if slope <= 0:
        raise BenchError(f"the ring does not speed up with the code in band {band}")
    rough = 128 + (F_TARGET - at_128) / slope
    side = int(round(rough)) + (6 if rough < 6 else -6)
    if not 0 <= side <= 255:
        raise BenchError(f"band {band} needs code {rough:.2f} for {F_TARGET / 1e6:.0f} MHz, outside the DAC")
    points[side], = open_loop_many(folder, corner, [(band, side, *SIDE_RUN, False)])
    guess = side + (F_TARGET - points[side][0]) / slope
    # The coarse slope can miss by a few codes, so the pair is measured again around a new estimate,
    # three times at most. A pair may reach one code past the estimate, so a retry keeps a code the
    # last pair measured where it can and runs only the other.
    paired = set()
    for _ in range(3):
        lower = int(math.floor(guess))
        if lower not in paired and lower + 1 not in paired:
            if lower - 1 in paired:
                lower -= 1
            elif lower + 2 in paired:
                lower += 1
        if not 0 <= lower < 255:
            raise BenchError(f"band {band} needs code {guess:.2f} for {F_TARGET / 1e6:.0f} MHz, outside the DAC")
        missing = [code for code in (lower, lower + 1) if code not in paired]
        for code, result in zip(missing, open_loop_many(folder, corner, [(band, code, *PAIR_RUN, True)
                                                                          for code in missing])):
            points[code] = result
            paired.add(code)
        (f_a, v_a), (f_b, v_b) = points[lower], points[lower + 1]
        if f_b <= f_a:
            raise BenchError(f"codes {lower} and {lower + 1} of band {band} give {f_a:.6g} and {f_b:.6g} Hz")
        guess = lower + (F_TARGET - f_a) / (f_b - f_a)
        log(f"codes {lower}, {lower + 1}: {f_a / 1e6:.4f}, {f_b / 1e6:.4f} MHz; preset {guess:.4f}")
        if lower - 1 <= guess <= lower + 2:
            return guess, lower, points
    raise BenchError(f"no pair of codes in band {band} brackets {F_TARGET / 1e6:.0f} MHz after three tries")


def block_site(folder, corner):
    return blocks.Corner(corner["name"], corner["header"], corner["netlist"], corner["vdd"], corner["temp"], folder)


def lock_point(folder, corner, log, site=None):
    """The corner's block site, the DAC's static levels, the band and the exact preset code for the
    target, with the points that the preset search measured."""
    site = site or block_site(folder, corner)
    dac = blocks.measure_dac(site)
    band, at_128 = choose_band(folder, corner, dac, log)
    exact, lower, points = preset_code(folder, corner, band, at_128, dac, log)
    return site, dac, band, exact, lower, points


def fit_ring(folder, corner, band, exact, lower, points, log):
    """Cubic of the ring frequency against vctrl through the preset pair and one code 3 to 10 codes
    either side of the lock code, measured where the preset search left none."""
    for side in (-1, 1):
        reach = [code for code in points if 3 <= side * (code - exact) <= 10]
        if not reach:
            code = int(round(exact + 6 * side))
            points[code], = open_loop_many(folder, corner, [(band, code, *SIDE_RUN, False)])
    pair = [lower, lower + 1]
    others = sorted((code for code in points if code not in pair and 3 <= abs(code - exact) <= 10),
                    key=lambda code: abs(code - exact))
    below = [code for code in others if code < exact][:1]
    above = [code for code in others if code > exact][:1]
    codes = sorted(pair + below + above)
    v_lock = points[lower][1] + (points[lower + 1][1] - points[lower][1]) * (exact - lower)
    volts = np.array([points[code][1] for code in codes]) - v_lock
    hertz = np.array([points[code][0] for code in codes])
    if np.any(np.diff(volts) <= 0):
        raise BenchError(f"vctrl does not rise with the code over codes {codes}")
    coefficients = np.polyfit(volts, hertz, len(codes) - 1)[::-1]
    grid = np.linspace(volts[0], volts[-1], 200)
    if np.any(np.polyval(np.polyder(coefficients[::-1]), grid) <= 0):
        raise BenchError(f"the fitted ring frequency is not monotonic over codes {codes}")
    log(f"ring fit through codes {codes}: {coefficients[0] / 1e6:.4f} MHz at vctrl {v_lock:.5f} V, "
        f"{coefficients[1] / 1e9:.4f} MHz/mV")
    return {"codes": codes, "v_lock": v_lock, "coefficients": list(coefficients) + [0.0] * (4 - len(coefficients)),
            "volts": list(volts + v_lock), "hertz": list(hertz)}


def edge_delays(folder, name, vdd):
    """Divider delay (ring_out rise to div_out rise), reference driver delay and the 10-90% rise time
    of div_out, from an open-loop run's wave file."""
    names = WAVE_PROBES
    times, columns = pllmeas.read_wave(folder / f"{name}_wave.txt", names)
    ring = pllmeas.rising_edges(times, columns[names[0]], vdd)
    divider = pllmeas.rising_edges(times, columns[names[1]], vdd)
    divider = divider[divider > times[-1] / 2]
    delays = [edge - ring[ring < edge][-1] for edge in divider if np.any(ring < edge)]
    if not delays:
        raise BenchError(f"no divider edge after a ring edge in {name}")
    ref_src = pllmeas.rising_edges(times, columns[names[2]], vdd)
    ref_clk = pllmeas.rising_edges(times, columns[names[3]], vdd)
    if not ref_src.size or not ref_clk.size:
        raise BenchError(f"no reference edge in {name}")
    driver = ref_clk[ref_clk > ref_src[0]][0] - ref_src[0]
    rise = pllmeas.rise_time(times, columns[names[1]], vdd, divider[0])
    return float(np.mean(delays)), float(driver), rise


def vi_load(folder, corner, band, v_lock):
    """Capacitance that the V-to-I puts on vctrl, from an AC run of the bias and VCO at the lock voltage."""
    band_nets = " ".join("vdda" if band >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0))
    deck = head("V-to-I input capacitance", corner)
    deck += ["xbias vdda 0 vdda ibias_dac ibias_vi ibias_ring pll_bias",
             f"xvco vdda 0 vctrl ibias_vi ibias_ring {band_nets} ring_out pll_vco",
             f"vctl vctrl 0 dc {v_lock:.6f} ac 1",
             ".ac lin 1 10meg 10meg",
             ".control", "run", "let cvi = abs(imag(i(vctl)))/(2*pi*10e6)", "print cvi", ".endc", ".end"]
    (folder / "vi_load.sp").write_text("\n".join(deck) + "\n")
    return value(ngspice(folder, "vi_load.sp"), "cvi")


# Logic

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


def logic_lines(corner, release_s):
    return [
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
        "[logic_c7 logic_c6 logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0] logic_out"]


def reference_edges(t_first, cycles, step_cycle, step_s, vdd):
    """PWL of the reference source: high at first, falling at 1 ns so the DAC takes the preset code,
    then rising edges starting at t_first + k*T_REF (crossing vdd/2 REF_EDGE/2 later), all later by
    step_s from step_cycle on."""
    edge = REF_EDGE
    points = [(0, vdd), (1e-9, vdd), (1e-9 + edge, 0)]
    for k in range(cycles):
        rise = t_first + k * T_REF + (step_s if k >= step_cycle else 0)
        points += [(rise, 0), (rise + edge, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + edge, 0)]
    return "vref ref_src 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


CODE_COLUMNS = [f"v(code{bit})" for bit in range(7, -1, -1)]
SETTLING_PROBES = ["v(ref_clk)", "v(xpll.div_out)", "v(xpll.vctrl)", "v(early)", *CODE_COLUMNS]
SHORT_PROBES = ["v(ref_clk)", "v(xpll.div_out)", "v(xpll.ring_out)", "v(clk_out)", "v(early)", "i(vdda)", *CODE_COLUMNS]


def loop_deck(corner, band, start_code, ref_source, release_s, stop_s, name, probes, analog=None, extra=(),
              ics=(), max_step="20p", run_lines=("run",), open_loop_trtol=True):
    """The closed loop with the logic. ngspice lowers trtol from 7 to 1 in any deck with an XSPICE
    instance, where the transistor ring ran 2.7e-4 faster (tt) than in the open-loop runs that set
    its preset, so decks with the transistor ring set xtrtol back to 7. The settling run keeps
    trtol 1: at 7 the stand-in's divider edge came out up to 18 ps late."""
    deck = head("closed loop", corner, analog, extra)
    deck += reference_driver(ref_source)
    drivers, nets = code_drivers()
    deck += drivers + analog_instance(nets, band)
    deck += logic_lines(corner, release_s)
    deck += [register_ic(start_code, corner["vdd"]), *ics, ".save " + " ".join(probes),
             f".tran 20p {stop_s:.6e} 0 {max_step}",
             ".control", "set wr_singlescale", "set wr_vecnames", *(["set xtrtol=7"] if open_loop_trtol else []),
             *run_lines, f"wrdata {name}_wave.txt {' '.join(probes)}", ".endc", ".end"]
    return deck


# Run 1: the settling run

def standin_analog(folder, parameters):
    """A copy of pll_analog with the ring and divider replaced by the fitted stand-in."""
    text = (ROOT / "analog/pll_analog.spice").read_text()
    text, ring = re.subn(r"(?m)^xvco vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out pll_vco$",
                         "xring vdd vss vctrl ibias_vi ibias_ring ring_out div_out pll_ring_standin "
                         + " ".join(f"{key}={val:.10g}" for key, val in parameters.items()), text)
    text, divider = re.subn(r"(?m)^xdiv vdd vss ring_out n4 n3 n2 n1 n0 div_out pll_div$", "", text)
    if ring != 1 or divider != 1:
        raise BenchError("pll_analog no longer has the xvco and xdiv lines that the settling run replaces")
    path = folder / "pll_analog_standin.spice"
    path.write_text(text)
    return path


def settling_run(folder, corner, band, exact, fit, delays, cvi, log):
    divider_delay, driver_delay, rise = delays
    vdd = corner["vdd"]
    t_first = 11e-9
    divided = F_TARGET / N_DIV
    # tanh(x/width) goes from 10% to 90% over x = 2.197 width, and sin moves 2 pi f0/n a second
    width = rise * 2 * math.pi * divided / 2.197
    c0, c1, c2, c3 = fit["coefficients"]
    parameters = {"f0": F_TARGET, "n": N_DIV, "v0": fit["v_lock"], "c0": c0, "c1": c1, "c2": c2, "c3": c3,
                  "delay": t_first + REF_EDGE / 2 + driver_delay, "width": width, "cvi": cvi}
    cycles = STEP_CYCLE + SETTLE_CYCLES + HOLD_CYCLES
    release = t_first + 2 * T_REF + T_REF / 2
    source = reference_edges(t_first, cycles, STEP_CYCLE, STEP_PS * 1e-12, vdd)

    def deck(name, stop, probes):
        analog = standin_analog(folder, parameters)
        lines = loop_deck(corner, band, int(exact), source, release, stop, name, probes, analog,
                          [ROOT / "benches/loop/ring_standin.spice"], [".ic v(xpll.xring.excess)=0"],
                          max_step=f"{SETTLING_MAX_STEP:g}", open_loop_trtol=False)
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        ngspice(folder, f"{name}.sp")

    # The model starts with a divider edge on reference edge 0, while the stand-in's edge reaches the
    # detector several ps off it, so a run up to that edge moves the stand-in's delay by what it
    # measures. Both runs then start on one phase.
    names = ["v(ref_clk)", "v(xpll.div_out)"]
    deck("settling_start", t_first + T_REF / 2, names)
    times, columns = pllmeas.read_wave(folder / "settling_start_wave.txt", names)
    ref_edges = pllmeas.rising_edges(times, columns[names[0]], vdd)
    if not ref_edges.size:
        raise BenchError("the settling run's start gave no reference edge")
    first = pllmeas.phase_errors(ref_edges[:1], pllmeas.rising_edges(times, columns[names[1]], vdd), F_REF)[0]
    if np.isnan(first):
        raise BenchError("the stand-in gave no divider edge within half a period of the first reference edge")
    parameters["delay"] -= first
    log(f"settling start: first divider edge {first * 1e12:.2f} ps from the reference, delay moved by as much")

    deck("settling", t_first + (cycles - 0.5) * T_REF, SETTLING_PROBES)
    measured = measure_settling(folder / "settling_wave.txt", vdd)
    measured["start_offset_ps"] = first * 1e12
    return measured


def measure_settling(wave, vdd):
    """Phase errors and lock error of the settling run's wave file; also writes phase_error.csv beside it."""
    cycles = STEP_CYCLE + SETTLE_CYCLES + HOLD_CYCLES
    times, columns = pllmeas.read_wave(wave, SETTLING_PROBES)
    ref_edges = pllmeas.rising_edges(times, columns["v(ref_clk)"], vdd)
    if ref_edges.size != cycles:
        raise BenchError(f"the settling run has {ref_edges.size} reference edges, not {cycles}")
    errors = pllmeas.phase_errors(ref_edges, pllmeas.rising_edges(times, columns["v(xpll.div_out)"], vdd), F_REF)
    # A reference edge with no divider edge within half a period is a slipping loop; it counts as
    # half a period of error, the most that can be told apart.
    missing = int(np.count_nonzero(np.isnan(errors)))
    errors = np.where(np.isnan(errors), T_REF / 2, errors)
    codes = pllmeas.sample_code(times, [columns[name] for name in CODE_COLUMNS], vdd, ref_edges + T_REF / 2 - 1e-9)
    cycle = np.arange(cycles) - STEP_CYCLE
    pllmeas.write_csv(pathlib.Path(wave).parent / "phase_error.csv", cycle, ref_edges, errors, codes)
    after = errors[STEP_CYCLE:]
    lock_error = pllmeas.lock_error(after, HOLD_CYCLES)
    return {"errors_ps": errors * 1e12, "codes": codes, "lock_error_ps": lock_error * 1e12, "missing": missing,
            "settle_cycles": pllmeas.settle_cycles(after, lock_error),
            "settle_cycles_10ps": pllmeas.settle_cycles(after, 10e-12)}


# Run 2: ten reference cycles on transistors alone

def short_run(folder, corner, band, exact, driver_delay, log):
    """The probe and the ten cycles; returns the first reference edge's time and the probe's ring edges."""
    vdd = corner["vdd"]
    start_code = int(exact)
    release = 1.5e-9

    # The probe is this run's own deck up to the first rising reference edge. It stops once the
    # divider has been low after PROBE_FROM and then risen past 80%, since nothing later is used.
    hold_low = f"vref ref_src 0 pwl(0 {vdd} 1n {vdd} {1e-9 + REF_EDGE:.6e} 0)"
    stops = [f"stop when time > {PROBE_FROM:.6e} when v(xpll.div_out) < {0.2 * vdd:.4f}", "run", "delete all",
             f"stop when v(xpll.div_out) > {0.8 * vdd:.4f}", "resume"]
    probe = loop_deck(corner, band, start_code, hold_low, release, PROBE_FROM + T_REF + 2e-9, "probe",
                      ["v(xpll.ring_out)", "v(xpll.div_out)"], run_lines=stops)
    (folder / "probe.sp").write_text("\n".join(probe) + "\n")
    ngspice(folder, "probe.sp")
    names = ["v(xpll.ring_out)", "v(xpll.div_out)"]
    times, columns = pllmeas.read_wave(folder / "probe_wave.txt", names)
    probe_ring = pllmeas.rising_edges(times, columns[names[0]], vdd)
    edges = pllmeas.rising_edges(times, columns[names[1]], vdd)
    edges = edges[edges > PROBE_FROM]
    if not edges.size:
        raise BenchError(f"the divider gave no rising edge after {PROBE_FROM * 1e9:g} ns in the open-loop probe")
    t_first = edges[0] - driver_delay - REF_EDGE / 2
    log(f"probe: first divider edge at {edges[0] * 1e9:.4f} ns")

    stop = t_first + SHORT_CYCLES * T_REF + 3e-9
    source = reference_edges(t_first, SHORT_CYCLES + 1, SHORT_CYCLES + 1, 0, vdd)
    deck = loop_deck(corner, band, start_code, source, release, stop, "short", SHORT_PROBES)
    (folder / "short.sp").write_text("\n".join(deck) + "\n")
    ngspice(folder, "short.sp")
    return t_first, probe_ring


def measure_short(wave, vdd, t_first, probe_ring, exact, nkt_s, poles_hz):
    """Counts, signs, phase error, spur and power of the ten-cycle run's wave file; also writes
    short_cycles.csv and short_divided.csv beside it."""
    start_code = int(exact)
    times, columns = pllmeas.read_wave(wave, SHORT_PROBES)
    ref_edges = pllmeas.rising_edges(times, columns["v(ref_clk)"], vdd)
    if ref_edges.size != SHORT_CYCLES + 1:
        raise BenchError(f"the short run has {ref_edges.size} reference edges, not {SHORT_CYCLES + 1}")
    ring_edges = pllmeas.rising_edges(times, columns["v(xpll.ring_out)"], vdd)
    early_run = ring_edges[ring_edges < t_first - 0.5e-9]
    early_probe = probe_ring[probe_ring < t_first - 0.5e-9]
    if early_run.size != early_probe.size or early_run.size < 5:
        raise BenchError(f"{early_run.size} ring edges before the first reference edge against the probe's "
                         f"{early_probe.size}: the run did not start as its probe")
    probe_mismatch = float(np.max(np.abs(early_run - early_probe)[early_run > 10e-9]))
    div_edges = pllmeas.rising_edges(times, columns["v(xpll.div_out)"], vdd)

    # divided periods starting within half a period of reference edges 0 to 9, against N
    divided_from = ref_edges[0] - T_REF / 2
    divided = pllmeas.divided_counts(div_edges, ring_edges, divided_from, ref_edges[SHORT_CYCLES] - T_REF / 2,
                                     N_DIV)
    errors = pllmeas.phase_errors(ref_edges, div_edges, F_REF)

    # The detector's output holds the decision on edge k from the falling edge after it until the
    # next falling edge, so it is read just before edge k + 1, where the logic takes it.
    decisions = pllmeas.sample_level(times, columns["v(early)"], vdd, ref_edges[1:] - 1e-9)
    codes = pllmeas.sample_code(times, [columns[name] for name in CODE_COLUMNS], vdd,
                                ref_edges[:SHORT_CYCLES] + T_REF / 2 - 1e-9)
    decision_errors = pllmeas.decision_sign_errors(decisions, errors[:SHORT_CYCLES])
    code_errors = pllmeas.code_sign_errors(decisions[:SHORT_CYCLES - 1], codes, round(exact * 65536), BETA, ALPHA,
                                           G_PRESET, STEP)
    period_errors = pllmeas.period_sign_errors(div_edges, ref_edges[:SHORT_CYCLES] + T_REF / 2, codes,
                                               start_code, poles_hz, nkt_s, ref_edges[0], ref_edges[-1])
    window = (ref_edges[2], ref_edges[SHORT_CYCLES])
    spur = pllmeas.spur_dbc(pllmeas.rising_edges(times, columns["v(clk_out)"], vdd), F_REF, *window)
    power = pllmeas.supply_power(times, columns["i(vdda)"], vdd, *window)

    folder = pathlib.Path(wave).parent
    counts = pllmeas.ring_counts(ref_edges, ring_edges)
    with open(folder / "short_cycles.csv", "w") as stream:
        stream.write("cycle,t_ref_s,error_ps,ring_edges,decision_early,code\n")
        for k in range(SHORT_CYCLES):
            stream.write(f"{k},{ref_edges[k]:.12e},{errors[k] * 1e12:.4f},{counts[k]},{decisions[k]},{codes[k]}\n")
    starts = div_edges[div_edges >= divided_from][:divided.size]
    with open(folder / "short_divided.csv", "w") as stream:
        stream.write("period,t_div_s,ring_edges\n")
        for index, (edge, count) in enumerate(zip(starts, divided)):
            stream.write(f"{index},{edge:.12e},{count}\n")
    return {"count_errors": int(np.count_nonzero(divided != N_DIV)), "divided_periods": int(divided.size),
            "decision_sign_errors": len(decision_errors), "code_sign_errors": len(code_errors),
            "period_sign_errors": len(period_errors),
            "phase_error_ps": pllmeas.phase_error_bound(errors, F_REF) * 1e12, "spur_dbc": spur,
            "analog_power_mw": power * 1e3, "divided_counts": divided, "errors_ps": errors * 1e12, "codes": codes,
            "decisions": decisions, "probe_mismatch_ps": probe_mismatch * 1e12}


# Block figures for the model

def write_blocks(path, corner, band, fit, exact, nkt_s, dac, poles_hz, offset_s, divider_delay):
    """The model's block file, with the DAC as bench model measures it (blocks.DacTable). The ring's
    grid is the table's level at each fitted code, not the vctrl read in the open-loop run, which sits
    0.1 mV lower at tt under the DAC's clock, so the model's code-to-frequency map goes through the
    measured points exactly."""
    if not isinstance(dac, blocks.DacTable):
        raise BenchError("the model's step file needs the DAC's table over every code, not its single-bit levels")
    volts = [dac.vctrl(code) for code in fit["codes"]]
    if np.any(np.diff(volts) <= 0):
        raise BenchError(f"the DAC's levels do not rise over codes {fit['codes']}")
    lines = ["# written by the loop bench (signoff sim, bench loop) from this corner's netlist",
             f"corner = {corner['name']}", f"vdd_v = {corner['vdd']:g}", f"temp_c = {corner['temp']:g}",
             "source = schematic", f"run = bench loop, signoff sim, corner {corner['name']}",
             f"dac_zero_v = {dac.zero_v:.6f}",
             "dac_bit_v = " + " ".join(f"{step:.6e}" for step in dac.bit_v),
             f"dac_full_v = {dac.full_v:.6f}",
             "dac_table_v = " + " ".join(blocks.format_number(volt) for volt in dac.volts),
             f"lpf_pole1_mhz = {poles_hz[0] / 1e6:.4f}", f"lpf_pole2_mhz = {poles_hz[1] / 1e6:.4f}",
             "ring_vctrl_v = " + " ".join(f"{volt:.6f}" for volt in volts),
             f"ring_mhz_band_{band} = " + " ".join(f"{hertz / 1e6:.5f}" for hertz in fit["hertz"]),
             f"lock_band_n20 = {band}", f"lock_code_n20 = {exact:.4f}", f"nkt_ps_n20 = {nkt_s * 1e12:.4f}",
             f"bpd_offset_ps = {offset_s * 1e12:.3f}", f"div_delay_ps = {divider_delay * 1e12:.2f}"]
    path.write_text("\n".join(lines) + "\n")


# Run 3: the model in the settling run's condition

def model_run(folder, block_file, band, exact):
    if not MODEL.is_file():
        raise BenchError(f"make model made no {MODEL}")
    cycles = STEP_CYCLE + SETTLE_CYCLES + HOLD_CYCLES
    command = [str(MODEL), "step", "--blocks", str(block_file), "--band", str(band), "--preset", f"{exact:.6f}",
               "--n", str(N_DIV), "--step-ps", str(STEP_PS), "--step-cycle", str(STEP_CYCLE), "--cycles", str(cycles),
               "--beta", str(BETA), "--alpha", str(ALPHA), "--g-preset", str(G_PRESET), "--quantizer", str(STEP),
               "--csv", "model.csv"]
    run(command, folder, "model.log")
    return pllmeas.read_trajectory(folder / "model.csv")


def main_full(folder, corner, args, log):
    """The whole transistor loop (make loop-full): 25 cycles, the step, then settle and hold. --behavioural
    swaps chosen blocks for the stand-ins of benches/loop/behavioural.spice, to find which block breaks
    a run."""
    behavioural = [block for block in args.behavioural.split(",") if block]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no such block: {', '.join(sorted(unknown))}")
    if behavioural:
        text = (ROOT / "analog/pll_analog.spice").read_text()
        for block in behavioural:
            text = re.sub(rf"(?m)( pll_{block})$", r"\1_behav", text)
        (folder / "pll_analog_mixed.spice").write_text(text)
        corner["analog"] = folder / "pll_analog_mixed.spice"
        corner["extra"] = [ROOT / "benches/loop/behavioural.spice"]
    _, dac, band, exact, lower, points = lock_point(folder, corner, log)
    integral = round(exact * 65536)
    build_logic(folder, integral, band)
    start_code = integral >> 16
    probe = loop_deck(corner, band, start_code, f"vref ref_src 0 pwl(0 {corner['vdd']} 1n {corner['vdd']} 1.05n 0)",
                      160e-9, 80e-9, "probe", ["v(xpll.div_out)"])
    (folder / "probe.sp").write_text("\n".join(probe) + "\n")
    ngspice(folder, "probe.sp")
    wave_time, columns = pllmeas.read_wave(folder / "probe_wave.txt", ["v(xpll.div_out)"])
    div_edges = pllmeas.rising_edges(wave_time, columns["v(xpll.div_out)"], corner["vdd"])
    div_edges = [t for t in div_edges if t > 30e-9]
    if not div_edges:
        raise BenchError("the divider gave no rising edge in the open-loop probe")
    t_first = div_edges[0]
    cycles_before = STEP_CYCLE
    total = cycles_before + args.settle_cycles + args.hold_cycles
    release = t_first + 2 * T_REF + T_REF / 2
    t_step = t_first + cycles_before * T_REF
    stop = t_first + (total - 0.5) * T_REF
    source = reference_edges(t_first, total, cycles_before, args.step_ps * 1e-12, corner["vdd"])
    deck = loop_deck(corner, band, start_code, source, release, stop, "loop",
                     ["v(ref_clk)", "v(xpll.div_out)", "v(clk_out)", "i(vdda)"])
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    ngspice(folder, "loop.sp")
    print(f"band = {band}")
    print(f"preset_code = {exact:.4f}")
    measured = subprocess.run(
        ["/usr/bin/python3", str(ROOT / "tools/pllmeas.py"), "--wave", "loop_wave.txt", "--ref", "v(ref_clk)",
         "--div", "v(xpll.div_out)", "--out", "v(clk_out)", "--current", "i(vdda)", "--vdd", str(corner["vdd"]),
         "--step-time", f"{t_step - T_REF / 2:.6e}", "--hold-cycles", str(args.hold_cycles),
         "--fref", str(F_REF), "--csv", "phase_error.csv"], cwd=folder)
    if measured.returncode != 0:
        raise BenchError("the measurement of the loop run failed")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="whole transistor loop only: comma-separated blocks "
                        "to run as behavioural stand-ins")
    parser.add_argument("--settle-cycles", type=int, default=70, help="whole transistor loop only")
    parser.add_argument("--hold-cycles", type=int, default=40, help="whole transistor loop only")
    parser.add_argument("--step-ps", type=float, default=100, help="whole transistor loop only")
    args = parser.parse_args()

    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run it through signoff (missing {', '.join(missing)})")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "name": os.environ["SIGNOFF_CORNER"]}
    started = time.time()

    blocks.kit_cells(folder)
    mode = os.environ.get("LOOP_RUN", "")
    if mode not in ("", "full", "short"):
        raise BenchError(f"LOOP_RUN={mode} is neither full nor short")
    if mode:
        (main_full if mode == "full" else main_short)(folder, corner, args, say)
        print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
        print(f"bench_cpu_minutes = {sum(os.times()[:4]) / 60:.2f}")
        return

    say(f"{WORKERS} simulations at once")
    pool = concurrent.futures.ThreadPoolExecutor(5)
    try:
        failure = side_by_side(pool, folder, corner, say)
    finally:
        # runs already started are waited for, so none outlives the bench
        pool.shutdown(wait=True, cancel_futures=True)
        show(f"bench_minutes = {(time.time() - started) / 60:.2f}")
        show(f"bench_cpu_minutes = {sum(os.times()[:4]) / 60:.2f}")
    if failure:
        raise failure


def side_by_side(pool, folder, corner, log):
    """The bench's runs, each started as soon as what it needs is known; at most WORKERS simulate at
    once. Returns the first failure, after every run already started has ended."""
    started = time.time()
    site = block_site(folder, corner)
    poles = pool.submit(lambda: blocks.measure_filter(site)[:2])
    offset = pool.submit(blocks.measure_bpd_offset, site)
    model_build = pool.submit(run, ["make", "-s", "model"], ROOT, folder / "make_model.log")
    # the static deck is named apart from the lock point's, which runs at the same time in this folder
    dac_table = pool.submit(blocks.measure_dac_table, site, None, "tuning_dac")

    # band, exact preset, logic, then the ten cycles beside the rest
    _, dac, band, exact, lower, points = lock_point(folder, corner, log, site)
    delays = edge_delays(folder, f"band{band}_code{lower}", corner["vdd"])
    nkt_s = N_DIV * (1 / points[lower][0] - 1 / points[lower + 1][0])
    build_logic(folder, round(exact * 65536), band)
    ten_cycles = pool.submit(short_run, folder, corner, band, exact, delays[1], log)

    # ring fit and block file, then the settling run beside the model
    fit = fit_ring(folder, corner, band, exact, lower, points, log)
    cvi = vi_load(folder, corner, band, fit["v_lock"])
    block_file = folder / "blocks.txt"
    table = dac_table.result()
    write_blocks(block_file, corner, band, fit, exact, nkt_s, table, poles.result(), offset.result() * 1e-12,
                 delays[0])
    block_minutes = (time.time() - started) / 60

    show("# block figures from open-loop and block runs of this corner's netlist (schematic)")
    show(f"band = {band}")
    show(f"preset_code = {exact:.4f}")
    show(f"nkt_ps = {nkt_s * 1e12:.3f}")
    show(f"vctrl_lock_v = {fit['v_lock']:.5f}")
    show(f"div_delay_ps = {delays[0] * 1e12:.2f}")
    show(f"ref_driver_delay_ps = {delays[1] * 1e12:.2f}")
    show(f"div_rise_ps = {delays[2] * 1e12:.2f}")
    show(f"vi_load_ff = {cvi * 1e15:.2f}")
    show(f"lpf_pole1_mhz = {poles.result()[0] / 1e6:.3f}")
    show(f"lpf_pole2_mhz = {poles.result()[1] / 1e6:.3f}")
    show(f"bpd_offset_ps = {offset.result():.3f}")
    show(f"dac_table_step_error_lsb = {table.step_error_lsb:.4f}")
    show(f"dac_table_worst_step_code = {table.worst_step_code}")
    show(f"dac_step_lsb_at_preset = {table.step_lsb(min(int(exact), 254)):.4f}")
    show(f"block_minutes = {block_minutes:.2f}")

    model_build.result()
    model = pool.submit(model_run, folder, block_file, band, exact)
    settling = settling_run(folder, corner, band, exact, fit, delays, cvi, log)
    show("# lock_error_ps from the settling run (ring and divider as a behavioural stand-in fitted at the corner, "
          "bias/DAC/filter/detector as transistors, logic Verilated; schematic)")
    show(f"lock_error_ps = {settling['lock_error_ps']:.3f}")
    show(f"settle_cycles = {settling['settle_cycles']}")
    show(f"settle_cycles_10ps = {settling['settle_cycles_10ps']}")
    show(f"settling_missing_divider_edges = {settling['missing']}")
    show(f"settling_start_offset_ps = {settling['start_offset_ps']:.2f}")

    failure = None
    try:
        compare_model(settling, model.result())
    except MEASURE_ERRORS as error:
        failure = error

    t_first, probe_ring = ten_cycles.result()
    show_short(measure_short(folder / "short_wave.txt", corner["vdd"], t_first, probe_ring, exact, nkt_s,
                             poles.result()))
    return failure


def main_short(folder, corner, args, log):
    """The ten cycles alone (LOOP_RUN=short): lock point, logic, filter poles, probe and the ten cycles,
    with the same figures as the whole bench."""
    site, _, band, exact, lower, points = lock_point(folder, corner, log)
    delays = edge_delays(folder, f"band{band}_code{lower}", corner["vdd"])
    nkt_s = N_DIV * (1 / points[lower][0] - 1 / points[lower + 1][0])
    build_logic(folder, round(exact * 65536), band)
    poles = blocks.measure_filter(site)[:2]
    show(f"band = {band}")
    show(f"preset_code = {exact:.4f}")
    t_first, probe_ring = short_run(folder, corner, band, exact, delays[1], log)
    show_short(measure_short(folder / "short_wave.txt", corner["vdd"], t_first, probe_ring, exact, nkt_s, poles))


def show_short(short):
    show("# count_errors, sign_errors, short_phase_error_ps, spur_dbc, analog_power_mw from ten reference cycles "
         "on transistors alone (whole netlist, started in lock, logic acting from reset; schematic)")
    show(f"count_errors = {short['count_errors']}")
    show(f"divided_periods = {short['divided_periods']}")
    show(f"sign_errors = {short['decision_sign_errors'] + short['code_sign_errors'] + short['period_sign_errors']}")
    show(f"decision_sign_errors = {short['decision_sign_errors']}")
    show(f"code_sign_errors = {short['code_sign_errors']}")
    show(f"period_sign_errors = {short['period_sign_errors']}")
    show(f"short_phase_error_ps = {short['phase_error_ps']:.2f}")
    show(f"short_first_error_ps = {short['errors_ps'][0]:.2f}")
    show(f"probe_mismatch_ps = {short['probe_mismatch_ps']:.3f}")
    show(f"spur_dbc = {short['spur_dbc']:.2f}")
    show(f"analog_power_mw = {short['analog_power_mw']:.3f}")


def compare_model(settling, model):
    """Prints the model's agreement with the settling run over the step's response, and both runs'
    limit cycles after it."""
    cycles = np.arange(len(settling["errors_ps"]))
    model_cycles, model_errors = model
    model_errors = pllmeas.aligned_trajectory(cycles, model_cycles, model_errors)
    transistor_errors = settling["errors_ps"]
    hold = slice(-HOLD_CYCLES, None)
    band = min(max(np.max(np.abs(transistor_errors[hold])), np.max(np.abs(model_errors[hold]))), BAND_MOST_PS)
    end = STEP_CYCLE + pllmeas.step_window(transistor_errors[STEP_CYCLE:], model_errors[STEP_CYCLE:], band,
                                           SETTLED_STAY, SETTLE_CYCLES)
    difference = pllmeas.trajectory_difference(cycles, transistor_errors, cycles, model_errors, STEP_CYCLE, end)
    worst = STEP_CYCLE + int(np.argmax(np.abs(transistor_errors - model_errors)[STEP_CYCLE:end + 1]))
    whole = pllmeas.trajectory_difference(cycles, transistor_errors, cycles, model_errors, STEP_CYCLE)
    show("# model_error_pct: the model (blocks.txt from this bench's runs, no noise) against the settling run, "
         f"from the step until both stay within {band:.1f} ps for {SETTLED_STAY} cycles, "
         f"{SETTLE_CYCLES} cycles at most")
    show(f"model_error_pct = {100 * difference / STEP_PS:.2f}")
    show(f"model_window_cycles = {end - STEP_CYCLE}")
    show(f"model_worst_cycle = {worst - STEP_CYCLE}")
    show(f"model_first_edge_ps = {transistor_errors[0] - model_errors[0]:.2f}")
    show(f"model_error_whole_run_pct = {100 * whole / STEP_PS:.2f}")
    show(f"model_lock_error_ps = {np.max(np.abs(model_errors[hold])):.3f}")

    # The model's limit cycle wanders with the modulator's pattern, and 40 cycles often hold one period
    # of it, so both limit cycles are read from SETTLED_STAY cycles after the window to the run's end.
    # Starting right at the window's end let the last of the step's swing set the amplitude.
    start = min(end + SETTLED_STAY, cycles.size - HOLD_CYCLES)
    after = slice(start, None)
    show(f"# limit cycle over the last {cycles.size - start} cycles: half its peak-to-peak and its period")
    transistor_amplitude, transistor_period = pllmeas.limit_cycle(transistor_errors[after])
    model_amplitude, model_period = pllmeas.limit_cycle(model_errors[after])
    show(f"hold_amplitude_ps = {transistor_amplitude:.2f}")
    show(f"hold_period_cycles = {transistor_period:.2f}")
    show(f"model_hold_amplitude_ps = {model_amplitude:.2f}")
    show(f"model_hold_period_cycles = {model_period:.2f}")
    show(f"hold_amplitude_difference_pct = {apart_pct(model_amplitude, transistor_amplitude):.1f}")
    show(f"hold_period_difference_pct = {apart_pct(model_period, transistor_period):.1f}")


def apart_pct(first, second):
    """How far apart two positive figures are, over the smaller, so a factor of 2 reads 100% either way."""
    return 100 * abs(first - second) / min(first, second)


if __name__ == "__main__":
    try:
        main()
    except MEASURE_ERRORS as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
