import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel  # noqa: E402

CASES = ROOT / "tests/cases/merge_parallel"


def merged(name):
    return merge_parallel.merge((CASES / name).read_text().splitlines(True))


def instances(lines):
    return {line.split()[0]: line for line in lines if line[:1] in "XC"}


def test_fingers_of_one_size_become_one_instance_with_m():
    got = instances(merged("fingers.spice"))
    assert got["X0"].endswith(" m=3")
    assert "X1" not in got and "X2" not in got
    # drain first in the order of the first finger's nets
    assert got["X0"].split()[1:5] == ["a", "g", "vdd", "vdd"]


def test_a_merged_instance_carries_mult_for_its_mismatch():
    got = instances(merged("fingers.spice"))
    assert " mult=3 m=3" in got["X0"]
    assert " mult=2 m=2" in got["X4"]
    assert "mult=" not in got["X3"]


def test_a_finger_of_another_size_stays_apart():
    got = instances(merged("fingers.spice"))
    assert "X3" in got and " m=" not in got["X3"]


def test_swapped_drain_and_source_swap_their_areas():
    lines = ["X0 a g s b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=0.15\n",
             "X1 s g a b sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=4 ps=3 w=1 l=0.15\n",
             "X2 s g a b sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=0.15\n", ".ends\n"]
    got = [line for line in merge_parallel.merge(lines) if line.startswith("X")]
    assert len(got) == 2
    assert any(line.endswith(" m=2") for line in got)


def test_mim_units_merge_and_a_device_with_m_is_left_alone():
    got = instances(merged("fingers.spice"))
    assert got["X4"].endswith(" m=2") and "X5" not in got
    assert got["X6"].count("m=") == 1 and got["X6"].endswith("m=2")


def test_capacitors_between_the_same_nets_are_summed():
    got = instances(merged("fingers.spice"))
    assert "C1" not in got
    assert float(got["C0"].split()[3]) == pytest.approx(3e-15)
    assert float(got["C2"].split()[3]) == pytest.approx(3e-15)


def test_subcircuit_lines_stay():
    lines = merged("fingers.spice")
    assert lines[3] == ".subckt cell vdd vss a b"
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("name", ["continuation.spice", "nomodel.spice"])
def test_a_line_it_cannot_read_fails(name):
    with pytest.raises(ValueError):
        merged(name)


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/merge_parallel.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
