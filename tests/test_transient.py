import math
import shutil

import numpy as np
import pytest

from conftest import FIGURE
from helpers import CASES
from kiebit.measure import MeasureError
from kiebit.transient import (current_overshoot, input_overshoot, main, ramp_end, settle_time, startup_figures,
                              step_figures, step_of)

TRANSIENT = CASES / "transient"
STEP_AT = 5e-9
# the first sample after the drive's 10 ps edge on the 20 ps grid
RESPONSE_AT = 5.02e-9
PEAK = 3e-3
FINAL = 0.1e-3


# synthetic records

def grid(stop, step, extra=()):
    """Sample times on a fixed step with extra points, each kept once however it rounds."""
    return np.unique(np.round(np.concatenate((np.arange(0, stop + step / 2, step), extra)), 15))


def drive(time, height=1.0):
    return height * np.clip((time - STEP_AT) / 10e-12, 0, 1)


def current_record(stop=60e-9, step=20e-12, extra=()):
    time = grid(stop, step, extra)
    return time, drive(time)


def polyline(points, stop=60e-9, step=20e-12):
    """Record through (time, value) points, flat before the first and after the last."""
    times, values = zip(*points)
    time, mark = current_record(stop, step, times)
    return time, mark, np.interp(time, times, values)


def second_order(time, zeta, natural=2 * math.pi * 30e6):
    """Unit step response of a second-order low-pass, starting at RESPONSE_AT."""
    after = np.maximum(time - RESPONSE_AT, 0)
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + phase) / math.sin(phase)


def ringing(time, first_peak, ratio, final=FINAL, frequency=0.3e9):
    """A final step with a damped sine on top, whose first peak is first_peak past the final value.

    The sine's next trough lies first_peak * ratio below the final value.
    """
    angular = 2 * math.pi * frequency
    decay = -math.log(ratio) * angular / math.pi
    at_peak = math.atan(angular / decay) / angular
    amplitude = first_peak / (math.exp(-decay * at_peak) * math.sin(angular * at_peak))
    after = time - RESPONSE_AT
    wave = final + amplitude * np.exp(-decay * after) * np.sin(angular * after)
    return np.where(after >= 0, wave, 0.0)


def input_record(response, gain=20, height=2e-3, rest=0.0):
    time = grid(250e-9, 200e-12, [STEP_AT + 10e-12])
    return time, drive(time, height), rest + gain * height * response(time)


def current_of(outp, outn=None):
    time, mark = current_record()
    return {"time": time, "mark_v": mark, "outp_v": outp(time), "outn_v": (outn or outp)(time)}


def input_of(response):
    time, vid, vod = input_record(response)
    return {"time": time, "vid": vid, "vod": vod}


# current step

@pytest.mark.parametrize("ratio", [0.3, 0.1])
def test_current_ringing_in_closed_form(ratio):
    time, mark = current_record()
    found = current_overshoot(time, mark, 0.9 + ringing(time, 2.7e-3, ratio))
    assert found.percent == pytest.approx(100 * 2.7e-3 * ratio / (FINAL + 2.7e-3), rel=0.01)
    assert found.peak == pytest.approx(FINAL + 2.7e-3, rel=0.01)
    assert found.final == pytest.approx(FINAL, rel=0.01)


@pytest.mark.parametrize("share, past", [(1.002, True), (0.998, False)])
def test_current_figure_around_20_pct(share, past):
    trough = FINAL - 0.2 * PEAK * share
    points = [(RESPONSE_AT, 0), (6e-9, PEAK), (7e-9, trough), (8e-9, FINAL)]
    found = current_overshoot(*polyline(points))
    assert found.percent == pytest.approx(20 * share, rel=1e-6)
    assert (found.percent > 20) == past


@pytest.mark.parametrize("span, final", [(5e-9, 0.2e-3), (10e-9, 0.15e-3)])
def test_final_value_is_the_time_weighted_mean_of_the_span(span, final):
    # a creep of 0.2 mV over the last 5 ns, sampled 20 times more densely in its first nanosecond
    points = [(RESPONSE_AT, 0), (6e-9, PEAK), (7e-9, 0), (8e-9, 0.1e-3), (55e-9, 0.1e-3), (60e-9, 0.3e-3)]
    time, mark = current_record(extra=np.arange(55e-9, 56e-9, 1e-12))
    found = current_overshoot(time, mark, np.interp(time, *zip(*points)), final_span=span)
    assert found.final == pytest.approx(final, rel=1e-6)
    assert found.percent == pytest.approx(100 * final / PEAK, rel=1e-6)


