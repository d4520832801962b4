"""Op-amp and in-amp stage study: loops, gain, noise, current and headroom at every corner."""

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kiebit import blocks
from kiebit.analysis.spice import SpiceError
from kiebit.analysis.spice import run as run_figures
from kiebit.headroom import check_headroom
from kiebit.loop import measure_loop
from kiebit.measure import MeasureError
from kiebit.netlist import environment
from kiebit.schematic import load_sets

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# bench values: stage-1 coupling, load, bias currents, and the noise bench's feedback
LOAD = 1e-12
CC = 10e-12
RB = 2e6
# current of one bias unit; each op-amp's diode takes opamp_bias.reference units
UNIT_BIAS = 10e-6
R2 = 1155
R1 = 300

BLOCK = ROOT / "blocks" / "lna" / "lna.toml"
FOLLOWER_CORNERS = ("ss_hot", "ff_cold", "ss_rlo_hot", "ss_cold_rhigh")
NOISE_TEMPERATURE = 85

FIGURES = {
    "stage": ("vos_mv", "vcm2", "vtail", "iout_ua", "cgg_ff", "g2_1m", "g2_re", "cin_ff", "cin_divider_ff"),
    "cm": ("vos_cm_mv",),
    "dm": ("vos_dm_mv",),
    "open": ("idd_ua", "gm1_ms", "rz_ohm", "r2_ohm", "gbw_mhz", "a0_db", "a_1m", "gbw_unloaded_mhz", "cc_pf",
             "cgg_ac_ff", "gm3", "gm6", "c_mirror", "c_first", "c_out", "c_gate"),
    "noise": ("noise_at_hz", "vn_1m_nv"),
}



@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    full: bool = True

    @property
    def rescap(self):
        return "res_typical__cap_typical" if self.res == "typical" else f"res_{self.res}__cap_{self.res}"

    @property
    def parameters(self):
        return "nom" if self.res == "typical" else self.res


def lock_corners(path=LIMITS):
    corners = []
    for row in tomllib.loads(Path(path).read_text())["corner"]:
        res = row.get("res", "typical")
        if row.get("cap", res) != res:
            raise SystemExit(f"{row['name']}: res {res} and cap {row.get('cap')} differ, which the study cannot pair")
        corners.append(Corner(row["name"], row["process"], row["vdd"], row["temp"], res))
    return corners


def corners():
    """The lock's corners, ss with res low at both ends, and the sf and fs crossings for headroom."""
    found = lock_corners()
    found += [Corner("ss_rlo_cold", "ss", 1.62, -40, "low"), Corner("ss_rlo_hot", "ss", 1.62, 85, "low")]
    for process in ("sf", "fs"):
        for temp, label in ((-40, "cold"), (85, "hot")):
            for vdd, end in ((1.62, "low"), (1.98, "high")):
                found.append(Corner(f"{process}_{label}_{end}", process, vdd, temp, full=False))
    return found


def corner_library(corner):
    """A .lib section of the kit's own includes that pairs the corner's devices with its passives."""
    parts = [f".lib {corner.name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{corner.process}.spice",
             f".include {KIT}/continuous/parameters_res_{corner.parameters}.spice",
             f".include {KIT}/continuous/parameters_cap_{corner.parameters}.spice"]
    parts += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f".include {KIT}/corners/{corner.process}.spice",
              f".include {KIT}/corners/{corner.process}/specialized_cells.spice",
              f".include {KIT}/rescap/{corner.rescap}.spice",
              f".include {KIT}/rescap/{corner.rescap}__lin.spice",
              f".endl {corner.name}"]
    for line in parts:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SystemExit(f"the kit has no {line.split()[1]}")
    return "\n".join(parts) + "\n"


OPAMP = "lna_opamp"
REPLICA = "inamp_replica"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet")

# working nets of each group of the op-amp: model, gate, drain, source and body
RULES = {"pair_a": ("sky130_fd_pr__nfet_01v8_lvt", "inm", "d1", "tail", "vss"),
         "pair_b": ("sky130_fd_pr__nfet_01v8_lvt", "inp", "d2", "tail", "vss"),
         "load_r": ("sky130_fd_pr__pfet_01v8_lvt", "d1", "d1", "vdd", "vdd"),
         "load_a": ("sky130_fd_pr__pfet_01v8_lvt", "d1", "d2", "vdd", "vdd"),
         "out": ("sky130_fd_pr__pfet_01v8_lvt", "d2", "out", "vdd", "vdd"),
         "bias_r": ("sky130_fd_pr__nfet_01v8", "ibias", "ibias", "vss", "vss"),
         "tail": ("sky130_fd_pr__nfet_01v8", "ibias", "tail", "vss", "vss"),
         "sink": ("sky130_fd_pr__nfet_01v8", "ibias", "out", "vss", "vss")}


