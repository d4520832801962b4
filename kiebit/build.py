"""Netlists and Magic scripts of every primitive instance under primitives/."""

import argparse
import importlib
import os
import sys
from pathlib import Path

from kiebit.netlist import render
from kiebit.params import ParamError, load

ROOT = Path(__file__).resolve().parent.parent

# parameter-set class name to template and layout generator
PRIMITIVES = {
    "PairParams": ("pair.spice.j2", "kiebit.layout.pair"),
    "MirrorParams": ("mirror.spice.j2", "kiebit.layout.mirror"),
    "CapArrayParams": ("caparray.spice.j2", "kiebit.layout.caparray"),
    "ResArrayParams": ("resarray.spice.j2", "kiebit.layout.resarray"),
    "PnpArrayParams": ("pnparray.spice.j2", "kiebit.layout.pnparray"),
    "RingParams": ("ring.spice.j2", "kiebit.layout.ring"),
}


def build(params_path, out):
    params = load(params_path)
    template, generator = PRIMITIVES[type(params).__name__]
    netlist = out / "netlist" / f"{params.name}.spice"
    script = out / "tcl" / f"{params.name}.tcl"
    gds = out / "gds" / f"{params.name}.gds"
    for folder in (netlist.parent, script.parent, gds.parent):
        folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(render(template, params))
    script.write_text(importlib.import_module(generator).tcl(params, os.path.relpath(gds)))
    return params.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.build")
    parser.add_argument("params", nargs="*", type=Path,
                        help="parameter sets (default: primitives/*.toml)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    sets = args.params or sorted((ROOT / "primitives").glob("*.toml"))
    if not sets:
        print("kiebit.build: no parameter sets found", file=sys.stderr)
        return 1
    try:
        for path in sets:
            print(f"built {build(path, args.out)}")
    except ParamError as error:
        print(f"kiebit.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
