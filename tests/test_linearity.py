import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import FIGURE
from helpers import CASES, ROOT
from kiebit.linearity import check_range, intermodulation, main, measure_level, sweep_levels
from kiebit.measure import MeasureError, window

LINEARITY = CASES / "linearity"
FREQUENCY = 1e6
PERIOD = 1 / FREQUENCY
STEP = 10e-9
SAMPLES = 100
GAIN = 20.0
# output peaks of the sweep bench's levels, in volts
LEVELS = (5e-3, 12.5e-3, 25e-3, 50e-3, 100e-3, 150e-3, 202.5e-3)


# synthetic records

def stepped(levels=LEVELS, deviations=None, periods=3, response=None, spoiled=None):
    """A sweep of sines at 1 MHz, periods each level, with the output peak of each level as its marker.

    The output is the gain times (1 + deviation) of each level, or response(input)
    when given. The first period of every level has its gain off by spoiled.
    """
    deviations = np.zeros(len(levels)) if deviations is None else np.asarray(deviations) / 100
    sample = np.arange(len(levels) * periods * SAMPLES + 1)
    period = sample // SAMPLES
    index = np.minimum(period // periods, len(levels) - 1)
    time = sample * STEP
    marker = np.asarray(levels)[index]
    source = marker / GAIN * np.sin(2 * math.pi * FREQUENCY * time)
    if response is not None:
        return time, source, response(source), marker
    gains = GAIN * (1 + deviations[index])
    if spoiled is not None:
        gains = np.where(period % periods == 0, gains * (1 + spoiled), gains)
    return time, source, gains * source, marker


def two_tones(amplitude=0.1 / GAIN, a3=-400.0, spurs=(0.0, 0.0), span=12e-6, upper=1.0):
    """Two tones through y = GAIN x + a3 x^3, with spurs added at 0.9 and 1.2 MHz."""
    time = np.arange(round(span / STEP) + 1) * STEP
    source = amplitude * (np.sin(2 * math.pi * 1e6 * time) + upper * np.sin(2 * math.pi * 1.1e6 * time))
    response = GAIN * source + a3 * source ** 3
    response += spurs[0] * np.sin(2 * math.pi * 0.9e6 * time) + spurs[1] * np.sin(2 * math.pi * 1.2e6 * time)
    return time, response


def write_columns(path, columns):
    """Columns {name: values} as wrdata writes them with wr_singlescale and wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + "".join(f"{value: .10e}  " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(folder, sweep=None, twotone=None):
    """A run folder holding the ac reference, a sweep and a two-tone record."""
    shutil.copy(LINEARITY / "ac_good.txt", folder / "sweep_ac.txt")
    time, source, response, marker = sweep or stepped()
    write_columns(folder / "sweep.txt", {"time": time, "vid": source, "vod": response, "lev": marker})
    time, response = twotone or two_tones()
    write_columns(folder / "twotone.txt", {"time": time, "vid": response / GAIN, "vod": response})
    return folder


def figures(capsys, argv):
    code = main(argv)
    captured = capsys.readouterr()
    return code, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured


def closed_form(a3, amplitude, a1=GAIN):
    """Gain deviation of a cubic at input peak amplitude, and its IM3 over a tone, as fractions."""
    return 0.75 * a3 / a1 * amplitude ** 2


# sine read back

def test_pure_sine_reads_back_its_hand_figure():
    time, source, response, _ = stepped(levels=(0.1,), periods=4)
    value, amplitude = measure_level(time, source, response, FREQUENCY, 1, 3)
    # 0.1 V peak is 200 mVpp, at a gain of 20
    assert amplitude == pytest.approx(0.2, rel=1e-9)
    assert value == pytest.approx(20.0, rel=1e-9)

    # the same integral over half a period, taken for a whole one, reads half the figure
    cut, (half,) = window(time, [response], PERIOD, 1.5 * PERIOD)
    product = half * np.exp(-2j * math.pi * FREQUENCY * cut)
    wrong = 2 * abs(2 * np.trapezoid(product, cut) / PERIOD)
    assert wrong == pytest.approx(0.1, rel=1e-6)
    assert wrong != pytest.approx(amplitude, rel=0.01)


# gain deviation over the sweep

@pytest.mark.parametrize("top", [1.001, 0.999, -1.001, -0.999])
def test_deviation_just_around_one_percent_at_the_top(top):
    deviations = (0, 0.1, 0.2, 0.3, 0.5, 0.7, top)
    sweep = sweep_levels(*stepped(deviations=deviations), GAIN)
    assert 100 * sweep.worst.deviation == pytest.approx(top, rel=1e-6)
    assert sweep.worst.marker == LEVELS[-1]


@pytest.mark.parametrize("deviations, worst, marker", [
    ((-0.9, 0, 0.1, 0.2, 0.3, 0.4, 0.5), -0.9, LEVELS[0]),
    ((0.5, 0, 0.1, 0.2, 0.3, 0.4, -0.9), -0.9, LEVELS[-1]),
    ((0.9, 0, -0.1, -0.2, -0.3, -0.4, -0.5), 0.9, LEVELS[0]),
    ((-0.5, 0, -0.1, -0.2, -0.3, -0.4, 0.9), 0.9, LEVELS[-1]),
    ((0.1, 0.2, -0.7, 0.3, 0.6, 0.2, 0.1), -0.7, LEVELS[2]),
    ((-0.1, -0.2, 0.7, -0.3, -0.6, -0.2, -0.1), 0.7, LEVELS[2]),
])
def test_largest_deviation_and_its_sign_are_picked(deviations, worst, marker):
    sweep = sweep_levels(*stepped(deviations=deviations), GAIN)
    assert 100 * sweep.worst.deviation == pytest.approx(worst, rel=1e-6)
    assert sweep.worst.marker == marker
    assert [level.amplitude for level in sweep.levels] == pytest.approx([2 * level for level in LEVELS], rel=0.01)


def test_first_period_of_each_level_is_skipped():
    record = stepped(spoiled=0.05)
    sweep = sweep_levels(*record, GAIN)
    assert [level.periods for level in sweep.levels] == [2] * len(LEVELS)
    assert abs(sweep.worst.deviation) < 1e-9
    # without the skip the first period's 5 % shows as a third of it
    assert sweep_levels(*record, GAIN, skip=0).worst.deviation == pytest.approx(0.05 / 3, rel=1e-6)


def test_cubic_deviation_against_its_closed_form():
    a3 = -1300.0
    sweep = sweep_levels(*stepped(response=lambda x: GAIN * x + a3 * x ** 3), GAIN)
    top = sweep.levels[-1]
    assert top.deviation == pytest.approx(closed_form(a3, LEVELS[-1] / GAIN), rel=0.01)


@pytest.mark.parametrize("record, skip, message", [
    (stepped(levels=(5e-3,), periods=7), 1, "fewer than two"),
    (stepped(periods=1), 1, "none left after skipping 1"),
    (stepped(periods=3), 3, "none left after skipping 3"),
])
def test_sweep_that_cannot_be_measured_fails(record, skip, message):
    with pytest.raises(MeasureError, match=message):
        sweep_levels(*record, GAIN, skip=skip)


@pytest.mark.parametrize("bottom, top, message", [
    (10.49e-3, 400.1e-3, None),
    (10.51e-3, 400.1e-3, "lowest level gives 10.51 mVpp"),
    (10.49e-3, 399.9e-3, "short of 400 mVpp"),
])
def test_sweep_range_just_around_its_ends(bottom, top, message):
    sweep = sweep_levels(*stepped(levels=(bottom / 2, 0.1, top / 2)), GAIN)
    if message is None:
        check_range(sweep)
    else:
        with pytest.raises(MeasureError, match=message):
            check_range(sweep)


# two tones

@pytest.mark.parametrize("a3", [-400.0, 400.0])
def test_cubic_im3_against_its_closed_form(a3):
    amplitude = 0.1 / GAIN
    result = intermodulation(*two_tones(amplitude, a3))
    expected = abs(closed_form(a3, amplitude))
    assert 10 ** (result.low_dbc / 20) == pytest.approx(expected, rel=0.01)
    assert 10 ** (result.high_dbc / 20) == pytest.approx(expected, rel=0.01)
    assert 2 * min(abs(result.lower), abs(result.upper)) == pytest.approx(result.tone_vpp)


@pytest.mark.parametrize("side", [0, 1])
def test_worse_side_is_picked(side):
    # a spur three times the cubic's product on one side leaves that side the worse by at least 6 dB
    product = 0.75 * 400.0 * (0.1 / GAIN) ** 3
    spurs = [0.0, 0.0]
    spurs[side] = 3 * product
    result = intermodulation(*two_tones(spurs=spurs))
    sides = [result.low_dbc, result.high_dbc]
    assert result.worst_dbc == sides[side]
    assert sides[side] > sides[1 - side] + 6


def test_record_at_and_under_the_window_and_settle():
    intermodulation(*two_tones(span=12e-6))
    intermodulation(*two_tones(span=10e-6), settle=0)
    with pytest.raises(MeasureError, match="less than the 1e-05 s window"):
        intermodulation(*two_tones(span=11.99e-6))


@pytest.mark.parametrize("upper, message", [(0.0, "one is missing"), (0.099, "one is missing"), (0.101, None)])
def test_missing_tone_fails(upper, message):
    record = two_tones(upper=upper, a3=0.0, spurs=(1e-6, 1e-6))
    if message is None:
        intermodulation(*record)
    else:
        with pytest.raises(MeasureError, match=message):
            intermodulation(*record)


# command line

def test_command_line_prints_the_figures(tmp_path, capsys, monkeypatch):
    deviations = (0, 0.1, 0.2, -0.6, 0.3, 0.4, 0.5)
    folder = run_folder(tmp_path, sweep=stepped(deviations=deviations))
    code, found, _ = figures(capsys, ["sweep", "--dir", str(folder)])
    assert code == 0
    assert found == pytest.approx({"gain_dev_pct": 0.6, "gain_dev_signed_pct": -0.6, "top_mvpp": 405.0 * 1.005,
                                   "gain_ss": GAIN}, rel=1e-5)

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, found, _ = figures(capsys, ["twotone"])
    assert code == 0
    assert set(found) == {"im3_dbc", "im3_low_dbc", "im3_high_dbc", "tone_mvpp"}
    assert found["tone_mvpp"] == pytest.approx(200, rel=0.01)


def test_command_line_without_a_folder_stops(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, found, captured = figures(capsys, ["sweep"])
    assert code == 2 and not found and "SIGNOFF_DIR" in captured.err


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = re.sub(r"e-0", "#e-0", lines[len(lines) // 2], count=1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words[:-1]) for words in lines) + "\n")


@pytest.mark.parametrize("command, name, spoil, message", [
    ("sweep", "sweep.txt", os.remove, "cannot read"),
    ("sweep", "sweep_ac.txt", os.remove, "cannot read"),
    ("twotone", "twotone.txt", os.remove, "cannot read"),
    ("sweep", "sweep.txt", "empty.txt", "is empty"),
    ("sweep", "sweep_ac.txt", "empty.txt", "is empty"),
    ("twotone", "twotone.txt", "empty.txt", "is empty"),
    ("sweep", "sweep.txt", garble, "cannot read"),
    ("sweep", "sweep_ac.txt", "ac_garbled.txt", "cannot read"),
    ("twotone", "twotone.txt", garble, "cannot read"),
    ("sweep", "sweep.txt", drop_column, "no column lev"),
    ("sweep", "sweep_ac.txt", "ac_no_gain.txt", "no column gain_ss"),
    ("twotone", "twotone.txt", drop_column, "no column vod"),
    ("sweep", "sweep_ac.txt", "ac_zero.txt", "not a positive number"),
    ("sweep", "sweep_ac.txt", "ac_negative.txt", "not a positive number"),
    ("sweep", "sweep_ac.txt", "ac_nan.txt", "not finite"),
    ("sweep", "sweep_ac.txt", "ac_elsewhere.txt", "not 1e\\+06 Hz"),
])
def test_bad_file_fails_without_a_figure(tmp_path, capsys, command, name, spoil, message):
    folder = run_folder(tmp_path)
    if isinstance(spoil, str):
        shutil.copy(LINEARITY / spoil, folder / name)
    else:
        spoil(folder / name)
    code, found, captured = figures(capsys, [command, "--dir", str(folder)])
    assert code == 1 and captured.out == "" and not found
    assert re.search(message, captured.err)


@pytest.mark.parametrize("command, record, message", [
    ("twotone", {"twotone": two_tones(span=11e-6)}, "less than the 1e-05 s window"),
    ("sweep", {"sweep": stepped(levels=LEVELS[:-1])}, "short of 400 mVpp"),
    ("sweep", {"sweep": stepped(levels=(25e-3, 100e-3, 202.5e-3))}, "lowest level gives 50 mVpp"),
])
def test_record_out_of_range_fails_without_a_figure(tmp_path, capsys, command, record, message):
    folder = run_folder(tmp_path, **record)
    code, found, captured = figures(capsys, [command, "--dir", str(folder)])
    assert code == 1 and captured.out == "" and not found
    assert message in captured.err


# ngspice end to end

def test_cubic_deck_through_the_posts(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path, so the deck cannot run")
    deck = (LINEARITY / "cubic.sp").read_text()
    a1, a3 = (float(value) for value in re.search(r"^\.param a1=(\S+) a3=(\S+)$", deck, re.M).groups())
    shutil.copy(LINEARITY / "cubic.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr

    found = {}
    for command in ("sweep", "twotone"):
        post = subprocess.run([sys.executable, "-m", "kiebit.linearity", command], cwd=ROOT, capture_output=True,
                              text=True, timeout=60, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
        assert post.returncode == 0, post.stderr
        found.update((name, float(value)) for name, value in FIGURE.findall(post.stdout))

    top = 0.2025 / a1
    assert found["gain_ss"] == pytest.approx(a1, rel=1e-6)
    assert found["gain_dev_signed_pct"] == pytest.approx(100 * closed_form(a3, top, a1), rel=0.01)
    assert found["gain_dev_pct"] == pytest.approx(abs(found["gain_dev_signed_pct"]))
    assert found["top_mvpp"] == pytest.approx(2e3 * (a1 * top + 0.75 * a3 * top ** 3), rel=1e-3)
    assert 10 ** (found["im3_dbc"] / 20) == pytest.approx(abs(closed_form(a3, 0.1 / a1, a1)), rel=0.01)
