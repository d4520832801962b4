"""MOSFET 1/f corner, Rb term and noise split by device group, from the noise1 plot of an ngspice raw file."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kiebit.measure import MeasureError

SPECTRUM_PLOT = "Noise Spectral Density Curves"
INPUT = "inoise_spectrum"
OUTPUT = "onoise_spectrum"
FLICKER = "1overf"
AT = 1e6
# ngspice steps a decade sweep by a ratio, so the 1 MHz point lands a few ulp off
POINT_TOLERANCE = 1e-6
# the device totals add to onoise_spectrum within rounding, unless a device is missing
COMPLETENESS_TOLERANCE = 1e-5
FLAGS = {"real", "complex", "padded"}

# device groups of the front end by instance path, for the design document's table
FRONT_END_GROUPS = {"stage-1 pair": ".xdut.xpair.", "stage-1 loads": ".xdut.xload.", "bleeds": ".xpbias.",
                    "op-amps": ".xinamp.xamp", "network": ".xnetwork.", "Rb": ".xrb."}
TOKEN = re.compile(rb"\S+")


@dataclass(frozen=True)
class Plot:
    """One plot of a raw file, values indexed by point and then by variable."""

    title: str
    name: str
    flags: str
    variables: tuple
    values: np.ndarray
    index: dict = field(init=False, repr=False)

    def __post_init__(self):
        object.__setattr__(self, "index", {name: number for number, (name, _) in enumerate(self.variables)})

    def vector(self, name):
        if name not in self.index:
            raise MeasureError(f"the plot {self.name!r} has no vector {name}")
        return self.values[:, self.index[name]]


def _header_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: the header of a plot ends before its data")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except KeyError:
        raise MeasureError(f"{path}: a plot has no '{key}:' line") from None
    except ValueError:
        raise MeasureError(f"{path}: cannot read '{key}: {fields[key]}'") from None
    if value < 1:
        raise MeasureError(f"{path}: '{key}: {value}' is not a positive count")
    return value


def _read_plot(data, position, path):
    fields = {}
    while True:
        line, position = _header_line(data, position, path)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon:
            raise MeasureError(f"{path}: cannot read the header line {line!r}")
        if key in ("Variables", "Binary", "Values"):
            break
        fields[key] = value.strip()
    if key != "Variables":
        raise MeasureError(f"{path}: the plot {fields.get('Plotname', '')!r} lists no variables")
    if "Plotname" not in fields:
        raise MeasureError(f"{path}: a plot has no 'Plotname:' line")
    count = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    flags = set(fields.get("Flags", "").lower().split())
    if not flags <= FLAGS or len(flags & {"real", "complex"}) != 1:
        raise MeasureError(f"{path}: cannot read 'Flags: {fields.get('Flags', '')}'")
    complex_values = "complex" in flags

    # variables
    variables = []
    for number in range(count):
        line, position = _header_line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise MeasureError(f"{path}: variable {number} of {fields['Plotname']!r} reads {line!r}")
        variables.append((words[1], words[2]))
    if len({name for name, _ in variables}) != count:
        raise MeasureError(f"{path}: the plot {fields['Plotname']!r} names a variable twice")

    line, position = _header_line(data, position, path)
    kind = line.strip()
    if kind == "Binary:":
        values, position = _binary(data, position, points, count, complex_values, path)
    elif kind == "Values:":
        values, position = _ascii(data, position, points, count, complex_values, path)
    else:
        raise MeasureError(f"{path}: {line!r} follows the variables of {fields['Plotname']!r}")
    plot = Plot(fields.get("Title", ""), fields["Plotname"], " ".join(sorted(flags)), tuple(variables), values)
    return plot, position


def _binary(data, position, points, count, complex_values, path):
    width = 2 if complex_values else 1
    size = 8 * points * count * width
    if len(data) - position < size:
        raise MeasureError(f"{path}: the data holds {len(data) - position} bytes of {size} "
                           f"({points} points of {count} variables)")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), position + size


def _ascii(data, position, points, count, complex_values, path):
    tokens = []
    for found in TOKEN.finditer(data, position):
        tokens.append(found[0])
        if len(tokens) == points * (count + 1):
            position = found.end()
            break
    else:
        raise MeasureError(f"{path}: the values end after {len(tokens)} of {points * (count + 1)} numbers")

    values = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point).encode():
            raise MeasureError(f"{path}: point {point} starts with {row[0].decode('latin-1')!r}")
        try:
            if complex_values:
                values[point] = [complex(*map(float, word.split(b","))) for word in row[1:]]
            else:
                values[point] = [float(word) for word in row[1:]]
        except (ValueError, TypeError):
            raise MeasureError(f"{path}: cannot read the values of point {point}") from None
    return values, position


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


@dataclass(frozen=True)
class Device:
    """A noise source: its total density vector and its own terms, {term: vector}."""

    name: str
    total: str
    terms: dict

    @property
    def kind(self):
        return self.name[0].lower()

    @property
    def path(self):
        """Instance path with a dot at each end, .m.xdut.xpair.xa_1_0_0.msky130_fd_pr__nfet_01v8_lvt."""
        return f".{self.name}."


def devices(names):
    """Devices of the vector names of a noise1 plot.

    A MOSFET's terms are onoise.DEVICE.TERM beside its total onoise.DEVICE, and a
    resistor's are onoise_DEVICE_TERM beside onoise_DEVICE, so a vector is a term
    exactly when the name without its last part is a vector too.
    """
    names = set(names)
    found = {}
    for name in sorted(names):
        if name in (INPUT, OUTPUT):
            continue
        for prefix, separator in (("onoise.", "."), ("onoise_", "_")):
            if name.startswith(prefix) and len(name) > len(prefix):
                break
        else:
            continue
        parent, _, term = name[len(prefix):].rpartition(separator)
        if parent and "." not in term and prefix + parent in names:
            found.setdefault(parent, {"total": prefix + parent, "terms": {}})["terms"][term] = name
        else:
            found.setdefault(name[len(prefix):], {"total": name, "terms": {}})["total"] = name
    return [Device(name, entry["total"], entry["terms"]) for name, entry in sorted(found.items())]


class Spectrum:
    """The noise1 plot of a raw file, with the gain and the devices."""

    def __init__(self, plot, source="the raw file"):
        self.plot = plot
        self.source = source
        if plot.values.dtype.kind == "c":
            raise MeasureError(f"{source}: the noise plot holds complex values")
        if plot.variables[0][0] != "frequency":
            raise MeasureError(f"{source}: the noise plot's scale is {plot.variables[0][0]}, not frequency")
        self.frequency = plot.vector("frequency")
        self.input = plot.vector(INPUT)
        self.output = plot.vector(OUTPUT)
        if len(self.frequency) < 2:
            raise MeasureError(f"{source}: the noise plot has {len(self.frequency)} point, not a sweep")
        if not np.all(np.isfinite(plot.values)):
            raise MeasureError(f"{source}: the noise plot holds a value that is not finite")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0):
            raise MeasureError(f"{source}: the frequencies are not positive and strictly rising")
        if np.any(self.input <= 0) or np.any(self.output <= 0):
            raise MeasureError(f"{source}: {INPUT} or {OUTPUT} is not positive at every point")
        self.gain = self.output / self.input
        self.devices = devices(name for name, _ in plot.variables)
        if not self.devices:
            raise MeasureError(f"{source}: the noise plot holds no device's own noise")

        # a device left out of the file would shift every share without a trace
        added = np.sqrt(self.power([device.total for device in self.devices], referred=False))
        worst = np.max(np.abs(added / self.output - 1))
        if worst > COMPLETENESS_TOLERANCE:
            raise MeasureError(f"{source}: the device totals add to {OUTPUT} only within {100 * worst:.3g} %, "
                               f"so a device's vector is missing")

    def power(self, names, referred=True):
        """Sum of the squared densities of the vectors at each point, over the gain squared if referred."""
        total = np.zeros(len(self.frequency))
        for name in names:
            total += self.plot.vector(name) ** 2
        return total / self.gain ** 2 if referred else total

    def at(self, power, frequency=AT):
        """Value of a power density at a frequency.

        The sweep point is taken when one lies there, as in the bench's decade
        sweep. Otherwise the two points around it are interpolated log-log, or
        linearly in log frequency where one of them is zero.
        """
        scale = self.frequency
        if not scale[0] * (1 - POINT_TOLERANCE) <= frequency <= scale[-1] * (1 + POINT_TOLERANCE):
            raise MeasureError(f"{self.source}: {frequency:.6g} Hz is outside the sweep from {scale[0]:.6g} "
                               f"to {scale[-1]:.6g} Hz")
        nearest = int(np.argmin(np.abs(scale / frequency - 1)))
        if abs(scale[nearest] / frequency - 1) <= POINT_TOLERANCE:
            return float(power[nearest])
        upper = int(np.searchsorted(scale, frequency))
        lower = upper - 1
        share = math.log(frequency / scale[lower]) / math.log(scale[upper] / scale[lower])
        if power[lower] > 0 and power[upper] > 0:
            return float(power[lower] * (power[upper] / power[lower]) ** share)
        return float(power[lower] + share * (power[upper] - power[lower]))

    def matching(self, pattern):
        return [device for device in self.devices if pattern in device.path]

    def mosfets(self):
        found = [device for device in self.devices if device.kind == "m"]
        if not found:
            raise MeasureError(f"{self.source}: the noise plot holds no MOSFET")
        missing = [device.name for device in found if FLICKER not in device.terms]
        if len(missing) == len(found):
            raise MeasureError(f"{self.source}: no MOSFET has a {FLICKER} vector")
        if missing:
            raise MeasureError(f"{self.source}: {len(missing)} MOSFETs have no {FLICKER} vector, "
                               f"{missing[0]} the first")
        return found

    def under(self, dut, instance):
        pattern = f".{dut}.{instance}."
        found = self.matching(pattern)
        if not found:
            raise MeasureError(f"{self.source}: no device lies under {dut}.{instance}")
        return found


def read_spectrum(path):
    """The one noise1 plot of a raw file."""
    plots = read_raw(path)
    found = [plot for plot in plots if plot.name == SPECTRUM_PLOT]
    if len(found) != 1:
        names = ", ".join(repr(plot.name) for plot in plots)
        raise MeasureError(f"{path}: {len(found)} plots named {SPECTRUM_PLOT!r}, not one (plots: {names})")
    return Spectrum(found[0], str(path))


@dataclass(frozen=True)
class Corner:
    """Where the input-referred MOSFET 1/f density meets the white floor, in Hz and V/sqrt(Hz)."""

    frequency: float
    floor: float
    crossings: tuple


def flicker_corner(spectrum, dut="xdut", rb="xrb", at=AT):
    """1/f corner of the MOSFETs against the white floor at `at`.

    The floor is the input-referred total at `at` less, in power, the MOSFET 1/f
    terms and every term of the devices under dut.rb (none when rb is None).
    Crossings are interpolated log-log between sweep points, and where the 1/f
    density falls through the floor more than once the highest is taken.
    """
    flicker = spectrum.power([device.terms[FLICKER] for device in spectrum.mosfets()])
    rest = flicker.copy()
    if rb is not None:
        rest += spectrum.power([device.total for device in spectrum.under(dut, rb)])
    floor = spectrum.at(spectrum.input ** 2, at) - spectrum.at(rest, at)
    if not floor > 0:
        raise MeasureError(f"{spectrum.source}: nothing is left of the total at {at:.6g} Hz once the 1/f "
                           f"and Rb terms are taken out")

    frequency = spectrum.frequency
    ratio = flicker / floor
    above = ratio >= 1
    if above[-1]:
        raise MeasureError(f"{spectrum.source}: the 1/f density is still {math.sqrt(ratio[-1]):.3g} times the "
                           f"floor at {frequency[-1]:.6g} Hz, the top of the sweep")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(falls):
        raise MeasureError(f"{spectrum.source}: the 1/f density is below the floor over the whole sweep from "
                           f"{frequency[0]:.6g} Hz")

    crossings = []
    for index in falls:
        if ratio[index + 1] <= 0:
            raise MeasureError(f"{spectrum.source}: the 1/f density is zero at {frequency[index + 1]:.6g} Hz")
        share = math.log(ratio[index]) / math.log(ratio[index] / ratio[index + 1])
        crossings.append(float(frequency[index] * (frequency[index + 1] / frequency[index]) ** share))
    return Corner(max(crossings), math.sqrt(floor), tuple(crossings))


def rb_density(spectrum, dut="xdut", rb="xrb", at=AT):
    """Input-referred density at `at` of every device under dut.rb, in V/sqrt(Hz)."""
    resistors = spectrum.under(dut, rb)
    return math.sqrt(spectrum.at(spectrum.power([device.total for device in resistors]), at))


def group_split(spectrum, groups=FRONT_END_GROUPS, at=AT):
    """{group: input-referred density at `at` in V/sqrt(Hz)} of devices whose path holds the group's pattern.

    Devices of no group make up "other". The groups add in power to the total,
    and a device in two groups or a group with no device fails.
    """
    if "other" in groups:
        raise MeasureError("'other' is kept for the devices of no group")
    members = {name: [] for name in groups}
    other = []
    for device in spectrum.devices:
        found = [name for name, pattern in groups.items() if pattern in device.path]
        if len(found) > 1:
            raise MeasureError(f"{spectrum.source}: {device.name} lies in the groups {', '.join(found)}")
        (members[found[0]] if found else other).append(device.total)
    empty = [name for name, found in members.items() if not found]
    if empty:
        raise MeasureError(f"{spectrum.source}: no device matches the group {empty[0]} ({groups[empty[0]]})")
    members["other"] = other
    return {name: math.sqrt(spectrum.at(spectrum.power(found), at)) for name, found in members.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="1/f corner and Rb term of a noise spectrum")
    parser.add_argument("raw", nargs="?", type=Path, help="raw file (default: $SIGNOFF_DIR/noise.raw)")
    parser.add_argument("--dut", default="xdut", help="instance of the block under test")
    parser.add_argument("--rb", default="xrb", help="instance of the bias resistors under the block")
    parser.add_argument("--split", action="store_true", help="also list the density at 1 MHz by device group")
    args = parser.parse_args(argv)

    path = args.raw
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("noise: give a raw file or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = Path(os.environ["SIGNOFF_DIR"]) / "noise.raw"

    # every figure is found before any is printed, so a failure prints none
    try:
        found = read_spectrum(path)
        corner = flicker_corner(found, args.dut, args.rb)
        rb = rb_density(found, args.dut, args.rb)
        split = group_split(found) if args.split else {}
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"flicker_corner_khz = {corner.frequency / 1e3:.6g}")
    print(f"rb_1m_nv = {rb * 1e9:.6g}")
    total = math.sqrt(found.at(found.input ** 2))
    for name, density in split.items():
        print(f"split {name}: {density * 1e9:.4g} nV/sqrt(Hz), {100 * (density / total) ** 2:.1f} % of the power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
