#!/usr/bin/env python3
"""Frequency noise of the ring at 800 MHz by source, an estimate from .noise and the ring's impulse sensitivity function."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches/noise"

F_TARGET = 800e6
SOURCES = ("ring", "bias", "vi_mirror", "dac", "filter")
FIT_BAND = (10e3, 25e6)
RING_STAGES = 3

# Not simulated. kT/C of a 5 fF sampling node (0.9 mV) over an input edge of about 50 ps from rail to
# rail (36 mV/ps, assumed) is about 0.03 ps; we allow a few times that for the divider's last stage
# and the retiming flop.
DETECTOR_NOISE_PS = 0.2

# ring runs: (settle, periods, largest step)
SEARCH_RUN = (6e-9, 6, 20e-12)
SENSITIVITY_RUN = (10e-9, 10, 10e-12)
BAND_PROBES = (31, 15)
CODE_MAP = (0, 64, 128, 192, 255)
CODE_PROBES = (64, 128, 192)
SLOWEST_HZ = 450e6
PERTURB_A = 2e-6

# impulse sensitivity run
KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 10e-15
KICK_WIDTH = 8e-12
KICK_EDGE = 2e-12
ISF_STEP = 5e-12
ISF_SETTLE = 20e-9
ISF_FIRST_EDGE = 10e-9
SETTLE_PERIODS = 1.5

NOISE_SWEEP = "dec 10 1e3 1e8 1"
HOLD_SWEEP = "dec 5 1e3 1e8 1"
CAP_FREQUENCY = 1e9


class NoiseError(Exception):
    pass


# ngspice

def ngspice(folder, name, lines):
    """Runs one deck in the run folder; an error, a non-zero exit or a failed measure ends the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise NoiseError(f"ngspice exited {done.returncode} on {deck}, see {log}")
    error = first_error(text)
    if error:
        raise NoiseError(f"ngspice in {deck}: {error}")
    return text


ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|singular matrix|"
                        r"simulation\(s\) aborted|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
                        r"Unable to open|Could not find include file|Too (few|many) parameters for subcircuit|^\s*meas.* failed!")