def test_small_spike_ahead_of_a_larger_final_value():
    # the spike lies below the final value, so the first peak is the end of the slow rise and nothing follows it
    points = [(RESPONSE_AT, 0), (6e-9, 0.5e-3), (7e-9, 0.2e-3), (30e-9, 1.9e-3), (45e-9, 2e-3)]
    found = current_overshoot(*polyline(points))
    assert found.percent == 0
    assert found.peak == pytest.approx(2e-3)
    assert found.final == pytest.approx(2e-3)


def test_negative_current_step():
    time, mark = current_record()
    found = current_overshoot(time, mark, 0.9 - ringing(time, 2.7e-3, 0.3))
    assert found.percent == pytest.approx(100 * 2.7e-3 * 0.3 / (FINAL + 2.7e-3), rel=0.01)
    assert found.peak == pytest.approx(-(FINAL + 2.7e-3), rel=0.01)
    assert found.final == pytest.approx(-FINAL, rel=0.01)


def test_falling_marker_is_a_step_too():
    time, mark = current_record()
    found = current_overshoot(time, 1 - mark, 0.9 + ringing(time, 2.7e-3, 0.3))
    assert found.percent == pytest.approx(100 * 2.7e-3 * 0.3 / (FINAL + 2.7e-3), rel=0.01)


# input step

@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_input_second_order_in_closed_form(zeta):
    time, vid, vod = input_record(lambda time: second_order(time, zeta), rest=-0.2e-3)
    found = input_overshoot(time, vid, vod)
    assert found.percent == pytest.approx(100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2)), rel=0.01)
    assert found.final == pytest.approx(40e-3, rel=1e-4)


@pytest.mark.parametrize("share, past", [(1.002, True), (0.998, False)])
def test_input_figure_around_20_pct(share, past):
    points = ([RESPONSE_AT, 30e-9, 60e-9], [0, 1 + 0.2 * share, 1])
    time, vid, vod = input_record(lambda time: np.interp(time, *points))
    found = input_overshoot(time, vid, vod)
    assert found.percent == pytest.approx(20 * share, rel=1e-6)
    assert (found.percent > 20) == past


@pytest.mark.parametrize("height, figure", [(1.25, 25.0), (0.5, 0.0)])
def test_input_spike_above_and_below_the_final_value(height, figure):
    points = ([RESPONSE_AT, 8e-9, 12e-9, 150e-9], [0, height, 0.2, 1])
    time, vid, vod = input_record(lambda time: np.interp(time, *points))
    assert input_overshoot(time, vid, vod).percent == pytest.approx(figure)


def test_negative_input_step():
    time, vid, vod = input_record(lambda time: second_order(time, 0.3))
    found = input_overshoot(time, -vid, -vod)
    assert found.percent == pytest.approx(100 * math.exp(-0.3 * math.pi / math.sqrt(1 - 0.09)), rel=0.01)
    assert found.peak < found.final < 0


def test_final_value_is_read_at_the_time_asked():
    # 0.2 us after the step the droop has taken 10 % off, so the peak reads 1 / 0.9
    points = ([RESPONSE_AT, 20e-9, RESPONSE_AT + 0.2e-6 - 10e-12], [0, 1, 0.9])
    time, vid, vod = input_record(lambda time: np.interp(time, *points))
    assert input_overshoot(time, vid, vod).percent == pytest.approx(100 / 9, rel=1e-3)


# worst of the two outputs and the two steps

