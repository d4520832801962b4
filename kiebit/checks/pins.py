"""Pins of a built primitive against its GDS: pads, labels and the via cuts for each pin's current."""

import argparse
import importlib
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from kiebit.build import PRIMITIVES
from kiebit.checks.gds import DRAWN, LABELS, CheckError, counted, load_set, read_top, refuse_mixed_sources, \
    run_each, run_folder, texts
from kiebit.layout.common import cuts_needed
from kiebit.params import ParamError

KINDS = ("pair", "mirror", "resarray", "caparray", "pnparray", "ring")

# Magic's layer names in the generators, and the GDS layers they are written on
METALS = {"li": "li", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
CUT_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}


@dataclass
class Result:
    cell: str
    pins: int
    cuts: int
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults


def layout_pins(params):
    """The pins that the cell's layout generator draws."""
    module = importlib.import_module(PRIMITIVES[type(params).__name__][1])
    if not hasattr(module, "pins"):
        raise CheckError(f"{params.name}: {module.__name__} gives no pins")
    try:
        return module.pins(params)
    except ParamError as error:
        raise CheckError(str(error)) from error


def _box(rect, scale):
    return db.Box(round(rect.x0 * scale), round(rect.y0 * scale), round(rect.x1 * scale), round(rect.y1 * scale))


def _um(rect):
    return f"({rect.x0 / 1000:.3f}, {rect.y0 / 1000:.3f}) to ({rect.x1 / 1000:.3f}, {rect.y1 / 1000:.3f}) um"


def check(path, params):
    layout, cell = read_top(path)
    if cell.name != params.name:
        raise CheckError(f"top cell {cell.name} is not {params.name}")
    pins = layout_pins(params)
    scale = 1 / (1000 * layout.dbu)
    faults = []

    # one pin a port
    nets = [pin.net for pin in pins]
    for port in params.ports:
        if nets.count(port) != 1:
            faults.append(f"port {port} has {counted(nets.count(port), 'pin')}, not one")
    for net in sorted(set(nets) - set(params.ports)):
        faults.append(f"pin {net} is no port of the cell")

    # pad, label and cuts of each pin
    cut_total = 0
    for pin in pins:
        if pin.layer not in METALS:
            raise CheckError(f"pin {pin.net} is on {pin.layer!r}, which is no metal")
        metal = METALS[pin.layer]
        box = db.Region(_box(pin.rect, scale))
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*DRAWN[metal])))
        if not (box - drawn).is_empty():
            faults.append(f"pin {pin.net}: no {metal} covers all of its pad at {_um(pin.rect)}")
        named = [text for spec in LABELS[metal] for text in texts(layout, cell, spec).each()
                 if text.string == pin.net and box.bbox().contains(text.bbox().center())]
        if not named:
            faults.append(f"pin {pin.net}: no label {pin.net} on {metal} inside its pad at {_um(pin.rect)}")

        for via, listed in pin.cuts:
            if via not in CUT_LAYERS or pin.stack is None:
                raise CheckError(f"pin {pin.net}: cuts of {via!r} with no layer or no stack to count them in")
            cuts = db.Region(cell.begin_shapes_rec(layout.layer(*CUT_LAYERS[via]))).merged()
            found = cuts.inside(db.Region(_box(pin.stack, scale))).count()
            cut_total += found
            needed = cuts_needed(pin.current, via)
            if found < needed:
                faults.append(f"pin {pin.net}: {pin.current:g} mA through {counted(found, via + ' cut')}, "
                              f"needs {needed}")
            if found != listed:
                faults.append(f"pin {pin.net}: {counted(found, via + ' cut')} drawn, the generator gives {listed}")

    # every port label on a pin of its net
    for metal, specs in LABELS.items():
        for spec in specs:
            for text in texts(layout, cell, spec).each():
                if text.string not in params.ports:
                    continue
                centre = text.bbox().center()
                on_pin = any(pin.net == text.string and METALS.get(pin.layer) == metal
                             and _box(pin.rect, scale).contains(centre) for pin in pins)
                if not on_pin:
                    where = centre.to_dtype(layout.dbu)
                    faults.append(f"label {text.string} on {metal} at ({where.x:.3f}, {where.y:.3f}) um "
                                  "lies on no pin of its net")
    return Result(cell.name, len(pins), cut_total, faults)


def report(result):
    if result.passed:
        return [f"PASS {result.cell}: {counted(result.pins, 'pin')}, each labelled on its pad, "
                f"{counted(result.cuts, 'cut')} under them"]
    return [f"FAIL {result.cell}: {fault}" for fault in result.faults]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.checks.pins",
                                     description="Pins of built primitives against their pads, labels and cuts.")
    parser.add_argument("gds", nargs="*", type=Path)
    parser.add_argument("--primitives", type=Path, metavar="FOLDER",
                        help="take each NAME.gds as a cell of FOLDER/NAME.toml")
    parser.add_argument("--layouts", type=Path, metavar="FOLDER",
                        help="instead of GDS files, check FOLDER/NAME.gds of every cell in --primitives")
    args = parser.parse_args(argv)
    refuse_mixed_sources(parser, args)

    if args.layouts:
        return run_folder(args.primitives, args.layouts, KINDS,
                          lambda path, kind, params: check(path, params), report, "has no pins")

    def check_one(path):
        if not args.primitives:
            raise CheckError("a GDS file needs --primitives to find its parameter set")
        _, params = load_set(args.primitives / f"{path.stem}.toml")
        return check(path, params)

    return run_each(args.gds, check_one, report)


if __name__ == "__main__":
    sys.exit(main())
