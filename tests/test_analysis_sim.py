from pathlib import Path

import pytest

from kiebit import blocks
from kiebit.analysis import benches, cmos, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = blocks.load(ROOT / "blocks" / "lna" / "lna.toml")


def within(simulated, hand, share=0.10):
    return abs(simulated - hand) <= share * abs(hand)


@pytest.fixture(scope="module")
def input_stage(tmp_path_factory):
    deck, pair, load_ratio = benches.input_stage()
    figures = spice.run(deck, tmp_path_factory.mktemp("a1"), ["a1", "i1", "il", "eta"])
    pair_ratio = pair.fingers * pair.multiplicity * pair.w / pair.l
    hand = float(cmos.input_stage_square_law().subs({
        cmos.K1: pair_ratio, cmos.KL: load_ratio, cmos.I1: figures["i1"],
        cmos.Ibleed: figures["i1"] - figures["il"], cmos.eta: figures["eta"]}))
    return figures["a1"], hand


@pytest.fixture(scope="module")
def degenerated(tmp_path_factory):
    load, degeneration = 4e3, 3e3
    figures = spice.run(benches.degenerated_stage(load=load, degeneration=degeneration),
                        tmp_path_factory.mktemp("a2"), ["a2", "gm", "gmb"])
    hand = float(cmos.degenerated_gain().subs({cmos.RL: load, cmos.Rdeg: degeneration, cmos.gm: figures["gm"],
                                               cmos.eta: figures["gmb"] / figures["gm"]}))
    return figures["a2"], hand, figures["gm"]


@pytest.fixture(scope="module")
def pair_noise(tmp_path_factory):
    deck, _ = benches.pair_noise()
    figures = spice.run(deck, tmp_path_factory.mktemp("noise"), ["en", "gm"])
    hand = cmos.pair_noise(300.15, SPEC["stage1"]["gamma_tt"], figures["gm"])
    return figures["en"], hand


def test_input_stage_gain(input_stage):
    simulated, hand = input_stage
    assert within(simulated, hand)


def test_degenerated_stage_gain(degenerated):
    simulated, hand, _ = degenerated
    assert within(simulated, hand)


def test_degenerated_stage_needs_the_body_effect(degenerated):
    # without gmb the hand figure is about 13 % high at gm Rdeg/2 of 2.1
    simulated, _, transconductance = degenerated
    assert not within(simulated, 4e3 / (3e3 / 2 + 1 / transconductance))


def test_pair_noise(pair_noise):
    simulated, hand = pair_noise
    assert within(simulated, hand)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pair_noise_catches_a_factor_of_two(pair_noise, factor):
    simulated, hand = pair_noise
    assert not within(simulated, hand * factor)
    assert not within(simulated * factor, hand)


@pytest.mark.parametrize("simulated, hand, inside", [
    (1.101, 1.0, False), (1.099, 1.0, True), (0.899, 1.0, False), (0.901, 1.0, True),
    (1.0, 1.101 / 1.0, True), (1.0, 0.909, False)])
def test_within_at_its_edges(simulated, hand, inside):
    assert within(simulated, hand) is inside
