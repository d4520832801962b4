import os
import shutil
import subprocess
import tomllib

import pytest

from helpers import PRIMITIVES, ROOT, built
from kiebit.checks import centroid, dummies, rings

LAYOUTS = ROOT / "build" / "gds"
PARAMS = ROOT / "tests" / "cases" / "params"
LIBRARY = sorted(path.stem for path in PRIMITIVES.glob("*.toml"))

# each check's command line, its own kinds and the reason printed for a cell of another kind
CHECKS = {
    "centroid": (centroid.main, centroid.MATCHED, "has no matched set"),
    "dummies": (dummies.main, dummies.ARRAYS, "has no end dummies"),
    "rings": (rings.main, rings.RINGED, "is drawn without a ring"),
}


@pytest.fixture
def layouts():
    for cell in LIBRARY:
        built(cell)
    return LAYOUTS


def run(check, capsys, primitives, layouts=LAYOUTS):
    main = CHECKS[check][0]
    status = main(["--primitives", str(primitives), "--layouts", str(layouts)])
    return status, capsys.readouterr().out.splitlines()


def cells(lines, *verdicts):
    return {line.split(" ", 1)[1].split(":", 1)[0] for line in lines if line.split(" ", 1)[0] in verdicts}


def expected(check, folder=PRIMITIVES):
    kinds = CHECKS[check][1]
    return {path.stem for path in folder.glob("*.toml") if tomllib.loads(path.read_text())["kind"] in kinds}


def library_copy(tmp_path, names=LIBRARY):
    folder = tmp_path / "primitives"
    folder.mkdir()
    for name in names:
        shutil.copy(PRIMITIVES / f"{name}.toml", folder)
    return folder


# the library

@pytest.mark.parametrize("check", CHECKS)
def test_library_selection_is_the_cells_of_the_checks_kinds(check, capsys, layouts):
    status, lines = run(check, capsys, PRIMITIVES, layouts)
    assert status == 0, lines
    assert cells(lines, "PASS", "FAIL", "ERROR") == cells(lines, "PASS") == expected(check)
    assert cells(lines, "SKIP") == set(LIBRARY) - expected(check)
    reason = CHECKS[check][2]
    assert all(line.endswith(reason) for line in lines if line.startswith("SKIP "))


@pytest.mark.parametrize("check, checked, left_out", [
    ("centroid", {"cap_array", "pair_cc_nfet", "mirror_pfet", "res_array", "pnp_array"}, {"ring_pplus", "ring_nwell"}),
    ("dummies", {"cap_array", "pair_cc_nfet", "mirror_pfet", "res_array", "pnp_array"}, {"ring_pplus", "ring_nwell"}),
    ("rings", {"ring_pplus", "ring_nwell", "pair_cc_nfet", "mirror_pfet", "res_array", "pnp_array"}, {"cap_array"}),
])
def test_library_cells_in_and_out(check, checked, left_out, capsys, layouts):
    status, lines = run(check, capsys, PRIMITIVES, layouts)
    assert status == 0, lines
    assert checked <= cells(lines, "PASS")
    assert cells(lines, "SKIP") == left_out


def test_ring_check_names_why_the_capacitor_array_is_left_out(capsys, layouts):
    _, lines = run("rings", capsys, PRIMITIVES, layouts)
    assert lines[0] == "SKIP cap_array: kind caparray is drawn without a ring"


@pytest.mark.parametrize("check", CHECKS)
def test_single_quoted_kind_is_selected(check, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path)
    path = folder / "pair_cc_nfet.toml"
    text = path.read_text()
    assert text.count('kind = "pair"\n') == 1
    path.write_text(text.replace('kind = "pair"\n', "kind = 'pair'\n"))

    status, lines = run(check, capsys, folder, layouts)
    assert status == 0, lines
    assert "pair_cc_nfet" in cells(lines, "PASS")
    assert cells(lines, "PASS") == expected(check)


# inputs that must fail

@pytest.mark.parametrize("check", CHECKS)
def test_missing_layout_fails(check, tmp_path, capsys, layouts):
    folder = tmp_path / "gds"
    folder.mkdir()
    for cell in LIBRARY:
        if cell != "pair_cc_nfet":
            shutil.copy(layouts / f"{cell}.gds", folder)

    status, lines = run(check, capsys, PRIMITIVES, folder)
    assert status == 1
    assert f"ERROR {folder / 'pair_cc_nfet.gds'}: no layout was built for pair_cc_nfet, of kind pair" in lines
    assert cells(lines, "PASS") == expected(check) - {"pair_cc_nfet"}


