"""Known-answer and failure tests of the block measurements' arithmetic (no ngspice run)."""

import math
import pathlib
import sys

import numpy as np
import pytest

MODEL = pathlib.Path(__file__).resolve().parents[1] / "benches/model"
sys.path.insert(0, str(MODEL))
import blocks  # noqa: E402
import model  # noqa: E402
import ring  # noqa: E402
from blocks import MeasureError  # noqa: E402

VDD = 1.8


# ngspice output

def test_values_last_one_counts():
    text = "dac_level_0 = 7.6e-01\nnoise line\n  dac_level_0   =  0.80 from=1n to=2n\nflip_ps = -1.25\n"
    values = blocks.read_values(text, ["dac_level_0", "flip_ps"])
    assert values == {"dac_level_0": 0.80, "flip_ps": -1.25}


@pytest.mark.parametrize("text", ["flip_ps = abc\n", "flip_ps = nan\n", "other = 1\n", ""])
def test_values_missing_or_garbled(text):
    with pytest.raises(MeasureError):
        blocks.read_values(text, ["flip_ps"])


def test_error_lines_void_a_run():
    blocks.check_log("Note: no compatibility mode selected\nflip_ps = 1\n", "deck")
    for line in ("Error: RHS \"x\" invalid", "doAnalyses: TRAN:  Timestep too small", "Error on line 12"):
        with pytest.raises(MeasureError):
            blocks.check_log(f"op\n{line}\n", "deck")


def write(path, text):
    path.write_text(text)
    return path