def first_error(text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def values(text, name):
    """Every value printed as 'name = number', in order."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    try:
        return [float(item) for item in found]
    except ValueError as error:
        raise NoiseError(f"unreadable value of {name}: {error}") from None


def value(text, name):
    found = values(text, name)
    if not found:
        raise NoiseError(f"no value of {name} in the ngspice output")
    return found[-1]


def head(title, corner, body, parameters):
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".param {key}={val:.10g}" for key, val in parameters.items()]
    lines.append(f".include {DECKS / body}")
    return lines


def read_raw(path):
    """A real ngspice raw file, ASCII or binary, as (names, array of points by vectors)."""
    try:
        blob = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    names = []
    offset = 0
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise NoiseError(f"{path}: no data section")
        line = blob[offset:end].decode("latin-1")
        offset = end + 1
        if line.startswith("Variables:"):
            try:
                count = int(header["No. Variables"])
                points = int(header["No. Points"])
            except (KeyError, ValueError):
                raise NoiseError(f"{path}: header lacks the counts") from None
            for _ in range(count):
                end = blob.find(b"\n", offset)
                fields = blob[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise NoiseError(f"{path}: garbled variable line")
                names.append(fields[1])
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, rest = line.partition(":")
        header[key.strip()] = rest.strip()
    if "complex" in header.get("Flags", "real"):
        raise NoiseError(f"{path}: complex data is not read here")
    if not names:
        raise NoiseError(f"{path}: no variables")
    if line.startswith("Binary:"):
        data = np.frombuffer(blob[offset:], dtype="<f8")
        if data.size != points * count:
            raise NoiseError(f"{path}: {data.size} numbers for {points} points of {count} vectors")
        return names, data.reshape(points, count).copy()
    tokens = blob[offset:].decode("latin-1").split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} fields for {points} points of {count} vectors")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: unreadable number") from None
    return names, table[:, 1:]


# noise vectors by device and source

def device_of(vector):
    """Instance path of a device's own total in a .noise spectrum, or None for totals, parts and others.
    ngspice names a MOS total onoise.m.<path>.<model instance> and its parts with one more field; a
    resistor's halves are onoise_r.<path>.<part> with _thermal and _1overf under them, and a diode's
    total onoise_d.<path>.d<model> with _id, _rs and _1overf under it."""
    mos = re.fullmatch(r"onoise\.m\.(.+)\.(m[^.]+)", vector)
    if mos:
        return mos.group(1)
    resistor = re.fullmatch(r"onoise_r\.(.+)\.(r[a-z0-9]+)", vector)
    if resistor and not re.search(r"_(thermal|1overf)$", vector):
        return resistor.group(1)
    # a diode's total is onoise_d.<path>.d<model>, its parts end in _id, _rs and _1overf
    diode = re.fullmatch(r"onoise_d\.(.+)\.(d[^.]+)", vector)
    if diode and not re.search(r"_(id|rs|1overf)$", vector):
        return diode.group(1)
    return None


RING_DEVICE = re.compile(r"x(mp[sw]|mn[sw])\d+$|x(msw|mkn|mkp)\d+_\d+$|xmt\d[ab][np]$|xmdl\d[np]$|xmb[de]\d[np]$")


# ring nets of pll_vco: stage, bank, decode and tap-buffer nodes
RING_NET = re.compile(r"[abp][123]|c[123]_\d|t[123]|u[123]|z[12]|ring_out|enb?\d")

# devices of an extracted pll_vco that touch a ring net, or None for the schematic
extracted_ring = None


def extracted_ring_devices(netlist_text):
    """Names (lower case) of the devices of an extracted pll_vco whose drain, source or ends touch a ring
    net, or None when pll_vco is the schematic. Magic numbers the devices, so the schematic's names
    cannot tell the ring from the V-to-I there."""
    inside, devices, found = False, set(), False
    lines = netlist_text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "pll_vco":
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "xX":
            if words[0].lower().startswith("xm"):
                return None
            found = True
            model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            nets = words[1:model]
            ends = [nets[0], nets[2]] if "fet" in words[model] and len(nets) == 4 else nets[:2]
            if any(RING_NET.fullmatch(net) for net in ends):
                devices.add(words[0].lower())
    return devices if found else None


def source_of(device):
    """Noise source a device belongs to; the VCO holds both the ring and the V-to-I."""
    parts = device.split(".")
    if parts[0] == "xbias":
        return "bias"
    if parts[0] == "xdac":
        return "dac"
    if parts[0] == "xlpf":
        return "filter"
    if parts[0] == "xvco" and extracted_ring is not None and len(parts) >= 2:
        return "ring" if parts[1] in extracted_ring else "vi_mirror"
    if parts[0] == "xvco" and len(parts) == 2:
        return "ring" if RING_DEVICE.fullmatch(parts[1]) else "vi_mirror"
    return "other"


def power_by_device(names, data):
    """Power density (square of each device's root density) for each device, summed over its parts."""
    devices = {}
    for column, vector in enumerate(names):
        device = device_of(vector)
        if device is not None:
            devices[device] = devices.get(device, 0) + data[:, column] ** 2
    if not devices:
        raise NoiseError("the noise spectrum holds no device contributions (pts_per_summary missing?)")
    return devices


def spectrum(names, data):
    """Frequency and total output power density of a .noise spectrum plot."""
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise NoiseError(f"the noise spectrum lacks {needed}")
    return data[:, names.index("frequency")], data[:, names.index("onoise_spectrum")] ** 2


def by_source(names, data):
    frequency, total = spectrum(names, data)
    sums = {}
    for device, power in power_by_device(names, data).items():
        group = source_of(device)
        sums[group] = sums.get(group, 0) + power
    summed = sum(sums.values())
    if not np.allclose(summed, total, rtol=1e-6, atol=0):
        raise NoiseError("the devices' contributions do not add up to the total noise")
    return frequency, sums


# white plus flicker

def fit_white_flicker(frequency, power, band=FIT_BAND):
    """S(f) = white + flicker/f fitted to a power density over band, by least squares on the relative
    error so that every point of a log sweep weighs the same. A term that fits negative is dropped."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.ndim != 1:
        raise NoiseError("frequency and power differ in shape")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise NoiseError("a noise density is negative or not a number")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 3:
        raise NoiseError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    f, s = frequency[inside], power[inside]
    if np.all(s == 0):
        return 0.0, 0.0
    if np.any(s == 0):
        raise NoiseError("a noise density is zero inside the fit band")
    white_term, flicker_term = 1 / s, 1 / (f * s)
    candidates = [np.linalg.lstsq(np.column_stack([white_term, flicker_term]), np.ones_like(s), rcond=None)[0],
                  np.array([np.sum(white_term) / np.sum(white_term ** 2), 0.0]),
                  np.array([0.0, np.sum(flicker_term) / np.sum(flicker_term ** 2)])]

    def misfit(pair):
        return np.sum((pair[0] * white_term + pair[1] * flicker_term - 1) ** 2)

    white, flicker = min((pair for pair in candidates if np.all(pair >= 0)), key=misfit)
    return float(white), float(flicker)


def fit_error(frequency, power, white, flicker, band=FIT_BAND):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    model = white + flicker / frequency[inside]
    return float(np.max(np.abs(model / power[inside] - 1)))


# ring measurements

def rising_edges(time_s, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    wave = np.asarray(wave, dtype=float)
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def kick_shifts(edges, kick_times, settle_periods=SETTLE_PERIODS):
    """Edge-time shift caused by each kick, from one fit of every edge to a common period with one
    offset for each stretch between kicks, and a term in the square of the edge number that takes up
    the ring's slow settling. Edges within settle_periods after a kick are left out. Returns the
    period, the shifts (a later edge is positive), the phase of each kick after the last rising edge
    before it, and the fit's rms residual."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kicks must be at least two, in time order")
    if np.sum(edges < kicks[0]) < 3:
        raise NoiseError("fewer than three edges before the first kick")
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("the edges are not in time order")
    period_guess = float(np.median(np.diff(edges[edges < kicks[0]])))
    number = np.rint((edges - edges[0]) / period_guess)
    if np.any(np.diff(number) != 1):
        raise NoiseError("an edge is missing or doubled: the edges are not one period apart")
    stretch = np.searchsorted(kicks, edges)
    since = edges - np.concatenate([[-np.inf], kicks])[stretch]
    keep = since > settle_periods * period_guess
    counts = np.bincount(stretch[keep], minlength=len(kicks) + 1)
    if np.any(counts == 0):
        raise NoiseError(f"a stretch between kicks has no settled edge (counts {counts.tolist()})")
    rows = np.nonzero(keep)[0]
    basis = np.zeros((len(rows), len(kicks) + 3))
    basis[:, 0] = number[rows]
    basis[np.arange(len(rows)), 1 + stretch[rows]] = 1
    basis[:, -1] = (number[rows] / number[-1]) ** 2
    solution, *_ = np.linalg.lstsq(basis, edges[rows], rcond=None)
    period, offsets, drift = solution[0], solution[1:-1], solution[-1]
    residual = float(np.sqrt(np.mean((basis @ solution - edges[rows]) ** 2)))
    shifts = np.diff(offsets)
    last = number[np.searchsorted(edges, kicks) - 1]
    undisturbed = offsets[:-1] + period * last + drift * (last / number[-1]) ** 2
    phases = np.mod((kicks - undisturbed) / period, 1.0)
    return float(period), shifts, phases, residual


def isf_samples(shifts, period, charge, q_max):
    """Gamma at each kick: phase advance in radians for a charge of q_max. A later edge is a phase lag."""
    return -2 * math.pi * np.asarray(shifts) / period * q_max / charge


def cycle_average(phases, samples):
    """Mean over one cycle of samples at phases in [0, 1), by the trapezoid rule across the wrap."""
    order = np.argsort(phases)
    x = np.concatenate([np.asarray(phases)[order], [np.asarray(phases)[order][0] + 1]])
    y = np.concatenate([np.asarray(samples)[order], [np.asarray(samples)[order][0]]])
    return float(np.trapezoid(y, x))


def gamma_figures(phases, gamma):
    """Gamma_rms and Gamma_dc over one cycle."""
    gamma = np.asarray(gamma)
    return math.sqrt(cycle_average(phases, gamma ** 2)), cycle_average(phases, gamma)


def ring_frequency_noise(phases, gamma, white_a2, flicker_a2, q_max, stages=RING_STAGES):
    """S_f = white + flicker/f of the instantaneous frequency (Hz^2/Hz, one-sided) from the devices of
    one stage, each as white_a2[device][k] (A^2/Hz) and flicker_a2[device][k] (A^2, S_i = K/f) at the
    kick phases. A device's noise follows its bias over the cycle, so white noise weighs Gamma^2 times
    its density and flicker (one process scaled by the square root of its density) the square of the
    cycle mean of Gamma times that root. The stages are alike and independent."""
    if q_max <= 0:
        raise NoiseError("q_max must be positive")
    scale = stages / (4 * math.pi ** 2 * q_max ** 2)
    white = sum(cycle_average(phases, gamma ** 2 * np.asarray(w)) for w in white_a2.values())
    flicker = sum(cycle_average(phases, gamma * np.sqrt(np.asarray(k))) ** 2 for k in flicker_a2.values())
    return white * scale, flicker * scale


def solve_sensitivity(runs):
    """df/dvbp and df/dvbn from two perturbations, each a (moved, reference) pair of (f, vbp, vbn)."""
    rows, rhs = [], []
    for plus, minus in runs:
        rows.append([plus[1] - minus[1], plus[2] - minus[2]])
        rhs.append(plus[0] - minus[0])
    matrix = np.array(rows)
    if abs(np.linalg.det(matrix)) < 1e-12 * np.max(np.abs(matrix)) ** 2 or not np.all(np.isfinite(matrix)):
        raise NoiseError("the two perturbations do not move vbp and vbn independently")
    kp, kn = np.linalg.solve(matrix, np.array(rhs))
    return float(kp), float(kn)


# runs

def transient_runs(folder, corner, name, band, vctrl, runs, timing, slowest_hz):
    """Ring runs in one ngspice, each as (label, {source: dc value}), with the settings carried over from
    run to run; f, vbp and vbn are averaged over whole periods after the settling time."""
    settle, periods, step = timing
    stop = settle + (periods + 2) / slowest_hz
    half = corner["vdd"] / 2
    lines = head(f"ring frequency, band {band}", corner, "ring.spice", {"band": band, "vctrl": vctrl})
    lines += ["ipp xvco.vbp 0 dc 0", "ipn xvco.vbn 0 dc 0",
              "* start from the metastable point with a small push on p1",
              "istart 0 xvco.p1 pwl(0 0 10p 200u 60p 200u 70p 0)", ".control", "set num_threads=1", "set numdgt=12"]
    for label, settings in runs:
        for source, level in settings.items():
            lines.append(f"alter {source} dc = {level:.10g}")
        lines += [f"tran {step:.3g} {stop:.4e} 0 {step:.3g}",
                  f"meas tran ta when v(ring_out)={half} rise=1 td={settle:.4e}",
                  f"meas tran tb when v(ring_out)={half} rise={periods + 1} td={settle:.4e}",
                  "meas tran vbp avg v(xvco.vbp) from=ta to=tb",
                  "meas tran vbn avg v(xvco.vbn) from=ta to=tb",
                  f"let f_{label} = {periods}/(tb - ta)",
                  f"let vbp_{label} = vbp", f"let vbn_{label} = vbn",
                  f"print f_{label} vbp_{label} vbn_{label}", "destroy all"]
    lines += [".endc", ".end"]
    text = ngspice(folder, name, lines)
    return {label: (value(text, f"f_{label}"), value(text, f"vbp_{label}"), value(text, f"vbn_{label}"))
            for label, _ in runs}


def band_levels(band, vdd):
    return {f"vb{bit}": vdd * (band >> bit & 1) for bit in range(5)}


def code_map(folder, corner):
    """vctrl at a few DAC codes, 0.5 ns into runs whose register starts at the code. An operating
    point alone may leave the register's latches in either state, and at ff_cold it read one level
    for every code."""
    lines = head("vctrl against code", corner, "path.spice", {"band": 31, "code": 0}) + [".control", "set num_threads=1"]
    for code in CODE_MAP:
        lines += [f"alterparam code = {code}", "reset", "save v(vctrl)", "tran 10p 0.5n 0 10p",
                  f"meas tran v_{code} find v(vctrl) at=0.5n", f"echo \"vctrl_{code} = $&v_{code}\"", "destroy all"]
    lines += [".endc", ".end"]
    text = ngspice(folder, "code_map", lines)
    table = np.array([value(text, f"vctrl_{code}") for code in CODE_MAP])
    if np.any(np.diff(table) <= 0):
        raise NoiseError(f"vctrl does not rise with the code: {table.tolist()}")
    return np.array(CODE_MAP, dtype=float), table


def find_operating_point(folder, corner, codes, vctrls, log):
    """Band and DAC code nearest 800 MHz. The period is close to linear in the switched capacitance
    (31 - band) at one vctrl, so two bands predict the band; three codes in it then give the code."""
    vdd = corner["vdd"]
    mid = float(np.interp(128, codes, vctrls))
    runs = [(f"band{band}", {"vring": mid, **band_levels(band, vdd)}) for band in BAND_PROBES]
    measured = transient_runs(folder, corner, "bands", BAND_PROBES[0], mid, runs, SEARCH_RUN, SLOWEST_HZ)
    (b1, f1), (b2, f2) = [(band, measured[f"band{band}"][0]) for band in BAND_PROBES]
    log(f"code 128: {f1 / 1e6:.2f} MHz in band {b1}, {f2 / 1e6:.2f} MHz in band {b2}")
    slope = (1 / f2 - 1 / f1) / (b2 - b1)
    if slope >= 0:
        raise NoiseError("the ring does not slow down as bank capacitors are switched in")
    band = int(round(b1 + (1 / F_TARGET - 1 / f1) / slope))
    tried = set()
    for _ in range(3):
        band = min(31, max(0, band))
        if band in tried:
            break
        tried.add(band)
        levels = [float(np.interp(code, codes, vctrls)) for code in CODE_PROBES]
        runs = [(f"code{code}", {"vring": level, **band_levels(band, vdd)}) for code, level in zip(CODE_PROBES, levels)]
        measured = transient_runs(folder, corner, f"codes_band{band}", band, levels[0], runs, SEARCH_RUN, SLOWEST_HZ)
        found = [measured[f"code{code}"][0] for code in CODE_PROBES]
        log(f"band {band}: " + ", ".join(f"{f / 1e6:.2f} MHz at code {code}" for code, f in zip(CODE_PROBES, found)))
        if np.any(np.diff(found) <= 0):
            raise NoiseError(f"band {band} does not speed up with the code")
        vctrl = quadratic_root(levels, found, F_TARGET)
        code = float(np.interp(vctrl, vctrls, codes))
        if 16 <= code <= 240:
            code = int(round(code))
            return band, code, float(np.interp(code, codes, vctrls))
        band += 1 if code > 240 else -1
    raise NoiseError(f"no band puts {F_TARGET / 1e6:.0f} MHz between codes 16 and 240")


def quadratic_root(x, y, target):
    """x where the parabola through three rising points (x, y) reaches target, within or just beyond them."""
    a, b, c = np.polyfit(x, y, 2)
    roots = np.roots([a, b, c - target])
    real = [float(r.real) for r in roots if abs(r.imag) < 1e-12]
    span = x[-1] - x[0]
    near = [r for r in real if x[0] - span <= r <= x[-1] + span]
    if not near:
        raise NoiseError(f"no vctrl reaches {target:g} near {x[0]:g} to {x[-1]:g}")
    return min(near, key=lambda r: abs(r - float(np.interp(target, y, x))))


def sensitivity(folder, corner, band, vctrl, log):
    """Frequency at the operating point, and df/dvbp and df/dvbn from a small current drawn from each node."""
    levels = band_levels(band, corner["vdd"])
    runs = [("base", {"vring": vctrl, **levels}), ("p", {"ipp": PERTURB_A}), ("n", {"ipp": 0, "ipn": PERTURB_A})]
    measured = transient_runs(folder, corner, "sensitivity", band, vctrl, runs, SENSITIVITY_RUN, 0.9 * F_TARGET)
    kp, kn = solve_sensitivity([(measured["p"], measured["base"]), (measured["n"], measured["base"])])
    log(f"band {band}: {measured['base'][0] / 1e6:.3f} MHz at vctrl {vctrl:.4f} V; df/dvbp = {kp / 1e6:.1f} MHz/V, "
        f"df/dvbn = {kn / 1e6:.1f} MHz/V")
    return measured["base"], kp, kn


def tuning_noise(folder, corner, band, code, kp, kn):
    """.noise of the tuning path at the operating point, read as the ring's frequency noise through the
    sensitivities to the two starving gate voltages."""
    lines = head("tuning path noise", corner, "path.spice", {"band": band, "code": code})
    lines += ["* spare input for .noise", "vin in 0 dc 0 ac 1", "rin in 0 1k",
              "* frequency deviation in Hz, a weighted sum of the gate voltages",
              f"efreq freq 0 poly(2) xvco.vbp 0 xvco.vbn 0 0 {kp:.8e} {kn:.8e}",
              ".control", "set num_threads=1", "set filetype=binary", "op",
              "let vc = v(vctrl)", "echo \"vctrl_op = $&vc\"",
              f"noise v(freq) vin {NOISE_SWEEP}", "setplot previous", "write tuning_noise.raw", ".endc", ".end"]
    text = ngspice(folder, "tuning_noise", lines)
    names, data = read_raw(folder / "tuning_noise.raw")
    return value(text, "vctrl_op"), names, data


def kick_source(times, charge):
    height = charge / (KICK_WIDTH - KICK_EDGE)
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start, 0.0), (start + KICK_EDGE, height), (start + KICK_WIDTH - KICK_EDGE, height), (start + KICK_WIDTH, 0.0)]
    return "ikick 0 xvco.p1 pwl(" + " ".join(f"{t:.6e} {i:.6g}" for t, i in points) + ")"


