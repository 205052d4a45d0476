"""Known-answer and failure tests of bench share's arithmetic and of the share binary it calls."""

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
import share  # noqa: E402
from blocks import MeasureError  # noqa: E402

BINARY = ROOT / share.BINARY


@pytest.fixture(scope="module")
def binary():
    subprocess.run(["make", "-s", share.BINARY], cwd=ROOT, check=True)
    return BINARY


def expected_share(pole1, pole2, period=20e-9):
    """Lags 1 to 8 of the filter's response to a code held for one period from half a period after
    its edge: the step response's integral between 6.5 and 7.5 periods after the hold began."""
    w1, w2 = 2 * math.pi * pole1, 2 * math.pi * pole2

    def integral(t):
        return t - (w2 / w1 * (1 - math.exp(-w1 * t)) - w1 / w2 * (1 - math.exp(-w2 * t))) / (w2 - w1)

    return (integral(7.5 * period) - integral(6.5 * period)) / period


def test_share_known_answer(binary):
    assert share.share_of(binary, 8.2e6, 16.4e6) == pytest.approx(expected_share(8.2e6, 16.4e6), abs=1e-4)


def test_share_catches_slower_poles(binary):
    nominal = share.share_of(binary, 8e6, 16e6)
    halved = share.share_of(binary, 4e6, 8e6)
    assert halved == pytest.approx(expected_share(4e6, 8e6), abs=1e-4)
    assert halved < nominal - 0.05


def test_share_pole_order_does_not_matter(binary):
    assert share.share_of(binary, 16e6, 8e6) == pytest.approx(share.share_of(binary, 8e6, 16e6), abs=1e-4)


@pytest.mark.parametrize("poles", [(8e6, 8e6), (0.0, 16e6), (-8e6, 16e6), (math.nan, 16e6)])
def test_share_bad_poles_fail(binary, poles):
    with pytest.raises(MeasureError):
        share.share_of(binary, *poles)


def test_share_missing_binary_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        share.share_of(tmp_path / "pll_share", 8e6, 16e6)


def test_held_code_known_answer():
    levels = {0: 0.5, 128: 0.5 + 128 * 0.002, 255: 0.5 + 255 * 0.002}
    assert share.held_code_error_lsb(levels, levels[128] + 0.001) == pytest.approx(0.5)
    assert share.held_code_error_lsb(levels, levels[128] - 0.002) == pytest.approx(-1.0)
    assert share.held_code_error_lsb(levels, levels[255]) == pytest.approx(127.0)


def test_held_code_missing_or_falling_levels_fail():
    with pytest.raises(MeasureError):
        share.held_code_error_lsb({0: 0.5, 255: 1.0}, 0.75)
    with pytest.raises(MeasureError):
        share.held_code_error_lsb({0: 1.0, 128: 0.75, 255: 0.5}, 0.75)