@dataclass(frozen=True)
class Cell:
    ports: tuple
    cards: tuple


@dataclass(frozen=True)
class Device:
    """A working MOSFET. Extraction may netlist a finger source first, which makes it swapped:
    ngspice then gives its vds negative, its vgs from the drain and its drain junction as capbs."""

    name: str
    model: str
    group: str = None
    swapped: bool = False

    @property
    def vector(self):
        return f"m.{self.name}.m{self.model}"

    @property
    def drain_cap(self):
        return "capbs" if self.swapped else "capbd"


def statements(text):
    """Cards of a netlist in lower case, continuation lines joined and comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SystemExit(f"a continuation with no card before it: {line!r}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuits(text):
    """{subcircuit: Cell} of a netlist, each X card as (instance, nodes, model)."""
    ports, cards, current = {}, {}, None
    for card in statements(text):
        words = card.split()
        if words[0] == ".subckt":
            current = words[1]
            if current in ports:
                raise SystemExit(f"the netlist holds the subcircuit {current} twice")
            ports[current] = tuple(word for word in words[2:] if "=" not in word)
            cards[current] = []
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            cards[current].append((words[0], tuple(positional[:-1]), positional[-1]))
    return {cell: Cell(ports[cell], tuple(cards[cell])) for cell in ports}


def flatten(cells, cell, path="", nets=None):
    """(path, model, nodes) of every MOSFET below cell, each node named as in cell itself."""
    nets = nets or {}
    found = []
    for instance, nodes, model in cells[cell].cards:
        nodes = tuple(nets.get(node, f"{path}{node}") for node in nodes)
        if model in cells:
            ports = cells[model].ports
            if len(ports) != len(nodes):
                raise SystemExit(f"{path}{instance} has {len(nodes)} nodes and {model} {len(ports)} ports")
            found += flatten(cells, model, f"{path}{instance}.", dict(zip(ports, nodes)))
        elif MOSFET.match(model):
            if len(nodes) != 4:
                raise SystemExit(f"{path}{instance} is a {model} on {len(nodes)} nodes")
            found.append((f"{path}{instance}", model, nodes))
        elif not model.startswith("sky130_fd_pr__"):
            raise SystemExit(f"{path}{instance} is an instance of {model}, which the netlist does not hold")
    return found


def net(node):
    """Net of a node; an RC-extracted node carries its net's name ahead of the first double underscore."""
    return node.split("__")[0]


def classify(fingers):
    """Every working MOSFET of the op-amp in its group, placed by model and nets; dummies are left out."""
    placed = []
    for path, model, nodes in fingers:
        drain, gate, source, body = (net(node) for node in nodes)
        if drain == gate == source == body:
            continue
        for group, (kind, *terminals) in RULES.items():
            working_gate, working_drain, working_source, working_body = terminals
            if (model, gate, body) == (kind, working_gate, working_body) and \
                    {drain, source} == {working_drain, working_source}:
                placed.append(Device(path, model, group, drain != working_drain))
                break
        else:
            raise SystemExit(f"{path} ({model}, drain {drain}, gate {gate}, source {source}, body {body}) "
                             "fits no group of the op-amp")
    empty = [group for group in RULES if not any(device.group == group for device in placed)]
    if empty:
        raise SystemExit(f"the op-amp has no {', '.join(empty)}")
    return placed


def mosfets(text, top="lna_inamp", prefix="xs"):
    """Every working MOSFET below an instance of top, with its group within the op-amp or the replica."""
    cells = subcircuits(text)
    if top not in cells:
        raise SystemExit(f"the netlist has no subcircuit {top}")
    opamp = classify(flatten(cells, OPAMP)) if OPAMP in cells else None
    found = []

    def walk(cell, path):
        if cell == OPAMP:
            found.extend(Device(f"{path}.{device.name}", device.model, device.group, device.swapped)
                         for device in opamp)
            return
        for instance, nodes, model in cells[cell].cards:
            if model in cells:
                walk(model, f"{path}.{instance}")
            elif MOSFET.match(model) and len(set(nodes)) > 1:
                found.append(Device(f"{path}.{instance}", model, "replica" if cell == REPLICA else None))
    walk(top, prefix)
    return found


