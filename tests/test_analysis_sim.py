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


# the one differential source of every deck
DRIVE = ("Vin vd 0 dc 0 ac 1\n"
         "Ep inp cm vd 0 0.5\n"
         "En inn cm vd 0 -0.5\n")


def noise_of(deck, folder):
    figures = spice.run(deck, folder, ["en", "gm"])
    hand = cmos.pair_noise(300.15, SPEC["stage1"]["gamma_tt"], figures["gm"])
    return figures["en"], hand


@pytest.fixture(scope="module")
def pair_noise(tmp_path_factory):
    deck, _ = benches.pair_noise()
    return noise_of(deck, tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def pair_noise_half_referred(tmp_path_factory):
    deck, _ = benches.pair_noise()
    assert deck.count(DRIVE) == 1
    wrong = (ROOT / "tests" / "cases" / "analysis" / "drive_plus_minus_one.sp").read_text()
    return noise_of(deck.replace(DRIVE, wrong), tmp_path_factory.mktemp("noise_half"))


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


def test_pair_noise_fails_on_a_drive_of_plus_and_minus_one(pair_noise, pair_noise_half_referred):
    # the error of design review R2: the deck reads half the noise, and the comparison refuses it
    simulated, hand = pair_noise_half_referred
    assert not within(simulated, hand)
    assert within(simulated, pair_noise[0] / 2, share=0.01)


@pytest.mark.parametrize("simulated, hand, inside", [
    (1.101, 1.0, False), (1.099, 1.0, True), (0.899, 1.0, False), (0.901, 1.0, True),
    (1.0, 1.101 / 1.0, True), (1.0, 0.909, False)])
def test_within_at_its_edges(simulated, hand, inside):
    assert within(simulated, hand) is inside
