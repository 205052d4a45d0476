#!/usr/bin/python3
"""Phase noise by source from the model's phase_noise.csv, as a PNG."""

import argparse
import csv
import math
import sys

SIZE_INCHES = (8.0, 5.0)
DPI = 100
BINS_PER_DECADE = 10
TITLE = "Phase noise at {where}, by source (model; estimate from .noise and the ring's ISF)"


class PlotError(Exception):
    pass


def read_table(path):
    """Offsets in Hz and one list of dBc/Hz for each column after the first; the last must be the total."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if len(rows) < 3:
        raise PlotError(f"{path} has fewer than two data rows")
    header = [name.strip() for name in rows[0]]
    if len(header) < 3 or header[-1].lower() != "total":
        raise PlotError(f"{path}: the header must be the offset, one column for each source, then total")
    offsets, columns = [], {name: [] for name in header[1:]}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}, row {line}: {len(row)} fields for {len(header)} columns")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise PlotError(f"{path}, row {line}: unreadable number") from None
        if not all(math.isfinite(number) for number in numbers[1:]) or numbers[0] <= 0:
            raise PlotError(f"{path}, row {line}: an offset that is not positive or a level that is not finite")
        offsets.append(numbers[0])
        for name, number in zip(header[1:], numbers[1:]):
            columns[name].append(number)
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise PlotError(f"{path}: offsets are not rising")
    return offsets, columns


def log_bins(offsets, columns, per_decade=BINS_PER_DECADE):
    """Averages the power of each column over bins of equal width in log frequency, since the model's
    spectra are periodograms that scatter by several dB from point to point. A bin is placed at the
    geometric mean of its offsets."""
    bins = {}
    for index, offset in enumerate(offsets):
        bins.setdefault(math.floor(math.log10(offset) * per_decade), []).append(index)
    centres = []
    averaged = {name: [] for name in columns}
    for key in sorted(bins):
        members = bins[key]
        centres.append(math.exp(sum(math.log(offsets[i]) for i in members) / len(members)))
        for name, levels in columns.items():
            power = sum(10 ** (levels[i] / 10) for i in members) / len(members)
            averaged[name].append(10 * math.log10(power))
    return centres, averaged


def plot(offsets, columns, out, where):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    names = list(columns)
    for name in names[:-1]:
        axes.semilogx(offsets, columns[name], linewidth=1.2, label=name)
    axes.semilogx(offsets, columns[names[-1]], color="black", linewidth=2.2, label=names[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(TITLE.format(where=where), fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="phase_noise.csv written by pll_model rows --plots DIR")
    parser.add_argument("png")
    parser.add_argument("--where", default="tt, 800 MHz", help="corner and carrier for the title")
    args = parser.parse_args()
    try:
        offsets, columns = read_table(args.csv)
    except PlotError as error:
        sys.exit(f"phase_noise_plot: {error}")
    plot(*log_bins(offsets, columns), args.png, args.where)


if __name__ == "__main__":
    main()
