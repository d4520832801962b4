"""Block netlists: a template wired from the parameter sets of its primitive instances.

Each block has a folder of parameter sets and a template. The netlist file of a
block holds the subcircuit of every primitive it uses, then those of the
blocks it instantiates, then its own, so that the file stands alone. A netlist
is audited before it is written, and one with a fault is not written.
"""

import argparse
import re
import sys
from pathlib import Path

import jinja2

from kiebit.build import PRIMITIVES
from kiebit.netlist import environment, render
from kiebit.params import CapArrayParams, ParamError, load
from kiebit.params.common import DEVICES
from kiebit.params.pnparray import UNITS as PNP_UNITS
from kiebit.params.resarray import WIDTHS

ROOT = Path(__file__).resolve().parent.parent

# block: template, folder of its primitive sets, blocks it instantiates
BLOCKS = {
    "lna_opamp": ("opamp.spice.j2", "blocks/lna/opamp", ()),
    "lna_inamp": ("inamp.spice.j2", "blocks/lna/inamp", ("lna_opamp",)),
    "lna": ("lna.spice.j2", "blocks/lna/top", ("lna_inamp",)),
}


# kit devices that a primitive subcircuit may place, as its template names them
KIT_DEVICES = frozenset(name.lower() for name in (
    [f"sky130_fd_pr__{device}" for device in DEVICES]
    + [f"sky130_fd_pr__res_high_po_{w:.2f}".replace(".", "p") for w in WIDTHS]
    + [CapArrayParams.model]
    + [f"sky130_fd_pr__pnp_05v5_{unit}" for unit, refusal in PNP_UNITS.items() if not refusal]))

# Inline comments and expressions are not read, so a statement with any other
# character is reported rather than guessed at.
READABLE = re.compile(r"[\w.=+\-:/\[\]<>]+(\s+[\w.=+\-:/\[\]<>]+)*")


class SchematicError(ValueError):
    """A block whose sets, wiring or template cannot make a netlist."""


def wire(params, **nets):
    """The nets of an instance in the order of the primitive's ports, each port wired exactly once."""
    ports = list(params.ports)
    unknown = sorted(set(nets) - set(ports))
    if unknown:
        raise SchematicError(f"{params.name}: {', '.join(unknown)} is not a port (ports {' '.join(ports)})")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SchematicError(f"{params.name}: port {', '.join(missing)} is not wired")
    return " ".join(nets[port] for port in ports)


def load_sets(folder):
    """{cell name: parameter set} of every set in a folder."""
    folder = Path(folder)
    sets = {}
    for path in sorted(folder.glob("*.toml")):
        params = load(path)
        if params.name in sets:
            raise SchematicError(f"{folder}: cell {params.name} is set twice")
        if params.name != path.stem:
            raise SchematicError(f"{path}: cell {params.name} does not match the file name")
        sets[params.name] = params
    if not sets:
        raise SchematicError(f"{folder}: no parameter sets")
    return sets


def primitive_netlist(params):
    return render(PRIMITIVES[type(params).__name__][0], params)


def block_netlist(name, root=ROOT, done=None):
    """Netlist text of a block and everything below it; done collects the subcircuits already written."""
    if name not in BLOCKS:
        raise SchematicError(f"{name} is not a block ({', '.join(BLOCKS)})")
    done = set() if done is None else done
    template, folder, children = BLOCKS[name]
    sets = load_sets(Path(root) / folder)

    parts = []
    for cell, params in sets.items():
        if cell in done:
            raise SchematicError(f"{cell} is a cell of two blocks")
        done.add(cell)
        parts.append(primitive_netlist(params))
    for child in children:
        if child not in done:
            parts.append(block_netlist(child, root, done))
    env = environment()
    env.globals["wire"] = wire
    try:
        parts.append(env.get_template(template).render(sets=sets, name=name))
    except jinja2.UndefinedError as error:
        raise SchematicError(f"{name}: {error}") from error
    done.add(name)
    return "".join(parts)


def primitive_cells(name, root=ROOT):
    """Cell names of the primitive sets of a block and of the blocks below it."""
    if name not in BLOCKS:
        raise SchematicError(f"{name} is not a block ({', '.join(BLOCKS)})")
    _, folder, children = BLOCKS[name]
    cells = set(load_sets(Path(root) / folder))
    for child in children:
        cells |= primitive_cells(child, root)
    return cells


def _statements(text):
    """(first line, text) of every statement with its continuation lines joined, and the faults met."""
    statements, faults = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                faults.append(f"line {number}, outside any subcircuit: continuation line with no statement before it")
            else:
                start, joined = statements[-1]
                statements[-1] = (start, f"{joined} {line[1:].strip()}")
            continue
        statements.append((number, line))
    return statements, faults


