"""DC current of every primitive pin of the front end at its operating point, against what its sets name."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kiebit.measure import FAILURE, MeasureError, read_point, run_folder
from kiebit.params import ParamError
from kiebit.schematic import BLOCKS, SchematicError, load_sets

ROOT = Path(__file__).resolve().parent.parent
TOP = "lna"
NETLIST = ROOT / "build" / "netlist" / f"{TOP}.spice"
BENCH = ROOT / "benches" / "lna" / "supply.sp"
DECK = ROOT / "benches" / "lna" / "currents.sp"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
RUNS = ROOT / "build" / "signoff" / "lna.sim.currents" / "spec" / "currents"
PINS = "pins.txt"
LOG = "run.log"
RUN_DECK = "run.sp"
DUT = "xdut"
SUFFIX = "_probed"
PLAIN = "_plain"
# nodes of the bench's element lines by their first letter
NODES = {"v": 2, "i": 2, "r": 2, "c": 2, "l": 2, "e": 4, "g": 4}

# a port above this that its set names no current for fails the check
THRESHOLD_MA = 0.05
# Figures and named currents are compared in mA rounded to this many decimals, so that a current read back
# as 1.2340000000000002 meets a set that names 1.234.
DIGITS = 6
# An instance's port currents must add to zero within this share of its largest port current.
# A port left out or probed the wrong way round misses it by far.
KIRCHHOFF_SHARE = 1e-4
KIRCHHOFF_FLOOR_MA = 1e-7
# the probed copy and the front end as it stands must draw the same supply current within this share
SUPPLY_SHARE = 1e-5


class CurrentsError(ValueError):
    """A netlist, bench or run from which the pin currents cannot be read."""


@dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    calls: tuple


@dataclass(frozen=True)
class Instance:
    """A primitive instance, by its path of instance names below the block under test."""

    path: tuple
    cell: str
    ports: tuple

    @property
    def where(self):
        return ".".join(self.path)

    def column(self, port):
        """Name of the wrdata column of the current into one port."""
        *parents, name = self.path
        return f"i(v.{'.'.join((DUT, *parents))}.vpin_{name}_{port})"


@dataclass(frozen=True)
class Figure:
    """Largest current into one port of a set over corners and instances, in mA, and where it was found."""

    cell: str
    port: str
    ma: float
    signed_ma: float
    corner: str
    where: str


# netlist

def statements(text):
    """Statements of a netlist with continuation lines joined, comments and blank lines left out."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CurrentsError("the netlist begins with a continuation line")
            joined[-1] = f"{joined[-1]} {line[1:].strip()}"
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: Subcircuit} of a netlist, each with the (instance, nets, cell) of its X lines."""
    found = {}
    name, ports, calls = None, (), []
    for statement in statements(text):
        tokens = statement.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise CurrentsError(f".subckt {name} has no .ends")
            if len(tokens) < 2:
                raise CurrentsError("a .subckt has no name")
            name = tokens[1].lower()
            if name in found:
                raise CurrentsError(f"subcircuit {name} is defined twice")
            ports = tuple(token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:")
            calls = []
        elif head == ".ends":
            if name is None:
                raise CurrentsError(".ends with no .subckt open")
            found[name] = Subcircuit(ports, tuple(calls))
            name = None
        elif head.startswith("x") and name is not None:
            words = []
            for token in tokens:
                if "=" in token:
                    break
                words.append(token)
            if len(words) < 2:
                raise CurrentsError(f"cannot read {statement!r} in {name}")
            calls.append((words[0], tuple(words[1:-1]), words[-1].lower()))
    if name is not None:
        raise CurrentsError(f".subckt {name} has no .ends")
    return found


def blocks_under(found, top, sets):
    """Block subcircuits from top down, top first, each once."""
    if top not in found:
        raise CurrentsError(f"the netlist has no subcircuit {top}")
    order = [top]
    for block in order:
        for instance, nets, cell in found[block].calls:
            if cell in sets:
                ports = tuple(port.lower() for port in sets[cell].ports)
                if cell not in found:
                    raise CurrentsError(f"{block}: {instance} places {cell}, which the netlist does not define")
                if found[cell].ports != ports:
                    raise CurrentsError(f"{cell} has ports {' '.join(found[cell].ports)} in the netlist, "
                                        f"but {' '.join(ports)} in its set")
            elif cell in found:
                if cell not in order:
                    order.append(cell)
            else:
                raise CurrentsError(f"{block}: {instance} places {cell}, neither a parameter set nor a subcircuit")
            if len(nets) != len(found[cell].ports):
                raise CurrentsError(f"{block}: {instance} wires {len(nets)} nets to {cell}, "
                                    f"which has {len(found[cell].ports)} ports")
    return order


def instances(found, top, sets, path=()):
    """Every primitive instance under top, in netlist order."""
    placed = []
    for instance, _, cell in found[top].calls:
        here = (*path, instance.lower())
        if cell in sets:
            placed.append(Instance(here, cell, found[cell].ports))
        else:
            placed.extend(instances(found, cell, sets, here))
    return placed


def probed_blocks(found, top, sets):
    """Copies of the block subcircuits under new names, with a 0 V source into every primitive port."""
    order = blocks_under(found, top, sets)
    text = []
    for block in reversed(order):
        copy = f"{block}{SUFFIX}"
        if copy in found:
            raise CurrentsError(f"the netlist already defines {copy}")
        nets = set(found[block].ports)
        for _, wired, _ in found[block].calls:
            nets.update(net.lower() for net in wired)
        lines = [f".subckt {copy} {' '.join(found[block].ports)}"]
        for instance, wired, cell in found[block].calls:
            name = instance.lower()
            if cell not in sets:
                lines.append(f"{name} {' '.join(wired)} {cell}{SUFFIX}")
                continue
            pins = []
            for port, net in zip(found[cell].ports, wired):
                pin = f"pin_{name}_{port}"
                if pin in nets:
                    raise CurrentsError(f"{block}: net {pin} is taken, so the probe of {instance} {port} "
                                        "cannot be named")
                lines.append(f"vpin_{name}_{port} {net} {pin} 0")
                pins.append(pin)
            lines.append(f"{name} {' '.join(pins)} {cell}")
        lines.append(f".ends {copy}")
        text.append("\n".join(lines))
    return "\n\n".join(text) + "\n"


# deck

def bench_lines(bench, top):
    """Element lines of a bench deck, between its title line and .control."""
    lines = bench.splitlines()[1:]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(ends) != 1:
        raise CurrentsError(f"the bench has {len(ends)} .control lines, not one")
    kept = [line for line in lines[:ends[0]] if line.strip()]
    duts = [line for line in kept if line.split()[0].lower() == DUT]
    if len(duts) != 1 or duts[0].split()[-1].lower() != top:
        raise CurrentsError(f"the bench places {top} as {DUT} {len(duts)} times, not once")
    return kept


def renamed(line, suffix):
    """A bench line with its element and every net but ground renamed, the cell of an X line kept."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        count = len(words) - 2
    elif kind in NODES:
        count = NODES[kind]
    else:
        raise CurrentsError(f"cannot copy the bench line {line!r}")
    if any("=" in word for word in words[:count + 1]) or len(words) < count + 2:
        raise CurrentsError(f"cannot copy the bench line {line!r}")
    nets = [net if net == "0" else f"{net}{suffix}" for net in words[1:count + 1]]
    return " ".join([f"{words[0]}{suffix}", *nets, *words[count + 1:]])


