import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from helpers import PRIMITIVES, CaseFolder, build_case, built, edit, flipped
from kiebit.checks import gds
from kiebit.checks.dummies import ARRAYS, CheckError, array_kind, check, main, report
from kiebit.params.common import load_table

CASES = Path(__file__).parent / "cases" / "dummies"
ARRAY_CELLS = sorted(path.stem for path in PRIMITIVES.glob("*.toml") if load_table(path).get("kind") in ARRAYS)
CASE = CaseFolder(CASES)


def failures(result):
    return [(place.line, place.place, problem) for place in result.failures for problem in place.problems]


# built cells

@pytest.mark.parametrize("cell", ARRAY_CELLS)
def test_built_array_passes(cell):
    result = check(built(cell), array_kind(PRIMITIVES / f"{cell}.toml"))
    assert result.passed, report(result)
    assert result.rows >= 1
    assert result.inner


@pytest.mark.parametrize("name, line, side, position, nets", [
    ("pair_cc_nfet_left_gone", "row 0", "left", "(6.845, 4.440)", "da, ga and s"),
    ("pair_cc_nfet_right_gone", "row 0", "right", "(16.475, 4.440)", "da, ga and s"),
    ("mirror_nfet_left_gone", "row 1", "left", "(9.145, 13.140)", "dc, ref and s"),
    ("mirror_nfet_right_gone", "row 0", "right", "(45.615, 2.740)", "dc, ref and s"),
    ("res_array_left_gone", "row 0", "left", "(3.795, 10.330)", "pb"),
    ("res_array_right_gone", "row 0", "right", "(17.025, 10.330)", "nb"),
    ("cap_array_left_gone", "row 2", "left", "(21.600, 32.360)", "bot and tb"),
    ("cap_array_right_gone", "row 2", "right", "(64.800, 32.360)", "bot and tb"),
    ("cap_array_column_bottom_gone", "column 2", "bottom", "(36.000, 19.280)", "bot and tb"),
    ("pnp_array_left_gone", "row 2", "left", "(10.460, 16.900)", "b and e8"),
    ("pnp_array_top_gone", "column 2", "top", "(16.900, 23.340)", "b and e8"),
])
def test_removed_end_dummy_fails(tmp_path, name, line, side, position, nets):
    path = CASE.edited(name, tmp_path)
    result = check(path, array_kind(PRIMITIVES / f"{path.stem}.toml"))
    problem = f"no dummy, the outermost body at {position} um is a unit on {nets}"
    assert failures(result) == [(line, f"{side} end", problem)]


def test_pnp_corner_dummy_gone_fails(tmp_path):
    # row 0 and column 0 still end in dummies, one pitch in from the others
    assert failures(check(CASE.edited("pnp_array_corner_gone", tmp_path), "pnparray")) == [
        ("row 0", "left end", "the outermost position is empty, the row ends in the dummy at (10.460, 4.020) um, "
                              "6.440 um short of the other rows' left end"),
        ("column 0", "bottom end", "the outermost position is empty, the column ends in the dummy at "
                                   "(4.020, 10.460) um, 6.440 um short of the other columns' bottom end"),
    ]


def test_dummies_cut_off_from_sub_fail(tmp_path):
    # the top row's dummies reach sub through one another
    found = failures(check(CASE.edited("cap_array_column_top_gone", tmp_path), "caparray"))
    gone = ("column 2", "top end", "no dummy, the outermost body at (36.000, 58.520) um is a unit on bot and tb")
    assert gone in found
    cut = [problem for line, place, problem in found if (line, place, problem) != gone]
    assert len(cut) == 24
    assert all(problem.endswith("on no port label") for problem in cut)


def test_dummy_tied_to_gate_net_fails(tmp_path):
    # the bar joins b to ga, so every end dummy is on ga and every A gate on b
    result = check(CASE.edited("pair_cc_nfet_dummy_on_ga", tmp_path), "pair")
    found = failures(result)
    assert found[:4] == [
        (f"row {row}", f"{side} end", f"the dummy at ({x}, {y}) um has its diffusion and gate on b and ga")
        for row, y in ((0, "4.440"), (1, "12.040")) for side, x in (("left", "3.635"), ("right", "19.685"))]
    assert found[4:] == [
        (f"row {row}", f"body {index}", f"b reaches the gate at ({gate}, {gate_y}) um of the body at ({x}, {y}) um, "
                                        "which has terminals on da, ga and s")
        for row, index, x, y, gates, gate_y in (
            (0, 1, "6.845", "4.440", ("6.200", "7.490"), "4.285"),
            (0, 4, "16.475", "4.440", ("15.830", "17.120"), "4.285"),
            (1, 2, "10.055", "12.040", ("9.410", "10.700"), "12.195"),
            (1, 3, "13.265", "12.040", ("12.620", "13.910"), "12.195"))
        for gate in gates]


