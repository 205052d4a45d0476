#!/usr/bin/env python3
"""Bench model: the blocks measured at the corner into blocks.txt, then the event-driven model's rows."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import importlib.util
import itertools
import math
import pathlib
import queue
import re
import resource
import subprocess
import sys
import threading
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import ring  # noqa: E402
import startup  # noqa: E402
from blocks import MeasureError  # noqa: E402

ROOT = blocks.ROOT
WORKERS = 2
F_REF = 50e6
LOCK_N = (12, 16, 20)

# ring table: bands 0, 16 and 31 first, then the lock bands; the check band is measured at three codes
FIRST_BANDS = (0, 16, 31)
CODES = (0, 64, 128, 192, 255)
CHECK_CODES = (0, 128, 255)
FILTER_CODE = 128
TABLE_PERIODS = 4
TABLE_SETTLE = 4
LOCK_PERIODS = 10
# the tuning path against the joined blocks with the divider running, at code 128 of the N = 20 band
LOAD_LIMIT_PCT = 0.5
# the start-up's settled ring against the table's at the same band and code
START_LIMIT_PCT = 1.0

# First guesses for bands 0 and 31 (Hz at codes 0 and 255, the extracted pll_vco at tt in the tuning
# bench). The corners move them by about -28 to +46%, more than the runs' margins cover at ff_cold; a run
# that misses is taken again.
PRIOR = {0: (347e6, 480e6), 31: (1064e6, 1374e6)}
PRIOR_SLOWER = 1.5
PRIOR_FASTER = 1.25

# The freeze test runs at N = 16, so the other supply is measured in that lock band alone.
FREEZE_N = 16

# Temperature drift after lock: the tuning path DRIFT_K warmer and cooler than the corner, in the band
# of the lock point nearest a rail, on each side that stays inside the specification's range. The
# model drifts from the corner to a side and, where only one side is inside the range, back from it.
# The runs' margin covers the first cut's 12% over 40 K.
DRIFT_K = 40
DRIFT_MARGIN = 1.2
RANGE_C = (-40, 125)


def drift_temp(corner, name):
    return corner.temp + (DRIFT_K if name == "warm" else -DRIFT_K)


def drift_sides(corner):
    return [name for name in ("warm", "cool") if RANGE_C[0] <= drift_temp(corner, name) <= RANGE_C[1]]


def supply2_of(corner):
    """The freeze test's other supply: 5% under the corner's, or the nominal 1.8 V where the corner
    already sits at the bottom of the range."""
    if corner.vdd < 0.96 * 1.8:
        return 1.8
    return round(0.95 * corner.vdd, 4)


class Workers:
    """Two ngspice runs at once, the highest priority first (lowest number)."""

    def __init__(self, count):
        self.jobs = queue.PriorityQueue()
        self.order = itertools.count()
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(count)]
        for thread in self.threads:
            thread.start()

    def submit(self, priority, function, *args):
        future = concurrent.futures.Future()
        self.jobs.put((priority, next(self.order), future, function, args))
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.jobs.get()
            if function is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args))
            except BaseException as error:
                future.set_exception(error)

    def close(self):
        """Drops the jobs not yet started and waits for the running ones, so no ngspice outlives the bench."""
        while True:
            try:
                _, _, future, _, _ = self.jobs.get_nowait()
            except queue.Empty:
                break
            if future:
                future.cancel()
        for _ in self.threads:
            self.jobs.put((math.inf, next(self.order), None, None, ()))
        for thread in self.threads:
            thread.join()


def chunks(runs, count):
    """Runs split into count sessions of about equal simulated periods, each session's runs in code order."""
    sessions = [[] for _ in range(count)]
    weight = [0.0] * count
    for run in sorted(runs, key=lambda one: -one.stop * one.guess_hz):
        lightest = weight.index(min(weight))
        sessions[lightest].append(run)
        weight[lightest] += run.stop * run.guess_hz
    return [sorted(session, key=lambda one: one.code) for session in sessions if session]


def ring_sessions(workers, corner, supply, runs, tag, priority):
    """Sessions of about four runs, so that the two workers finish a stage together."""
    count = max(WORKERS, math.ceil(len(runs) / 4))
    return [workers.submit(priority, ring.measure_rings, corner, supply, session, f"{tag}{index}")
            for index, session in enumerate(chunks(runs, count))]


