#!/usr/bin/python3
"""Lock and tuning plots from the CSV files of the loop and tuning benches."""

import argparse
import csv
import io
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

SIZE_INCHES = (8.0, 5.0)
DPI = 100


def read_table(path, names):
    """Columns of a CSV whose header holds every name, as lists of floats."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        sys.exit(f"plots: cannot read {path}: {error.strerror}")
    if not rows:
        sys.exit(f"plots: {path} has no data rows")
    missing = [name for name in names if name not in rows[0]]
    if missing:
        sys.exit(f"plots: {path} lacks column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        try:
            for name in names:
                columns[name].append(float(row[name]))
        except (TypeError, ValueError):
            sys.exit(f"plots: {path} line {number} is garbled")
    return columns


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A 256-colour palette keeps a 32-band plot well under 100 kB.
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(path, optimize=True)


def lock_plot(table, path, title):
    with open(table, newline="") as stream:
        header = stream.readline().strip().split(",")
    with_code = "code" in header
    data = read_table(table, ["cycle", "error_ps"] + (["code"] if with_code else []))
    figure, rows = plt.subplots(2 if with_code else 1, 1, sharex=True, squeeze=False,
                                figsize=SIZE_INCHES, gridspec_kw={"height_ratios": [3, 2] if with_code else [1]})
    axes = rows[0][0]
    axes.plot(data["cycle"], data["error_ps"], marker=".", markersize=3, linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.6)

    # Cycle 0 is the first reference edge after the step.
    axes.axvline(-0.5, color="tab:red", linestyle="--", linewidth=0.8, label="phase step")
    axes.set_ylabel("divider minus reference (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best")
    if with_code:
        lower = rows[1][0]
        lower.step(data["cycle"], data["code"], where="post", linewidth=0.8, color="tab:purple")
        lower.axvline(-0.5, color="tab:red", linestyle="--", linewidth=0.8)
        lower.set_ylabel("DAC code")
        lower.yaxis.get_major_locator().set_params(integer=True)
        lower.grid(True, linewidth=0.3)
        axes = lower
    axes.set_xlabel("reference cycle")
    save(figure, path)


def tuning_plot(table, path):
    data = read_table(table, ["band", "code", "f_mhz"])
    bands = sorted(set(data["band"]))
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.axhspan(600.0, 1000.0, color="tab:green", alpha=0.08, label="600 to 1000 MHz")

    if len(set(data["code"])) == 1:
        order = sorted(range(len(data["band"])), key=lambda index: data["band"][index])
        axes.plot([data["band"][index] for index in order],
                  [data["f_mhz"][index] for index in order], marker="o", markersize=3)
        axes.set_xlabel(f"band (DAC code {data['code'][0]:g})")
        axes.set_title("Ring frequency against band")
    else:
        colours = plt.get_cmap("viridis")
        for position, band in enumerate(bands):
            points = sorted((code, frequency) for code, frequency, row_band
                            in zip(data["code"], data["f_mhz"], data["band"]) if row_band == band)
            axes.plot([point[0] for point in points], [point[1] for point in points],
                      marker=".", markersize=3, linewidth=0.8,
                      color=colours(position / max(len(bands) - 1, 1)))
        # Label the first and last bands only, so 32 bands keep the plot readable.
        for band in (bands[0], bands[-1]):
            last = max((code, frequency) for code, frequency, row_band
                       in zip(data["code"], data["f_mhz"], data["band"]) if row_band == band)
            axes.annotate(f"band {band:g}", last, textcoords="offset points", xytext=(4, 0),
                          fontsize=8, va="center")
        axes.set_xlabel("DAC code")
        axes.set_title("Ring frequency against DAC code, one line per band")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock and tuning plots.")
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("table", help="CSV input")
    parser.add_argument("image", help="PNG output")
    parser.add_argument("--title", default="Phase error after a reference phase step", help="lock plot title")
    args = parser.parse_args(argv)
    if args.kind == "lock":
        lock_plot(args.table, args.image, args.title)
    else:
        tuning_plot(args.table, args.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
