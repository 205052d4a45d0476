"""Block measurements at one corner through signoff's header and netlist, for the model and loop benches."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import scipy.optimize

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
from pllmeas import MeasureError, read_wave  # noqa: E402,F401

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_NAMES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_2")
REF_PERIOD = 20e-9


@dataclasses.dataclass
class Corner:
    name: str
    header: str
    netlist: str
    vdd: float
    temp: float
    folder: pathlib.Path

    @classmethod
    def from_environment(cls):
        needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"run it through signoff (missing {', '.join(missing)})")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        return cls(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), folder)


# ngspice runs

# the lines of a log that void a run (as signoff reads its own decks)
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|singular matrix|no such command|is not a valid .* line, ignored|"
                        r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


def kit_cells(folder):
    """Copies the kit's inverters and buffer into the run folder."""
    try:
        text = KIT_CELLS.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read the kit's cells: {error}") from None
    cells = []
    for name in KIT_NAMES:
        body = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not body:
            raise MeasureError(f"{name} is missing from {KIT_CELLS}")
        cells.append(body.group(0))
    (folder / "kit_cells.spice").write_text("\n".join(cells) + "\n")


def check_log(text, where):
    found = ERROR_LINE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise MeasureError(f"ngspice in {where}: {line.strip()[:200]}")


def ngspice(folder, name, deck):
    """Writes and runs one deck in the folder; any error line or exit code ends the bench."""
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited {done.returncode} on {path}, see {log}")
    return text


def read_values(text, names):
    """The last value printed under each name ("name = number"), as floats."""
    found = {}
    for key, word in VALUE_LINE.findall(text):
        found[key.lower()] = word
    values = {}
    for name in names:
        word = found.get(name.lower())
        if word is None:
            raise MeasureError(f"no value of {name} in the ngspice output")
        try:
            number = float(word)
        except ValueError:
            raise MeasureError(f"{name} reads {word!r}, not a number") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is {word}")
        values[name] = number
    return values


def crossings(time, voltage, level, rising=True):
    """Times at which the voltage crosses level in one direction, linearly interpolated. A crossing
    counts only after the signal has been 10% of level on the other side, so ringing gives no extra edge."""
    sign = 1 if rising else -1
    above = sign * (voltage - level)
    armed = False
    found = []
    for index in range(len(time) - 1):
        if above[index] < -0.1 * abs(level):
            armed = True
        if armed and above[index] < 0 <= above[index + 1]:
            fraction = -above[index] / (above[index + 1] - above[index])
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    return np.array(found)


# deck pieces

def head(corner, title, supply, joined=False):
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    if joined:
        lines.append(f'.include "{ROOT / "analog/pll_analog.spice"}"')
    lines += ['.include "kit_cells.spice"', ".option method=trap", f"vdd vdd 0 {supply:.6g}"]
    return lines


def reference(supply, first_fall=1e-9):
    """50 MHz reference through two kit inverters, high at first and falling at first_fall."""
    half = REF_PERIOD / 2
    return [f"vref ref_src 0 pulse({supply:.6g} 0 {first_fall:.6e} 50p 50p {half - 50e-12:.6e} {REF_PERIOD:.6e})",
            "xref1 ref_src 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2",
            "xref2 ref_b 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_4"]


def bit_expression(bit, supply, name="code"):
    return f"{{{supply:.6g}*(floor({name}/{2 ** bit}) - 2*floor({name}/{2 ** (bit + 1)}))}}"