@pytest.mark.parametrize("worse", ["outp_v", "outn_v"])
def test_worse_output_is_taken(worse):
    small = lambda time: 0.9 + ringing(time, 2.7e-3, 0.1)
    large = lambda time: 0.9 + ringing(time, 2.2e-3, 0.3)
    outp, outn = (large, small) if worse == "outp_v" else (small, large)
    figures = step_figures(current_of(outp, outn), input_of(lambda time: second_order(time, 0.6)))
    assert figures["current_overshoot_pct"] == pytest.approx(100 * 2.2e-3 * 0.3 / (FINAL + 2.2e-3), rel=0.01)
    assert figures["current_peak_mv"] == pytest.approx(2.3, rel=0.01)
    assert figures["current_final_mv"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("zeta, larger", [(0.6, "current_overshoot_pct"), (0.3, "input_overshoot_pct")])
def test_larger_step_figure_is_taken(zeta, larger):
    # about 29 % from the ringing against 9.5 % and 37 % from the input step
    figures = step_figures(current_of(lambda time: 0.9 + ringing(time, 2.2e-3, 0.3)),
                           input_of(lambda time: second_order(time, zeta)))
    smaller = ({"current_overshoot_pct", "input_overshoot_pct"} - {larger}).pop()
    assert figures["overshoot_pct"] == figures[larger] > figures[smaller]


# records that cannot be measured

def test_step_time_and_rest_sample():
    time, mark = current_record()
    found = step_of(time, mark)
    assert found.time == pytest.approx(STEP_AT + 10e-12)
    assert time[found.rest] == pytest.approx(STEP_AT)


@pytest.mark.parametrize("case, message", [
    ("flat marker", "no step"),
    ("step before the record", "already moving"),
    ("output still", "first peak is zero"),
    ("time back", "rise strictly"),
    ("not finite", "not finite"),
    ("short record", "within the final span"),
])
def test_bad_current_record_fails(case, message):
    time, mark = current_record()
    output = 0.9 + ringing(time, 2.7e-3, 0.3)
    if case == "flat marker":
        mark = np.ones_like(time)
    elif case == "step before the record":
        time, mark, output = time[251:], mark[251:], output[251:]
        mark[0] = 0.4
    elif case == "output still":
        output = np.full_like(time, 0.9)
    elif case == "time back":
        time[100] = time[99]
    elif case == "not finite":
        output[2000] = np.inf
    else:
        time, mark, output = time[:500], mark[:500], output[:500]
    with pytest.raises(MeasureError, match=message):
        current_overshoot(time, mark, output)


@pytest.mark.parametrize("case, message", [
    ("flat drive", "no step"),
    ("no change", "no final change"),
    ("short record", "before the final value"),
    ("not finite", "not finite"),
])
def test_bad_input_record_fails(case, message):
    time, vid, vod = input_record(lambda time: second_order(time, 0.3))
    if case == "flat drive":
        vid = np.zeros_like(time)
    elif case == "no change":
        vod = np.zeros_like(time)
    elif case == "short record":
        time, vid, vod = time[time < 200e-9], vid[time < 200e-9], vod[time < 200e-9]
    else:
        vod[50] = np.nan
    with pytest.raises(MeasureError, match=message):
        input_overshoot(time, vid, vod)


# start-up

RAMP = 10e-6
TAU = 10e-6


def startup_record(outp, outn=None, stop=300e-6, step=200e-9):
    time = grid(stop, step)
    vdd = 1.8 * np.minimum(time / RAMP, 1)
    return {"time": time, "vdd_v": vdd, "outp_v": outp(time), "outn_v": (outn or outp)(time)}


def settling(start=0.3, tau=TAU, final=0.9):
    """Linear rise to final + start over the ramp, then an exponential decay to final."""
    return lambda time: np.where(time < RAMP, (final + start) * time / RAMP,
                                 final + start * np.exp(-(time - RAMP) / tau))


POINT = {"vdd_op": 1.8, "outp_op": 0.9, "outn_op": 0.9}


def test_exponential_settle_in_closed_form():
    figures = startup_figures(POINT, startup_record(settling()))
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(0.3 / 0.01), rel=0.01)


def test_inside_the_band_from_the_ramp_end():
    figures = startup_figures(POINT, startup_record(settling(start=0.008)))
    assert figures == {"settle_us": 0, "settle_p_us": 0, "settle_n_us": 0}


