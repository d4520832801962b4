"""Gain deviation over an amplitude sweep, and third-order intermodulation of two tones."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiebit.measure import (MeasureError, check_record, fundamental, gain, read_point, read_wrdata, run_folder,
                            window)

FREQUENCY = 1e6
TONES = (1e6, 1.1e6)
SETTLE = 2e-6
SKIP = 1
LOWEST_MVPP = 10.0
HIGHEST_MVPP = 400.0
# the deck scales its input by the ac gain, so the lowest level lands near --lowest-mvpp and not on it
LOWEST_MARGIN = 0.05
# times closer than this share of a period or window count as the same point
EDGE = 1e-6
# a tone this far under the other means the drive is broken, so its side's dBc would mean nothing
TONE_FLOOR = 0.1


# amplitude sweep

@dataclass(frozen=True)
class Level:
    """One amplitude of the sweep, measured over whole periods of the input sine."""

    marker: float
    first: int
    periods: int
    gain: complex
    amplitude: float
    deviation: float


@dataclass(frozen=True)
class Sweep:
    reference: float
    levels: tuple

    @property
    def worst(self):
        return max(self.levels, key=lambda level: abs(level.deviation))

    @property
    def top(self):
        return max(self.levels, key=lambda level: level.amplitude)

    @property
    def bottom(self):
        return min(self.levels, key=lambda level: level.amplitude)


def period_groups(time, marker, frequency=FREQUENCY):
    """[(marker, first period, count)] of the whole periods of the record, grouped by the marker at each midpoint.

    Period k runs from k / frequency to (k + 1) / frequency, as for a sine that
    starts at t = 0 with zero phase.
    """
    first = math.ceil(time[0] * frequency - EDGE)
    last = math.floor(time[-1] * frequency + EDGE)
    if last <= first:
        raise MeasureError(f"the record from {time[0]:.6g} s to {time[-1]:.6g} s holds no whole period "
                           f"of {frequency:.6g} Hz")
    midpoints = (np.arange(first, last) + 0.5) / frequency
    values = np.interp(midpoints, time, marker)

    groups = []
    for period, value in zip(range(first, last), values):
        if groups and math.isclose(value, groups[-1][0], rel_tol=1e-6, abs_tol=1e-15):
            groups[-1][2] += 1
        else:
            groups.append([float(value), period, 1])
    return [tuple(group) for group in groups]


def measure_level(time, source, response, frequency, first, periods):
    """Complex gain and output peak-to-peak of periods first to first + periods - 1."""
    cut, (drive, output) = window(time, [source, response], first / frequency, (first + periods) / frequency)
    value = gain(cut, drive, output, frequency, periods)
    amplitude = 2 * abs(fundamental(cut, output, frequency, periods))
    return value, amplitude


def sweep_levels(time, source, response, marker, reference, frequency=FREQUENCY, skip=SKIP):
    """Gain of every level of a stepped sweep against the small-signal gain reference.

    The first skip periods of a level are left out so the step can settle.
    """
    time, (source, response, marker) = check_record(time, source, response, marker)
    if not (math.isfinite(reference) and reference > 0):
        raise MeasureError(f"the small-signal gain {reference!r} is not a positive number")
    if int(skip) != skip or skip < 0:
        raise MeasureError(f"{skip!r} periods to skip is not a whole number")

    groups = period_groups(time, marker, frequency)
    if len(groups) < 2:
        raise MeasureError(f"the record holds {len(groups)} level, fewer than two")
    levels = []
    for value, first, count in groups:
        if count <= skip:
            raise MeasureError(f"the level {value:.6g} holds {count} whole periods from period {first}, "
                               f"none left after skipping {skip}")
        value_gain, amplitude = measure_level(time, source, response, frequency, first + skip, count - skip)
        levels.append(Level(value, first + skip, count - skip, complex(value_gain), float(amplitude),
                            float(abs(value_gain) / reference - 1)))
    return Sweep(float(reference), tuple(levels))


def check_range(sweep, lowest=LOWEST_MVPP / 1e3, highest=HIGHEST_MVPP / 1e3):
    """Fails unless the sweep's output amplitudes span lowest to highest volts peak to peak."""
    if sweep.bottom.amplitude > lowest * (1 + LOWEST_MARGIN):
        raise MeasureError(f"the lowest level gives {1e3 * sweep.bottom.amplitude:.4g} mVpp, more than "
                           f"{100 * LOWEST_MARGIN:.0f} % above {1e3 * lowest:.4g} mVpp")
    if sweep.top.amplitude < highest:
        raise MeasureError(f"the highest level gives {1e3 * sweep.top.amplitude:.4g} mVpp, short of "
                           f"{1e3 * highest:.4g} mVpp")


def read_reference(path, frequency=FREQUENCY):
    """Small-signal gain of a one-point ac run at frequency."""
    point = read_point(path, ["frequency", "gain_ss"])
    at, value = point["frequency"], point["gain_ss"]
    if not math.isclose(at, frequency, rel_tol=EDGE):
        raise MeasureError(f"{path} gives the gain at {at:.6g} Hz, not {frequency:.6g} Hz")
    if not value > 0:
        raise MeasureError(f"{path} gives a small-signal gain of {value:.6g}, not a positive number")
    return value


# two tones

