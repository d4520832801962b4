"""Resistance of each group of a res_high_po array between its two ports, extracted against drawn.

ngspice solves both netlists with the kit's own models, so the bodies are the
same in both and only the wiring differs. Each group is driven on its p port
against its n port, with every other port and the substrate grounded.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kiebit.measure import FAILURE, MeasureError
from kiebit.params import ParamError, load
from kiebit.params.resarray import ResArrayParams

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# The kit's library has transistor sections only. Its resistor corners are
# parameter and model files named for the corner, which replace the nominal
# ones that the tt section includes.
CORNERS = {
    "tt": {},
    "rhigh": {"res_nom": "res_high", "cap_nom": "cap_high", "res_typical__cap_typical": "res_high__cap_high"},
    "rlow": {"res_nom": "res_low", "cap_nom": "cap_low", "res_typical__cap_typical": "res_low__cap_low"},
}
TEMP = 27
DRIVE = 0.1
LIMIT_PCT = 0.1
# Newton steps of the operating point; the network is linear, so two will do
ITERATIONS = 50
MODEL = "sky130_fd_pr__res_high_po"
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[fpnumkg])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RESULT = re.compile(r"^(r_[se]_[a-z])\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    cards: tuple


@dataclass(frozen=True)
class Group:
    letter: str
    drawn: float
    extracted: float

    @property
    def excess_pct(self):
        return (self.extracted / self.drawn - 1) * 100


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    number = float(text[:match.start(3)] if match.group(3) else text)
    return number * SCALE.get((match.group(3) or "").lower(), 1.0)


def _cards(path):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    cards = []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}:{number}: a continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + stripped[1:].strip())
        else:
            cards.append((number, stripped))
    return cards


def _check_card(path, number, card):
    words = card.split()
    kind = words[0][0].upper()
    try:
        if kind in "RC":
            if len(words) != 4 or value(words[3]) <= 0:
                raise ValueError(card)
            return
        if kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            named = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) != 4 or not positional[-1].startswith(MODEL) or not named:
                raise ValueError(card)
            for _, text in named:
                value(text)
            return
    except ValueError:
        pass
    raise MeasureError(f"{path}:{number}: cannot read {card!r}")


def read_netlist(path, cell):
    """The subcircuit cell of a netlist, every card of which must be a resistor, a capacitor or a kit resistor body."""
    cards = _cards(path)
    netlist = None
    inside = None
    for number, card in cards:
        words = card.split()
        keyword = words[0].lower()
        if inside is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell and netlist is None:
                inside = (words[2:], [])
            elif keyword == ".end":
                continue
            else:
                raise MeasureError(f"{path}:{number}: cannot read {card!r} outside the subcircuit {cell}")
        elif keyword == ".ends":
            netlist = Netlist(cell, tuple(inside[0]), tuple(inside[1]))
            inside = None
        else:
            _check_card(path, number, card)
            inside[1].append(card)
    if inside is not None:
        raise MeasureError(f"{path}: the subcircuit {cell} has no .ends")
    if netlist is None:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if len(set(netlist.ports)) != len(netlist.ports):
        raise MeasureError(f"{path}: a port of {cell} is named twice")
    return netlist


def group_ports(params):
    """(letter, p port, n port) of every group of a resistor array set."""
    if not isinstance(params, ResArrayParams):
        raise MeasureError(f"{params.name} is not a resistor array")
    return [(letter, f"p{letter.lower()}", f"n{letter.lower()}") for letter, _ in params.groups]


def models(corner):
    """Cards that load the kit's models at a corner: the tt section with the corner's files in place of the nominal ones."""
    if corner not in CORNERS:
        raise MeasureError(f"{corner!r} is not a corner ({', '.join(CORNERS)})")
    try:
        text = LIBRARY.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read the kit's library: {error}") from error
    match = re.search(r"^\.lib tt\s*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise MeasureError(f"{LIBRARY} has no section tt")
    cards = []
    swapped = set()
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            name = words[1].strip("\"'")
            for nominal, replacement in CORNERS[corner].items():
                if nominal in name:
                    name = name.replace(nominal, replacement)
                    swapped.add(nominal)
            path = LIBRARY.parent / name
            if not path.is_file():
                raise MeasureError(f"the kit has no {path}")
            cards.append(f".include {path}")
        elif words[0] == ".lib":
            raise MeasureError(f"{LIBRARY}: section tt calls another section, which this reader does not follow")
        else:
            cards.append(line)
    missing = set(CORNERS[corner]) - swapped
    if missing:
        raise MeasureError(f"the kit's section tt includes no {', '.join(sorted(missing))} file for corner {corner}")
    return cards


def deck(drawn, extracted, groups, corner):
    """ngspice deck that prints r_s_X and r_e_X, the schematic's and the extraction's resistance of group X."""
    lines = [f"{drawn.cell}: group resistance, drawn and extracted, at {corner}", *models(corner),
             f".temp {TEMP}", f".option itl1={ITERATIONS}"]
    sources = []
    for tag, netlist in (("s", drawn), ("e", extracted)):
        lines.append(f".subckt {netlist.cell}_{tag} {' '.join(netlist.ports)}")
        lines.extend(netlist.cards)
        lines.append(f".ends {netlist.cell}_{tag}")
        nodes = {"sub": "0"}
        for letter, high, low in groups:
            nodes[high] = f"{tag}_{high}"
            nodes[low] = "0"
            sources.append(f"v{tag}_{letter.lower()} {tag}_{high} 0 dc {DRIVE}")
        for port in netlist.ports:
            if port not in nodes:
                raise MeasureError(f"{netlist.cell}: port {port} is no group's and not sub")
        for port in nodes:
            if port not in netlist.ports:
                raise MeasureError(f"{netlist.cell}: no port {port}")
        lines.append(f"x{tag} {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}_{tag}")
    lines.extend(sources)
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for letter, _, _ in groups:
        for tag in "se":
            name = f"r_{tag}_{letter.lower()}"
            lines.append(f"let {name} = -{DRIVE} / i(v{tag}_{letter.lower()})")
            lines.append(f"print {name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(text, pattern=RESULT):
    """{name: value} of every line of an ngspice run that pattern matches; an error line, a name printed
    twice or a value that is no number fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.match(line):
            raise MeasureError(f"ngspice, line {number}: {line.strip()}")
        match = pattern.match(line.strip())
        if not match:
            continue
        if match.group(1) in found:
            raise MeasureError(f"{match.group(1)} is printed twice")
        try:
            found[match.group(1)] = value(match.group(2))
        except ValueError:
            raise MeasureError(f"ngspice, line {number}: {match.group(1)} is not a number") from None
    return found