# the dummy net reaching bodies between the ends

INNER_NODE = [
    "FAIL res_array: row 0, body 1: sub reaches the end at (3.795, 2.240) um of the body at (3.795, 10.330) um, "
    "which has a terminal on pb",
    "FAIL res_array: row 0, body 2: sub reaches the end at (5.685, 2.240) um of the body at (5.685, 10.330) um, "
    "which has a terminal on no port label",
]


@pytest.mark.parametrize("name", ["res_array_dummy_on_inner_node", "res_array_dummy_just_on_inner_node"])
def test_dummy_on_inner_node_of_series_chain_fails(tmp_path, name):
    # the B chain's inner node joins bodies 1 and 2 and is on no port until sub reaches it
    result = check(CASE.edited(name, tmp_path), "resarray")
    assert not any(end.problems for end in result.ends)
    assert report(result) == INNER_NODE


def test_dummy_on_inner_node_fails_mirrored(tmp_path):
    path = flipped(CASE.edited("res_array_dummy_on_inner_node", tmp_path), "x")
    assert report(check(path, "resarray")) == [
        "FAIL res_array: row 0, body 7: sub reaches the end at (-5.685, 2.240) um of the body at (-5.685, 10.330) um, "
        "which has a terminal on no port label",
        "FAIL res_array: row 0, body 8: sub reaches the end at (-3.795, 2.240) um of the body at (-3.795, 10.330) um, "
        "which has a terminal on pb",
    ]


def test_dummy_5nm_short_of_inner_node_passes(tmp_path):
    result = check(CASE.edited("res_array_dummy_short_of_inner_node", tmp_path), "resarray")
    assert result.passed, report(result)


def test_dummy_on_cut_gate_fails(tmp_path):
    result = check(CASE.edited("pair_cc_nfet_dummy_on_cut_gate", tmp_path), "pair")
    assert report(result) == [
        f"FAIL pair_cc_nfet: row 0, body 1: b reaches the gate at ({gate}, 4.285) um of the body at (6.845, 4.440) um, "
        "which has terminals on da and s"
        for gate in ("6.200", "7.490")]


def test_dummy_on_cut_drain_fails(tmp_path):
    result = check(CASE.edited("mirror_nfet_dummy_on_cut_drain", tmp_path), "mirror")
    assert report(result) == [
        "FAIL mirror_nfet: row 0, body 1: b reaches the diffusion at (6.855, 2.740) um "
        "of the body at (9.145, 2.740) um, which has terminals on dc, ref and s"]


def test_dummy_on_labelled_plate_net_fails(tmp_path):
    # every dummy of the ring is an end, and the four A units are inside it
    found = failures(check(CASE.edited("cap_array_dummy_on_ta", tmp_path), "caparray"))
    ends = [problem for line, place, problem in found if place.endswith(" end")]
    assert len(ends) == 24
    assert all(problem.endswith("has its bottom plate and top plate on sub and ta") for problem in ends)
    assert found[24:] == [
        (f"row {row}", f"body {index}", f"sub reaches the top plate at ({x}, {y}) um of the body at ({x}, {y}) um, "
                                        "which has terminals on bot and ta")
        for row, y in ((2, "32.360"), (3, "45.440")) for index, x in ((2, "36.000"), (3, "50.400"))]


def test_edit_that_hits_no_instance_is_refused(tmp_path):
    case = tmp_path / "nothing.txt"
    case.write_text("gds pair_cc_nfet\nremove -50 -50\n")
    with pytest.raises(ValueError, match="0 instances"):
        edit(case, tmp_path)


# drawn cases

def test_row_with_dummies_passes(tmp_path):
    result = check(CASE.drawn("row", tmp_path), "pair")
    assert result.passed
    assert (result.rows, result.columns, len(result.ends)) == (1, 0, 2)
    assert report(result) == ["PASS pair: 1 row, every end a dummy of the units' size "
                              "(1.600 x 4.000 um with 1 gate) with every terminal on b alone, and b on dummies alone"]


