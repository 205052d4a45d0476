import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASES = ROOT / "tests/cases/results_table"


def lines():
    text = results_table.table(CASES / "rows.toml", results_table.read_values(CASES / "values.csv"), "run X")
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines()[2:]}


def test_corners_in_their_columns():
    cells = lines()["band_high"].split(" | ")
    assert cells[1] == "at least 1000 MHz"
    assert cells[2:5] == ["1374", "1077", ""]
    assert cells[5] == "ss_hot temp=-40.0 vdd=1.71: 1076"
    assert "extracted pll_vco" in cells[6]


def test_model_row_names_the_model_and_an_empty_corner_stays_empty():
    cells = lines()["jitter"].split(" | ")
    assert cells[2:5] == ["", "", "12.25"]
    assert cells[6].startswith("model on block parameters")
    assert "bench model, run X" in cells[7]


def test_row_without_values_is_not_measured():
    cells = lines()["duty_cycle"].split(" | ")
    assert cells[1] == "at least 45 %, at most 55 %"
    assert cells[6] == "not measured"


def test_garbled_or_missing_input_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\njitter,tt,twelve,ps,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    bad.write_text("row,where,value\njitter,tt,12\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "missing.csv")
    with pytest.raises(results_table.TableError):
        results_table.read_rows(tmp_path / "missing.toml")


def test_a_bench_with_the_drawn_cell_names_it_extracted():
    rows = lines()
    assert rows["lock_corners"].split(" | ")[6] == "extracted pll_vco, other blocks schematic"
    assert rows["bias_startup"].split(" | ")[6] == "schematic"
