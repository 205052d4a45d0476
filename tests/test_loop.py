"""Tests of the loop bench's own fitting and netlist edits (no simulation)."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/loop"))
import loop  # noqa: E402


def cubic_points(codes, slope_mhz_per_v=1500.0, bend=-400.0):
    """(f_hz, vctrl_v) for each code: 1.2 mV a code, a gently bending ring curve."""
    points = {}
    for code in codes:
        volts = 0.76 + 1.2e-3 * code
        offset = volts - 0.9268
        points[code] = ((1000.0 + slope_mhz_per_v * offset + bend * offset ** 2) * 1e6, volts)
    return points


def test_fit_ring_passes_through_points(tmp_path):
    points = cubic_points([133, 139, 140, 146])
    exact = 139.25
    fit = loop.fit_ring(tmp_path, {}, 27, exact, 139, points, lambda message: None)
    assert fit["codes"] == [133, 139, 140, 146]
    v_lock = 0.76 + 1.2e-3 * 139.25
    assert fit["v_lock"] == pytest.approx(v_lock, abs=1e-9)
    coefficients = np.array(fit["coefficients"])
    for code, (hertz, volts) in points.items():
        assert np.polyval(coefficients[::-1], volts - v_lock) == pytest.approx(hertz, rel=1e-9)
    # slope at the lock point, 1500 MHz/V less the bend
    assert coefficients[1] == pytest.approx((1500.0 - 800.0 * (v_lock - 0.9268)) * 1e6, rel=1e-6)


def test_fit_ring_rejects_falling_curve(tmp_path):
    points = cubic_points([133, 139, 140, 146], bend=-150000.0)
    with pytest.raises(loop.BenchError, match="not monotonic"):
        loop.fit_ring(tmp_path, {}, 27, 139.25, 139, points, lambda message: None)


def test_fit_ring_rejects_control_voltage_out_of_order(tmp_path):
    points = cubic_points([133, 139, 140, 146])
    points[146] = (points[146][0], 0.5)
    with pytest.raises(loop.BenchError, match="does not rise"):
        loop.fit_ring(tmp_path, {}, 27, 139.25, 139, points, lambda message: None)


def test_standin_replaces_ring_and_divider(tmp_path):
    path = loop.standin_analog(tmp_path, {"f0": 1e9, "n": 20})
    text = path.read_text()
    assert " pll_ring_standin f0=1000000000 n=20" in text
    assert "pll_vco" not in text and " pll_div" not in text
    assert "xbias vdd vss en ibias_dac ibias_vi ibias_ring pll_bias" in text


def test_standin_needs_the_lines_it_replaces(tmp_path, monkeypatch):
    fake = tmp_path / "analog/pll_analog.spice"
    fake.parent.mkdir()
    fake.write_text((ROOT / "analog/pll_analog.spice").read_text().replace("xdiv ", "xdivider "))
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(loop.BenchError, match="xvco and xdiv"):
        loop.standin_analog(tmp_path, {"f0": 1e9})


def dac_table(step_code=None, extra=0.0):
    """1 mV a code from 0.76 V, with the codes from step_code up raised by extra volts."""
    volts = [0.76 + 0.001 * code + (extra if step_code is not None and code >= step_code else 0) for code in range(256)]
    static = loop.blocks.DacTransfer(volts[0], [0.001 * 2 ** bit for bit in range(8)], volts[-1])
    return loop.blocks.DacTable(volts, static)


def test_blocks_file_grid_is_the_dac_table(tmp_path):
    dac = dac_table(140, 0.0005)
    fit = {"codes": [133, 139, 140, 146], "hertz": [993e6, 999.8e6, 1000.9e6, 1007e6]}
    path = tmp_path / "blocks.txt"
    loop.write_blocks(path, {"name": "tt", "vdd": 1.8, "temp": 27}, 27, fit, 139.17, 23.6e-12, dac,
                      (7.9e6, 15.4e6), 0.04e-12, 294e-12)
    keys = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if not line.startswith("#"))
    assert keys["ring_vctrl_v"].split() == ["0.893000", "0.899000", "0.900500", "0.906500"]
    table = [float(volt) for volt in keys["dac_table_v"].split()]
    assert len(table) == 256 and table[139] == 0.899 and table[140] == 0.9005 and table[255] == 1.0155
    assert keys["ring_mhz_band_27"].split() == ["993.00000", "999.80000", "1000.90000", "1007.00000"]
    assert keys["lock_code_n20"] == "139.1700" and keys["nkt_ps_n20"] == "23.6000"
    assert keys["lpf_pole1_mhz"] == "7.9000" and keys["lpf_pole2_mhz"] == "15.4000"


def test_blocks_file_needs_the_dac_table(tmp_path):
    static = loop.blocks.DacTransfer(0.76, [0.001 * 2 ** bit for bit in range(8)], 1.015)
    fit = {"codes": [120, 127, 128, 134], "hertz": [993e6, 999.8e6, 1000.9e6, 1007e6]}
    with pytest.raises(loop.BenchError, match="table over every code"):
        loop.write_blocks(tmp_path / "blocks.txt", {"name": "tt", "vdd": 1.8, "temp": 27}, 27, fit, 127.5,
                          23.6e-12, static, (7.9e6, 15.4e6), 0.0, 294e-12)
    assert not (tmp_path / "blocks.txt").exists()


def test_blocks_file_needs_rising_dac():
    with pytest.raises(loop.blocks.MeasureError, match="does not rise"):
        dac_table(128, -0.0015)


def test_loop_deck_saves_only_its_probes():
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    probes = ["v(ref_clk)", "i(vdda)"]
    deck = loop.loop_deck(corner, 27, 139, "vref ref_src 0 0", 1.5e-9, 40e-9, "probe", probes,
                          run_lines=["stop when v(x) > 1", "run"])
    assert deck.count(".save v(ref_clk) i(vdda)") == 1
    assert not [line for line in deck if line.startswith(".save") and line != ".save v(ref_clk) i(vdda)"]
    control = deck[deck.index(".control"):]
    assert control.index("set xtrtol=7") < control.index("stop when v(x) > 1") < control.index("run") < control.index(
        "wrdata probe_wave.txt v(ref_clk) i(vdda)")


def test_only_the_standin_deck_keeps_the_xspice_trtol():
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    standin = loop.loop_deck(corner, 27, 139, "vref ref_src 0 0", 1.5e-9, 40e-9, "settling", ["v(early)"],
                             open_loop_trtol=False)
    assert not [line for line in standin if "xtrtol" in line]


def fake_ring(monkeypatch, hertz_at, alone_at):
    """Whole-netlist runs at hertz_at(code) and runs of the ring alone at alone_at(code); returns the
    codes of the whole-netlist runs and of the ring-alone runs, in order."""
    runs, alone = [], []

    def measure(folder, corner, requests):
        runs.extend(request[1] for request in requests)
        return [(hertz_at(request[1]), 0.76 + 1.2e-3 * request[1]) for request in requests]

    def ring(folder, corner, code, vctrl, requests):
        alone.append(code)
        assert vctrl == pytest.approx(0.76 + 1e-3 * code)
        return {band: alone_at(code) for band, _ in requests}

    monkeypatch.setattr(loop, "open_loop_many", measure)
    monkeypatch.setattr(loop, "ring_alone", ring)
    return runs, alone


LINEAR_DAC = loop.blocks.DacTransfer(0.76, [1e-3 * 2 ** bit for bit in range(8)], 1.015)


def test_preset_code_finds_the_exact_code(monkeypatch):
    # the ring alone reads 2e-4 fast, as at tt
    def hertz_at(code):
        return 1e9 + 1.2e6 * (code - 139.3)

    runs, alone = fake_ring(monkeypatch, hertz_at, lambda code: hertz_at(code) * 1.0002)
    exact, lower, points = loop.preset_code(None, {}, 27, hertz_at(128) * 1.0002, LINEAR_DAC, lambda message: None)
    assert exact == pytest.approx(139.3, abs=1e-9)
    assert lower == 139 and alone == [144] and runs == [133, 139, 140]
    assert sorted(points) == [133, 139, 140]


def test_preset_code_below_128_runs_its_side_below(monkeypatch):
    def hertz_at(code):
        return 1e9 + 1.1e6 * (code - 118.11)

    runs, alone = fake_ring(monkeypatch, hertz_at, lambda code: hertz_at(code) + 0.2e6)
    exact, lower, points = loop.preset_code(None, {}, 26, hertz_at(128) + 0.2e6, LINEAR_DAC, lambda message: None)
    assert exact == pytest.approx(118.11, abs=1e-9)
    assert alone == [112] and runs == [112, 118, 119]


def test_preset_code_retry_keeps_a_measured_code(monkeypatch):
    # the ring alone is 1.5 times steeper than the whole netlist, so the first pair lands two codes low
    def hertz_at(code):
        return 1e9 + 1.2e6 * (code - 104.2)

    def alone_at(code):
        return 1e9 + 1.8e6 * (code - 104.2) + 0.2e6

    runs, alone = fake_ring(monkeypatch, hertz_at, alone_at)
    exact, lower, points = loop.preset_code(None, {}, 28, alone_at(128), LINEAR_DAC, lambda message: None)
    assert runs == [98, 102, 103, 104]
    assert lower == 103 and exact == pytest.approx(104.2, abs=1e-9)


def test_preset_code_rejects_a_falling_ring(monkeypatch):
    fake_ring(monkeypatch, lambda code: 1e9 - 1.2e6 * (code - 139.3), lambda code: 1e9 - 1.2e6 * (code - 139.3))
    with pytest.raises(loop.BenchError, match="does not speed up"):
        loop.preset_code(None, {}, 27, 1e9 + 1.2e6 * 11.3, LINEAR_DAC, lambda message: None)


def test_preset_code_rejects_a_code_outside_the_dac(monkeypatch):
    fake_ring(monkeypatch, lambda code: 1e9 + 1e5 * (code - 400), lambda code: 1e9 + 1e5 * (code - 400))
    with pytest.raises(loop.BenchError, match="outside the DAC"):
        loop.preset_code(None, {}, 27, 1e9 - 1e5 * 272, LINEAR_DAC, lambda message: None)


def band_ring(monkeypatch, hertz_of_band):
    asked = []

    def ring(folder, corner, code, vctrl, requests):
        assert code == 128
        asked.append([band for band, _ in requests])
        return {band: hertz_of_band(band) for band, _ in requests}

    monkeypatch.setattr(loop, "ring_alone", ring)
    return asked


def test_choose_band_takes_the_nearer_of_two_bracketing_bands(monkeypatch):
    # the ring alone at tt: bands 16 and 31 predict band 27, and the search walks down to 26 and 25
    def hertz_of_band(band):
        return {25: 965.10e6, 26: 1010.98e6}.get(band, 1 / (1.4794e-9 - (band - 16) * 0.04458e-9))

    asked = band_ring(monkeypatch, hertz_of_band)
    band, hertz = loop.choose_band(None, {}, LINEAR_DAC, lambda message: None)
    assert band == 26 and hertz == pytest.approx(1010.98e6)
    assert asked == [[16, 31], [27], [26], [25]]


def test_choose_band_picks_the_nearer_band_in_either_order(monkeypatch):
    # 2.4% below at band 27 and 2.8% above at band 28, then the same distances swapped
    for below, above, chosen in ((0.976e9, 1.028e9, 27), (0.972e9, 1.024e9, 28)):
        def hertz_of_band(band, below=below, above=above):
            return {16: 0.7e9, 31: 1.2e9}.get(band, below if band <= 27 else above)

        band_ring(monkeypatch, hertz_of_band)
        band, _ = loop.choose_band(None, {}, LINEAR_DAC, lambda message: None)
        assert band == chosen


def test_choose_band_needs_band_31_fastest(monkeypatch):
    band_ring(monkeypatch, lambda band: 1.2e9 if band == 16 else 0.7e9)
    with pytest.raises(loop.BenchError, match="band 31 is not faster"):
        loop.choose_band(None, {}, LINEAR_DAC, lambda message: None)


def test_ring_frequency_of_a_known_clock():
    times = np.arange(0, 30e-9, 5e-12)
    node = 0.9 + 0.8 * np.sin(2 * np.pi * 812.5e6 * times)
    assert loop.ring_frequency(times, node, 1.8) == pytest.approx(812.5e6, rel=1e-5)
    assert loop.ring_frequency(times[:1200], node[:1200], 1.8) is None


def fake_ring_session(monkeypatch, text_of_band):
    """Stands in for ngspice: writes each band's wave file named in the deck."""
    def session(folder, deck):
        for line in (folder / deck).read_text().splitlines():
            if line.startswith("wrdata "):
                name = line.split()[1]
                band = int(name.rsplit("band", 1)[1].split(".")[0])
                (folder / name).write_text(text_of_band(band))
        return ""

    monkeypatch.setattr(loop, "ngspice", session)