def deck(netlist, bench, sets, top=TOP):
    """Text of the bench deck that writes the current into every primitive port to pins.txt."""
    sets = {cell.lower(): params for cell, params in sets.items()}
    found = subcircuits(netlist)
    probed = probed_blocks(found, top, sets)
    columns = "\n".join("+ " + " ".join(instance.column(port) for port in instance.ports)
                        for instance in instances(found, top, sets))
    lines = bench_lines(bench, top)
    probed_bench = [f"{DUT} {' '.join(line.split()[1:-1])} {top}{SUFFIX}" if line.split()[0].lower() == DUT
                    else line for line in lines]
    plain_bench = [renamed(line, PLAIN) for line in lines if not line.startswith("*")]
    return (f"currents: DC current into every primitive port of {top} on the supply bench, generated by "
            "python -m kiebit.pincurrents deck from the block netlist and the supply bench\n\n"
            "* block subcircuits of the front end, each primitive port through its own 0 V source,\n"
            "* so that i(vpin_INSTANCE_PORT) is the current into that port\n"
            f"{probed}\n"
            + "\n".join(probed_bench) + "\n\n"
            "* the same bench on the front end as it stands, on sources of its own, so that the two\n"
            "* supply currents can be compared\n"
            + "\n".join(plain_bench) + "\n\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "op\n"
            "let idd_ma = -i(vsupply) * 1e3\n"
            f"let idd_plain_ma = -i(vsupply{PLAIN}) * 1e3\n"
            "print idd_ma\n"
            "print idd_plain_ma\n"
            f"wrdata {PINS}\n{columns}\n"
            ".endc\n\n"
            ".end\n")


# runs

