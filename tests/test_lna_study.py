import cmath
import importlib.util
import math

import pytest

from helpers import ROOT
from kiebit.measure import MeasureError

NETLIST = ROOT / "build" / "netlist" / "lna.spice"
INAMP = ROOT / "build" / "netlist" / "lna_inamp.spice"
CASES = ROOT / "tests" / "cases" / "lna"


def module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    found = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(found)
    return found


study = module("lna_study", ROOT / "study" / "lna" / "lna.py")
opamp = study.opamp


def corner(name):
    return next(found for found in study.corners() if found.name == name)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    for path in (NETLIST, INAMP):
        if not path.is_file():
            pytest.fail(f"{path} is not built; make netlists writes it")
    folder = tmp_path_factory.mktemp("lna")
    figures = study.run_stage(corner("tt"), folder, NETLIST)
    figures["points"] = study.read_points(folder / "tt" / "deck.out")
    return figures


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    return study.run_noise(corner("tt"), tmp_path_factory.mktemp("lna"), NETLIST)


@pytest.fixture(scope="module")
def stage2(tmp_path_factory):
    """The op-amp study's figures at tt: T at 1 MHz and Cin for the gain chain, one op-amp's noise."""
    folder = tmp_path_factory.mktemp("opamp")
    tt = next(found for found in opamp.corners() if found.name == "tt")
    found = opamp.run([(tt, "dm"), (tt, "stage"), (tt, "noise")], folder, INAMP, 3)[tt]
    assert "error" not in found, found.get("error")
    return found


# the typical corner, simulated

def test_typical_corner_keeps_its_headroom(typical):
    assert typical["headroom_mv"] >= 1e3 * study.HEADROOM_MIN
    assert typical["stage1_headroom_mv"] >= 1e3 * study.HEADROOM_MIN


def test_gain_is_the_product_of_its_stages(typical):
    product = typical["a1_1m"] * typical["divider_1m"] * typical["g2_1m"]
    assert typical["gain_1m"] == pytest.approx(product, rel=1e-3)
    # outp rises with inp
    assert typical["gain_re"] > 0


def test_a1_against_the_operating_point(typical):
    assert study.a1_estimate(typical["points"], NETLIST) == pytest.approx(typical["a1_1m"], rel=0.03)


def test_gain_against_the_hand_chain(typical, stage2):
    # A1 from the operating point, Cc from the lone array, Cin of the in-amp stage,
    # 1 + R2/R1 from the network and T of the differential loop at 1 MHz
    loop_gain = cmath.rect(stage2["t_1m"], math.radians(stage2["t_1m_deg"]))
    a1 = study.a1_estimate(typical["points"], NETLIST)
    hand = study.chain(a1, typical["cc_pf"], stage2["cin_ff"] / 1e3, opamp.network_gain(), loop_gain)
    assert typical["gain_1m"] == pytest.approx(hand, rel=0.02)


def test_loads_keep_a_third_of_the_branch(typical):
    for side in ("p", "n"):
        assert 0.55 < typical[f"share_{side}"] < 0.7
        assert typical[f"iload_{side}_ua"] > 0.25 * (typical[f"iload_{side}_ua"] + typical[f"ibleed_{side}_ua"])


def test_bleed_share_against_the_drawn_ratios(typical):
    # the tail delivers a few per cent under its ratio at its low drain voltage
    drawn = study.drawn_share()
    assert typical["share_n"] / (1 - typical["share_n"]) > 0
    bleed_over_half_tail = typical["ibleed_n_ua"] / (typical["itail_ua"] / 2)
    assert bleed_over_half_tail == pytest.approx(drawn, rel=0.06)
    assert bleed_over_half_tail > drawn


def test_supply_against_the_mirror_tally(typical):
    # ibias, then each pfet copy at 10 uA a unit with what it feeds
    sets = study.load_sets(ROOT / "blocks" / "lna" / "top")
    head, pbias, tail = sets["bias_head"], sets["bias_pfet"], sets["stage1_tail"]
    unit = 10e-6 * head.ratio("A") / pbias.reference
    units = dict(pbias.outputs)
    bias = study.load_sets(ROOT / "blocks" / "lna" / "opamp")["opamp_bias"]
    per_opamp = unit * units["C"] * (1 + bias.ratio("A") + bias.ratio("B"))
    tally = (10e-6 + unit * pbias.reference + unit * units["G"] * (1 + tail.ratio("A"))
             + 2 * per_opamp + unit * units["F"])
    assert typical["idd_ma"] == pytest.approx(1e3 * tally, rel=0.05)


