import subprocess
import sys

import pytest

from conftest import CASES
from kiebit.headroom import check_headroom, main
from kiebit.measure import MeasureError

HEADROOM = CASES / "headroom"
PAIR = "xop1.xpair.xa_0_0_0"
LOAD = "xop1.xload.xa_0_0_0"
DEVICES = [PAIR, LOAD]


def write_log(path, values):
    """op lines for {device: (vds, vdsat)}, among lines of the kind ngspice prints around them."""
    lines = ["Circuit: op-amp headroom at tt", "No. of Data Rows : 1"]
    for device, (vds, vdsat) in values.items():
        lines += [f"op {device} vds {vds}", f"op {device} vdsat {vdsat}"]
    path.write_text("\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n")
    return path


# limit

@pytest.mark.parametrize("vds, passed", [(0.299, False), (0.3, True), (0.301, True)])
def test_limit(tmp_path, vds, passed):
    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (vds, 0.2)})
    headroom = check_headroom(path, DEVICES)
    assert headroom.worst == (LOAD, pytest.approx(vds - 0.2, abs=1e-9))
    assert headroom.passed is passed


@pytest.mark.parametrize("sign", [1, -1])
def test_pfet_and_nfet_signs_alike(tmp_path, sign):
    path = write_log(tmp_path / "op.out", {PAIR: (sign * 0.6, sign * 0.2), LOAD: (sign * 0.5, sign * 0.2)})
    assert check_headroom(path, DEVICES).margins == [(LOAD, pytest.approx(0.3)), (PAIR, pytest.approx(0.4))]


@pytest.mark.parametrize("values, worst", [
    ({PAIR: (0.412, 0.187), LOAD: (0.530, 0.241)}, PAIR),
    ({PAIR: (0.530, 0.241), LOAD: (0.412, 0.187)}, LOAD),
])
def test_worst_device_either_way_round(tmp_path, values, worst):
    headroom = check_headroom(write_log(tmp_path / "op.out", values), DEVICES)
    assert headroom.worst == (worst, pytest.approx(0.225))
    assert [margin for _, margin in headroom.margins] == pytest.approx([0.225, 0.289])


@pytest.mark.parametrize("vds, passed", [(-0.299, False), (-0.3, True)])
def test_swapped_device_limit(tmp_path, vds, passed):
    # an extracted finger netlisted source first gives a negative vds in forward operation
    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (vds, 0.2)})
    headroom = check_headroom(path, DEVICES, swapped={LOAD})
    assert headroom.worst == (LOAD, pytest.approx(-vds - 0.2, abs=1e-9))
    assert headroom.passed is passed


def test_swapped_device_running_forward_is_reversed(tmp_path):
    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (-0.5, 0.2)})
    with pytest.raises(MeasureError, match=f"{PAIR} is reversed"):
        check_headroom(path, DEVICES, swapped={PAIR, LOAD})


def test_swapped_device_off_the_list_fails(tmp_path):
    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (0.5, 0.2)})
    with pytest.raises(MeasureError, match="swapped devices not on the list: xop1.xd_0_0_0"):
        check_headroom(path, DEVICES, swapped={"xop1.xd_0_0_0"})


def test_hierarchical_names_and_order_of_the_list():
    assert check_headroom(HEADROOM / "two_devices.out", [LOAD, PAIR]).margins == [
        (PAIR, pytest.approx(0.225)), (LOAD, pytest.approx(0.289))]


# bad logs

@pytest.mark.parametrize("case, message", [
    ("missing_device.out", f"{LOAD} is not in the log"),
    ("missing_vdsat.out", f"no vdsat for {LOAD}"),
    ("missing_vds.out", f"no vds for {LOAD}"),
    ("missing_value.out", "cannot read 'op xop1.xload.xa_0_0_0 vdsat'"),
    ("extra_device.out", "not on the list: xop1.xtail.xa_0_0_0"),
    ("garbled_value.out", "cannot read"),
    ("twice.out", "given twice"),
    ("error_line.out", "Error: no such device"),
    ("error_inside.out", "parse error: unknown subcircuit"),
    ("reversed.out", f"{LOAD} is reversed"),
    ("absent.out", "cannot read"),
])
def test_bad_log_fails(case, message, capsys):
    with pytest.raises(MeasureError, match=message):
        check_headroom(HEADROOM / case, DEVICES)
    assert main([str(HEADROOM / case), *DEVICES]) == 2
    out, err = capsys.readouterr()
    assert out == "" and message in err


@pytest.mark.parametrize("value", ["nan", "inf", "0.2V", "--"])
def test_value_that_is_no_number_fails(tmp_path, value):
    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (0.5, value)})
    with pytest.raises(MeasureError, match="cannot read"):
        check_headroom(path, DEVICES)


@pytest.mark.parametrize("devices, message", [([], "no devices"), ([PAIR, LOAD, PAIR], "named twice")])
def test_bad_list_fails(devices, message):
    with pytest.raises(MeasureError, match=message):
        check_headroom(HEADROOM / "two_devices.out", devices)


# ngspice

def test_ngspice_lone_devices():
    # both lvt devices forward in saturation, the pfet's vds and vdsat positive as the nfet's
    headroom = check_headroom(HEADROOM / "saturation.out", ["xmn", "xmp"])
    assert headroom.margins == [("xmp", pytest.approx(0.895407 - 0.386512, abs=1e-9)),
                                ("xmn", pytest.approx(0.898713 - 0.173864, abs=1e-9))]
    assert headroom.passed


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "kiebit.headroom"]
    good = subprocess.run(command + [str(HEADROOM / "saturation.out"), "xmn", "xmp"], capture_output=True,
                          text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines() == ["xmp 508.9 mV", "xmn 724.8 mV", "headroom_worst_mv = 508.9"]

    path = write_log(tmp_path / "op.out", {PAIR: (0.6, 0.2), LOAD: (0.299, 0.2)})
    low = subprocess.run(command + [str(path), *DEVICES], capture_output=True, text=True)
    assert low.returncode == 1
    assert low.stdout.splitlines()[-1] == "headroom_worst_mv = 99.0"

    bad = subprocess.run(command + [str(HEADROOM / "reversed.out"), *DEVICES], capture_output=True, text=True)
    assert bad.returncode == 2 and bad.stdout == "" and "reversed" in bad.stderr

    # the load of reversed.out, swapped, is forward
    swapped = subprocess.run(command + [str(HEADROOM / "reversed.out"), *DEVICES, "--swapped", LOAD],
                             capture_output=True, text=True)
    assert swapped.returncode == 0
    assert swapped.stdout.splitlines() == [f"{PAIR} 225.0 mV", f"{LOAD} 289.0 mV", "headroom_worst_mv = 225.0"]