def sine_wave(hertz, stop):
    times = np.arange(0, stop, 5e-12)
    rows = [" time v(xvco.p1)"] + [f" {t:.10e} {0.9 + 0.8 * np.sin(2 * np.pi * hertz * t):.10e}" for t in times]
    return "\n".join(rows) + "\n"


def test_ring_alone_reads_each_band_of_the_session(tmp_path, monkeypatch):
    fake_ring_session(monkeypatch, lambda band: sine_wave(600e6 + 20e6 * band, 30e-9))
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    found = loop.ring_alone(tmp_path, corner, 128, 0.893, [(31, 3e8), (16, 3e8)])
    assert found[16] == pytest.approx(920e6, rel=1e-5) and found[31] == pytest.approx(1220e6, rel=1e-5)
    deck = (tmp_path / "ring_code128_31_16.sp").read_text()
    assert ".param vc=0.8930000" in deck and "cw_ref" not in deck
    assert deck.index("alter vb4 dc = 1.8") < deck.index("ring_code128_31_16_band31.txt")


def test_ring_alone_fails_on_too_few_periods(tmp_path, monkeypatch):
    fake_ring_session(monkeypatch, lambda band: sine_wave(300e6, 30e-9))
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    with pytest.raises(loop.BenchError, match="too few periods in band 26"):
        loop.ring_alone(tmp_path, corner, 128, 0.893, [(26, 8e8)])


