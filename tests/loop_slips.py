"""The ten-cycle checks of bench loop on copies of the project with a slip planted (make loop-slips)."""

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests/cases/loop_slips"
LOCK_LIMIT_PS = 30


def copy_project(destination):
    """Sources and the drawn VCO's build; the bench builds its own logic in the run folder."""
    shutil.copytree(ROOT, destination, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    for needed in ("build/layout/pll_vco.gds", "build/layout/pll_vco.merged.spice"):
        if not (ROOT / needed).is_file():
            pytest.fail(f"{needed} is missing: run make layout first")
    shutil.copytree(ROOT / "build/layout", destination / "build/layout")


def figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eEnaif]+)$", text))
    return {name: float(value) for name, value in found.items()}


def ten_cycles(tmp_path, slip=None):
    """Figures of the ten-cycle part alone at tt on a copy with the slip's patch applied."""
    project = tmp_path / "project"
    copy_project(project)
    if slip:
        subprocess.run(["patch", "-p1", "--forward", "-i", str(SLIPS / slip)], cwd=project, check=True,
                       stdout=subprocess.DEVNULL)
    out = tmp_path / "run"
    environment = dict(os.environ, LOOP_RUN="short", LOOP_WORKERS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # signoff exits 1 here, since the rows of the settling run and the model get no value
    subprocess.run(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", "tt", "-j", "1", "--out", str(out)],
                   cwd=project, env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    log = out / "spec/loop/tt/command.log"
    if not log.is_file():
        pytest.fail(f"the bench left no {log}")
    found = figures(log.read_text(errors="replace"))
    print(f"{slip or 'unpatched'}: {cpu_minutes:.2f} CPU minutes, " + ", ".join(
        f"{name} {found.get(name)}" for name in ("count_errors", "sign_errors", "decision_sign_errors",
                                                  "short_phase_error_ps")))
    missing = [name for name in ("count_errors", "sign_errors", "short_phase_error_ps") if name not in found]
    if missing:
        pytest.fail(f"the ten cycles printed no {', '.join(missing)}; see {log}")
    return found


def test_unpatched_ten_cycles_pass(tmp_path):
    found = ten_cycles(tmp_path)
    assert found["count_errors"] == 0
    assert found["sign_errors"] == 0
    assert found["short_phase_error_ps"] <= LOCK_LIMIT_PS


def test_divider_at_n_minus_1_fails_the_count(tmp_path):
    found = ten_cycles(tmp_path, "divider_n_minus_1.patch")
    assert found["count_errors"] > 0
    assert found["short_phase_error_ps"] > LOCK_LIMIT_PS


def test_divider_at_n_plus_1_fails_the_count(tmp_path):
    found = ten_cycles(tmp_path, "divider_n_plus_1.patch")
    assert found["count_errors"] > 0
    assert found["short_phase_error_ps"] > LOCK_LIMIT_PS


def test_inverted_detector_fails_the_sign(tmp_path):
    found = ten_cycles(tmp_path, "detector_inverted.patch")
    assert found["decision_sign_errors"] > 0
    assert found["sign_errors"] > 0
