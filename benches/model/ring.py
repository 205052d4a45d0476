"""Ring frequency on the loop's own tuning path, band prediction and lock points."""

import dataclasses

import numpy as np

from blocks import MeasureError, code_drivers, crossings, head, ngspice, read_wave, reference, register_state, ring_path

# The ring starts from p1 held KICK volts under its metastable level. Its period then settles within
# about 0.03% after six periods (the starving bias lines move while the swing builds up), so the lock
# points count their periods from the sixth rising edge on. The table runs start counting at the
# fourth, where the extracted ring at tt sat within 0.02% of the sixth, well inside the table's own
# prediction error. The edges are taken on p1 rather than on
# ring_out: the starved node's slow edge spans many time steps, where ring_out's buffered edge spans
# one or two, and its crossings scatter five times less. The time step is set for about 50 steps a
# period once ngspice's own breakpoints at the edges are added.
KICK = 0.05
SETTLE_PERIODS = 6
STEPS_PER_PERIOD = 45
# fewest steps a counted period may have before a run is taken again
FEWEST_STEPS = 40


@dataclasses.dataclass
class RingRun:
    band: int
    code: int
    guess_hz: float
    periods: int = 4
    # the run still counts its periods if the ring is this much slower than the guess
    slower: float = 1.08
    # and still has STEPS_PER_PERIOD steps a period if it is this much faster
    faster: float = 1.03
    # vctrl that the DAC gives at the code (V); None only in the joined run, where the DAC drives it
    vctrl_v: float = None
    settle: int = SETTLE_PERIODS

    @property
    def name(self):
        return f"b{self.band}_c{self.code}"

    @property
    def step(self):
        return 1 / (STEPS_PER_PERIOD * self.guess_hz * self.faster)

    @property
    def stop(self):
        return (self.settle + self.periods + 1.5) * self.slower / self.guess_hz


@dataclasses.dataclass
class RingResult:
    hz: float
    vctrl_v: float
    steps_per_period: float


def band_levels(band, supply):
    return [f"{supply if band >> bit & 1 else 0:.6g}" for bit in (4, 3, 2, 1, 0)]