def gather(futures):
    results = {}
    for future in futures:
        results.update(future.result())
    return results


def table_of(results, bands, codes):
    return {band: [results[(band, code)].hz for code in codes] for band in bands}


def vctrl_grid(results, bands, codes):
    """Mean vctrl of each code over the bands' runs, and the largest spread between bands (V)."""
    grid, spread = [], 0.0
    for code in codes:
        levels = [results[(band, code)].vctrl_v for band in bands]
        grid.append(sum(levels) / len(levels))
        spread = max(spread, max(levels) - min(levels))
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise MeasureError(f"vctrl does not rise with the code: {grid}")
    return grid, spread


def nearest_bands(table, grid, probes=None):
    """Band nearest N*fref at code 128 for each N, from the table, the prediction between its bands
    and the bands measured at code 128 alone ({band: Hz})."""
    return {n: ring.nearest_band(table, grid, grid[CODES.index(128)], n * F_REF, probes)[0] for n in LOCK_N}


def lock_guess(table, grid, dac, band, n):
    """The code that the table puts at N*fref in a band."""
    vctrl = ring.interpolate(ring.predict_band(table, band), grid, n * F_REF)
    return dac.code_at(vctrl)


def table_slope(table, grid, dac, band, code):
    """Frequency change for one code (Hz) that the table gives in a band around a code."""
    low, high = max(code - 8, 0), min(code + 8, 255)
    line = ring.predict_band(table, band)
    return (ring.interpolate(grid, line, dac.vctrl(high)) - ring.interpolate(grid, line, dac.vctrl(low))) / (high - low)


def lock_point(workers, corner, table, grid, dac, band, n, priority):
    """The fractional code for N*fref from two adjacent codes; returns (code, nkt_ps, f_lower, f_upper).
    A pair that does not hold the target moves by the table's slope, since one code's step over a
    long way would carry its few tenths of a picosecond of timing error many times over."""
    target = n * F_REF
    guess = lock_guess(table, grid, dac, band, n)
    for _ in range(3):
        lower = min(max(int(math.floor(guess)), 0), 254)
        runs = [ring.RingRun(band, code, target, LOCK_PERIODS, vctrl_v=dac.vctrl(code)) for code in (lower, lower + 1)]
        results = workers.submit(priority, ring.measure_rings, corner, corner.vdd, runs, f"lock_n{n}_{lower}").result()
        f_lower, f_upper = results[(band, lower)].hz, results[(band, lower + 1)].hz
        code = ring.fractional_code(lower, f_lower, f_upper, target)
        if lower - 0.5 <= code <= lower + 1.5:
            if not 0 <= code <= 255:
                raise MeasureError(f"band {band} needs code {code:.2f} for {target / 1e6:.0f} MHz, outside the DAC")
            return code, ring.nkt_ps(n, f_lower, f_upper), f_lower, f_upper
        slope = table_slope(table, grid, dac, band, lower)
        if not slope > 0:
            raise MeasureError(f"the table of band {band} does not rise with the code near code {lower}")
        guess = lower + 0.5 + (target - (f_lower + f_upper) / 2) / slope
    raise MeasureError(f"no pair of codes in band {band} holds {target / 1e6:.0f} MHz after three tries")


def check_band_of(bands):
    """The unmeasured band farthest from every measured one, the middle of the widest gap."""
    return max((band for band in range(32) if band not in bands), key=lambda band: (min(abs(band - one) for one in bands), -band))


def netlist_source(corner):
    """schematic when every cell of the netlist is its file in analog/, else extracted."""
    text = pathlib.Path(corner.netlist).read_text()
    for cell in ("pll_bias", "pll_dac", "pll_lpf", "pll_vco", "pll_div", "pll_bpd", "pll_obuf"):
        own = (ROOT / "analog" / f"{cell}.spice").read_text()
        body = [line.strip() for line in own.splitlines() if line.strip() and not line.startswith("*")]
        if not all(line in text for line in body):
            return "extracted"
    return "schematic"


