"""Known-answer and failure tests of the tuning path's start-up measurement, with ngspice stood in for."""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

MODEL = pathlib.Path(__file__).resolve().parents[1] / "benches/model"
sys.path.insert(0, str(MODEL))
import blocks  # noqa: E402
import startup  # noqa: E402
from blocks import MeasureError  # noqa: E402

VDD = 1.8
SETTLED_VBP = 1.168
SETTLED_HZ = 650e6


def corner(tmp_path):
    return blocks.Corner("tt", "h.spice", "n.spice", VDD, 27, tmp_path)


# a start-up whose ring stays stopped for 0.5 us after en, then runs 10% fast and settles with 1 us
def vbp_at(us):
    return np.where(us < 0.5, 1.8, SETTLED_VBP - 0.1 * SETTLED_VBP * np.exp(-np.maximum(us, 0)))


def ring_hz(vbp):
    """The stand-in ring: stopped above 1.5 V, else 1% faster for each 1% that vbp sits under its end."""
    return 0.0 if vbp > 1.5 else SETTLED_HZ * (2 - vbp / SETTLED_VBP)


def expected_ratio(us):
    return ring_hz(float(vbp_at(us))) / SETTLED_HZ


def square(frequency, stop, step):
    """A clock with 20%-of-period linear edges, rising through VDD/2 at k/frequency."""
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    level = np.clip((phase + 0.1) / 0.2, 0, 1)
    level = np.where(phase > 0.4, np.clip((0.6 - phase) / 0.2, 0, 1), level)
    level = np.where(phase > 0.6, np.clip((phase - 0.9) / 0.2, 0, 1), level)
    return time, VDD * level


def write_wave(path, time, columns):
    names = " ".join(["time"] + list(columns))
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, data, header=names, comments="")


class FakeNgspice:
    """Writes the held run's lines and each forced ring run's p1 as the decks ask for them."""

    def __init__(self, line=vbp_at, hz=ring_hz, garble=None):
        self.line, self.hz, self.garble = line, hz, garble
        self.decks = []

    def __call__(self, folder, name, deck):
        self.decks.append((name, deck))
        folder = pathlib.Path(folder)
        if name == "startup_held":
            time = np.linspace(0, startup.EN_AT + startup.RUN_US * 1e-6, 5001)
            us = (time - startup.EN_AT) * 1e6
            vbp = self.line(us)
            write_wave(folder / "startup_held.txt", time,
                       {"v(xvco.vbp)": vbp, "v(xvco.vbn)": 0.84 + 0 * us, "v(vctrl)": 0.894 + 0 * us})
            return ""
        step, stop = (float(x) for x in re.search(r"^tran (\S+) (\S+)", deck, re.M).groups())
        levels = [float(x) for x in re.findall(r"^alterparam fp = (\S+)", deck, re.M)]
        files = re.findall(r"^wrdata (\S+) ", deck, re.M)
        assert len(levels) == len(files)
        for level, file in zip(levels, files):
            frequency = self.hz(level)
            if frequency > 0:
                time, p1 = square(frequency, stop, step)
            else:
                time = np.arange(0, stop, step)
                p1 = VDD + 0 * time
            if self.garble == file:
                (folder / file).write_text("time v(xvco.p1) v(vctrl)\n0 0.9 x\n")
                continue
            write_wave(folder / file, time, {"v(xvco.p1)": p1, "v(vctrl)": 0.9 + 0 * time})
        return ""


def test_measure_known_answer(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(startup, "ngspice", fake)
    times, ratios, settled = startup.measure(corner(tmp_path), SETTLED_HZ)
    assert times == list(startup.TIMES_US) + [startup.RUN_US]
    assert settled == pytest.approx(SETTLED_HZ, rel=2e-3)
    assert ratios[0] == 0
    for at, ratio in zip(times[1:], ratios[1:]):
        assert ratio == pytest.approx(expected_ratio(at), abs=2e-3)
    assert ratios[-1] == 1
    # 0.6 us after en the ring runs 5.5% fast, which a swapped sign or a factor of 2 would miss
    assert ratios[1] == pytest.approx(1 + 0.1 * math.exp(-0.6), abs=2e-3)


def test_measure_takes_a_wrong_guess_again(tmp_path, monkeypatch):
    fake = FakeNgspice()
    monkeypatch.setattr(startup, "ngspice", fake)
    _, ratios, settled = startup.measure(corner(tmp_path), 1.6 * SETTLED_HZ)
    assert settled == pytest.approx(SETTLED_HZ, rel=2e-3)
    assert ratios[2] == pytest.approx(expected_ratio(startup.TIMES_US[2]), abs=2e-3)
    assert sum(name.startswith("startup_ring1") for name, _ in fake.decks) >= 1


def test_measure_settled_ring_that_does_not_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "ngspice", FakeNgspice(line=lambda us: 1.8 + 0 * us))
    with pytest.raises(MeasureError):
        startup.measure(corner(tmp_path), SETTLED_HZ)