def isf_run(folder, corner, band, vctrl, frequency):
    """One transient with KICKS charge kicks into p1, each a different share of a period later than the
    last, KICK_SPACING periods apart; returns the times of the kicks' centres and the waveforms."""
    period = 1 / frequency
    kick_times = [ISF_SETTLE + k * KICK_SPACING * period + (k / KICKS) * period for k in range(KICKS)]
    stop = kick_times[-1] + (KICK_SPACING + 1) * period
    lines = head("impulse sensitivity", corner, "ring.spice", {"band": band, "vctrl": vctrl})
    lines += ["istart 0 xvco.p1 pwl(0 0 10p 200u 60p 200u 70p 0)", kick_source(kick_times, KICK_CHARGE),
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {ISF_STEP:.3g} {stop:.5e} 0 {ISF_STEP:.3g}",
              "wrdata isf_wave.txt v(ring_out) v(xvco.p1) v(xvco.p2) v(xvco.p3)", ".endc", ".end"]
    ngspice(folder, "isf", lines)
    try:
        wave = np.loadtxt(folder / "isf_wave.txt", skiprows=1)
    except (OSError, ValueError) as error:
        raise NoiseError(f"cannot read the impulse sensitivity waveform: {error}") from None
    if wave.ndim != 2 or wave.shape[1] != 5:
        raise NoiseError("the impulse sensitivity waveform has the wrong columns")
    return np.array(kick_times) + KICK_WIDTH / 2, wave