@pytest.mark.parametrize("axis, side, x", [(None, "right", "8.500"), ("x", "left", "-8.500")])
def test_short_dummy_at_either_end_fails(tmp_path, axis, side, x):
    path = CASE.drawn("row_end_short", tmp_path)
    path = flipped(path, axis) if axis else path
    assert failures(check(path, "pair")) == [
        ("row 0", f"{side} end", f"the body at ({x}, 1.500) um is 1.600 x 3.000 um with 1 gate, "
                                 "the units are 1.600 x 4.000 um with 1 gate")]


def test_dummy_one_grid_step_short_fails(tmp_path):
    case = tmp_path / "row_end_5nm_short.txt"
    case.write_text((CASES / "row_end_short.txt").read_text().replace("1300 3000", "1300 3995"))
    path = build_case(case, tmp_path / "row_end_5nm_short.gds")
    assert failures(check(path, "pair")) == [
        ("row 0", "right end", "the body at (8.500, 1.998) um is 1.600 x 3.995 um with 1 gate, "
                               "the units are 1.600 x 4.000 um with 1 gate")]


@pytest.mark.parametrize("axis, side, x, terminal", [
    (None, "right", "8.500", "9.150"),
    ("x", "left", "-8.500", "-9.150"),
])
def test_dummy_side_on_no_label_fails(tmp_path, axis, side, x, terminal):
    path = CASE.drawn("row_end_loose", tmp_path)
    path = flipped(path, axis) if axis else path
    assert failures(check(path, "pair")) == [
        ("row 0", f"{side} end",
         f"the dummy at ({x}, 2.000) um has its diffusion at ({terminal}, 2.000) um on no port label")]


def test_grid_with_dummy_ring_passes(tmp_path):
    result = check(CASE.drawn("grid", tmp_path), "caparray")
    assert result.passed
    assert (result.rows, result.columns, len(result.ends)) == (4, 4, 16)


@pytest.mark.parametrize("axis, side, y", [(None, "top", "12.000"), ("y", "bottom", "-12.000")])
def test_grid_column_end_gone_fails(tmp_path, axis, side, y):
    path = CASE.drawn("grid_column_end_gone", tmp_path)
    path = flipped(path, axis) if axis else path
    assert failures(check(path, "caparray")) == [
        ("column 1", f"{side} end", f"no dummy, the outermost body at (7.000, {y}) um is a unit on bot and tb")]


@pytest.mark.parametrize("axis, row, column", [
    (None, ("row 0", "left", "7.000, 2.000"), ("column 0", "bottom", "2.000, 7.000")),
    ("x", ("row 0", "right", "-7.000, 2.000"), ("column 3", "bottom", "-2.000, 7.000")),
    ("y", ("row 3", "left", "7.000, -2.000"), ("column 0", "top", "2.000, -7.000")),
])
def test_grid_corner_gone_fails(tmp_path, axis, row, column):
    path = CASE.drawn("grid_corner_gone", tmp_path)
    path = flipped(path, axis) if axis else path
    expected = []
    for (line, side, where), word in ((row, "row"), (column, "column")):
        expected.append((line, f"{side} end",
                         f"the outermost position is empty, the {word} ends in the dummy at ({where}) um, "
                         f"5.000 um short of the other {word}s' {side} end"))
    assert failures(check(path, "caparray")) == expected


def test_pnp_grid_passes(tmp_path):
    result = check(CASE.drawn("pnp_grid", tmp_path), "pnparray")
    assert result.passed, report(result)
    assert (result.rows, result.columns, len(result.ends)) == (3, 3, 12)
    assert result.unit == "1.000 x 1.000 um"


def test_pnp_terminal_names_count_only_outside_kit_cells(tmp_path):
    # the same drawing with the unit cell under a name of our own, whose labels are nets
    case = tmp_path / "pnp_grid_own_cell.txt"
    case.write_text((CASES / "pnp_grid.txt").read_text().replace("sky130_fd_pr__rf_pnp_case", "pnp_case"))
    found = failures(check(build_case(case, tmp_path / "pnp_grid_own_cell.gds"), "pnparray"))
    assert len(found) == 12
    assert found[0] == ("row 0", "left end",
                        "the dummy at (2.000, 2.000) um has its base and emitter on Base, Emitter and c")


def test_grid_read_as_rows_alone_misses_the_column_end(tmp_path):
    # the same cell as a one-dimensional kind
    path = CASE.drawn("grid_column_end_gone", tmp_path)
    with pytest.raises(CheckError, match="no unit bodies found for a resarray array"):
        check(path, "resarray")


def test_resistor_row_passes(tmp_path):
    result = check(CASE.drawn("res_row", tmp_path), "resarray")
    assert result.passed
    assert result.unit == "0.350 x 3.000 um"


