"""Front-end study: stage 1, coupling and bias at every corner and crossing, and load currents under mismatch."""

import argparse
import importlib.util
import math
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kiebit import blocks
from kiebit.analysis.spice import SpiceError
from kiebit.analysis.spice import run as run_figures
from kiebit.headroom import check_headroom
from kiebit.measure import MeasureError
from kiebit.netlist import environment
from kiebit.noise import group_split, read_spectrum
from kiebit.schematic import load_sets

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# corners, kit library sections and the netlist walk are the op-amp study's
_spec = importlib.util.spec_from_file_location("opamp_study", ROOT / "study" / "opamp" / "opamp.py")
opamp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opamp)
Corner = opamp.Corner

BLOCK = ROOT / "blocks" / "lna" / "lna.toml"
SAMPLES = 30
HEADROOM_MIN = 0.1
NODES = ("o1p", "o1n", "tail", "pgate", "tref", "vcm2", "cp", "cn")

# (key, name, path of its fingers under the dut)
GROUPS = (("pair", "input pair, inp side", "xdut.xpair.xa_"),
          ("load", "diode load, o1n", "xdut.xload.xa_"),
          ("bleed", "bleed, o1n", "xdut.xpbias.xa_"),
          ("pref", "pfet bias diode", "xdut.xpbias.xr_"),
          ("tail", "tail", "xdut.xtail.xa_"),
          ("tref", "tail diode", "xdut.xtail.xr_"),
          ("head", "ibias diode", "xdut.xhead.xr_"),
          ("sink", "pfet bias sink", "xdut.xhead.xa_"))

# (figure, path of the fingers whose currents it sums)
SUMS = (("iload_p_ua", "xdut.xload.xb_"), ("iload_n_ua", "xdut.xload.xa_"),
        ("ibleed_p_ua", "xdut.xpbias.xb_"), ("ibleed_n_ua", "xdut.xpbias.xa_"),
        ("itail_ua", "xdut.xtail.xa_"))

STAGE = ("a1_1m", "divider_1m", "g2_1m", "gain_1m", "gain_re", "cc_pf", "vsg_bleed", "idd_ma") \
    + tuple(f"v_{node}" for node in NODES) + tuple(label for label, _ in SUMS)


def corners():
    """The lock's corners, the sf and fs crossings at both ends, and ss with res low and ff with res high."""
    found = [corner for corner in opamp.corners() if not corner.name.startswith(("sf_", "fs_"))]
    found += [Corner(corner.name, corner.process, corner.vdd, corner.temp, corner.res, True)
              for corner in opamp.corners() if corner.name.startswith(("sf_", "fs_"))]
    found += [Corner("ff_rhi_cold", "ff", 1.62, -40, "high"), Corner("ff_rhi_hot", "ff", 1.62, 85, "high")]
    return found


def drawn_share():
    """Bleed of one side over half the tail, as the bias sets draw it."""
    top = load_sets(ROOT / "blocks" / "lna" / "top")
    pbias, tail = top["bias_pfet"], top["stage1_tail"]
    return pbias.ratio("A") / (pbias.ratio("G") * tail.ratio("A") / 2)


def working_devices(text):
    return [{"name": device.name, "vector": device.vector} for device in opamp.mosfets(text, "lna", "xdut")]


def group_fingers(devices, part):
    fingers = [device["vector"] for device in devices if part in device["vector"]]
    if not fingers:
        raise SystemExit(f"no transistor of the stage matches {part}")
    return fingers


def deck(corner, bench, netlist, library, samples=SAMPLES):
    text = netlist.read_text()
    devices = working_devices(text)
    points = [(key, group_fingers(devices, part)[0]) for key, _, part in GROUPS]
    sums = [(label, group_fingers(devices, part)) for label, part in SUMS]
    # The loads are diodes whose source is the output, so ngspice sees them reversed;
    # they are saturated by construction, and their current is checked instead.
    devices = [device for device in devices if not device["name"].startswith("xdut.xload.")]
    template = environment().from_string((HERE / "lna.sp.j2").read_text())
    return template.render(corner=corner, bench=bench, library=library, netlist=netlist, devices=devices,
                           points=points, sums=sums, nodes=NODES, samples=samples)