def noise_entries(corner, log, path=pathlib.Path(__file__).resolve().parent / "noise.py"):
    """The noise keys at the corner from benches/model/noise.py."""
    if not path.exists():
        raise MeasureError(f"{path} does not exist, so the model has no device noise")
    spec = importlib.util.spec_from_file_location("noise", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise MeasureError(f"benches/model/noise.py fails to load: {error}") from None
    if not hasattr(module, "noise_keys"):
        raise MeasureError("benches/model/noise.py has no noise_keys(corner, folder)")
    try:
        keys = module.noise_keys(corner, corner.folder)
    except Exception as error:
        raise MeasureError(f"noise_keys failed: {error}") from None
    if not isinstance(keys, dict) or not keys:
        raise MeasureError("noise_keys returned no keys")
    return keys


def corner_at(corner, temp, name):
    """The corner with its header's temperature line set to temp, in a header file of its own."""
    text = pathlib.Path(corner.header).read_text()
    pattern = re.compile(r"(?mi)^\.temp\s+\S+[ \t]*$")
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"{corner.header} has no single .temp line to move")
    header = corner.folder / f"header_{name}.spice"
    header.write_text(pattern.sub(f".temp {temp:g}", text))
    return dataclasses.replace(corner, header=str(header), temp=temp)


def drift_n_of(codes):
    """The N whose lock code lies farthest from mid-scale, the higher N on a tie."""
    return max(codes, key=lambda n: (abs(codes[n] - 127.5), n))


def table_runs(bands_and_guesses, dac, slower=1.06, faster=1.05):
    """Ring runs of a table on the code grid, vctrl at the DAC's level for each code; takes
    {band: [guess Hz on the grid]}."""
    return [ring.RingRun(band, code, guesses[CODES.index(code)], TABLE_PERIODS, slower, faster,
                         vctrl_v=dac.vctrl(code), settle=TABLE_SETTLE)
            for band, guesses in bands_and_guesses.items() for code in CODES]


def measure_drift(workers, shifted, dac, band, frequencies, name):
    """The band's ring on the code grid with the tuning path at another temperature (the corner
    shifted) and the DAC's levels there; returns the futures of the ring sessions."""
    runs = table_runs({band: frequencies}, dac, DRIFT_MARGIN, DRIFT_MARGIN)
    return ring_sessions(workers, shifted, shifted.vdd, runs, f"ring_{name}_", 2)


