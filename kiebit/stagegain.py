"""The in-amp network's ratio as the op-amps see it, on the schematic and on the extracted block.

With the supplies at 0 V the op-amps are off, and a small DC voltage between the two output devices'
drains drives the network alone, as the op-amps do. The outputs are read at the block's output ports,
which carry no current, and each side's sense node is the gate of an input device on that junction.
R2, 2R1 and G2 therefore come out as the loop uses them, with the wiring included.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kiebit.extracted import CORNERS, TEMP, models, ngspice, printed
from kiebit.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DRIVE = 0.05
LIMIT_PCT = 0.3
RESULT = re.compile(r"^([se]_(?:outp|outn|current|sense_[pn]_\d+))\s*=\s*(\S+)\s*$")
INPUT_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
OUTPUT_DEVICE = "sky130_fd_pr__pfet_01v8_lvt"


@dataclass(frozen=True)
class Network:
    r2p: float
    r1: float
    r2n: float

    @property
    def gain(self):
        return 1 + (self.r2p + self.r2n) / self.r1


@dataclass(frozen=True)
class Corner:
    name: str
    drawn: Network
    extracted: Network

    @property
    def shift_pct(self):
        return (self.extracted.gain / self.drawn.gain - 1) * 100


def subcircuit(path, cell):
    """Text of one subcircuit, its ports, and every card inside it."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    ports, body, inside, found = None, [], False, 0
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            found += 1
            ports, inside = words[2:], True
        elif inside and words[:1] and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if found != 1:
        raise MeasureError(f"{path} holds {found} subcircuits {cell}, not one")
    if inside:
        raise MeasureError(f"{path}: the subcircuit {cell} has no .ends")
    return ports, body


def device_nodes(body, model, terminal, net):
    """One terminal's node (1 drain, 2 gate) of every extracted device of a model on one net.

    A node belongs to the net named before its '__' (fbp__a_1142_17557n17 is on fbp).
    """
    nodes = []
    for line in body:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == model and words[terminal].split("__")[0] == net:
            nodes.append(words[terminal])
    if not nodes:
        raise MeasureError(f"no {model} has its {'gate' if terminal == 2 else 'drain'} on {net} "
                           f"in the extracted netlist")
    return nodes


