import importlib.util
import math

import pytest

from helpers import ROOT
from kiebit.measure import MeasureError

SCRIPT = ROOT / "study" / "opamp" / "opamp.py"
CASES = ROOT / "tests" / "cases" / "opamp"
NETLIST = ROOT / "build" / "netlist" / "lna_inamp.spice"
EXTRACTED = ROOT / "tests" / "cases" / "opamp_study"
spec = importlib.util.spec_from_file_location("opamp_study", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

LIMITS = {"gbw_mhz": 120, "pm_follower": 55, "pm_differential": 60, "t_1m": 20, "cin_ff": 400, "cgg_ac_ff": 150,
          "iout_ua": 220, "vn_1m_nv": 7, "idd_ua": 700, "headroom_mv": 100}
# a corner that meets every target with a little room
GOOD = {"gbw_mhz": 130, "pm_follower": 60, "pm_differential": 80, "t_1m": 22, "cin_ff": 70, "cgg_ac_ff": 130,
        "iout_ua": 400, "vn_1m_nv": 6.5, "idd_ua": 650, "headroom_mv": 150, "g2_re": 4.7}


def corner(name):
    return next(found for found in study.corners() if found.name == name)


@pytest.fixture(scope="module")
def typical_run(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; make netlists writes it")
    jobs = [(corner("tt"), bench) for bench in study.benches(corner("tt"))]
    folder = tmp_path_factory.mktemp("opamp")
    figures = study.run(jobs, folder, NETLIST, len(jobs))[corner("tt")]
    assert "error" not in figures, figures.get("error")
    return folder, figures


@pytest.fixture(scope="module")
def typical(typical_run):
    return typical_run[1]


# the typical corner, simulated

def test_typical_corner_meets_the_op_amp_table(typical):
    assert study.misses(corner("tt"), typical, study.targets()) == []


def test_gain_bandwidth_against_gm_over_cc(typical):
    # the lone op-amp on 1 pF, against gm1 of its input device and Cc at this corner
    hand = typical["gm1_ms"] * 1e-3 / (2 * math.pi * typical["cc_pf"] * 1e-12) / 1e6
    assert typical["gbw_unloaded_mhz"] == pytest.approx(hand, rel=0.15)


def test_follower_margin_against_the_pole_estimate(typical):
    margin, unity, poles, _ = study.margin_estimate(typical)
    assert abs(margin - typical["pm_follower"]) < 8
    assert all(pole > unity / 4 for pole in poles.values())


def test_network_loads_the_gain_bandwidth(typical):
    assert typical["gbw_mhz"] < typical["gbw_unloaded_mhz"]


def test_stage_gain_sits_just_under_the_resistor_ratio(typical):
    ratio = study.network_gain()
    assert ratio == pytest.approx(1 + 54 / 14)
    assert 0.95 * ratio < typical["g2_1m"] < ratio
    assert typical["g2_re"] > 0


def test_replica_puts_the_tail_on_the_step(typical):
    # the tail sits one step above ground, within the pair's share of the replica's density error
    assert typical["vtail"] == pytest.approx(0.30, abs=0.03)


# the targets

@pytest.mark.parametrize("key, value", [("gbw_mhz", 119.9), ("t_1m", 19.99), ("pm_follower", 54.9),
                                        ("pm_differential", 59.9), ("iout_ua", 219.9), ("headroom_mv", 99.9),
                                        ("cin_ff", 400.1), ("cgg_ac_ff", 150.1), ("idd_ua", 700.1),
                                        ("vn_1m_nv", 7.01)])
def test_just_past_a_target_is_a_miss(key, value):
    found = study.misses(corner("ss_hot"), {**GOOD, key: value}, LIMITS)
    assert len(found) == 1 and found[0].startswith(key)


@pytest.mark.parametrize("key, value", [("gbw_mhz", 120), ("t_1m", 20), ("pm_follower", 55), ("iout_ua", 220),
                                        ("headroom_mv", 100), ("cin_ff", 400), ("idd_ua", 700), ("vn_1m_nv", 7)])
def test_a_target_met_exactly_passes(key, value):
    assert study.misses(corner("ss_hot"), {**GOOD, key: value}, LIMITS) == []


def test_each_target_is_judged_where_the_table_puts_it():
    low = {**GOOD, "gbw_mhz": 100, "t_1m": 10, "pm_follower": 50, "vn_1m_nv": 8}
    assert study.misses(corner("tt"), low, LIMITS) == []
    assert [miss.split()[0] for miss in study.misses(corner("ff_cold"), low, LIMITS)] == ["pm_follower"]
    assert [miss.split()[0] for miss in study.misses(corner("ff_hot_low"), low, LIMITS)] == ["vn_1m_nv"]
    assert sorted(miss.split()[0] for miss in study.misses(corner("ss_rlo_hot"), low, LIMITS)) == \
        ["pm_follower", "vn_1m_nv"]


def test_crossings_are_judged_on_headroom_alone():
    crossing = corner("fs_hot_high")
    assert not crossing.full
    assert study.misses(crossing, {"headroom_mv": 100}, LIMITS) == []
    assert study.misses(crossing, {"headroom_mv": 99.9}, LIMITS)[0].startswith("headroom_mv")


def test_missing_figure_is_a_miss():
    figures = dict(GOOD)
    del figures["t_1m"]
    assert study.misses(corner("ss_hot"), figures, LIMITS) == ["t_1m was not measured"]


def test_inverted_stage_is_a_miss():
    assert study.misses(corner("tt"), {**GOOD, "g2_re": -4.7}, LIMITS) == ["G2 at 1 MHz is not a positive gain"]


def test_targets_come_from_the_block_spec():
    assert study.targets() == LIMITS


# corners and decks

@pytest.mark.parametrize("margin, found", [(54.9, ["pm_follower 54.9 is below 55"]), (55.1, [])])
def test_follower_margin_at_the_cold_high_resistor_corner(margin, found):
    assert study.misses(corner("ss_cold_rhigh"), {**GOOD, "pm_follower": margin}, LIMITS) == found


def test_follower_corners_are_full_corners_of_the_study():
    full = {found.name for found in study.corners() if found.full}
    assert set(study.FOLLOWER_CORNERS) == {"ss_hot", "ff_cold", "ss_rlo_hot", "ss_cold_rhigh"}
    assert set(study.FOLLOWER_CORNERS) <= full
    cold = corner("ss_cold_rhigh")
    assert (cold.process, cold.vdd, cold.temp, cold.res) == ("ss", 1.98, -40, "high")


def test_corners_of_the_study():
    names = [found.name for found in study.corners()]
    assert names[:5] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_low"]
    assert {"ss_rlo_cold", "ss_rlo_hot"} <= set(names)
    assert len([found for found in study.corners() if not found.full]) == 8


def test_corner_library_pairs_devices_with_passives():
    text = study.corner_library(corner("ss_rlo_hot"))
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text and text.startswith(".lib ss_rlo_hot")
    text = study.corner_library(corner("ss_hot"))
    assert "parameters_cap_high.spice" in text and "rescap/res_high__cap_high.spice" in text


def test_corner_of_an_unknown_process_is_refused():
    with pytest.raises(SystemExit, match="the kit has no"):
        study.corner_library(study.Corner("nokit", "nokit", 1.8, 27))


def test_corner_with_passives_apart_is_refused():
    with pytest.raises(SystemExit, match="res high and cap low differ"):
        study.lock_corners(CASES / "res_cap_apart.toml")


def test_every_working_transistor_is_listed():
    devices = study.mosfets(NETLIST.read_text())
    names = [device.name for device in devices]
    # per op-amp: 16 pair, 132 bias, 32 load and 26 output fingers; 4 replica fingers
    assert len(names) == len(set(names)) == 2 * (16 + 132 + 32 + 26) + 4
    assert not any(".xd_" in name for name in names)
    first = next(device for device in devices if device.name == "xs.xampp.xpair.xa_1_0_0")
    assert first.vector == "m.xs.xampp.xpair.xa_1_0_0.msky130_fd_pr__nfet_01v8_lvt"
    assert (first.group, first.swapped) == ("pair_a", False)


def test_schematic_groups_by_nets_are_its_groups_by_name():
    # the instance and finger letters of each group, which the schematic's names carry
    names = {"pair_a": ".xpair.xa_", "pair_b": ".xpair.xb_", "load_r": ".xload.xr_", "load_a": ".xload.xa_",
             "out": ".xout.xa_", "bias_r": ".xbias.xr_", "tail": ".xbias.xa_", "sink": ".xbias.xb_"}
    devices = study.mosfets(NETLIST.read_text())
    for device in devices:
        if device.group == "replica":
            assert device.name.startswith("xs.xreplica.x") and ".xd_" not in device.name
        else:
            assert names[device.group] in device.name and not device.swapped
    counts = {group: len(study.group_fingers(devices, group)) for group in names}
    assert counts == {"pair_a": 8, "pair_b": 8, "load_r": 16, "load_a": 16, "out": 26, "bias_r": 4, "tail": 48,
                      "sink": 80}


def test_operating_table_without_a_group_fails(tmp_path):
    log = tmp_path / "deck.out"
    log.write_text("point pair_a id 1e-5\n")
    with pytest.raises(MeasureError, match="no complete operating point of input pair"):
        study.operating_table(log, study.mosfets(NETLIST.read_text()))


# the typical corner against hand figures and against its other benches

def test_supply_and_output_stage_from_the_mirror_ratios(typical):
    bias = study.load_sets(ROOT / "blocks/lna/opamp")["opamp_bias"]
    # the diode's current, the tail and the sink, each a copy of it
    ibias = 1e6 * study.UNIT_BIAS * bias.reference
    assert typical["idd_ua"] == pytest.approx(ibias * (1 + bias.ratio("A") + bias.ratio("B")), rel=0.05)
    assert typical["iout_ua"] == pytest.approx(ibias * bias.ratio("B"), rel=0.05)


def test_differential_loop_gain_against_the_open_loop_gain(typical):
    beta = study.network_beta(typical)
    assert beta == pytest.approx(1 / 4.857, rel=1e-3)
    assert typical["t_1m"] == pytest.approx(typical["a_1m"] * beta, rel=0.1)


def test_input_capacitance_against_the_divider_with_cc(typical):
    assert typical["cin_ff"] == pytest.approx(typical["cin_divider_ff"], rel=0.1)


def test_offset_against_the_loop_benches(typical):
    # the same op-amp as a follower and in the differential loop, in benches of their own
    assert typical["vos_mv"] == pytest.approx(typical["vos_cm_mv"], abs=0.2)
    assert typical["vos_mv"] == pytest.approx(typical["vos_dm_mv"], abs=0.2)


def test_stage_gain_against_the_loop_gain(typical):
    loop = typical["t_1m"] * complex(math.cos(math.radians(typical["t_1m_deg"])),
                                     math.sin(math.radians(typical["t_1m_deg"])))
    assert typical["g2_1m"] == pytest.approx(study.network_gain() * abs(loop / (1 + loop)), rel=0.01)


def test_noise_against_the_thermal_noise_of_pair_and_mirror(typical):
    # 2 * 4kT * gamma * (1/gm1 + gm3/gm1^2), gamma of the lvt device at tt from the block spec
    gamma = study.blocks.load(study.BLOCK)["stage1"]["gamma_tt"]
    four_kt = 4 * 1.380649e-23 * 300.15
    gm1, gm3 = typical["gm1_ms"] * 1e-3, typical["gm3"]
    hand = math.sqrt(2 * four_kt * gamma * (1 / gm1 + gm3 / gm1 ** 2)) * 1e9
    assert typical["vn_1m_nv"] == pytest.approx(hand, rel=0.2)


def test_gate_capacitance_against_the_operating_point(typical):
    # the gate current of a lone pair holds the overlap capacitances too, which the
    # operating point's cgg leaves out, so it must lie above cgg but not by half again
    assert typical["cgg_ff"] < typical["cgg_ac_ff"] < 1.5 * typical["cgg_ff"]


# the extracted op-amp in place of the schematic one

def outside(text, cell="lna_opamp"):
    """Lines of a netlist ahead of and after the subcircuit cell and its own comment lines."""
    lines = text.splitlines()
    (header, _, end, _), = study.spans(lines, cell)
    while header and lines[header - 1].startswith("*"):
        header -= 1
    return lines[:header], lines[end + 1:]


def test_extracted_op_amp_replaces_the_schematic_one():
    schematic = NETLIST.read_text()
    replaced = study.replace_opamp(schematic, (EXTRACTED / "lna_opamp.spice").read_text())
    cells, before = study.subcircuits(replaced), study.subcircuits(schematic)
    # the schematic's port order, which the instances connect by
    assert cells["lna_opamp"].ports == before["lna_opamp"].ports == ("inp", "inm", "out", "ibias", "vdd", "vss")
    assert [card[0] for card in cells["lna_opamp"].cards] == [f"x{number}" for number in range(13)]
    assert {cell: found for cell, found in cells.items() if cell != "lna_opamp"} == \
        {cell: found for cell, found in before.items() if cell != "lna_opamp"}
    head, tail = outside(schematic)
    assert replaced.splitlines()[:len(head)] == head
    assert replaced.splitlines()[-len(tail):] == tail


@pytest.mark.parametrize("schematic, extracted, message", [
    (NETLIST, "no_opamp.spice", "holds 0 subcircuits lna_opamp"),
    (NETLIST, "two_opamps.spice", "holds 2 subcircuits lna_opamp"),
    (EXTRACTED / "no_opamp.spice", "lna_opamp.spice", "the schematic netlist holds 0"),
    (EXTRACTED / "two_opamps.spice", "lna_opamp.spice", "the schematic netlist holds 2"),
    (NETLIST, "no_ends.spice", "lna_opamp has no .ends"),
    (NETLIST, "extra_port.spice", "ports vdd vss inp inm vsub out ibias, not inp inm out ibias vdd vss"),
    (NETLIST, "unflattened.spice", "is not flat: x12 calls opamp_cc"),
])
def test_replacement_that_cannot_be_made_fails(schematic, extracted, message):
    with pytest.raises(SystemExit, match=message):
        study.replace_opamp(schematic.read_text(), (EXTRACTED / extracted).read_text())


def test_missing_extracted_netlist_fails(tmp_path, capsys):
    with pytest.raises(SystemExit, match="absent.spice is missing"):
        study.opamp_netlist(NETLIST, EXTRACTED / "absent.spice", tmp_path)
    assert study.main(["--opamp", str(EXTRACTED / "absent.spice"), "--build", str(tmp_path)]) == 2
    assert "absent.spice is missing" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def fingers(name):
    return study.flatten(study.subcircuits((EXTRACTED / name).read_text()), "lna_opamp")


def placed(found):
    return {device.name: (device.group, device.swapped) for device in study.classify(found)}


# x3 and x6 are dummies; x1, x5 and x9 are netlisted source first
GROUPS = {"x0": ("pair_a", False), "x1": ("pair_a", True), "x2": ("pair_b", False), "x4": ("load_r", False),
          "x5": ("load_a", True), "x7": ("out", False), "x8": ("bias_r", False), "x9": ("tail", True),
          "x10": ("sink", False)}


def test_each_group_of_the_extracted_op_amp_is_found():
    assert placed(fingers("lna_opamp.spice")) == GROUPS


def test_groups_do_not_depend_on_the_order_of_the_devices():
    found = fingers("lna_opamp.spice")
    assert placed(found[::-1]) == placed(found) == GROUPS


def test_device_on_a_net_of_no_name_fails():
    with pytest.raises(SystemExit, match=r"x4 .*gate a_n1204_3391#.* fits no group"):
        study.classify(fingers("unknown_net.spice"))


def test_dummy_off_its_body_net_fails():
    found = fingers("lna_opamp.spice") + [("x13", "sky130_fd_pr__pfet_01v8_lvt", ("vss", "vss", "vss", "vdd"))]
    with pytest.raises(SystemExit, match="x13 .* fits no group"):
        study.classify(found)


@pytest.mark.parametrize("name, message", [("short_card.spice", "x7 is a sky130_fd_pr__pfet_01v8_lvt on 3 nodes"),
                                           ("unflattened.spice", "x12 is an instance of opamp_cc, which the netlist")])
def test_garbled_extracted_card_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        fingers(name)


def test_op_amp_without_a_group_fails():
    found = [finger for finger in fingers("lna_opamp.spice") if finger[0] != "x10"]
    with pytest.raises(SystemExit, match="the op-amp has no sink"):
        study.classify(found)


def test_benches_on_the_extracted_op_amp(tmp_path):
    netlist = study.opamp_netlist(NETLIST, EXTRACTED / "lna_opamp.spice", tmp_path)
    devices = study.mosfets(netlist.read_text())
    assert [device.name for device in study.group_fingers(devices, "pair_a")] == ["xs.xampp.x0", "xs.xampp.x1"]
    assert len(devices) == 2 * len(GROUPS) + 4

    # every op-amp finger but the dummies has its headroom checked
    stage = study.deck(corner("tt"), "stage", netlist, tmp_path / "corner.lib")
    judged = {line.split()[2] for line in stage.splitlines() if line.startswith('echo "op ') and " vds " in line}
    assert {name.split(".")[-1] for name in judged if name.startswith("xs.xampn.")} == set(GROUPS)
    assert "let vtail = v(xs.xampp.tail__label2xt0)" in stage

    # the drain junction of a finger netlisted source first is its capbs
    lone = study.deck(corner("tt"), "open", netlist, tmp_path / "corner.lib")
    assert "abs(@m.xau.x5.msky130_fd_pr__pfet_01v8_lvt[capbs])" in lone
    assert "abs(@m.xau.x2.msky130_fd_pr__nfet_01v8_lvt[capbd])" in lone
    assert "@m.xau.x3." not in lone


def flat_opamp(schematic):
    """The schematic op-amp as one flat cell in the form Magic extracts it: fingers x0, x1, ... with every
    third card a MOSFET netlisted source first, and each terminal on a node of its own, 1 ohm from its net."""
    cards, cell = {}, None
    for card in study.statements(schematic):
        words = card.split()
        if words[0] == ".subckt":
            cell = words[1]
            cards[cell] = (words[2:], [])
        elif words[0] == ".ends":
            cell = None
        elif cell:
            cards[cell][1].append(words)
    ports = cards["lna_opamp"][0]
    lines, wires = [".subckt lna_opamp " + " ".join(ports)], []

    def node(name):
        wires.append(f"Rw{len(wires)} {name if name in ports else name + '__hub'} {name}__t{len(wires)} 1")
        return f"{name}__t{len(wires) - 1}"
    for instance in cards["lna_opamp"][1]:
        inner, body = cards[instance[-1]]
        nets = dict(zip(inner, instance[1:-1]))
        for words in body:
            positional = [word for word in words[1:] if "=" not in word]
            terminals = [node(nets[name]) for name in positional[:-1]]
            if study.MOSFET.match(positional[-1]) and len(lines) % 3 == 0:
                terminals[0], terminals[2] = terminals[2], terminals[0]
            parameters = [word for word in words[1:] if "=" in word]
            lines.append(f"X{len(lines) - 1} " + " ".join(terminals + [positional[-1]] + parameters))
    return "\n".join(lines + wires + [".ends lna_opamp"]) + "\n"


def table_values(text):
    return [[float(cell) for cell in line.strip("|").split("|")[1:]] for line in text.splitlines()[2:]]


def test_flat_copy_of_the_schematic_op_amp_gives_its_figures(typical_run, tmp_path):
    folder, typical = typical_run
    extracted = tmp_path / "lna_opamp.spice"
    extracted.write_text(flat_opamp(NETLIST.read_text()))
    netlist = study.opamp_netlist(NETLIST, extracted, tmp_path)
    devices = study.mosfets(netlist.read_text())
    swapped = {key: study.group_fingers(devices, key, instance)[0].swapped for key, _, instance in study.GROUPS}
    assert swapped["pair_a"] and swapped["sink"] and not swapped["pair_b"]

    jobs = [(corner("tt"), bench) for bench in study.benches(corner("tt"))]
    figures = study.run(jobs, tmp_path, netlist, 4)[corner("tt")]
    assert "error" not in figures, figures.get("error")
    # the 1 ohm wires move no figure by more than 0.3 %
    for key, value in typical.items():
        if key.startswith("vos"):
            assert figures[key] == pytest.approx(value, abs=0.01), key
        elif key != "headroom_device":
            assert figures[key] == pytest.approx(value, rel=3e-3), key
    groups = {device.name: device.group for device in devices + study.mosfets(NETLIST.read_text())}
    assert groups[figures["headroom_device"]] == groups[typical["headroom_device"]]

    # the operating point of a swapped finger read from its working drain
    flat = table_values(study.operating_table(tmp_path / "tt" / "stage" / "deck.out", devices))
    schematic = table_values(study.operating_table(folder / "tt" / "stage" / "deck.out",
                                                   study.mosfets(NETLIST.read_text())))
    assert [row[0] for row in flat] == [row[0] for row in schematic]
    for row, expected in zip(flat, schematic):
        assert row[1:] == pytest.approx(expected[1:], abs=2e-3, rel=2e-3)
