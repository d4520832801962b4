"""Closed guard rings, and the devices in their holes, of a built GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kiebit.checks.gds import (CAPM, DIFF, DRAWN, PNP_MARKER, POLY, POLY_RESISTOR, CheckError, block_or_one_folder,
                               counted, flat, load_set, read_top, run_block, run_each, run_folder)

# Kinds of parameter set drawn inside a ring. The capacitor array has no tap
# ring (its dummy units are its edge), so its kind is not one of them.
RINGED = ("pair", "mirror", "resarray", "pnparray", "ring")

# width of the strip along a broken ring's outline that is searched for the gap, in database units
FRAME = 1


@dataclass
class Ring:
    number: int
    box: db.Box
    holes: list
    gaps: list

    @property
    def closed(self):
        return len(self.holes) == 1


@dataclass
class Device:
    kind: str
    box: db.Box


@dataclass
class Result:
    cell: str
    dbu: float
    rings: list
    devices: int
    strays: list

    @property
    def passed(self):
        return all(ring.closed for ring in self.rings) and not self.strays


def _point(dbu, x, y):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def _box(dbu, box):
    return f"{_point(dbu, box.left, box.bottom)} to {_point(dbu, box.right, box.top)} um"


def _devices(layout, cell, device_taps):
    resistors = (flat(layout, cell, POLY) & flat(layout, cell, POLY_RESISTOR)).merged()
    found = []
    for kind, region in (("diffusion", flat(layout, cell, DIFF).merged()),
                         ("resistor body", resistors),
                         ("MIM plate", flat(layout, cell, CAPM).merged()),
                         ("device tap", device_taps)):
        found.extend((kind, polygon) for polygon in region.each())
    return found


def _near(a, b):
    """Whether two pieces' boxes lie within the narrower side of either, as the halves of a cut ring do."""
    reach = min(a.width(), a.height(), b.width(), b.height())
    return a.enlarged(reach, reach).touches(b)


def _groups(pieces):
    """Tap pieces without a hole, gathered into the broken rings that their boxes make up."""
    groups = []
    for piece in pieces:
        box, members = piece.bbox(), [piece]
        joined = [group for group in groups if _near(group[0], box)]
        while joined:
            for group in joined:
                groups.remove(group)
                box = box + group[0]
                members.extend(group[1])
            joined = [group for group in groups if _near(group[0], box)]
        groups.append((box, members))
    return groups


def _gaps(box, pieces):
    """Stretches of the outline of a broken ring's box that no tap covers, each (side, box)."""
    outline = db.Region(box) - db.Region(box.enlarged(-FRAME, -FRAME))
    gaps = []
    for gap in (outline - db.Region(pieces)).merged().each():
        span = gap.bbox()
        if span.height() <= FRAME:
            side = "bottom" if span.bottom == box.bottom else "top"
        elif span.width() <= FRAME:
            side = "left" if span.left == box.left else "right"
        else:
            side = "corner"
        gaps.append((side, span))
    return sorted(gaps, key=lambda gap: (gap[1].left, gap[1].bottom))


def _gap_ends(dbu, box, side, span):
    if side in ("bottom", "top"):
        y = box.bottom if side == "bottom" else box.top
        return f"{_point(dbu, span.left, y)} to {_point(dbu, span.right, y)} um"
    x = box.left if side == "left" else box.right
    return f"{_point(dbu, x, span.bottom)} to {_point(dbu, x, span.top)} um"


def check(path, cell_name=None):
    return judge(*read_top(path, cell_name))