def read_results(text, groups):
    """Groups from the printed resistances of a run, which must hold every one once and no error."""
    found = printed(text)
    results = []
    for letter, _, _ in groups:
        pair = []
        for tag in "se":
            name = f"r_{tag}_{letter.lower()}"
            if name not in found:
                raise MeasureError(f"ngspice printed no {name}")
            if not found[name] > 0:
                raise MeasureError(f"{name} is {found[name]}, not a resistance")
            pair.append(found[name])
        results.append(Group(letter, *pair))
    return results


def run(drawn, extracted, groups, corner):
    text = deck(drawn, extracted, groups, corner)
    return read_results(ngspice(text, corner), groups)


def ngspice(deck_text, corner):
    """Output of one batch run of a deck in a folder of its own; a run that exits non-zero fails."""
    with tempfile.TemporaryDirectory(prefix="extracted-") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck_text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise MeasureError(f"ngspice failed at {corner} (exit {result.returncode}): {' / '.join(tail)}")
    return result.stdout + "\n" + result.stderr


def worst(groups):
    """The group furthest from its drawn value either way; the first of equals."""
    if not groups:
        raise MeasureError("no groups")
    return max(groups, key=lambda group: abs(group.excess_pct))


def stage_gain(resistances, outer, inner):
    """1 + (sum of the outer groups) / the inner group, the differential gain of an in-amp across the network."""
    return 1 + sum(resistances[letter] for letter in outer) / resistances[inner]


def parse_gain(text, letters):
    """('A', 'C'), 'B' from 'A+C/B'."""
    top, sep, bottom = text.partition("/")
    outer = tuple(top.split("+"))
    if not sep or not bottom or not all(outer) or any(letter not in letters for letter in (*outer, bottom)):
        raise MeasureError(f"{text!r} is not OUTER+OUTER/INNER of the groups {', '.join(letters)}")
    return outer, bottom


def measure(params, schematic, extraction, corners, jobs=3):
    """{corner: [Group]} of a set, one ngspice run a corner."""
    groups = group_ports(params)
    drawn = read_netlist(schematic, params.name)
    extracted = read_netlist(extraction, params.name)
    for corner in corners:
        models(corner)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {corner: pool.submit(run, drawn, extracted, groups, corner) for corner in corners}
        return {corner: future.result() for corner, future in runs.items()}


def report(name, results, limit, gain=None):
    """Lines of the table, and whether every group is within the limit at every corner."""
    lines = [f"{name}: group resistance between its ports, drawn (schematic) and extracted, {TEMP} C",
             f"{'corner':8} {'group':6} {'drawn_ohm':>12} {'extracted_ohm':>14} {'excess_pct':>11}"]
    passed = True
    for corner, groups in results.items():
        for group in groups:
            lines.append(f"{corner:8} {group.letter:6} {group.drawn:12.3f} {group.extracted:14.3f} "
                         f"{group.excess_pct:11.4f}")
        if gain:
            outer, inner = gain
            drawn = stage_gain({group.letter: group.drawn for group in groups}, outer, inner)
            extracted = stage_gain({group.letter: group.extracted for group in groups}, outer, inner)
            lines.append(f"{corner:8} gain 1 + ({' + '.join(outer)})/{inner}: drawn {drawn:.5f}, "
                         f"extracted {extracted:.5f} ({(extracted / drawn - 1) * 100:+.4f} %)")
        far = worst(groups)
        inside = abs(far.excess_pct) <= limit
        passed = passed and inside
        lines.append(f"{corner:8} worst group {far.letter} {far.excess_pct:+.4f} % against {limit:g} %: "
                     f"{'pass' if inside else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.extracted",
                                     description="Resistance of each group of a resistor array, extracted "
                                                 "against the schematic, at tt and the resistor corners.")
    parser.add_argument("params", type=Path, help="parameter set of the array")
    parser.add_argument("--schematic", type=Path, help="default build/netlist/NAME.spice")
    parser.add_argument("--extracted", type=Path, help="default build/extracted/NAME.spice")
    parser.add_argument("--corners", default=",".join(CORNERS), help=f"default {','.join(CORNERS)}")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest excess of a group in %%")
    parser.add_argument("--gain", help="OUTER+OUTER/INNER, to print 1 + (outer)/inner (A+C/B for the in-amp)")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        letters = [letter for letter, _, _ in group_ports(params)]
        gain = parse_gain(args.gain, letters) if args.gain else None
        schematic = args.schematic or ROOT / "build" / "netlist" / f"{params.name}.spice"
        extraction = args.extracted or ROOT / "build" / "extracted" / f"{params.name}.spice"
        results = measure(params, schematic, extraction, args.corners.split(","), args.jobs)
    except (MeasureError, ParamError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    lines, passed = report(params.name, results, args.limit, gain)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