def test_noise_split_within_the_budget_lines(noise):
    found = study.budget_groups(noise["split"])
    for line, budget in study.BUDGET.items():
        assert found[line] < budget, line


def test_pair_noise_against_its_gm(typical, noise):
    # both sides of the pair, 2 * 4kT gamma/gm1 referred to the differential input
    gamma = study.blocks.load(study.BLOCK)["stage1"]["gamma_tt"]
    pair = study.load_sets(ROOT / "blocks" / "lna" / "top")["stage1_pair"]
    gm = pair.fingers * pair.multiplicity * typical["points"]["pair"]["gm"]
    hand = math.sqrt(2 * 4 * 1.380649e-23 * 300.15 * gamma / gm)
    assert noise["split"]["stage-1 pair"] == pytest.approx(hand, rel=0.1)


def test_op_amp_noise_against_the_op_amp_study(noise, stage2):
    # two op-amps in power, each through Cc and stage 1 back to the input
    hand = math.sqrt(2) * stage2["vn_1m_nv"] * 1e-9 / (noise["a1_1m"] * noise["divider_1m"])
    assert noise["split"]["op-amps"] == pytest.approx(hand, rel=0.05)


# readers

def test_points_of_a_garbled_run_fail(tmp_path):
    (tmp_path / "deck.out").write_text("point pair id 1e-5 extra\n")
    with pytest.raises(MeasureError, match="cannot read"):
        study.read_points(tmp_path / "deck.out")


def test_points_with_a_group_missing_fail(tmp_path):
    lines = [f"point {key} {quantity} 1e-3" for key, _, _ in study.GROUPS[1:]
             for quantity in ("id", "vgs", "vds", "vdsat", "gm", "gmbs", "gds")]
    (tmp_path / "deck.out").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="input pair"):
        study.read_points(tmp_path / "deck.out")


def sample_line(number, load=300.0):
    values = {"iload_p_ua": load, "iload_n_ua": load + 5, "ibleed_p_ua": 640, "ibleed_n_ua": 641, "itail_ua": 1890}
    return f"sample {number} " + " ".join(f"{key} {value}" for key, value in values.items())


def test_samples_read_in_order(tmp_path):
    (tmp_path / "deck.out").write_text("\n".join(sample_line(n, 300 + n) for n in (2, 1, 3)) + "\n")
    found = study.read_samples(tmp_path / "deck.out", 3)
    assert [sample["iload_p_ua"] for sample in found] == [301, 302, 303]


@pytest.mark.parametrize("numbers, message", [((1, 2), "2 of 3 samples"), ((1, 2, 2, 3), "sample 2 twice")])
def test_samples_missing_or_twice_fail(tmp_path, numbers, message):
    (tmp_path / "deck.out").write_text("\n".join(sample_line(n) for n in numbers) + "\n")
    with pytest.raises(MeasureError, match=message):
        study.read_samples(tmp_path / "deck.out", 3)


def test_sample_with_a_garbled_number_fails(tmp_path):
    (tmp_path / "deck.out").write_text(sample_line(1) + "\n" + sample_line(2).replace("640", "6x0") + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        study.read_samples(tmp_path / "deck.out", 2)


def test_garbled_sample_fails(tmp_path):
    (tmp_path / "deck.out").write_text(sample_line(1) + "\nsample 2 iload_p_ua\n" + sample_line(3) + "\n")
    with pytest.raises(MeasureError, match="cannot read"):
        study.read_samples(tmp_path / "deck.out", 3)


def test_chain_takes_the_loop_gain_as_complex():
    # T of 20 at -90 degrees gives abs(T/(1 + T)) of 20/sqrt(401), not 20/21
    assert study.chain(4.0, 10.0, 0.0, 5.0, 20j) == pytest.approx(20 * 20 / math.sqrt(401))
    assert study.chain(4.0, 10.0, 0.4, 5.0, 20) == pytest.approx(4 * 10 / 10.4 * 5 * 20 / 21)
