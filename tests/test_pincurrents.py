import shutil
import subprocess
from dataclasses import replace

import pytest

from helpers import CASES, ROOT
from kiebit import blocks
from kiebit.analysis.spice import library
from kiebit.pincurrents import (BENCH, DECK, NETLIST, CurrentsError, Figure, deck, instances, judge, kirchhoff,
                                largest, load_all_sets, main, read_pins, subcircuits, survey)

CASE = CASES / "pincurrents"
FAULTS = CASE / "faults"
CORNERS = ("tt", "ss", "ff")


@pytest.fixture
def sets():
    return load_all_sets([CASE / "sets"])


@pytest.fixture
def netlist():
    return (CASE / "netlist.spice").read_text()


def write_run_decks(runs, netlist, sets):
    """run.sp of each corner as signoff writes it, a header and the deck without its blank lines."""
    body = deck(netlist, (CASE / "bench.sp").read_text(), sets).split("\n", 1)[1]
    for corner in CORNERS:
        lines = [line for line in body.splitlines() if line.strip()]
        (runs / corner / "run.sp").write_text(f"* run at {corner}\n" + "\n".join(lines) + "\n")


@pytest.fixture
def runs(tmp_path, netlist, sets):
    folder = tmp_path / "runs"
    shutil.copytree(CASE / "runs", folder)
    write_run_decks(folder, netlist, sets)
    return folder


def check(runs, *extra):
    return main(["check", "--netlist", str(CASE / "netlist.spice"), "--sets", str(CASE / "sets"),
                 "--runs", str(runs), "--limits", str(CASE / "limits.toml"), *extra])


def fails_with(capsys, runs, text):
    assert check(runs) == 1
    out, err = capsys.readouterr()
    assert text in out + err
    return out + err


# the case runs

def test_case_passes_with_the_largest_figures(runs, capsys):
    assert check(runs) == 0
    out = capsys.readouterr().out
    assert "0 faults over 7 ports" in out
    # over corners: ss is the largest of bias da and comes before ff; over instances: xtwo at ff
    assert "bias            da      +0.2340   0.2340  ss             xbias" in out
    assert "load            pa      +0.1230   0.1500  ff             xtwo.xload" in out


def test_named_current_just_under_the_figure_fails(runs, netlist, sets):
    sets["bias"] = replace(sets["bias"], currents=(("da", 0.233), ("s", 0.244)))
    _, faults = survey(netlist, sets, runs, CORNERS)
    assert faults == ["bias da: the set names 0.2330 mA, below 0.2340 mA at ss (xbias)"]


def test_named_current_equal_to_the_figure_passes(runs, netlist, sets):
    assert dict(sets["bias"].currents) == {"da": 0.234, "s": 0.244}
    figures, faults = survey(netlist, sets, runs, CORNERS)
    assert faults == []
    assert figures["bias", "s"].ma == 0.244
    assert figures["bias", "s"].signed_ma == pytest.approx(-0.244)


def test_check_command_names_set_port_figure_and_corner(runs, capsys):
    folder = runs.parent / "sets"
    shutil.copytree(CASE / "sets", folder)
    path = folder / "bias.toml"
    path.write_text(path.read_text().replace("da = 0.234", "da = 0.233"))
    code = main(["check", "--netlist", str(CASE / "netlist.spice"), "--sets", str(folder), "--runs", str(runs),
                 "--limits", str(CASE / "limits.toml")])
    assert code == 1
    assert "FAIL bias da: the set names 0.2330 mA, below 0.2340 mA at ss (xbias)" in capsys.readouterr().out


def test_unnamed_port_past_the_threshold_fails(sets):
    at = Figure("bias", "ref", 0.05, 0.05, "tt", "xbias")
    past = Figure("bias", "ref", 0.050001, 0.050001, "ss", "xbias")
    assert judge({("bias", "ref"): at}, {"bias": sets["bias"]}) == []
    assert judge({("bias", "ref"): past}, {"bias": sets["bias"]}) == [
        "bias ref: 0.0500 mA at ss (xbias), but the set names no current for it"]


