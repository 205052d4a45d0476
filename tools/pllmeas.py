#!/usr/bin/python3
"""Phase error, reference spur and supply power of a closed-loop ngspice run."""

import argparse
import math
import sys
import warnings

import numpy as np

# A clock with no TIE at all has no spur, and log10(0) would print -inf.
SPUR_FLOOR_DBC = -200.0


class MeasureError(Exception):
    pass


# Waveform file

def read_wave(path, names):
    """Time and the named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            if not header:
                raise MeasureError(f"{path}: empty file")
            if header[0].lower() != "time":
                raise MeasureError(f"{path}: first column is {header[0]!r}, not time "
                                   "(write it with wr_singlescale and wr_vecnames)")
            try:
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore", UserWarning)
                    data = np.loadtxt(stream, dtype=float, ndmin=2)
            except ValueError as error:
                raise MeasureError(f"{path}: garbled data ({error})") from None
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns of data under {len(header)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time runs backwards after data row {row + 1}")

    lowered = [name.lower() for name in header]
    columns = {}
    for name in names:
        hits = [index for index, column in enumerate(lowered) if column == name.lower()]
        if not hits:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(header[1:])})")
        if len(hits) > 1:
            raise MeasureError(f"{path}: column {name!r} appears {len(hits)} times")
        columns[name] = data[:, hits[0]]
    return time, columns


# Edges

def rising_edges(time, voltage, vdd):
    """Rising crossings of vdd/2, linearly interpolated between time points."""
    threshold = 0.5 * vdd
    rearm = 0.4 * vdd

    # A crossing counts only if the signal fell below 40% of vdd since the
    # previous one, so ringing around vdd/2 never gives a second edge.
    crossing = np.flatnonzero((voltage[:-1] < threshold) & (voltage[1:] >= threshold))
    below = np.where(voltage < rearm, np.arange(voltage.size), -1)
    last_below = np.maximum.accumulate(below)[crossing]
    previous = np.concatenate(([-1], crossing[:-1]))
    crossing = crossing[last_below > previous]

    before, after = crossing, crossing + 1
    fraction = (threshold - voltage[before]) / (voltage[after] - voltage[before])
    return time[before] + fraction * (time[after] - time[before])


def phase_errors(ref_edges, div_edges, fref):
    """t_div - t_ref to the nearest divider edge, NaN where none is within half a period."""
    errors = np.full(ref_edges.size, np.nan)
    if div_edges.size == 0:
        return errors
    right = np.clip(np.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    left = np.clip(right - 1, 0, div_edges.size - 1)
    late = div_edges[right] - ref_edges
    early = div_edges[left] - ref_edges
    nearest = np.where(np.abs(early) < np.abs(late), early, late)
    found = np.abs(nearest) <= 0.5 / fref
    errors[found] = nearest[found]
    return errors


# Figures

def lock_error(errors, hold):
    """Largest |error| over the last hold entries."""
    if errors.size < hold:
        raise MeasureError(f"{errors.size} reference edges, need {hold}")
    return float(np.max(np.abs(errors[-hold:])))


def settle_cycles(errors, bound):
    """Reference cycles until |error| stays within bound for good."""
    outside = np.flatnonzero(~(np.abs(errors) <= bound))
    return int(outside[-1] + 1) if outside.size else 0


def spur_dbc(out_edges, fref, start, stop):
    """Reference spur on the output clock from its TIE over [start, stop), one sideband."""
    first = int(np.searchsorted(out_edges, start))
    edges = out_edges[first:]
    if edges.size < 3:
        raise MeasureError("too few output edges in the window")
    period_guess = float(np.median(np.diff(edges[:64])))
    if edges[0] - start > 1.5 * period_guess:
        raise MeasureError(f"no output edge from {start:.6e} s to {edges[0]:.6e} s")
    count = int(round((stop - start) / period_guess))
    if count < 2 * (stop - start) * fref:
        raise MeasureError(f"output clock at {1e-6 / period_guess:.1f} MHz is too slow to "
                           f"sample a {fref * 1e-6:g} MHz spur")
    if edges.size < count:
        raise MeasureError("output edges end before the window")
    edges = edges[:count]
    if np.max(np.diff(edges)) > 1.5 * period_guess:
        raise MeasureError("missing output edge in the window")

    # TIE against the least-squares line
    index = np.arange(count)
    relative = edges - edges[0]
    slope, offset = np.polyfit(index, relative, 1)
    tie = relative - (offset + slope * index)

    # The window holds an integer number of reference periods, so the
    # fref bin is clear of the line's residue and of the other harmonics.
    amplitude = 2.0 * abs(np.sum(tie * np.exp(-2j * math.pi * fref * relative))) / count
    deviation = 2.0 * math.pi * amplitude / slope
    if deviation / 2.0 <= 10.0 ** (SPUR_FLOOR_DBC / 20.0):
        return SPUR_FLOOR_DBC
    return 20.0 * math.log10(deviation / 2.0)


def supply_power(time, current, vdd, start, stop):
    """Mean power delivered by a supply over [start, stop) from its ngspice branch current.

    ngspice counts branch current into the positive node, so a source that
    delivers power reads negative. We average the signed current before
    taking the power, because the current can reverse briefly at clock edges
    and the mean of |i| would count that returned charge as drawn.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"power window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, current)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    mean = charge / (stop - start)
    if not mean < 0.0:
        raise MeasureError(f"supply current averages {mean * 1e3:+.4g} mA, but a source that "
                           "delivers power reads negative in ngspice (probe on the wrong "
                           "source or reversed)")
    return -vdd * mean