@pytest.mark.parametrize("case", sorted(path.name for path in PARAMS.glob("*.toml")))
@pytest.mark.parametrize("check", CHECKS)
def test_set_that_cannot_be_loaded_fails(check, case, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path, ["pair_cc_nfet"])
    shutil.copy(PARAMS / case, folder)

    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    errors = [line for line in lines if line.startswith("ERROR ")]
    assert len(errors) == 1 and errors[0].startswith(f"ERROR {folder / case}: ")
    assert cells(lines, "PASS") == {"pair_cc_nfet"}


@pytest.mark.parametrize("check", CHECKS)
def test_kind_unknown_to_the_loader_fails(check, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path, ["pair_cc_nfet"])
    shutil.copy(PARAMS / "unknown_kind.toml", folder)

    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    assert lines[0] == (f"ERROR {folder / 'unknown_kind.toml'}: coil: kind: "
                        "'inductor' is not one of pair, mirror, resarray, caparray, pnparray, ring")


@pytest.mark.parametrize("check", CHECKS)
def test_garbled_set_fails(check, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path, ["pair_cc_nfet"])
    shutil.copy(PARAMS / "pair_garbled.toml", folder)

    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    assert lines[0].startswith(f"ERROR {folder / 'pair_garbled.toml'}: pair_garbled: (file): cannot read")


@pytest.mark.parametrize("check", CHECKS)
def test_empty_folder_fails(check, tmp_path, capsys, layouts):
    folder = tmp_path / "primitives"
    folder.mkdir()
    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    assert lines == [f"ERROR {folder}: no parameter set of kind {', '.join(CHECKS[check][1])}"]


@pytest.mark.parametrize("check, cell", [("centroid", "ring_pplus"), ("dummies", "ring_pplus"),
                                         ("rings", "cap_array")])
def test_folder_without_a_cell_of_the_checks_kinds_fails(check, cell, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path, [cell])
    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    assert lines[0].startswith(f"SKIP {cell}: ")
    assert lines[1] == f"ERROR {folder}: no parameter set of kind {', '.join(CHECKS[check][1])}"


@pytest.mark.parametrize("check", CHECKS)
def test_missing_folder_fails(check, tmp_path, capsys, layouts):
    status, lines = run(check, capsys, tmp_path / "absent", layouts)
    assert status == 1
    assert lines == [f"ERROR {tmp_path / 'absent'}: no such folder"]


@pytest.mark.parametrize("check", CHECKS)
def test_two_sets_of_one_cell_fail(check, tmp_path, capsys, layouts):
    folder = library_copy(tmp_path, ["pair_cc_nfet"])
    shutil.copy(PRIMITIVES / "pair_cc_nfet.toml", folder / "pair_copy.toml")

    status, lines = run(check, capsys, folder, layouts)
    assert status == 1
    assert lines[0] == f"ERROR {folder / 'pair_copy.toml'}: a second set of cell pair_cc_nfet"


# command line

@pytest.mark.parametrize("check", CHECKS)
def test_layouts_take_primitives_and_no_files(check, capsys):
    main = CHECKS[check][0]
    gds = str(LAYOUTS / "pair_cc_nfet.gds")
    for argv in (["--layouts", str(LAYOUTS)],
                 ["--primitives", str(PRIMITIVES), "--layouts", str(LAYOUTS), gds],
                 ["--primitives", str(PRIMITIVES)]):
        with pytest.raises(SystemExit):
            main(argv)
        assert "--layouts" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        main([])


def test_dummy_kind_option_is_for_files_only(capsys):
    with pytest.raises(SystemExit):
        dummies.main(["--kind", "pair", "--layouts", str(LAYOUTS)])
    capsys.readouterr()


def test_make_calls_each_check_on_the_folders():
    # A $(shell grep) in a variable runs while make reads the Makefile and
    # never shows in a dry run, so the Makefile's text is searched as well.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    run = subprocess.run(["make", "-n", "checks"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    commands = [" ".join(part.split("||")[0].split()) for part in run.stdout.replace("\\\n", " ").split(";")
                if "kiebit.checks." in part]
    folders = ["primitives"] + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "blocks").glob("*/*/"))
    expected = [f".venv/bin/python -m kiebit.checks.{check} --primitives {folder} --layouts build/gds"
                for folder in folders for check in [*CHECKS, "pins"]]

    # then each block, with every folder of sets beside its floorplan
    for floorplan in sorted((ROOT / "blocks").glob("*/*.floorplan.toml")):
        block = floorplan.name.removesuffix(".floorplan.toml")
        beside = sorted(str(path.relative_to(ROOT)) for path in floorplan.parent.glob("*/") if path.is_dir())
        expected += [f".venv/bin/python -m kiebit.checks.{check} --block build/gds/{block}.gds "
                     + " ".join(f"--primitives {folder}" for folder in beside) for check in CHECKS]
    assert commands == expected
    assert "grep" not in (ROOT / "Makefile").read_text()