def test_unnamed_port_of_the_case_fails(runs, netlist, sets):
    sets["load"] = replace(sets["load"], currents=(("na", 0.15),))
    _, faults = survey(netlist, sets, runs, CORNERS)
    assert faults == ["load pa: 0.1230 mA at ff (xtwo.xload), but the set names no current for it"]


def test_set_without_an_instance_fails(runs, netlist, sets):
    sets["spare"] = replace(sets["load"], name="spare")
    _, faults = survey(netlist, sets, runs, CORNERS)
    assert faults == ["spare: the set has no instance in the netlist, so its currents are not checked"]


# the largest, in both orders

def two_instances():
    found = subcircuits((CASE / "netlist.spice").read_text())
    return [instance for instance in instances(found, "lna", {"bias": None, "load": None})
            if instance.cell == "load"]


def currents(one, two):
    placed = two_instances()
    values = {}
    for instance, pa in zip(placed, (one, two)):
        values.update({(instance.path, "pa"): pa, (instance.path, "na"): -pa, (instance.path, "sub"): 0.0})
    return values


@pytest.mark.parametrize("first, second, corner", [(1e-4, 2e-4, "b"), (2e-4, 1e-4, "a")])
def test_largest_over_corners(first, second, corner):
    runs = {"a": currents(first, 0.0), "b": currents(second, 0.0)}
    figure = largest(runs, two_instances())["load", "pa"]
    assert (figure.ma, figure.corner, figure.where) == (0.2, corner, "xone.xload")


@pytest.mark.parametrize("one, two, where", [(1e-4, 2e-4, "xtwo.xload"), (2e-4, 1e-4, "xone.xload")])
def test_largest_over_instances(one, two, where):
    figure = largest({"a": currents(one, two)}, two_instances())["load", "na"]
    assert (figure.ma, figure.signed_ma, figure.where) == (0.2, -0.2, where)


def test_largest_takes_the_magnitude():
    figure = largest({"a": currents(-3e-4, 2e-4)}, two_instances())["load", "pa"]
    assert (figure.ma, figure.signed_ma, figure.where) == (0.3, -0.3, "xone.xload")


# missing or garbled runs

def test_missing_corner_fails(runs, capsys):
    shutil.rmtree(runs / "ff")
    fails_with(capsys, runs, "cannot read the run in")


@pytest.mark.parametrize("name, text", [
    ("pins_garbled.txt", "cannot read"),
    ("pins_no_port.txt", "has no column i(v.xdut.xtwo.vpin_xload_sub)"),
    ("pins_two_rows.txt", "not the one row"),
    ("pins_nan.txt", "not finite"),
    ("pins_twice.txt", "names i(v.xdut.vpin_xbias_da) twice"),
    ("pins_empty.txt", "cannot read the pin currents"),
])
def test_garbled_pins_fail(runs, capsys, name, text):
    shutil.copy(FAULTS / name, runs / "ss" / "pins.txt")
    fails_with(capsys, runs, text)


def test_missing_pins_fail(runs, capsys):
    (runs / "tt" / "pins.txt").unlink()
    fails_with(capsys, runs, "cannot read the pin currents")


@pytest.mark.parametrize("name, text", [
    ("run_error.log", "Error: no such vector"),
    ("run_moved.log", "the probes moved the operating point"),
    ("run_no_plain.log", "prints idd_plain_ma 0 times, not once"),
])
def test_bad_logs_fail(runs, capsys, name, text):
    shutil.copy(FAULTS / name, runs / "ss" / "run.log")
    fails_with(capsys, runs, text)


def test_swapped_port_breaks_kirchhoff(runs, capsys):
    shutil.copy(FAULTS / "pins_swapped.txt", runs / "ss" / "pins.txt")
    out = fails_with(capsys, runs, "bias xbias: the port currents add to +0.488 mA at ss")
    assert "FAIL" in out


def test_run_of_another_netlist_fails(runs, netlist, sets, capsys):
    rewired = netlist.replace("Xone vdd mid vss lna_half", "Xone mid vdd vss lna_half")
    write_run_decks(runs, rewired, sets)
    fails_with(capsys, runs, "so the run is of another netlist")