def read_points(path):
    """{group: {quantity: value}} of the point lines of a stage run, every group complete."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "point":
            if len(words) != 4:
                raise MeasureError(f"{path}: cannot read {line!r}")
            try:
                values.setdefault(words[1], {})[words[2]] = float(words[3])
            except ValueError as error:
                raise MeasureError(f"{path}: cannot read {line!r}") from error
    quantities = {"id", "vgs", "vds", "vdsat", "gm", "gmbs", "gds"}
    for key, name, _ in GROUPS:
        if set(values.get(key, ())) != quantities:
            raise MeasureError(f"{path} has no complete operating point of the {name}")
    return values


def a1_estimate(points, netlist):
    """A1 from the operating point: the pair's gm over the conductance at each stage-1 output."""
    devices = working_devices(netlist.read_text())

    def count(part):
        return len(group_fingers(devices, part))

    pair, load, bleed = points["pair"], points["load"], points["bleed"]
    gm = count("xdut.xpair.xa_") * pair["gm"]
    conductance = (count("xdut.xload.xa_") * (load["gm"] + load["gmbs"] + load["gds"])
                   + count("xdut.xpair.xa_") * pair["gds"] + count("xdut.xpbias.xa_") * bleed["gds"])
    return gm / conductance


def chain(a1, cc, cin, closed, loop_gain):
    """A1 * Cc/(Cc + Cin) * (1 + R2/R1) * abs(T/(1 + T)), with T complex."""
    return a1 * cc / (cc + cin) * closed * abs(loop_gain / (1 + loop_gain))


def mismatch_library(corner):
    return opamp.corner_library(corner).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


def read_samples(path, count):
    """[{figure: value}] of every sample line of a mismatch run, which must hold each sample once."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "sample":
            continue
        if len(words) != 2 + 2 * len(SUMS):
            raise MeasureError(f"{path}: cannot read {line!r}")
        try:
            number = int(words[1])
            values = {words[i]: float(words[i + 1]) for i in range(2, len(words), 2)}
        except ValueError as error:
            raise MeasureError(f"{path}: cannot read {line!r}") from error
        if number in found:
            raise MeasureError(f"{path}: sample {number} twice")
        found[number] = values
    if sorted(found) != list(range(1, count + 1)):
        raise MeasureError(f"{path}: {len(found)} of {count} samples")
    return [found[number] for number in sorted(found)]


def run_stage(corner, folder, netlist):
    folder = folder / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "corner.lib"
    library.write_text(opamp.corner_library(corner))
    text = deck(corner, "stage", netlist, library)
    figures = run_figures(text, folder, STAGE)
    devices = [line.split()[2] for line in text.splitlines() if line.startswith('echo "op ') and " vds " in line]
    headroom = check_headroom(folder / "deck.out", devices, HEADROOM_MIN)
    figures["headroom_mv"] = 1e3 * headroom.worst[1]
    figures["headroom_device"] = headroom.worst[0]
    stage1 = [(name, margin) for name, margin in headroom.margins if not name.startswith("xdut.xinamp.")]
    figures["stage1_headroom_mv"] = 1e3 * stage1[0][1]
    figures["stage1_headroom_device"] = stage1[0][0]
    for side in ("p", "n"):
        figures[f"share_{side}"] = figures[f"ibleed_{side}_ua"] / (figures[f"iload_{side}_ua"] + figures[f"ibleed_{side}_ua"])
    figures["bleed_tail"] = (figures["ibleed_p_ua"] + figures["ibleed_n_ua"]) / figures["itail_ua"]
    return figures


def run_noise(corner, folder, netlist):
    """Input-referred density at 1 MHz by device group, with A1 and the divider of the same corner."""
    folder = folder / corner.name / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "corner.lib"
    library.write_text(opamp.corner_library(corner))
    figures = run_figures(deck(corner, "noise", netlist, library), folder, ("a1_1m", "divider_1m"))
    figures["split"] = group_split(read_spectrum(folder / "noise.raw"))
    return figures


def run_mismatch(folder, netlist, samples=SAMPLES):
    corner = opamp.lock_corners()[0]
    folder = folder / "mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "corner.lib"
    library.write_text(mismatch_library(corner))
    run_figures(deck(corner, "mismatch", netlist, library, samples), folder, (), timeout=3600)
    return read_samples(folder / "deck.out", samples)


# the plan's noise budget at 1 MHz, referred to the input, in nV/sqrt(Hz)
BUDGET = {"stage 1": 2.6, "op-amps": 2.4, "network": 0.72, "Rb": 0.67, "total": 3.7}


def budget_groups(split):
    """The split in the budget's lines, in nV/sqrt(Hz): stage 1 is the pair, loads and bleeds together."""
    stage1 = math.sqrt(sum(split[name] ** 2 for name in ("stage-1 pair", "stage-1 loads", "bleeds")))
    total = math.sqrt(sum(value ** 2 for value in split.values()))
    return {"stage 1": 1e9 * stage1, "op-amps": 1e9 * split["op-amps"], "network": 1e9 * split["network"],
            "Rb": 1e9 * split["Rb"], "total": 1e9 * total}