def _instance(statement):
    """(nodes, subcircuit, {parameter: value}) of an X line, or None if it cannot be read."""
    tokens = statement.split()[1:]
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    names = [token for token in tokens[:first] if token.lower() != "params:"]
    if not names:
        return None
    parameters = {}
    for token in tokens[first:]:
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            return None
        parameters[key.lower()] = value
    return names[:-1], names[-1], parameters


def audit(text, primitives):
    """Faults of a block netlist, each naming its line and subcircuit (none for a good netlist).

    Every element must be an X instance inside a .subckt. A primitive subcircuit
    places kit devices only, and a block subcircuit calls only subcircuits of the
    same file, none of them with m=.
    """
    if not isinstance(text, str):
        return [f"the netlist is {type(text).__name__}, not text"]
    primitives = {cell.lower() for cell in primitives}
    statements, faults = _statements(text)

    # subcircuits and their instances
    defined = {}
    instances = []
    current = None
    for number, statement in statements:
        where = f"line {number}, {current[0] if current else 'outside any subcircuit'}"
        head = statement.split()[0].lower()
        if head.startswith(".") and head not in (".subckt", ".ends"):
            faults.append(f"{where}: {statement.split()[0]} is not allowed in a block netlist "
                          "(only .subckt and .ends)")
            continue
        if not READABLE.fullmatch(statement):
            faults.append(f"{where}: cannot read {statement!r}")
            continue
        statement = re.sub(r"\s*=\s*", "=", statement)
        tokens = statement.split()
        if head == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            if len(tokens) < 2 or "=" in tokens[1]:
                faults.append(f"{where}: .subckt has no name")
                continue
            if current:
                faults.append(f"line {current[1]}, {current[0]}: .subckt has no .ends before "
                              f".subckt {tokens[1]} at line {number}")
            cell = tokens[1]
            if cell.lower() in defined:
                faults.append(f"line {number}, {cell}: subcircuit defined twice "
                              f"(first at line {defined[cell.lower()][0]})")
            else:
                defined[cell.lower()] = (number, len(ports))
            current = (cell, number)
        elif head == ".ends":
            if not current:
                faults.append(f"{where}: .ends with no .subckt open")
            elif len(tokens) > 1 and tokens[1].lower() != current[0].lower():
                faults.append(f"{where}: .ends {tokens[1]} closes {current[0]}")
            current = None
        elif not head[0].isalpha():
            faults.append(f"{where}: cannot read {statement!r}")
        elif not current:
            faults.append(f"{where}: element {tokens[0]} must lie inside a .subckt")
        elif head[0] != "x":
            faults.append(f"{where}: {tokens[0]} is an ideal or loose element "
                          f"({head[0].upper()}), not a subcircuit instance")
        else:
            instance = _instance(statement)
            if instance is None:
                faults.append(f"{where}: cannot read {statement!r}")
            else:
                instances.append((where, current[0].lower(), tokens[0], *instance))
    if current:
        faults.append(f"line {current[1]}, {current[0]}: .subckt has no .ends")
    if not defined:
        faults.append("the netlist defines no subcircuit")

    # what each instance calls
    for where, parent, element, nodes, cell, parameters in instances:
        called = cell.lower()
        if parent in primitives:
            if called not in KIT_DEVICES:
                faults.append(f"{where}: {element} places {cell}, "
                              "which is not one of the kit devices a primitive may place")
        elif called in KIT_DEVICES:
            faults.append(f"{where}: {element} places kit device {cell} directly in a block, outside a primitive")
        elif called not in defined:
            faults.append(f"{where}: {element} calls {cell}, which is not defined in the file")
        elif len(nodes) != defined[called][1]:
            faults.append(f"{where}: {element} wires {len(nodes)} nets to {cell}, "
                          f"which has {defined[called][1]} ports")
        if called in defined and "m" in parameters:
            faults.append(f"{where}: {element} has m={parameters['m']} on subcircuit {cell} "
                          "(repeat the instance instead)")
    return faults


def write(name, out):
    """Write a block's netlist after its audit; a netlist with a fault is not written."""
    path = Path(out) / "netlist" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {name}: generated by kiebit.schematic from {BLOCKS[name][1]} and templates/{BLOCKS[name][0]}\n"
    text += block_netlist(name)
    faults = audit(text, primitive_cells(name))
    if faults:
        path.unlink(missing_ok=True)
        raise SchematicError(f"{name}: {len(faults)} fault{'s' if len(faults) > 1 else ''} in the netlist\n  "
                             + "\n  ".join(faults))
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.schematic")
    parser.add_argument("blocks", nargs="*", help=f"blocks to write (default: {' '.join(BLOCKS)})")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    args = parser.parse_args(argv)
    try:
        for name in args.blocks or BLOCKS:
            print(f"wrote {write(name, args.out)}")
    except (ParamError, SchematicError) as error:
        print(f"kiebit.schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