def spans(lines, cell):
    """(header, body, end, ports) line numbers of every subcircuit cell among the lines of a netlist."""
    found = []
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] != [".subckt", cell]:
            continue
        ports = words[2:]
        body = number + 1
        while body < len(lines) and lines[body].lstrip().startswith("+"):
            ports += lines[body].lower().lstrip()[1:].split()
            body += 1
        end = body
        while end < len(lines) and lines[end].lower().split()[:1] != [".ends"]:
            end += 1
        if end == len(lines):
            raise SystemExit(f"the subcircuit {cell} has no .ends")
        found.append((number, body, end, [port for port in ports if "=" not in port]))
    return found


def replace_opamp(schematic, extracted, source="the extracted netlist"):
    """The schematic netlist with the op-amp's subcircuit taken from an extracted netlist."""
    lines, theirs = schematic.splitlines(), extracted.splitlines()
    own, other = spans(lines, OPAMP), spans(theirs, OPAMP)
    if len(own) != 1:
        raise SystemExit(f"the schematic netlist holds {len(own)} subcircuits {OPAMP}, not one")
    if len(other) != 1:
        raise SystemExit(f"{source} holds {len(other)} subcircuits {OPAMP}, not one")
    (header, _, end, ports), (start, body, last, extracted_ports) = own[0], other[0]
    if sorted(ports) != sorted(extracted_ports):
        raise SystemExit(f"{source} gives {OPAMP} the ports {' '.join(extracted_ports)}, not {' '.join(ports)}")
    # a cell of the extracted netlist would otherwise resolve to the schematic's cell of that name
    cells = [card for card in subcircuits("\n".join(theirs[start:last + 1]))[OPAMP].cards
             if not card[2].startswith("sky130_fd_pr__")]
    if cells:
        raise SystemExit(f"{source} is not flat: {', '.join(f'{name} calls {model}' for name, _, model in cells)}")

    # the header takes the schematic's port order, as the instances connect by position
    replaced = [f"* {OPAMP}: extracted, from {source}", f".subckt {OPAMP} {' '.join(ports)}",
                *theirs[body:last], f".ends {OPAMP}"]
    return "\n".join(lines[:header] + replaced + lines[end + 1:]) + "\n"