def measure(corner, log):
    """Every block at the corner; returns the block file's entries and the printed figures."""
    # read before the runs, since analog/ may change while they go on
    source = netlist_source(corner)
    supply2 = supply2_of(corner)
    workers = Workers(WORKERS)
    try:
        # The DAC's levels come first: the ring runs hold vctrl at them. Device noise takes the
        # other worker from the start.
        dac = workers.submit(0, blocks.measure_dac_table, corner, corner.vdd, "dac")
        noise = workers.submit(0, noise_entries, corner, log)
        shifted = {name: corner_at(corner, drift_temp(corner, name), name) for name in drift_sides(corner)}
        dac_nominal = dac.result()

        # bands 0, 16 and 31 from first guesses
        prior = {band: [low + (high - low) * code / 255 for code in CODES] for band, (low, high) in PRIOR.items()}
        first = table_runs({band: ring.predict_band(prior, band) for band in FIRST_BANDS}, dac_nominal, PRIOR_SLOWER, PRIOR_FASTER)
        stage1 = ring_sessions(workers, corner, corner.vdd, first, "ring_a", 0)

        # the other DAC tables queue behind the first ring runs, which the lock bands wait on
        drift_dacs = {name: workers.submit(1, blocks.measure_dac_table, one, corner.vdd, f"dac_{name}")
                      for name, one in shifted.items()}
        dac2 = workers.submit(1, blocks.measure_dac_table, corner, supply2, "dac_s2")

        # small benches fill the gaps
        poles = workers.submit(3, blocks.measure_filter, corner)
        offset = workers.submit(3, blocks.measure_bpd_offset, corner)
        delay = workers.submit(3, blocks.measure_div_delay, corner)
        bias_start = workers.submit(3, blocks.measure_bias_startup, corner)

        results = gather(stage1)
        bands = list(FIRST_BANDS)
        ring_start = workers.submit(3, startup.measure, corner, results[(startup.BAND, startup.CODE)].hz)

        # The lock bands join the table, until the nearest band at code 128 is a measured one. A band
        # picked is run at code 128 alone first, because it often turns out no nearer than its
        # neighbour once measured.
        probes = {}
        for round_ in range(12):
            table = table_of(results, bands, CODES)
            grid, _ = vctrl_grid(results, bands, CODES)
            lock_bands = nearest_bands(table, grid, {band: result.hz for band, result in probes.items()})
            log(f"lock bands from the table of bands {', '.join(map(str, bands))}"
                + (f" and code 128 of bands {', '.join(map(str, sorted(probes)))}" if probes else "") + ": "
                + ", ".join(f"N = {n} band {band}" for n, band in lock_bands.items()))
            new = sorted(set(lock_bands.values()) - set(bands))
            if not new:
                break
            unprobed = [band for band in new if band not in probes]
            if unprobed:
                runs = [ring.RingRun(band, 128, ring.predict_band(table, band)[CODES.index(128)], TABLE_PERIODS, 1.06, 1.05,
                                     vctrl_v=dac_nominal.vctrl(128), settle=TABLE_SETTLE) for band in unprobed]
                found = gather(ring_sessions(workers, corner, corner.vdd, runs, f"ring_p{round_}_", 0))
                probes.update({band: found[(band, 128)] for band in unprobed})
                continue
            results.update({(band, 128): probes[band] for band in new if band in probes})
            runs = [run for run in table_runs({band: ring.predict_band(table, band) for band in new}, dac_nominal)
                    if (run.band, run.code) not in results]
            results.update(gather(ring_sessions(workers, corner, corner.vdd, runs, f"ring_b{round_}_", 0)))
            bands = sorted(bands + new)
        else:
            raise MeasureError("the nearest band at code 128 keeps moving after twelve rounds")

        table = table_of(results, bands, CODES)
        grid, _ = vctrl_grid(results, bands, CODES)

        # check band, the other supply, the joined blocks and the lock points at once
        check_band = check_band_of(bands)
        check_runs = [run for run in table_runs({check_band: ring.predict_band(table, check_band)}, dac_nominal)
                      if run.code in CHECK_CODES]
        check = workers.submit(1, ring.measure_rings, corner, corner.vdd, check_runs, "ring_check")
        freeze_band = lock_bands[FREEZE_N]
        ratio = supply2 / corner.vdd
        dac_supply2 = dac2.result()
        second = table_runs({freeze_band: [f * ratio for f in table[freeze_band]]}, dac_supply2, 1.08, 1.08)
        stage2 = ring_sessions(workers, corner, supply2, second, "ring_s2_", 1)
        guesses = {n: lock_guess(table, grid, dac_nominal, band, n) for n, band in lock_bands.items()}
        drift_n = drift_n_of(guesses)
        drift_band = lock_bands[drift_n]
        log(f"temperature drift at N = {drift_n}, band {drift_band}, code about {guesses[drift_n]:.1f}")
        drifts = {}
        for name, one in shifted.items():
            dac_t = drift_dacs[name].result()
            drifts[name] = (dac_t, measure_drift(workers, one, dac_t, drift_band, table[drift_band], name))
        load_point = (lock_bands[20], 128)
        load = workers.submit(2, ring.measure_rings, corner, corner.vdd,
                              [ring.RingRun(*load_point, table[lock_bands[20]][CODES.index(128)], TABLE_PERIODS, 1.06, 1.05,
                                            settle=TABLE_SETTLE)],
                              "ring_joined", True)
        lock_threads = concurrent.futures.ThreadPoolExecutor(len(LOCK_N))
        locks = {n: lock_threads.submit(lock_point, workers, corner, table, grid, dac_nominal, lock_bands[n], n, 0)
                 for n in LOCK_N}
        locks = {n: future.result() for n, future in locks.items()}
        lock_threads.shutdown()

        measured_check = check.result()
        reduced = {band: [table[band][CODES.index(code)] for code in CHECK_CODES] for band in bands}
        check_error = ring.prediction_error_pct(reduced, check_band, [measured_check[(check_band, code)].hz for code in CHECK_CODES])
        results2 = gather(stage2)
        table2 = table_of(results2, [freeze_band], CODES)
        grid2, _ = vctrl_grid(results2, [freeze_band], CODES)
        drifted = {}
        for name, (dac_t, sessions) in drifts.items():
            results_t = gather(sessions)
            grid_t, _ = vctrl_grid(results_t, [drift_band], CODES)
            drifted[name] = (dac_t, grid_t, table_of(results_t, [drift_band], CODES)[drift_band])

        joined = load.result()[load_point]
        load_error = 100 * (results[load_point].hz / joined.hz - 1)
        if abs(load_error) > LOAD_LIMIT_PCT:
            raise MeasureError(f"the ring with vctrl held at the DAC's level runs {load_error:+.3f}% off the joined blocks "
                               f"at band {load_point[0]}, code {load_point[1]}, so its ring is not the loop's")
        pole1, pole2, pole_misfit, pole3, filter_vctrl = poles.result()
        filter_code = dac_nominal.code_at(filter_vctrl)
        if abs(filter_code - FILTER_CODE) > 0.5:
            raise MeasureError(f"the filter deck held code {filter_code:.2f}, not {FILTER_CODE}, so its poles are not "
                               f"those near the lock codes")
        bpd_offset, div_delay, bias_startup = offset.result(), delay.result(), bias_start.result()
        start_us, start_ratio, start_hz = ring_start.result()
        start_error = 100 * (start_hz / results[(startup.BAND, startup.CODE)].hz - 1)
        if abs(start_error) > START_LIMIT_PCT:
            raise MeasureError(f"the ring on the start-up run's settled lines runs {start_error:+.2f}% off the table's "
                               f"band {startup.BAND} at code {startup.CODE}")
        try:
            noise_keys = noise.result()
        except MeasureError as error:
            noise_keys = error
    finally:
        workers.close()

    entries = [("corner", corner.name), ("vdd_v", corner.vdd), ("temp_c", corner.temp), ("source", source),
               ("run", f"bench model, corner {corner.name}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"),
               ("dac_zero_v", dac_nominal.zero_v), ("dac_bit_v", dac_nominal.bit_v), ("dac_full_v", dac_nominal.full_v),
               ("dac_table_v", dac_nominal.volts),
               ("lpf_pole1_mhz", pole1 / 1e6), ("lpf_pole2_mhz", pole2 / 1e6), ("ring_vctrl_v", grid)]
    entries += [(f"ring_mhz_band_{band}", [f / 1e6 for f in table[band]]) for band in bands]
    entries += [("ring_check_band", check_band), ("ring_check_error_pct", check_error),
                ("supply2_v", supply2), ("dac_zero_v_s2", dac_supply2.zero_v), ("dac_bit_v_s2", dac_supply2.bit_v),
                ("dac_table_v_s2", dac_supply2.volts),
                ("ring_vctrl_v_s2", grid2)]
    entries += [(f"ring_mhz_s2_band_{freeze_band}", [f / 1e6 for f in table2[freeze_band]])]
    entries += [("drift_n", drift_n)]
    for name, measured in drifted.items():
        entries += [(f"{name}_temp_c", drift_temp(corner, name))]
        if measured:
            dac_t, grid_t, frequencies = measured
            entries += [(f"dac_zero_v_{name}", dac_t.zero_v), (f"dac_bit_v_{name}", dac_t.bit_v),
                        (f"dac_table_v_{name}", dac_t.volts),
                        (f"ring_vctrl_v_{name}", grid_t), (f"ring_mhz_{name}_band_{drift_band}", [f / 1e6 for f in frequencies])]
    for n in LOCK_N:
        code, nkt, _, _ = locks[n]
        entries += [(f"lock_band_n{n}", lock_bands[n]), (f"lock_code_n{n}", code), (f"nkt_ps_n{n}", nkt)]
    entries += [("bpd_offset_ps", bpd_offset), ("div_delay_ps", div_delay), ("bias_startup_us", bias_startup),
                ("ring_start_us", start_us), ("ring_start_ratio", start_ratio)]

    figures = [("ring_check_band", check_band), ("ring_check_error_pct", check_error), ("ring_load_error_pct", load_error)]
    for n in LOCK_N:
        code, nkt, f_lower, f_upper = locks[n]
        figures += [(f"lock_band_n{n}", lock_bands[n]), (f"lock_code_n{n}", code), (f"nkt_ps_n{n}", nkt),
                    (f"code_step_mhz_n{n}", (f_upper - f_lower) / 1e6),
                    (f"dac_step_lsb_n{n}", dac_nominal.step_lsb(min(int(code), 254)))]
    figures += [("dac_zero_v", dac_nominal.zero_v), ("dac_full_v", dac_nominal.full_v),
                ("dac_table_step_error_lsb", dac_nominal.step_error_lsb),
                ("dac_table_worst_step_code", dac_nominal.worst_step_code),
                ("dac_table_anchor_error_lsb", dac_nominal.anchor_error_lsb),
                ("dac_s2_table_step_error_lsb", dac_supply2.step_error_lsb),
                ("dac_superposition_error_lsb", dac_nominal.static.superposition_error_lsb),
                ("lpf_pole1_mhz", pole1 / 1e6), ("lpf_pole2_mhz", pole2 / 1e6), ("lpf_fit_misfit", pole_misfit),
                ("lpf_pole3_mhz", pole3 / 1e6),
                ("lpf_code", filter_code),
                ("bpd_offset_ps", bpd_offset),
                ("div_delay_ps", div_delay), ("bias_startup_us", bias_startup),
                ("ring_start_peak_ratio", max(start_ratio)),
                ("ring_start_within_1pct_us", startup.settled_after(start_us, start_ratio, 0.01)),
                ("ring_start_settled_error_pct", start_error), ("supply2_v", supply2),
                ("drift_n", drift_n), ("drift_band", drift_band)]
    for name, (dac_t, grid_t, frequencies) in ((name, measured) for name, measured in drifted.items() if measured):
        middle = CODES.index(128)
        figures += [(f"drift_{name}_dac_full_v", dac_t.full_v),
                    (f"drift_{name}_dac_table_step_error_lsb", dac_t.step_error_lsb),
                    (f"drift_{name}_ring_mhz_code_128", frequencies[middle] / 1e6),
                    (f"drift_{name}_ring_change_pct", 100 * (frequencies[middle] / table[drift_band][middle] - 1))]
    return entries, figures, noise_keys