def printed(log, name, path):
    """The one finite value that a log prints as `name = NUMBER`."""
    found = []
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split("=")
        if len(words) != 2 or words[0].strip() != name:
            continue
        try:
            value = float(words[1])
        except ValueError as error:
            raise CurrentsError(f"{path}:{number}: cannot read {line.strip()!r}") from error
        if not math.isfinite(value):
            raise CurrentsError(f"{path}:{number}: {line.strip()} is not finite")
        found.append(value)
    if len(found) != 1:
        raise CurrentsError(f"{path} prints {name} {len(found)} times, not once")
    return found[0]


def read_pins(folder, placed, probed=None):
    """{(path, port): A} of one run folder, from its pins file.

    The log must hold no error, and the probed copy must draw the supply
    current of the front end as it stands. With probed given, the run's deck
    must hold that text, so that a run of an older netlist is not read as this
    one's.
    """
    folder = Path(folder)
    try:
        log = (folder / LOG).read_text()
        if probed is not None:
            run_deck = (folder / RUN_DECK).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentsError(f"cannot read the run in {folder}: {error}") from error
    for number, line in enumerate(log.splitlines(), 1):
        if FAILURE.match(line):
            raise CurrentsError(f"{folder / LOG}:{number}: {line.strip()}")
    # signoff copies the deck without its blank lines, so statements are compared
    if probed is not None and "\n".join(statements(probed)) not in "\n".join(statements(run_deck)):
        raise CurrentsError(f"{folder / RUN_DECK} does not hold the probed subcircuits of this netlist, "
                            "so the run is of another netlist")
    probed_ma = printed(log, "idd_ma", folder / LOG)
    plain_ma = printed(log, "idd_plain_ma", folder / LOG)
    if not abs(probed_ma - plain_ma) <= SUPPLY_SHARE * abs(plain_ma):
        raise CurrentsError(f"{folder / LOG}: the probed copy draws {probed_ma:.6g} mA, the front end "
                            f"{plain_ma:.6g} mA, so the probes moved the operating point")

    columns = [instance.column(port) for instance in placed for port in instance.ports]
    try:
        header = (folder / PINS).read_text().splitlines()[0].split()
        point = read_point(folder / PINS, columns)
    except (OSError, UnicodeDecodeError, IndexError, MeasureError) as error:
        raise CurrentsError(f"cannot read the pin currents in {folder}: {error}") from error
    twice = sorted({name for name in header if header.count(name) > 1})
    if twice:
        raise CurrentsError(f"{folder / PINS} names {', '.join(twice)} twice")
    return {(instance.path, port): point[instance.column(port)] for instance in placed for port in instance.ports}


def kirchhoff(currents, placed, corner):
    """Faults of instances whose port currents do not add to zero."""
    faults = []
    for instance in placed:
        values = [currents[instance.path, port] * 1e3 for port in instance.ports]
        total = sum(values)
        allowed = KIRCHHOFF_SHARE * max(abs(value) for value in values) + KIRCHHOFF_FLOOR_MA
        if abs(total) > allowed:
            faults.append(f"{instance.cell} {instance.where}: the port currents add to {total:+.6g} mA "
                          f"at {corner}, more than {allowed:.3g} mA off zero")
    return faults


def largest(runs, placed):
    """{(cell, port): Figure} over every corner of runs ({corner: currents}) and every instance of a set.

    A later corner or instance takes the place of the one found only with a
    strictly larger current.
    """
    figures = {}
    for corner, currents in runs.items():
        for instance in placed:
            for port in instance.ports:
                signed = currents[instance.path, port] * 1e3
                ma = round(abs(signed), DIGITS)
                key = (instance.cell, port)
                if key not in figures or ma > figures[key].ma:
                    figures[key] = Figure(instance.cell, port, ma, signed, corner, instance.where)
    return figures


def judge(figures, sets, threshold=THRESHOLD_MA):
    """Faults of ports whose set names less than the figure, or nothing for a port past the threshold."""
    faults = []
    placed = {cell for cell, _ in figures}
    for cell in sorted(set(sets) - placed):
        faults.append(f"{cell}: the set has no instance in the netlist, so its currents are not checked")
    for (cell, port), figure in figures.items():
        named = dict(sets[cell].currents).get(port)
        if named is None:
            if figure.ma > threshold:
                faults.append(f"{cell} {port}: {figure.ma:.4f} mA at {figure.corner} ({figure.where}), "
                              f"but the set names no current for it")
        elif round(named, DIGITS) < figure.ma:
            faults.append(f"{cell} {port}: the set names {named:.4f} mA, below {figure.ma:.4f} mA "
                          f"at {figure.corner} ({figure.where})")
    return faults


