"""Known answers for the arithmetic of the noise bench (benches/model/noise.py); no ngspice."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))
import noise  # noqa: E402

CASES = ROOT / "tests/cases"


def write_binary_raw(path, names, table, flags="real"):
    header = ["Title: * case", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


# raw files

def test_ascii_raw_reads_every_vector():
    names, data = noise.read_raw(CASES / "noise_spectrum.txt")
    assert names[0] == "frequency" and names[-1] == "onoise_spectrum"
    assert data.shape == (3, 7)
    assert data[:, 0] == pytest.approx([1e3, 1e5, 1e7])
    assert data[0, names.index("onoise_spectrum")] == pytest.approx(5e-7)


def test_binary_raw_round_trip(tmp_path):
    table = np.array([[1e3, 2.0, 3.0], [1e4, 5.0, 7.0]])
    write_binary_raw(tmp_path / "a.raw", ["frequency", "x", "y"], table)
    names, data = noise.read_raw(tmp_path / "a.raw")
    assert names == ["frequency", "x", "y"]
    assert np.array_equal(data, table)


def test_truncated_binary_raw_fails(tmp_path):
    table = np.array([[1e3, 2.0, 3.0], [1e4, 5.0, 7.0]])
    write_binary_raw(tmp_path / "a.raw", ["frequency", "x", "y"], table)
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(blob[:-8])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "a.raw")


def test_garbled_ascii_raw_fails(tmp_path):
    text = (CASES / "noise_spectrum.txt").read_text().replace("4.000000000000000e-07", "4.0e-07x", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "bad.raw")


def test_missing_raw_and_complex_raw_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "none.raw")
    write_binary_raw(tmp_path / "c.raw", ["frequency", "x"], np.array([[1.0, 2.0]]), flags="complex")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "c.raw")


# devices and sources

def test_device_names_skip_parts_and_totals():
    assert noise.device_of("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8") == "xbias.xmn1"
    assert noise.device_of("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.1overf") is None
    assert noise.device_of("onoise.m.xbias.xmn1.msky130_fd_pr__nfet_01v8.id") is None
    assert noise.device_of("onoise_r.xlpf.xr0.rbody") == "xlpf.xr0"
    assert noise.device_of("onoise_r.xlpf.xr0.rhead") == "xlpf.xr0"
    assert noise.device_of("onoise_r.xlpf.xr0.rbody_thermal") is None
    assert noise.device_of("onoise_r.xbias.xrf.rend1") == "xbias.xrf"
    assert noise.device_of("onoise_r.xbias.xrf.rend1_1overf") is None
    assert noise.device_of("onoise.m.xvco.xcref.msky130_fd_pr__nfet_01v8_lvt") == "xvco.xcref"
    assert noise.device_of("onoise_spectrum") is None
    assert noise.device_of("onoise_rin") is None
    assert noise.device_of("onoise_d.xbias.xc_res.xd0.dsky130_fd_pr__diode_pw2nd_05v5") == "xbias.xc_res.xd0"
    assert noise.device_of("onoise_d.xbias.xc_res.xd0.dsky130_fd_pr__diode_pw2nd_05v5_1overf") is None
    assert noise.device_of("onoise_d.xbias.xc_res.xd0.dsky130_fd_pr__diode_pw2nd_05v5_id") is None


@pytest.mark.parametrize("device, source", [
    ("xbias.xo_dac", "bias"), ("xbias.xrf", "bias"), ("xbias.xbyp_p", "bias"), ("xdac.xmped", "dac"), ("xlpf.xr2", "filter"),
    ("xvco.xcref", "vi_mirror"), ("xvco.xmpn", "vi_mirror"),
    ("xvco.xmpd", "vi_mirror"), ("xvco.xmi1", "vi_mirror"), ("xvco.xrref", "vi_mirror"), ("xvco.xmnf2", "vi_mirror"),
    ("xvco.xmps1", "ring"), ("xvco.xmnw3", "ring"), ("xvco.xmsw2_4", "ring"), ("xvco.xmkp1_0", "ring"),
    ("xvco.xmt3bn", "ring"), ("xvco.xmdl2p", "ring"), ("xobuf.x3n", "other"), ("xvco.xsub.xm1", "other")])
def test_sources(device, source):
    assert noise.source_of(device) == source


def test_sources_add_in_power():
    names, data = noise.read_raw(CASES / "noise_spectrum.txt")
    frequency, groups = noise.by_source(names, data)
    assert groups["bias"] == pytest.approx([9e-14, 16e-16, 36e-18])
    assert groups["filter"] == pytest.approx([16e-14, 9e-16, 64e-18])
    assert set(groups) == {"bias", "filter"}


def test_sources_that_miss_the_total_fail():
    names, data = noise.read_raw(CASES / "noise_spectrum.txt")
    data = data.copy()
    data[1, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(noise.NoiseError):
        noise.by_source(names, data)


def test_spectrum_without_devices_fails():
    with pytest.raises(noise.NoiseError):
        noise.power_by_device(["frequency", "onoise_spectrum"], np.ones((3, 2)))


# white plus flicker

FREQUENCY = np.logspace(3, 8, 51)


def test_fit_recovers_white_and_flicker():
    power = 250.0 + 4e7 / FREQUENCY
    white, flicker = noise.fit_white_flicker(FREQUENCY, power)
    assert white == pytest.approx(250.0, rel=1e-9)
    assert flicker == pytest.approx(4e7, rel=1e-9)


def test_fit_uses_only_its_band():
    power = 250.0 + 4e7 / FREQUENCY
    power[FREQUENCY < 9e3] *= 10
    power[FREQUENCY > 3e7] = 1e-3
    white, flicker = noise.fit_white_flicker(FREQUENCY, power)
    assert white == pytest.approx(250.0, rel=1e-9)
    assert flicker == pytest.approx(4e7, rel=1e-9)


def test_fit_of_pure_flicker_keeps_white_at_zero():
    white, flicker = noise.fit_white_flicker(FREQUENCY, 3e9 / FREQUENCY)
    assert white == 0 and flicker == pytest.approx(3e9, rel=1e-9)
    white, flicker = noise.fit_white_flicker(FREQUENCY, np.full_like(FREQUENCY, 42.0))
    assert flicker == 0 and white == pytest.approx(42.0, rel=1e-9)


def test_fit_error_of_a_lowpass():
    power = 100.0 / (1 + (FREQUENCY / 1e6) ** 2)
    white, flicker = noise.fit_white_flicker(FREQUENCY, power)
    assert noise.fit_error(FREQUENCY, power, white, flicker) > 0.5


@pytest.mark.parametrize("bad", ["negative", "nan", "short"])
def test_fit_rejects_bad_input(bad):
    power = 250.0 + 4e7 / FREQUENCY
    frequency = FREQUENCY
    if bad == "negative":
        power[20] = -1
    if bad == "nan":
        power[20] = math.nan
    if bad == "short":
        frequency, power = frequency[:12], power[:12]
    with pytest.raises(noise.NoiseError):
        noise.fit_white_flicker(frequency, power)


# the ring's impulse sensitivity

def test_rising_edges_of_a_sine():
    time_s = np.linspace(0, 10e-9, 20001)
    edges = noise.rising_edges(time_s, 0.9 + 0.9 * np.sin(2 * math.pi * 800e6 * time_s - 0.3), 0.9)
    expected = (0.3 / (2 * math.pi) + np.arange(len(edges))) / 800e6
    assert edges == pytest.approx(expected, abs=1e-15)


def synthetic_edges(shifts, period=1.25e-9, spacing=4, first_kick_edge=10, drift=0.0, phases=None):
    count = first_kick_edge + spacing * len(shifts) + spacing
    number = np.arange(count)
    edges = 2e-9 + period * number + drift * (number / number[-1]) ** 2
    if phases is None:
        phases = (np.arange(len(shifts)) + 0.5) / len(shifts)
    kicks = []
    for k, shift in enumerate(shifts):
        edge = first_kick_edge + spacing * k
        kicks.append(edges[edge] + phases[k] * period)
        edges[edge + 1:] += shift
    return edges, np.array(kicks), np.array(phases)


def test_kick_shifts_known_answer():
    shifts = np.array([3e-12, -2e-12, 0.5e-12, -4e-12, 1e-12])
    edges, kicks, phases = synthetic_edges(shifts, drift=5e-12)
    period, found, found_phases, residual = noise.kick_shifts(edges, kicks)
    assert period == pytest.approx(1.25e-9, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-17)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    assert residual < 1e-16


def test_kick_shifts_fail_on_a_missing_edge():
    edges, kicks, _ = synthetic_edges(np.array([1e-12, -1e-12, 2e-12]))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(np.delete(edges, 15), kicks)


def test_kick_shifts_fail_without_settled_edges():
    edges, kicks, _ = synthetic_edges(np.array([1e-12, -1e-12, 2e-12]), spacing=1)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges, kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(edges[edges > kicks[0] - 2e-9], kicks)


def test_isf_sign_and_scale():
    # a kick of 1% of q_max that makes the edges 0.01 rad earlier is Gamma = +1
    period = 1.25e-9
    early = -0.01 / (2 * math.pi) * period
    gamma = noise.isf_samples([early, -early], period, charge=5e-15, q_max=5e-13)
    assert gamma == pytest.approx([1.0, -1.0])


def test_gamma_figures_of_a_cosine():
    phases = np.random.default_rng(7).permutation(np.arange(40) / 40)
    rms, dc = noise.gamma_figures(phases, 0.25 + np.cos(2 * math.pi * phases))
    assert dc == pytest.approx(0.25, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.25 ** 2 + 0.5), abs=1e-12)


def test_ring_frequency_noise_known_answer():
    # constant Gamma: S_f = stages * Gamma^2 * S_i / (4 pi^2 q_max^2), white and flicker alike
    phases = np.arange(20) / 20
    gamma = np.full(20, 0.5)
    q_max = 1e-12
    white, flicker = noise.ring_frequency_noise(phases, gamma, {"a": np.full(20, 4e-24), "b": np.full(20, 1e-24)},
                                                {"a": np.full(20, 9e-18)}, q_max)
    assert white == pytest.approx(3 * 0.25 * 5e-24 / (4 * math.pi ** 2 * 1e-24))
    assert flicker == pytest.approx(3 * 0.25 * 9e-18 / (4 * math.pi ** 2 * 1e-24))


def test_ring_flicker_follows_the_cycle_mean():
    # Gamma = +1 for half the cycle and -1 for the other: flicker that is on only in the first half
    # upconverts with a mean of 0.5, flicker on all the cycle not at all
    phases = (np.arange(40) + 0.5) / 40
    gamma = np.where(phases < 0.5, 1.0, -1.0)
    half = np.where(phases < 0.5, 1e-18, 0.0)
    _, flicker = noise.ring_frequency_noise(phases, gamma, {}, {"half": half}, 1e-12, stages=1)
    expected = (0.5 * 1e-9) ** 2 / (4 * math.pi ** 2 * 1e-24)
    assert flicker == pytest.approx(expected, rel=0.05)
    _, flicker = noise.ring_frequency_noise(phases, gamma, {}, {"all": np.full(40, 1e-18)}, 1e-12, stages=1)
    assert flicker == pytest.approx(0, abs=expected * 1e-3)


# sensitivity and search

def test_sensitivity_solves_both_gates():
    kp, kn = -1.5e9, 3.1e9
    base = (8e8, 1.136, 0.859)

    def moved(dp, dn):
        return (base[0] + kp * dp + kn * dn, base[1] + dp, base[2] + dn)

    found = noise.solve_sensitivity([(moved(-1.8e-3, 1.05e-3), base), (moved(0, -1.06e-3), base)])
    assert found == pytest.approx((kp, kn), rel=1e-9)


def test_sensitivity_fails_on_dependent_runs():
    base = (8e8, 1.0, 0.8)
    with pytest.raises(noise.NoiseError):
        noise.solve_sensitivity([((8.1e8, 1.001, 0.801), base), ((8.2e8, 1.002, 0.802), base)])


def test_quadratic_root():
    x = [0.8, 0.9, 1.0]
    y = [700 + 1000 * (v - 0.8) - 500 * (v - 0.8) ** 2 for v in x]
    root = noise.quadratic_root(x, y, 800.0)
    assert 700 + 1000 * (root - 0.8) - 500 * (root - 0.8) ** 2 == pytest.approx(800.0)
    with pytest.raises(noise.NoiseError):
        noise.quadratic_root(x, y, 5000.0)


def test_printed_values():
    text = "f_base = 8.061280000000e+08\nvbp_base = 1.136060000000e+00\nf_base = 8.1e8\n"
    assert noise.value(text, "f_base") == 8.1e8
    assert noise.values(text, "f_base") == [8.06128e8, 8.1e8]
    with pytest.raises(noise.NoiseError):
        noise.value(text, "vbn_base")
    with pytest.raises(noise.NoiseError):
        noise.value("f_base = 8.0e8x\n", "f_base")


def test_log_errors():
    assert noise.first_error("Note: Starting dynamic gmin stepping\nWarning: Cdscd = -9.7e-06 is negative.\n") is None
    assert noise.first_error("x\n meas tran tb when v(ring_out)=0.9 rise=11 failed!\n") is not None
    assert noise.first_error("Error: measure  tb  when(WHEN) : out of interval\n") is not None
    assert noise.first_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") is not None


def test_log_errors_of_a_broken_deck():
    assert noise.first_error("Error on line 3 or its substitute:\n") is not None
    assert noise.first_error("Could not find include file header.spice\n") is not None
    assert noise.first_error("Too few parameters for subcircuit type \"pll_vco\"\n") is not None


def test_corner_as_dict_or_object(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    given = {"header": str(header), "netlist": str(netlist), "vdd": "1.8", "name": "tt"}
    assert noise.corner_fields(given)["vdd"] == 1.8

    class Corner:
        pass

    corner = Corner()
    corner.__dict__.update(given)
    assert noise.corner_fields(corner)["netlist"] == str(netlist)
    with pytest.raises(noise.NoiseError):
        noise.corner_fields("tt")
    with pytest.raises(noise.NoiseError):
        noise.corner_fields({**given, "header": str(tmp_path / "none.spice")})
    with pytest.raises(noise.NoiseError):
        noise.corner_fields({key: val for key, val in given.items() if key != "vdd"})


EXTRACTED_VCO = """* pll_vco, extracted
.subckt pll_vco vdd vss vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out
X0 vdd vbp a3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X1 c3_1 en1 p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X4 vdd vbp vbn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X5 s2 ntail vss vss sky130_fd_pr__nfet_01v8
+ w=8 l=4
X3 net_1 net_2 vss sky130_fd_pr__res_high_po_1p41 l=9.7
C0 p1 vss 1f
.ends pll_vco
"""


def test_extracted_vco_devices_split_by_their_nets():
    ring = noise.extracted_ring_devices(EXTRACTED_VCO)
    assert ring == {"x0", "x1"}
    noise.extracted_ring = ring
    try:
        assert noise.source_of("xvco.x1") == "ring"
        assert noise.source_of("xvco.x4") == "vi_mirror"
        assert noise.source_of("xvco.x3.x0") == "vi_mirror"
        assert noise.source_of("xbias.xmo") == "bias"
    finally:
        noise.extracted_ring = None


def test_schematic_vco_keeps_the_names():
    schematic = EXTRACTED_VCO.replace("X0 vdd", "XMps1 a1").replace("X1 ", "XMkp1_4 ")
    assert noise.extracted_ring_devices(schematic) is None
    assert noise.extracted_ring_devices("* no pll_vco here\n") is None
    assert noise.source_of("xvco.xmps1") == "ring"
    assert noise.source_of("xvco.xmpd") == "vi_mirror"
