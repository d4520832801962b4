"""Pins of built primitives against their pads, labels and via cuts."""

import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from helpers import PRIMITIVES, ROOT, built, magic_built
from kiebit.checks.gds import CheckError
from kiebit.checks.pins import check, layout_pins, main, report
from kiebit.layout import pair
from kiebit.params import load, validate_pair

CASES = Path(__file__).parent / "cases" / "pins"
FOLDERS = [PRIMITIVES] + sorted((ROOT / "blocks").glob("*/*/"))
SETS = sorted(path for folder in FOLDERS for path in folder.glob("*.toml"))


def cell(path):
    return built(load(path).name)


@pytest.mark.parametrize("path", SETS, ids=lambda path: path.stem)
def test_every_built_primitive_passes(path):
    result = check(cell(path), load(path))
    assert result.passed, report(result)


@pytest.fixture(scope="module")
def heavy(tmp_path_factory):
    """The stage-1 pair drawn with its pad currents, built by Magic."""
    folder = tmp_path_factory.mktemp("heavy")
    params = load(CASES / "stage1_pair_heavy.toml")
    script = folder / "stage1_pair.tcl"
    script.write_text(pair.tcl(params, "stage1_pair.gds"))
    return magic_built(script, folder), params


def test_heavy_pads_pass_with_their_cuts(heavy):
    gds, params = heavy
    result = check(gds, params)
    assert result.passed, report(result)
    assert result.cuts >= 4 + 3 + 4 + 3 + 5


def with_currents(params, **currents):
    return replace(params, currents=tuple(sorted(currents.items())))


def test_current_at_the_cuts_rating_passes_and_just_past_fails():
    params = load(PRIMITIVES / "pair_cc_nfet.toml")
    gds = built("pair_cc_nfet")
    assert check(gds, with_currents(params, s=0.48)).passed
    faults = check(gds, with_currents(params, s=0.481)).faults
    assert "pin s: 0.481 mA through 1 via2 cut, needs 2" in faults


def test_heavy_set_on_a_light_layout_fails_at_each_pin():
    params = with_currents(load(PRIMITIVES / "pair_cc_nfet.toml"), s=1.95, da=1.0, db=1.0)
    faults = check(built("pair_cc_nfet"), params).faults
    assert any(fault.startswith("pin da: 1 mA through") for fault in faults)
    assert any(fault.startswith("pin s: 1.95 mA through") for fault in faults)


def edited(source, folder, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    change(layout, top)
    target = folder / source.name
    layout.write(str(target))
    return target


def cleared(layout, top, spec, rect):
    """The rect taken out of one layer of the top cell."""
    shapes = top.shapes(layout.layer(*spec))
    kept = db.Region(shapes) - db.Region(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    shapes.clear()
    shapes.insert(kept)


def test_cuts_removed_under_a_pad_fail(tmp_path):
    params = load(PRIMITIVES / "pair_cc_nfet.toml")
    (s,) = [pin for pin in layout_pins(params) if pin.net == "s"]

    def cut(layout, top):
        cleared(layout, top, (69, 44), s.rect)

    faults = check(edited(built("pair_cc_nfet"), tmp_path, cut), params).faults
    assert "pin s: 0 mA through 0 via2 cuts, needs 1" in faults
    assert "pin s: 0 via2 cuts drawn, the generator gives 1" in faults


def test_label_moved_off_its_pin_fails(tmp_path):
    params = load(PRIMITIVES / "pair_cc_nfet.toml")

    def move(layout, top):
        for spec in ((70, 5), (70, 16)):
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text.string == "da":
                    shape.text = shape.text.moved(db.Vector(0, -2000))

    faults = check(edited(built("pair_cc_nfet"), tmp_path, move), params).faults
    assert any(fault.startswith("pin da: no label da on met3 inside its pad") for fault in faults)
    assert any(fault.startswith("label da on met3 at") and "lies on no pin of its net" in fault for fault in faults)


def test_pad_metal_gone_fails(tmp_path):
    params = load(PRIMITIVES / "mirror_nfet.toml")
    (pad,) = [pin for pin in layout_pins(params) if pin.net == "ref"]

    def strip(layout, top):
        cleared(layout, top, (70, 20), pad.rect)

    faults = check(edited(built("mirror_nfet"), tmp_path, strip), params).faults
    assert any(fault.startswith("pin ref: no met3 covers all of its pad") for fault in faults)


def test_wrong_cell_missing_and_garbled_files_fail(tmp_path):
    params = load(PRIMITIVES / "pair_cc_nfet.toml")
    with pytest.raises(CheckError, match="top cell pair_id_nfet is not pair_cc_nfet"):
        check(built("pair_id_nfet"), params)
    with pytest.raises(CheckError, match="no such file"):
        check(tmp_path / "none.gds", params)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream")
    with pytest.raises(CheckError, match="not a GDS stream"):
        check(garbled, params)


def test_command_line_fails_on_one_bad_cell(tmp_path, capsys):
    bad = tmp_path / "pair_cc_nfet.gds"
    bad.write_bytes(built("pair_cc_nfet").read_bytes()[:200])
    assert main(["--primitives", str(PRIMITIVES), str(bad), str(built("pair_id_nfet"))]) == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and "PASS pair_id_nfet" in out


def test_command_line_passes_the_library(capsys):
    assert main(["--primitives", str(PRIMITIVES), "--layouts", str(ROOT / "build" / "gds")]) == 0
    assert "FAIL" not in capsys.readouterr().out


def test_pin_with_no_stack_refuses_a_current():
    data = tomllib.loads((PRIMITIVES / "pnp_array.toml").read_text())
    from kiebit.params import validate_pnparray
    with pytest.raises(CheckError, match="e1 has no via stack to carry a named current"):
        layout_pins(validate_pnparray({**data, "currents": {"e1": 0.01}}))


def test_pair_set_names_only_its_ports():
    data = tomllib.loads((PRIMITIVES / "pair_cc_nfet.toml").read_text())
    from kiebit.params import ParamError
    with pytest.raises(ParamError, match="'vdd' is not a port"):
        validate_pair({**data, "currents": {"vdd": 1.0}})