def opamp_netlist(schematic, extracted, folder):
    """Writes the schematic netlist with the extracted op-amp in place of its own into folder."""
    for path in (schematic, extracted):
        if not Path(path).is_file():
            raise SystemExit(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / Path(schematic).name
    target.write_text(replace_opamp(Path(schematic).read_text(), Path(extracted).read_text(), str(extracted)))
    return target.resolve()


def tail_node(text):
    """A node of the op-amp on its tail net, the net's own name where the netlist has it."""
    nodes = sorted({node for _, _, names in flatten(subcircuits(text), OPAMP) for node in names if net(node) == "tail"})
    if not nodes:
        raise SystemExit("no transistor of the op-amp is on its tail")
    return "tail" if "tail" in nodes else nodes[0]


# (key, name, instance) of every transistor group of the first op-amp and of the replica
GROUPS = (("pair_a", "input pair, inverting side", "xs.xampp"), ("pair_b", "input pair, non-inverting side", "xs.xampp"),
          ("load_r", "mirror load, diode", "xs.xampp"), ("load_a", "mirror load, output", "xs.xampp"),
          ("out", "output device", "xs.xampp"), ("bias_r", "bias diode", "xs.xampp"), ("tail", "tail", "xs.xampp"),
          ("sink", "output sink", "xs.xampp"), ("replica", "vcm2 replica", "xs.xreplica"))


def group_fingers(devices, group, instance="xs.xampp"):
    fingers = [device for device in devices if device.group == group and device.name.startswith(instance + ".")]
    if not fingers:
        raise SystemExit(f"no transistor of {instance} is in the group {group}")
    return fingers


def operating_table(path, devices):
    """Markdown table of each group at one finger's voltages, with the group's current and gm, from a stage run."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "point":
            values.setdefault(words[1], {})[words[2]] = float(words[3])
    lines = ["| group | fingers | current (uA) | vgs (V) | vds (V) | vdsat (V) | gm (mS) | gm/id (1/V) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for key, name, instance in GROUPS:
        point = values.get(key)
        if not point or set(point) != {"id", "vgs", "vds", "vdsat", "gm"}:
            raise MeasureError(f"{path} has no complete operating point of {name}")
        fingers = group_fingers(devices, key, instance)
        vgs, vds = point["vgs"], point["vds"]
        # ngspice reads a swapped finger's voltages from its working drain
        if fingers[0].swapped:
            vgs, vds = vgs - vds, -vds
        count = len(fingers)
        lines.append(f"| {name} | {count} | {1e6 * count * point['id']:.1f} | {vgs:.3f} | {vds:.3f} "
                     f"| {point['vdsat']:.3f} | {1e3 * count * point['gm']:.3f} | {point['gm'] / point['id']:.1f} |")
    return "\n".join(lines)


def deck(corner, bench, netlist, library):
    text = netlist.read_text()
    devices = mosfets(text)
    amplifier = [device for device in devices if device.name.startswith("xs.xampp.")]
    unloaded = mosfets(text, OPAMP, "xau")
    inamp = load_sets(ROOT / "blocks/lna/inamp")
    replica = inamp["inamp_replica"]
    opamp = load_sets(ROOT / "blocks/lna/opamp")
    ibias = opamp["opamp_bias"].reference * UNIT_BIAS
    tail = opamp["opamp_bias"].ratio("A") * ibias
    # the replica carries the pair's current per finger
    pair = opamp["opamp_pair"]
    irep = tail / 2 / (pair.multiplicity * pair.fingers) * 2 * replica.multiplicity * replica.fingers
    template = environment().from_string((HERE / "opamp.sp.j2").read_text())

    # small-signal sums of the lone op-amp for the hand estimate of the follower margin
    def pick(group, quantity):
        return [(device.vector, device.drain_cap if quantity == "drain" else quantity)
                for device in unloaded if device.group == group]
    sums = [("gm3", pick("load_r", "gm")), ("gm6", pick("out", "gm")),
            ("c_mirror", pick("load_r", "cgg") + pick("load_a", "cgg") + pick("load_r", "drain") + pick("pair_a", "drain")),
            ("c_first", pick("load_a", "drain") + pick("pair_b", "drain") + pick("out", "cgg")),
            ("c_out", pick("out", "drain") + pick("sink", "drain")),
            ("c_gate", pick("pair_a", "cgg"))]

    # one finger of each group of the first op-amp and the replica, for the operating-point table
    points = [(key, group_fingers(devices, key, instance)[0].vector) for key, _, instance in GROUPS]
    return template.render(
        corner=corner, bench=bench, library=library, netlist=netlist, full=corner.full, devices=devices,
        points=points, tail_node=tail_node(text),
        output_devices=[device.vector for device in amplifier if device.group == "out"],
        input_devices=[device.vector for device in amplifier if device.group == "pair_b"],
        unloaded_input_devices=[device.vector for device in unloaded if device.group == "pair_b"], sums=sums,
        ibias=ibias, irep=irep, load=LOAD, cc=CC, rb=RB, r1=R1, r2=R2)


def benches(corner):
    return ("stage", "cm", "dm", "open", "noise") if corner.full else ("stage",)


def run_bench(corner, bench, folder, netlist):
    """Figures of one bench at one corner; a failed run or measurement raises."""
    folder = folder / corner.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "corner.lib"
    library.write_text(corner_library(corner))
    text = deck(corner, bench, netlist, library)
    names = FIGURES[bench] if corner.full else FIGURES[bench][:5]
    figures = run_figures(text, folder, names)
    if bench == "stage":
        devices = mosfets(netlist.read_text())
        headroom = check_headroom(folder / "deck.out", [device.name for device in devices],
                                  swapped={device.name for device in devices if device.swapped})
        figures["headroom_mv"] = 1e3 * headroom.worst[1]
        figures["headroom_device"] = headroom.worst[0]
    elif bench in ("cm", "dm"):
        loop = measure_loop(folder / "loop.txt", bench)
        name = "follower" if bench == "cm" else "differential"
        figures[f"pm_{name}"] = loop.margin
        figures[f"fc_{name}_mhz"] = loop.crossover / 1e6
        if bench == "dm":
            figures["t_1m"] = loop.gain_at
            figures["t_1m_deg"] = loop.phase_at
    elif bench == "noise" and abs(figures["noise_at_hz"] - 1e6) > 1:
        raise MeasureError(f"the noise point is at {figures['noise_at_hz']} Hz, not 1 MHz")
    return figures


def run(jobs, folder, netlist, workers):
    """{corner: figures} of every (corner, bench); a corner with a failed bench carries its error."""
    def one(job):
        corner, bench = job
        try:
            return corner, run_bench(corner, bench, folder, netlist)
        except (SpiceError, MeasureError) as error:
            return corner, {"error": f"{bench}: {error}"}

    results = {}
    with ThreadPoolExecutor(workers) as pool:
        for corner, figures in pool.map(one, jobs):
            results.setdefault(corner, {}).update(figures)
    return results


def margin_estimate(figures):
    """Follower margin from the pole and zero positions of the lone op-amp's operating point.

    fu is gm1/(2 pi Cc). The second pole and the nulling zero are the usual
    two-stage results, the third pole is Rz on the first stage's node, the
    mirror gives a pole and a zero at twice it, and R2 makes a pole on half
    the input device's gate capacitance.
    """
    gm1, gm3, gm6 = figures["gm1_ms"] * 1e-3, figures["gm3"], figures["gm6"]
    cc, rz, r2 = figures["cc_pf"] * 1e-12, figures["rz_ohm"], figures["r2_ohm"]
    first, out = figures["c_first"], LOAD + figures["c_out"]
    unity = gm1 / (2 * math.pi * cc)
    poles = {"second": gm6 * cc / (2 * math.pi * (first * out + cc * (first + out))),
             "nulling": 1 / (2 * math.pi * rz * first),
             "mirror": gm3 / (2 * math.pi * figures["c_mirror"]),
             "feedback": 1 / (2 * math.pi * r2 * figures["c_gate"] / 2)}
    zeros = {"mirror": 2 * poles["mirror"]}
    margin = 90 - sum(math.degrees(math.atan(unity / pole)) for pole in poles.values())
    margin += math.degrees(math.atan(unity / zeros["mirror"]))
    # the nulling zero is in the left half-plane once Rz is above 1/gm6
    nulling = 1 / (2 * math.pi * cc * abs(rz - 1 / gm6))
    margin += math.copysign(math.degrees(math.atan(unity / nulling)), rz - 1 / gm6)
    return margin, unity, poles, nulling


def network_beta(figures):
    """R1/(R1 + R2) of the differential loop, R1 being half of 2R1."""
    network = load_sets(ROOT / "blocks/lna/inamp")["inamp_network"]
    r1 = figures["r2_ohm"] / network.ratio("A", "B") / 2
    return r1 / (r1 + figures["r2_ohm"])


def network_gain():
    network = load_sets(ROOT / "blocks/lna/inamp")["inamp_network"]
    return 1 + 2 * network.ratio("A", "B")


COLUMNS = (("gbw_mhz", "GBW (MHz)", "{:.0f}"), ("pm_follower", "PM follower (deg)", "{:.1f}"),
           ("fc_follower_mhz", "follower crossover (MHz)", "{:.0f}"), ("pm_differential", "PM differential (deg)", "{:.1f}"),
           ("t_1m", "abs(T) at 1 MHz", "{:.1f}"), ("t_1m_deg", "phase of T at 1 MHz (deg)", "{:.0f}"),
           ("cin_ff", "Cin (fF)", "{:.0f}"), ("cgg_ac_ff", "input gate (fF)", "{:.0f}"),
           ("iout_ua", "output stage (uA)", "{:.0f}"), ("vn_1m_nv", "noise (nV/rtHz)", "{:.2f}"),
           ("idd_ua", "supply (uA)", "{:.0f}"), ("headroom_mv", "least headroom (mV)", "{:.0f}"),
           ("g2_1m", "G2 at 1 MHz", "{:.3f}"), ("vos_mv", "offset (mV)", "{:.2f}"), ("a0_db", "A0 (dB)", "{:.1f}"))


def targets(path=BLOCK):
    """The op-amp table of the block spec, in the units of the study's figures."""
    opamp = blocks.load(path)["opamp"]
    return {"gbw_mhz": opamp["gbw_mhz_min"], "pm_follower": opamp["pm_follower_deg_min"],
            "pm_differential": opamp["pm_differential_deg_min"], "t_1m": opamp["loop_gain_1m_min"],
            "cin_ff": 1e3 * opamp["cin_pf_max"], "cgg_ac_ff": 1e3 * opamp["gate_pf_max"],
            "iout_ua": opamp["output_ua_min"], "vn_1m_nv": opamp["noise_nv_max"],
            "idd_ua": 1e3 * opamp["supply_ma_max"], "headroom_mv": opamp["headroom_mv_min"]}


def misses(corner, figures, limits):
    """Targets that a corner misses: every corner for headroom, current and capacitance, ss_hot for the
    gain-bandwidth and loop gain, the follower corners for its margin and 85 C for noise."""
    found = []
    least = ["headroom_mv"]
    most = []
    if corner.full:
        least += ["iout_ua", "pm_differential"]
        most += ["idd_ua", "cin_ff", "cgg_ac_ff"]
        if corner.name == "ss_hot":
            least += ["gbw_mhz", "t_1m"]
        if corner.name in FOLLOWER_CORNERS:
            least.append("pm_follower")
        if corner.temp == NOISE_TEMPERATURE:
            most.append("vn_1m_nv")
    for key in least + most:
        if key not in figures:
            found.append(f"{key} was not measured")
        elif key in least and figures[key] < limits[key]:
            found.append(f"{key} {figures[key]:.4g} is below {limits[key]:g}")
        elif key in most and figures[key] > limits[key]:
            found.append(f"{key} {figures[key]:.4g} is above {limits[key]:g}")
    if corner.full and figures.get("g2_re", 0) <= 0:
        found.append("G2 at 1 MHz is not a positive gain")
    return found


def table(results, limits):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "| --- " * (len(COLUMNS) + 1) + "|"]
    notes = []
    for corner, figures in results:
        if "error" in figures:
            notes.append(f"{corner.name}: the run failed: {figures['error']}")
            continue
        cells = [form.format(figures[key]) if key in figures else "" for key, _, form in COLUMNS]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
        for miss in misses(corner, figures, limits):
            notes.append(f"{corner.name}: {miss}")
    return "\n".join(lines), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path,
                        help="folder of the runs (default: build/study/opamp, or opamp_extracted with --opamp)")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "lna_inamp.spice")
    parser.add_argument("--opamp", type=Path, help=f"netlist whose subcircuit {OPAMP} replaces the schematic's")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", help="names of the corners to run (default: all)")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        print(f"{args.netlist} is missing; make netlists writes it", file=sys.stderr)
        return 2
    if args.opamp and not args.opamp.is_file():
        print(f"{args.opamp} is missing; signoff extract signoff/lna.toml {OPAMP} writes it", file=sys.stderr)
        return 2
    build = (args.build or ROOT / "build" / "study" / ("opamp_extracted" if args.opamp else "opamp")).resolve()
    netlist = opamp_netlist(args.netlist, args.opamp, build) if args.opamp else args.netlist.resolve()
    # the groups are placed before any run, so that a netlist they do not fit stops the study
    devices = mosfets(netlist.read_text())
    chosen = [corner for corner in corners() if not args.corners or corner.name in args.corners]
    unknown = set(args.corners or ()) - {corner.name for corner in chosen}
    if unknown or not chosen:
        print(f"no such corner: {', '.join(sorted(unknown)) or 'none chosen'}", file=sys.stderr)
        return 2

    start = time.monotonic()
    jobs = [(corner, bench) for corner in chosen for bench in benches(corner)]
    found = run(jobs, build, netlist, args.jobs)
    results = [(corner, found[corner]) for corner in chosen]
    text, notes = table(results, targets())
    print(text)
    print(f"\n1 + R2/R1 of the network: {network_gain():.4f}")
    for corner, figures in results:
        if "c_gate" in figures and "pm_follower" in figures:
            margin, unity, poles, nulling = margin_estimate(figures)
            print(f"{corner.name}: follower margin {figures['pm_follower']:.1f} deg, hand estimate {margin:.1f} deg "
                  f"(fu {unity / 1e6:.0f} MHz, poles " + ", ".join(f"{name} {pole / 1e6:.0f}" for name, pole in poles.items())
                  + f" MHz, nulling zero {nulling / 1e6:.0f} MHz); GBW without the network {figures['gbw_unloaded_mhz']:.0f} MHz, "
                  f"gm1/(2 pi Cc) {unity / 1e6:.0f} MHz")
    for corner, figures in results:
        if "headroom_device" in figures:
            print(f"{corner.name}: least headroom {figures['headroom_mv']:.0f} mV on {figures['headroom_device']}")
    for corner, figures in results:
        if corner.name == "tt" and "error" not in figures:
            stage = build / "tt" / "stage"
            print("\nOperating point at tt\n\n" + operating_table(stage / "deck.out", devices))
    for note in notes:
        print(note)
    if args.opamp:
        print(f"\n{OPAMP} from {args.opamp}")
    print(f"\n{len(chosen)} corners in {time.monotonic() - start:.0f} s with {args.jobs} jobs")
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
