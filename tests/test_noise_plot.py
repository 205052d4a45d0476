"""Reading and binning of the model's phase-noise table (tools/phase_noise_plot.py)."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import phase_noise_plot  # noqa: E402

TABLE = "# model estimate\noffset_hz,ring,bias,total\n1e4,-100,-110,-99.586\n2e4,-103,-113,-102.586\n2e5,-120,-125,-118.81\n"


def write(tmp_path, text):
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    return path


def test_table_reads_every_column(tmp_path):
    offsets, columns = phase_noise_plot.read_table(write(tmp_path, TABLE))
    assert offsets == [1e4, 2e4, 2e5]
    assert list(columns) == ["ring", "bias", "total"]
    assert columns["bias"] == [-110, -113, -125]


def test_bins_average_power_not_decibels():
    offsets, columns = phase_noise_plot.log_bins([1.0e4, 1.1e4, 2e5], {"total": [-100.0, -103.0, -120.0]})
    assert len(offsets) == 2
    assert offsets[0] == pytest.approx(math.sqrt(1.0e4 * 1.1e4))
    assert columns["total"][0] == pytest.approx(10 * math.log10((1e-10 + 10 ** -10.3) / 2))
    assert columns["total"][1] == pytest.approx(-120.0)


@pytest.mark.parametrize("text", [
    "",
    "offset_hz,ring,bias\n1e4,-100,-110\n2e4,-103,-113\n",
    TABLE.replace("-113,", "-113"),
    TABLE.replace("-125", "n/a"),
    TABLE.replace("2e4", "1e3"),
    TABLE.replace("2e5", "-2e5"),
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(phase_noise_plot.PlotError):
        phase_noise_plot.read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(phase_noise_plot.PlotError):
        phase_noise_plot.read_table(tmp_path / "none.csv")
