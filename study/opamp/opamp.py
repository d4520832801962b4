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

from kiebit.analysis.spice import SpiceError
from kiebit.analysis.spice import run as run_figures
from kiebit.headroom import check_headroom
from kiebit.loop import measure_loop
from kiebit.measure import MeasureError
from kiebit.netlist import environment
from kiebit.schematic import block_netlist, load_sets

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# bench values: stage-1 coupling, load, bias currents, and the noise bench's feedback
LOAD = 1e-12
CC = 10e-12
RB = 2e6
IBIAS = 10e-6
R2 = 1155
R1 = 300

# targets of the plan's op-amp table
TARGETS = {"gbw_mhz": 120, "pm_follower": 55, "pm_differential": 60, "t_1m": 20, "cin_ff": 400, "cgg_ff": 150,
           "iout_ua": 220, "vn_1m_nv": 7, "idd_ua": 700, "headroom_mv": 100}
FOLLOWER_CORNERS = ("ss_hot", "ff_cold", "ss_rlo_hot")
NOISE_TEMPERATURE = 85

FIGURES = {
    "stage": ("vos_mv", "vcm2", "vtail", "iout_ua", "cgg_ff", "g2_1m", "g2_re", "cin_ff"),
    "cm": (),
    "dm": (),
    "open": ("idd_ua", "gm1_ms", "rz_ohm", "gbw_mhz", "a0_db", "gbw_unloaded_mhz", "cc_pf"),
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


def lock_corners():
    corners = []
    for row in tomllib.loads(LIMITS.read_text())["corner"]:
        res = row.get("res", "typical")
        if row.get("cap", res) != res:
            raise SystemExit(f"{row['name']}: res {res} and cap {row.get('cap')} differ, which the study cannot pair")
        corners.append(Corner(row["name"], row["process"], row["vdd"], row["temp"], res))
    return corners


def corners():
    """The lock's five corners, ss with res low at both ends, and the sf and fs crossings for headroom."""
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


def subcircuits(text):
    """{subcircuit: [(instance, model)]} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            found[current].append((words[0].lower(), model))
    return found


def mosfets(text, top="lna_inamp", prefix="xs"):
    """(name, ngspice vector) of every MOSFET below an instance of top, dummies left out."""
    cells = subcircuits(text)
    found = []

    def walk(cell, path):
        for instance, model in cells[cell]:
            if model in cells:
                walk(model, f"{path}.{instance}")
            elif re.match(r"sky130_fd_pr__[np]fet", model) and not instance.startswith("xd_"):
                found.append((f"{path}.{instance}", f"m.{path}.{instance}.m{model}"))
    walk(top, prefix)
    return found


def deck(corner, bench, netlist, library):
    text = netlist.read_text()
    devices = [{"name": name, "vector": vector} for name, vector in mosfets(text)]
    amplifier = [device["vector"] for device in devices if device["name"].startswith("xs.xampp.")]
    unloaded = [vector for _, vector in mosfets(text, "lna_opamp", "xau")]
    inamp = load_sets(ROOT / "blocks/lna/inamp")
    replica = inamp["inamp_replica"]
    opamp = load_sets(ROOT / "blocks/lna/opamp")
    tail = opamp["opamp_bias"].ratio("A") * IBIAS
    # the replica carries the pair's current per finger
    pair = opamp["opamp_pair"]
    irep = tail / 2 / (pair.multiplicity * pair.fingers) * 2 * replica.multiplicity * replica.fingers
    template = environment().from_string((HERE / "opamp.sp.j2").read_text())
    return template.render(
        corner=corner, bench=bench, library=library, netlist=netlist, full=corner.full, devices=devices,
        output_devices=[vector for vector in amplifier if ".xout." in vector],
        input_devices=[vector for vector in amplifier if ".xpair.xb_" in vector],
        unloaded_input_devices=[vector for vector in unloaded if ".xpair.xb_" in vector],
        ibias=IBIAS, irep=irep, load=LOAD, cc=CC, rb=RB, r1=R1, r2=R2)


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
        devices = [line.split()[2] for line in text.splitlines() if line.startswith('echo "op ') and " vds " in line]
        headroom = check_headroom(folder / "deck.out", devices)
        figures["headroom_mv"] = 1e3 * headroom.worst[1]
        figures["headroom_device"] = headroom.worst[0]
    elif bench in ("cm", "dm"):
        loop = measure_loop(folder / "loop.txt", bench)
        name = "follower" if bench == "cm" else "differential"
        figures[f"pm_{name}"] = loop.margin
        figures[f"fc_{name}_mhz"] = loop.crossover / 1e6
        if bench == "dm":
            figures["t_1m"] = loop.gain_at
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


def network_gain():
    network = load_sets(ROOT / "blocks/lna/inamp")["inamp_network"]
    return 1 + 2 * network.ratio("A", "B")


COLUMNS = (("gbw_mhz", "GBW (MHz)", "{:.0f}"), ("pm_follower", "PM follower (deg)", "{:.1f}"),
           ("fc_follower_mhz", "follower crossover (MHz)", "{:.0f}"), ("pm_differential", "PM differential (deg)", "{:.1f}"),
           ("t_1m", "abs(T) at 1 MHz", "{:.1f}"), ("cin_ff", "Cin (fF)", "{:.0f}"), ("cgg_ff", "input gate (fF)", "{:.0f}"),
           ("iout_ua", "output stage (uA)", "{:.0f}"), ("vn_1m_nv", "noise (nV/rtHz)", "{:.2f}"),
           ("idd_ua", "supply (uA)", "{:.0f}"), ("headroom_mv", "least headroom (mV)", "{:.0f}"),
           ("g2_1m", "G2 at 1 MHz", "{:.3f}"), ("vos_mv", "offset (mV)", "{:.2f}"), ("a0_db", "A0 (dB)", "{:.1f}"))


def misses(corner, figures):
    """Targets of the plan's op-amp table that a corner misses."""
    found = []

    def low(key, least):
        if figures[key] < least:
            found.append(f"{key} {figures[key]:.4g} < {least}")

    def high(key, most):
        if figures[key] > most:
            found.append(f"{key} {figures[key]:.4g} > {most}")

    low("headroom_mv", TARGETS["headroom_mv"])
    if not corner.full:
        return found
    high("idd_ua", TARGETS["idd_ua"])
    high("cin_ff", TARGETS["cin_ff"])
    high("cgg_ff", TARGETS["cgg_ff"])
    low("iout_ua", TARGETS["iout_ua"])
    low("pm_differential", TARGETS["pm_differential"])
    if corner.name == "ss_hot":
        low("gbw_mhz", TARGETS["gbw_mhz"])
        low("t_1m", TARGETS["t_1m"])
    if corner.name in FOLLOWER_CORNERS:
        low("pm_follower", TARGETS["pm_follower"])
    if corner.temp == NOISE_TEMPERATURE:
        high("vn_1m_nv", TARGETS["vn_1m_nv"])
    if figures["g2_re"] <= 0:
        found.append("G2 is inverted")
    return found


def table(results):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "| --- " * (len(COLUMNS) + 1) + "|"]
    notes = []
    for corner, figures in results:
        if "error" in figures:
            notes.append(f"{corner.name}: the run failed: {figures['error']}")
            continue
        cells = [form.format(figures[key]) if key in figures else "" for key, _, form in COLUMNS]
        lines.append(f"| {corner.name} | " + " | ".join(cells) + " |")
        for miss in misses(corner, figures):
            notes.append(f"{corner.name}: {miss}")
    return "\n".join(lines), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study" / "opamp")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "lna_inamp.spice")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", help="names of the corners to run (default: all)")
    args = parser.parse_args(argv)

    if not args.netlist.is_file():
        print(f"{args.netlist} is missing; make netlists writes it", file=sys.stderr)
        return 2
    chosen = [corner for corner in corners() if not args.corners or corner.name in args.corners]
    unknown = set(args.corners or ()) - {corner.name for corner in chosen}
    if unknown or not chosen:
        print(f"no such corner: {', '.join(sorted(unknown)) or 'none chosen'}", file=sys.stderr)
        return 2

    start = time.monotonic()
    jobs = [(corner, bench) for corner in chosen for bench in benches(corner)]
    found = run(jobs, args.build, args.netlist.resolve(), args.jobs)
    results = [(corner, found[corner]) for corner in chosen]
    text, notes = table(results)
    print(text)
    print(f"\n1 + R2/R1 of the network: {network_gain():.4f}")
    for corner, figures in results:
        if "headroom_device" in figures:
            print(f"{corner.name}: least headroom {figures['headroom_mv']:.0f} mV on {figures['headroom_device']}")
    for note in notes:
        print(note)
    print(f"\n{len(chosen)} corners in {time.monotonic() - start:.0f} s with {args.jobs} jobs")
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
