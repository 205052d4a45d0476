#!/usr/bin/env python3
"""Bench share: the filter's poles at the corner, measured as bench model measures them, and the share
of the loop's response that falls within the estimator's eight lags."""

import pathlib
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import MeasureError  # noqa: E402

ROOT = blocks.ROOT
BINARY = "build/model/pll_share"
HELD_CODE = 128
HELD_LIMIT_LSB = 0.5


def held_code_error_lsb(levels, filter_vctrl, code=HELD_CODE):
    """How far the filter deck's vctrl sits from the DAC's own level at the held code, in mean steps
    between codes 0 and 255 ({code: volts})."""
    missing = [one for one in (0, code, 255) if one not in levels]
    if missing:
        raise MeasureError(f"no DAC level at codes {missing}")
    lsb = (levels[255] - levels[0]) / 255
    if not lsb > 0:
        raise MeasureError(f"the DAC's level at 255 ({levels[255]:.4g} V) is not above code 0's ({levels[0]:.4g} V)")
    return (filter_vctrl - levels[code]) / lsb


def share_of(binary, pole1_hz, pole2_hz):
    """The model's response share for two poles, from the share binary's one line."""
    done = subprocess.run([str(binary), repr(float(pole1_hz)), repr(float(pole2_hz))], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{binary} exited {done.returncode}: {done.stdout.strip()}")
    values = blocks.read_values(done.stdout, ["response_share_8lags"])
    return values["response_share_8lags"]


def main():
    corner = blocks.Corner.from_environment()
    blocks.kit_cells(corner.folder)

    built = subprocess.run(["make", "-s", BINARY], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if built.returncode != 0:
        raise MeasureError(f"make {BINARY} failed (exit {built.returncode}): {built.stdout.strip()[-400:]}")

    codes = (0, HELD_CODE, 255)
    text = blocks.ngspice(corner.folder, "dac", blocks.dac_deck(corner, corner.vdd, codes))
    values = blocks.read_values(text, [f"dac_level_{code}" for code in codes])
    levels = {code: values[f"dac_level_{code}"] for code in codes}
    pole1, pole2, misfit, pole3, filter_vctrl = blocks.measure_filter(corner)
    held = held_code_error_lsb(levels, filter_vctrl)
    if abs(held) > HELD_LIMIT_LSB:
        raise MeasureError(f"the filter deck's vctrl sits {held:+.2f} LSB from the DAC's level at code {HELD_CODE}, "
                           "so its poles are not those near the lock codes")

    print(f"lpf_pole1_mhz = {pole1 / 1e6:.4f}")
    print(f"lpf_pole2_mhz = {pole2 / 1e6:.4f}")
    print(f"lpf_pole3_mhz = {pole3 / 1e6:.2f}")
    print(f"lpf_fit_misfit_pct = {100 * misfit:.3f}")
    print(f"lpf_held_code_error_lsb = {held:+.3f}")
    print(f"response_share_8lags = {share_of(ROOT / BINARY, pole1, pole2):.4f}")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_minutes = {sum(one.ru_utime + one.ru_stime for one in used) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"share bench: {error}", file=sys.stderr)
        sys.exit(1)