def rise_time(time, voltage, vdd, near):
    """10-90% rise time of the rising edge whose vdd/2 crossing is nearest to near."""
    middle = rising_edges(time, voltage, vdd)
    if middle.size == 0:
        raise MeasureError("no rising edge to time")
    centre = middle[np.argmin(np.abs(middle - near))]
    low = _crossings(time, voltage, 0.1 * vdd)
    high = _crossings(time, voltage, 0.9 * vdd)
    low, high = low[low <= centre], high[high >= centre]
    if not low.size or not high.size:
        raise MeasureError(f"the edge at {centre:.6e} s does not swing from 10% to 90% of the supply")
    return float(high[0] - low[-1])


def _crossings(time, voltage, level):
    index = np.flatnonzero((voltage[:-1] < level) & (voltage[1:] >= level))
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_level(time, voltage, vdd, at):
    """Logic level (0 or 1) of a node at the given times; a level between 20% and 80% of vdd fails."""
    at = np.atleast_1d(at)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    level = np.interp(at, time, voltage)
    unclear = np.flatnonzero((level > 0.2 * vdd) & (level < 0.8 * vdd))
    if unclear.size:
        raise MeasureError(f"no clean logic level at {at[unclear[0]]:.6e} s ({level[unclear[0]]:.3f} V)")
    return (level >= 0.8 * vdd).astype(int)


def sample_code(time, bits, vdd, at):
    """Codes from bit waveforms, most significant first, at the given times."""
    if not bits:
        raise MeasureError("no code bits")
    code = np.zeros(np.atleast_1d(at).size, dtype=int)
    for column in bits:
        code = 2 * code + sample_level(time, column, vdd, at)
    return code


# Ten-cycle transistor run

def ring_counts(ref_edges, ring_edges):
    """Ring edges in each cycle between successive edges of ref_edges (reference or divider edges)."""
    if ref_edges.size < 2:
        raise MeasureError("too few cycle edges to count")
    return np.diff(np.searchsorted(ring_edges, midway_bounds(ref_edges, ring_edges)))


def midway_bounds(edges, ring_edges):
    """The edges moved by one offset that puts them midway between ring edges, so a ring edge that
    falls right on a cycle edge is not counted in both cycles or in neither."""
    if edges.size < 1 or ring_edges.size < 3:
        raise MeasureError("too few cycle or ring edges to count")
    period = float(np.median(np.diff(ring_edges)))
    following = np.searchsorted(ring_edges, edges)
    if np.any(following >= ring_edges.size):
        raise MeasureError("the ring edges end before the last cycle edge")
    offset = float(np.median(ring_edges[following] - edges)) - period / 2
    bounds = edges + offset
    if ring_edges[0] > bounds[0] or ring_edges[-1] < bounds[-1]:
        raise MeasureError("the ring edges do not cover every cycle")
    return bounds


