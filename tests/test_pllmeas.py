"""Known-answer and failure tests of the closed-loop measurements."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import pllmeas  # noqa: E402

VDD = 1.8
FREF = 50e6
PERIOD = 1.0 / FREF
OUT_PERIOD = 1e-9
RAMP = 50e-12
HOLD = 40

COLUMNS = ["v(ref)", "v(div)", "v(clk_out)", "i(vvdd)"]


# Synthetic runs

def trapezoid(grid, rising, falling):
    """Clock with linear RAMP-wide edges centred on the given crossing times."""
    times = np.column_stack([rising - RAMP / 2, rising + RAMP / 2,
                             falling - RAMP / 2, falling + RAMP / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], rising.size)
    return np.interp(grid, times, levels)


def make_run(cycles=70, div_delay=12.5e-12, tie=None, base_current=-5e-3, spike=-10e-3,
             drop_div=None):
    """Reference, divider (25% duty), 1 GHz output and supply current on a non-uniform grid."""
    ref_rise = 3e-9 + PERIOD * np.arange(cycles)
    div_rise = ref_rise + div_delay
    if drop_div is not None:
        div_rise = np.delete(div_rise, drop_div)
    out_index = np.arange(cycles * 20 + 10)
    out_rise = 0.5e-9 + OUT_PERIOD * out_index
    if tie is not None:
        out_rise = out_rise + tie(out_rise)
    end = ref_rise[-1] + 12e-9

    # Every corner of every piecewise-linear signal is a time point, so
    # interpolation on the grid is exact.
    grid = np.concatenate([
        [0.0, end],
        ref_rise - RAMP / 2, ref_rise + RAMP / 2, ref_rise + PERIOD / 2 - RAMP / 2,
        ref_rise + PERIOD / 2 + RAMP / 2,
        div_rise - RAMP / 2, div_rise + RAMP / 2, div_rise + PERIOD / 4 - RAMP / 2,
        div_rise + PERIOD / 4 + RAMP / 2,
        out_rise - RAMP / 2, out_rise, out_rise + RAMP / 2,
        out_rise + OUT_PERIOD / 2 - RAMP / 2, out_rise + OUT_PERIOD / 2 + RAMP / 2,
    ])
    grid = np.unique(grid[(grid >= 0.0) & (grid <= end)])

    spike_times = np.column_stack([out_rise - RAMP / 2, out_rise, out_rise + RAMP / 2]).ravel()
    spike_levels = np.tile([base_current, base_current + spike, base_current], out_rise.size)
    return ref_rise, grid, {
        "v(ref)": trapezoid(grid, ref_rise, ref_rise + PERIOD / 2),
        "v(div)": trapezoid(grid, div_rise, div_rise + PERIOD / 4),
        "v(clk_out)": trapezoid(grid, out_rise, out_rise + OUT_PERIOD / 2),
        "i(vvdd)": np.interp(grid, spike_times, spike_levels),
    }


def write_run(path, grid, signals, names=COLUMNS):
    data = np.column_stack([grid] + [signals[name] for name in names])
    np.savetxt(path, data, fmt="%.8e", header=" ".join(["time"] + names), comments="")
    return path


def run_args(wave, step_time, **extra):
    args = ["--wave", str(wave), "--ref", "v(ref)", "--div", "v(div)", "--out", "v(clk_out)",
            "--current", "i(vvdd)", "--vdd", str(VDD), "--step-time", f"{float(step_time):.12e}",
            "--hold-cycles", str(HOLD)]
    for key, value in extra.items():
        args += ["--" + key.replace("_", "-"), str(value)]
    return args


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.fixture
def good_run(tmp_path):
    ref_rise, grid, signals = make_run()
    wave = write_run(tmp_path / "loop.txt", grid, signals)
    return wave, ref_rise[20] - 1e-9


# Edges and phase error

def test_rising_crossing_interpolated():
    time = np.array([0.0, 1.0e-9, 1.03e-9, 1.1e-9, 2.0e-9])
    voltage = np.array([0.0, 0.0, 0.54, 1.8, 1.8])
    # 0.9 V sits 0.36 V into a 1.26 V rise over 70 ps
    expected = 1.03e-9 + 0.36 / 1.26 * 70e-12
    assert pllmeas.rising_edges(time, voltage, VDD) == pytest.approx([expected], abs=1e-16)


def test_ringing_at_threshold_is_one_edge():
    time = np.arange(8) * 1e-10
    voltage = np.array([0.0, 1.0, 0.85, 0.95, 1.8, 1.8, 0.0, 1.8])
    edges = pllmeas.rising_edges(time, voltage, VDD)
    assert edges.size == 2
    assert edges[0] == pytest.approx(0.9e-10, abs=1e-16)


@pytest.mark.parametrize("delay", [12.5e-12, -12.5e-12])
def test_divider_delay_sign(delay):
    ref_rise, grid, signals = make_run(cycles=10, div_delay=delay)
    ref_edges = pllmeas.rising_edges(grid, signals["v(ref)"], VDD)
    div_edges = pllmeas.rising_edges(grid, signals["v(div)"], VDD)
    errors = pllmeas.phase_errors(ref_edges, div_edges, FREF)
    # The divider's 25% duty puts its falling edge 5 ns from the reference's,
    # so timing on falling edges reads nanoseconds.
    assert ref_edges == pytest.approx(ref_rise, abs=1e-15)
    assert errors == pytest.approx(np.full(10, delay), abs=0.01e-12)


def test_divider_beyond_half_period_is_missing():
    ref = np.array([100e-9, 120e-9, 140e-9])
    div = np.array([100.5e-9, 140.2e-9])
    errors = pllmeas.phase_errors(ref, div, FREF)
    assert errors[0] == pytest.approx(0.5e-9)
    assert np.isnan(errors[1])
    assert errors[2] == pytest.approx(0.2e-9)


# Lock error and settling

@pytest.mark.parametrize("first, last", [(-9.0, 4.0), (4.0, -9.0)])
def test_lock_error_window_both_orders(first, last):
    errors = np.full(60, 1.0)
    errors[-HOLD - 1] = 50.0
    errors[-HOLD] = first
    errors[-1] = last
    assert pllmeas.lock_error(errors, HOLD) == 9.0


def test_lock_error_largest_positive_last():
    errors = np.full(60, -2.0)
    errors[-HOLD] = -3.0
    errors[-1] = 7.5
    assert pllmeas.lock_error(errors, HOLD) == 7.5


def test_settle_cycles():
    errors = np.array([100.0, -60.0, 30.0, -8.0, 12.0, 5.0, -9.0, 3.0, 2.0])
    assert pllmeas.settle_cycles(errors, 9.0) == 5
    assert pllmeas.settle_cycles(errors, 100.0) == 0
    assert pllmeas.settle_cycles(np.array([1.0, np.nan, 1.0]), 2.0) == 2


# Reference spur

def modulated_edges(peak, phase=0.3, harmonic=0.0, period=OUT_PERIOD, count=1200):
    ideal = 2e-7 + period * np.arange(count)
    angle = 2 * math.pi * FREF * ideal + phase
    return ideal + peak * np.sin(angle) + harmonic * np.sin(2 * angle + 1.0)


def window(edges):
    start = edges[0] + 0.37 * PERIOD
    return start, start + HOLD * PERIOD


def test_spur_one_ps_at_1ghz():
    edges = modulated_edges(1e-12)
    expected = 20 * math.log10(math.pi * 1e-12 * 1e9)
    assert expected == pytest.approx(-50.06, abs=0.01)
    assert pllmeas.spur_dbc(edges, FREF, *window(edges)) == pytest.approx(expected, abs=0.5)


def test_spur_two_ps_is_6db_higher():
    one = modulated_edges(1e-12)
    two = modulated_edges(2e-12, phase=1.9)
    difference = (pllmeas.spur_dbc(two, FREF, *window(two))
                  - pllmeas.spur_dbc(one, FREF, *window(one)))
    assert difference == pytest.approx(20 * math.log10(2), abs=0.1)


def test_spur_ignores_second_harmonic_and_offset():
    edges = modulated_edges(1e-12, harmonic=3e-12, period=1.0002e-9)
    expected = 20 * math.log10(math.pi * 1e-12 / 1.0002e-9)
    assert pllmeas.spur_dbc(edges, FREF, *window(edges)) == pytest.approx(expected, abs=0.5)


def test_spur_perfect_clock_reads_floor():
    edges = modulated_edges(0.0)
    assert pllmeas.spur_dbc(edges, FREF, *window(edges)) == pllmeas.SPUR_FLOOR_DBC


@pytest.mark.parametrize("dropped", [[500], list(range(100))])
def test_spur_missing_output_edges_fail(dropped):
    edges = modulated_edges(1e-12)
    start, stop = window(edges)
    with pytest.raises(pllmeas.MeasureError, match="output edge"):
        pllmeas.spur_dbc(np.delete(edges, dropped), FREF, start, stop)


# Supply power

def test_power_known_mean():
    time = np.array([0.0, 0.13e-6, 0.5e-6, 0.5e-6, 0.71e-6, 1.0e-6])
    current = np.array([-3e-3, -3e-3, -3e-3, -7e-3, -7e-3, -7e-3])
    power = pllmeas.supply_power(time, current, VDD, 0.25e-6, 0.75e-6)
    assert power == pytest.approx(9.0e-3, rel=1e-9)


def test_power_counts_returned_charge():
    # -9 mA and +1 mA in equal parts: 4 mA drawn on average, not the 5 mA of mean |i|
    time = np.array([0.0, 0.5e-6, 0.5e-6, 1.0e-6])
    current = np.array([-9e-3, -9e-3, 1e-3, 1e-3])
    assert pllmeas.supply_power(time, current, VDD, 0.0, 1.0e-6) == pytest.approx(7.2e-3, rel=1e-9)


def test_power_wrong_sign_fails():
    time = np.array([0.0, 1.0e-6])
    current = np.array([5e-3, 5e-3])
    with pytest.raises(pllmeas.MeasureError, match="negative"):
        pllmeas.supply_power(time, current, VDD, 0.0, 1.0e-6)


# Command line

def test_command_line_known_run(tmp_path, capsys):
    def tie(time):
        return 1e-12 * np.sin(2 * math.pi * FREF * time + 0.7)

    ref_rise, grid, signals = make_run(tie=tie)
    wave = write_run(tmp_path / "loop.txt", grid, signals)
    table = tmp_path / "lock.csv"
    assert pllmeas.main(run_args(wave, ref_rise[20] - 1e-9, csv=table)) == 0
    result = figures(capsys.readouterr().out)

    assert result["lock_error_ps"] == pytest.approx(12.5, abs=0.02)
    assert result["settle_cycles"] == 0
    assert result["spur_dbc"] == pytest.approx(-50.06, abs=0.5)
    # -5 mA plus a 10 mA, 50 ps triangle every 1 ns output cycle
    assert result["analog_power_mw"] == pytest.approx(1.8 * 5.25, rel=2e-3)

    rows = np.loadtxt(table, delimiter=",", skiprows=1)
    assert table.read_text().splitlines()[0] == "cycle,t_ref_s,error_ps"
    assert rows[rows[:, 0] == 0, 1] == pytest.approx(ref_rise[20], abs=1e-15)
    assert rows[:, 2] == pytest.approx(12.5, abs=0.02)


def test_script_runs_standalone(good_run):
    wave, step_time = good_run
    done = subprocess.run([sys.executable, str(TOOLS / "pllmeas.py")] + run_args(wave, step_time),
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"lock_error_ps", "settle_cycles", "spur_dbc",
                                         "analog_power_mw"}


def expect_failure(capsys, args, message):
    code = pllmeas.main(args)
    captured = capsys.readouterr()
    assert code != 0
    assert message in captured.err
    return figures(captured.out)


def test_missing_file_fails(tmp_path, capsys):
    printed = expect_failure(capsys, run_args(tmp_path / "none.txt", 0.5e-6), "cannot read")
    assert printed == {}


def test_empty_file_fails(tmp_path, capsys):
    wave = tmp_path / "empty.txt"
    wave.write_text("")
    assert expect_failure(capsys, run_args(wave, 0.5e-6), "empty file") == {}


def test_missing_column_fails(tmp_path, capsys):
    ref_rise, grid, signals = make_run()
    wave = write_run(tmp_path / "loop.txt", grid, signals, names=COLUMNS[:2] + COLUMNS[3:])
    assert expect_failure(capsys, run_args(wave, ref_rise[20]), "no column 'v(clk_out)'") == {}


@pytest.mark.parametrize("bad_row", [
    "1.00000000e-06 9.0e-01 0.0e+00 abc -5.0e-03",
    "1.00000000e-06 9.0e-01 0.0e+00",
], ids=["non-numeric", "short"])
def test_garbled_row_fails(good_run, capsys, bad_row):
    wave, step_time = good_run
    lines = wave.read_text().splitlines()
    lines[400] = bad_row
    wave.write_text("\n".join(lines) + "\n")
    assert expect_failure(capsys, run_args(wave, step_time), "garbled") == {}


def test_too_few_edges_after_step_fails(good_run, capsys):
    wave, _ = good_run
    late_step = 3e-9 + 40 * PERIOD
    assert expect_failure(capsys, run_args(wave, late_step), "need 40") == {}


def test_missing_divider_edge_fails(tmp_path, capsys):
    ref_rise, grid, signals = make_run(drop_div=60)
    wave = write_run(tmp_path / "loop.txt", grid, signals)
    printed = expect_failure(capsys, run_args(wave, ref_rise[20] - 1e-9), "no divider edge")
    assert "lock_error_ps" not in printed
    assert "settle_cycles" not in printed


def test_positive_supply_current_fails(tmp_path, capsys):
    ref_rise, grid, signals = make_run(base_current=5e-3, spike=10e-3)
    wave = write_run(tmp_path / "loop.txt", grid, signals)
    printed = expect_failure(capsys, run_args(wave, ref_rise[20] - 1e-9), "analog_power_mw")
    assert "analog_power_mw" not in printed
    assert printed["lock_error_ps"] == pytest.approx(12.5, abs=0.02)


def test_wrong_reference_rate_fails(good_run, capsys):
    wave, step_time = good_run
    assert expect_failure(capsys, run_args(wave, step_time, fref=40e6), "reference runs at") == {}


# Edge timing and logic levels

def test_rise_time_of_linear_edge():
    time = np.array([0.0, 1.0e-9, 1.1e-9, 3.0e-9])
    voltage = np.array([0.0, 0.0, VDD, VDD])
    # 10% to 90% of a 100 ps ramp
    assert pllmeas.rise_time(time, voltage, VDD, 1.05e-9) == pytest.approx(80e-12, abs=1e-16)


def test_rise_time_needs_full_swing():
    time = np.array([0.0, 1.0e-9, 1.1e-9, 3.0e-9])
    voltage = np.array([0.0, 0.0, 1.5, 1.5])
    with pytest.raises(pllmeas.MeasureError, match="10% to 90%"):
        pllmeas.rise_time(time, voltage, VDD, 1.05e-9)


def test_sample_code_most_significant_first():
    time = np.array([0.0, 1.0e-9])
    bits = [np.full(2, level) for level in (VDD, 0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD)]
    assert list(pllmeas.sample_code(time, bits, VDD, [0.5e-9])) == [131]


def test_sample_level_between_rails_fails():
    time = np.array([0.0, 1.0e-9])
    with pytest.raises(pllmeas.MeasureError, match="no clean logic level"):
        pllmeas.sample_level(time, np.array([0.0, VDD]), VDD, [0.5e-9])


# Ring edges per reference cycle

REF = 30e-9 + PERIOD * np.arange(11)


@pytest.mark.parametrize("phase", [0.0, 0.5e-12, 0.5e-9])
def test_ring_counts_right_ratio(phase):
    # phase 0 puts a ring edge exactly on every reference edge
    ring = 20e-9 + phase + 1e-9 * np.arange(260)
    assert list(pllmeas.ring_counts(REF, ring)) == [20] * 10


def test_ring_counts_missing_edge():
    ring = np.delete(20e-9 + 0.3e-9 + 1e-9 * np.arange(260), 75)
    counts = pllmeas.ring_counts(REF, ring)
    assert list(counts) == [20] * 3 + [19] + [20] * 6


def test_ring_counts_fast_ring():
    ring = 20e-9 + 0.3e-9 + 0.9e-9 * np.arange(280)
    counts = pllmeas.ring_counts(REF, ring)
    assert set(counts) == {22, 23}


def test_ring_counts_short_ring_fails():
    ring = 20e-9 + 1e-9 * np.arange(100)
    with pytest.raises(pllmeas.MeasureError, match="end before"):
        pllmeas.ring_counts(REF, ring)


# Ring edges per divided period

RING = 20e-9 + 0.3e-9 + 1e-9 * np.arange(260)


def divider(every, delay=0.35e-9, ring=RING):
    """A rising divider edge delay after every every-th ring edge."""
    return ring[::every] + delay


def test_divided_counts_right_ratio():
    counts = pllmeas.divided_counts(divider(20), RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [20] * 10


def test_divided_counts_one_short():
    # N - 1: the divided edge walks 1 ns a reference cycle, while every reference cycle still holds 20
    # ring edges
    edges = divider(19)
    assert list(pllmeas.ring_counts(REF, RING)) == [20] * 10
    counts = pllmeas.divided_counts(edges, RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert counts.size == 11 and set(counts) == {19}


def test_divided_counts_half_rate():
    counts = pllmeas.divided_counts(divider(40), RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [40] * 5


@pytest.mark.parametrize("shift", [1, -1])
def test_divided_counts_one_edge_moved(shift):
    # one divider edge a ring period late, then early: the periods either side of it are off
    edges = divider(20)
    edges[4] += shift * 1e-9
    counts = pllmeas.divided_counts(edges, RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [20] * 3 + [20 + shift, 20 - shift] + [20] * 5


def test_divided_counts_edge_on_a_ring_edge():
    # no divider delay: each divider edge sits on a ring edge and is counted once
    ring = 10.3e-9 + 1e-9 * np.arange(270)
    counts = pllmeas.divided_counts(divider(20, 0.0, ring), ring, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [20] * 10


def test_divided_counts_without_divider_edges_fails():
    with pytest.raises(pllmeas.MeasureError, match="no divider edge"):
        pllmeas.divided_counts(np.array([]), RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    with pytest.raises(pllmeas.MeasureError, match="no divider edge"):
        pllmeas.divided_counts(divider(20)[:1], RING, REF[1], REF[-1], 20)


def test_divided_counts_run_ending_inside_a_period():
    # the last period has 14 of its ring edges when the run ends, so its divider edge may still come
    ring = RING[:195]
    counts = pllmeas.divided_counts(divider(20, ring=ring), ring, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [20] * 9


def test_divided_counts_divider_stopping():
    # no divider edge after 160.65 ns, while 119 ring edges follow
    counts = pllmeas.divided_counts(divider(20)[:8], RING, REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)
    assert list(counts) == [20] * 7 + [119]


def test_divided_counts_only_an_unfinished_period_fails():
    with pytest.raises(pllmeas.MeasureError, match="no whole divided period"):
        pllmeas.divided_counts(divider(20)[:1], RING[:15], REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)


def test_divided_counts_short_ring_fails():
    with pytest.raises(pllmeas.MeasureError, match="end before"):
        pllmeas.divided_counts(divider(20), RING[:150], REF[0] - PERIOD / 2, REF[-1] - PERIOD / 2, 20)


# Phase error bound and the detector's decisions

def test_phase_error_bound_known_answer():
    errors = np.array([3.0, -12.5, 7.0, 0.0]) * 1e-12
    assert pllmeas.phase_error_bound(errors, FREF) == pytest.approx(12.5e-12)
    assert pllmeas.phase_error_bound(2 * errors, FREF) == pytest.approx(25e-12)


@pytest.mark.parametrize("errors, worst", [([31e-12, -2e-12, 5e-12], 31e-12), ([2e-12, 5e-12, -31e-12], 31e-12),
                                           ([-20e-12, 30e-12], 30e-12), ([20e-12, -30e-12], 30e-12)])
def test_phase_error_bound_both_orders(errors, worst):
    assert pllmeas.phase_error_bound(errors, FREF) == pytest.approx(worst)


def test_phase_error_bound_missing_divider_edge():
    assert pllmeas.phase_error_bound([1e-12, np.nan, 2e-12], FREF) == pytest.approx(PERIOD / 2)


def test_phase_error_bound_needs_errors():
    with pytest.raises(pllmeas.MeasureError, match="no phase error"):
        pllmeas.phase_error_bound([], FREF)


# error t_div - t_ref in ps: early (1) where the divider leads, judged beyond 5 ps
SIGNED = np.array([-10.0, 10.0, -3.0, 3.0, 20.0, -6.0]) * 1e-12
RIGHT = [1, 0, 0, 1, 0, 1]


def test_decision_signs_right_way():
    assert pllmeas.decision_sign_errors(RIGHT, SIGNED) == []


def test_decision_signs_inverted():
    assert pllmeas.decision_sign_errors([1 - one for one in RIGHT], SIGNED) == [0, 1, 4, 5]


def test_decision_signs_swapped_error_sign():
    assert pllmeas.decision_sign_errors(RIGHT, -SIGNED) == [0, 1, 4, 5]


def test_decision_signs_floor():
    # a wrong decision at 2.5 ps is inside the floor, at twice 5 ps it is not
    assert pllmeas.decision_sign_errors([1, 1], [2.5e-12, 10e-12]) == [1]
    assert pllmeas.decision_sign_errors([0, 0], [-2.5e-12, -10e-12]) == [1]


def test_decision_signs_missing_divider_edge_is_wrong():
    assert pllmeas.decision_sign_errors([1, 0], [-10e-12, np.nan]) == [1]


@pytest.mark.parametrize("decisions, errors, message", [([1, 0], SIGNED, "need one each"), ([], [], "need one each"),
                                                       ([1, 2], [-10e-12, 10e-12], "not 0 or 1")])
def test_decision_signs_bad_input_fails(decisions, errors, message):
    with pytest.raises(pllmeas.MeasureError, match=message):
        pllmeas.decision_sign_errors(decisions, errors)


# Bit-true codes of the loop logic

# beta/g of half a code and no integral step, from 120.0: worked by hand through the modulator
HALF_CODE = {"preset": 120 << 16, "beta": 32768, "alpha": 0, "g_preset": 4096}


def test_logic_codes_known_answer():
    taken, other = pllmeas.logic_codes([0, 0, 0, 0, 1], **HALF_CODE)
    assert list(taken) == [120, 120, 121, 121, 120, 119]
    assert list(other) == [120, 119, 120, 120, 119, 120]


def test_logic_codes_early_is_never_higher():
    decisions = [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]
    taken, other = pllmeas.logic_codes(decisions, round(139.1 * 65536), 7864, 246, 4096)
    for decision, mine, theirs in zip(decisions, taken[1:], other[1:]):
        assert (mine <= theirs) if decision else (mine >= theirs)


def test_code_sign_errors():
    decisions = [0, 0, 0, 0, 1]
    taken, other = pllmeas.logic_codes(decisions, **HALF_CODE)
    assert pllmeas.code_sign_errors(decisions, taken, **HALF_CODE) == []
    moved = taken.copy()
    moved[1] = other[1]
    assert pllmeas.code_sign_errors(decisions, moved, **HALF_CODE) == [1]
    assert len(pllmeas.code_sign_errors(decisions, 255 - taken, **HALF_CODE)) == 6


def test_code_sign_errors_wrong_length_fails():
    with pytest.raises(pllmeas.MeasureError, match="one code more"):
        pllmeas.code_sign_errors([0, 1], [120, 120], **HALF_CODE)


# Filter and divided period

POLES = (8e6, 16e6)


def two_rc(times, load_times, codes, start_code):
    """Two cascaded RC sections by small Euler steps: an independent answer."""
    first, second = 2 * math.pi * POLES[0], 2 * math.pi * POLES[1]
    step = 1e-12
    grid = np.arange(0.0, times[-1] + step, step)
    drive = np.full(grid.size, float(start_code))
    for when, code in zip(load_times, codes):
        drive[grid >= when] = code
    middle, output = float(start_code), float(start_code)
    out = np.empty(grid.size)
    for index in range(grid.size):
        out[index] = output
        middle += step * first * (drive[index] - middle)
        output += step * second * (middle - output)
    return np.interp(times, grid, out)


def test_filtered_code_matches_two_rc():
    times = np.linspace(0.0, 150e-9, 31)
    loads = [10e-9, 30e-9, 50e-9]
    codes = [140, 137, 141]
    expected = two_rc(times, loads, codes, 139)
    assert pllmeas.filtered_code(times, loads, codes, 139, POLES) == pytest.approx(expected, abs=2e-3)


def divider_edges(codes, gain):
    """Divider edges of a ring whose period falls by gain seconds a code of filtered code."""
    loads = 10e-9 + PERIOD * np.arange(len(codes))
    grid = np.arange(0.0, PERIOD * (len(codes) + 1), 5e-12)
    level = pllmeas.filtered_code(grid, loads, codes, codes[0], POLES)
    frequency = 1.0 / (PERIOD - gain * (level - codes[0]))
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(grid))))
    return loads, np.interp(np.arange(1, int(phase[-1])), phase, grid)


SWING = [139, 141, 137, 142, 136, 140, 139, 143, 135, 139]


def test_period_sign_right_way():
    loads, edges = divider_edges(SWING, 30e-12)
    assert pllmeas.period_sign_errors(edges, loads, SWING, 139, POLES, 30e-12, 0.0, 1.0) == []


def test_period_sign_wrong_way():
    loads, edges = divider_edges(SWING, -30e-12)
    assert len(pllmeas.period_sign_errors(edges, loads, SWING, 139, POLES, 30e-12, 0.0, 1.0)) >= 4


# Model trajectory

def test_trajectory_difference_both_orders():
    cycles = np.arange(30)
    first = np.zeros(30)
    second = np.zeros(30)
    second[26], second[28] = 7.0, -9.0
    assert pllmeas.trajectory_difference(cycles, first, cycles, second, 25) == 9.0
    second[26], second[28] = -9.0, 7.0
    assert pllmeas.trajectory_difference(cycles, first, cycles, second, 25) == 9.0
    # before the step does not count
    second[10] = 50.0
    assert pllmeas.trajectory_difference(cycles, first, cycles, second, 25) == 9.0


def test_trajectory_missing_cycle_fails():
    with pytest.raises(pllmeas.MeasureError, match="cycle 28 is missing"):
        pllmeas.trajectory_difference(np.arange(30), np.zeros(30), np.arange(28), np.zeros(28), 25)


def test_read_trajectory(tmp_path):
    table = tmp_path / "model.csv"
    table.write_text("cycle,phase_error_ps\n0,1.5\n1,-2.25\n")
    cycles, errors = pllmeas.read_trajectory(table)
    assert list(cycles) == [0, 1] and list(errors) == [1.5, -2.25]
    table.write_text("cycle,phase_error_ps\n0,1.5\n1,abc\n")
    with pytest.raises(pllmeas.MeasureError, match="line 3 is garbled"):
        pllmeas.read_trajectory(table)
    table.write_text("cycle,error\n0,1.5\n")
    with pytest.raises(pllmeas.MeasureError, match="header"):
        pllmeas.read_trajectory(table)
    with pytest.raises(pllmeas.MeasureError, match="cannot read"):
        pllmeas.read_trajectory(tmp_path / "none.csv")


def test_trajectory_difference_window_ends_where_told():
    cycles = np.arange(60)
    second = np.zeros(60)
    second[40] = 30.0
    assert pllmeas.trajectory_difference(cycles, np.zeros(60), cycles, second, 15, 39) == 0.0
    assert pllmeas.trajectory_difference(cycles, np.zeros(60), cycles, second, 15, 40) == 30.0


def step_response(offset=0.0, scale=1.0, held=10, cycles=80):
    """100 ps held for held cycles, then a triangle of +-10 ps and 12 cycles."""
    index = np.arange(cycles)
    errors = 10.0 * (1 - 4 * np.abs((index / 12.0) % 1 - 0.5))
    errors[:held] = 100.0
    return scale * errors + offset


def test_identical_runs_agree_exactly():
    cycles = np.arange(80)
    first = step_response()
    assert pllmeas.trajectory_difference(cycles, first, cycles, first.copy(), 0, 30) == 0.0


def test_offset_run_gives_its_offset():
    cycles = np.arange(80)
    assert pllmeas.trajectory_difference(cycles, step_response(), cycles, step_response(offset=6.5), 0,
                                         30) == pytest.approx(6.5)
    assert pllmeas.trajectory_difference(cycles, step_response(offset=6.5), cycles, step_response(), 0,
                                         30) == pytest.approx(6.5)


def test_doubled_step_is_caught():
    cycles = np.arange(80)
    difference = pllmeas.trajectory_difference(cycles, step_response(), cycles, step_response(scale=2.0), 0, 30)
    assert difference == pytest.approx(100.0)


def test_settled_at_needs_a_whole_run_inside():
    errors = np.array([100.0, 50.0, 8.0, 30.0, 9.0, -9.0, 5.0, -10.0, 2.0, 40.0])
    assert pllmeas.settled_at(errors, 10.0, 3) == 4
    assert pllmeas.settled_at(errors, 10.0, 4) == 4
    assert pllmeas.settled_at(errors, 10.0, 5) == 4
    assert pllmeas.settled_at(errors, 10.0, 6) is None
    assert pllmeas.settled_at(-errors, 10.0, 3) == 4
    assert pllmeas.settled_at(errors, 50.0, 3) == 1


def test_settled_at_rejects_a_bad_band():
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.settled_at(np.zeros(5), 0.0, 3)
    with pytest.raises(pllmeas.MeasureError):
        pllmeas.settled_at(np.zeros(5), 5.0, 0)


def test_step_window_takes_the_later_run_in_both_orders():
    fast, slow = step_response(), step_response(held=13)
    assert pllmeas.settled_at(fast, 12.0, 8) == 10
    assert pllmeas.settled_at(slow, 12.0, 8) == 13
    assert pllmeas.step_window(fast, slow, 12.0, 8, 60) == 13
    assert pllmeas.step_window(slow, fast, 12.0, 8, 60) == 13


def test_step_window_stops_at_its_bound():
    fast = step_response()
    never = np.full(80, 50.0)
    assert pllmeas.step_window(fast, never, 12.0, 8, 60) == 60
    assert pllmeas.step_window(never, fast, 12.0, 8, 60) == 60


def test_step_window_fails_on_short_or_broken_runs():
    with pytest.raises(pllmeas.MeasureError, match="cycles from the step"):
        pllmeas.step_window(step_response(cycles=40), step_response(), 12.0, 8, 60)
    broken = step_response()
    broken[20] = np.nan
    with pytest.raises(pllmeas.MeasureError, match="non-finite"):
        pllmeas.step_window(step_response(), broken, 12.0, 8, 60)


def triangle_wave(period, amplitude, cycles=40, phase=0.0, offset=0.0):
    index = np.arange(cycles) + phase
    return offset + amplitude * (1 - 4 * np.abs((index / period) % 1 - 0.5))


def test_limit_cycle_of_a_triangle():
    amplitude, period = pllmeas.limit_cycle(triangle_wave(16.0, 12.0, offset=3.0))
    assert amplitude == pytest.approx(12.0, abs=1e-9)
    assert period == pytest.approx(16.0, abs=1e-9)
    # crossings between cycles are interpolated
    assert pllmeas.limit_cycle(triangle_wave(12.5, 12.0))[1] == pytest.approx(12.5, abs=1e-9)


def test_limit_cycle_of_a_square_wave():
    # +-20 ps, 8 cycles high and 12 low: a period of 20, not the 16 of two equal halves
    errors = np.tile(np.r_[np.full(8, 20.0), np.full(12, -20.0)], 3)
    amplitude, period = pllmeas.limit_cycle(errors)
    assert amplitude == 20.0
    assert period == pytest.approx(20.0)


def test_limit_cycle_catches_half_and_double_periods():
    assert pllmeas.limit_cycle(triangle_wave(8.0, 12.0))[1] == pytest.approx(8.0, abs=1e-9)
    assert pllmeas.limit_cycle(triangle_wave(16.0, 24.0))[0] == pytest.approx(24.0, abs=1e-9)


def test_limit_cycle_ignores_a_ripple_at_the_midline():
    # each rise crosses the midline, dips under it and crosses again
    errors = np.tile(np.r_[np.full(9, -20.0), 1.0, -1.0, np.full(9, 20.0)], 3)
    assert pllmeas.limit_cycle(errors) == pytest.approx((20.0, 20.0), abs=1e-9)


def test_limit_cycle_fails_without_two_periods():
    with pytest.raises(pllmeas.MeasureError, match="too few for a period"):
        pllmeas.limit_cycle(triangle_wave(45.0, 12.0))
    with pytest.raises(pllmeas.MeasureError, match="does not move"):
        pllmeas.limit_cycle(np.full(40, 5.0))
    broken = triangle_wave(16.0, 12.0)
    broken[7] = np.inf
    with pytest.raises(pllmeas.MeasureError, match="finite"):
        pllmeas.limit_cycle(broken)


def test_aligned_trajectory():
    assert list(pllmeas.aligned_trajectory([2, 0], [0, 1, 2], [5.0, 6.0, 7.0])) == [7.0, 5.0]
    with pytest.raises(pllmeas.MeasureError, match="appears twice"):
        pllmeas.aligned_trajectory([0], [0, 0], [1.0, 2.0])
    with pytest.raises(pllmeas.MeasureError, match="cycle 3 is missing"):
        pllmeas.aligned_trajectory([3], [0, 1], [1.0, 2.0])


def test_limit_cycle_from_falling_crossings_alone():
    # 32 cycles of a 20-cycle triangle hold one rising crossing (18) and two falling ones (8, 28)
    assert pllmeas.limit_cycle(triangle_wave(20.0, 12.0, cycles=32, phase=7.0)) == pytest.approx((12.0, 20.0),
                                                                                                   abs=1e-9)
