import random
import shutil
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

from helpers import ROOT, built
from kiebit.checks import centroid, dummies, gds, rings
from kiebit.checks.gds import DIFF, DRAWN, INSTANCE_NAME, POLY, Shapes, load_sets, placed, placements, read_top

OPAMP = ROOT / "blocks" / "lna" / "opamp"
MET1 = DRAWN["met1"]
TAP = DRAWN["tap"]
CHECKS = {"centroid": centroid.main, "dummies": dummies.main, "rings": rings.main}


def run(check, path, capsys, folders=(OPAMP,)):
    arguments = ["--block", str(path)]
    for folder in folders:
        arguments += ["--primitives", str(folder)]
    status = CHECKS[check](arguments)
    return status, capsys.readouterr().out.splitlines()


def verdicts(lines):
    """{instance path: set of verdicts} of a block run's lines."""
    found = {}
    for line in lines:
        verdict, rest = line.split(" ", 1)
        found.setdefault(rest.split(" ", 1)[0], set()).add(verdict)
    return found


def block_copy():
    layout = db.Layout()
    layout.read(str(built("lna_opamp")))
    return layout, layout.top_cells()[0]


def written(layout, tmp_path, name="lna_opamp.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def instance(cell, name):
    (found,) = [each for each in cell.each_inst() if each.property(INSTANCE_NAME) == name]
    return found


def nets(layout, cell):
    shapes = Shapes(layout, cell)
    attached, _ = shapes.labels()
    return shapes, {label: shapes.trace(pieces) for label, pieces in attached.items()}


def dummy_bridge(layout, cell, signals):
    """A met1 box in the cell's coordinates joining a dummy's strap to the nearest track of the signal nets."""
    shapes, traced = nets(layout, cell)
    straps = traced["b"]["met1"].overlapping(shapes.diffusion)
    tracks = db.Region()
    for label in signals:
        tracks += traced[label]["met1"]
    pairs = straps.separation_check(tracks, 1000, False, db.Metrics.Projection)
    nearest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    box = nearest.bbox()
    # overlap both shapes by 50 nm across the gap, so the join does not rest on abutment
    return box.enlarged(50, 0) if box.height() > box.width() else box.enlarged(0, 50)


def ring_and_hole(layout, cell):
    (ring,) = [piece for piece in db.Region(cell.shapes(layout.layer(*TAP))).merged().each() if piece.holes()]
    return ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()


def bottom_cut(layout, cell, length=1000):
    """The box that takes a piece of the given length out of the middle of a ring's bottom side."""
    outer, hole = ring_and_hole(layout, cell)
    middle = outer.center().x
    return db.Box(middle - length // 2, outer.bottom, middle + length // 2, hole.bottom)


def cut(layout, cell, layer, box):
    shapes = cell.shapes(layout.layer(*layer))
    kept = db.Region(shapes) - db.Region(box)
    shapes.clear()
    shapes.insert(kept)


# the clean block

@pytest.mark.parametrize("check, judged, skipped", [
    ("centroid", {"bias", "cc", "load", "out", "pair", "rz"}, set()),
    ("dummies", {"bias", "cc", "load", "out", "pair", "rz"}, set()),
    ("rings", {"bias", "load", "out", "pair", "rz"}, {"cc"}),
])
def test_built_block_passes(capsys, check, judged, skipped):
    status, lines = run(check, built("lna_opamp"), capsys)
    assert status == 0, lines
    found = verdicts(lines)
    assert found == {**{f"lna_opamp/{name}": {"PASS"} for name in judged},
                     **{f"lna_opamp/{name}": {"SKIP"} for name in skipped}}


@pytest.mark.parametrize("check", CHECKS)
def test_placed_cell_is_judged_as_the_lone_cell(capsys, check):
    # nothing of the block's wiring changes a verdict, so each line matches the lone cell's own
    _, lines = run(check, built("lna_opamp"), capsys)
    for line in lines:
        if line.startswith("SKIP "):
            continue
        cell = line.split("(", 1)[1].split(")", 1)[0]
        lone = line.replace(line.split(" ", 1)[1].split(":", 1)[0], cell, 1)
        assert CHECKS[check]([str(built(cell)), "--primitives", str(OPAMP)]) == 0
        assert lone in capsys.readouterr().out.splitlines()


def test_every_placement_is_found_with_its_transformation():
    layout, top = read_top(built("lna_opamp"))
    sets, status = load_sets([OPAMP])
    found, strangers = placements(top, sets)
    assert status == 0 and strangers == []
    assert [(placement.path, placement.cell.name) for placement in found] == [
        (f"lna_opamp/{name}", f"opamp_{name}") for name in ("bias", "cc", "load", "out", "pair", "rz")]
    for placement in found:
        assert placement.trans == instance(top, placement.path.split("/")[1]).cplx_trans


def test_shapes_above_are_taken_and_their_labels_left_out():
    layout, top = read_top(built("lna_opamp"))
    sets, _ = load_sets([OPAMP])
    found, _ = placements(top, sets)
    pair = next(placement for placement in found if placement.path == "lna_opamp/pair")
    view, cell = placed(layout, top, pair, sets)
    above = view.cell("above")
    assert not db.Region(above.begin_shapes_rec(view.layer(*MET1))).is_empty()
    # the block draws no device layer, so none of the pair's own shapes came in a second time
    assert all(db.Region(above.shapes(view.layer(*spec))).is_empty() for spec in (DIFF, POLY, TAP))
    assert all(not shape.is_text() for index in view.layer_indexes() for shape in above.shapes(index).each())
    assert set(Shapes(view, cell).labels()[0]) == {"b", "da", "db", "ga", "gb", "s"}


# a unit moved inside a placed cell

@pytest.mark.parametrize("step, passed", [(5, True), (10, False), (20, False)])
def test_unit_moved_in_the_placed_pair(tmp_path, capsys, step, passed):
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    middle = pair.bbox().center()
    unit = min(pair.each_inst(), key=lambda each: (each.bbox().center().distance(middle), each.bbox().left))
    device = unit.cell
    gates = (db.Region(device.begin_shapes_rec(layout.layer(*DIFF)))
             & db.Region(device.begin_shapes_rec(layout.layer(*POLY)))).merged().count()
    unit.transform(db.Trans(step, 0))
    path = written(layout, tmp_path)

    sets, _ = load_sets([OPAMP])
    layout, top = read_top(path)
    found, _ = placements(top, sets)
    (placement,) = [each for each in found if each.cell.name == "opamp_pair"]
    result = centroid.judge(*placed(layout, top, placement, sets), *centroid.groups_of(*sets["opamp_pair"]))
    first, second = result.groups
    assert (first.gates, second.gates) == (8, 8)
    dx, dy = result.offset_nm(second)
    assert (abs(dx), dy) == (Fraction(gates * step, second.gates), 0)
    assert result.passed is passed

    status, lines = run("centroid", path, capsys)
    assert status == (0 if passed else 1)
    expected = {name: {"PASS"} for name in verdicts(lines)}
    expected["lna_opamp/pair"] = {"PASS" if passed else "FAIL"}
    assert verdicts(lines) == expected


def test_gate_nets_joined_above_the_pair_are_left_to_lvs(tmp_path, capsys):
    """The centroid check takes only the unit layers from above, since a block joins groups by design
    (the in-amp's junctions, the replica's diode pins); a wrong join is an lvs failure."""
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    shapes, traced = nets(layout, pair)
    pairs = traced["ga"]["met1"].separation_check(traced["gb"]["met1"], 1000, False, db.Metrics.Projection)
    nearest = min(pairs.each(), key=lambda each: (each.distance(), each.bbox().left, each.bbox().bottom))
    bridge = nearest.bbox().enlarged(50, 50)
    top.shapes(layout.layer(*MET1)).insert(bridge.transformed(instance(top, "pair").cplx_trans))
    status, lines = run("centroid", written(layout, tmp_path), capsys)
    assert status == 0
    (line,) = [line for line in lines if "lna_opamp/pair" in line]
    assert line.startswith("PASS lna_opamp/pair (opamp_pair)")


# end dummies

@pytest.mark.parametrize("name", ["pair", "bias"])
def test_removed_end_dummy_fails(tmp_path, capsys, name):
    layout, top = block_copy()
    cell = layout.cell(f"opamp_{name}")
    bottom = min(each.bbox().bottom for each in cell.each_inst())
    first = min((each for each in cell.each_inst() if each.bbox().bottom == bottom), key=lambda each: each.bbox().left)
    first.delete()
    status, lines = run("dummies", written(layout, tmp_path), capsys)
    assert status == 1
    failed = [line for line in lines if line.startswith("FAIL ")]
    assert failed and all(line.startswith(f"FAIL lna_opamp/{name} (opamp_{name}): row 0, left end: "
                                          "no dummy, the outermost body at ") for line in failed)
    assert {path for path, found in verdicts(lines).items() if found != {"PASS"}} == {f"lna_opamp/{name}"}


@pytest.mark.parametrize("name, signals, net", [
    ("pair", ("da", "db", "ga", "gb"), "da"),
    ("bias", ("ref", "da", "db"), "db"),
])
def test_dummy_tied_to_a_signal_track_above_fails(tmp_path, capsys, name, signals, net):
    layout, top = block_copy()
    bridge = dummy_bridge(layout, layout.cell(f"opamp_{name}"), signals)
    top.shapes(layout.layer(*MET1)).insert(bridge.transformed(instance(top, name).cplx_trans))
    path = written(layout, tmp_path)

    status, lines = run("dummies", path, capsys)
    assert status == 1
    assert {path for path, found in verdicts(lines).items() if found != {"PASS"}} == {f"lna_opamp/{name}"}
    tied = [line for line in lines if line.startswith(f"FAIL lna_opamp/{name} (opamp_{name}): ")
            and "the dummy at" in line]
    assert tied and all(line.endswith(f"on b and {net}") for line in tied)

    # the same box drawn in the placed cell fails the lone cell alike
    lone = db.Layout()
    lone.read(str(built(f"opamp_{name}")))
    lone.top_cells()[0].shapes(lone.layer(*MET1)).insert(bridge)
    lone_path = written(lone, tmp_path, f"opamp_{name}.gds")
    kind = load_sets([OPAMP])[0][f"opamp_{name}"][0]
    lone_lines = dummies.report(dummies.check(lone_path, kind))
    block_lines = [line for line in lines if line.startswith("FAIL ")]
    assert block_lines == [line.replace(f"FAIL opamp_{name}:", f"FAIL lna_opamp/{name} (opamp_{name}):", 1)
                           for line in lone_lines]


def test_bridge_beside_the_box_is_not_taken(tmp_path, capsys):
    # the same bridge moved to just outside the pair's box touches nothing of it
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    bridge = dummy_bridge(layout, pair, ("da", "db", "ga", "gb"))
    box = pair.bbox()
    outside = bridge.moved(box.left - bridge.right - 5, 0)
    top.shapes(layout.layer(*MET1)).insert(outside.transformed(instance(top, "pair").cplx_trans))
    status, lines = run("dummies", written(layout, tmp_path), capsys)
    assert status == 0, lines


# rings

def test_cut_ring_of_a_placed_cell_fails(tmp_path, capsys):
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    gap = bottom_cut(layout, pair)
    cut(layout, pair, TAP, gap)
    status, lines = run("rings", written(layout, tmp_path), capsys)
    assert status == 1
    dbu = layout.dbu
    (failed,) = [line for line in lines if line.startswith("FAIL ")]
    assert failed.startswith("FAIL lna_opamp/pair (opamp_pair): ring 1 at ")
    assert failed.endswith(f"is open, a gap of 1.000 um on the bottom side from ({gap.left * dbu:.3f}, "
                           f"{gap.bottom * dbu:.3f}) to ({gap.right * dbu:.3f}, {gap.bottom * dbu:.3f}) um")


def test_cut_ring_filled_from_above_passes(tmp_path, capsys):
    layout, top = block_copy()
    bias = layout.cell("opamp_bias")
    gap = bottom_cut(layout, bias)
    cut(layout, bias, TAP, gap)
    top.shapes(layout.layer(*TAP)).insert(gap.transformed(instance(top, "bias").cplx_trans))
    status, lines = run("rings", written(layout, tmp_path), capsys)
    assert status == 0, lines


def test_diffusion_above_outside_the_ring_fails(tmp_path, capsys):
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    outer, hole = ring_and_hole(layout, pair)
    stray = db.Box(outer.left + 100, outer.bottom - 600, outer.left + 600, outer.bottom - 100)
    # still inside the pair's box, which reaches past the ring
    assert pair.bbox().overlaps(stray)
    top.shapes(layout.layer(*DIFF)).insert(stray.transformed(instance(top, "pair").cplx_trans))
    status, lines = run("rings", written(layout, tmp_path), capsys)
    assert status == 1
    (failed,) = [line for line in lines if line.startswith("FAIL ")]
    assert failed.startswith("FAIL lna_opamp/pair (opamp_pair): the diffusion at ")
    assert failed.endswith("lies in no ring's hole")


# a block placed in a block

def wrapped(tmp_path, *placements):
    """Copy of the op-amp block placed in a new top cell, each placement (name, transformation, columns)."""
    layout, opamp = block_copy()
    wrap = layout.create_cell("wrap")
    for name, trans, columns in placements:
        array = db.CellInstArray(opamp.cell_index(), trans, db.Vector(300000, 0), db.Vector(0, 0), columns, 1)
        wrap.insert(array).set_property(INSTANCE_NAME, name)
    return layout, wrap


def test_nested_placements_pass_mirrored_or_not(tmp_path, capsys):
    layout, _ = wrapped(tmp_path, ("left", db.ICplxTrans(), 1), ("right", db.ICplxTrans(db.Trans(db.Trans.M90, 300000, 0)), 1))
    status, lines = run("dummies", written(layout, tmp_path, "wrap.gds"), capsys)
    assert status == 0, lines
    assert verdicts(lines) == {f"wrap/{side}/{name}": {"PASS"} for side in ("left", "right")
                               for name in ("bias", "cc", "load", "out", "pair", "rz")}


@pytest.mark.parametrize("name, signals, mirrored, angle", [
    ("pair", ("da", "db", "ga", "gb"), True, 180),
    ("bias", ("ref", "da", "db"), False, 180),
])
def test_dummy_tied_above_a_nested_placement_fails(tmp_path, capsys, name, signals, mirrored, angle):
    # the right op-amp is mirrored, which turns the bias mirror, itself flipped, by 180 degrees
    layout, wrap = wrapped(tmp_path, ("left", db.ICplxTrans(), 1),
                           ("right", db.ICplxTrans(db.Trans(db.Trans.M90, 300000, 0)), 1))
    opamp = layout.cell("lna_opamp")
    bridge = dummy_bridge(layout, layout.cell(f"opamp_{name}"), signals)
    trans = instance(wrap, "right").cplx_trans * instance(opamp, name).cplx_trans
    assert (trans.is_mirror(), trans.angle) == (mirrored, angle)
    wrap.shapes(layout.layer(*MET1)).insert(bridge.transformed(trans))
    status, lines = run("dummies", written(layout, tmp_path, "wrap.gds"), capsys)
    assert status == 1
    found = verdicts(lines)
    assert found.pop(f"wrap/right/{name}") == {"FAIL"}
    assert set(map(frozenset, found.values())) == {frozenset({"PASS"})}

    # the same box drawn in the op-amp's own top cell gives the same lines
    layout, top = block_copy()
    top.shapes(layout.layer(*MET1)).insert(bridge.transformed(instance(top, name).cplx_trans))
    _, plain = run("dummies", written(layout, tmp_path), capsys)
    assert [line for line in lines if line.startswith("FAIL ")] == [
        line.replace(f"lna_opamp/{name}", f"wrap/right/{name}", 1) for line in plain if line.startswith("FAIL ")]


def test_arrayed_placements_are_named_by_index(tmp_path, capsys):
    layout, _ = wrapped(tmp_path, ("opamps", db.ICplxTrans(), 2))
    status, lines = run("rings", written(layout, tmp_path, "wrap.gds"), capsys)
    assert status == 0, lines
    assert set(verdicts(lines)) == {f"wrap/opamps[{index}]/{name}" for index in (0, 1)
                                    for name in ("bias", "cc", "load", "out", "pair", "rz")}


@pytest.mark.parametrize("trans", [db.ICplxTrans(1, 45, False, 0, 0), db.ICplxTrans(2, 0, False, 0, 0)])
def test_placement_turned_off_the_grid_or_magnified_fails(tmp_path, capsys, trans):
    layout, _ = wrapped(tmp_path, ("tilted", trans, 1))
    status, lines = run("rings", written(layout, tmp_path, "wrap.gds"), capsys)
    assert status == 1
    judged = [line for line in lines if not line.startswith("SKIP ")]
    assert len(judged) == 5
    assert all(line.startswith("ERROR wrap/tilted/") and "placed as" in line for line in judged)


# sets and folders

def folder_copy(tmp_path, leave_out=()):
    folder = tmp_path / "opamp"
    folder.mkdir()
    for path in OPAMP.glob("*.toml"):
        if path.stem not in leave_out:
            shutil.copy(path, folder)
    return folder


def test_placed_cell_without_a_set_fails(tmp_path, capsys):
    status, lines = run("centroid", built("lna_opamp"), capsys, [folder_copy(tmp_path, {"opamp_pair"})])
    assert status == 1
    assert "ERROR lna_opamp/pair: cell opamp_pair is no primitive of the sets given and holds none" in lines
    assert {path for path, found in verdicts(lines).items() if found == {"PASS"}} == {
        f"lna_opamp/{name}" for name in ("bias", "cc", "load", "out", "rz")}


def test_garbled_set_fails(tmp_path, capsys):
    folder = folder_copy(tmp_path)
    (folder / "garbled.toml").write_text("kind = \"pair\"\nname = \n")
    status, lines = run("rings", built("lna_opamp"), capsys, [folder])
    assert status == 1
    assert lines[0].startswith(f"ERROR {folder / 'garbled.toml'}: ")


def test_set_given_twice_fails(capsys):
    status, lines = run("dummies", built("lna_opamp"), capsys, [OPAMP, OPAMP])
    assert status == 1
    assert len([line for line in lines if "a second set of cell" in line]) == 6


def test_missing_folder_fails(tmp_path, capsys):
    status, lines = run("rings", built("lna_opamp"), capsys, [OPAMP, tmp_path / "absent"])
    assert status == 1
    assert lines[0] == f"ERROR {tmp_path / 'absent'}: no such folder"


def test_every_set_folder_of_the_project_passes(capsys):
    folders = sorted(path for path in (ROOT / "blocks" / "lna").iterdir() if path.is_dir())
    for check in CHECKS:
        status, lines = run(check, built("lna_opamp"), capsys, folders)
        assert status == 0, lines


@pytest.mark.parametrize("check", CHECKS)
def test_folder_with_no_placed_cell_fails(capsys, check):
    status, lines = run(check, built("lna_opamp"), capsys, [ROOT / "primitives"])
    assert status == 1
    assert "ERROR lna_opamp/pair: cell opamp_pair is no primitive of the sets given and holds none" in lines
    assert lines[-1].startswith(f"ERROR {built('lna_opamp')}: no placed primitive of kind ")


def test_block_without_a_placement_of_the_checks_kinds_fails(tmp_path, capsys):
    layout, top = block_copy()
    for each in list(top.each_inst()):
        if each.cell.name != "opamp_cc":
            index = each.cell_index
            each.delete()
            layout.prune_cell(index, -1)
    status, lines = run("rings", written(layout, tmp_path), capsys)
    assert status == 1
    assert lines == ["SKIP lna_opamp/cc (opamp_cc): kind caparray is drawn without a ring",
                     f"ERROR {tmp_path / 'lna_opamp.gds'}: no placed primitive of kind "
                     f"{', '.join(rings.RINGED)}"]


# unreadable blocks

@pytest.mark.parametrize("check", CHECKS)
def test_missing_block_fails(tmp_path, capsys, check):
    status, lines = run(check, tmp_path / "absent.gds", capsys)
    assert (status, lines) == (1, [f"ERROR {tmp_path / 'absent.gds'}: no such file"])


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_block_fails(tmp_path, capsys, check):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds.GDS_HEADER + random.Random(17).randbytes(4096))
    status, lines = run(check, path, capsys)
    assert status == 1
    assert lines[0].startswith(f"ERROR {path}: unreadable GDS")


def test_truncated_block_fails(tmp_path, capsys):
    whole = built("lna_opamp").read_bytes()
    path = tmp_path / "lna_opamp.gds"
    path.write_bytes(whole[: len(whole) // 2])
    status, lines = run("centroid", path, capsys)
    assert status == 1
    assert lines[0].startswith(f"ERROR {path}: unreadable GDS")


def test_empty_block_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("lna_opamp")
    status, lines = run("dummies", written(layout, tmp_path), capsys)
    assert status == 1
    assert lines == [f"ERROR {tmp_path / 'lna_opamp.gds'}: no placed primitive of kind {', '.join(dummies.ARRAYS)}"]


# command line

@pytest.mark.parametrize("check", CHECKS)
def test_block_options_are_refused_with_the_cell_modes(tmp_path, check):
    main = CHECKS[check]
    block, cell = str(built("lna_opamp")), str(built("opamp_pair"))
    for arguments in (["--block", block, "--primitives", str(OPAMP), cell],
                      ["--block", block, "--primitives", str(OPAMP), "--layouts", str(tmp_path)],
                      ["--block", block],
                      [cell, "--primitives", str(OPAMP), "--primitives", str(OPAMP)]):
        with pytest.raises(SystemExit):
            main(arguments)


def test_dummies_block_takes_no_kind():
    with pytest.raises(SystemExit):
        dummies.main(["--block", str(built("lna_opamp")), "--kind", "pair"])


def test_module_runs_on_a_block(tmp_path):
    layout, top = block_copy()
    pair = layout.cell("opamp_pair")
    cut(layout, pair, TAP, bottom_cut(layout, pair))
    path = written(layout, tmp_path)
    run = subprocess.run([sys.executable, "-m", "kiebit.checks.rings", "--block", str(path),
                          "--primitives", str(OPAMP)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "FAIL lna_opamp/pair (opamp_pair): ring 1 at" in run.stdout


# the in-amp stage: two op-amps, the network, the replica and its step resistor

INAMP = ROOT / "blocks" / "lna" / "inamp"
STAGE_FOLDERS = (OPAMP, INAMP)
STAGE_PLACED = {f"lna_inamp/{side}/{name}" for side in ("ampp", "ampn")
                for name in ("bias", "cc", "load", "out", "pair", "rz")} | {
    f"lna_inamp/{name}" for name in ("network", "replica", "step")}


def stage_copy():
    layout = db.Layout()
    layout.read(str(built("lna_inamp")))
    return layout, layout.top_cells()[0]


def stage_run(check, layout, tmp_path, capsys):
    return run(check, written(layout, tmp_path, "lna_inamp.gds"), capsys, STAGE_FOLDERS)


def failed_paths(lines):
    return {path for path, found in verdicts(lines).items() if found not in ({"PASS"}, {"SKIP"})}


@pytest.mark.parametrize("check", CHECKS)
def test_built_stage_passes(capsys, check):
    status, lines = run(check, built("lna_inamp"), capsys, STAGE_FOLDERS)
    assert status == 0, lines
    assert set(verdicts(lines)) == STAGE_PLACED
    assert failed_paths(lines) == set()


def test_unit_moved_in_the_placed_replica_fails(tmp_path, capsys):
    layout, top = stage_copy()
    replica = layout.cell("inamp_replica")
    middle = replica.bbox().center()
    unit = min(replica.each_inst(), key=lambda each: (each.bbox().center().distance(middle), each.bbox().left))
    unit.transform(db.Trans(20, 0))
    status, lines = stage_run("centroid", layout, tmp_path, capsys)
    assert status == 1
    assert failed_paths(lines) == {"lna_inamp/replica"}


def test_removed_end_dummy_of_the_network_fails(tmp_path, capsys):
    layout, top = stage_copy()
    network = layout.cell("inamp_network")
    bottom = min(each.bbox().bottom for each in network.each_inst())
    first = min((each for each in network.each_inst() if each.bbox().bottom == bottom), key=lambda each: each.bbox().left)
    first.delete()
    status, lines = stage_run("dummies", layout, tmp_path, capsys)
    assert status == 1
    assert failed_paths(lines) == {"lna_inamp/network"}


def test_replica_dummy_tied_to_vcm2_in_the_top_cell_fails(tmp_path, capsys):
    layout, top = stage_copy()
    bridge = dummy_bridge(layout, layout.cell("inamp_replica"), ("da", "db", "ga", "gb"))
    top.shapes(layout.layer(*MET1)).insert(bridge.transformed(instance(top, "replica").cplx_trans))
    status, lines = stage_run("dummies", layout, tmp_path, capsys)
    assert status == 1
    assert failed_paths(lines) == {"lna_inamp/replica"}
    assert any("the dummy at" in line for line in lines if line.startswith("FAIL lna_inamp/replica"))


def test_cut_ring_of_the_placed_step_fails(tmp_path, capsys):
    layout, top = stage_copy()
    step = layout.cell("inamp_step")
    cut(layout, step, TAP, bottom_cut(layout, step))
    status, lines = stage_run("rings", layout, tmp_path, capsys)
    assert status == 1
    assert failed_paths(lines) == {"lna_inamp/step"}
    (failed,) = [line for line in lines if line.startswith("FAIL ")]
    assert "is open, a gap of 1.000 um on the bottom side" in failed
