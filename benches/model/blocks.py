"""Block measurements at one corner through signoff's header and netlist, for the model and loop benches."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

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
    nodes = []
    for bit in range(8):
        level = f"{{{supply:.6g}*(1 - floor(code/{2 ** bit}) + 2*floor(code/{2 ** (bit + 1)}))}}"
        nodes.append(f"v({path}xdac.xff{bit}.s1)={level}")
    return [".ic " + " ".join(nodes), ".nodeset " + " ".join(nodes)]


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
                    "xload_dac ibias_dac ibias_dac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=448 ad=0.29 as=0.29 pd=2.58 ps=2.58",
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


# filter

def fit_two_poles(frequency, response):
    """The two real poles (Hz, lower first) of an all-pole second-order response K/(1 + a1 s + a2 s^2),
    fitted by least squares to 1/H(jw) = (1 - a2 w^2 + j a1 w)/K."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size or not np.all(np.isfinite(response)):
        raise MeasureError("the filter's response has too few or non-finite points")
    if np.any(response == 0):
        raise MeasureError("the filter's response has a zero point")
    omega = 2 * math.pi * frequency
    inverse = abs(response[0]) / response
    # real part c0 - c2 w^2, imaginary part c1 w, with w in units of the highest frequency
    scaled = omega / omega[-1]
    (c0, c2), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(scaled), -scaled ** 2]), inverse.real, rcond=None)
    c1 = np.sum(inverse.imag * scaled) / np.sum(scaled ** 2)
    a1, a2 = c1 / c0 / omega[-1], c2 / c0 / omega[-1] ** 2
    discriminant = a1 ** 2 - 4 * a2
    if not (c0 > 0 and a1 > 0 and a2 > 0 and discriminant > 0):
        raise MeasureError(f"the filter's response is not two real poles (a1 = {a1:.4g} s, a2 = {a2:.4g} s^2)")
    roots = sorted([(a1 - math.sqrt(discriminant)) / (2 * a2), (a1 + math.sqrt(discriminant)) / (2 * a2)])
    fitted = 1 / (1 + 1j * omega * a1 - a2 * omega ** 2)
    misfit = np.max(np.abs(fitted - response * c0 / abs(response[0])))
    if misfit > 0.02:
        raise MeasureError(f"the two-pole fit misses the filter's response by {misfit:.3f} of its DC gain")
    return roots[0] / (2 * math.pi), roots[1] / (2 * math.pi)


# The fit stops at the reference's Nyquist frequency: above it a third pole (the DAC's output
# capacitance on R0, a few hundred MHz) starts to pull a two-pole fit.
FILTER_TOP = 25e6


def filter_deck(corner, code=128):
    """Small-signal current into iout at the tuning path's operating point, the DAC's output
    resistance and the V-to-I's gate on the filter as in the loop. The register is only nudged
    towards the code by its node set, and where the operating point needs gmin stepping (ff_cold)
    the latches settle on their own, so the caller reads back the vctrl that the run held."""
    supply = corner.vdd
    lines = head(corner, "filter response from the DAC output", supply)
    lines += [f".param code={code}"] + reference(supply) + code_drivers(supply) + tuning_path()
    lines += register_state("", supply)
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
    """The two poles (Hz) and the operating point's vctrl (V)."""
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
