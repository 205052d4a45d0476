import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import supply_drop  # noqa: E402

CASES = ROOT / "tests/cases/supply_drop"


def lines(name):
    return (CASES / name).read_text().splitlines()


def drops(rails, currents, nets):
    return supply_drop.check(supply_drop.read_rails(rails), supply_drop.read_currents(currents), nets)


def test_one_strap_of_known_size():
    # 0.047 ohm per square over 50 squares at 1 mA
    (net, volts, where, amps), = drops(lines("strap.rails"), lines("strap.currents"), ["vdd"])
    assert volts == pytest.approx(2.35e-3, rel=1e-3)
    assert where == "b"
    assert amps == pytest.approx(1e-3)


def test_a_strap_fed_at_both_ends_quarters_the_drop():
    (_, volts, _, _), = drops(lines("strap_both_ends.rails"), lines("strap.currents"), ["vdd"])
    assert volts == pytest.approx(2.35e-3 / 4, rel=1e-3)


def test_half_the_width_doubles_the_drop():
    narrow = [line.replace("2.000", "1.000") for line in lines("strap.rails")]
    (_, volts, _, _), = drops(narrow, lines("strap.currents"), ["vdd"])
    assert volts == pytest.approx(4.70e-3, rel=1e-3)


def test_twice_the_current_doubles_the_drop():
    double = [line.replace("1.0e-3", "2.0e-3") for line in lines("strap.currents")]
    (_, volts, _, _), = drops(lines("strap.rails"), double, ["vdd"])
    assert volts == pytest.approx(4.70e-3, rel=1e-3)


def test_via_cuts_in_parallel():
    rails = ["wire vdd metal3 2 100 a b", "via vdd via3 4 b c", "feed vdd a", "tap vdd c xm1 s 1"]
    (_, volts, _, _), = drops(rails, lines("strap.currents"), ["vdd"])
    assert volts == pytest.approx(2.35e-3 + 3.41e-3 / 4, rel=1e-3)


def test_the_worst_net_comes_first_in_either_order():
    results = drops(lines("two_nets.rails"), lines("two_nets.currents"), ["vdd", "vss"])
    assert [r[0] for r in results] == ["vss", "vdd"]
    assert results[0][1] == pytest.approx(5.76e-3, rel=1e-3)
    assert results[1][1] == pytest.approx(2.35e-3, rel=1e-3)
    # the same two nets with their loads exchanged
    swapped = ["xm1 s 2.45e-3", "xm2 s -0.4e-3"]
    results = drops(lines("two_nets.rails"), swapped, ["vss", "vdd"])
    assert [r[0] for r in results] == ["vdd", "vss"]
    assert results[0][1] == pytest.approx(5.7575e-3, rel=1e-3)
    assert results[1][1] == pytest.approx(2.304e-3, rel=1e-3)


def test_the_worst_tap_of_a_net_in_either_order():
    # two branches of one feed, unequal loads
    branches = ["wire vdd metal3 2 100 a b", "wire vdd metal3 2 100 a c", "feed vdd a",
                "tap vdd b xm1 s 1", "tap vdd c xm2 s 1"]
    (_, volts, where, _), = drops(branches, ["xm1 s 1e-3", "xm2 s 0.5e-3"], ["vdd"])
    assert where == "b" and volts == pytest.approx(2.35e-3, rel=1e-3)
    (_, volts, where, _), = drops(branches, ["xm1 s 0.5e-3", "xm2 s 1e-3"], ["vdd"])
    assert where == "c" and volts == pytest.approx(2.35e-3, rel=1e-3)


def test_a_bias_line_is_judged_by_its_gates():
    # 1 mA over 100 um of 0.5 um metal3 lies between the first gate and the diode
    (_, volts, where, amps), = drops(lines("bias_line.rails"), lines("bias_line.currents"), ["vbn"])
    assert volts == pytest.approx(9.4e-3, rel=1e-3)
    assert where == "g1"
    assert amps == pytest.approx(0.0, abs=1e-12)


