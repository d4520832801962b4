"""Gain at one frequency from transient runs, and its deviation over an amplitude sweep."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# fewer samples than this a period and the trapezoid sum is no longer a clean Fourier integral
SAMPLES_PER_PERIOD_MIN = 32
POINT = re.compile(r"^sweep point (\d+) amp=(\S+)\s*$")
# ngspice reports a failed command or analysis this way, on stdout or stderr
FAILURE = re.compile(r"^\s*(error|fatal|doAnalyses|.*simulation\(s\) aborted|.*timestep too small)", re.I)


class MeasureError(ValueError):
    """A run or a sweep that cannot be measured."""


def check_record(time, *signals, least=2):
    """Time and signals of a transient record as float arrays, of one length and at least least samples,
    every value finite and the time rising strictly."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise MeasureError(f"the time and the signals differ in shape "
                           f"({', '.join(str(values.shape) for values in (time, *signals))})")
    if len(time) < least:
        raise MeasureError(f"the record holds {len(time)} samples, fewer than {least}")
    if not all(np.all(np.isfinite(values)) for values in (time, *signals)):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time points do not rise strictly")
    return time, signals


def window(time, signals, start, stop):
    """Samples from start to stop, with a sample interpolated at each end.

    Samples within a millionth of the window's span of either end give way to
    the interpolated ones.
    """
    margin = 1e-6 * (stop - start)
    if start < time[0] - margin or stop > time[-1] + margin or stop <= start:
        raise MeasureError(f"the window {start:.6g} s to {stop:.6g} s is not inside the record "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start + margin) & (time < stop - margin)
    cut = np.concatenate(([start], time[inside], [stop]))
    return cut, [np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
                 for signal in signals]


def fundamental(time, signal, frequency, periods):
    """Complex amplitude c of the fundamental, signal = dc + |c| cos(2 pi f t + arg c) + harmonics.

    The Fourier integral runs over the last whole periods of the record, ending
    at its last sample, with the trapezoid rule on the samples as they stand,
    so the time step may vary.
    """
    time, (signal,) = check_record(time, signal)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError(f"frequency {frequency!r} is not a positive number")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"{periods!r} is not a whole number of periods")

    period = 1.0 / frequency
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(f"the record spans {time[-1] - time[0]:.4g} s, less than {periods} periods "
                           f"of {period:.4g} s")

    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    if len(window_time) - 1 < SAMPLES_PER_PERIOD_MIN * periods:
        raise MeasureError(f"{len(window_time) - 1} samples over {periods} periods, fewer than "
                           f"{SAMPLES_PER_PERIOD_MIN} a period")

    product = window * np.exp(-2j * math.pi * frequency * window_time)
    integral = np.sum((product[1:] + product[:-1]) * np.diff(window_time)) / 2
    return 2.0 * integral / (periods * period)


def gain(time, source, response, frequency, periods):
    """Complex gain of response over source at one frequency."""
    drive = fundamental(time, source, frequency, periods)
    if abs(drive) == 0:
        raise MeasureError("the source has no component at the frequency")
    return fundamental(time, response, frequency, periods) / drive


@dataclass(frozen=True)
class Crossing:
    """Where the gain first leaves its small-signal value by the limit, if it does."""

    limit: float
    reference: float
    amplitude: float | None
    sign: int
    largest: float
    swept_to: float

    @property
    def reached(self):
        return self.amplitude is not None

    def describe(self, unit="V", scale=1.0):
        if self.reached:
            direction = "fallen" if self.sign < 0 else "risen"
            return f"{self.amplitude * scale:.4g} {unit} ({direction})"
        return (f"not reached up to {self.swept_to * scale:.4g} {unit} "
                f"(largest deviation {100 * self.largest:+.3g} %)")


def deviation_crossing(amplitudes, gains, limit=0.01, reference=None):
    """First amplitude of a sweep at which abs(gain / reference - 1) reaches the limit.

    amplitudes are the output amplitudes in the order swept, rising; gains are
    their gain magnitudes; reference defaults to the first point's gain. The
    crossing is interpolated linearly between the two points around it, on the
    signed deviation, so a sweep that swings from one sign to the other across
    a step is interpolated towards the side it crosses on.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.abs(np.asarray(gains, dtype=complex))
    if amplitudes.ndim != 1 or amplitudes.shape != gains.shape or len(amplitudes) < 2:
        raise MeasureError("a sweep needs two or more points with one gain each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("the swept amplitudes do not rise strictly")
    if not 0 < limit < 1:
        raise MeasureError(f"limit {limit!r} is not a fraction between 0 and 1")
    reference = gains[0] if reference is None else abs(reference)
    if not reference > 0:
        raise MeasureError("the small-signal gain is zero")

    deviations = gains / reference - 1
    largest = deviations[np.argmax(np.abs(deviations))]
    # a first point already at the limit leaves the crossing somewhere below the sweep
    if abs(deviations[0]) >= limit:
        raise MeasureError(f"the sweep starts at a deviation of {100 * deviations[0]:+.3g} %, past the limit")
    for index in range(1, len(deviations)):
        deviation = deviations[index]
        if abs(deviation) < limit:
            continue
        target = math.copysign(limit, deviation)
        before = deviations[index - 1]
        share = (target - before) / (deviation - before)
        amplitude = amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
        return Crossing(limit, float(reference), float(amplitude), int(math.copysign(1, deviation)),
                        float(largest), float(amplitudes[-1]))
    return Crossing(limit, float(reference), None, 0, float(largest), float(amplitudes[-1]))


def read_wrdata(path, names, rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    rows is the least count of data rows; an operating point or a one-point ac
    run writes a single row.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (header {' '.join(header)})")

    table_rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(header)} names")
        table_rows.append(values)
    if len(table_rows) < rows:
        raise MeasureError(f"{path} holds {len(table_rows)} rows of data, fewer than {rows}")
    table = np.array(table_rows)
    return {name: table[:, header.index(name)] for name in names}


def read_point(path, names):
    """{name: value} of a wrdata file of exactly one row, as an operating point or a one-point ac run writes."""
    columns = read_wrdata(path, names, rows=1)
    count = len(columns[names[0]])
    if count != 1:
        raise MeasureError(f"{path} holds {count} rows, not the one row of a single point")
    point = {name: float(values[0]) for name, values in columns.items()}
    if not all(math.isfinite(value) for value in point.values()):
        raise MeasureError(f"{path} holds a value that is not finite")
    return point


def run_folder(folder, name):
    """The run folder given, else $SIGNOFF_DIR; None, with a message, when there is neither."""
    if folder is not None:
        return Path(folder)
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"])
    print(f"{name}: give --dir or set SIGNOFF_DIR", file=sys.stderr)
    return None


def read_sweep_log(path, count):
    """Amplitudes of points 0 to count - 1 that an ngspice sweep reports as written.

    Every point must be reported exactly once, and a log that carries an
    ngspice error line fails whatever else it holds.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    points = {}
    for number, line in enumerate(lines, 1):
        if FAILURE.match(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
        found = POINT.match(line)
        if not found:
            continue
        index = int(found[1])
        try:
            amplitude = float(found[2])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if index in points:
            raise MeasureError(f"{path}:{number}: point {index} is reported twice")
        points[index] = amplitude

    expected = set(range(count))
    if set(points) != expected:
        missing = sorted(expected - set(points))
        extra = sorted(set(points) - expected)
        raise MeasureError(f"{path}: points missing {missing}, unexpected {extra}")
    return [points[index] for index in range(count)]
