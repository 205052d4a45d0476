#!/usr/bin/python3
"""Drop on a cell's drawn supply and bias nets at its tt operating point."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

# Sheet resistance in ohm per square and via resistance in ohm per cut, typed
# from the resist and contact lines of the extract section of the kit's Magic
# technology file (sky130A/libs.tech/magic/sky130A.tech, milliohm there).
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047, "metal5": 0.029}
VIA = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# terminals that carry no DC current
SILENT = {"g", "b"}


class RailsError(Exception):
    pass


def number(text, what, line_no):
    try:
        value = float(text)
    except ValueError:
        raise RailsError(f"line {line_no}: {what} '{text}' is not a number")
    if not math.isfinite(value) or value < 0:
        raise RailsError(f"line {line_no}: {what} {text} must be finite and not negative")
    return value


def read_rails(lines):
    """Nets of the table as {net: {"edges": [(a, b, ohms)], "taps": [...], "feeds": set()}}."""
    nets = {}

    def net_of(name):
        return nets.setdefault(name, {"edges": [], "taps": [], "feeds": set()})

    for line_no, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "wire" and len(fields) == 7:
            _, net, layer, width, length, a, b = fields
            if layer not in SHEET:
                raise RailsError(f"line {line_no}: unknown layer {layer}")
            width = number(width, "width", line_no)
            length = number(length, "length", line_no)
            if width == 0:
                raise RailsError(f"line {line_no}: wire of zero width")
            net_of(net)["edges"].append((a, b, SHEET[layer] * length / width))
        elif kind == "via" and len(fields) == 6:
            _, net, layer, count, a, b = fields
            if layer not in VIA:
                raise RailsError(f"line {line_no}: unknown via {layer}")
            count = number(count, "cut count", line_no)
            if count < 1 or count != int(count):
                raise RailsError(f"line {line_no}: cut count {fields[3]} must be a whole number of at least 1")
            net_of(net)["edges"].append((a, b, VIA[layer] / count))
        elif kind == "tap" and len(fields) == 6:
            _, net, at, device, terminal, share = fields
            net_of(net)["taps"].append((at, device.lower(), terminal, number(share, "share", line_no)))
        elif kind == "feed" and len(fields) == 3:
            net_of(fields[1])["feeds"].add(fields[2])
        else:
            raise RailsError(f"line {line_no}: cannot read '{line.strip()}'")
    if not nets:
        raise RailsError("the table holds no net")
    return nets


def read_currents(lines):
    """Terminal currents {(device, terminal): amps}, positive into the device."""
    currents = {}
    for line_no, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise RailsError(f"currents line {line_no}: cannot read '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise RailsError(f"currents line {line_no}: '{fields[2]}' is not a number")
        if not math.isfinite(value):
            raise RailsError(f"currents line {line_no}: {fields[2]} is not finite")
        currents[(fields[0].lower(), fields[1])] = value
    if not currents:
        raise RailsError("the currents file holds no current")
    return currents


def tap_current(tap, currents):
    at, device, terminal, share = tap
    if terminal in SILENT:
        return 0.0
    if (device, terminal) not in currents:
        raise RailsError(f"no current for {device} {terminal}")
    return share * currents[(device, terminal)]


# Each net is a resistor network of its drawn wires and vias. A net with feeds
# (vdd, vss) is held at 0 V at every feed and its drop is the largest potential
# at a tap. A net without feeds carries only currents that balance.
def solve_net(name, net, currents):
    """Worst drop of one net in volts, with the tap where it falls."""
    if not net["taps"]:
        raise RailsError(f"net {name} has no tap")
    nodes = {}
    for a, b, _ in net["edges"]:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    for tap in net["taps"]:
        if tap[0] not in nodes:
            raise RailsError(f"net {name}: tap at {tap[0]} is on no wire")
    for feed in net["feeds"]:
        if feed not in nodes:
            raise RailsError(f"net {name}: feed at {feed} is on no wire")

    # every tap must reach a feed, or the first tap on a net without one
    neighbours = {n: [] for n in nodes}
    for a, b, _ in net["edges"]:
        neighbours[a].append(b)
        neighbours[b].append(a)
    fixed = set(net["feeds"]) if net["feeds"] else {net["taps"][0][0]}
    reached = set(fixed)
    queue = list(fixed)
    while queue:
        for other in neighbours[queue.pop()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    for tap in net["taps"]:
        if tap[0] not in reached:
            raise RailsError(f"net {name}: tap at {tap[0]} is not connected")

    drawn = np.zeros(len(nodes))
    for tap in net["taps"]:
        drawn[nodes[tap[0]]] += tap_current(tap, currents)
    total = float(drawn.sum())
    scale = float(np.abs(drawn).sum())
    if not net["feeds"] and abs(total) > 1e-3 * scale + 1e-12:
        raise RailsError(f"net {name} has no feed and its taps draw {total:.3e} A in all")

    # nodal equations on the nodes that reach a fixed one, fixed nodes at 0 V
    free = [n for n in nodes if n in reached and n not in fixed]
    index = {n: i for i, n in enumerate(free)}
    matrix = np.zeros((len(free), len(free)))
    for a, b, ohms in net["edges"]:
        if ohms <= 0:
            raise RailsError(f"net {name}: zero resistance between {a} and {b}")
        g = 1.0 / ohms
        for p, q in ((a, b), (b, a)):
            if p in index:
                matrix[index[p], index[p]] += g
                if q in index:
                    matrix[index[p], index[q]] -= g
    rhs = np.array([-drawn[nodes[n]] for n in free])
    volts = dict.fromkeys(fixed, 0.0)
    if free:
        for n, v in zip(free, np.linalg.solve(matrix, rhs)):
            volts[n] = float(v)

    # A bias line is judged by the spread of its gates and resistor ends,
    # which is what its mirrors and filters see; the drop on its way to a
    # drain sets no current.
    if net["feeds"]:
        drop, where = max((abs(volts[tap[0]]), tap[0]) for tap in net["taps"])
    else:
        sensed = [tap for tap in net["taps"] if tap[2] in ("g", "r0", "r1")] or net["taps"]
        high = max((volts[tap[0]], tap[0]) for tap in sensed)
        low = min(volts[tap[0]] for tap in sensed)
        drop, where = high[0] - low, high[1]
    return drop, where, total


def check(rails, currents, names):
    """Drops of the named nets, worst first, as [(net, volts, node, amps)]."""
    results = []
    for name in names:
        if name not in rails:
            raise RailsError(f"net {name} is not in the table")
        drop, where, total = solve_net(name, rails[name], currents)
        results.append((name, drop, where, total))
    results.sort(key=lambda r: r[1], reverse=True)
    return results


# operating point of the schematic at tt
DECK = """* {cell} operating point at tt for the supply-drop check
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {schematic}
.temp 27
.option method=trap
Vdd vdd 0 1.8
Ivi ibias_vi 0 10u
Iring ibias_ring 0 20u
* vctrl at DAC code 128, as in bench vco
Ivc 0 vctrl 275.8u
Xr0 vctrl 0 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
Vb4 band4 0 0
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Xdut vdd 0 vctrl ibias_vi ibias_ring band4 band3 band2 band1 band0 ring_out {cell}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def schematic_devices(text):
    """(instance, model) of every transistor and resistor in the subcircuit."""
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model and ("fet" in model or "res_" in model):
            devices.append((fields[0].lower(), model))
    return devices


