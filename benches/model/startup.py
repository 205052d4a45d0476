"""The tuning path's start-up from en: the ring's frequency against time while the bias settles."""

import math

import numpy as np

from blocks import MeasureError, code_drivers, crossings, head, ngspice, read_wave, register_hold, ring_path, tuning_path
from ring import band_levels, ring_result

# The sequencer counts the ring at band_search's reset band with the code at 128 while it waits for
# the bias, so the start-up is measured there, from en with the supply up, as the logic starts it.
BAND = 16
CODE = 128
EN_AT = 20e-9
RUN_US = 10
# The starving lines must move less than SETTLED_V over the run's last TAIL, or its end is no
# settled reference.
TAIL = 2e-6
SETTLED_V = 2e-3
# sample times after en; the run's end is the settled point
TIMES_US = (0.4, 0.6, 0.8, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0)
LINES = ("xvco.vbp", "xvco.vbn")
PERIODS = 4
SETTLE = 4
# the ring may run this much faster or slower than the guess and still be counted
MARGIN = 1.3
FEWEST_STEPS = 40


def held_deck(corner, band=BAND, code=CODE):
    """Bias, DAC, filter and VCO from en, with the ring held by a source on p1 and the DAC's register
    held at the code with the reference stopped high. The ring's state hardly reaches its starving
    lines (vbp, vbn): the ring on the held run's settled lines runs 0.42% under the table's at tt. The
    run's time step then follows the start-up alone; a clocked register made it forty times slower."""
    supply = corner.vdd
    bands = [f"band{bit}" for bit in (4, 3, 2, 1, 0)]
    lines = head(corner, "tuning path start-up from en, ring held", supply)
    lines += [f".param code={code}", f"vclk ref_clk 0 {supply:.6g}"] + code_drivers(supply)
    lines += [f"ven en_src 0 pwl(0 0 {EN_AT:.4e} 0 {EN_AT + 50e-12:.4e} {supply:.6g})",
              "xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2"]
    lines += [f"vb{bit} band{bit} 0 {level}" for bit, level in zip((4, 3, 2, 1, 0), band_levels(band, supply))]
    for line in tuning_path(bands):
        if line.startswith("xbias "):
            line = line.replace("xbias vdd 0 vdd ", "xbias vdd 0 en ")
        lines.append(line)
    lines += ["vhold xvco.p1 0 0"] + register_hold("", supply)
    names = " ".join(f"v({node})" for node in LINES)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
              f"tran 2n {EN_AT + RUN_US * 1e-6:.4e} 0 10n", f"wrdata startup_held.txt {names} v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_levels(time, lines, times_us=TIMES_US, en=EN_AT, tail=TAIL, settled=SETTLED_V):
    """[vbp, vbn] at each time after en, then at the run's end."""
    times = [at * 1e-6 for at in times_us]
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the start-up run's time does not rise")
    if time[-1] - en < max(times) or time[-1] - tail < en + max(times):
        raise MeasureError("the start-up run ends before its last sample time and settled tail")
    levels = []
    last = time >= time[-1] - tail
    for line in lines:
        line = np.asarray(line, dtype=float)
        if line.shape != time.shape or not np.all(np.isfinite(line)):
            raise MeasureError("a start-up line is not a finite wave on the run's time")
        moved = float(np.max(line[last]) - np.min(line[last]))
        if moved > settled:
            raise MeasureError(f"a starving line still moves {moved * 1e3:.2f} mV over the start-up run's last "
                               f"{tail * 1e6:g} us, so the run's end is not settled")
        levels.append([float(np.interp(en + at, time, line)) for at in times] + [float(line[-1])])
    return [list(point) for point in zip(*levels)]