def test_measure_garbled_ring_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "ngspice", FakeNgspice(garble="startup_ring0_0_3.txt"))
    with pytest.raises(MeasureError):
        startup.measure(corner(tmp_path), SETTLED_HZ)


def test_measure_unsettled_run_fails(tmp_path, monkeypatch):
    # still moving 4 mV over the last 2 us
    monkeypatch.setattr(startup, "ngspice", FakeNgspice(line=lambda us: SETTLED_VBP - 0.002 * (12 - us)))
    with pytest.raises(MeasureError):
        startup.measure(corner(tmp_path), SETTLED_HZ)


def test_line_levels_known_answer():
    time = np.linspace(0, 11e-6, 1101)
    line = np.where(time < 1e-6, 0.0, 1 - np.exp(-(time - 1e-6) / 1e-6))
    points = startup.line_levels(time, [line, 2 * line], times_us=(1.0, 2.0), en=1e-6, tail=1e-6)
    assert points[0] == pytest.approx([1 - math.exp(-1), 2 - 2 * math.exp(-1)], abs=1e-4)
    assert points[1] == pytest.approx([1 - math.exp(-2), 2 - 2 * math.exp(-2)], abs=1e-4)
    assert points[-1] == pytest.approx([line[-1], 2 * line[-1]])


@pytest.mark.parametrize("case", ["short", "nan", "backwards", "length", "moving"])
def test_line_levels_refuses(case):
    time = np.linspace(0, 11e-6, 1101)
    line = 0.5 + 0 * time
    if case == "short":
        time, line = time[:300], line[:300]
    elif case == "nan":
        line = line.copy()
        line[500] = np.nan
    elif case == "backwards":
        time = time.copy()
        time[10] = time[8]
    elif case == "length":
        line = line[:-1]
    elif case == "moving":
        line = 0.5 + 0.02 * time / 11e-6
    with pytest.raises(MeasureError):
        startup.line_levels(time, [line], times_us=(1.0, 6.0), en=20e-9)


def test_ratios():
    assert startup.ratios([0.0, 550e6, 800e6, 650e6]) == pytest.approx([0, 550 / 650, 800 / 650, 1])
    for bad in ([650e6], [None, 650e6], [-1.0, 650e6], [650e6, 0.0], [math.nan, 650e6]):
        with pytest.raises(MeasureError):
            startup.ratios(bad)


def test_settled_after_either_side():
    times = [1, 2, 3, 4, 5]
    assert startup.settled_after(times, [0, 1.2, 0.985, 1.005, 1], 0.01) == 4
    assert startup.settled_after(times, [0, 0.8, 1.015, 0.995, 1], 0.01) == 4
    assert startup.settled_after(times, [1.005, 0.995, 1, 1, 1], 0.01) == 1
    with pytest.raises(MeasureError):
        startup.settled_after(times, [1, 1], 0.01)


def test_held_deck_starts_from_en_at_band_16_code_128(tmp_path):
    deck = startup.held_deck(corner(tmp_path))
    assert "xbias vdd 0 en ibias_dac ibias_vi ibias_ring pll_bias" in deck
    assert re.search(r"^ven en_src 0 pwl\(0 0 2\.0000e-08 0 ", deck, re.M)
    assert "vhold xvco.p1 0 0" in deck
    assert ".param code=128" in deck
    assert re.search(r"^vb4 band4 0 1\.8$", deck, re.M) and re.search(r"^vb0 band0 0 0$", deck, re.M)
    assert len(re.findall(r"^vhold\d xdac\.xff\d\.s1 0 ", deck, re.M)) == 8


def test_ring_deck_forces_each_point(tmp_path):
    deck = startup.ring_deck(corner(tmp_path), [(1.2, 0.8), (1.17, 0.84)], 650e6, "tag")
    assert "vfp xvco.vbp 0 {fp}" in deck and "vfn xvco.vbn 0 {fn}" in deck
    assert re.findall(r"^alterparam fp = (\S+)", deck, re.M) == ["1.2", "1.17"]
    assert re.findall(r"^alterparam fn = (\S+)", deck, re.M) == ["0.8", "0.84"]
    assert re.findall(r"^wrdata (\S+) ", deck, re.M) == ["tag_0.txt", "tag_1.txt"]