def judge(layout, cell):
    """The rings of a cell of a loaded layout, and the devices outside their holes."""
    # Taps are judged flat, whichever cell draws them. A pnp's base and
    # collector taps overlap its marker, so they are device taps that must sit
    # in a ring's hole. A ring must keep clear of the marker to count as one.
    tap = flat(layout, cell, DRAWN["tap"]).merged()
    if tap.is_empty():
        raise CheckError(f"{cell.name}: no tap (65/44), so no ring is found")
    marker = flat(layout, cell, PNP_MARKER)
    device_taps = tap.overlapping(marker)
    tap = tap.not_overlapping(marker)
    if tap.is_empty():
        raise CheckError(f"{cell.name}: every tap (65/44) overlaps the pnp marker (82/44), so no ring is found")

    rings = []
    for piece in tap.each():
        if piece.holes():
            holes = [db.Polygon(list(piece.each_point_hole(index))) for index in range(piece.holes())]
            rings.append(Ring(0, piece.bbox(), holes, []))
    for box, pieces in _groups([piece for piece in tap.each() if not piece.holes()]):
        rings.append(Ring(0, box, [], _gaps(box, pieces)))
    rings.sort(key=lambda ring: (ring.box.left, ring.box.bottom))
    for number, ring in enumerate(rings, 1):
        ring.number = number

    # A device inside the box of a broken ring is left to that ring's own failure.
    holes = db.Region([hole for ring in rings if ring.closed for hole in ring.holes])
    broken = db.Region([ring.box for ring in rings if not ring.closed])
    devices = _devices(layout, cell, device_taps)
    strays = []
    for kind, polygon in devices:
        region = db.Region(polygon)
        if region.inside(holes).is_empty() and region.inside(broken).is_empty():
            strays.append(Device(kind, polygon.bbox()))
    return Result(cell.name, layout.dbu, rings, len(devices), strays)


def report(result):
    """The lines printed for one checked cell."""
    dbu = result.dbu
    if result.passed:
        held = counted(result.devices, "device") if result.devices else "no devices"
        each = "one polygon with one hole" if len(result.rings) == 1 else "each one polygon with one hole"
        return [f"PASS {result.cell}: {counted(len(result.rings), 'ring')}, {each}, holding {held}"]

    lines = []
    for ring in result.rings:
        if ring.closed:
            continue
        name = f"FAIL {result.cell}: ring {ring.number} at {_box(dbu, ring.box)}"
        if len(ring.holes) > 1:
            lines.append(f"{name} has {len(ring.holes)} holes, not one")
        elif not ring.gaps:
            lines.append(f"{name} has no hole")
        for side, span in ring.gaps:
            if side == "corner":
                lines.append(f"{name} is open, a gap around a corner within {_box(dbu, span)}")
                continue
            length = max(span.width(), span.height()) * dbu
            lines.append(f"{name} is open, a gap of {length:.3f} um on the {side} side from "
                         f"{_gap_ends(dbu, ring.box, side, span)}")
    for device in result.strays:
        box = device.box
        centre = _point(dbu, (box.left + box.right) / 2, (box.bottom + box.top) / 2)
        lines.append(f"FAIL {result.cell}: the {device.kind} at {centre} um "
                     f"({_box(dbu, device.box)}) lies in no ring's hole")
    return lines


def ring_kind(params_path):
    kind, params = load_set(params_path)
    if kind not in RINGED:
        raise CheckError(f"{params.name}: kind {kind!r} is drawn without a ring")
    return kind


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.checks.rings",
                                     description="Closed guard rings around the devices of a GDS.")
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--primitives", type=Path, metavar="FOLDER", action="append",
                        help="take each NAME.gds as a cell of FOLDER/NAME.toml, whose kind must have a ring; "
                             "with --block, given once for each folder of the block's sets")
    parser.add_argument("--layouts", type=Path, metavar="FOLDER",
                        help="instead of GDS files, check FOLDER/NAME.gds of every cell in --primitives "
                             "whose kind has a ring")
    parser.add_argument("--block", type=Path, metavar="GDS",
                        help="instead of GDS files, check every cell of a --primitives set with a ring "
                             "where the block places it")
    parser.add_argument("--cell", help="cell to check, or the block's top cell (default: the only top cell)")
    args = parser.parse_args(argv)

    if block_or_one_folder(parser, args):
        return run_block(args.block, args.primitives, RINGED, lambda layout, cell, kind, params: judge(layout, cell),
                         report, "is drawn without a ring", args.cell)

    if args.layouts:
        return run_folder(args.primitives, args.layouts, RINGED,
                          lambda path, kind, params: check(path, args.cell), report, "is drawn without a ring")

    def check_one(path):
        if args.primitives:
            ring_kind(args.primitives / f"{path.stem}.toml")
        return check(path, args.cell)

    return run_each(args.gds, check_one, report)


if __name__ == "__main__":
    sys.exit(main())