def test_a_pfet_current_comes_out_of_its_drain():
    devices = [("xmp", "sky130_fd_pr__pfet_01v8_lvt"), ("xmn", "sky130_fd_pr__nfet_01v8"),
               ("xr", "sky130_fd_pr__res_high_po")]
    log = "\n".join(["@m.xdut.xmp.msky130_fd_pr__pfet_01v8_lvt[id] = 1.000000e-03",
                     "@m.xdut.xmn.msky130_fd_pr__nfet_01v8[id] = 2.000000e-03",
                     "@r.xdut.xr.rhead[i] = 4.000000e-05"])
    currents = supply_drop.read_op(log, devices)
    assert currents[("xmp", "d")] == -1e-3 and currents[("xmp", "s")] == 1e-3
    assert currents[("xmn", "d")] == 2e-3 and currents[("xmn", "s")] == -2e-3
    assert currents[("xr", "r0")] == 4e-5 and currents[("xr", "r1")] == -4e-5


def test_a_device_that_ngspice_did_not_print_fails():
    with pytest.raises(supply_drop.RailsError, match="xmn"):
        supply_drop.read_op("@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id] = 1e-3",
                            [("xmp", "sky130_fd_pr__pfet_01v8"), ("xmn", "sky130_fd_pr__nfet_01v8")])


def test_a_garbled_number_fails():
    with pytest.raises(supply_drop.RailsError, match="line 2"):
        supply_drop.read_rails(lines("garbled.rails"))


@pytest.mark.parametrize("line", ["wire vdd metal9 2 100 a b", "via vdd via3 0 a b", "via vdd via3 1.5 a b",
                                  "wire vdd metal3 0 100 a b", "tap vdd a xm1 s", "strap vdd a b"])
def test_an_unreadable_line_fails(line):
    with pytest.raises(supply_drop.RailsError):
        supply_drop.read_rails([line])


def test_a_load_cut_off_from_its_feed_fails():
    with pytest.raises(supply_drop.RailsError, match="not connected"):
        drops(lines("cut.rails"), lines("strap.currents"), ["vdd"])


def test_a_tap_with_no_current_fails():
    with pytest.raises(supply_drop.RailsError, match="no current for xm1 s"):
        drops(lines("strap.rails"), ["xm2 s 1e-3"], ["vdd"])


def test_a_net_missing_from_the_table_fails():
    with pytest.raises(supply_drop.RailsError, match="vbp"):
        drops(lines("strap.rails"), lines("strap.currents"), ["vdd", "vbp"])


def test_an_unbalanced_net_without_feed_fails():
    with pytest.raises(supply_drop.RailsError, match="no feed"):
        drops(lines("bias_line.rails"), ["xmp d -1e-3", "xmd d 0.5e-3"], ["vbn"])


def test_empty_inputs_fail():
    with pytest.raises(supply_drop.RailsError):
        supply_drop.read_rails(["# nothing"])
    with pytest.raises(supply_drop.RailsError):
        supply_drop.read_currents([])
    with pytest.raises(supply_drop.RailsError):
        supply_drop.read_currents(["xm1 s nan"])


def test_the_command_prints_the_figure_and_fails_on_a_missing_file(capsys, tmp_path):
    assert supply_drop.main([str(CASES / "two_nets.rails"), "--currents", str(CASES / "two_nets.currents"),
                             "--nets", "vdd", "vss"]) == 0
    out = capsys.readouterr().out
    assert "worst net: vss" in out
    assert "drop_mv = 5.7" in out
    assert supply_drop.main([str(tmp_path / "none.rails"), "--currents", str(CASES / "two_nets.currents"),
                             "--nets", "vdd"]) == 1
    assert supply_drop.main([str(CASES / "two_nets.rails"), "--currents", str(tmp_path / "none.currents"),
                             "--nets", "vdd"]) == 1
