"""Merge parallel devices of a flat extracted netlist into one instance each.

Magic extracts every finger of a wide transistor, every unit of a MIM bank and every resistor segment as its own
instance. Instances with the same model, the same nets and the same sizes carry the same current and charge, so
one instance with m = (their count) simulates the same circuit with fewer device evaluations. The kit's models
draw mismatch once an instance with a spread that falls as 1/sqrt(w*l*mult) and never read m, so the merged
instance carries mult with m, and its one draw has the spread of the fingers' mean. A transistor whose
drain and source are swapped (with its drain and source areas) is the same device. Parasitic capacitors between
the same two nets are summed. Nothing else is changed: a device with a different size, or already with m, stays
apart.

    python3 tools/merge_parallel.py IN.spice OUT.spice
"""
import sys


def _is_mos(model):
    return "fet" in model


def _key(tokens):
    """The merge key of an X line (name left out): nets, model and sizes, drain and source in one order."""
    body = tokens[1:]
    n_params = 0
    while n_params < len(body) and "=" in body[len(body) - 1 - n_params]:
        n_params += 1
    model_at = len(body) - n_params - 1
    if model_at < 2:
        raise ValueError("no nets and model")
    nets, model, params = body[:model_at], body[model_at], body[model_at + 1:]
    values = dict(p.split("=", 1) for p in params)
    if any(k.lower() in ("m", "mult") for k in values):
        return None
    if _is_mos(model) and len(nets) == 4 and nets[2] < nets[0]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        for a, b in (("ad", "as"), ("pd", "ps")):
            if a in values and b in values:
                values[a], values[b] = values[b], values[a]
    return tuple(nets), model, tuple(sorted(values.items()))


def merge(lines):
    """Return the merged netlist's lines; raise ValueError on a line this merge does not read."""
    out, devices, caps = [], {}, {}
    order = []
    for number, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        tokens = text.split()
        if text.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not read")
        if tokens and tokens[0][0] in "Xx":
            try:
                key = _key(tokens)
            except ValueError:
                raise ValueError(f"line {number}: not an instance with a model and sizes: {text}")
            if key is None:
                out.append(text)
                continue
            if key not in devices:
                devices[key] = [tokens[0], 0]
                order.append(("x", key))
            devices[key][1] += 1
        elif tokens and tokens[0][0] in "Cc":
            if len(tokens) != 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value: {text}")
            try:
                value = float(tokens[3])
            except ValueError:
                raise ValueError(f"line {number}: a capacitor value is not a number: {text}")
            a, b = sorted(tokens[1:3])
            if (a, b) not in caps:
                caps[(a, b)] = [tokens[0], 0.0]
                order.append(("c", (a, b)))
            caps[(a, b)][1] += value
        elif text.lower().startswith(".ends"):
            out.extend(_emit(order, devices, caps))
            order = []
            devices, caps = {}, {}
            out.append(text)
        else:
            out.append(text)
    if order:
        raise ValueError("devices after the last .ends")
    return out


def _emit(order, devices, caps):
    lines = []
    for kind, key in order:
        if kind == "x":
            name, count = devices[key]
            nets, model, params = key
            sizes = " ".join(f"{k}={v}" for k, v in params)
            lines.append(f"{name} {' '.join(nets)} {model} {sizes}" + (f" mult={count} m={count}" if count > 1 else ""))
        else:
            name, value = caps[key]
            lines.append(f"{name} {key[0]} {key[1]} {value:.6g}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = f.readlines()
    merged = merge(lines)
    if not any(line.lower().startswith(".subckt") for line in merged):
        sys.exit(f"{argv[1]}: no subcircuit")
    with open(argv[2], "w") as f:
        f.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in merged if line[:1] in "Xx")
    print(f"{argv[2]}: {before} instances merged into {after}")


if __name__ == "__main__":
    main(sys.argv)
