"""ngspice decks that compare the hand figures with the kit's devices."""

from kiebit.analysis.spice import library
from kiebit.netlist import render
from kiebit.params import validate_pair

LVT = "sky130_fd_pr__nfet_01v8_lvt"

# input pair of A1's deck: 10 fingers of 10/1 a side, 10 uA a square at 1 mA
GAIN_PAIR = {"name": "pair_gain", "device": "nfet_01v8_lvt", "w": 10.0, "l": 1.0, "fingers": 5,
             "multiplicity": 2, "pattern": "ABBA", "dummies": 1, "guard": "pplus"}

# the planned input pair: 80 fingers of 10/1 a side
NOISE_PAIR = {"name": "pair_noise", "device": "nfet_01v8_lvt", "w": 10.0, "l": 1.0, "fingers": 10,
              "multiplicity": 8, "pattern": "ABBA/BAAB", "dummies": 1, "guard": "pplus"}


def _header(title, corner, temperature):
    return (f"* {title}\n"
            f".lib {library()} {corner}\n"
            f".temp {temperature}\n"
            "Vdd vdd 0 1.8\n"
            "Vcm cm 0 1.0\n"
            "* one source is the differential input, so ac and noise refer to it\n"
            "Vin vd 0 dc 0 ac 1\n"
            "Ep inp cm vd 0 0.5\n"
            "En inn cm vd 0 -0.5\n")


def _side_sum(params, quantity):
    """ngspice expression summing a quantity over the A fingers of a rendered pair."""
    terms = [f"@m.x1.x{group.lower()}_{x}_{y}_{finger}.m{params.model}[{quantity}]"
             for group, x, y in params.units if group == "A" for finger in range(params.fingers)]
    return " + ".join(terms)


def input_stage(corner="tt", temperature=27, tail=2e-3, bleed=0.5e-3, load_fingers=2):
    """Diode-loaded lvt pair with pfet bleeds and an ideal tail, as in the stage-1 survey.

    Returns (deck, pair parameters, load W/L). The deck prints a1 at 1 MHz, the
    current of one pair side and of one load, and the load's gmb/gm.
    """
    pair = validate_pair(GAIN_PAIR)
    load = f"{LVT} w=10 l=1 m={load_fingers}"
    deck = (_header("A1 of a diode-loaded pair with bleed", corner, temperature)
            + render("pair.spice.j2", pair)
            + f"It tail 0 {tail}\n"
            f"X1 o1n o1p inp inn tail 0 {pair.name}\n"
            f"XLa vdd vdd o1n 0 {load}\n"
            f"XLb vdd vdd o1p 0 {load}\n"
            f"Ibr bg 0 {bleed / 10}\n"
            "XBr bg bg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=1\n"
            "XB1 o1n bg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=10\n"
            "XB2 o1p bg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 m=10\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            f"let pair_side = {_side_sum(pair, 'id')}\n"
            f"let load = @m.xla.m{LVT}[id]\n"
            f"let body = @m.xla.m{LVT}[gmbs] / @m.xla.m{LVT}[gm]\n"
            "echo \"i1 = $&pair_side\"\n"
            "echo \"il = $&load\"\n"
            "echo \"eta = $&body\"\n"
            "ac lin 1 1meg 1meg\n"
            "let gain = mag(v(o1p) - v(o1n))\n"
            "echo \"a1 = $&gain\"\n"
            ".endc\n"
            ".end\n")
    return deck, pair, load_fingers * 10 / 1


def degenerated_stage(corner="tt", temperature=27, current=200e-6, load=4e3, degeneration=3e3):
    """lvt pair with Rdeg between its sources, a tail source on each and RL on each drain.

    Prints a2 at 1 MHz and one side's gm and gmb.
    """
    device = f"{LVT} w=10 l=1 m=2"
    return (_header("gain of a source-degenerated pair", corner, temperature)
            + f"XMa da inp sa 0 {device}\n"
            + f"XMb db inn sb 0 {device}\n"
            f"Ita sa 0 {current}\n"
            f"Itb sb 0 {current}\n"
            f"Rdeg sa sb {degeneration}\n"
            f"RLa vdd da {load}\n"
            f"RLb vdd db {load}\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            f"let gm = @m.xma.m{LVT}[gm]\n"
            f"let gmb = @m.xma.m{LVT}[gmbs]\n"
            "echo \"gm = $&gm\"\n"
            "echo \"gmb = $&gmb\"\n"
            "ac lin 1 1meg 1meg\n"
            "let gain = mag(v(da) - v(db))\n"
            "echo \"a2 = $&gain\"\n"
            ".endc\n"
            ".end\n")


def pair_noise(corner="tt", temperature=27, tail=2e-3, frequency=10e6):
    """The planned input pair alone, its drains held at vdd and sensed by a noiseless CCVS.

    Prints en (V/rtHz at the differential input) and one side's gm. The default
    frequency of 10 MHz keeps the 1/f terms out of the comparison with the
    thermal hand figure.
    """
    pair = validate_pair(NOISE_PAIR)
    deck = (_header("input noise of the pair alone", corner, temperature)
            + render("pair.spice.j2", pair)
            + f"It tail 0 {tail}\n"
            "Vsa vdd da 0\n"
            "Vsb vdd db 0\n"
            f"X1 da db inp inn tail 0 {pair.name}\n"
            "Hsense out 0 poly(2) Vsa Vsb 0 1k -1k\n"
            ".control\n"
            "set num_threads=1\n"
            "op\n"
            f"let side = {_side_sum(pair, 'gm')}\n"
            "echo \"gm = $&side\"\n"
            f"noise v(out) Vin lin 1 {frequency} {frequency}\n"
            "setplot noise1\n"
            "let density = inoise_spectrum\n"
            "echo \"en = $&density\"\n"
            ".endc\n"
            ".end\n")
    return deck, pair
