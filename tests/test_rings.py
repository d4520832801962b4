import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from helpers import PRIMITIVES, ROOT, CaseFolder, built, flipped, magic_built
from kiebit.checks.gds import DIFF, DRAWN, KIT_CELLS, CheckError, flat
from kiebit.checks.rings import RINGED, check, main, report, ring_kind
from kiebit.params.common import load_table

CASES = Path(__file__).parent / "cases" / "rings"
RINGED_CELLS = sorted(path.stem for path in PRIMITIVES.glob("*.toml") if load_table(path).get("kind") in RINGED)
CASE = CaseFolder(CASES)


def lines(path):
    return report(check(path))


@pytest.fixture(scope="module")
def magic_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    magic_built(CASES / "nfet_guard.tcl", folder)
    return folder


# built cells

@pytest.mark.parametrize("cell", RINGED_CELLS)
def test_built_cell_passes(cell):
    result = check(built(cell))
    assert result.passed, report(result)
    assert len(result.rings) == 1


def test_every_ringed_kind_is_in_the_library():
    kinds = {load_table(PRIMITIVES / f"{cell}.toml")["kind"] for cell in RINGED_CELLS}
    assert kinds == set(RINGED)


@pytest.mark.parametrize("cell, devices", [("ring_pplus", 0), ("ring_nwell", 0), ("res_array", 10),
                                           ("pair_cc_nfet", 12), ("pnp_array", 51)])
def test_hole_holds_every_device(cell, devices):
    assert check(built(cell)).devices == devices


def test_capacitor_array_has_no_ring():
    with pytest.raises(CheckError, match="cap_array: kind 'caparray' is drawn without a ring"):
        ring_kind(PRIMITIVES / "cap_array.toml")


def test_garbled_set_fails():
    with pytest.raises(CheckError, match="cannot read"):
        ring_kind(ROOT / "tests" / "cases" / "params" / "ring_garbled.toml")


# a guard ring drawn by the kit's generator

def test_guard_ring_inside_the_device_cell_passes(magic_layouts):
    path = magic_layouts / "nfet_guard.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    (device,) = [layout.cell(index) for index in top.each_child_cell()]
    assert device.name.startswith(f"{KIT_CELLS}nfet_01v8")
    assert db.Region(top.shapes(layout.layer(*DRAWN["tap"]))).is_empty()

    result = check(path)
    assert report(result) == ["PASS nfet_guard: 1 ring, one polygon with one hole, holding 1 device"]
    diffusion = flat(layout, top, DIFF)
    assert diffusion.count() == 1
    assert diffusion.not_inside(db.Region(result.rings[0].holes)).is_empty()


def test_guard_ring_cut_inside_the_device_cell_fails(tmp_path, magic_layouts):
    assert lines(CASE.edited("nfet_guard_right_cut", tmp_path, magic_layouts)) == [
        "FAIL nfet_guard: ring 1 at (-0.085, -0.085) to (1.665, 2.075) um is open, a gap of 0.200 um "
        "on the right side from (1.665, 0.900) to (1.665, 1.100) um"]


def test_diffusion_outside_a_guard_ring_fails(tmp_path, magic_layouts):
    assert lines(CASE.edited("nfet_guard_diffusion_outside", tmp_path, magic_layouts)) == [
        "FAIL nfet_guard: the diffusion at (2.750, 1.000) um ((2.500, 0.750) to (3.000, 1.250) um) "
        "lies in no ring's hole"]


def test_cut_all_reaches_every_placement_of_a_subcell(tmp_path):
    (tmp_path / "drawn").mkdir()
    drawn = CASE.drawn("two_rings", tmp_path / "drawn")
    path = CASE.edited("two_rings_cut_all", tmp_path, tmp_path / "drawn")

    layouts = [db.Layout(), db.Layout()]
    for layout, gds in zip(layouts, (drawn, path)):
        layout.read(str(gds))
    before, after = (flat(layout, layout.top_cells()[0], DRAWN["tap"]) for layout in layouts)
    taken = (before - after).merged()
    assert sorted(polygon.bbox() for polygon in taken.each()) == [db.Box(4500, 2000, 5000, 2500),
                                                                  db.Box(12500, 2000, 13000, 2500)]


def test_cut_leaves_the_device_cell_alone(tmp_path, magic_layouts):
    assert lines(CASE.edited("nfet_guard_top_cut", tmp_path, magic_layouts)) == [
        "PASS nfet_guard: 1 ring, one polygon with one hole, holding 1 device"]