def ring_deck(corner, points, guess_hz, tag, band=BAND):
    """The tuning path's ring (bias and VCO, vctrl held) with vbp and vbn forced to each point's levels."""
    supply = corner.vdd
    bands = [f"band{bit}" for bit in (4, 3, 2, 1, 0)]
    lines = head(corner, "ring on the starving lines' levels during start-up", supply)
    lines += [".param vc=0.9 kick=0.8 fp=0 fn=0"]
    lines += [f"vb{bit} band{bit} 0 {level}" for bit, level in zip((4, 3, 2, 1, 0), band_levels(band, supply))]
    lines += ring_path(bands) + ["vfp xvco.vbp 0 {fp}", "vfn xvco.vbn 0 {fn}", ".ic v(xvco.p1)={kick}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    step = 1 / (45 * guess_hz * MARGIN)
    stop = (SETTLE + PERIODS + 1.5) * MARGIN / guess_hz
    for index, (vbp, vbn) in enumerate(points):
        lines += [f"alterparam fp = {vbp:.7g}", f"alterparam fn = {vbn:.7g}", "reset", "op",
                  "let kick_level = v(xvco.p1) - 0.05", 'set kick_text = "$&kick_level"', "destroy all",
                  "alterparam kick = $kick_text", "reset", "save v(xvco.p1) v(vctrl)",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {tag}_{index}.txt v(xvco.p1) v(vctrl)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios(frequencies):
    """Each frequency over the last one, the settled ring's. A ring that did not oscillate reads 0."""
    if len(frequencies) < 2 or not all(f is not None and math.isfinite(f) and f >= 0 for f in frequencies):
        raise MeasureError(f"the start-up ring frequencies are missing or negative: {frequencies}")
    if not frequencies[-1] > 0:
        raise MeasureError("the settled ring does not oscillate")
    return [f / frequencies[-1] for f in frequencies]


def measure(corner, guess_hz, band=BAND):
    """The times after en (us) and the ring's frequency over its settled one at each, ending on the
    settled point at 1, and the settled frequency (Hz). A ring run with too few periods or steps is
    taken again once, guessed from what it showed. Fewer than three edges in the first run (about
    twelve periods of the settled ring) read as a ring that has not started, at 0."""
    ngspice(corner.folder, "startup_held", held_deck(corner, band))
    names = [f"v({node})" for node in LINES]
    time, columns = read_wave(corner.folder / "startup_held.txt", names)
    points = line_levels(time, [columns[name] for name in names])
    frequencies = [None] * len(points)
    guesses = [guess_hz] * len(points)
    for attempt in range(2):
        for guess in sorted({guesses[index] for index, f in enumerate(frequencies) if f is None}):
            group = [index for index, f in enumerate(frequencies) if f is None and guesses[index] == guess]
            tag = f"startup_ring{attempt}_{group[0]}"
            ngspice(corner.folder, tag, ring_deck(corner, [points[index] for index in group], guess, tag, band))
            for slot, index in enumerate(group):
                wave_time, wave = read_wave(corner.folder / f"{tag}_{slot}.txt", ["v(xvco.p1)", "v(vctrl)"])
                result = ring_result(wave_time, wave["v(xvco.p1)"], wave["v(vctrl)"], corner.vdd, PERIODS, SETTLE)
                if result and result.steps_per_period >= FEWEST_STEPS:
                    frequencies[index] = result.hz
                    continue
                edges = crossings(wave_time, wave["v(xvco.p1)"], corner.vdd / 2)
                if len(edges) < 3 and attempt == 0 and index < len(TIMES_US):
                    frequencies[index] = 0.0
                elif len(edges) < 3:
                    raise MeasureError(f"the start-up ring run {tag}_{slot} gave {len(edges)} edges")
                else:
                    guesses[index] = (len(edges) - 1) / (edges[-1] - edges[0])
    if any(f is None for f in frequencies):
        raise MeasureError("start-up ring runs missed their periods or steps twice")
    return list(TIMES_US) + [RUN_US], ratios(frequencies), frequencies[-1]


def settled_after(times_us, ratios, band):
    """The first sample time after which every ratio stays within band of 1."""
    if len(times_us) != len(ratios) or not ratios:
        raise MeasureError("the start-up table's times and ratios differ in length")
    outside = [index for index, ratio in enumerate(ratios) if abs(ratio - 1) > band]
    return times_us[outside[-1] + 1] if outside else times_us[0]