def run_model(corner, blocks_file, jitter, log):
    """Builds the model and runs its rows; its "name = value" lines pass through."""
    built = subprocess.run(["make", "-s", "model"], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if built.returncode != 0:
        tail = "\n".join(built.stdout.strip().splitlines()[-5:])
        raise MeasureError(f"make model failed (exit {built.returncode}), so the model rows cannot run:\n{tail}")
    binary = ROOT / "build/model/pll_model"
    if not binary.is_file():
        raise MeasureError(f"make model made no {binary}, so the model rows cannot run")
    command = [str(binary), "rows", "--blocks", str(blocks_file), "--seeds", "8"]
    if jitter:
        command += ["--jitter", "--plots", str(corner.folder)]
    log("model: " + " ".join(command[1:]))
    done = subprocess.run(command, cwd=corner.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        raise MeasureError(f"pll_model rows exited {done.returncode}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="measure and write blocks.txt, and run no model")
    args = parser.parse_args()
    started = time.time()

    def log(message):
        print(f"# {message}", flush=True)

    corner = blocks.Corner.from_environment()
    blocks.kit_cells(corner.folder)
    entries, figures, noise = measure(corner, log)
    if isinstance(noise, MeasureError):
        # the rows still run and print without device noise, and the bench fails after them
        log(f"no device noise: {noise}")
    else:
        entries += list(noise.items())
    blocks_file = corner.folder / "blocks.txt"
    comments = ["generated by benches/model/model.py", f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    blocks_file.write_text(blocks.format_block_file(entries, comments))
    for name, value in figures:
        print(f"{name} = {blocks.format_number(value)}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}", flush=True)

    if not args.blocks_only:
        run_model(corner, blocks_file, not isinstance(noise, MeasureError), log)
        print(f"bench_minutes_with_model = {(time.time() - started) / 60:.2f}", flush=True)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_minutes = {sum(one.ru_utime + one.ru_stime for one in used) / 60:.2f}", flush=True)
    if isinstance(noise, MeasureError):
        raise noise


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
