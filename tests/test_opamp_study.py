import importlib.util
import math

import pytest

from helpers import ROOT
from kiebit.measure import MeasureError

SCRIPT = ROOT / "study" / "opamp" / "opamp.py"
CASES = ROOT / "tests" / "cases" / "opamp"
NETLIST = ROOT / "build" / "netlist" / "lna_inamp.spice"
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
def typical(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; make netlists writes it")
    jobs = [(corner("tt"), bench) for bench in study.benches(corner("tt"))]
    found = study.run(jobs, tmp_path_factory.mktemp("opamp"), NETLIST, len(jobs))
    figures = found[corner("tt")]
    assert "error" not in figures, figures.get("error")
    return figures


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
    names = [name for name, _ in devices]
    # per op-amp: 16 pair, 132 bias, 32 load and 26 output fingers; 4 replica fingers
    assert len(names) == len(set(names)) == 2 * (16 + 132 + 32 + 26) + 4
    assert not any(".xd_" in name for name in names)
    assert ("xs.xampp.xpair.xa_1_0_0", "m.xs.xampp.xpair.xa_1_0_0.msky130_fd_pr__nfet_01v8_lvt") in devices


def test_operating_table_without_a_group_fails(tmp_path):
    log = tmp_path / "deck.out"
    log.write_text("point pair_a id 1e-5\n")
    devices = [{"name": name, "vector": vector} for name, vector in study.mosfets(NETLIST.read_text())]
    with pytest.raises(MeasureError, match="no complete operating point of input pair"):
        study.operating_table(log, devices)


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