def ring_noise(folder, corner, band, vctrl, levels):
    """Noise current into p1 from the ring's own devices with p1, p2 and p3 held at each sampled point of
    the cycle, and the small-signal capacitance at p1 there."""
    lines = head("ring device noise over the cycle", corner, "ring.spice", {"band": band, "vctrl": vctrl})
    lines += ["vh1 xvco.p1 0 dc 0 ac 1", "vh2 xvco.p2 0 dc 0", "vh3 xvco.p3 0 dc 0",
              "* current into p1, in volts for .noise", "hsense sense 0 vh1 1",
              "* spare input for .noise", "vin in 0 dc 0 ac 1", "rin in 0 1k",
              ".control", "set num_threads=1", "set filetype=binary"]
    for k, (p1, p2, p3) in enumerate(levels):
        lines += [f"alter vh1 dc = {p1:.6f}", f"alter vh2 dc = {p2:.6f}", f"alter vh3 dc = {p3:.6f}",
                  f"noise v(sense) vin {HOLD_SWEEP}", "setplot previous", f"write hold_{k}.raw",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let cap = -imag(i(vh1))/(2*pi*{CAP_FREQUENCY:g})", f"echo \"cap_{k} = $&cap\"", "destroy all"]
    lines += [".endc", ".end"]
    text = ngspice(folder, "ring_noise", lines)
    capacitance = np.array([value(text, f"cap_{k}") for k in range(len(levels))])
    white, flicker = {}, {}
    for k in range(len(levels)):
        names, data = read_raw(folder / f"hold_{k}.raw")
        frequency, _ = spectrum(names, data)
        for device, power in power_by_device(names, data).items():
            if source_of(device) != "ring":
                continue
            w, f = fit_white_flicker(frequency, power)
            white.setdefault(device, []).append(w)
            flicker.setdefault(device, []).append(f)
    if not white:
        raise NoiseError("no ring device shows in the held-node noise")
    return capacitance, white, flicker


