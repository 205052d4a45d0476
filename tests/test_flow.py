"""Tests of the flow bench's report parsing (no flow run)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "benches/flow"))
import flow  # noqa: E402


def timing_figures(name, violations=0):
    size, slack = flow.parse_timing((CASES / name).read_text())
    return flow.figures(size, slack, violations)


def test_known_answer():
    result = timing_figures("timing_known.txt", violations=0)
    assert result["setup_slack_ns"] == pytest.approx(1.25)
    assert result["hold_slack_ns"] == pytest.approx(0.15)
    assert result["route_violations"] == 0
    assert result["early_setup_slack_ns"] == pytest.approx(4.1)
    assert result["code_setup_slack_ns"] == pytest.approx(6.3)
    assert result["early_hold_slack_ns"] == pytest.approx(10.1)
    assert result["code_hold_slack_ns"] == pytest.approx(9.7)
    assert result["setup_slack_fast_ns"] == pytest.approx(9.0)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.6)
    assert result["cells"] == 21345
    assert result["area_um2"] == pytest.approx(198765.4)


@pytest.mark.parametrize("name", ["timing_slow_worse.txt", "timing_fast_worse.txt"])
def test_worst_of_both_corners(name):
    result = timing_figures(name)
    assert result["setup_slack_ns"] == pytest.approx(0.5)
    assert result["hold_slack_ns"] == pytest.approx(0.02)
    assert result["early_setup_slack_ns"] == pytest.approx(2.0)
    assert result["early_hold_slack_ns"] == pytest.approx(9.0)
    assert result["code_setup_slack_ns"] == pytest.approx(3.0)
    assert result["code_hold_slack_ns"] == pytest.approx(9.1)


def test_corners_kept_apart():
    slow = timing_figures("timing_slow_worse.txt")
    fast = timing_figures("timing_fast_worse.txt")
    assert slow["setup_slack_slow_ns"] == pytest.approx(0.5)
    assert slow["setup_slack_fast_ns"] == pytest.approx(3.0)
    assert fast["setup_slack_slow_ns"] == pytest.approx(3.0)
    assert fast["setup_slack_fast_ns"] == pytest.approx(0.5)


def test_negative_slack_stays_negative():
    result = timing_figures("timing_negative.txt")
    assert result["setup_slack_ns"] == pytest.approx(-2.375)
    assert result["hold_slack_ns"] == pytest.approx(-0.03)
    assert result["early_setup_slack_ns"] == pytest.approx(-0.4)


@pytest.mark.parametrize("name, message", [
    ("timing_truncated.txt", "no end line"),
    ("timing_missing_corner.txt", "lacks setup at fast"),
    ("timing_garbled.txt", "unparsed"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_timing((CASES / name).read_text())


def test_repeated_line_fails():
    text = (CASES / "timing_known.txt").read_text().replace("end\n", "hold fast 0.2000\nend\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_timing(text)


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError, match="no end line"):
        flow.parse_timing("")


def test_violations_counted():
    assert flow.count_violations((CASES / "drc_three.rpt").read_text()) == 3


def test_clean_route():
    assert flow.count_violations((CASES / "drc_clean.rpt").read_text()) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.count_violations((CASES / "drc_garbled.rpt").read_text())


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no report"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_cells_by_module_known_answer():
    cells = flow.parse_cells_by_module((CASES / "synth_stat_known.txt").read_text())
    assert cells == {"counter": 12, "filter": 610, "top": 5}


@pytest.mark.parametrize("name, message", [
    ("synth_stat_flat.txt", "not hierarchical"),
    ("synth_stat_short.txt", "add up to 618 cells, the hierarchy to 627"),
])
def test_bad_synthesis_statistics_fail(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_cells_by_module((CASES / name).read_text())


def test_empty_synthesis_statistics_fail():
    with pytest.raises(flow.FlowError, match="no module"):
        flow.parse_cells_by_module("")


def test_cores_given(monkeypatch):
    monkeypatch.setenv("NUM_CORES", "3")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    assert flow.flow_cores() == 3


def test_cores_from_affinity_not_omp(monkeypatch):
    monkeypatch.delenv("NUM_CORES", raising=False)
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    monkeypatch.setattr(flow.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    assert flow.flow_cores() == 5


@pytest.mark.parametrize("given", ["0", "two", "-2"])
def test_cores_garbled(monkeypatch, given):
    monkeypatch.setenv("NUM_CORES", given)
    with pytest.raises(flow.FlowError):
        flow.flow_cores()