def deck(cell, schematic, extracted, outputs, senses, corner):
    """ngspice deck that prints the output and sense voltages and the drive current of both netlists."""
    schematic_ports, _ = subcircuit(schematic, cell)
    extracted_ports, body = subcircuit(extracted, cell)
    if schematic_ports != extracted_ports:
        raise MeasureError(f"the ports differ: schematic {' '.join(schematic_ports)}, "
                           f"extracted {' '.join(extracted_ports)}")
    for port in outputs:
        if port not in schematic_ports:
            raise MeasureError(f"{cell} has no port {port}")
    gates = {side: device_nodes(body, INPUT_DEVICE, 2, net) for side, net in zip("pn", senses)}
    drains = [device_nodes(body, OUTPUT_DEVICE, 1, net)[0] for net in outputs]
    lines = [f"{cell}: network ratio at the sense nodes, drawn and extracted, at {corner}", *models(corner),
             f".temp {TEMP}", f".include {Path(schematic).resolve()}",
             f".subckt {cell}_e {' '.join(extracted_ports + drains)}", *body, f".ends {cell}_e"]

    # the schematic's output ports are its drains; the extracted drains come out as two more ports
    nodes = [f"s_{port}" if port in outputs else "0" for port in schematic_ports]
    lines += [f"xs {' '.join(nodes)} {cell}", f"vs s_{outputs[0]} s_{outputs[1]} dc {DRIVE}",
              f"rs_ground s_{outputs[1]} 0 1e-3"]
    nodes = [f"e_{port}" if port in outputs else "0" for port in extracted_ports] + ["e_drivep", "e_driven"]
    lines += [f"xe {' '.join(nodes)} {cell}_e", f"ve e_drivep e_driven dc {DRIVE}", "re_ground e_driven 0 1e-3"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for tag in "se":
        lines.append(f"let {tag}_outp = v({tag}_{outputs[0]})")
        lines.append(f"let {tag}_outn = v({tag}_{outputs[1]})")
        lines.append(f"let {tag}_current = -i(v{tag})")
        lines += [f"print {tag}_outp", f"print {tag}_outn", f"print {tag}_current"]
    for side, net in zip("pn", senses):
        lines.append(f"let s_sense_{side}_0 = v(xs.{net})")
        lines.append(f"print s_sense_{side}_0")
        for index, gate in enumerate(gates[side]):
            lines.append(f"let e_sense_{side}_{index} = v(xe.{gate.lower()})")
            lines.append(f"print e_sense_{side}_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text):
    """(drawn, extracted) networks from a run's printed voltages and currents."""
    found = printed(text, RESULT)
    networks = []
    for tag in "se":
        for name in ("outp", "outn", "current"):
            if f"{tag}_{name}" not in found:
                raise MeasureError(f"ngspice printed no {tag}_{name}")
        current = found[f"{tag}_current"]
        if not current > 0:
            raise MeasureError(f"the drive current {tag}_current is {current}, not into the network")
        sense = {}
        for side in "pn":
            values = [number for key, number in found.items() if key.startswith(f"{tag}_sense_{side}_")]
            if not values:
                raise MeasureError(f"ngspice printed no {tag}_sense_{side}")
            # the sense routes carry no current, so every gate of one side sits at one voltage
            if max(values) - min(values) > 1e-9:
                raise MeasureError(f"the {side} sense gates differ by {(max(values) - min(values)) * 1e6:.3f} uV")
            sense[side] = values[0]
        high, low = found[f"{tag}_outp"], found[f"{tag}_outn"]
        if not high > sense["p"] > sense["n"] > low:
            raise MeasureError(f"{tag}: the sense voltages {sense['p']} and {sense['n']} are not between "
                               f"the outputs {high} and {low} in order")
        networks.append(Network((high - sense["p"]) / current, (sense["p"] - sense["n"]) / current,
                                (sense["n"] - low) / current))
    return tuple(networks)


def run(cell, schematic, extracted, outputs, senses, corner):
    text = deck(cell, schematic, extracted, outputs, senses, corner)
    return Corner(corner, *read_results(ngspice(text, corner)))


def farthest(corners):
    """The corner whose extracted G2 is furthest from the drawn one either way; the first of equals."""
    if not corners:
        raise MeasureError("no corners")
    return max(corners, key=lambda corner: abs(corner.shift_pct))


def report(corners, limit):
    lines = [f"network at the sense nodes, drawn (schematic) and extracted, {TEMP} C",
             f"{'corner':8} {'R2p_ohm':>20} {'2R1_ohm':>20} {'R2n_ohm':>20} {'G2':>20} {'shift_pct':>10}"]
    for corner in corners:
        drawn, extracted = corner.drawn, corner.extracted
        lines.append(f"{corner.name:8} {drawn.r2p:9.2f} / {extracted.r2p:8.2f} {drawn.r1:9.2f} / {extracted.r1:8.2f} "
                     f"{drawn.r2n:9.2f} / {extracted.r2n:8.2f} {drawn.gain:9.5f} / {extracted.gain:8.5f} "
                     f"{corner.shift_pct:+10.4f}")
    far = farthest(corners)
    passed = abs(far.shift_pct) <= limit
    lines.append(f"largest shift of G2 {far.shift_pct:+.4f} % at {far.name} against {limit:g} %: "
                 f"{'pass' if passed else 'FAIL'}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kiebit.stagegain", description=__doc__.split("\n")[0])
    parser.add_argument("--cell", default="lna_inamp")
    parser.add_argument("--schematic", type=Path, help="default build/netlist/CELL.spice")
    parser.add_argument("--extracted", type=Path, help="default build/extracted/CELL.spice")
    parser.add_argument("--outputs", nargs=2, default=["outp", "outn"], metavar=("P", "N"))
    parser.add_argument("--senses", nargs=2, default=["fbp", "fbn"], metavar=("P", "N"))
    parser.add_argument("--corners", default=",".join(CORNERS), help=f"default {','.join(CORNERS)}")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest shift of G2 in %%")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    schematic = args.schematic or ROOT / "build" / "netlist" / f"{args.cell}.spice"
    extracted = args.extracted or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    names = [name for name in args.corners.split(",") if name]
    try:
        for name in names:
            models(name)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            corners = list(pool.map(lambda name: run(args.cell, schematic, extracted, args.outputs, args.senses, name),
                                    names))
        lines, passed = report(corners, args.limit)
    except MeasureError as error:
        print(f"kiebit.stagegain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