def test_ring_alone_fails_on_a_garbled_wave(tmp_path, monkeypatch):
    fake_ring_session(monkeypatch, lambda band: " time v(other)\n 0 1\n")
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    with pytest.raises(loop.MEASURE_ERRORS):
        loop.ring_alone(tmp_path, corner, 128, 0.893, [(26, 8e8)])


def settling_trajectory(held, amplitude, period, cycles=loop.STEP_CYCLE + loop.SETTLE_CYCLES + loop.HOLD_CYCLES):
    """Zero before the step, 100 ps for held cycles after it, then a triangle limit cycle."""
    index = np.arange(cycles)
    errors = amplitude * (1 - 4 * np.abs((index / period) % 1 - 0.5))
    errors[:loop.STEP_CYCLE] = 0.0
    errors[loop.STEP_CYCLE:loop.STEP_CYCLE + held] = 100.0
    return errors


def printed(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("#"))}


def test_compare_model_judges_the_step_until_both_settle(capsys):
    transistors = settling_trajectory(12, 16.0, 20.0)
    model = transistors.copy()
    model[loop.STEP_CYCLE:loop.STEP_CYCLE + 12] -= 7.0
    # after the window the two limit cycles may part; only the hold figures see it
    model[loop.STEP_CYCLE + 12:] = settling_trajectory(0, 20.0, 10.0)[loop.STEP_CYCLE + 12:]
    loop.compare_model({"errors_ps": transistors}, (np.arange(transistors.size), model))
    figures = printed(capsys.readouterr().out)
    assert figures["model_error_pct"] == pytest.approx(7.0)
    assert figures["model_window_cycles"] == 12
    assert figures["hold_amplitude_ps"] == pytest.approx(16.0)
    assert figures["hold_period_cycles"] == pytest.approx(20.0)
    assert figures["model_hold_amplitude_ps"] == pytest.approx(20.0)
    assert figures["model_hold_period_cycles"] == pytest.approx(10.0)
    assert figures["hold_amplitude_difference_pct"] == pytest.approx(25.0)
    assert figures["hold_period_difference_pct"] == pytest.approx(100.0)
    assert figures["model_error_whole_run_pct"] > 20.0

    # the same two runs the other way round
    loop.compare_model({"errors_ps": model}, (np.arange(model.size), transistors))
    figures = printed(capsys.readouterr().out)
    assert figures["model_error_pct"] == pytest.approx(7.0)
    assert figures["hold_amplitude_ps"] == pytest.approx(20.0)
    assert figures["model_hold_period_cycles"] == pytest.approx(20.0)
    assert figures["hold_amplitude_difference_pct"] == pytest.approx(25.0)
    assert figures["hold_period_difference_pct"] == pytest.approx(100.0)