def divided_counts(div_edges, ring_edges, start, stop, n):
    """Ring edges in each divided period that starts with a divider edge in [start, stop) and ends on
    the next divider edge. Where the run ends inside the last period, that period is left out while
    it holds n ring edges or fewer, since its divider edge may still come, and counted with what it
    holds once it holds more."""
    div_edges = np.asarray(div_edges, dtype=float)
    ring_edges = np.asarray(ring_edges, dtype=float)
    first, last = np.searchsorted(div_edges, [start, stop])
    if last <= first:
        raise MeasureError(f"no divider edge from {start:.6e} to {stop:.6e} s")
    bounds = midway_bounds(div_edges[first:last + 1], ring_edges)
    counts = np.diff(np.searchsorted(ring_edges, bounds))
    if last >= div_edges.size:
        tail = ring_edges.size - int(np.searchsorted(ring_edges, bounds[-1]))
        if tail > n:
            counts = np.append(counts, tail)
    if not counts.size:
        raise MeasureError(f"no whole divided period from {start:.6e} s to the run's end")
    return counts


def phase_error_bound(errors, fref):
    """Largest |error| of the given reference edges. An edge with no divider edge within half a
    period counts as half a period, the most that can be told apart."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no phase error to bound")
    return float(np.max(np.where(np.isnan(errors), 0.5 / fref, np.abs(errors))))


def decision_sign_errors(decisions, errors, floor_s=5e-12):
    """Edges whose decision (1 for early) is not the sign of the measured error t_div - t_ref, judged
    where |error| exceeds floor_s. An edge with no divider edge near it (NaN) cannot be judged and
    counts as wrong."""
    decisions = np.asarray(decisions)
    errors = np.asarray(errors, dtype=float)
    if decisions.size != errors.size or not decisions.size:
        raise MeasureError(f"{decisions.size} decisions for {errors.size} phase errors; need one each")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("a decision is not 0 or 1")
    missing = np.isnan(errors)
    judged = ~missing & (np.abs(np.where(missing, 0.0, errors)) > floor_s)
    wrong = judged & ((decisions == 1) != (errors < 0))
    return [int(edge) for edge in np.flatnonzero(wrong | missing)]


def logic_codes(decisions, preset, beta, alpha, g_preset, step=0):
    """Codes of pll_core after each reference edge, bit-true, from the integral preset (8.16) and the
    detector's decisions (1 for early) taken at edges 1, 2, ...; edge 0 loads the preset. Returns the
    code of the decision taken and the code of the other one at each edge."""
    g_inv = 0xFFFF if g_preset <= 256 else (1 << 24) // g_preset
    alpha_step = (alpha * g_inv >> 12) & 0xFFFFF
    word_step = alpha_step + ((beta * g_inv >> 12) & 0xFFFFF)
    mask = {0: 0xFFFF, 2: 0x3FFFF}.get(step, 0x1FFFF)
    low_bits = 0xFC | (~mask >> 16 & 3)
    full = (1 << 24) - 1

    def modulate(word, last, before):
        target = (word + 2 * last - before) % (1 << 28)
        if target >> 27:
            code = 0
        elif target >> 24 & 7:
            code = 255
        else:
            code = target >> 16 & low_bits
        return code, target & mask

    integral = preset
    code, remainder = modulate(preset, 0, 0)
    last, before = remainder, 0
    taken, other = [code], [code]
    for early in decisions:
        if early not in (0, 1):
            raise MeasureError(f"decision {early!r} is not 0 or 1")
        outcomes = {}
        for decision in (0, 1):
            if decision:
                word = max(integral - word_step, 0)
                next_integral = max(integral - alpha_step, 0)
            else:
                word = min(integral + word_step, full)
                next_integral = min(integral + alpha_step, full)
            outcomes[decision] = (modulate(word, last, before), next_integral)
        (code, remainder), integral = outcomes[early]
        taken.append(code)
        other.append(outcomes[1 - early][0][0])
        last, before = remainder, last
    return np.array(taken), np.array(other)


def code_sign_errors(decisions, codes, preset, beta, alpha, g_preset, step=0):
    """Edges whose code is not the one the detector's decision leads to (edge 0 must hold the preset)."""
    if len(codes) != len(decisions) + 1:
        raise MeasureError(f"{len(codes)} codes for {len(decisions)} decisions; need one code more")
    taken, _ = logic_codes(decisions, preset, beta, alpha, g_preset, step)
    return [edge for edge, (seen, expected) in enumerate(zip(codes, taken)) if seen != expected]


