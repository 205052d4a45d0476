"""Known-answer and failure tests of the matching benches' figures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import match  # noqa: E402

VDD = 1.8
LSB = 0.345


# DAC runs

def dac_log(levels, held=None, supply=VDD, high=VDD, skip=()):
    """The lines of a dac_match run: rise above code 0 in uA and the register's outputs for each code."""
    lines = ["dac_supply %g" % supply, "dac_pedestal_ua 226.7"]
    for code, rise in levels.items():
        if code in skip:
            continue
        bits = held.get(code, code) if held else code
        outputs = " ".join("%g" % (high if bits >> bit & 1 else 1e-5) for bit in range(7, -1, -1))
        lines.append(f"dac_level {code} {rise!r} {outputs}")
    return "\n".join(lines) + "\n"


def ramp(steps=None, scale=LSB):
    """Levels at the measured codes with the step into code c + 1 set to steps[c] LSB at each carry c."""
    steps = steps or {}
    levels = {}
    for code in match.DAC_CODES:
        extra = sum(size - 1 for carry, size in steps.items() if code > carry)
        levels[code] = scale * (code + extra)
    # keep the end points on the ideal line, so the LSB is exactly scale
    levels[255] = 255 * scale
    return levels


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_dac_ideal_ramp_reads_zero():
    values = figures(match.dac_figures(dac_log(ramp())))
    assert values["carry_dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["match_lsb_ua"] == pytest.approx(LSB, rel=1e-6)


def test_dac_known_carry_steps():
    dnl, lsb = match.carry_dnl(match.dac_levels(dac_log(ramp({63: 1.6, 191: 0.8}))))
    assert lsb == pytest.approx(LSB)
    assert dnl[63] == pytest.approx(0.6)
    assert dnl[127] == pytest.approx(0, abs=1e-9)
    assert dnl[191] == pytest.approx(-0.2)


def test_dac_two_lsb_step_reads_one():
    values = figures(match.dac_figures(dac_log(ramp({127: 2.0}))))
    assert values["carry_dnl_127_lsb"] == pytest.approx(1.0)
    assert values["carry_dnl_lsb"] == pytest.approx(1.0)


def test_dac_twice_the_current_keeps_the_dnl():
    values = figures(match.dac_figures(dac_log(ramp({127: 1.3}, scale=2 * LSB))))
    assert values["carry_dnl_lsb"] == pytest.approx(0.3)
    assert values["match_lsb_ua"] == pytest.approx(2 * LSB)


def test_dac_short_step_keeps_its_sign():
    values = figures(match.dac_figures(dac_log(ramp({127: 0.4, 63: 1.1}))))
    assert values["carry_dnl_127_lsb"] == pytest.approx(-0.6)
    assert values["carry_dnl_lsb"] == pytest.approx(0.6)
    assert values["carry_dnl_worst_code"] == 127


@pytest.mark.parametrize("steps, code", [({63: 1.45, 127: 1.2, 191: 0.9}, 63), ({63: 0.9, 127: 1.2, 191: 1.45}, 191)])
def test_dac_worst_in_either_order(steps, code):
    values = figures(match.dac_figures(dac_log(ramp(steps))))
    assert values["carry_dnl_worst_code"] == code
    assert values["carry_dnl_lsb"] == pytest.approx(0.45)


def test_dac_falling_transfer_fails():
    levels = {code: -rise for code, rise in ramp().items()}
    with pytest.raises(match.Unreadable):
        match.dac_figures(dac_log(levels))


def test_dac_missing_code_fails():
    with pytest.raises(match.Unreadable, match="no level"):
        match.dac_figures(dac_log(ramp(), skip=(128,)))


def test_dac_repeated_code_fails():
    text = dac_log(ramp())
    with pytest.raises(match.Unreadable, match="repeated"):
        match.dac_figures(text + text.splitlines()[-1] + "\n")


def test_dac_garbled_level_fails():
    text = dac_log(ramp()).replace("dac_level 64 ", "dac_level 64 x")
    with pytest.raises(match.Unreadable):
        match.dac_figures(text)


def test_dac_register_on_another_code_fails():
    with pytest.raises(match.Unreadable, match="held 127"):
        match.dac_figures(dac_log(ramp(), held={128: 127}))


def test_dac_register_between_rails_fails():
    with pytest.raises(match.Unreadable, match="rail"):
        match.dac_figures(dac_log(ramp(), high=0.8 * VDD))


def test_dac_missing_supply_fails():
    text = "\n".join(line for line in dac_log(ramp()).splitlines() if not line.startswith("dac_supply"))
    with pytest.raises(match.Unreadable, match="dac_supply"):
        match.dac_figures(text)


# Detector runs

def bpd_log(flip, drivers=0.0, steps=10, late_high=False, supply=VDD):
    """The lines of a bpd_match run whose detector decides early above a lead of flip at its pins."""
    lines = ["bpd_supply %g" % supply, f"bpd_steps {steps}"]

    def trial(source):
        pins = source + drivers
        early = (pins > flip) != late_high
        lines.append(f"bpd_trial {source!r} {pins!r} {VDD if early else 6e-7!r}")
        return early

    trial(-50e-12)
    trial(50e-12)
    low, high = -50e-12, 50e-12
    for _ in range(steps):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return "\n".join(lines) + "\n"


def test_bpd_known_offset():
    values = figures(match.bpd_figures(bpd_log(2.0e-12)))
    assert values["offset_ps"] == pytest.approx(2.0, abs=0.05)
    assert values["offset_bracket_ps"] == pytest.approx(100 / 1024, rel=1e-6)


def test_bpd_three_ps_is_not_six_or_one_and_a_half():
    values = figures(match.bpd_figures(bpd_log(3.0e-12)))
    assert values["offset_ps"] == pytest.approx(3.0, abs=0.05)


def test_bpd_negative_offset_keeps_its_sign():
    values = figures(match.bpd_figures(bpd_log(-3.0e-12)))
    assert values["offset_signed_ps"] == pytest.approx(-3.0, abs=0.05)
    assert values["offset_ps"] == pytest.approx(3.0, abs=0.05)


def test_bpd_offset_is_taken_at_the_pins():
    values = figures(match.bpd_figures(bpd_log(2.0e-12, drivers=1.5e-12)))
    assert values["offset_signed_ps"] == pytest.approx(2.0, abs=0.05)
    assert values["driver_skew_ps"] == pytest.approx(1.5)


def test_bpd_inverted_decision_fails():
    with pytest.raises(match.Unreadable, match="ends"):
        match.bpd_figures(bpd_log(0.0, late_high=True))


def test_bpd_flip_outside_the_window_fails():
    with pytest.raises(match.Unreadable, match="ends"):
        match.bpd_figures(bpd_log(60e-12))


def test_bpd_out_of_order_decisions_fail():
    text = bpd_log(2.0e-12).replace("bpd_trial 0.0 0.0 1.8", "bpd_trial 0.0 0.0 6e-07")
    text = text.replace("bpd_trial 2.5e-11 2.5e-11 1.8", "bpd_trial 2.5e-11 2.5e-11 6e-07")
    text += "bpd_trial -1e-11 -1e-11 1.8\n"
    text = text.replace("bpd_steps 10", "bpd_steps 11")
    with pytest.raises(match.Unreadable, match="larger lead"):
        match.bpd_figures(text)


def test_bpd_missing_trial_fails():
    lines = bpd_log(2.0e-12).splitlines()
    with pytest.raises(match.Unreadable, match="found 11"):
        match.bpd_figures("\n".join(lines[:-1]))


def test_bpd_garbled_trial_fails():
    text = bpd_log(2.0e-12).replace("bpd_trial 0.0 0.0", "bpd_trial 0.0 nan")
    with pytest.raises(match.Unreadable, match="finite"):
        match.bpd_figures(text)


# The script

def test_script_prints_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(dac_log(ramp({127: 1.25})))
    assert match.main(["match.py", "dac", str(log)]) == 0


def test_script_fails_without_a_log(tmp_path):
    assert match.main(["match.py", "bpd", str(tmp_path / "run.log")]) == 1


def test_script_fails_on_an_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("")
    assert match.main(["match.py", "dac", str(log)]) == 1
