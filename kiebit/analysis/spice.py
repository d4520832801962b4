"""Run an ngspice deck in batch and read the figures it echoes as `name = value`."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class SpiceError(RuntimeError):
    """A run that did not give every figure asked of it."""


def library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the kit's model library {path} is missing")
    return path


def run(deck, folder, figures, timeout=600):
    """The named figures of one batch run, or a SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # as signoff's own runs; skipping the model checks halves the time of a deck on the whole block
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from error
    (folder / "deck.out").write_text(result.stdout)
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {result.stderr[-500:]}")

    printed = {}
    for name, text in FIGURE.findall(result.stdout):
        printed.setdefault(name, []).append(text)
    values = {}
    for name in figures:
        if name not in printed:
            raise SpiceError(f"the run in {folder} printed no {name}")
        if len(printed[name]) > 1:
            raise SpiceError(f"the run in {folder} printed {name} {len(printed[name])} times")
        try:
            value = float(printed[name][0])
        except ValueError as error:
            raise SpiceError(f"{name} = {printed[name][0]!r} is not a number") from error
        if not math.isfinite(value):
            raise SpiceError(f"{name} = {value} is not finite")
        values[name] = value
    return values