def filtered_code(times, load_times, codes, start_code, poles_hz):
    """The code through the filter's two real poles (unity DC gain), for a DAC that takes each code
    at its load time and held start_code before."""
    first, second = 2 * math.pi * poles_hz[0], 2 * math.pi * poles_hz[1]
    if not (first > 0 and second > 0) or abs(first - second) < 1e-6 * second:
        raise MeasureError("the filter needs two distinct positive poles")
    level = np.full(np.size(times), float(start_code))
    previous = start_code
    for when, code in zip(load_times, codes):
        age = np.asarray(times) - when
        later = age > 0
        response = np.zeros_like(level)
        response[later] = 1 - (second * np.exp(-first * age[later]) - first * np.exp(-second * age[later])) / (second - first)
        level += (code - previous) * response
        previous = code
    return level


def period_sign_errors(div_edges, load_times, codes, start_code, poles_hz, nkt_s, start, stop, floor_s=3e-12):
    """Divided periods in [start, stop] that change against the code: the code through the filter's
    poles predicts each period's change (N*KT a code), and a change predicted at floor_s or more, and
    at a quarter of the largest at least, must come out with the same sign."""
    edges = div_edges[(div_edges >= start) & (div_edges <= stop)]
    if edges.size < 4:
        raise MeasureError("fewer than four divider edges in the window")
    if not nkt_s > 0:
        raise MeasureError("N*KT must be positive")
    means = []
    for left, right in zip(edges[:-1], edges[1:]):
        grid = np.linspace(left, right, 201)
        means.append(float(np.mean(filtered_code(grid, load_times, codes, start_code, poles_hz))))
    predicted = -nkt_s * np.diff(means)
    observed = np.diff(np.diff(edges))
    bound = max(floor_s, 0.25 * float(np.max(np.abs(predicted))))
    judged = np.abs(predicted) >= bound
    return [int(index) for index in np.flatnonzero(judged & (predicted * observed < 0))]


# Model comparison