def test_limits_without_corners_fail(runs, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    assert main(["check", "--netlist", str(CASE / "netlist.spice"), "--sets", str(CASE / "sets"),
                 "--runs", str(runs), "--limits", str(limits)]) == 1
    assert "has no [[corner]]" in capsys.readouterr().err


def test_kirchhoff_just_past_its_limit():
    placed = two_instances()
    values = currents(1e-4, 1e-4)
    # 1e-4 of the largest port, 0.1 mA, and the floor of 1e-7 mA
    values[placed[0].path, "sub"] = (1e-5 + 1e-7) * 1e-3 * 0.999
    assert kirchhoff(values, placed, "tt") == []
    values[placed[0].path, "sub"] = (1e-5 + 1e-7) * 1e-3 * 1.001
    assert len(kirchhoff(values, placed, "tt")) == 1


# the deck

def test_deck_probes_every_port_and_keeps_the_plain_copy(netlist, sets):
    text = deck(netlist, (CASE / "bench.sp").read_text(), sets)
    assert text.startswith("currents: ") and "generated by python -m kiebit.pincurrents deck" in text.split("\n")[0]
    assert "vpin_xbias_da mid pin_xbias_da 0\n" in text
    assert "xbias pin_xbias_ref pin_xbias_da pin_xbias_s pin_xbias_b bias\n" in text
    assert "xtwo vdd out vss lna_half_probed\n" in text
    assert "xdut bias out vdd 0 lna_probed\n" in text
    assert "xdut_plain bias_plain out_plain vdd_plain 0 lna\n" in text
    assert "+ i(v.xdut.xtwo.vpin_xload_pa) i(v.xdut.xtwo.vpin_xload_na) i(v.xdut.xtwo.vpin_xload_sub)\n" in text


def test_deck_refuses_a_bench_it_cannot_copy(netlist, sets):
    bench = (CASE / "bench.sp").read_text().replace("rload out 0 10k", "bload out 0 i=1u")
    with pytest.raises(CurrentsError, match="cannot copy the bench line"):
        deck(netlist, bench, sets)


def test_deck_refuses_a_block_of_unknown_cells(netlist, sets):
    del sets["load"]
    with pytest.raises(CurrentsError, match="places load, neither a parameter set nor a subcircuit"):
        deck(netlist.replace(".subckt load pa na sub", ".subckt other pa na sub")
             .replace(".ends load", ".ends other"), (CASE / "bench.sp").read_text(), sets)


# the front end

@pytest.fixture(scope="module")
def front_end():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; make netlists writes it")
    return NETLIST.read_text()


def test_committed_deck_matches_the_netlist(front_end):
    assert DECK.read_text() == deck(front_end, BENCH.read_text(), load_all_sets()), \
        "python -m kiebit.pincurrents deck rewrites the deck"


def test_tail_carries_both_stage1_branches_at_tt(front_end, tmp_path):
    """The tail's drain current against twice the study's branch current, in one run at tt."""
    sets = load_all_sets()
    title, _, body = deck(front_end, BENCH.read_text(), sets).partition("\n")
    (tmp_path / "deck.sp").write_text(f"{title}\n.lib {library()} tt\n.temp 27\n.param vdd=1.8\n"
                                      f".include {NETLIST}\n{body}")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    with (tmp_path / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, timeout=120, check=True)

    placed = instances(subcircuits(front_end), "lna", sets)
    found = read_pins(tmp_path, placed)
    assert kirchhoff(found, placed, "tt") == []

    branch = blocks.load(ROOT / "blocks" / "lna" / "lna.toml")["stage1"]["branch_ma"]
    tail = found[("xtail",), "da"] * 1e3
    assert tail == pytest.approx(2 * branch, rel=0.03)
    assert found[("xpair",), "s"] * 1e3 == pytest.approx(-tail, rel=1e-6)
    for side in ("da", "db"):
        assert found[("xpair",), side] * 1e3 == pytest.approx(branch, rel=0.03)