def test_hold_figures_start_after_the_settled_stretch(capsys):
    # a fast ripple inside the band for the 8 cycles after the window would halve the period
    transistors = settling_trajectory(12, 16.0, 20.0)
    transistors[loop.STEP_CYCLE + 12:loop.STEP_CYCLE + 20] = [15.0, -15.0] * 4
    loop.compare_model({"errors_ps": transistors}, (np.arange(transistors.size), settling_trajectory(12, 16.0, 20.0)))
    figures = printed(capsys.readouterr().out)
    assert figures["model_window_cycles"] == 12
    assert figures["hold_period_cycles"] == pytest.approx(20.0)
    assert figures["hold_amplitude_ps"] == pytest.approx(16.0)


def test_compare_model_waits_for_the_slower_run(capsys):
    transistors = settling_trajectory(12, 16.0, 20.0)
    slower = settling_trajectory(30, 16.0, 20.0)
    for first, second in ((transistors, slower), (slower, transistors)):
        loop.compare_model({"errors_ps": first}, (np.arange(first.size), second))
        figures = printed(capsys.readouterr().out)
        assert figures["model_window_cycles"] == 30
        # the slower run holds 100 ps while the faster one reaches -16 ps at cycle 40, 25 after the step
        assert figures["model_error_pct"] == pytest.approx(116.0, abs=1e-9)
        assert figures["model_worst_cycle"] == 25


