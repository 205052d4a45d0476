#!/usr/bin/python3
"""Figures of the matching benches (dac_match, bpd_match) from the lines their decks print."""

import math
import os
import sys
from pathlib import Path

DAC_CODES = (0, 63, 64, 127, 128, 191, 192, 255)
CARRIES = (63, 127, 191)
CLEAN = 0.1


class Unreadable(Exception):
    """The run's lines can't give the figures."""


def _numbers(words, count, line):
    if len(words) != count:
        raise Unreadable(f"expected {count} numbers in '{line.strip()}'")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise Unreadable(f"not a number in '{line.strip()}'") from None
    if not all(map(math.isfinite, values)):
        raise Unreadable(f"not a finite number in '{line.strip()}'")
    return values


def _supply(text, key):
    found = [_numbers(line.split()[1:], 1, line)[0] for line in text.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1 or found[0] <= 0:
        raise Unreadable(f"no single positive '{key}' line")
    return found[0]


def _bit(volts, supply, what):
    if volts < CLEAN * supply:
        return 0
    if volts > (1 - CLEAN) * supply:
        return 1
    raise Unreadable(f"{what} is at {volts:.3f} V, not within 10% of a rail")


# DAC

def dac_levels(text):
    """{code: rise above code 0} from the dac_level lines, each checked against the register's outputs."""
    supply = _supply(text, "dac_supply")
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["dac_level"]:
            continue
        code, rise, *outputs = _numbers(words[1:], 10, line)
        if code not in DAC_CODES or code in levels:
            raise Unreadable(f"unexpected or repeated code in '{line.strip()}'")
        held = sum(_bit(volts, supply, f"q{7 - bit} at code {code:g}") << (7 - bit) for bit, volts in enumerate(outputs))
        if held != code:
            raise Unreadable(f"the register held {held} where the deck drove {code:g}")
        levels[int(code)] = rise
    if missing := [code for code in DAC_CODES if code not in levels]:
        raise Unreadable(f"no level for codes {missing}")
    return levels


def carry_dnl(levels):
    """Each carry's DNL in LSB of the line through codes 0 and 255, and the LSB."""
    lsb = (levels[255] - levels[0]) / 255
    if not lsb > 0:
        raise Unreadable("the level does not rise from code 0 to code 255")
    return {carry: (levels[carry + 1] - levels[carry]) / lsb - 1 for carry in CARRIES}, lsb


def worst(values):
    """The key and value of largest magnitude."""
    return max(values.items(), key=lambda item: abs(item[1]))


def dac_figures(text):
    dnl, lsb = carry_dnl(dac_levels(text))
    lines = [f"carry_dnl_{carry}_lsb = {value:.6g}" for carry, value in dnl.items()]
    carry, value = worst(dnl)
    lines += [f"carry_dnl_worst_code = {carry}", f"carry_dnl_lsb = {abs(value):.6g}", f"match_lsb_ua = {lsb:.6g}"]
    return lines


# Detector

def bpd_trials(text):
    """(supply, [(source lead, lead at the pins, decision)]), ends of the window first."""
    supply = _supply(text, "bpd_supply")
    steps = [_numbers(line.split()[1:], 1, line)[0] for line in text.splitlines() if line.split()[:1] == ["bpd_steps"]]
    trials = [tuple(_numbers(line.split()[1:], 3, line)) for line in text.splitlines() if line.split()[:1] == ["bpd_trial"]]
    if len(steps) != 1 or len(trials) != steps[0] + 2:
        raise Unreadable(f"expected one bpd_steps line and two more bpd_trial lines than its count, found {len(trials)}")
    return supply, trials


def flip_point(supply, trials):
    """The lead at the pins where the decision crosses half the supply: (signed point, bracket width)."""
    (late, late_pins, late_decision), (lead, lead_pins, lead_decision) = trials[:2]
    if not (late < 0 < lead and late_decision < CLEAN * supply and lead_decision > (1 - CLEAN) * supply):
        raise Unreadable("the window's ends do not give a clean late and a clean early decision")
    lows = [pins for _, pins, decision in trials if decision <= supply / 2]
    highs = [pins for _, pins, decision in trials if decision > supply / 2]
    if max(lows) >= min(highs):
        raise Unreadable("a late decision came at a larger lead than an early one")
    return (max(lows) + min(highs)) / 2, min(highs) - max(lows)


def bpd_figures(text):
    supply, trials = bpd_trials(text)
    point, width = flip_point(supply, trials)
    drivers = sum(pins - source for source, pins, _ in trials) / len(trials)
    return [f"offset_signed_ps = {point * 1e12:.6g}", f"offset_ps = {abs(point) * 1e12:.6g}",
            f"offset_bracket_ps = {width * 1e12:.6g}", f"driver_skew_ps = {drivers * 1e12:.6g}"]


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("dac", "bpd"):
        print("usage: match.py dac|bpd [run.log]", file=sys.stderr)
        return 2
    log = Path(argv[2]) if len(argv) == 3 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        lines = (dac_figures if argv[1] == "dac" else bpd_figures)(text)
    except (OSError, Unreadable) as error:
        print(f"match.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