def corners_of(limits):
    """Corner names of a limits file, in its order."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CurrentsError(f"cannot read {limits}: {error}") from error
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise CurrentsError(f"{limits} has no [[corner]]")
    names = []
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        if not isinstance(name, str) or not name or name in names:
            raise CurrentsError(f"{limits}: corner name {name!r} is missing, empty or repeated")
        names.append(name)
    return names


def survey(netlist, sets, runs, corners, threshold=THRESHOLD_MA, top=TOP):
    """(figures, faults) of the runs of every corner: the largest current of each set's port, and what fails."""
    sets = {cell.lower(): params for cell, params in sets.items()}
    found = subcircuits(netlist)
    probed = probed_blocks(found, top, sets)
    placed = instances(found, top, sets)
    read, faults = {}, []
    for corner in corners:
        read[corner] = read_pins(Path(runs) / corner, placed, probed)
        faults += kirchhoff(read[corner], placed, corner)
    figures = largest(read, placed)
    return figures, faults + judge(figures, sets, threshold)


def load_all_sets(folders=None):
    """{cell: set} of the set folders given, by default those of every block of the front end."""
    if folders is None:
        folders = [ROOT / folder for _, folder, _ in BLOCKS.values()]
    sets = {}
    for folder in folders:
        for cell, params in load_sets(folder).items():
            if cell.lower() in sets:
                raise CurrentsError(f"{cell} is a set of two folders")
            sets[cell.lower()] = params
    return sets


def table(figures, sets):
    lines = [f"{'set':<16}{'port':<6}{'mA in':>9}  {'named':>7}  {'corner':<15}instance"]
    # a stable sort keeps each set's ports in netlist order
    for figure in sorted(figures.values(), key=lambda figure: figure.cell):
        named = dict(sets[figure.cell].currents).get(figure.port)
        lines.append(f"{figure.cell:<16}{figure.port:<6}{figure.signed_ma if figure.ma else 0.0:>+9.4f}  "
                     f"{'' if named is None else f'{named:.4f}':>7}  {figure.corner:<15}{figure.where}")
    return "\n".join(lines)


# command line

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CurrentsError(f"cannot read {path}: {error}") from error


def post(folder):
    """Largest pin current of one run folder in mA, once its pins file reads cleanly."""
    path = Path(folder) / PINS
    try:
        header = path.read_text().splitlines()[0].split()
    except (OSError, UnicodeDecodeError, IndexError) as error:
        raise CurrentsError(f"cannot read {path}: {error}") from error
    columns = [name for name in header if name.startswith("i(v.")]
    if not columns:
        raise CurrentsError(f"{path} holds no pin current")
    try:
        point = read_point(path, columns)
    except MeasureError as error:
        raise CurrentsError(str(error)) from error
    return max(abs(value) for value in point.values()) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.pincurrents", description="DC currents of the "
                                     "front end's primitive pins at its operating point")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the bench deck of the probed block copies")
    write.add_argument("--bench", type=Path, default=BENCH, help="bench whose conditions the deck takes")
    write.add_argument("--out", type=Path, default=DECK)
    after = commands.add_parser("post", help="largest pin current of one run, as signoff's post")
    after.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    show = commands.add_parser("table", help="largest current of each port of each set over the corners")
    check = commands.add_parser("check", help="the table, and a failure for each port whose set names too little")
    check.add_argument("--threshold", type=float, default=THRESHOLD_MA, metavar="MA",
                       help=f"largest current that a port may carry with no named current (default {THRESHOLD_MA})")
    for command in (write, show, check):
        command.add_argument("--netlist", type=Path, default=NETLIST)
        command.add_argument("--sets", type=Path, nargs="+", help="folders of the parameter sets "
                             "(default: those of the front end's blocks)")
    for command in (show, check):
        command.add_argument("--runs", type=Path, default=RUNS, help="folder of the corner folders")
        command.add_argument("--limits", type=Path, default=LIMITS, help="file whose [[corner]]s must all be run")
    args = parser.parse_args(argv)

    try:
        if args.command == "post":
            folder = run_folder(args.dir, "pincurrents")
            if folder is None:
                return 2
            print(f"pin_ma_max = {post(folder):.6g}")
            return 0
        sets = load_all_sets(args.sets)
        netlist = read_text(args.netlist)
        if args.command == "deck":
            text = deck(netlist, read_text(args.bench), sets)
            args.out.write_text(text)
            print(f"wrote {args.out}")
            return 0
        figures, faults = survey(netlist, sets, args.runs, corners_of(args.limits),
                                 getattr(args, "threshold", THRESHOLD_MA))
    except (CurrentsError, ParamError, SchematicError) as error:
        print(f"pincurrents: {error}", file=sys.stderr)
        return 1

    print(table(figures, sets))
    if args.command == "table":
        return 0
    for fault in faults:
        print(f"FAIL {fault}")
    print(f"{len(faults)} fault{'' if len(faults) == 1 else 's'} over {len(figures)} ports")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