def test_compare_model_judges_a_slipping_loop_over_the_whole_window(capsys):
    transistors = settling_trajectory(12, 16.0, 20.0)
    slipping = transistors.copy()
    slipping[loop.STEP_CYCLE:] = 10000.0
    # a loop that slips has no limit cycle to read, so the hold figures fail
    with pytest.raises(loop.MEASURE_ERRORS, match="does not move"):
        loop.compare_model({"errors_ps": slipping}, (np.arange(transistors.size), transistors))
    figures = printed(capsys.readouterr().out)
    assert figures["model_window_cycles"] == loop.SETTLE_CYCLES
    assert figures["model_error_pct"] == pytest.approx(10016.0)


def test_compare_model_needs_every_cycle():
    transistors = settling_trajectory(12, 16.0, 20.0)
    with pytest.raises(loop.MEASURE_ERRORS, match="missing"):
        loop.compare_model({"errors_ps": transistors}, (np.arange(transistors.size - 1), transistors[:-1]))


def edge_wave(path, ref_rise, div_rise, vdd=1.8):
    times = np.arange(0.0, 32e-9, 5e-12)
    ref = np.interp(times, [0, ref_rise - 25e-12, ref_rise + 25e-12, 1], [0, 0, vdd, vdd])
    div = np.interp(times, [0, div_rise - 25e-12, div_rise + 25e-12, 1], [0, 0, vdd, vdd])
    rows = [" time v(ref_clk) v(xpll.div_out)"] + [f" {t:.6e} {a:.6e} {b:.6e}" for t, a, b in zip(times, ref, div)]
    path.write_text("\n".join(rows) + "\n")