@pytest.mark.parametrize("script, status", [("nothing_drawn", "exit 0"), ("nokit_device", "exit 1")])
def test_magic_build_without_a_layout_is_refused(tmp_path, script, status):
    with pytest.raises(RuntimeError, match=f"magic wrote no layout for {script}.tcl \\({status}\\)"):
        magic_built(CASES / f"{script}.tcl", tmp_path)


# the pnp's own taps

def test_pnp_taps_alone_are_no_ring(tmp_path):
    with pytest.raises(CheckError, match="pnp_array: every tap .65/44. overlaps the pnp marker"):
        check(CASE.edited("pnp_array_ring_gone", tmp_path))


def test_ring_abutting_a_pnp_marker_passes_and_one_overlapping_it_is_no_ring(tmp_path):
    touching = check(CASE.drawn("ring_marker_touching", tmp_path))
    assert report(touching) == ["PASS ring: 1 ring, one polygon with one hole, holding 1 device"]
    with pytest.raises(CheckError, match="ring: every tap .65/44. overlaps the pnp marker"):
        check(CASE.drawn("ring_marker_overlapping", tmp_path))


# a deleted segment of the ring

@pytest.mark.parametrize("name, gap", [
    ("pair_cc_nfet_bottom_cut", "ring 1 at (0.000, 0.000) to (23.320, 18.010) um is open, a gap of 1.000 um "
                                "on the bottom side from (10.000, 0.000) to (11.000, 0.000) um"),
    ("ring_pplus_step_cut", "ring 1 at (0.000, 0.000) to (11.000, 7.000) um is open, a gap of 0.005 um "
                            "on the bottom side from (5.000, 0.000) to (5.005, 0.000) um"),
    ("ring_nwell_top_gone", "ring 1 at (0.000, 0.000) to (11.000, 6.500) um is open, a gap of 10.000 um "
                            "on the top side from (0.500, 6.500) to (10.500, 6.500) um"),
    ("res_array_left_gone", "ring 1 at (0.000, 0.000) to (20.820, 20.660) um is open, a gap of 19.660 um "
                            "on the left side from (0.000, 0.500) to (0.000, 20.160) um"),
    ("mirror_pfet_right_cut", "ring 1 at (0.000, 0.000) to (56.160, 19.970) um is open, a gap of 2.000 um "
                              "on the right side from (56.160, 8.000) to (56.160, 10.000) um"),
    ("pnp_array_left_cut", "ring 1 at (0.000, 0.000) to (33.800, 33.800) um is open, a gap of 2.000 um "
                           "on the left side from (0.000, 16.000) to (0.000, 18.000) um"),
])
def test_deleted_segment_fails_naming_the_gap(tmp_path, name, gap):
    path = CASE.edited(name, tmp_path)
    assert lines(path) == [f"FAIL {path.stem}: {gap}"]


@pytest.mark.parametrize("axis", [None, "x"])
def test_ring_cut_in_two_is_one_ring_with_two_gaps(tmp_path, axis):
    path = CASE.edited("ring_pplus_split", tmp_path)
    found = lines(flipped(path, axis) if axis else path)
    x0, x1 = ("0.000", "11.000") if axis is None else ("-11.000", "0.000")
    ring = f"FAIL {path.stem}: ring 1 at ({x0}, 0.000) to ({x1}, 7.000) um is open, a gap of 0.500 um"
    assert found == [f"{ring} on the left side from ({x0}, 3.000) to ({x0}, 3.500) um",
                     f"{ring} on the right side from ({x1}, 3.000) to ({x1}, 3.500) um"]


def test_deleted_corner_fails(tmp_path):
    assert lines(CASE.edited("ring_pplus_corner_gone", tmp_path)) == [
        "FAIL ring_pplus: ring 1 at (0.000, 0.000) to (11.000, 7.000) um is open, a gap around a corner "
        "within (0.000, 0.000) to (0.600, 0.600) um"]


@pytest.mark.parametrize("axis", ["x", "y"])
def test_gap_found_in_a_mirrored_ring(tmp_path, axis):
    found = lines(flipped(CASE.edited("res_array_left_gone", tmp_path), axis))
    assert len(found) == 1
    side = "right" if axis == "x" else "left"
    assert f"is open, a gap of 19.660 um on the {side} side" in found[0]


# devices outside the hole