def noise_table(spectra):
    names = ("stage-1 pair", "stage-1 loads", "bleeds", "op-amps", "network", "Rb")
    lines = ["| corner | " + " | ".join(names) + " | stage 1 | total |",
             "| --- |" + " --- |" * (len(names) + 2)]
    for corner, figures in spectra:
        if "error" in figures:
            lines.append(f"| {corner.name} | {figures['error']} |")
            continue
        split, lines_of_budget = figures["split"], budget_groups(figures["split"])
        lines.append(f"| {corner.name} | " + " | ".join(f"{1e9 * split[name]:.2f}" for name in names)
                     + f" | {lines_of_budget['stage 1']:.2f} | {lines_of_budget['total']:.2f} |")
    lines.append("| budget | | | | " + " | ".join(f"{BUDGET[name]}" for name in ("op-amps", "network", "Rb"))
                 + f" | {BUDGET['stage 1']} | {BUDGET['total']} |")
    return "\n".join(lines)


def table(results):
    lines = ["| corner | A1 | Cc divider | G2 | gain | bleed share | bleed/tail error | vsg bleed (V) | tail node (V) "
             "| load current (uA) | supply (mA) | least headroom, stage 1 and bias (mV) | least headroom (mV) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    share = drawn_share()
    for corner, figures in results:
        if "error" in figures:
            lines.append(f"| {corner.name} | {figures['error']} |")
            continue
        error = 100 * (figures["bleed_tail"] / share - 1)
        lines.append(
            f"| {corner.name} | {figures['a1_1m']:.3f} | {figures['divider_1m']:.4f} | {figures['g2_1m']:.3f} "
            f"| {figures['gain_1m']:.2f} | {figures['share_n']:.3f} | {error:+.1f} % | {figures['vsg_bleed']:.3f} "
            f"| {figures['v_tail']:.3f} | {min(figures['iload_p_ua'], figures['iload_n_ua']):.0f} "
            f"| {figures['idd_ma']:.3f} | {figures['stage1_headroom_mv']:.0f} | {figures['headroom_mv']:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study" / "lna")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "netlist" / "lna.spice")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", help="names of the corners to run (default: all)")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"{args.netlist} is missing; make netlists writes it", file=sys.stderr)
        return 2
    chosen = [corner for corner in corners() if not args.corners or corner.name in args.corners]
    if not chosen:
        print("no such corner", file=sys.stderr)
        return 2

    start = time.monotonic()
    netlist = args.netlist.resolve()

    def guarded(bench):
        def one(corner):
            try:
                return corner, bench(corner, args.build, netlist)
            except (SpiceError, MeasureError) as error:
                return corner, {"error": str(error)}
        return one

    with ThreadPoolExecutor(args.jobs) as pool:
        mismatch = pool.submit(run_mismatch, args.build, netlist, args.samples) if args.samples else None
        lock = {corner.name for corner in opamp.lock_corners()}
        spectra = pool.map(guarded(run_noise), [corner for corner in chosen if corner.name in lock])
        results = list(pool.map(guarded(run_stage), chosen))
        spectra = list(spectra)
    print(table(results))
    print("\n" + noise_table(spectra))
    misses = [f"{corner.name}, noise: {figures['error']}" for corner, figures in spectra if "error" in figures]
    for corner, figures in results:
        if "error" in figures:
            misses.append(f"{corner.name}: {figures['error']}")
        elif figures["headroom_mv"] < 1e3 * HEADROOM_MIN:
            misses.append(f"{corner.name}: {figures['headroom_mv']:.0f} mV on {figures['headroom_device']}")
        if "headroom_device" in figures:
            print(f"{corner.name}: least headroom {figures['headroom_mv']:.0f} mV on {figures['headroom_device']}, "
                  f"stage 1 and bias {figures['stage1_headroom_mv']:.0f} mV on {figures['stage1_headroom_device']}")
    if mismatch:
        samples = mismatch.result()
        loads = [min(sample["iload_p_ua"], sample["iload_n_ua"]) for sample in samples]
        shares = [sample["ibleed_n_ua"] / (sample["iload_n_ua"] + sample["ibleed_n_ua"]) for sample in samples]
        ratio = [(sample["ibleed_p_ua"] + sample["ibleed_n_ua"]) / sample["itail_ua"] for sample in samples]
        print(f"\nmismatch, {len(samples)} samples at tt: least load current {min(loads):.0f} uA "
              f"(mean {statistics.mean(loads):.0f}), bleed share {min(shares):.3f} to {max(shares):.3f}, "
              f"bleed/tail sigma {100 * statistics.stdev(ratio) / statistics.mean(ratio):.2f} %")
    for miss in misses:
        print(miss)
    print(f"\n{len(chosen)} corners in {time.monotonic() - start:.0f} s with {args.jobs} jobs")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
