"""Wiring capacitance between the nets of an extracted netlist, summed over every node of each net."""

import argparse
import sys
from pathlib import Path

from kiebit.extracted import value as spice_value
from kiebit.measure import MeasureError


def value(word, line):
    try:
        return spice_value(word)
    except ValueError:
        raise MeasureError(f"no capacitance in: {line}") from None


def net_of(node):
    """The net of an extraction node: the part before the first '__' (d1__a_1142_17557n17 is d1)."""
    return node.split("__", 1)[0]


def capacitances(path, cell=None):
    """{(net, net): farads} of every capacitor in one subcircuit, the pair in name order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist at {path}")
    found, inside, seen = {}, cell is None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = cell is None or words[1] == cell
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = cell is None
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"{path}:{number}: a capacitor needs two nodes and a value: {line}")
        first, second = sorted((net_of(words[1]), net_of(words[2])))
        found[first, second] = found.get((first, second), 0.0) + value(words[3], line)
    if cell is not None and not seen:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    return found


def between(table, first, second):
    """Capacitance between two nets; a pair with no capacitor at all fails."""
    key = tuple(sorted((first, second)))
    if key not in table:
        raise MeasureError(f"no capacitance between {first} and {second}")
    return table[key]


def total(table, net):
    """Every capacitance that touches one net."""
    found = [farads for pair, farads in table.items() if net in pair and pair != (net, net)]
    if not found:
        raise MeasureError(f"no capacitance on net {net}")
    return sum(found)


# largest difference of a mirrored pair of nets, in % of the smaller
MIRROR_PCT = 2.0


def mirrored(table, pairs, limit=MIRROR_PCT):
    """(first, second, total of first, total of second, difference in % of the smaller) of each pair,
    and whether every pair is within the limit."""
    rows = []
    for first, second in pairs:
        a, b = total(table, first), total(table, second)
        rows.append((first, second, a, b, round(abs(a - b) / min(a, b) * 100, 9)))
    return rows, all(row[4] <= limit for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+", help="net pairs as A:B, or one net for its total")
    parser.add_argument("--cell", help="subcircuit to read (default: every capacitor in the file)")
    parser.add_argument("--mirrored", action="store_true",
                        help=f"take the pairs as mirrored nets and fail on one more than {MIRROR_PCT:g} %% apart")
    args = parser.parse_args(argv)
    try:
        table = capacitances(args.netlist, args.cell)
        if args.mirrored:
            pairs = [item.split(":", 1) for item in args.nets]
            if any(len(pair) != 2 for pair in pairs):
                raise MeasureError("--mirrored takes pairs of nets as A:B")
            rows, passed = mirrored(table, pairs)
            for first, second, a, b, difference in rows:
                print(f"{first} {a * 1e15:.2f} fF, {second} {b * 1e15:.2f} fF, {difference:.2f} % apart: "
                      f"{'pass' if difference <= MIRROR_PCT else 'FAIL'}")
            return 0 if passed else 1
        for item in args.nets:
            if ":" in item:
                first, second = item.split(":", 1)
                print(f"{first} {second} {between(table, first, second) * 1e15:.4f} fF")
            else:
                print(f"{item} {total(table, item) * 1e15:.4f} fF")
    except MeasureError as error:
        print(f"kiebit.wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