def code_drivers(supply):
    """Kit buffers from static levels set by the parameter code."""
    lines = []
    for bit in range(7, -1, -1):
        lines.append(f"vc{bit} code_in{bit} 0 {bit_expression(bit, supply)}")
        lines.append(f"xc{bit} code_in{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    return lines


def register_state(path, supply):
    """The DAC register's slave nodes start at the code, so the filter starts settled. Each flop's s1
    holds the complement of its bit; the reference starts high, which keeps the slave closed until
    the first falling edge loads the same code."""
    nodes = [f"v({node})={level}" for node, level in register_levels(path, supply)]
    return [".ic " + " ".join(nodes), ".nodeset " + " ".join(nodes)]


def register_levels(path, supply):
    """Each slave node s1 of the DAC register with the complement of its bit of the deck's code."""
    return [(f"{path}xdac.xff{bit}.s1", f"{{{supply:.6g}*(1 - floor(code/{2 ** bit}) + 2*floor(code/{2 ** (bit + 1)}))}}")
            for bit in range(8)]


def code_bits(code):
    return [code >> bit & 1 for bit in range(8)]


# DAC

@dataclasses.dataclass
class DacTransfer:
    zero_v: float
    bit_v: list
    full_v: float

    def vctrl(self, code):
        return self.zero_v + sum(step for step, on in zip(self.bit_v, code_bits(int(code))) if on)

    def code_at(self, vctrl):
        """Fractional code for a vctrl, linear between the superposed codes."""
        levels = [self.vctrl(code) for code in range(256)]
        if any(b <= a for a, b in zip(levels, levels[1:])):
            return float(np.interp(vctrl, sorted(levels), range(256)))
        return float(np.interp(vctrl, levels, range(256)))

    @property
    def superposition_error_mv(self):
        return (self.vctrl(255) - self.full_v) * 1e3

    @property
    def superposition_error_lsb(self):
        lsb = (self.full_v - self.zero_v) / 255
        return (self.vctrl(255) - self.full_v) / lsb


DAC_CODES = [0] + [1 << bit for bit in range(8)] + [255]


def dac_keys(levels):
    """DacTransfer from vctrl at code 0, each single bit and code 255 ({code: volts})."""
    missing = [code for code in DAC_CODES if code not in levels]
    if missing:
        raise MeasureError(f"no DAC level at codes {missing}")
    zero = levels[0]
    transfer = DacTransfer(zero, [levels[1 << bit] - zero for bit in range(8)], levels[255])
    if min(transfer.bit_v) <= 0 or transfer.full_v <= zero:
        raise MeasureError(f"the DAC's levels do not rise with every bit: {[levels[code] for code in DAC_CODES]}")
    return transfer


def tuning_path(band_nets=None):
    """Bias, DAC, filter and VCO of the joined blocks, with the divider's clock input and the output
    buffer on ring_out, and no divider or detector."""
    bands = band_nets or ["0"] * 5
    return ["xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias",
            "xdac vdd 0 ref_clk code7 code6 code5 code4 code3 code2 code1 code0 ibias_dac iout pll_dac",
            "xlpf 0 iout vctrl pll_lpf",
            "xvco vdd 0 vctrl ibias_vi ibias_ring " + " ".join(bands) + " ring_out pll_vco",
            "xobuf vdd 0 ring_out clk_out pll_obuf",
            "xtree clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            "* the divider's clock buffer, which drives its 11 flops",
            "xdiv_ckap div_ckb ring_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
            "xdiv_ckan div_ckb ring_out 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08",
            "xdiv_ckbp div_ck div_ckb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
            "xdiv_ckbn div_ck div_ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16",
            "cdiv_ck div_ck 0 85f",
            "* wire estimates of the joined blocks",
            "cw_ref ref_clk 0 8f",
            "cw_iout iout 0 4f",
            "cw_vctrl vctrl 0 4f",
            "cw_ring ring_out 0 6f"]


def ring_path(band_nets=None):
    """Bias and VCO of the tuning path with vctrl held by a source at the parameter vc. The DAC's
    current reference stays as the bias output's load, and ring_out carries the tuning path's loads."""
    lines = [line for line in tuning_path(band_nets) if not line.startswith(("xdac ", "xlpf ", "cw_iout ", "cw_ref "))]
    return lines + ["* the DAC's reference as the bias output's load",
                    "xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=412 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                    "vctl vctrl 0 {vc}"]


def dac_path():
    """Bias, DAC and filter of the tuning path. The V-to-I draws no current from vctrl, so the VCO is
    left out, and the bias outputs that feed it get its two input diodes as loads."""
    lines = [line for line in tuning_path() if line.startswith(("xbias ", "xdac ", "xlpf ", "cw_ref ", "cw_iout ", "cw_vctrl "))]
    return lines + ["* the VCO's input diodes on the bias outputs that feed it",
                    "xload_vi ibias_vi ibias_vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74",
                    "xload_ring ibias_ring ibias_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16"]


def dac_deck(corner, supply, codes):
    """vctrl at each code, 0.5 ns into a run whose register starts at the code. An operating point
    alone may leave the register's latches in either state (it did at ff_cold)."""
    lines = head(corner, "DAC transfer into the filter", supply)
    lines += [".param code=0"] + reference(supply) + code_drivers(supply) + dac_path()
    lines += register_state("", supply)
    lines += [".control", "set noaskquit"]
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "save v(vctrl)", "tran 10p 0.5n 0 10p",
                  f"meas tran dac_level_{code} find v(vctrl) at=0.5n", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_dac(corner, supply=None, name="dac"):
    supply = corner.vdd if supply is None else supply
    text = ngspice(corner.folder, name, dac_deck(corner, supply, DAC_CODES))
    values = read_values(text, [f"dac_level_{code}" for code in DAC_CODES])
    return dac_keys({code: values[f"dac_level_{code}"] for code in DAC_CODES})


# DAC table

# Each code is held for one reference cycle, from the falling edge that loads it, and its current is
# the mean over this window after that edge. The register's switching charge lands before the window.
TABLE_WINDOW = (10e-9, 18e-9)
TABLE_FIRST_FALL = 1e-9
TABLE_CODES = 256


def counter_drivers(supply, first_fall=TABLE_FIRST_FALL):
    """Kit buffers driven by a binary counter that reaches code n 5 ns before the falling edge that
    loads it, first_fall + n reference periods."""
    lines = []
    for bit in range(7, -1, -1):
        period = REF_PERIOD * 2 ** bit
        delay = first_fall + period - 5e-9
        lines.append(f"vc{bit} code_in{bit} 0 pulse(0 {supply:.6g} {delay:.6e} 50p 50p {period - 50e-12:.6e} {2 * period:.6e})")
        lines.append(f"xc{bit} code_in{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    return lines


def dac_table_deck(corner, supply, name):
    """The tuning path's DAC stepping through every code, one a reference cycle, into the filter, with
    an ammeter between them. The V-to-I's gate draws no current, so the current into the filter fixes
    vctrl once settled, and the filter's lag does not enter the table."""
    lines = head(corner, "DAC table over every code at the reference clock", supply)
    lines += [".param code=0"] + reference(supply, TABLE_FIRST_FALL) + counter_drivers(supply)
    for line in dac_path():
        if line.startswith("xdac "):
            line = line.replace(" iout pll_dac", " dac_out pll_dac")
        lines.append(line)
    lines += ["vmeter dac_out iout 0"] + register_state("", supply)
    # A looser truncation tolerance saves a sixth of the run and moves no code's current by 0.003 LSB,
    # since the window sits well after the edges.
    lines += [".option trtol=40"]
    stop = TABLE_FIRST_FALL + TABLE_CODES * REF_PERIOD
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit", "save i(vmeter) v(iout)",
              f"tran 0.5n {stop:.6e}", f"wrdata {name}_wave.txt i(vmeter) v(iout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_currents(time, current, first_fall=TABLE_FIRST_FALL, codes=TABLE_CODES):
    """Mean current of each code over its window, by the trapezoid rule on the run's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise MeasureError("the DAC table run has no waveform")
    means = []
    for code in range(codes):
        start = first_fall + code * REF_PERIOD + TABLE_WINDOW[0]
        end = first_fall + code * REF_PERIOD + TABLE_WINDOW[1]
        if time[0] > start or time[-1] < end:
            raise MeasureError(f"the DAC table run ends before code {code}'s window")
        inside = (time > start) & (time < end)
        grid = np.concatenate(([start], time[inside], [end]))
        level = np.interp(grid, time, current)
        means.append(float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (end - start)))
    return means


@dataclasses.dataclass
class DacTable:
    """vctrl at every code: the currents of the clocked run scaled onto the static levels at codes 0
    and 255. static holds the single-bit levels, which are kept for reference only."""
    volts: list
    static: DacTransfer

    def __post_init__(self):
        if len(self.volts) != TABLE_CODES or not all(math.isfinite(v) for v in self.volts):
            raise MeasureError(f"the DAC table has {len(self.volts)} levels or a non-finite one, needs {TABLE_CODES}")
        falling = [code for code in range(1, TABLE_CODES) if not self.volts[code] > self.volts[code - 1]]
        if falling:
            raise MeasureError(f"the DAC table does not rise at codes {falling[:8]}")

    @property
    def zero_v(self):
        return self.volts[0]

    @property
    def full_v(self):
        return self.volts[-1]

    @property
    def bit_v(self):
        return self.static.bit_v

    @property
    def lsb_v(self):
        return (self.volts[-1] - self.volts[0]) / (TABLE_CODES - 1)

    def vctrl(self, code):
        code = int(code)
        if not 0 <= code < TABLE_CODES:
            raise MeasureError(f"code {code} is outside the DAC")
        return self.volts[code]

    def code_at(self, vctrl):
        return float(np.interp(vctrl, self.volts, range(TABLE_CODES)))

    def step_lsb(self, code):
        """The step from code to code + 1 in mean steps."""
        return (self.volts[code + 1] - self.volts[code]) / self.lsb_v

    @property
    def step_error_lsb(self):
        """Worst step's departure from the mean step, in mean steps."""
        return max(abs(self.step_lsb(code) - 1) for code in range(TABLE_CODES - 1))

    @property
    def worst_step_code(self):
        return max(range(TABLE_CODES - 1), key=lambda code: abs(self.step_lsb(code) - 1))

    @property
    def anchor_error_lsb(self):
        """The table at code 128 against the static level there."""
        return (self.volts[128] - (self.static.zero_v + self.static.bit_v[7])) / self.lsb_v


def dac_table(currents, static):
    """DacTable from the clocked run's code currents and the static levels (DacTransfer)."""
    if len(currents) != TABLE_CODES:
        raise MeasureError(f"{len(currents)} code currents, needs {TABLE_CODES}")
    span = currents[-1] - currents[0]
    if not span > 0:
        raise MeasureError("the DAC's current does not rise from code 0 to 255")
    scale = (static.full_v - static.zero_v) / span
    return DacTable([static.zero_v + (current - currents[0]) * scale for current in currents], static)


def measure_dac_table(corner, supply=None, name="dac"):
    supply = corner.vdd if supply is None else supply
    static = measure_dac(corner, supply, name)
    table_name = f"{name}_table"
    ngspice(corner.folder, table_name, dac_table_deck(corner, supply, table_name))
    time, columns = read_wave(corner.folder / f"{table_name}_wave.txt", ["i(vmeter)"])
    return dac_table(code_currents(time, columns["i(vmeter)"]), static)


# filter

def fit_two_poles(frequency, response):
    """The filter's two real poles (Hz, lower first) and the fit's worst miss as a fraction of its DC
    gain. Three real poles are fitted by least squares, since the DAC's output capacitance on R0 adds
    one a few hundred MHz up, and a two-pole fit of 8 and 16 MHz with it merges them into one double
    pole. The third pole is returned as well. The miss is printed beside the poles, not judged here."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 4 or frequency.size != response.size or not np.all(np.isfinite(response)):
        raise MeasureError("the filter's response has too few or non-finite points")
    if np.any(response == 0):
        raise MeasureError("the filter's response has a zero point")
    omega = 2 * math.pi * frequency
    gain = abs(response[0])
    # the sum of the time constants from the phase at the lowest frequencies
    delay = -np.angle(response[1] / gain) / omega[1]
    if not delay > 0:
        raise MeasureError(f"the filter's response does not lag like a low-pass (delay {delay:.4g} s)")

    def miss(parameters):
        taus = np.exp(parameters[:3])
        shape = np.prod([1 + 1j * omega * tau for tau in taus], axis=0)
        error = (parameters[3] / shape - response) / gain
        return np.concatenate([error.real, error.imag])

    start = [math.log(0.6 * delay), math.log(0.35 * delay), math.log(0.05 * delay), gain]
    fitted = scipy.optimize.least_squares(miss, start, x_scale=[1, 1, 1, gain], xtol=1e-14, ftol=1e-14, gtol=1e-14,
                                          bounds=([math.log(1e-12)] * 3 + [0], [math.log(1e-4)] * 3 + [np.inf]))
    taus = sorted(np.exp(fitted.x[:3]), reverse=True)
    k = fitted.x[3]
    if not k > 0 or taus[0] / taus[1] < 1.001:
        raise MeasureError(f"the filter's response has no two distinct real poles (time constants {taus} s)")
    residual = miss(fitted.x)
    misfit = float(np.max(np.hypot(residual[:omega.size], residual[omega.size:])) * gain / k)
    pole1, pole2, pole3 = (1 / (2 * math.pi * tau) for tau in taus)
    return pole1, pole2, misfit, pole3


# The fit stops at the reference's Nyquist frequency: above it a third pole (the DAC's output
# capacitance on R0, a few hundred MHz) starts to pull a two-pole fit.
FILTER_TOP = 25e6


def register_hold(path, supply):
    """Sources on the DAC register's slave nodes, at the levels of register_state. A node set alone
    let the latches settle at code 255 in the operating point at tt and ff_cold."""
    return [f"vhold{bit} {node} 0 {level}" for bit, (node, level) in enumerate(register_levels(path, supply))]


def filter_deck(corner, code=128):
    """Small-signal current into iout at the tuning path's operating point, the DAC's output
    resistance and the V-to-I's gate on the filter as in the loop, with the register held at the
    code. The caller reads back the vctrl of the operating point."""
    supply = corner.vdd
    lines = head(corner, "filter response from the DAC output", supply)
    lines += [f".param code={code}"] + reference(supply) + code_drivers(supply) + tuning_path()
    lines += register_hold("", supply)
    lines += ["iprobe 0 iout dc 0 ac 1"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
              "op", "let lpf_op_vctrl = v(vctrl)", "print lpf_op_vctrl"]
    lines += ["ac dec 20 10k 40meg", "let response_re = real(v(vctrl))", "let response_im = imag(v(vctrl))",
              "wrdata filter_ac.txt response_re response_im", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_ac(path):
    """Frequency and complex response from an ac wrdata file (frequency, real, imaginary)."""
    try:
        with open(path) as stream:
            stream.readline()
            data = np.loadtxt(stream, dtype=float, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None
    if data.shape[0] < 3 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few or non-finite rows")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def measure_filter(corner):
    """The two poles (Hz), the fit's miss, the third pole (Hz) and the operating point's vctrl (V)."""
    text = ngspice(corner.folder, "filter", filter_deck(corner))
    held = read_values(text, ["lpf_op_vctrl"])["lpf_op_vctrl"]
    frequency, response = read_ac(corner.folder / "filter_ac.txt")
    inside = frequency <= FILTER_TOP * (1 + 1e-9)
    return (*fit_two_poles(frequency[inside], response[inside]), held)


# detector

def bpd_deck(corner):
    """Bisection on the input time difference at which the retimed decision flips. toff is how far
    the div_in source leads the ref_clk source; the decision on the 25 ns edge is read at 44.5 ns."""
    supply = corner.vdd
    lines = head(corner, "detector decision offset", supply)
    lines += [".param toff=0", f"vdrive vdrive 0 {supply:.6g}",
              f"vref_src ref_src 0 pulse(0 {supply:.6g} 5n 50p 50p 9.95n 20n)",
              f"vdiv_src div_src 0 pulse(0 {supply:.6g} {{5n-toff}} 50p 50p 9.95n 20n)",
              "xref1 ref_src 0 0 vdrive vdrive ref_mid sky130_fd_sc_hd__inv_1",
              "xref2 ref_mid 0 0 vdrive vdrive ref_clk sky130_fd_sc_hd__inv_2",
              "xdiv1 div_src 0 0 vdrive vdrive div_mid sky130_fd_sc_hd__inv_1",
              "xdiv2 div_mid 0 0 vdrive vdrive div_in sky130_fd_sc_hd__inv_2",
              "xdut vdd 0 ref_clk div_in early pll_bpd",
              "* the logic's input and the wire",
              "xload early 0 0 vdrive vdrive early_b sky130_fd_sc_hd__inv_1",
              "cw_early early 0 3f",
              ".option reltol=1e-4 trtol=1",
              ".control", "set noaskquit", f"let half = {supply / 2:.6g}",
              "set low = -50e-12", "set high = 50e-12"]
    # both ends of the search must decide opposite ways
    for end, name in (("-50e-12", "decision_late"), ("50e-12", "decision_early")):
        lines += [f"alterparam toff = {end}", "reset", "tran 20p 45n", f"meas tran {name} find v(early) at=44.5n",
                  f"print {name}"]
    lines += ["setplot const", "repeat 11", "let middle = ($low + $high)/2", 'set trial = "$&middle"', "alterparam toff = $trial",
              "reset", "tran 20p 45n", "meas tran decision find v(early) at=44.5n",
              "if decision > half", 'set high = "$trial"', "else", 'set low = "$trial"', "end", "end",
              "setplot const", "let flip = ($low + $high)/2", "let flip_source_ps = (0 - flip)*1e12",
              "print flip_source_ps", 'set trial = "$&flip"', "alterparam toff = $trial", "reset", "tran 20p 45n",
              "meas tran ref_edge when v(ref_clk)=half rise=2", "meas tran div_edge when v(div_in)=half rise=2",
              "let flip_ps = (div_edge - ref_edge)*1e12",
              "print flip_ps", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_bpd_offset(corner):
    """The divider's lag behind the reference, at the detector's pins, at which its decision flips (ps)."""
    text = ngspice(corner.folder, "bpd", bpd_deck(corner))
    values = read_values(text, ["decision_late", "decision_early", "flip_ps", "flip_source_ps"])
    if not (values["decision_late"] < 0.1 * corner.vdd and values["decision_early"] > 0.9 * corner.vdd):
        raise MeasureError("the detector gives no clean decision of the right sign 50 ps either side")
    if abs(values["flip_ps"] - values["flip_source_ps"]) > 2:
        raise MeasureError(f"the detector's pins differ by {values['flip_ps']:.2f} ps where the sources differ by "
                           f"{values['flip_source_ps']:.2f} ps")
    return values["flip_ps"]


# divider

DIV_CLOCK = 1e9
DIV_N = 20
DIV_CYCLES = 48


def div_deck(corner):
    """The divider at N = 20 from a 1 GHz clock with kit-inverter edges, into the detector's input."""
    supply = corner.vdd
    period = 1 / DIV_CLOCK
    lines = head(corner, "divider delay at N = 20 and 1 GHz", supply)
    # corners of the source kept off the time-step grid
    lines += [f"vclk clk_src 0 pulse(0 {supply:.6g} 0.213n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
              "xclk1 clk_src 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2",
              "xclk2 clk_mid 0 0 vdd vdd ring_out sky130_fd_sc_hd__inv_4",
              "cw_ring ring_out 0 6f"]
    levels = [f"{supply:.6g}" if DIV_N >> bit & 1 else "0" for bit in (4, 3, 2, 1, 0)]
    lines += [f"vn{bit} n{bit} 0 {level}" for bit, level in zip((4, 3, 2, 1, 0), levels)]
    lines += ["xdut vdd 0 ring_out n4 n3 n2 n1 n0 div_out pll_div",
              "vref_low ref_low 0 0",
              "xbpd vdd 0 ref_low div_out early pll_bpd",
              "cw_div div_out 0 4f",
              ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
              f"tran {period / 50:.4e} {DIV_CYCLES * period:.4e} 0 {period / 50:.4e}",
              "wrdata div_wave.txt v(ring_out) v(div_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def launch_delay(clock_edges, output_edges, n, clock_period):
    """Delay from the clock edge that launched the last output edge, after checking that the last two
    output edges are n clock periods apart."""
    if len(output_edges) < 2:
        raise MeasureError("the divider gave fewer than two output edges")
    last, before = output_edges[-1], output_edges[-2]
    if abs((last - before) / clock_period - n) > 0.25:
        raise MeasureError(f"the divider's last period is {(last - before) / clock_period:.2f} clock cycles, not {n}")
    earlier = clock_edges[clock_edges < last]
    if not len(earlier):
        raise MeasureError("no clock edge before the divider's output edge")
    return last - earlier[-1]


def measure_div_delay(corner):
    """ring_out rising edge to div_out rising edge (ps)."""
    ngspice(corner.folder, "div", div_deck(corner))
    time, columns = read_wave(corner.folder / "div_wave.txt", ["v(ring_out)", "v(div_out)"])
    clock = crossings(time, columns["v(ring_out)"], corner.vdd / 2)
    output = crossings(time, columns["v(div_out)"], corner.vdd / 2)
    return launch_delay(clock, output, DIV_N, 1 / DIV_CLOCK) * 1e12


# bias

BIAS_RAMP = 200e-9
BIAS_RUN = 5e-6
# nominal output currents (A): DAC, V-to-I, ring
BIAS_NOMINAL = (10e-6, 10e-6, 20e-6)


def bias_deck(corner):
    """Supply ramp from zero into the bias, its outputs into pmos diodes like their receivers."""
    supply = corner.vdd
    lines = ["* bias start-up from a supply ramp", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             ".option method=trap", f"vdd vdd 0 pwl(0 0 {BIAS_RAMP:.4e} {supply:.6g})",
             "xbias vdd 0 vdd ibias_dac ibias_vi ibias_ring pll_bias",
             "vm_dac vdd src_dac 0",
             "xl_dac ibias_dac ibias_dac src_dac src_dac sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "vm_vi vdd src_vi 0",
             "xl_vi ibias_vi ibias_vi src_vi src_vi sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "vm_ring vdd src_ring 0",
             "xl_ring ibias_ring ibias_ring src_ring src_ring sky130_fd_pr__pfet_01v8 w=8 l=2 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             ".control", "set wr_singlescale", "set wr_vecnames", "set noaskquit",
             f"tran 1n {BIAS_RUN:.4e} 0 1n", "wrdata bias_wave.txt v(vdd) i(vm_dac) i(vm_vi) i(vm_ring)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_time(time, supply, currents, nominal=BIAS_NOMINAL, band=0.05):
    """From the supply's 90% point to the first sample after which every current stays within band of
    its end value. An output that ends under half its nominal current, or of the wrong sign, has not
    started, and the time is then the whole run."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if len(currents) != len(nominal):
        raise MeasureError(f"{len(currents)} bias currents against {len(nominal)} nominal values")
    if time.size < 2 or supply[-1] <= 0:
        raise MeasureError("the bias run has no supply")
    crossed = np.flatnonzero(supply >= 0.9 * supply[-1])
    t90 = time[crossed[0]]
    if any(current[-1] < 0.5 * level for current, level in zip(currents, nominal)):
        return time[-1] - t90
    outside = np.zeros(time.size, dtype=bool)
    for current in currents:
        current = np.asarray(current, dtype=float)
        outside |= np.abs(current - current[-1]) > band * abs(current[-1])
    last_outside = np.flatnonzero(outside)
    settled = time[last_outside[-1] + 1] if last_outside.size else time[0]
    return max(settled - t90, 0.0)


def measure_bias_startup(corner):
    """Start-up time (us)."""
    ngspice(corner.folder, "bias", bias_deck(corner))
    names = ["v(vdd)", "i(vm_dac)", "i(vm_vi)", "i(vm_ring)"]
    time, columns = read_wave(corner.folder / "bias_wave.txt", names)
    return startup_time(time, columns["v(vdd)"], [columns[name] for name in names[1:]]) * 1e6


# block parameter file

def format_number(value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return str(int(value))
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{value} is not a finite number")
    return f"{value:.7g}"


def format_block_file(entries, comments=()):
    """Lines "name = value [value ...]" in the order given; lists are written space-separated."""
    lines = [f"# {comment}" for comment in comments]
    for name, value in entries:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasureError(f"{name!r} is not a key")
        if isinstance(value, str):
            if not value.strip() or "#" in value or "\n" in value:
                raise MeasureError(f"{name} has no plain value: {value!r}")
            text = value
        elif isinstance(value, (list, tuple, np.ndarray)):
            if not len(value):
                raise MeasureError(f"{name} is an empty table")
            text = " ".join(format_number(item) for item in value)
        else:
            text = format_number(value)
        lines.append(f"{name} = {text}")
    names = [name for name, _ in entries]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasureError(f"keys given twice: {', '.join(twice)}")
    return "\n".join(lines) + "\n"


def read_block_file(path):
    """{name: text} of a block file; an unparsed line or a repeated key raises."""
    entries = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        found = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*)", line)
        if not found:
            raise MeasureError(f"{path}, line {number}: cannot parse {raw!r}")
        if found.group(1) in entries:
            raise MeasureError(f"{path}, line {number}: {found.group(1)} is given twice")
        entries[found.group(1)] = found.group(2).strip()
    return entries
