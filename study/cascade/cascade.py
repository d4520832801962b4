"""Amplitude sweep of the cascade bench at the lock's corners, and the table of its 1 % points."""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kiebit.analysis.spice import SpiceError
from kiebit.analysis.spice import run as run_figures
from kiebit.measure import MeasureError, deviation_crossing, fundamental, read_sweep_log, read_wrdata
from kiebit.netlist import render
from kiebit.params import load

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = ("tt", "ss_cold", "ff_hot_low")
FREQUENCY = 1e6
PERIODS = 4
# settle ten periods first, so the coupling's 1 us start-up transient is down by e^-10 in the window
SETTLE = 10
# nominal differential output amplitudes (V, peak)
AMPLITUDES = (0.01, 0.02, 0.03, 0.04, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7)
VARIANTS = (("1", "one diode-loaded stage"), ("2", "two diode-loaded stages"),
            ("3", "three diode-loaded stages"), ("r", "one res_high_po-loaded stage"),
            ("b", "one diode-loaded stage, loads' bulk on their sources"))


def subcircuits():
    parts = [render("pair.spice.j2", load(HERE / "pair.toml")),
             render("pair.spice.j2", load(HERE / "load.toml")),
             render("resarray.spice.j2", load(HERE / "res.toml"))]
    return "\n".join(parts)


def corner_table(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"cascade: no corner {name} in {LIMITS}")
    corner = corners[name]
    # res and cap corners would need the kit's passive sections, which this bench does not load
    if set(corner) - {"name", "process", "vdd", "temp"}:
        raise SystemExit(f"cascade: corner {name} sets {sorted(set(corner) - {'name', 'process', 'vdd', 'temp'})}, "
                         "which this bench does not model")
    return corner


def deck(corner, circuit):
    lines = [f"cascade sweep at {corner['name']}",
             f".lib {LIBRARY} {corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             ".include subcircuits.spice",
             circuit,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames"]
    period = 1 / FREQUENCY
    stop = (SETTLE + PERIODS) * period
    for index, amplitude in enumerate(AMPLITUDES):
        lines += [f"alterparam amp={amplitude}",
                  "reset",
                  f"tran 1n {stop:g} {(SETTLE - 0.5) * period:g} 1n"]
        for key, _ in VARIANTS:
            lines += [f"let in{key} = v(s{key}inp) - v(s{key}inn)",
                      f"let out{key} = v(s{key}outp) - v(s{key}outn)"]
        columns = " ".join(f"in{key} out{key}" for key, _ in VARIANTS)
        lines += [f"wrdata point_{index:02d}.txt {columns}",
                  f'echo "sweep point {index} amp={amplitude}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# one unit of each side of the one-stage variant: 2 pair units of 8/1 against 4 load units of 1/1
PAIR_UNIT = "@m.x1.xpair.xa_1_0_0.msky130_fd_pr__nfet_01v8"
LOAD_UNIT = "@m.x1.xloadp.xa_1_0_0.msky130_fd_pr__nfet_01v8"
OPERATING_POINT = {
    "vout": "v(s1outp)",
    "vov_pair": f"{PAIR_UNIT}[vgs] - {PAIR_UNIT}[vth]",
    "vds_pair": f"{PAIR_UNIT}[vds]",
    "vdsat_pair": f"{PAIR_UNIT}[vdsat]",
    "vov_load": f"{LOAD_UNIT}[vgs] - {LOAD_UNIT}[vth]",
    "eta": f"{LOAD_UNIT}[gmbs] / {LOAD_UNIT}[gm]",
    "gm_id_pair": f"{PAIR_UNIT}[gm] / {PAIR_UNIT}[id]",
    "gm_id_load": f"{LOAD_UNIT}[gm] / {LOAD_UNIT}[id]",
    "gain_op": f"2 * {PAIR_UNIT}[gm] / (4 * ({LOAD_UNIT}[gm] + {LOAD_UNIT}[gmbs] + {LOAD_UNIT}[gds]) "
               f"+ 2 * {PAIR_UNIT}[gds])",
}


def operating_point_deck(corner, circuit, models):
    """Operating point of the one-stage variant, and its small-signal gain at 1 MHz from an ac run."""
    lines = [f"cascade operating point at {corner['name']}",
             f".lib {LIBRARY} {corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             models,
             circuit,
             ".control",
             "set num_threads=1",
             "op"]
    for name, expression in OPERATING_POINT.items():
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let gain_ac = mag(v(s1outp) - v(s1outn)) / mag(v(s1inp) - v(s1inn))",
              'echo "gain_ac = $&gain_ac"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(corner, folder, circuit, models):
    try:
        return run_figures(operating_point_deck(corner, circuit, models), folder,
                           list(OPERATING_POINT) + ["gain_ac"])
    except SpiceError as error:
        raise MeasureError(f"operating point at {corner['name']}: {error}") from error


def operating_table(points):
    """One row a corner: levels in V, eta and gm/ID as read, and the stage gain three ways."""
    header = ("| corner | output | pair overdrive | pair vds | pair vdsat | load overdrive | eta "
              "| gm/ID pair | gm/ID load | square law | from gm | ac at 1 MHz |")
    rows = [header, "| --- |" + " --- |" * 11]
    for name, point in points.items():
        square_law = (16 / 4) ** 0.5 / (1 + point["eta"])
        cells = [f"{point[key]:.3f}" for key in ("vout", "vov_pair", "vds_pair", "vdsat_pair", "vov_load", "eta")]
        cells += [f"{point['gm_id_pair']:.2f}", f"{point['gm_id_load']:.2f}", f"{square_law:.3f}",
                  f"{point['gain_op']:.3f}", f"{point['gain_ac']:.3f}"]
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def run(corner, folder, circuit, models):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "subcircuits.spice").write_text(models)
    (folder / "cascade.sp").write_text(deck(corner, circuit))
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "cascade.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise MeasureError(f"ngspice stopped with code {result.returncode} at {corner['name']}, "
                           f"see {folder / 'ngspice.log'}")
    return measure(folder)