def test_units_of_two_sizes_fail(tmp_path):
    with pytest.raises(CheckError, match=r"of 2 sizes \(1.600 x 3.000 um with 1 gate; 1.600 x 4.000 um with 1 gate\)"):
        check(CASE.drawn("row_mixed_units", tmp_path), "pair")


def test_no_unit_on_a_signal_net_fails(tmp_path):
    with pytest.raises(CheckError, match="no body is on a signal net"):
        check(CASE.drawn("row_only_dummies", tmp_path), "pair")


def test_dummy_net_must_be_labelled(tmp_path):
    with pytest.raises(CheckError, match="no port is labelled sub, the dummy net"):
        check(CASE.drawn("row", tmp_path), "resarray")


def test_dummy_label_off_its_shape_fails(tmp_path):
    case = tmp_path / "row_label_off.txt"
    case.write_text((CASES / "row.txt").read_text().replace("text 67/5 b 3500 -915", "text 67/5 b 3500 -2000"))
    with pytest.raises(CheckError, match="label b on li lies on no li shape"):
        check(build_case(case, tmp_path / "row_label_off.gds"), "pair")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(CheckError, match="kind 'ring'"):
        check(CASE.drawn("row", tmp_path), "ring")


# unreadable input

def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "absent.gds", "pair")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="empty file"):
        check(path, "pair")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(gds.GDS_HEADER + random.Random(13).randbytes(4096))
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(path, "pair")


def test_truncated_built_gds_fails(tmp_path):
    whole = built("pair_cc_nfet").read_bytes()
    path = tmp_path / "pair_cc_nfet.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(CheckError, match="unreadable GDS"):
        check(path, "pair")


def test_cell_without_ports_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("pair")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no labelled ports"):
        check(path, "pair")


# kinds from the parameter sets

def test_kind_comes_from_the_set():
    assert array_kind(PRIMITIVES / "pair_cc_nfet.toml") == "pair"
    assert array_kind(PRIMITIVES / "mirror_pfet.toml") == "mirror"


def test_missing_garbled_or_unknown_set_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        array_kind(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kind = \"pair\"\nname = \n")
    with pytest.raises(CheckError, match="cannot read"):
        array_kind(garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text("kind = \"inductor\"\nname = \"coil\"\n")
    with pytest.raises(CheckError, match="'inductor' is not one of"):
        array_kind(unknown)
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text("kind = \"ring\"\nname = \"ring_pplus\"\n")
    with pytest.raises(CheckError, match="ring_pplus: guard: is missing"):
        array_kind(incomplete)
    with pytest.raises(CheckError, match="ring_pplus: no end dummies are known for kind 'ring'"):
        array_kind(PRIMITIVES / "ring_pplus.toml")


# command line

def test_command_line_on_built_and_edited_cells(tmp_path, capsys):
    cells = [built(cell) for cell in ARRAY_CELLS]
    assert main(["--primitives", str(PRIMITIVES), *map(str, cells)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(cells)
    assert all(line.startswith("PASS ") for line in lines)

    edited_copy = CASE.edited("mirror_nfet_right_gone", tmp_path)
    assert main(["--primitives", str(PRIMITIVES), str(cells[0]), str(edited_copy)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("FAIL mirror_nfet: row 0, right end: no dummy")


def test_command_line_fails_on_any_error(tmp_path, capsys):
    missing = tmp_path / "absent.gds"
    row = CASE.drawn("row", tmp_path)
    assert main(["--kind", "pair", str(row), str(missing)]) == 1
    assert capsys.readouterr().out.splitlines()[1] == f"ERROR {missing}: no such file"
    assert main(["--primitives", str(PRIMITIVES), str(row)]) == 1
    assert capsys.readouterr().out.startswith(f"ERROR {row}: row: (file): cannot read")


def test_command_line_needs_exactly_one_source_of_kinds(tmp_path, capsys):
    row = str(CASE.drawn("row", tmp_path))
    with pytest.raises(SystemExit):
        main([row])
    with pytest.raises(SystemExit):
        main([row, "--kind", "pair", "--primitives", str(PRIMITIVES)])
    with pytest.raises(SystemExit):
        main([row, "--kind", "ring"])


def test_module_runs(tmp_path):
    path = CASE.drawn("row_end_short", tmp_path)
    run = subprocess.run([sys.executable, "-m", "kiebit.checks.dummies", "--kind", "pair", str(path)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stdout.startswith("FAIL pair: row 0, right end: the body at")