def test_settling_run_starts_on_the_reference_edge(tmp_path, monkeypatch):
    decks = []

    def session(folder, deck):
        decks.append(deck)
        if deck == "settling_start.sp":
            edge_wave(folder / "settling_start_wave.txt", 11.094e-9, 11.1013e-9)
        return ""

    monkeypatch.setattr(loop, "ngspice", session)
    monkeypatch.setattr(loop, "measure_settling", lambda wave, vdd: {"errors_ps": np.zeros(3)})
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    fit = {"coefficients": [1e9, 1e12, 0.0, 0.0], "v_lock": 0.9}
    result = loop.settling_run(tmp_path, corner, 27, 139.25, fit, (327e-12, 69e-12, 67e-12), 72e-15,
                               lambda message: None)
    assert decks == ["settling_start.sp", "settling.sp"]
    assert result["start_offset_ps"] == pytest.approx(7.3, abs=0.01)
    delay = float(re.search(r" delay=(\S+)", (tmp_path / "pll_analog_standin.spice").read_text())[1])
    assert delay == pytest.approx(11e-9 + 25e-12 + 69e-12 - 7.3e-12, abs=1e-14)


def test_settling_run_fails_without_a_divider_edge(tmp_path, monkeypatch):
    def session(folder, deck):
        edge_wave(folder / "settling_start_wave.txt", 11.094e-9, 31e-9)
        return ""

    monkeypatch.setattr(loop, "ngspice", session)
    corner = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.8}
    fit = {"coefficients": [1e9, 1e12, 0.0, 0.0], "v_lock": 0.9}
    with pytest.raises(loop.BenchError, match="no divider edge"):
        loop.settling_run(tmp_path, corner, 27, 139.25, fit, (327e-12, 69e-12, 67e-12), 72e-15, lambda message: None)


def test_slots_hold_the_worker_count(monkeypatch):
    monkeypatch.setattr(loop, "SLOTS", loop.threading.BoundedSemaphore(2))
    running, most = [], []
    lock = loop.threading.Lock()

    def one(name):
        with loop.slot(name):
            with lock:
                running.append(name)
                most.append(len(running))
            loop.time.sleep(0.05)
            with lock:
                running.remove(name)

    with loop.concurrent.futures.ThreadPoolExecutor(5) as pool:
        list(pool.map(one, [f"run{index}" for index in range(6)]))
    assert max(most) == 2


# The ten cycles' figures from a wave file of known edges

SHORT_START = 30e-9
SHORT_EXACT = 126.5621
SHORT_ERRORS = np.array([-2.3, 10.4, 21.2, 23.1, 15.3, 12.9, 9.5, -0.1, -3.3, -13.4, -8.0]) * 1e-12


def levels(edges_high, times, vdd, ramp=20e-12):
    """A logic node at the given times from (time, level) changes, each a ramp centred on its time."""
    points_t, points_v = [0.0], [edges_high[0][1] * vdd]
    for when, level in edges_high[1:]:
        points_t += [when - ramp / 2, when + ramp / 2]
        points_v += [points_v[-1], level * vdd]
    return np.interp(times, points_t + [1.0], points_v + [points_v[-1]])


def clock(rises, high, times, vdd):
    changes = [(0.0, 0)]
    for rise in rises:
        changes += [(rise, 1), (rise + high, 0)]
    return levels(changes, times, vdd)


