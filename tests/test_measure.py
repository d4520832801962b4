import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from kiebit.measure import (MeasureError, check_record, deviation_crossing, fundamental, gain, read_point,
                            read_sweep_log, read_wrdata, run_folder)

MEASURE = CASES / "measure"
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY


def record(amplitude, phase, periods=6, offset=0.0, third=0.0):
    """A sine with a dc offset and a third harmonic, on an uneven time step as a transient writes it."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-9, 2e-9, size=int(periods * PERIOD / 1e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods * PERIOD]
    angle = 2 * math.pi * FREQUENCY * time
    signal = offset + amplitude * np.cos(angle + phase) + third * np.cos(3 * angle)
    return time, signal


# sine read back

def test_sine_amplitude_and_phase_read_back():
    time, signal = record(0.37, 0.6, offset=0.9, third=0.05)
    value = fundamental(time, signal, FREQUENCY, 4)
    assert abs(value) == pytest.approx(0.37, rel=1e-5)
    assert np.angle(value) == pytest.approx(0.6, abs=1e-5)


def test_gain_of_known_sines():
    time, source = record(0.01, 0.2)
    _, response = record(0.03, 0.2 + math.pi, offset=0.6, third=0.002)
    value = gain(time, source, response, FREQUENCY, 4)
    # an output half a period late is a gain of -3, not 3
    assert value.real == pytest.approx(-3.0, rel=1e-5)
    assert abs(value.imag) < 3e-5


def test_half_period_and_factor_of_two_show():
    time, source = record(0.01, 0.0)
    _, response = record(0.02, 0.0)
    value = gain(time, source, response, FREQUENCY, 4)
    assert value.real == pytest.approx(2.0, rel=1e-5)
    shifted = gain(time + PERIOD / 2, source, response, FREQUENCY, 4)
    assert shifted == pytest.approx(value, rel=1e-5)
    _, late = record(0.02, math.pi)
    assert gain(time, source, late, FREQUENCY, 4).real == pytest.approx(-2.0, rel=1e-5)


def test_record_shorter_than_the_window_fails():
    time, signal = record(0.1, 0.0, periods=3)
    with pytest.raises(MeasureError, match="less than 4 periods"):
        fundamental(time, signal, FREQUENCY, 4)


def test_sparse_record_fails():
    time = np.linspace(0, 4 * PERIOD, 4 * 16 + 1)
    with pytest.raises(MeasureError, match="fewer than 32 a period"):
        fundamental(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY, 4)


@pytest.mark.parametrize("periods", [0, 2.5])
def test_window_of_no_whole_periods_fails(periods):
    time, signal = record(0.1, 0.0)
    with pytest.raises(MeasureError, match="whole number"):
        fundamental(time, signal, FREQUENCY, periods)


def test_garbled_record_fails():
    time, signal = record(0.1, 0.0)
    with pytest.raises(MeasureError, match="rise strictly"):
        fundamental(time[::-1], signal, FREQUENCY, 4)
    signal[10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fundamental(time, signal, FREQUENCY, 4)
    with pytest.raises(MeasureError, match="shape"):
        fundamental(time, signal[:-1], FREQUENCY, 4)


def test_silent_source_fails():
    time, response = record(0.1, 0.0)
    with pytest.raises(MeasureError, match="no component"):
        gain(time, np.zeros_like(time), response, FREQUENCY, 4)


# 1 % crossing

AMPLITUDES = [0.1, 0.2, 0.3, 0.4]


def sweep(*deviations_pct):
    return [3.0 * (1 + deviation / 100) for deviation in deviations_pct]


def test_just_past_the_limit_is_reached():
    crossing = deviation_crossing(AMPLITUDES, sweep(0, -0.3, -0.6, -1.001))
    assert crossing.reached and crossing.sign == -1
    # interpolated almost at the last point: 0.3 + 0.1 * 0.4 / 0.401
    assert crossing.amplitude == pytest.approx(0.3 + 0.1 * 0.4 / 0.401, rel=1e-9)


def test_just_under_the_limit_is_not_reached():
    crossing = deviation_crossing(AMPLITUDES, sweep(0, -0.3, -0.6, -0.999))
    assert not crossing.reached
    assert crossing.amplitude is None
    assert crossing.largest == pytest.approx(-0.00999, rel=1e-6)
    text = crossing.describe("mV", 1e3)
    assert text.startswith("not reached up to 400 mV")
    assert not any(character.isdigit() for character in text.split("up to")[0])


def test_rise_is_caught():
    crossing = deviation_crossing(AMPLITUDES, sweep(0, 0.5, 1.5, 3.0))
    assert crossing.sign == 1
    assert crossing.amplitude == pytest.approx(0.25)
    assert "risen" in crossing.describe()


@pytest.mark.parametrize("first, second, sign", [(+0.4, -2.0, -1), (-0.4, +2.0, +1)])
def test_crossing_after_a_small_deviation_of_the_other_sign(first, second, sign):
    # interpolated on the signed deviation towards the side it crosses on
    crossing = deviation_crossing([0.1, 0.2, 0.3], sweep(0, first, second))
    assert crossing.sign == sign
    target = sign * 1.0
    share = (target - first) / (second - first)
    assert crossing.amplitude == pytest.approx(0.2 + 0.1 * share, rel=1e-9)


@pytest.mark.parametrize("deviations, sign, amplitude", [
    ((0, -0.5, -1.5, +4.0), -1, 0.25),
    ((0, +0.5, +1.5, -4.0), +1, 0.25),
])
def test_first_crossing_wins_over_a_larger_later_one(deviations, sign, amplitude):
    crossing = deviation_crossing(AMPLITUDES, sweep(*deviations))
    assert crossing.sign == sign
    assert crossing.amplitude == pytest.approx(amplitude)
    assert crossing.largest == pytest.approx(-sign * 0.04, rel=1e-6)


def test_complex_gains_are_taken_by_magnitude():
    gains = [3.0, 3.0j * 0.995, -3.0 * 0.98]
    crossing = deviation_crossing([0.1, 0.2, 0.3], gains)
    assert crossing.amplitude == pytest.approx(0.2 + 0.1 * 0.5 / 1.5)


def test_reference_given_apart():
    crossing = deviation_crossing(AMPLITUDES, sweep(0.2, 0.4, 0.6, 1.2), reference=3.0)
    assert crossing.amplitude == pytest.approx(0.3 + 0.1 * 0.4 / 0.6)


@pytest.mark.parametrize("amplitudes, gains, message", [
    ([0.1], [3.0], "two or more"),
    ([0.1, 0.2], [3.0], "two or more"),
    ([0.2, 0.1], [3.0, 3.0], "rise strictly"),
    ([0.1, 0.1], [3.0, 3.0], "rise strictly"),
    ([0.1, 0.2], [3.0, float("nan")], "not finite"),
    ([0.1, 0.2], [0.0, 3.0], "zero"),
])
def test_garbled_sweep_fails(amplitudes, gains, message):
    with pytest.raises(MeasureError, match=message):
        deviation_crossing(amplitudes, gains)


def test_sweep_that_starts_past_the_limit_fails():
    with pytest.raises(MeasureError, match="starts at"):
        deviation_crossing(AMPLITUDES, sweep(2, 3, 4, 5), reference=3.0)


def test_sweep_that_starts_past_the_limit_and_comes_back_fails():
    # the first point is 2 % off, so a later crossing says nothing of where the gain left
    with pytest.raises(MeasureError, match=r"starts at a deviation of \+2 %, past the limit"):
        deviation_crossing(AMPLITUDES, [3.06, 3.015, 3.018, 3.036], reference=3.0)


@pytest.mark.parametrize("first", [1.001, -1.001, 1.0])
def test_first_point_at_or_just_past_the_limit_fails(first):
    with pytest.raises(MeasureError, match="starts at"):
        deviation_crossing(AMPLITUDES, sweep(first, 0.5, 0.2, 0.1), reference=3.0)


@pytest.mark.parametrize("first", [0.999, -0.999])
def test_first_point_just_under_the_limit_is_measured(first):
    crossing = deviation_crossing(AMPLITUDES, sweep(first, 0.5, 0.2, 0.1), reference=3.0)
    assert not crossing.reached
    assert crossing.largest == pytest.approx(first / 100, rel=1e-6)


# ngspice files

def test_data_file_read():
    columns = read_wrdata(MEASURE / "point_good.txt", ["time", "out1"])
    assert list(columns["out1"]) == [0.1, -0.002, -0.004]
    assert columns["time"][-1] == pytest.approx(1.004e-5)


@pytest.mark.parametrize("case, message", [
    ("point_missing.txt", "cannot read"),
    ("point_empty.txt", "empty"),
    ("point_garbled.txt", "cannot read"),
    ("point_short_row.txt", "2 values under 3 names"),
    ("point_no_header.txt", "no column"),
])
def test_bad_data_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(MEASURE / case, ["time", "in1", "out1"])


def test_row_count_bound():
    assert len(read_wrdata(MEASURE / "point_good.txt", ["out1"], rows=3)["out1"]) == 3
    with pytest.raises(MeasureError, match="3 rows of data, fewer than 4"):
        read_wrdata(MEASURE / "point_good.txt", ["out1"], rows=4)


def test_one_point_read():
    assert read_point(MEASURE / "one_point.txt", ["vdd_op", "outp_op"]) == {"vdd_op": 1.8, "outp_op": 0.90943765933}


@pytest.mark.parametrize("case, message", [
    ("point_good.txt", "3 rows, not the one row"),
    ("one_point_nan.txt", "not finite"),
    ("point_missing.txt", "cannot read"),
])
def test_bad_point_fails(case, message):
    names = ["time", "out1"] if case.startswith("point") else ["vdd_op", "outp_op"]
    with pytest.raises(MeasureError, match=message):
        read_point(MEASURE / case, names)


def test_record_needs_its_least_samples():
    time, (signal,) = check_record([0.0, 1.0, 2.0], [1, 2, 3], least=3)
    assert signal.dtype == float
    with pytest.raises(MeasureError, match="2 samples, fewer than 3"):
        check_record([0.0, 1.0], [1, 2], least=3)


def test_run_folder_from_the_argument_or_the_environment(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder("given", "post") == Path("given")
    assert run_folder(None, "post") == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run_folder(None, "post") is None
    assert "post: give --dir or set SIGNOFF_DIR" in capsys.readouterr().err


def test_sweep_log_read():
    assert read_sweep_log(MEASURE / "sweep_good.log", 2) == [0.01, 0.2]


@pytest.mark.parametrize("case, message", [
    ("sweep_missing.log", "cannot read"),
    ("sweep_error.log", "Timestep too small"),
    ("sweep_stderr.log", "no such variable"),
    ("sweep_short.log", r"missing \[1\]"),
    ("sweep_twice.log", "twice"),
    ("sweep_garbled.log", "cannot read"),
])
def test_bad_sweep_log_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_sweep_log(MEASURE / case, 2)


def test_log_with_more_points_than_asked_fails():
    with pytest.raises(MeasureError, match=r"unexpected \[1\]"):
        read_sweep_log(MEASURE / "sweep_good.log", 1)
