import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from kiebit.loop import main, measure_loop
from kiebit.measure import MeasureError

LOOP = CASES / "loop"
FREQUENCY = np.logspace(0, 9, 9 * 20 + 1)


def write_loop(path, loops, frequency=FREQUENCY):
    """A wrdata file as ngspice writes it, with the columns NAME_re and NAME_im of every loop."""
    names = ["frequency"] + [f"{name}_{part}" for name in loops for part in ("re", "im")]
    columns = [frequency] + [part for value in loops.values() for part in (value.real, value.imag)]
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def poles(gain, *corners, frequency=FREQUENCY):
    frequency = np.asarray(frequency)
    value = np.full(len(frequency), gain, dtype=complex)
    for corner in corners:
        value /= 1 + 1j * frequency / corner
    return value


def two_pole_closed_form(gain, first, second):
    """Crossover in Hz and phase margin in degrees of gain / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


# closed forms

@pytest.mark.parametrize("gain, first, second", [(100, 1e4, 1e7), (1e3, 1e3, 1e6), (1e4, 100, 1e5)])
def test_two_pole_loop(tmp_path, gain, first, second):
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(gain, first, second)})
    loop = measure_loop(path, "loop")
    crossover, margin = two_pole_closed_form(gain, first, second)
    assert loop.margin == pytest.approx(margin, abs=1.0)
    assert loop.crossover == pytest.approx(crossover, rel=0.01)
    assert loop.gain_at == pytest.approx(abs(poles(gain, first, second, frequency=[1e6])[0]), rel=0.01)
    phase = -math.degrees(math.atan(1e6 / first) + math.atan(1e6 / second))
    assert loop.phase_at == pytest.approx(phase, abs=1.0)
    assert loop.gain_first == pytest.approx(gain, rel=1e-3)
    assert len(loop.crossings) == 1


def test_phase_past_minus_180_is_unwrapped(tmp_path):
    # three poles at 100 kHz under a gain of 100 cross at 4.532 times the pole, 52.7 degrees past -180
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(100, 1e5, 1e5, 1e5)})
    loop = measure_loop(path, "loop")
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    assert loop.crossover == pytest.approx(ratio * 1e5, rel=0.01)
    assert loop.margin == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=1.0)
    assert loop.margin < -50


def test_loops_sharing_a_file(tmp_path):
    path = write_loop(tmp_path / "loops.txt", {"fast": poles(100, 1e4, 1e7), "slow": poles(1e4, 100, 1e5)})
    assert measure_loop(path, "fast").margin > 80
    assert measure_loop(path, "slow").margin < 20


def test_hand_case():
    # |T| from 10 to 2 to 0.5 a decade apart, the phase from 0 to -90 to -180
    loop = measure_loop(LOOP / "crossing.txt", "loop")
    assert loop.crossover == pytest.approx(10 ** 6.5, rel=1e-6)
    assert loop.margin == pytest.approx(45, abs=1e-6)
    assert loop.gain_at == pytest.approx(2, rel=1e-6)
    assert loop.gain_first == pytest.approx(10)


# several crossings

def dipping_loop(phases):
    """|T| falls through 1 at 10 kHz, rises again at 316 kHz and falls at 10 MHz; phases there as given."""
    log_frequency = np.log10(FREQUENCY)
    decibels = np.interp(log_frequency, [0, 5, 6, 9], [40, -10, 10, -20])
    phase = np.interp(log_frequency, [0, 4, 5.5, 7, 9], [0, *phases, phases[-1] - 20])
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [
    ((-130, -110, -100), 0),
    ((-100, -110, -130), 2),
    ((-110, -135, -100), 1),
])
def test_least_margin_of_every_crossing(tmp_path, phases, worst):
    path = write_loop(tmp_path / "loop.txt", {"loop": dipping_loop(phases)})
    loop = measure_loop(path, "loop")
    assert [frequency for frequency, _ in loop.crossings] == pytest.approx([1e4, 10 ** 5.5, 1e7], rel=1e-6)
    assert [margin for _, margin in loop.crossings] == pytest.approx([180 + phase for phase in phases], abs=1e-6)
    assert loop.margin == pytest.approx(180 + phases[worst], abs=1e-6)
    assert loop.crossover == pytest.approx(loop.crossings[worst][0])


def test_loop_above_1_at_the_end_after_a_dip_fails(tmp_path):
    frequency = np.logspace(0, 6, 61)
    decibels = np.interp(np.log10(frequency), [0, 5, 6], [40, -10, 10])
    path = write_loop(tmp_path / "loop.txt", {"loop": 10 ** (decibels / 20) + 0j}, frequency)
    with pytest.raises(MeasureError, match="still above 1"):
        measure_loop(path, "loop", at=1e3)


# never crossing

@pytest.mark.parametrize("loop, message", [
    (poles(0.9, 1e5), "not above 1"),
    (poles(0.999, 1e5), "not above 1"),
    (poles(1e8, 100), "still above 1"),
])
def test_loop_that_never_crosses_fails(tmp_path, capsys, loop, message):
    path = write_loop(tmp_path / "loop.txt", {"loop": loop})
    with pytest.raises(MeasureError, match=message):
        measure_loop(path, "loop")
    assert main([str(path), "loop"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and message in err


def test_loop_just_above_1_at_the_start_crosses(tmp_path):
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(1.001, 1e5)})
    ratio = math.sqrt(1.001 ** 2 - 1)
    loop = measure_loop(path, "loop")
    assert loop.crossover == pytest.approx(ratio * 1e5, rel=0.01)
    assert loop.margin == pytest.approx(180 - math.degrees(math.atan(ratio)), abs=1.0)


@pytest.mark.parametrize("gain, crosses", [(0.999e6, True), (1.001e6, False)])
def test_loop_ending_just_below_1_crosses(tmp_path, gain, crosses):
    frequency = np.logspace(0, 6, 61)
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(gain, 1, frequency=frequency)}, frequency)
    if crosses:
        assert measure_loop(path, "loop").crossover == pytest.approx(0.999e6, rel=0.01)
    else:
        with pytest.raises(MeasureError, match="still above 1"):
            measure_loop(path, "loop")


def test_positive_feedback_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", {"loop": -poles(100, 1e4, 1e7)})
    with pytest.raises(MeasureError, match="not within 90 deg of positive real"):
        measure_loop(path, "loop")


# frequency of the |T| figure

@pytest.mark.parametrize("at", [0.5, 2e9, 0, -1e6, math.nan])
def test_frequency_outside_the_sweep_fails(tmp_path, at):
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(100, 1e4, 1e7)})
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure_loop(path, "loop", at=at)


@pytest.mark.parametrize("at", [1.0, 1e9])
def test_ends_of_the_sweep_are_inside(tmp_path, at):
    path = write_loop(tmp_path / "loop.txt", {"loop": poles(100, 1e4, 1e7)})
    assert measure_loop(path, "loop", at=at).gain_at == pytest.approx(
        abs(poles(100, 1e4, 1e7, frequency=[at])[0]), rel=1e-6)


# bad files

@pytest.mark.parametrize("case, message", [
    ("missing_column.txt", "no column loop_im"),
    ("garbled.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("falling_frequency.txt", "strictly rising"),
    ("not_finite.txt", "not finite"),
    ("absent.txt", "cannot read"),
])
def test_bad_file_fails(case, message, capsys):
    with pytest.raises(MeasureError, match=message):
        measure_loop(LOOP / case, "loop")
    assert main([str(LOOP / case), "loop"]) != 0
    out, err = capsys.readouterr()
    assert out == "" and message in err


def test_other_loop_name_fails():
    with pytest.raises(MeasureError, match="no column other_re, other_im"):
        measure_loop(LOOP / "crossing.txt", "other")


def test_command_line():
    command = [sys.executable, "-m", "kiebit.loop"]
    good = subprocess.run(command + [str(LOOP / "crossing.txt"), "loop"], capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines() == ["crossover_mhz = 3.16228", "margin_deg = 45", "t_1m = 2"]
    bad = subprocess.run(command + [str(LOOP / "garbled.txt"), "loop"], capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "cannot read" in bad.stderr


# ngspice

def test_ngspice_two_pole_loop(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    shutil.copy(LOOP / "two_pole.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "two_pole.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60, stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    loop = measure_loop(tmp_path / "two_pole.txt", "loop")

    # the deck's values: 1 mS into 100 kOhm and 160 pF, then 1 kOhm and 80 pF
    first = 1 / (2 * math.pi * 100e3 * 160e-12)
    second = 1 / (2 * math.pi * 1e3 * 80e-12)
    crossover, margin = two_pole_closed_form(1e-3 * 100e3, first, second)
    assert loop.margin == pytest.approx(margin, abs=1.0)
    assert loop.crossover == pytest.approx(crossover, rel=0.01)
    assert loop.gain_first == pytest.approx(100, rel=1e-3)