def short_wave(path, decisions, div_rises=None, vdd=1.8):
    """The ten-cycle run's probes: a 1 GHz ring, reference edges every 20 ns from SHORT_START, divider
    edges SHORT_ERRORS after them, the detector's decisions from each falling reference edge, and the
    codes that the logic gives for those decisions from each edge on."""
    refs = SHORT_START + loop.T_REF * np.arange(loop.SHORT_CYCLES + 1)
    div_rises = refs + SHORT_ERRORS if div_rises is None else div_rises
    ring_rises = 2.3e-9 + 1e-9 * np.arange(235)
    times = np.arange(0.0, refs[-1] + 3e-9, 5e-12)
    taken, _ = loop.pllmeas.logic_codes(decisions[:loop.SHORT_CYCLES - 1], round(SHORT_EXACT * 65536), loop.BETA,
                                        loop.ALPHA, loop.G_PRESET, loop.STEP)
    columns = {"v(ref_clk)": clock(refs, 10e-9, times, vdd), "v(xpll.div_out)": clock(div_rises, 9e-9, times, vdd),
               "v(xpll.ring_out)": clock(ring_rises, 0.5e-9, times, vdd),
               "v(clk_out)": clock(ring_rises + 0.1e-9, 0.5e-9, times, vdd),
               "v(early)": levels([(0.0, 0)] + [(ref + 10.2e-9, early) for ref, early in zip(refs, decisions)], times, vdd),
               "i(vdda)": np.full(times.size, -9e-3)}
    for bit in range(8):
        changes = [(0.0, taken[0] >> bit & 1)] + [(ref + 2e-9, code >> bit & 1) for ref, code in zip(refs, taken)]
        columns[f"v(code{bit})"] = levels(changes, times, vdd)
    names = loop.SHORT_PROBES
    rows = [" time " + " ".join(names)]
    rows += [f" {t:.6e} " + " ".join(f"{columns[name][index]:.5e}" for name in names) for index, t in enumerate(times)]
    path.write_text("\n".join(rows) + "\n")
    return ring_rises


def measure_known_short(tmp_path, decisions, div_rises=None):
    ring = short_wave(tmp_path / "short_wave.txt", decisions, div_rises)
    # N*KT this small leaves every divided period below the period check's floor, which its own tests cover
    return loop.measure_short(tmp_path / "short_wave.txt", 1.8, SHORT_START, ring, SHORT_EXACT, 1e-15, (8e6, 16e6))


RIGHT_DECISIONS = [int(error < 0) for error in SHORT_ERRORS[:loop.SHORT_CYCLES]]


def test_short_figures_of_a_run_in_lock(tmp_path):
    short = measure_known_short(tmp_path, RIGHT_DECISIONS)
    assert short["count_errors"] == 0 and short["divided_periods"] == 10
    assert (short["decision_sign_errors"], short["code_sign_errors"], short["period_sign_errors"]) == (0, 0, 0)
    assert short["phase_error_ps"] == pytest.approx(23.1, abs=0.05)
    assert short["errors_ps"][:loop.SHORT_CYCLES] == pytest.approx(SHORT_ERRORS[:loop.SHORT_CYCLES] * 1e12, abs=0.05)
    rows = (tmp_path / "short_cycles.csv").read_text().splitlines()
    assert rows[0] == "cycle,t_ref_s,error_ps,ring_edges,decision_early,code"
    assert rows[10].split(",")[2:5] == ["-13.4000", "20", "1"]


def test_short_figures_of_an_inverted_detector(tmp_path):
    # the logic follows the inverted decisions, so only their comparison with the phase error can fail
    short = measure_known_short(tmp_path, [1 - early for early in RIGHT_DECISIONS])
    assert short["code_sign_errors"] == 0
    assert short["decision_sign_errors"] == int(np.count_nonzero(np.abs(SHORT_ERRORS[:loop.SHORT_CYCLES]) > 5e-12))
    assert short["count_errors"] == 0


@pytest.mark.parametrize("period, count", [(19e-9, 19), (21e-9, 21)])
def test_short_figures_of_a_divider_one_off(tmp_path, period, count):
    rises = SHORT_START - 2.3e-12 + period * np.arange(loop.SHORT_CYCLES + 1)
    decisions = [int(period < loop.T_REF)] * loop.SHORT_CYCLES
    short = measure_known_short(tmp_path, decisions, rises)
    assert short["count_errors"] == short["divided_periods"] >= 9
    assert set(short["divided_counts"]) == {count}
    assert short["phase_error_ps"] >= 9000
