#!/usr/bin/env python3
"""Markdown table of every row of a sign-off configuration, from the values.csv of a signoff run."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

CORNERS = ("tt", "ss_hot", "ff_cold")


class TableError(Exception):
    pass


def read_rows(config):
    """Rows of a configuration and of the files it includes, in their order."""
    config = pathlib.Path(config)
    root = config.parent.parent if config.parent.name == "signoff" else config.parent
    rows, benches, drawn = [], {}, []

    def load(path):
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}") from None
        if "include" in data:
            load(root / data["include"])
        rows.extend(data.get("spec", []))
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        drawn.extend(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))
    load(config)
    if not rows:
        raise TableError(f"{config} has no [[spec]] rows")
    for bench in benches.values():
        bench["drawn"] = drawn_cells(root, bench, drawn)
    return rows, benches


def drawn_cells(root, bench, drawn):
    """The drawn cells that a bench simulates: those in its cell list, or those its deck instantiates."""
    cells = bench.get("cell", [])
    if isinstance(cells, str):
        cells = [cells]
    text = ""
    if "deck" in bench:
        try:
            text = (root / bench["deck"]).read_text()
        except OSError as error:
            raise TableError(f"bench {bench['name']}: {error}") from None
    return [cell for cell in drawn if cell in cells or re.search(rf"\b{cell}\b", text)]


def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist)]}; a line that does not parse fails."""
    values = {}
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(str(error)) from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: unexpected header {header}")
    for number, line in enumerate(reader, start=2):
        if len(line) != 5:
            raise TableError(f"{path}:{number}: {len(line)} fields, not 5")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    return values


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "no limit"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_text(value):
    return f"{value:.4g}"


def source_text(row, netlists, benches=None):
    """signoff calls a run schematic when any block in it is, so a bench that simulates a drawn cell
    names that cell as extracted."""
    bench = row["figure"].split(".")[0]
    kinds = sorted(set(netlists) - {""})
    cells = (benches or {}).get(bench, {}).get("drawn", [])
    if "extracted" in kinds or ("schematic" in kinds and cells):
        drawn = f"extracted {', '.join(cells) or 'pll_vco'}, other blocks schematic"
    else:
        drawn = ", ".join(kinds)
    # bench share runs the model's response on the filter it measures
    if bench in ("model", "share"):
        return f"model on block parameters measured from the netlists ({drawn})"
    return drawn or "logic"


def table(config, values, run):
    rows, benches = read_rows(config)
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Other points | Source | Run |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        by_where = {where: value for where, value, _, _ in found}
        cells = [figure_text(by_where[corner]) if corner in by_where else "" for corner in CORNERS]
        others = "; ".join(f"{where}: {figure_text(value)}" for where, value, _, _ in found if where not in CORNERS)
        if not found:
            source, where_run = "not measured", ""
        else:
            source = source_text(row, [netlist for _, _, _, netlist in found], benches)
            where_run = f"bench {row['figure'].split('.')[0]}, {run}"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {others} | {source} | {where_run} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="words naming the run, for the Run column")
    args = parser.parse_args()
    try:
        sys.stdout.write(table(args.config, read_values(args.values), args.run))
    except TableError as error:
        sys.exit(f"results_table: {error}")


if __name__ == "__main__":
    main()