def ring_deck(corner, supply, runs, tag, joined=False):
    """One ngspice session for several runs. Each vctrl level gets its own operating point and kick,
    and the bands at a level change by alter, which needs no reset of the netlist. The tuning path's
    ring runs hold vctrl with a source at the DAC's level for the code, which halves the devices that
    every time step evaluates; joined runs the joined blocks with the DAC at the code, the divider at
    N = 20 and the detector in place of the tuning path."""
    lines = head(corner, f"ring frequency at {supply:.4g} V", supply, joined)
    bands = " ".join(f"band{bit}" for bit in (4, 3, 2, 1, 0))
    lines += [f"vb{bit} band{bit} 0 dc 0" for bit in (4, 3, 2, 1, 0)]
    if joined:
        lines += [".param code=0 kick=0.8"] + reference(supply) + code_drivers(supply)
        n_levels = " ".join("vdd" if 20 >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0))
        lines += [f"xpll vdd 0 vdd ref_clk code7 code6 code5 code4 code3 code2 code1 code0 {bands} {n_levels} early clk_out pll_analog",
                  "xtree clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                  "xlogic early 0 0 vdd vdd early_b sky130_fd_sc_hd__inv_1"]
        lines += register_state("xpll.", supply)
        level_of, setting = (lambda run: run.code), "code"
    else:
        if any(run.vctrl_v is None for run in runs):
            raise MeasureError(f"session {tag}: a ring run of the tuning path has no vctrl")
        lines += [".param vc=0 kick=0.8"] + ring_path(bands.split())
        level_of, setting = (lambda run: round(run.vctrl_v, 7)), "vc"
    path = "xpll." if joined else ""
    lines += [f".ic v({path}xvco.p1)={{kick}}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit"]
    for level in dict.fromkeys(level_of(run) for run in runs):
        lines += [f"alterparam {setting} = {level}", "reset", "op", f"let kick_level = v({path}xvco.p1) - {KICK}",
                  'set kick_text = "$&kick_level"', "destroy all", "alterparam kick = $kick_text", "reset"]
        for run in (run for run in runs if level_of(run) == level):
            for bit, band_level in zip((4, 3, 2, 1, 0), band_levels(run.band, supply)):
                lines.append(f"alter vb{bit} dc = {band_level}")
            lines += [f"save v({path}xvco.p1) v({path}vctrl)", f"tran {run.step:.4e} {run.stop:.4e} 0 {run.step:.4e}",
                      f"wrdata {tag}_{run.name}.txt v({path}xvco.p1) v({path}vctrl)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_result(time, node, vctrl, supply, periods, settle=SETTLE_PERIODS):
    """Frequency over the counted periods after the settling ones, the mean vctrl over them, and
    the steps a period. None when the run has too few periods."""
    edges = crossings(time, node, supply / 2)
    if len(edges) < settle + periods + 1:
        return None
    start, end = edges[settle], edges[settle + periods]
    inside = (time >= start) & (time <= end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.interp(grid, time, vctrl)
    mean = float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start))
    return RingResult(periods / (end - start), mean, (np.count_nonzero(inside) + 1) / periods)


def measure_rings(corner, supply, runs, tag, joined=False):
    """Runs every ring run in one session; a run with too few periods or steps is run again once,
    guessed from what it showed."""
    pending = list(runs)
    results = {}
    for attempt in range(2):
        if not pending:
            break
        session = f"{tag}_{attempt}" if attempt else tag
        ngspice(corner.folder, session, ring_deck(corner, supply, pending, session, joined))
        names = ["v(xpll.xvco.p1)", "v(xpll.vctrl)"] if joined else ["v(xvco.p1)", "v(vctrl)"]
        again = []
        for run in pending:
            time, columns = read_wave(corner.folder / f"{session}_{run.name}.txt", names)
            result = ring_result(time, columns[names[0]], columns[names[1]], supply, run.periods, run.settle)
            if result and result.steps_per_period >= FEWEST_STEPS:
                results[(run.band, run.code)] = result
                continue
            edges = crossings(time, columns[names[0]], supply / 2)
            if len(edges) < 3:
                raise MeasureError(f"the ring gave {len(edges)} edges in run {session}_{run.name}: it does not oscillate")
            shown = (len(edges) - 1) / (edges[-1] - edges[0])
            again.append(dataclasses.replace(run, guess_hz=shown, slower=1.08, faster=1.03))
        pending = again
    if pending:
        raise MeasureError(f"ring runs {', '.join(run.name for run in pending)} at {supply:.4g} V missed their "
                           "periods or steps twice")
    return results


# band prediction

def nearest_bands(measured, band):
    """The two measured bands nearest a band, the lower first on a tie (as the model takes them)."""
    if len(measured) < 2:
        raise MeasureError("a prediction needs two measured bands")
    ordered = sorted(measured, key=lambda one: (abs(one - band), one))
    return ordered[0], ordered[1]


def predict_band(table, band):
    """Frequencies of a band from the two nearest measured bands ({band: [Hz on the grid]}), with the
    period linear in the switched capacitance (31 - band) at each grid point."""
    if band in table:
        return list(table[band])
    first, second = nearest_bands(list(table), band)
    weight = (band - first) / (second - first)
    predicted = []
    for f_first, f_second in zip(table[first], table[second]):
        period = (1 - weight) / f_first + weight / f_second
        if not period > 0:
            raise MeasureError(f"band {band}: the predicted period is not positive")
        predicted.append(1 / period)
    return predicted


def prediction_error_pct(table, band, measured):
    """Worst error (%, signed, of the larger magnitude) of the prediction against a band's measurement."""
    if band in table:
        raise MeasureError(f"band {band} is one of the bands that predict it")
    predicted = predict_band(table, band)
    if len(predicted) != len(measured):
        raise MeasureError("the check band and the table have different grids")
    errors = [100 * (guess / actual - 1) for guess, actual in zip(predicted, measured)]
    return max(errors, key=abs)


def interpolate(grid, values, at):
    """Linear on the grid, and linear beyond its ends from the two end points."""
    grid = list(grid)
    upper = min(max(int(np.searchsorted(grid, at, side="right")), 1), len(grid) - 1)
    lower = upper - 1
    slope = (values[upper] - values[lower]) / (grid[upper] - grid[lower])
    return values[lower] + slope * (at - grid[lower])


def nearest_band(table, vctrl_grid, vctrl, target_hz, known=None):
    """The band whose frequency at vctrl is nearest the target, over all 32, and its frequency.
    known holds bands measured at that vctrl alone ({band: Hz}), which replace their prediction."""
    best = None
    for band in range(32):
        if known and band in known:
            frequency = known[band]
        else:
            frequency = interpolate(vctrl_grid, predict_band(table, band), vctrl)
        if best is None or abs(frequency - target_hz) < abs(best[1] - target_hz):
            best = (band, frequency)
    return best


# lock points

def fractional_code(lower, f_lower, f_upper, target_hz):
    """The code between lower and lower + 1 at which the frequency is the target, linear in between."""
    if not f_upper > f_lower:
        raise MeasureError(f"code {lower + 1} is not faster than code {lower} ({f_upper:.6g} against {f_lower:.6g} Hz)")
    return lower + (target_hz - f_lower) / (f_upper - f_lower)


def nkt_ps(n, f_lower, f_upper):
    """N times the ring period's shortening for one code up, in ps."""
    if not (f_lower > 0 and f_upper > 0):
        raise MeasureError("a lock point needs two positive frequencies")
    return n * (1 / f_lower - 1 / f_upper) * 1e12
