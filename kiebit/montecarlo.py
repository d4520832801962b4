"""Spread of one figure over the mismatch samples of a signoff sim run, with its histogram."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from kiebit.measure import FAILURE, MeasureError

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "lna.sim.offset" / "spec" / "offset"
OUTPUT = ROOT / "build" / "mc"
HISTOGRAM = "offset_hist.png"
VALUES = "offset_values.csv"
SAMPLE = re.compile(r"^(.+)_sample_(.*)$")
NUMBER = re.compile(r"^[0-9]+$")
LOG = "run.log"


@dataclass(frozen=True)
class Spread:
    """Sample mean and sigma (ddof 1) of a figure, and the 3 sigma range about the mean."""

    count: int
    mean: float
    sigma: float

    @property
    def three_sigma(self):
        return 3 * self.sigma

    @property
    def low(self):
        return self.mean - self.three_sigma

    @property
    def high(self):
        return self.mean + self.three_sigma

    @property
    def worst(self):
        return max(abs(self.low), abs(self.high))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"{values.size} values, a sample sigma needs two or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return Spread(len(values), float(np.mean(values)), float(np.std(values, ddof=1)))


def normal_density(x, mean, sigma):
    return np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))


# reading a run

def read_value(path, figure):
    """The one finite value that an ngspice log prints as `figure = NUMBER`."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=(.*)$")
    found = []
    for number, line in enumerate(lines, 1):
        if FAILURE.match(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
        match = pattern.match(line)
        if not match:
            continue
        try:
            value = float(match[1])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {line.strip()} is not finite")
        found.append(value)
    if len(found) != 1:
        raise MeasureError(f"{path} prints {figure} {len(found)} times, not once")
    return found[0]


def read_run(folder, figure, count):
    """(corner, [value of sample 1 .. count]) from the sample folders of one corner of a run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")

    corners = set()
    samples = {}
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        match = SAMPLE.match(entry.name)
        if not match or not NUMBER.match(match[2]):
            raise MeasureError(f"{entry} is not a sample folder")
        number = int(match[2])
        if number in samples:
            raise MeasureError(f"{folder}: sample {number} twice ({samples[number]} and {entry.name})")
        corners.add(match[1])
        samples[number] = entry.name

    if len(corners) > 1:
        raise MeasureError(f"{folder} holds samples of {len(corners)} corners ({', '.join(sorted(corners))})")
    expected = set(range(1, count + 1))
    if set(samples) != expected:
        missing = sorted(expected - set(samples))
        extra = sorted(set(samples) - expected)
        raise MeasureError(f"{folder}: {len(samples)} samples where {count} were asked, "
                           f"missing {missing[:10]}, unexpected {extra[:10]}")
    values = [read_value(folder / samples[number] / LOG, figure) for number in range(1, count + 1)]
    return corners.pop(), values


# outputs

def write_values(path, name, values):
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["sample", name])
        for number, value in enumerate(values, 1):
            writer.writerow([number, repr(value)])


def plot_histogram(path, name, corner, values, found):
    figure = Figure(figsize=(6.4, 4.2))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    _, edges, _ = axes.hist(values, bins="auto", color="#9ab8d8", edgecolor="#4a6f96",
                            label=f"{found.count} samples at {corner}")

    # the normal curve is scaled to samples a bin
    x = np.linspace(min(edges[0], found.low), max(edges[-1], found.high), 400)
    width = edges[1] - edges[0]
    axes.plot(x, found.count * width * normal_density(x, found.mean, found.sigma), color="#c0392b",
              label=f"normal, mean {found.mean:.3g}, sigma {found.sigma:.3g}")
    axes.axvline(found.mean, color="#555555", linewidth=1)
    for edge in (found.low, found.high):
        axes.axvline(edge, color="#555555", linestyle="--", linewidth=1)

    axes.set_xlabel(f"{name}, with the mean and mean +/- 3 sigma marked")
    axes.set_ylabel("samples a bin")
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=RUN, help="folder of the sample folders")
    parser.add_argument("--figure", default="vos_mv", help="name of the printed figure")
    parser.add_argument("--samples", type=int, required=True, help="samples that must be there")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="folder of the histogram and values")
    args = parser.parse_args(argv)

    # stale outputs go first, so a failed run leaves none behind
    histogram = args.out / HISTOGRAM
    table = args.out / VALUES
    histogram.unlink(missing_ok=True)
    table.unlink(missing_ok=True)

    try:
        if args.samples < 2:
            raise MeasureError(f"--samples {args.samples}, a sample sigma needs two or more")
        corner, values = read_run(args.run, args.figure, args.samples)
        found = spread(values)
    except MeasureError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    write_values(table, args.figure, values)
    plot_histogram(histogram, args.figure, corner, values, found)

    print(f"samples = {found.count}")
    print(f"mean_mv = {found.mean:.6g}")
    print(f"sigma_mv = {found.sigma:.6g}")
    print(f"three_sigma_mv = {found.three_sigma:.6g}")
    print(f"low_mv = {found.low:.6g}")
    print(f"high_mv = {found.high:.6g}")
    print(f"worst_mv = {found.worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
