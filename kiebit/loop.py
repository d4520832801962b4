"""Crossover and phase margin of a loop gain from an ngspice AC sweep."""

import sys
from dataclasses import dataclass

import numpy as np

from kiebit.measure import MeasureError, read_wrdata


@dataclass(frozen=True)
class Loop:
    """Least phase margin over the loop's unity-gain crossings, in Hz and degrees."""

    name: str
    crossover: float
    margin: float
    at: float
    gain_at: float
    phase_at: float
    gain_first: float
    crossings: tuple


def measure_loop(path, name, at=1e6):
    """Loop gain T of the columns NAME_re and NAME_im of a wrdata file, over its frequency scale.

    Every crossing of |T| = 1 is judged, rising ones too, since the Nyquist
    locus comes as close to -1 there as at a falling one. Crossings, |T| and
    the phase at `at`, and the margins are interpolated linearly in log frequency, with |T| in
    dB and the phase unwrapped from the first point.
    """
    columns = read_wrdata(path, ["frequency", f"{name}_re", f"{name}_im"])
    frequency = columns["frequency"]
    loop = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]

    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError(f"{path}: {name} holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies are not positive and strictly rising")
    if np.any(loop == 0):
        raise MeasureError(f"{path}: {name} is zero at {frequency[loop == 0][0]:.4g} Hz")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{path}: {at:.4g} Hz is outside the sweep from {frequency[0]:.4g} "
                           f"to {frequency[-1]:.4g} Hz")

    # a first point off the right half-plane leaves the unwrapped phase a turn out, or is positive feedback
    if loop[0].real <= 0:
        raise MeasureError(f"{path}: {name} starts at a phase of {np.degrees(np.angle(loop[0])):.1f} deg, "
                           f"not within 90 deg of positive real")

    log_frequency = np.log10(frequency)
    decibels = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    gain_first = float(abs(loop[0]))
    if decibels[0] <= 0:
        raise MeasureError(f"{path}: {name} starts at |T| = {gain_first:.4g}, not above 1, "
                           f"so it never crosses 0 dB")
    if decibels[-1] > 0:
        raise MeasureError(f"{path}: {name} is still above 1 at {frequency[-1]:.4g} Hz (|T| = "
                           f"{abs(loop[-1]):.4g}), so a crossing lies outside the sweep")

    crossings = []
    above = decibels > 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        crossing = log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(10 ** crossing), float(margin)))
    crossover, margin = min(crossings, key=lambda pair: pair[1])

    gain_at = 10 ** (np.interp(np.log10(at), log_frequency, decibels) / 20)
    phase_at = np.interp(np.log10(at), log_frequency, phase)
    return Loop(name, crossover, margin, at, float(gain_at), float(phase_at), gain_first, tuple(crossings))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m kiebit.loop FILE NAME", file=sys.stderr)
        return 2
    try:
        loop = measure_loop(argv[0], argv[1])
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"crossover_mhz = {loop.crossover / 1e6:.6g}")
    print(f"margin_deg = {loop.margin:.4g}")
    print(f"t_1m = {loop.gain_at:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