# the resistor models' head element at r0 carries the device's current
def probe(device, model):
    if "res_xhigh" in model:
        return f"@r.xdut.{device}.rend1[i]"
    if "res_" in model:
        return f"@r.xdut.{device}.rhead[i]"
    return f"@m.xdut.{device}.m{model}[id]"


def read_op(log, devices):
    """Terminal currents from ngspice's printed probes."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"\s*(@\S+)\s*=\s*(\S+)", line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    currents = {}
    for device, model in devices:
        key = probe(device, model).lower()
        if key not in values:
            raise RailsError(f"ngspice printed no current for {device}")
        amps = values[key]
        if "res_" in model:
            currents[(device, "r0")] = amps
            currents[(device, "r1")] = -amps
        else:
            # ngspice gives a pfet's drain current as the current out of its drain
            into_drain = -amps if "pfet" in model else amps
            currents[(device, "d")] = into_drain
            currents[(device, "s")] = -into_drain
    return currents


def run_op(schematic, cell):
    text = pathlib.Path(schematic).read_text()
    devices = schematic_devices(text)
    if not devices:
        raise RailsError(f"{schematic} holds no transistor or resistor")
    prints = "\n".join(f"print {probe(d, m)}" for d, m in devices)
    deck = DECK.format(cell=cell, pdk=os.environ["PDK_ROOT"], schematic=os.path.abspath(schematic), prints=prints)
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "op.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "error" in done.stdout.lower():
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise RailsError("the operating point failed")
    return read_op(done.stdout, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst drop on a cell's drawn supply and bias nets at tt.")
    parser.add_argument("rails", help="the table that the layout script writes beside the GDS")
    parser.add_argument("--nets", nargs="+", required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--currents", help="terminal currents, one 'device terminal amps' a line")
    source.add_argument("--schematic", help="simulate this schematic's operating point at tt")
    parser.add_argument("--cell", default="pll_vco")
    args = parser.parse_args(argv)
    try:
        rails = read_rails(pathlib.Path(args.rails).read_text().splitlines())
        if args.currents:
            currents = read_currents(pathlib.Path(args.currents).read_text().splitlines())
        else:
            currents = run_op(args.schematic, args.cell)
        results = check(rails, currents, args.nets)
    except (RailsError, OSError, KeyError) as error:
        print(f"supply_drop: {error}", file=sys.stderr)
        return 1
    for name, volts, where, amps in results:
        print(f"  {name:8s} {volts * 1e3:8.3f} mV at {where}, taps draw {amps * 1e3:+.3f} mA")
    name, volts, where, _ = results[0]
    print(f"worst net: {name}")
    print(f"drop_mv = {volts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