def read_trajectory(path):
    """cycle and phase_error_ps columns of a model CSV."""
    try:
        with open(path) as stream:
            header = stream.readline().strip().split(",")
            rows = [line.strip() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if header[:2] != ["cycle", "phase_error_ps"]:
        raise MeasureError(f"{path}: header is {','.join(header)!r}, not cycle,phase_error_ps")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    cycles, errors = [], []
    for number, row in enumerate(rows, start=2):
        fields = row.split(",")
        try:
            cycles.append(int(fields[0]))
            errors.append(float(fields[1]))
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: line {number} is garbled") from None
    if not np.all(np.isfinite(errors)):
        raise MeasureError(f"{path}: non-finite phase error")
    return np.array(cycles), np.array(errors)


def trajectory_difference(cycles, errors, other_cycles, other_errors, from_cycle, to_cycle=None):
    """Largest |difference| of two phase-error trajectories over the cycles from from_cycle to
    to_cycle (both included, to the end without to_cycle); every such cycle of the first must be in
    the second."""
    cycles = np.asarray(cycles)
    judged = cycles >= from_cycle
    if to_cycle is not None:
        judged &= cycles <= to_cycle
    if not np.any(judged):
        raise MeasureError(f"no cycle from {from_cycle}" + (f" to {to_cycle}" if to_cycle is not None else " on"))
    other = aligned_trajectory(cycles[judged], other_cycles, other_errors)
    return float(np.max(np.abs(np.asarray(errors, dtype=float)[judged] - other)))


def aligned_trajectory(cycles, other_cycles, other_errors):
    """The second trajectory's errors at the given cycles, each of which it must hold once."""
    other_cycles = np.asarray(other_cycles)
    if len(set(other_cycles.tolist())) != other_cycles.size:
        raise MeasureError("a cycle appears twice in the second trajectory")
    lookup = dict(zip(other_cycles.tolist(), np.asarray(other_errors, dtype=float).tolist()))
    missing = [int(cycle) for cycle in np.asarray(cycles) if int(cycle) not in lookup]
    if missing:
        raise MeasureError(f"cycle {missing[0]} is missing from the second trajectory")
    return np.array([lookup[int(cycle)] for cycle in np.asarray(cycles)])


def settled_at(errors, band, stay):
    """First index from which |error| stays within band for stay entries in a row, or None."""
    errors = np.asarray(errors, dtype=float)
    if stay < 1 or not band > 0:
        raise MeasureError("the settling test needs a positive band and run length")
    inside = np.abs(errors) <= band
    run = 0
    for index, ok in enumerate(inside):
        run = run + 1 if ok else 0
        if run == stay:
            return index - stay + 1
    return None


def step_window(errors, other_errors, band, stay, longest):
    """Last index (from the step at index 0) of the step's response: the later of the two runs'
    settled_at, or longest where either has not settled by then."""
    ends = []
    for trajectory in (errors, other_errors):
        trajectory = np.asarray(trajectory, dtype=float)
        if trajectory.size < longest + 1:
            raise MeasureError(f"{trajectory.size} cycles from the step, the window may need {longest + 1}")
        if not np.all(np.isfinite(trajectory[:longest + 1])):
            raise MeasureError("non-finite phase error in the step's window")
        settled = settled_at(trajectory[:longest + stay], band, stay)
        ends.append(longest if settled is None else min(settled, longest))
    return max(ends)


def limit_cycle(errors):
    """Amplitude (half the peak-to-peak) and period in cycles of a phase-error limit cycle. The
    period is the mean spacing of its crossings of the midline, rising to rising and falling to
    falling, interpolated between cycles, so an uneven duty does not bias it. A crossing counts once
    the error has been a quarter of the swing on the other side since the last one, so a ripple at
    the midline does not split a period."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or not np.all(np.isfinite(errors)):
        raise MeasureError("the limit cycle needs four finite cycles at least")
    top, bottom = float(np.max(errors)), float(np.min(errors))
    amplitude = (top - bottom) / 2
    if not amplitude > 0:
        raise MeasureError("the phase error does not move, so it has no limit cycle")
    middle = (top + bottom) / 2

    # crossings, each side armed by the error passing the other side's quarter level
    crossings = {1: [], -1: []}
    armed = {1: False, -1: False}
    for index in range(1, errors.size):
        before, after = errors[index - 1], errors[index]
        armed[1] = armed[1] or before <= middle - amplitude / 2
        armed[-1] = armed[-1] or before >= middle + amplitude / 2
        for sign in (1, -1):
            if armed[sign] and sign * before < sign * middle <= sign * after:
                crossings[sign].append(index - 1 + (middle - before) / (after - before))
                armed[sign] = False
    spacings = [float(np.diff(times).sum()) for times in crossings.values() if len(times) > 1]
    pairs = sum(len(times) - 1 for times in crossings.values() if len(times) > 1)
    if not pairs:
        raise MeasureError(f"{len(crossings[1])} rising and {len(crossings[-1])} falling crossings of the "
                           f"midline in {errors.size} cycles, too few for a period")
    return amplitude, sum(spacings) / pairs


# Command line

def write_csv(path, cycles, ref_edges, errors, codes=None):
    with open(path, "w") as stream:
        stream.write("cycle,t_ref_s,error_ps" + (",code" if codes is not None else "") + "\n")
        for index, (cycle, edge, error) in enumerate(zip(cycles, ref_edges, errors)):
            code = f",{codes[index]}" if codes is not None else ""
            stream.write(f"{cycle},{edge:.12e},{error * 1e12:.4f}{code}\n")


def parse_args(argv):
    parser = argparse.ArgumentParser(
        description="Lock error, settling, reference spur and analog power of a closed-loop run.")
    parser.add_argument("--wave", required=True, help="wrdata file, first column time")
    parser.add_argument("--ref", required=True, help="reference clock column")
    parser.add_argument("--div", required=True, help="divider output column")
    parser.add_argument("--out", required=True, help="output clock column")
    parser.add_argument("--current", required=True, help="supply branch current column")
    parser.add_argument("--vdd", required=True, type=float, help="supply voltage in V")
    parser.add_argument("--step-time", required=True, type=float, help="phase step time in s")
    parser.add_argument("--hold-cycles", required=True, type=int,
                        help="reference cycles that judge the locked state")
    parser.add_argument("--fref", type=float, default=50e6, help="reference frequency in Hz")
    parser.add_argument("--csv", help="write cycle,t_ref_s,error_ps for every reference edge; "
                        "cycle 0 is the first edge after the step")
    args = parser.parse_args(argv)
    if args.vdd <= 0 or args.fref <= 0 or args.hold_cycles < 1:
        parser.error("--vdd, --fref and --hold-cycles must be positive")
    return args


def measure(args):
    """Figures as (name, text) pairs and a list of failures."""
    figures, failures = [], []
    time, columns = read_wave(args.wave, [args.ref, args.div, args.out, args.current])
    period = 1.0 / args.fref

    # Reference edges with a full half period of run on both sides
    ref_edges = rising_edges(time, columns[args.ref], args.vdd)
    if ref_edges.size < 2:
        raise MeasureError(f"column {args.ref!r} has fewer than two rising edges")
    ref_period = float(np.median(np.diff(ref_edges)))
    if abs(ref_period * args.fref - 1.0) > 0.01:
        raise MeasureError(f"reference runs at {1e-6 / ref_period:.3f} MHz, "
                           f"not {args.fref * 1e-6:g} MHz")
    complete = (ref_edges - 0.5 * period >= time[0]) & (ref_edges + 0.5 * period <= time[-1])
    ref_edges = ref_edges[complete]
    after_step = int(np.count_nonzero(ref_edges > args.step_time))
    if after_step < args.hold_cycles:
        raise MeasureError(f"{after_step} complete reference edges after the step at "
                           f"{args.step_time:.4e} s, need {args.hold_cycles}")
    first_after = ref_edges.size - after_step

    # Hold window: the last hold cycles, each edge with half a period either side
    stop = ref_edges[-1] + 0.5 * period
    start = stop - args.hold_cycles * period

    try:
        div_edges = rising_edges(time, columns[args.div], args.vdd)
        errors = phase_errors(ref_edges, div_edges, args.fref)
        if args.csv:
            cycles = np.arange(ref_edges.size) - first_after
            write_csv(args.csv, cycles, ref_edges, errors)
        missing = np.flatnonzero(np.isnan(errors[first_after:]))
        if missing.size:
            edge = ref_edges[first_after + missing[0]]
            raise MeasureError(f"reference edge at {edge:.6e} s has no divider edge within "
                               f"{0.5 * period * 1e9:g} ns")
        worst = lock_error(errors, args.hold_cycles)
        figures.append(("lock_error_ps", f"{worst * 1e12:.3f}"))
        figures.append(("settle_cycles", f"{settle_cycles(errors[first_after:], worst)}"))
    except MeasureError as error:
        failures.append(f"lock_error_ps: {error}")

    try:
        out_edges = rising_edges(time, columns[args.out], args.vdd)
        figures.append(("spur_dbc", f"{spur_dbc(out_edges, args.fref, start, stop):.2f}"))
    except MeasureError as error:
        failures.append(f"spur_dbc: {error}")

    try:
        power = supply_power(time, columns[args.current], args.vdd, start, stop)
        figures.append(("analog_power_mw", f"{power * 1e3:.3f}"))
    except MeasureError as error:
        failures.append(f"analog_power_mw: {error}")

    return figures, failures


def main(argv=None):
    args = parse_args(argv)
    try:
        figures, failures = measure(args)
    except MeasureError as error:
        print(f"pllmeas: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"pllmeas: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    for failure in failures:
        print(f"pllmeas: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