def measure(folder):
    """Small-signal gain and 1 % crossing of every variant in one corner's run."""
    swept = read_sweep_log(folder / "ngspice.log", len(AMPLITUDES))
    if swept != list(AMPLITUDES):
        raise MeasureError(f"{folder}: the log reports amplitudes {swept}, not {list(AMPLITUDES)}")
    names = ["time"] + [f"{side}{key}" for key, _ in VARIANTS for side in ("in", "out")]
    points = [read_wrdata(folder / f"point_{index:02d}.txt", names) for index in range(len(AMPLITUDES))]

    results = {}
    for key, _ in VARIANTS:
        inputs = [fundamental(point["time"], point[f"in{key}"], FREQUENCY, PERIODS) for point in points]
        outputs = [fundamental(point["time"], point[f"out{key}"], FREQUENCY, PERIODS) for point in points]
        gains = [output / drive for output, drive in zip(outputs, inputs)]
        results[key] = deviation_crossing([abs(output) for output in outputs], gains)
    return results


def table(results):
    header = "| variant | " + " | ".join(f"gain at {name} | 1 % point at {name}" for name in results) + " |"
    rule = "| --- |" + " --- | --- |" * len(results)
    rows = [header, rule]
    for key, label in VARIANTS:
        cells = []
        for name in results:
            crossing = results[name][key]
            cells += [f"{crossing.reference:.3f}", crossing.describe("mV", 1e3)]
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "study" / "cascade")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--operating-point", action="store_true",
                        help="run only the operating point of one stage at each corner, in seconds")
    args = parser.parse_args()

    corners = [corner_table(name) for name in args.corners]
    circuit = (HERE / "cascade.sp").read_text()
    models = subcircuits()
    try:
        points = {corner["name"]: operating_point(corner, args.build / f"op_{corner['name']}", circuit, models)
                  for corner in corners}
    except MeasureError as error:
        print(f"cascade: {error}", file=sys.stderr)
        return 1
    text = operating_table(points)
    (args.build / "operating_point.md").write_text(text)
    print(text)
    if args.operating_point:
        return 0

    with ThreadPoolExecutor(max(1, min(args.jobs, 3))) as pool:
        futures = {corner["name"]: pool.submit(run, corner, args.build / corner["name"], circuit, models)
                   for corner in corners}
        try:
            results = {name: future.result() for name, future in futures.items()}
        except MeasureError as error:
            print(f"cascade: {error}", file=sys.stderr)
            return 1

    text = table(results)
    (args.build / "table.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
