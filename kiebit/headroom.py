"""Drain-source headroom over the saturation voltage, from the op lines that a deck echoes."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from kiebit.measure import FAILURE, MeasureError

OP = re.compile(r"^op\s+(\S+)\s+(vds|vdsat)\s+(\S+)\s*$")
# error messages that follow a name rather than open the line
FAILURE_INSIDE = re.compile(r"error:", re.I)
QUANTITIES = ("vds", "vdsat")


@dataclass(frozen=True)
class Headroom:
    """Margins |vds| - |vdsat| in V, from the least."""

    margins: list
    limit: float

    @property
    def worst(self):
        return self.margins[0]

    @property
    def passed(self):
        return self.worst[1] >= self.limit


def read_op(path):
    """{device: {quantity: value}} of the op lines of an ngspice log, which must carry no error line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    values = {}
    for number, line in enumerate(lines, 1):
        if FAILURE.match(line) or FAILURE_INSIDE.search(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
        words = line.split()
        if not words or words[0] != "op":
            continue
        found = OP.match(line)
        try:
            value = float(found[3]) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
        device, quantity = found[1], found[2]
        if quantity in values.setdefault(device, {}):
            raise MeasureError(f"{path}:{number}: {device} {quantity} is given twice")
        values[device][quantity] = value
    return values


def check_headroom(path, devices, limit=0.1, swapped=()):
    """Margin of every device of the list, each of which must be in the log with both values.

    A swapped device is netlisted source first, as an extracted netlist may have
    it, so its vds is negative in forward operation.
    """
    if not devices:
        raise MeasureError("no devices to check")
    if len(set(devices)) != len(devices):
        raise MeasureError("a device is named twice")
    stray = sorted(set(swapped) - set(devices))
    if stray:
        raise MeasureError(f"swapped devices not on the list: {', '.join(stray)}")
    values = read_op(path)

    extra = sorted(set(values) - set(devices))
    if extra:
        raise MeasureError(f"{path}: op lines for devices not on the list: {', '.join(extra)}")
    margins = []
    for device in devices:
        if device not in values:
            raise MeasureError(f"{path}: {device} is not in the log")
        missing = [quantity for quantity in QUANTITIES if quantity not in values[device]]
        if missing:
            raise MeasureError(f"{path}: no {' or '.join(missing)} for {device}")
        vds, vdsat = values[device]["vds"], values[device]["vdsat"]
        # ngspice gives vds and vdsat positive for an nfet and a pfet alike in forward operation,
        # and vds negative once source and drain swap
        sign = -1 if device in swapped else 1
        if sign * vds * vdsat < 0:
            raise MeasureError(f"{path}: {device} is reversed (vds {vds:g}, vdsat {vdsat:g})")
        # rounded to 1 nV, far below the six digits printed, so that 0.3 - 0.2 is not short of 0.1
        margins.append((device, round(abs(vds) - abs(vdsat), 9)))
    margins.sort(key=lambda pair: (pair[1], pair[0]))
    return Headroom(margins, limit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.headroom",
                                     description="Headroom of every listed MOSFET over its vdsat.")
    parser.add_argument("log", help="ngspice output with op DEVICE vds and vdsat lines")
    parser.add_argument("devices", nargs="+", metavar="DEVICE")
    parser.add_argument("--limit", type=float, default=0.1, help="least margin in V (default 0.1)")
    parser.add_argument("--swapped", nargs="+", default=[], metavar="DEVICE",
                        help="devices of the list netlisted source first")
    args = parser.parse_args(argv)
    try:
        headroom = check_headroom(args.log, args.devices, args.limit, set(args.swapped))
    except MeasureError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    for device, margin in headroom.margins:
        print(f"{device} {1e3 * margin:.1f} mV")
    print(f"headroom_worst_mv = {1e3 * headroom.worst[1]:.1f}")
    if not headroom.passed:
        print(f"headroom: {headroom.worst[0]} is below {1e3 * args.limit:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