def test_wave_columns(tmp_path):
    path = write(tmp_path / "w.txt", " time v(ring_out) v(vctrl)\n0 0 0.9\n1e-9 1.8 0.91\n2e-9 0 0.92\n")
    time, columns = blocks.read_wave(path, ["v(ring_out)", "v(vctrl)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(columns["v(vctrl)"]) == [0.9, 0.91, 0.92]


@pytest.mark.parametrize("text", [
    " time v(ring_out)\n0 0\n1e-9 x\n",            # garbled
    " time v(ring_out)\n0 0\n",                     # one row
    " time v(ring_out)\n0 0\n2e-9 1\n1e-9 0\n",     # time backwards
    " v(ring_out) time\n0 0\n1e-9 1\n",             # no time first
    " time v(other)\n0 0\n1e-9 1\n",                # no such column
])
def test_wave_bad_files(tmp_path, text):
    with pytest.raises(MeasureError):
        blocks.read_wave(write(tmp_path / "w.txt", text), ["v(ring_out)"])


def test_wave_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_wave(tmp_path / "none.txt", ["v(ring_out)"])


# edges

def square(frequency, stop, step, delay=0.0):
    """A clock with 20%-of-period linear edges, rising through VDD/2 at delay + k/frequency."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = 0.1
    level = np.clip((phase + edge) / (2 * edge), 0, 1)
    level = np.where(phase > 0.5 - edge, np.clip((0.5 + edge - phase) / (2 * edge), 0, 1), level)
    level = np.where(phase > 0.5 + edge, np.clip((phase - 1 + edge) / (2 * edge), 0, 1), level)
    return time, VDD * level


def test_crossings_rising_and_falling():
    time, voltage = square(1e9, 5.5e-9, 1e-12, delay=0.25e-9)
    rising = blocks.crossings(time, voltage, VDD / 2)
    falling = blocks.crossings(time, voltage, VDD / 2, rising=False)
    assert np.allclose(rising, 0.25e-9 + 1e-9 * np.arange(0, 6), atol=1e-15)
    assert np.allclose(falling, 0.75e-9 + 1e-9 * np.arange(0, 5), atol=1e-15)


def test_crossings_ignore_ringing():
    time = np.arange(6) * 1e-10
    voltage = np.array([0, 1.0, 0.85, 0.95, 0.1, 1.7])
    assert np.allclose(blocks.crossings(time, voltage, 0.9), [0.9e-10, 4.5e-10], atol=1e-16)


def test_ring_result_known_frequency_and_vctrl():
    time, voltage = square(800e6, 20e-9, 2.5e-12, delay=0.1e-9)
    # the first periods run 5% slow, which the settling periods must leave out
    settle = 0.1e-9 + ring.SETTLE_PERIODS / 800e6
    stretched = np.where(time < settle, time / 1.05, time - settle * (1 - 1 / 1.05))
    vctrl = 0.9 + 0.01 * np.sin(2 * math.pi * 800e6 * time)
    result = ring.ring_result(stretched, voltage, vctrl, VDD, 6)
    assert result.hz == pytest.approx(800e6, rel=1e-6)
    assert result.vctrl_v == pytest.approx(0.9, abs=1e-4)
    assert result.steps_per_period == pytest.approx(500, rel=0.01)


def test_ring_result_too_few_periods():
    time, voltage = square(800e6, 10e-9, 2.5e-12)
    assert ring.ring_result(time, voltage, np.full(time.size, 0.9), VDD, 6) is None


# DAC

def dac_levels(zero, lsb, error_on_msb=0.0):
    levels = {0: zero, 255: zero + 255 * lsb}
    for bit in range(8):
        levels[1 << bit] = zero + (1 << bit) * lsb + (error_on_msb if bit == 7 else 0.0)
    return levels


def test_dac_superposition():
    dac = blocks.dac_keys(dac_levels(0.76, 1.16e-3))
    assert dac.bit_v[0] == pytest.approx(1.16e-3)
    assert dac.bit_v[7] == pytest.approx(128 * 1.16e-3)
    assert dac.vctrl(5) == pytest.approx(0.76 + 5 * 1.16e-3)
    assert dac.superposition_error_lsb == pytest.approx(0, abs=1e-9)
    assert dac.code_at(0.76 + 100.5 * 1.16e-3) == pytest.approx(100.5)


def test_dac_superposition_error_sign():
    # the msb alone reads 2 mV high, so the sum of the bits overshoots code 255 by 2 mV
    dac = blocks.dac_keys(dac_levels(0.76, 1.16e-3, error_on_msb=2e-3))
    assert dac.superposition_error_mv == pytest.approx(2.0)
    assert dac.superposition_error_lsb == pytest.approx(2e-3 / 1.16e-3)


def test_dac_missing_code():
    levels = dac_levels(0.76, 1e-3)
    del levels[16]
    with pytest.raises(MeasureError):
        blocks.dac_keys(levels)


def code_wave(currents, late=0.0):
    """A clocked run's ammeter trace: each code's current from its loading edge (plus late), with a
    large spike of switching charge in the first 2 ns after the edge."""
    time = np.arange(0, blocks.TABLE_FIRST_FALL + len(currents) * blocks.REF_PERIOD + 1e-9, 0.25e-9)
    since = time - blocks.TABLE_FIRST_FALL - late
    code = np.clip(np.floor(since / blocks.REF_PERIOD), 0, len(currents) - 1).astype(int)
    current = np.asarray(currents)[code]
    spike = (since % blocks.REF_PERIOD) < 2e-9
    return time, np.where(spike, current + 50e-6, current)


def binary_currents(lsb=345e-9, offset=10e-6, errors=None):
    currents = offset + lsb * np.arange(256, dtype=float)
    for code, error in (errors or {}).items():
        currents[code:] += error * lsb
    return currents


def test_code_currents_known_answer():
    currents = binary_currents()
    time, trace = code_wave(currents)
    assert blocks.code_currents(time, trace) == pytest.approx(list(currents), abs=1e-12)


def test_code_currents_catch_a_late_code():
    # a code that lands 10 ns late leaves the window half on the code before it
    currents = binary_currents()
    time, trace = code_wave(currents, late=15e-9)
    means = blocks.code_currents(time, trace)
    assert abs(means[100] - currents[100]) > 0.5 * 345e-9


def test_code_currents_short_run_fails():
    time, trace = code_wave(binary_currents()[:200])
    with pytest.raises(MeasureError):
        blocks.code_currents(time, trace)


def static_levels(zero=0.75, lsb=1.14e-3):
    return blocks.dac_keys(dac_levels(zero, lsb))


def test_dac_table_known_answer():
    # the current's own scale and offset drop out: codes 0 and 255 land on the static levels
    table = blocks.dac_table(list(binary_currents(errors={128: 0.4})), static_levels())
    lsb = (255 * 1.14e-3) / 255
    assert table.zero_v == pytest.approx(0.75)
    assert table.full_v == pytest.approx(0.75 + 255 * 1.14e-3)
    assert table.step_error_lsb == pytest.approx(1.4 / (1 + 0.4 / 255) - 1, rel=1e-9)
    assert table.worst_step_code == 127
    assert table.step_lsb(127) == pytest.approx(1.4 / (1 + 0.4 / 255), rel=1e-9)
    assert table.vctrl(128) - table.vctrl(127) == pytest.approx(1.4 * 1.14e-3 / (1 + 0.4 / 255), rel=1e-9)
    assert table.code_at(table.vctrl(40) + 0.25 * (table.vctrl(41) - table.vctrl(40))) == pytest.approx(40.25)
    assert table.lsb_v == pytest.approx(lsb * 1.0, rel=1e-9)


@pytest.mark.parametrize("errors, code", [({64: 0.3, 192: -0.2}, 63), ({64: 0.2, 192: -0.3}, 191)])
def test_dac_table_worst_step_in_either_order(errors, code):
    table = blocks.dac_table(list(binary_currents(errors=errors)), static_levels())
    assert table.worst_step_code == code
    assert table.step_error_lsb == pytest.approx(0.3, abs=0.01)


def test_dac_table_anchor_error():
    # the static level at code 128 sits 2 mV above the line through codes 0 and 255
    table = blocks.dac_table(list(binary_currents()), blocks.dac_keys(dac_levels(0.75, 1.14e-3, error_on_msb=2e-3)))
    assert table.anchor_error_lsb == pytest.approx(-2e-3 / 1.14e-3, rel=1e-6)


def test_dac_table_refuses_bad_input():
    static = static_levels()
    with pytest.raises(MeasureError):
        blocks.dac_table(list(binary_currents())[:255], static)
    with pytest.raises(MeasureError):
        blocks.dac_table(list(binary_currents(errors={100: -1.5})), static)
    with pytest.raises(MeasureError):
        blocks.dac_table(list(binary_currents(lsb=-345e-9)), static)
    garbled = list(binary_currents())
    garbled[7] = math.nan
    with pytest.raises(MeasureError):
        blocks.dac_table(garbled, static)
    with pytest.raises(MeasureError):
        blocks.dac_table(list(binary_currents()), static).vctrl(256)


def test_dac_table_deck_steps_every_code():
    corner = blocks.Corner("tt", "header.spice", "netlist.spice", 1.8, 27, pathlib.Path("."))
    deck = blocks.dac_table_deck(corner, 1.8, "dac_table")
    assert "vmeter dac_out iout 0" in deck
    assert " dac_out pll_dac" in deck and "xlpf 0 iout vctrl pll_lpf" in deck
    # bit b first rises 5 ns before the falling edge that loads code 2^b, and its period is 2^(b+1) codes
    for bit in range(8):
        line = next(line for line in deck.splitlines() if line.startswith(f"vc{bit} "))
        delay, period = float(line.split()[5]), float(line.split()[9].rstrip(")"))
        assert delay == pytest.approx(blocks.TABLE_FIRST_FALL + 2 ** bit * blocks.REF_PERIOD - 5e-9)
        assert period == pytest.approx(2 ** (bit + 1) * blocks.REF_PERIOD)
    stop = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(blocks.TABLE_FIRST_FALL + 256 * blocks.REF_PERIOD)


# filter

def two_poles(frequency, first, second, gain=3300.0):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_two_poles_known_answer():
    frequency = np.geomspace(10e3, 25e6, 60)
    first, second, misfit, _ = blocks.fit_two_poles(frequency, two_poles(frequency, 8e6, 16e6))
    assert first == pytest.approx(8e6, rel=1e-3)
    assert second == pytest.approx(16e6, rel=1e-3)
    assert misfit < 1e-4


def test_two_poles_order_does_not_matter():
    frequency = np.geomspace(10e3, 25e6, 60)
    first, second, _, _ = blocks.fit_two_poles(frequency, two_poles(frequency, 20e6, 5e6))
    assert (first, second) == (pytest.approx(5e6, rel=1e-3), pytest.approx(20e6, rel=1e-3))


def test_two_poles_rejects_other_shapes():
    frequency = np.geomspace(10e3, 25e6, 60)
    s = 2j * math.pi * frequency
    with pytest.raises(MeasureError):
        blocks.fit_two_poles(frequency, 1 + s / (2 * math.pi * 8e6))
    with pytest.raises(MeasureError):
        blocks.fit_two_poles(frequency, 1 / (1 + s / (2 * math.pi * 8e6)) ** 3)
    garbled = two_poles(frequency, 8e6, 16e6)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        blocks.fit_two_poles(frequency, garbled)


def test_two_poles_with_a_third_pole():
    # 8 and 16 MHz with the DAC's own pole at 100 MHz, which a two-pole fit merges into one double pole
    frequency = np.geomspace(10e3, 25e6, 60)
    s = 2j * math.pi * frequency
    first, second, misfit, third = blocks.fit_two_poles(frequency, two_poles(frequency, 8e6, 16e6) / (1 + s / (2 * math.pi * 100e6)))
    assert (first, second, third) == (pytest.approx(8e6, rel=1e-4), pytest.approx(16e6, rel=1e-4), pytest.approx(100e6, rel=1e-3))
    assert misfit < 1e-4
    # halving one pole is seen
    first, second, _, _ = blocks.fit_two_poles(frequency, two_poles(frequency, 4e6, 16e6) / (1 + s / (2 * math.pi * 100e6)))
    assert first == pytest.approx(4e6, rel=1e-4)


def test_two_poles_reports_its_miss():
    # a zero at 50 MHz is printed as the fit's miss rather than stopping the bench
    frequency = np.geomspace(10e3, 25e6, 60)
    s = 2j * math.pi * frequency
    assert blocks.fit_two_poles(frequency, two_poles(frequency, 8e6, 16e6) * (1 + s / (2 * math.pi * 50e6)))[2] > 0.02


def test_ac_file(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency response_re response_im\n1e4 3300 -6\n1e5 3290 -60\n1e6 3000 -600\n")
    frequency, response = blocks.read_ac(path)
    assert response[2] == 3000 - 600j
    with pytest.raises(MeasureError):
        blocks.read_ac(write(tmp_path / "bad.txt", " frequency re im\n1e4 3300\n"))


# detector

def fake_ngspice(text):
    return lambda folder, name, deck: text


def corner(tmp_path):
    return blocks.Corner("tt", "h.spice", "n.spice", VDD, 27, tmp_path)


def test_bpd_offset_is_the_pin_difference(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "ngspice", fake_ngspice(
        "decision_late = 1e-7\ndecision_early = 1.8\nflip_source_ps = 0.171\nflip_ps = 0.14\n"))
    assert blocks.measure_bpd_offset(corner(tmp_path)) == pytest.approx(0.14)


@pytest.mark.parametrize("text", [
    "decision_late = 1.8\ndecision_early = 0\nflip_source_ps = 0.2\nflip_ps = 0.2\n",   # decisions swapped
    "decision_late = 0\ndecision_early = 1.8\nflip_source_ps = 0.2\nflip_ps = 5.2\n",   # pins off the sources
    "decision_late = 0\ndecision_early = 1.8\nflip_source_ps = 0.2\n",                  # no pin figure
])
def test_bpd_offset_failures(tmp_path, monkeypatch, text):
    monkeypatch.setattr(blocks, "ngspice", fake_ngspice(text))
    with pytest.raises(MeasureError):
        blocks.measure_bpd_offset(corner(tmp_path))


# divider

def test_launch_delay():
    clock = 0.2e-9 + 1e-9 * np.arange(64)
    output = clock[[19, 39, 59]] + 295e-12
    assert blocks.launch_delay(clock, output, 20, 1e-9) == pytest.approx(295e-12)


def test_launch_delay_wrong_ratio():
    clock = 1e-9 * np.arange(64)
    with pytest.raises(MeasureError):
        blocks.launch_delay(clock, clock[[19, 40]] + 0.3e-9, 20, 1e-9)
    with pytest.raises(MeasureError):
        blocks.launch_delay(clock, clock[[19]] + 0.3e-9, 20, 1e-9)


# bias start-up (the known answers of the bias bench's own self-test)

def ramp(time, start, width=100e-9):
    x = (time - start) / width
    return np.clip(x, 0, 1)


def settle_overshoot(time, start, width=100e-9):
    x = (time - start) / width
    return (x >= 0) * (1 + 0.3 * np.exp(-x * (x >= 0)))


BIAS_TIME = np.arange(5001) * 1e-9
BIAS_SUPPLY = 1.8 * np.clip(BIAS_TIME / 200e-9, 0, 1)


@pytest.mark.parametrize("currents, expect", [
    ((10e-6 * ramp(BIAS_TIME, 500e-9), 10e-6 * ramp(BIAS_TIME, 300e-9), 20e-6 * settle_overshoot(BIAS_TIME, 200e-9)), 415e-9),
    ((10e-6 * ramp(BIAS_TIME, 200e-9), 10e-6 * ramp(BIAS_TIME, 300e-9), 20e-6 * settle_overshoot(BIAS_TIME, 600e-9)), 599.2e-9),
    ((10e-6 * settle_overshoot(BIAS_TIME, 100e-9), 10e-6 * ramp(BIAS_TIME, 800e-9), 20e-6 * ramp(BIAS_TIME, 300e-9)), 715e-9),
    ((np.full(5001, 10e-12), np.full(5001, 10e-12), np.full(5001, 20e-12)), 5e-6 - 180e-9),
    ((-10e-6 * ramp(BIAS_TIME, 500e-9), -10e-6 * ramp(BIAS_TIME, 300e-9), -20e-6 * ramp(BIAS_TIME, 200e-9)), 5e-6 - 180e-9),
])
def test_startup_known_answers(currents, expect):
    assert blocks.startup_time(BIAS_TIME, BIAS_SUPPLY, currents) == pytest.approx(expect, abs=3e-9)


def test_startup_needs_all_outputs():
    with pytest.raises(MeasureError):
        blocks.startup_time(BIAS_TIME, BIAS_SUPPLY, (np.ones(5001), np.ones(5001)))


# ring table arithmetic

LINEAR = {band: [1 / (1e-9 + (31 - band) * 30e-12 + extra) for extra in (300e-12, 150e-12, 0)] for band in (0, 10, 21, 31)}


def test_prediction_exact_when_periods_are_linear():
    predicted = ring.predict_band(LINEAR, 26)
    assert predicted == pytest.approx([1 / (1e-9 + 5 * 30e-12 + extra) for extra in (300e-12, 150e-12, 0)], rel=1e-12)
    # beyond the measured bands too
    table = {band: LINEAR[band] for band in (10, 21)}
    assert ring.predict_band(table, 31) == pytest.approx(LINEAR[31], rel=1e-12)


def test_prediction_uses_periods_not_frequencies():
    table = {0: [400e6], 10: [600e6]}
    # the period halfway between 2.5 ns and 1.667 ns is 2.083 ns, 480 MHz; frequencies would give 500
    assert ring.predict_band(table, 5)[0] == pytest.approx(480e6, rel=1e-9)


def test_nearest_bands_take_the_lower_on_a_tie():
    assert ring.nearest_bands([0, 10, 21, 31], 5) == (0, 10)
    assert ring.nearest_bands([0, 10, 21, 31], 16) == (21, 10)
    assert ring.nearest_bands([31, 21], 29) == (31, 21)
    with pytest.raises(MeasureError):
        ring.nearest_bands([10], 5)


def test_check_error_is_the_worst_with_its_sign():
    measured = [f * factor for f, factor in zip(ring.predict_band(LINEAR, 26), (1.0, 1.02, 0.99))]
    assert ring.prediction_error_pct(LINEAR, 26, measured) == pytest.approx(100 * (1 / 1.02 - 1))
    measured = [f * factor for f, factor in zip(ring.predict_band(LINEAR, 26), (1.0, 0.98, 1.01))]
    assert ring.prediction_error_pct(LINEAR, 26, measured) == pytest.approx(100 * (1 / 0.98 - 1))
    with pytest.raises(MeasureError):
        ring.prediction_error_pct(LINEAR, 21, LINEAR[21])


def test_interpolate_and_extrapolate():
    grid = [0.8, 0.9, 1.0]
    values = [600.0, 700.0, 760.0]
    assert ring.interpolate(grid, values, 0.95) == pytest.approx(730.0)
    assert ring.interpolate(grid, values, 0.7) == pytest.approx(500.0)
    assert ring.interpolate(grid, values, 1.1) == pytest.approx(820.0)


def test_nearest_band_to_a_target():
    grid = [0.76, 0.91, 1.06]
    band, frequency = ring.nearest_band(LINEAR, grid, 0.91, 1e9)
    expected = min(range(32), key=lambda one: abs(1 / (1.15e-9 + (31 - one) * 30e-12) - 1e9))
    assert band == expected
    assert frequency == pytest.approx(1 / (1.15e-9 + (31 - band) * 30e-12))


def test_nearest_band_takes_a_measured_probe():
    grid = [0.76, 0.91, 1.06]
    # 806.5 MHz predicted in band 28, 787.4 MHz in band 27, 826.4 MHz in band 29
    assert ring.nearest_band(LINEAR, grid, 0.91, 800e6)[0] == 28
    band, frequency = ring.nearest_band(LINEAR, grid, 0.91, 800e6, {28: 700e6})
    assert band == 27 and frequency == pytest.approx(1 / (1.15e-9 + 4 * 30e-12))
    assert ring.nearest_band(LINEAR, grid, 0.91, 800e6, {12: 801e6}) == (12, 801e6)


def test_fractional_code_and_nkt():
    assert ring.fractional_code(139, 999.777e6, 1000.936e6, 1e9) == pytest.approx(139 + 0.223 / 1.159, rel=1e-9)
    # a target above the upper code is reached beyond it
    assert ring.fractional_code(10, 100e6, 101e6, 102e6) == pytest.approx(12)
    # 20 periods of 1 ns against 0.999 ns: 20 ps for the code
    assert ring.nkt_ps(20, 1e9, 1 / 0.999e-9) == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(MeasureError):
        ring.fractional_code(139, 1000.9e6, 999.8e6, 1e9)
    with pytest.raises(MeasureError):
        ring.nkt_ps(20, 0, 1e9)


# the bench's own choices

def test_second_supply():
    assert model.supply2_of(blocks.Corner("tt", "", "", 1.8, 27, None)) == pytest.approx(1.71)
    assert model.supply2_of(blocks.Corner("ff_cold", "", "", 1.89, -40, None)) == pytest.approx(1.7955)
    assert model.supply2_of(blocks.Corner("ss_hot", "", "", 1.71, 125, None)) == pytest.approx(1.8)


def test_check_band_is_the_middle_of_the_widest_gap():
    assert model.check_band_of([0, 16, 21, 27, 31]) == 8
    assert model.check_band_of([0, 13, 22, 27, 31]) == 6


def test_sessions_balance_and_keep_every_run():
    runs = [ring.RingRun(band, code, 400e6 + band * 30e6) for band in (0, 16, 31) for code in (0, 64, 128, 192, 255)]
    sessions = model.chunks(runs, 2)
    assert sorted((run.band, run.code) for session in sessions for run in session) == sorted((run.band, run.code) for run in runs)
    weights = [sum(run.stop * run.guess_hz for run in session) for session in sessions]
    assert max(weights) / min(weights) < 1.2


def test_vctrl_grid_must_rise():
    results = {(band, code): ring.RingResult(1e9, 0.76 + code * 1e-3 + band * 1e-5, 50) for band in (0, 31) for code in (0, 128)}
    grid, spread = model.vctrl_grid(results, (0, 31), (0, 128))
    assert grid == pytest.approx([0.76 + 15.5e-5, 0.888 + 15.5e-5])
    assert spread == pytest.approx(31e-5)
    results[(0, 128)] = ring.RingResult(1e9, 0.5, 50)
    results[(31, 128)] = ring.RingResult(1e9, 0.5, 50)
    with pytest.raises(MeasureError):
        model.vctrl_grid(results, (0, 31), (0, 128))


# block file

def test_block_file_round_trip(tmp_path):
    entries = [("corner", "tt"), ("vdd_v", 1.8), ("ring_check_band", 26), ("dac_bit_v", [0.00117, 0.00233]),
               ("lpf_pole1_mhz", 7.8384567891)]
    text = blocks.format_block_file(entries, ["generated by benches/model/model.py"])
    assert text.splitlines()[0] == "# generated by benches/model/model.py"
    assert "ring_check_band = 26\n" in text
    assert "dac_bit_v = 0.00117 0.00233\n" in text
    assert "lpf_pole1_mhz = 7.838457\n" in text
    path = write(tmp_path / "blocks.txt", text)
    assert blocks.read_block_file(path) == {"corner": "tt", "vdd_v": "1.8", "ring_check_band": "26",
                                            "dac_bit_v": "0.00117 0.00233", "lpf_pole1_mhz": "7.838457"}


@pytest.mark.parametrize("entries", [
    [("vdd_v", 1.8), ("vdd_v", 1.8)],
    [("vdd v", 1.8)],
    [("lpf_pole1_mhz", math.nan)],
    [("ring_vctrl_v", [])],
    [("run", "bench # model")],
])
def test_block_file_refuses(entries):
    with pytest.raises(MeasureError):
        blocks.format_block_file(entries)


def test_block_file_unparsed_line(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_block_file(write(tmp_path / "b.txt", "corner = tt\nvdd_v 1.8\n"))
    with pytest.raises(MeasureError):
        blocks.read_block_file(write(tmp_path / "b.txt", "corner = tt\ncorner = ss\n"))


# noise keys

def test_noise_at_every_corner(tmp_path):
    write(tmp_path / "noise.py", "def noise_keys(corner, folder):\n    return {'noise_fosc_mhz': corner.name}\n")
    for name, vdd, temp in (("tt", VDD, 27), ("ss_hot", 1.71, 125), ("ff_cold", 1.89, -40)):
        corner = blocks.Corner(name, "", "", vdd, temp, tmp_path)
        assert model.noise_entries(corner, print, tmp_path / "noise.py") == {"noise_fosc_mhz": name}


def test_noise_missing_fails(tmp_path):
    hot = blocks.Corner("ss_hot", "", "", 1.71, 125, tmp_path)
    with pytest.raises(MeasureError):
        model.noise_entries(hot, print, tmp_path / "noise.py")


@pytest.mark.parametrize("text", [
    "def other(corner, folder):\n    return {}\n",
    "def noise_keys(corner, folder):\n    raise RuntimeError('no ring')\n",
    "def noise_keys(corner, folder):\n    return {}\n",
    "import no_such_module\n",
])
def test_noise_failures_fail_the_bench(tmp_path, text):
    tt = blocks.Corner("tt", "", "", VDD, 27, tmp_path)
    with pytest.raises(MeasureError):
        model.noise_entries(tt, print, write(tmp_path / "noise.py", text))


# deck levels

def evaluate(expression, code):
    return eval(expression.strip("{}"), {"floor": math.floor, "code": code})


def test_code_and_register_levels():
    for code in (0, 5, 128, 139, 255):
        bits = [evaluate(blocks.bit_expression(bit, VDD), code) for bit in range(8)]
        assert bits == [VDD * (code >> bit & 1) for bit in range(8)]
        ic_line = blocks.register_state("xpll.", VDD)[0]
        for bit in range(8):
            level = ic_line.split(f"v(xpll.xdac.xff{bit}.s1)=")[1].split("}")[0] + "}"
            assert evaluate(level, code) == pytest.approx(VDD * (1 - (code >> bit & 1)))


def test_band_levels_msb_first():
    assert ring.band_levels(22, VDD) == ["1.8", "0", "1.8", "1.8", "0"]
    assert ring.band_levels(0, VDD) == ["0"] * 5


def test_dac_register_that_never_loaded():
    with pytest.raises(MeasureError):
        blocks.dac_keys({code: 0.9067 for code in blocks.DAC_CODES})
    levels = dac_levels(0.76, 1e-3)
    levels[4] = 0.76
    with pytest.raises(MeasureError):
        blocks.dac_keys(levels)


# lock point search

class FakeWorkers:
    """Answers ring runs from a known frequency against code."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.pairs = []

    def submit(self, priority, function, corner, supply, runs, tag):
        import concurrent.futures
        self.pairs.append(runs[0].code)
        future = concurrent.futures.Future()
        future.set_result({(run.band, run.code): ring.RingResult(self.frequency(run.code), 0.9, 50) for run in runs})
        return future


def lock_setup(offset_codes):
    dac = blocks.dac_keys(dac_levels(0.76, 1e-3))
    grid = [dac.vctrl(code) for code in model.CODES]
    table = {27: [890e6 + 1e6 * (code + offset_codes) for code in model.CODES]}
    return dac, grid, table


def test_lock_point_from_a_good_guess():
    dac, grid, table = lock_setup(10)
    workers = FakeWorkers(lambda code: 900e6 + 1e6 * code)
    code, nkt, f_lower, f_upper = model.lock_point(workers, blocks.Corner("tt", "", "", VDD, 27, None), table, grid, dac, 27, 20, 0)
    assert len(workers.pairs) == 1 and workers.pairs[0] in (99, 100)
    assert code == pytest.approx(100.0)
    assert nkt == pytest.approx(20.0, rel=2e-3)
    assert f_upper - f_lower == pytest.approx(1e6)


def test_lock_point_moves_by_the_table_slope():
    # the table is ten codes slow against the ring, so the first pair misses and the second holds
    dac, grid, table = lock_setup(0)
    workers = FakeWorkers(lambda code: 900e6 + 1e6 * code)
    code, _, _, _ = model.lock_point(workers, blocks.Corner("tt", "", "", VDD, 27, None), table, grid, dac, 27, 20, 0)
    assert len(workers.pairs) == 2 and workers.pairs[0] in (109, 110) and workers.pairs[1] in (99, 100)
    assert code == pytest.approx(100.0)


def test_lock_point_outside_the_dac():
    dac, grid, table = lock_setup(10)
    workers = FakeWorkers(lambda code: 500e6 + 1e6 * code)
    with pytest.raises(MeasureError):
        model.lock_point(workers, blocks.Corner("tt", "", "", VDD, 27, None), table, grid, dac, 27, 20, 0)


# temperature drift

def test_corner_at_moves_only_the_temperature(tmp_path):
    header = write(tmp_path / "header.spice", "* ss_hot\n.include models.spice\n.temp 125\n.param vdd=1.71\n")
    hot = blocks.Corner("ss_hot", str(header), "cells.spice", 1.71, 125, tmp_path)
    warm = model.corner_at(hot, 165, "warm")
    assert warm.temp == 165 and warm.vdd == 1.71 and warm.netlist == "cells.spice"
    assert pathlib.Path(warm.header).read_text() == "* ss_hot\n.include models.spice\n.temp 165\n.param vdd=1.71\n"
    cool = model.corner_at(hot, 85, "cool")
    assert ".temp 85\n" in pathlib.Path(cool.header).read_text()
    assert header.read_text().count(".temp 125") == 1


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", "* tt\n.temp 27\n.temp 27\n"])
def test_corner_at_needs_one_temperature_line(tmp_path, text):
    corner = blocks.Corner("tt", str(write(tmp_path / "header.spice", text)), "", VDD, 27, tmp_path)
    with pytest.raises(MeasureError):
        model.corner_at(corner, 67, "warm")


def test_drift_n_farthest_from_mid_scale():
    assert model.drift_n_of({12: 122.9, 16: 118.0, 20: 139.5}) == 20
    assert model.drift_n_of({12: 139.5, 16: 118.0, 20: 122.9}) == 12
    assert model.drift_n_of({12: 109.1, 16: 105.8, 20: 127.9}) == 16
    assert model.drift_n_of({12: 120.0, 16: 135.0, 20: 127.5}) == 16


# ring decks

def test_tuning_path_ring_holds_vctrl_at_each_level():
    corner = blocks.Corner("tt", "header.spice", "cells.spice", VDD, 27, pathlib.Path("/tmp"))
    runs = [ring.RingRun(0, 0, 400e6, vctrl_v=0.75), ring.RingRun(31, 0, 1e9, vctrl_v=0.75),
            ring.RingRun(16, 128, 700e6, vctrl_v=0.89)]
    deck = ring.ring_deck(corner, VDD, runs, "t")
    assert "vctl vctrl 0 {vc}" in deck
    assert "xdac " not in deck and "xlpf " not in deck
    # no net left on a capacitor alone, which gives ngspice a singular operating point
    assert "ref_clk" not in deck and "iout" not in deck
    assert deck.count("alterparam vc = ") == 2
    assert "alterparam vc = 0.75\n" in deck and "alterparam vc = 0.89\n" in deck
    assert ".ic v(xdac" not in deck


def test_tuning_path_ring_without_vctrl_fails():
    corner = blocks.Corner("tt", "header.spice", "cells.spice", VDD, 27, pathlib.Path("/tmp"))
    with pytest.raises(MeasureError):
        ring.ring_deck(corner, VDD, [ring.RingRun(0, 0, 400e6)], "t")


def test_joined_ring_keeps_the_dac_and_its_register():
    corner = blocks.Corner("tt", "header.spice", "cells.spice", VDD, 27, pathlib.Path("/tmp"))
    deck = ring.ring_deck(corner, VDD, [ring.RingRun(26, 128, 1e9)], "t", joined=True)
    assert "alterparam code = 128" in deck and ".ic v(xpll.xdac.xff0.s1)" in deck


def test_table_runs_take_the_dac_level_of_each_code():
    dac = blocks.DacTransfer(0.75, [1e-3 * 2 ** bit for bit in range(8)], 1.005)
    runs = model.table_runs({21: [700e6, 750e6, 800e6, 850e6, 900e6]}, dac)
    assert [run.code for run in runs] == list(model.CODES)
    assert [run.vctrl_v for run in runs] == pytest.approx([0.75, 0.814, 0.878, 0.942, 1.005])
    assert runs[2].guess_hz == 800e6 and runs[2].settle == model.TABLE_SETTLE


def sizes(line):
    return sorted(word for word in line.split() if "=" in word and not word.startswith("mult"))


def analog_line(cell, device):
    text = (blocks.ROOT / "analog" / f"{cell}.spice").read_text()
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def test_replica_loads_match_the_devices_they_stand_for():
    dac = {line.split()[0]: line for line in blocks.dac_path() if line.startswith("xload_")}
    assert sizes(dac["xload_vi"]) == sizes(analog_line("pll_vco", "XMpv"))
    assert sizes(dac["xload_ring"]) == sizes(analog_line("pll_vco", "XMpr"))
    ring_load = next(line for line in blocks.ring_path() if line.startswith("xload_dac"))
    assert sizes(ring_load) == sizes(analog_line("pll_dac", "XMref"))


def test_dac_path_has_no_vco():
    assert not any(line.startswith("xvco ") for line in blocks.dac_path())
    assert any(line.startswith("xlpf ") for line in blocks.dac_path())


def test_dac_path_leaves_no_net_on_a_capacitor_alone():
    text = "\n".join(blocks.dac_path())
    assert "ring_out" not in text and "div_ck" not in text


def test_drift_sides_stay_inside_the_range():
    def corner(temp):
        return blocks.Corner("c", "h", "n", 1.8, temp, pathlib.Path("."))
    assert model.drift_sides(corner(27)) == ["warm", "cool"]
    assert model.drift_sides(corner(125)) == ["cool"]
    assert model.drift_sides(corner(-40)) == ["warm"]
    assert model.drift_temp(corner(125), "cool") == 85
    assert model.drift_temp(corner(-40), "warm") == 0


def register_levels(code, supply=1.8):
    """The hold sources' levels with the deck's code substituted, by bit."""
    levels = {}
    for line in blocks.register_hold("", supply):
        name, node, ground, expression = line.split(" ", 3)
        assert ground == "0" and node == f"xdac.xff{name[-1]}.s1"
        text = expression.strip("{}").replace("code", str(code)).replace("floor", "math.floor")
        levels[int(name[-1])] = eval(text, {"math": math})
    return levels


@pytest.mark.parametrize("code", [128, 127, 0, 255, 166])
def test_register_hold_is_the_complement(code):
    levels = register_levels(code)
    assert sorted(levels) == list(range(8))
    for bit, level in levels.items():
        assert level == pytest.approx(1.8 * (1 - (code >> bit & 1)))