@dataclass(frozen=True)
class Intermodulation:
    """Complex amplitudes of the output at the tones and at the two third-order products."""

    tones: tuple
    lower: complex
    upper: complex
    low: complex
    high: complex

    @property
    def low_dbc(self):
        return 20 * math.log10(abs(self.low) / abs(self.lower))

    @property
    def high_dbc(self):
        return 20 * math.log10(abs(self.high) / abs(self.upper))

    @property
    def worst_dbc(self):
        return max(self.low_dbc, self.high_dbc)

    @property
    def tone_vpp(self):
        return 2 * min(abs(self.lower), abs(self.upper))


def common_period(tones):
    """Tones in whole hertz and the period that holds a whole number of periods of each."""
    if len(tones) != 2 or not all(math.isfinite(tone) for tone in tones):
        raise MeasureError(f"{tones!r} is not a pair of tones")
    whole = [round(tone) for tone in tones]
    if whole[0] <= 0 or whole[1] <= 0 or whole[0] == whole[1] or 2 * min(whole) <= max(whole):
        raise MeasureError(f"tones of {whole[0]} Hz and {whole[1]} Hz do not give two products between 0 Hz "
                           f"and the sum")
    return sorted(whole), 1 / math.gcd(*whole)


def intermodulation(time, response, tones=TONES, settle=SETTLE):
    """IM3 of the output over the last common period of the tones, after at least settle seconds."""
    time, (response,) = check_record(time, response)
    (lower, upper), period = common_period(tones)
    needed = period + settle
    if time[-1] - time[0] < needed * (1 - EDGE):
        raise MeasureError(f"the record spans {time[-1] - time[0]:.6g} s, less than the {period:.6g} s window "
                           f"and {settle:.6g} s to settle")

    found = {}
    for frequency in (lower, upper, 2 * lower - upper, 2 * upper - lower):
        found[frequency] = complex(fundamental(time, response, frequency, round(frequency * period)))
    result = Intermodulation((lower, upper), found[lower], found[upper], found[2 * lower - upper],
                             found[2 * upper - lower])
    tones_found = (abs(result.lower), abs(result.upper))
    if min(tones_found) <= TONE_FLOOR * max(tones_found):
        raise MeasureError(f"the tones read {tones_found[0]:.4g} V and {tones_found[1]:.4g} V, so one is missing")
    if result.low == 0 or result.high == 0:
        raise MeasureError("a third-order product is exactly zero, which has no level in dBc")
    return result


# command line

def sweep_figures(args):
    reference = read_reference(args.dir / "sweep_ac.txt", args.frequency)
    columns = read_wrdata(args.dir / "sweep.txt", ["time", "vid", "vod", "lev"])
    sweep = sweep_levels(columns["time"], columns["vid"], columns["vod"], columns["lev"], reference,
                         args.frequency, args.skip)
    check_range(sweep, args.lowest_mvpp / 1e3, args.highest_mvpp / 1e3)

    worst = sweep.worst
    figures = {"gain_dev_pct": 100 * abs(worst.deviation), "gain_dev_signed_pct": 100 * worst.deviation,
               "top_mvpp": 1e3 * sweep.top.amplitude, "gain_ss": reference}
    notes = [f"level {level.marker:.6g}: periods {level.first} to {level.first + level.periods - 1}, "
             f"{1e3 * level.amplitude:.4g} mVpp, gain {abs(level.gain):.6g}, {100 * level.deviation:+.3f} %"
             for level in sweep.levels]
    return figures, notes


def twotone_figures(args):
    columns = read_wrdata(args.dir / "twotone.txt", ["time", "vod"])
    result = intermodulation(columns["time"], columns["vod"], args.tones, args.settle)
    figures = {"im3_dbc": result.worst_dbc, "im3_low_dbc": result.low_dbc, "im3_high_dbc": result.high_dbc,
               "tone_mvpp": 1e3 * result.tone_vpp}
    return figures, []


def main(argv=None):
    parser = argparse.ArgumentParser(description="gain deviation over an amplitude sweep, and two-tone IM3")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="gain deviation from sweep.txt and sweep_ac.txt")
    sweep.set_defaults(figures=sweep_figures)
    sweep.add_argument("--frequency", type=float, default=FREQUENCY, help="frequency of the sine in Hz")
    sweep.add_argument("--skip", type=int, default=SKIP, help="periods left out at the start of each level")
    sweep.add_argument("--lowest-mvpp", type=float, default=LOWEST_MVPP,
                       help="output the lowest level must not pass by more than 5 %%")
    sweep.add_argument("--highest-mvpp", type=float, default=HIGHEST_MVPP,
                       help="output the highest level must reach")
    sweep.add_argument("--levels", action="store_true", help="also list every level")

    twotone = commands.add_parser("twotone", help="third-order intermodulation from twotone.txt")
    twotone.set_defaults(figures=twotone_figures)
    twotone.add_argument("--tones", type=float, nargs=2, default=list(TONES), help="the two tones in Hz")
    twotone.add_argument("--settle", type=float, default=SETTLE, help="least time before the window in s")

    for command in (sweep, twotone):
        command.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    name = f"linearity {args.command}"
    args.dir = run_folder(args.dir, name)
    if args.dir is None:
        return 2

    # every figure is found before any is printed, so a failure prints none
    try:
        figures, notes = args.figures(args)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    if getattr(args, "levels", False):
        for note in notes:
            print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
