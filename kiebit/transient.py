"""Overshoot after a step and settling after power-up, from the waveforms of the front end's step and startup benches."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kiebit.measure import MeasureError, check_record, read_point, read_wrdata, run_folder, window

FINAL_SPAN = 5e-9
FINAL_AFTER = 0.2e-6
BAND = 10e-3
HOLD = 50e-6
# vdd counts as having reached its operating point once within this of it
VDD_TOLERANCE = 1e-3
# a drive has left its rest value once it has moved by this share of its swing
DEPARTURE = 1e-3


@dataclass(frozen=True)
class Step:
    """Where a drive steps: the half-swing crossing, and the last sample before it moves."""

    time: float
    rest: int


@dataclass(frozen=True)
class Overshoot:
    """Overshoot of one response in %, with its peak and final value as changes from the rest value, in V."""

    percent: float
    peak: float
    final: float


def _crossing(time, values, index, level):
    """Time at which the line from sample index - 1 to sample index passes level."""
    before, after = values[index - 1], values[index]
    share = (level - before) / (after - before)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def step_of(time, drive):
    """Step of a drive that rests at its first value and ends at its last."""
    time, (drive,) = check_record(time, drive, least=3)
    swing = drive[-1] - drive[0]
    if not abs(swing) > 1e-9 * np.max(np.abs(drive)):
        raise MeasureError("the drive has no step (its first and last values are the same)")

    moved = np.abs(drive - drive[0]) > DEPARTURE * abs(swing)
    departure = int(np.argmax(moved))
    # with no sample at rest before the drive moves, the record may have begun inside the step
    if departure < 2:
        raise MeasureError(f"the drive is already moving at the first sample ({time[0]:.4g} s), "
                           f"so its step may lie before the record")
    level = drive[0] + swing / 2
    half = int(np.argmax(np.sign(swing) * (drive - level) >= 0))
    return Step(_crossing(time, drive, half, level), departure - 1)


def current_overshoot(time, marker, output, final_span=FINAL_SPAN):
    """Swing of output past its final value after its first peak, over that peak, in %.

    The first peak is the largest change from the rest value in the direction
    of the response, and the final value is the mean over the last final_span
    of the record.
    """
    time, (marker, output) = check_record(time, marker, output, least=3)
    step = step_of(time, marker)
    if not final_span > 0:
        raise MeasureError(f"final span {final_span!r} is not a positive time")
    start = time[-1] - final_span
    if start < step.time:
        raise MeasureError(f"the record ends {time[-1] - step.time:.4g} s after the step, within the final "
                           f"span of {final_span:.4g} s")
    rest = output[step.rest]

    # time-weighted mean, since the solver's step varies
    span_time, (span,) = window(time, [output], start, time[-1])
    final = float(np.sum((span[1:] + span[:-1]) * np.diff(span_time)) / 2 / final_span) - rest

    change = output[step.rest + 1:] - rest
    direction = 1 if change.max() >= -change.min() else -1
    peak_index = int(np.argmax(direction * change))
    peak = float(direction * change[peak_index])
    if not peak > 0:
        raise MeasureError("the output does not move after the step (its first peak is zero)")
    lowest = float(np.min(direction * change[peak_index:]))
    swing = max(direction * final - lowest, 0.0)
    return Overshoot(100 * swing / peak, direction * peak, final)


def input_overshoot(time, drive, output, final_after=FINAL_AFTER):
    """Peak of output past its value final_after the step, over the change to that value, in %."""
    time, (drive, output) = check_record(time, drive, output, least=3)
    step = step_of(time, drive)
    if not final_after > 0:
        raise MeasureError(f"final time {final_after!r} is not a positive time")
    end = step.time + final_after
    if time[-1] < end:
        raise MeasureError(f"the record ends {time[-1] - step.time:.4g} s after the step, before the final "
                           f"value at {final_after:.4g} s")
    rest = output[step.rest]
    final = float(np.interp(end, time, output)) - rest
    if final == 0:
        raise MeasureError("the output ends where it started, so the step has no final change")

    direction = 1 if final > 0 else -1
    window = (time >= step.time) & (time <= end)
    peak = max(float(np.max(direction * (output[window] - rest), initial=0.0)), direction * final)
    return Overshoot(100 * (peak - direction * final) / (direction * final), direction * peak, final)


def step_figures(current, step_input, final_span=FINAL_SPAN, final_after=FINAL_AFTER):
    """Figures of the step bench from its two records.

    current holds time, mark_v, outp_v and outn_v; step_input holds time, vid and vod.
    """
    outputs = {name: current_overshoot(current["time"], current["mark_v"], current[name], final_span)
               for name in ("outp_v", "outn_v")}
    # outp wins a tie
    worst = max(outputs.values(), key=lambda found: found.percent)
    driven = input_overshoot(step_input["time"], step_input["vid"], step_input["vod"], final_after)
    return {"current_overshoot_pct": worst.percent,
            "input_overshoot_pct": driven.percent,
            "overshoot_pct": max(worst.percent, driven.percent),
            "current_peak_mv": 1e3 * worst.peak,
            "current_final_mv": 1e3 * worst.final}


def ramp_end(time, vdd, vdd_final, tolerance=VDD_TOLERANCE):
    """First sample time at which vdd is within tolerance of its final value."""
    time, (vdd,) = check_record(time, vdd, least=3)
    reached = np.abs(vdd - vdd_final) <= tolerance
    if not reached.any():
        raise MeasureError(f"vdd never comes within {tolerance * 1e3:.3g} mV of {vdd_final:.6g} V "
                           f"(it ends at {vdd[-1]:.6g} V)")
    return float(time[np.argmax(reached)])


def settle_time(time, output, final, start, band=BAND, hold=HOLD):
    """Time from start until output stays within band of final, 0 when it is inside from start on.

    The last crossing of the band edge is interpolated between samples. An
    output outside the band at the last sample fails, and so does one that
    settles less than hold before the end of the record.
    """
    time, (output,) = check_record(time, output, least=3)
    if not band > 0:
        raise MeasureError(f"band {band!r} is not a positive voltage")
    error = output - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(f"the output is still {error[-1] * 1e3:+.4g} mV off its final value "
                           f"{final:.6g} V at the end of the record")
    settled = start
    if outside.any():
        last = len(outside) - 1 - int(np.argmax(outside[::-1]))
        edge = np.sign(error[last]) * band
        settled = max(_crossing(time, error, last + 1, edge), start)
    if time[-1] - settled < hold:
        raise MeasureError(f"the output settles at {settled * 1e6:.4g} us, {(time[-1] - settled) * 1e6:.4g} us "
                           f"before the end of the record and less than the hold of {hold * 1e6:.4g} us")
    return settled - start


def startup_figures(point, record, band=BAND, hold=HOLD):
    """Figures of the startup bench.

    point holds the operating point (vdd_op, outp_op, outn_op, one value
    each) and record holds time, vdd_v, outp_v and outn_v.
    """
    start = ramp_end(record["time"], record["vdd_v"], float(point["vdd_op"]))
    figures = {}
    for side in ("p", "n"):
        try:
            settled = settle_time(record["time"], record[f"out{side}_v"], float(point[f"out{side}_op"]),
                                  start, band, hold)
        except MeasureError as error:
            raise MeasureError(f"out{side}: {error}") from error
        figures[f"settle_{side}_us"] = 1e6 * settled
    return {"settle_us": max(figures.values()), **figures}


# files of a run

def _record(path, names):
    return read_wrdata(path, ["time", *names])


def measure_step(folder, final_span=FINAL_SPAN, final_after=FINAL_AFTER):
    folder = Path(folder)
    current = _record(folder / "step_current.txt", ["mark_v", "outp_v", "outn_v"])
    step_input = _record(folder / "step_input.txt", ["vid", "vod"])
    return step_figures(current, step_input, final_span, final_after)


def measure_startup(folder, band=BAND, hold=HOLD):
    folder = Path(folder)
    point = read_point(folder / "startup_op.txt", ["vdd_op", "outp_op", "outn_op"])
    record = _record(folder / "startup.txt", ["vdd_v", "outp_v", "outn_v"])
    return startup_figures(point, record, band, hold)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="transient", description="overshoot and start-up settling of the front end")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("step", help="overshoot after the current and input steps")
    step.add_argument("--final-span", type=float, default=FINAL_SPAN * 1e9, metavar="NS",
                      help="span at the end of the current-step record whose mean is the final value (default 5)")
    step.add_argument("--final-after", type=float, default=FINAL_AFTER * 1e6, metavar="US",
                      help="time after the input step at which its final value is read (default 0.2)")
    startup = commands.add_parser("startup", help="settling of both outputs after the vdd ramp")
    startup.add_argument("--band", type=float, default=BAND * 1e3, metavar="MV",
                         help="band around the final values (default 10)")
    startup.add_argument("--hold", type=float, default=HOLD * 1e6, metavar="US",
                         help="least time the outputs must stay settled before the record ends (default 50)")
    for command in (step, startup):
        command.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = run_folder(args.dir, args.command)
    if folder is None:
        return 2

    # every figure is found before any is printed, so a failure prints none
    try:
        if args.command == "step":
            figures = measure_step(folder, args.final_span * 1e-9, args.final_after * 1e-6)
        else:
            figures = measure_startup(folder, args.band * 1e-3, args.hold * 1e-6)
    except MeasureError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