def test_unit_moved_out_of_the_ring_fails(tmp_path):
    assert lines(CASE.edited("pair_cc_nfet_unit_moved", tmp_path)) == [
        "FAIL pair_cc_nfet: the diffusion at (6.845, -7.560) um ((5.410, -9.560) to (8.280, -5.560) um) "
        "lies in no ring's hole"]


def test_resistor_body_outside_the_ring_fails(tmp_path):
    assert lines(CASE.edited("res_array_body_outside", tmp_path)) == [
        "FAIL res_array: the resistor body at (5.705, -3.000) um ((5.000, -3.500) to (6.410, -2.500) um) "
        "lies in no ring's hole"]


def test_diffusion_outside_a_lone_ring_fails(tmp_path):
    assert lines(CASE.edited("ring_pplus_diffusion_outside", tmp_path)) == [
        "FAIL ring_pplus: the diffusion at (12.500, 2.500) um ((12.000, 2.000) to (13.000, 3.000) um) "
        "lies in no ring's hole"]


def test_diffusion_at_the_hole_edge_passes_and_one_step_over_fails(tmp_path):
    (tmp_path / "inside").mkdir()
    inside = check(CASE.edited("ring_pplus_diffusion_inside", tmp_path / "inside"))
    assert inside.passed and inside.devices == 1
    over = lines(CASE.edited("ring_pplus_diffusion_on_tap", tmp_path))
    assert over == ["FAIL ring_pplus: the diffusion at (0.998, 2.500) um ((0.495, 2.000) to (1.500, 3.000) um) "
                    "lies in no ring's hole"]


# synthetic rings

@pytest.mark.parametrize("axis", [None, "x"])
def test_two_separate_closed_rings_pass(tmp_path, axis):
    path = CASE.drawn("two_rings", tmp_path)
    result = check(flipped(path, axis) if axis else path)
    assert result.passed, report(result)
    assert report(result) == ["PASS rings: 2 rings, each one polygon with one hole, holding 2 devices"]


@pytest.mark.parametrize("axis", [None, "x"])
def test_device_between_two_rings_fails(tmp_path, axis):
    path = CASE.drawn("two_rings_stray", tmp_path)
    found = report(check(flipped(path, axis) if axis else path))
    centre = "(6.500, 2.500)" if axis is None else "(-6.500, 2.500)"
    assert len(found) == 1 and found[0].startswith(f"FAIL rings: the diffusion at {centre} um")


def test_ring_with_two_holes_fails(tmp_path):
    assert lines(CASE.drawn("two_holes", tmp_path)) == [
        "FAIL ring: ring 1 at (0.000, 0.000) to (5.000, 5.000) um has 2 holes, not one"]


# inputs the check cannot use

def test_cell_without_tap_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="ring_pplus: no tap"):
        check(CASE.edited("ring_pplus_no_tap", tmp_path))


def test_truncated_gds_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(CASE.edited("ring_pplus_truncated", tmp_path))


def test_text_given_as_gds_is_an_error():
    with pytest.raises(CheckError, match="not a GDS stream"):
        check(CASES / "two_rings.txt")


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "ring_pplus.gds")


def test_garbled_case_is_refused(tmp_path):
    with pytest.raises(ValueError, match="garbled.txt:2: cannot read"):
        CASE.edited("garbled", tmp_path)


# command line

def test_command_line_passes_the_library(capsys):
    assert main(["--primitives", str(PRIMITIVES)] + [str(built(cell)) for cell in RINGED_CELLS]) == 0
    assert capsys.readouterr().out.count("PASS ") == len(RINGED_CELLS)


def test_command_line_fails_on_a_gap(tmp_path, capsys):
    path = CASE.edited("pair_cc_nfet_bottom_cut", tmp_path)
    assert main(["--primitives", str(PRIMITIVES), str(path), str(built("ring_pplus"))]) == 1
    out = capsys.readouterr().out
    assert "FAIL pair_cc_nfet: ring 1" in out and "PASS ring_pplus" in out


@pytest.mark.parametrize("name, message", [
    ("cap_array", "kind 'caparray' is drawn without a ring"),
    ("nokit_ring", "cannot read"),
])
def test_command_line_refuses_a_cell_without_ring_or_parameter_set(tmp_path, capsys, name, message):
    path = tmp_path / f"{name}.gds"
    path.write_bytes(built("ring_pplus").read_bytes())
    assert main(["--primitives", str(PRIMITIVES), str(path)]) == 1
    assert message in capsys.readouterr().out


def test_command_line_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kiebit.checks.rings", str(tmp_path / "gone.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "ERROR" in result.stdout and "no such file" in result.stdout
