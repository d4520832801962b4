import re
from pathlib import Path

from kiebit.netlist import render
from kiebit.params import load_pair
from kiebit.params.pair import validate_pair

ROOT = Path(__file__).resolve().parent.parent


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_pair_subcircuit_ports():
    text = render("pair.spice.j2", load_pair(ROOT / "primitives" / "pair_cc_nfet.toml"))
    assert re.search(r"^\.subckt pair_cc_nfet da db ga gb s b$", text, re.M)
    assert re.search(r"^\.ends pair_cc_nfet$", text, re.M)


def test_pair_sizes_and_terminals():
    text = render("pair.spice.j2", load_pair(ROOT / "primitives" / "pair_cc_nfet.toml"))
    rows = devices(text)
    assert all(row[5] == "sky130_fd_pr__nfet_01v8" and row[6:] == ["w=4", "l=1"] for row in rows)
    side_a = [row for row in rows if row[1:5] == ["da", "ga", "s", "b"]]
    side_b = [row for row in rows if row[1:5] == ["db", "gb", "s", "b"]]
    assert len(side_a) == len(side_b) == 4 * 2


def test_pair_dummies_tied_to_body():
    params = load_pair(ROOT / "primitives" / "pair_cc_nfet.toml")
    rows = devices(render("pair.spice.j2", params))
    dummies = [row for row in rows if row[1:5] == ["b", "b", "b", "b"]]
    assert len(dummies) == params.dummy_count * params.fingers == 8
    assert len(rows) == len(dummies) + 16


def test_pair_device_follows_the_set():
    params = validate_pair({
        "name": "pair_lvt", "device": "nfet_01v8_lvt", "w": 10.0, "l": 0.5, "fingers": 1,
        "multiplicity": 8, "pattern": "ABBA/BAAB", "dummies": 2, "guard": "pplus",
    })
    rows = devices(render("pair.spice.j2", params))
    assert {row[5] for row in rows} == {"sky130_fd_pr__nfet_01v8_lvt"}
    assert {tuple(row[6:]) for row in rows} == {("w=10", "l=0.5")}
    assert sum(row[1] == "da" for row in rows) == 8
    assert sum(row[1] == "b" for row in rows) == 2 * 2 * 2