@pytest.mark.parametrize("slower", ["p", "n"])
def test_slower_output_is_taken(slower):
    slow, fast = settling(tau=2 * TAU), settling()
    outp, outn, faster = (slow, fast, "n") if slower == "p" else (fast, slow, "p")
    figures = startup_figures(POINT, startup_record(outp, outn))
    hand = 1e6 * TAU * math.log(30)
    assert figures["settle_us"] == figures[f"settle_{slower}_us"] == pytest.approx(2 * hand, rel=0.01)
    assert figures[f"settle_{faster}_us"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("outp, message", [
    (lambda time: 0.9 + 0.02 * np.cos(2 * math.pi * 50e3 * (time - 300e-6)), r"still \+20 mV off"),
    (settling(final=0.92), r"still \+20 mV off"),
])
def test_output_that_never_settles_fails(outp, message):
    with pytest.raises(MeasureError, match=message):
        startup_figures(POINT, startup_record(outp))


@pytest.mark.parametrize("settled, passes", [(239.6e-6, True), (240.4e-6, False)])
def test_settling_around_the_hold(settled, passes):
    # the hold of 50 us before the end at 300 us leaves 240 us after the ramp's end
    record = startup_record(settling(tau=settled / math.log(30)))
    if passes:
        assert startup_figures(POINT, record)["settle_us"] == pytest.approx(settled * 1e6, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="less than the hold"):
            startup_figures(POINT, record)


def test_ramp_end_and_band_crossing():
    record = startup_record(settling())
    assert ramp_end(record["time"], record["vdd_v"], 1.8) == pytest.approx(RAMP)
    time = np.array([0, 1e-6, 2e-6, 60e-6])
    # the band edge at +10 mV lies a quarter of the way from +15 mV to -5 mV
    assert settle_time(time, [0.9, 0.915, 0.895, 0.9], 0.9, 0.5e-6, hold=0) == pytest.approx(0.75e-6)


def test_vdd_that_never_reaches_its_value_fails():
    with pytest.raises(MeasureError, match="vdd never comes within 1 mV"):
        startup_figures({**POINT, "vdd_op": 1.81}, startup_record(settling()))


# command line

RUN_FILES = ["step_current.txt", "step_input.txt", "startup.txt", "startup_op.txt"]


def run(command, folder, capsys):
    code = main([command, "--dir", str(folder)])
    captured = capsys.readouterr()
    return code, dict(FIGURE.findall(captured.out)), captured


def test_hand_figures_of_the_case_files(capsys):
    code, figures, _ = run("step", TRANSIENT, capsys)
    assert code == 0
    assert list(figures) == ["current_overshoot_pct", "input_overshoot_pct", "overshoot_pct",
                             "current_peak_mv", "current_final_mv"]
    assert [float(value) for value in figures.values()] == pytest.approx([10, 12.5, 12.5, 2, 0.1])
    code, figures, _ = run("startup", TRANSIENT, capsys)
    assert code == 0
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(
        {"settle_us": 46, "settle_p_us": 38, "settle_n_us": 46})


@pytest.mark.parametrize("options, message", [
    (["step", "--final-span", "15"], "within the final span"),
    (["step", "--final-after", "0.3"], "before the final value"),
    (["startup", "--hold", "250"], "less than the hold of 250 us"),
])
def test_options_are_read_in_their_units(capsys, options, message):
    assert main([*options, "--dir", str(TRANSIENT)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err


def test_wider_band(capsys):
    # outp now enters the band exactly at its 40 us sample, and outn 0.4 of the way from 40 to 60 us
    assert main(["startup", "--band", "20", "--dir", str(TRANSIENT)]) == 0
    assert capsys.readouterr().out == "settle_us = 38\nsettle_p_us = 30\nsettle_n_us = 38\n"


def test_command_reads_the_signoff_folder(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(TRANSIENT))
    assert main(["startup"]) == 0
    assert "settle_us = 46\n" in capsys.readouterr().out


def test_command_without_a_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["step"]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("command, name, replacement, message", [
    ("step", "step_current.txt", None, "cannot read"),
    ("step", "step_input.txt", "empty.txt", "is empty"),
    ("step", "step_current.txt", "step_current_garbled.txt", "cannot read"),
    ("step", "step_input.txt", "step_input_no_vod.txt", "no column vod"),
    ("startup", "startup.txt", None, "cannot read"),
    ("startup", "startup_op.txt", "empty.txt", "is empty"),
    ("startup", "startup.txt", "startup_garbled.txt", "cannot read"),
    ("startup", "startup_op.txt", "step_input.txt", "no column vdd_op"),
    ("startup", "startup_op.txt", "startup_op_two_rows.txt", "2 rows"),
    ("startup", "startup_op.txt", "startup_op_vdd_high.txt", "vdd never comes"),
])
def test_bad_run_folder_fails(tmp_path, capsys, command, name, replacement, message):
    for good in RUN_FILES:
        shutil.copy(TRANSIENT / good, tmp_path)
    (tmp_path / name).unlink()
    if replacement:
        shutil.copy(TRANSIENT / replacement, tmp_path / name)
    code, figures, captured = run(command, tmp_path, capsys)
    assert code == 1
    assert figures == {} and captured.out == ""
    assert captured.err.startswith(f"{command}: ") and message in captured.err


def test_unsettled_run_prints_no_time(tmp_path, capsys):
    record = startup_record(settling(final=0.92))
    shutil.copy(TRANSIENT / "startup_op.txt", tmp_path)
    names = ["time", "vdd_v", "outp_v", "outn_v"]
    rows = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row)
                                for row in zip(*(record[name] for name in names))]
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    code, figures, captured = run("startup", tmp_path, capsys)
    assert code == 1 and captured.out == ""
    assert "outp: the output is still +20 mV off" in captured.err