def corner_fields(corner):
    """header, netlist, vdd and name of a corner given as a dict or as an object with those attributes."""
    fields = {}
    for key in ("header", "netlist", "vdd", "name"):
        if isinstance(corner, dict) and key in corner:
            fields[key] = corner[key]
        elif not isinstance(corner, (dict, str)) and hasattr(corner, key):
            fields[key] = getattr(corner, key)
        else:
            raise NoiseError(f"the corner must give header, netlist, vdd and name; {key} is missing from {type(corner).__name__} {corner!r:.80}")
    try:
        fields["vdd"] = float(fields["vdd"])
    except (TypeError, ValueError):
        raise NoiseError(f"the corner's vdd is not a number: {fields['vdd']!r}") from None
    for key in ("header", "netlist"):
        if not pathlib.Path(fields[key]).is_file():
            raise NoiseError(f"the corner's {key} {fields[key]} is not a file")
    return fields


def noise_keys(corner, folder):
    """Noise keys of the block parameter file at the corner, as strings, from ngspice runs in a folder
    of their own under folder."""
    global extracted_ring
    corner = corner_fields(corner)
    extracted_ring = extracted_ring_devices(pathlib.Path(corner["netlist"]).read_text(errors="replace"))
    folder = pathlib.Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    # Without signoff's start-up file (ngbehavior=hsa among others) ngspice reads the kit's netlists
    # differently, and the ring ran 7% fast at tt in such a run.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise NoiseError("SPICE_USERINIT_DIR is not set: run the noise bench through signoff, which supplies ngspice's start-up file")

    def log(message):
        print(f"# noise: {message}", flush=True)

    vdd = corner["vdd"]

    codes, vctrls = code_map(folder, corner)
    band, code, vctrl = find_operating_point(folder, corner, codes, vctrls, log)
    base, kp, kn = sensitivity(folder, corner, band, vctrl, log)
    f_op = base[0]
    if abs(f_op / F_TARGET - 1) > 0.01:
        raise NoiseError(f"band {band}, code {code} runs at {f_op / 1e6:.2f} MHz, over 1% from {F_TARGET / 1e6:.0f} MHz")

    # tuning path
    vctrl_op, names, data = tuning_noise(folder, corner, band, code, kp, kn)
    if abs(vctrl_op - vctrl) > 2e-3:
        raise NoiseError(f"vctrl at code {code} is {vctrl_op:.4f} V against {vctrl:.4f} V interpolated")
    frequency, groups = by_source(names, data)
    _, total = spectrum(names, data)
    other = groups.pop("other", np.zeros_like(total))
    if np.max(other / total) > 0.01:
        raise NoiseError("devices outside the tuning path give over 1% of its noise")
    fits = {}
    for source in SOURCES[1:]:
        if source not in groups:
            raise NoiseError(f"no device of {source} shows in the tuning path's noise")
        fits[source] = fit_white_flicker(frequency, groups[source])
        log(f"{source}: white {fits[source][0]:.4g} Hz^2/Hz, flicker {fits[source][1]:.4g} Hz^3/Hz, "
            f"worst fit error {100 * fit_error(frequency, groups[source], *fits[source]):.0f}%")

    # the ring
    kick_times, wave = isf_run(folder, corner, band, vctrl, f_op)
    edges = rising_edges(wave[:, 0], wave[:, 1], vdd / 2)
    edges = edges[edges > ISF_FIRST_EDGE]
    period, shifts, phases, residual = kick_shifts(edges, kick_times)
    if residual > 0.1 * np.sqrt(np.mean(shifts ** 2)):
        raise NoiseError(f"the edges fit their stretches to {residual * 1e15:.1f} fs rms, too coarse for "
                         f"kick shifts of {np.sqrt(np.mean(shifts ** 2)) * 1e15:.1f} fs rms")
    before = edges[edges < kick_times[0] - 1.2 * period]
    if len(before) < 3:
        raise NoiseError("too few settled edges before the first kick")
    sample_times = before[-1] + phases * period
    levels = [tuple(np.interp(t, wave[:, 0], wave[:, column]) for column in (2, 3, 4)) for t in sample_times]
    capacitance, white_a2, flicker_a2 = ring_noise(folder, corner, band, vctrl, levels)
    q_max = float(np.mean(capacitance)) * vdd
    gamma = isf_samples(shifts, period, KICK_CHARGE, q_max)
    gamma_rms, gamma_dc = gamma_figures(phases, gamma)
    fits["ring"] = ring_frequency_noise(phases, gamma, white_a2, flicker_a2, q_max)
    log(f"ring: Gamma_rms {gamma_rms:.4f}, Gamma_dc {gamma_dc:.4f}, q_max {q_max * 1e15:.1f} fC "
        f"(C at p1 {np.mean(capacitance) * 1e15:.1f} fF times vdd), edge fit {residual * 1e15:.2f} fs rms")

    # referred to 800 MHz: frequency noise scales with the square of the carrier
    scale = (F_TARGET / f_op) ** 2
    keys = {"noise_fosc_mhz": f"{F_TARGET / 1e6:g}", "noise_sources": " ".join(SOURCES)}
    for source in SOURCES:
        white, flicker = fits[source]
        keys[f"noise_white_hz2_{source}"] = f"{white * scale:.6g}"
        keys[f"noise_flicker_hz3_{source}"] = f"{flicker * scale:.6g}"
    keys["detector_noise_ps"] = f"{DETECTOR_NOISE_PS:g}"

    figures = {"noise_band": band, "noise_code": code, "noise_vctrl_v": f"{vctrl_op:.4f}",
               "noise_f_mhz": f"{f_op / 1e6:.4f}", "noise_dfdvbp_mhz_per_v": f"{kp / 1e6:.2f}",
               "noise_dfdvbn_mhz_per_v": f"{kn / 1e6:.2f}", "noise_gamma_rms": f"{gamma_rms:.4f}",
               "noise_gamma_dc": f"{gamma_dc:.4f}", "noise_q_max_fc": f"{q_max * 1e15:.1f}",
               "noise_edge_fit_fs": f"{residual * 1e15:.2f}"}
    for source in SOURCES[1:]:
        figures[f"noise_fit_error_pct_{source}"] = f"{100 * fit_error(frequency, groups[source], *fits[source]):.0f}"
    figures["noise_minutes"] = f"{(time.time() - started) / 60:.2f}"
    with open(folder / "noise_figures.txt", "w") as out:
        out.write(f"# supporting figures of the noise run at {corner.get('name', '?')}; estimates from .noise and the ring's ISF\n")
        out.writelines(f"{key} = {text}\n" for key, text in figures.items())
    with open(folder / "isf.csv", "w") as out:
        out.write("phase,gamma\n")
        out.writelines(f"{x:.5f},{g:.6f}\n" for x, g in sorted(zip(phases, gamma)))
    return keys


def main():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"run it through signoff or set {', '.join(missing)}")
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": float(os.environ["SIGNOFF_VDD"]), "name": os.environ.get("SIGNOFF_CORNER", "?")}
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    keys = noise_keys(corner, folder)
    for key, text in keys.items():
        print(f"{key} = {text}")
    print((folder / "noise" / "noise_figures.txt").read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
