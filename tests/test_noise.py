import math
import shutil
import subprocess

import jinja2
import numpy as np
import pytest

from helpers import CASES, ROOT
from kiebit.analysis.spice import library, run
from kiebit.measure import MeasureError
from kiebit.noise import FRONT_END_GROUPS, flicker_corner, group_split, main, rb_density, read_raw, read_spectrum
from kiebit.schematic import load_sets

NOISE = CASES / "noise"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
BENCH = ROOT / "benches" / "lna" / "noise.sp"
# the bench's sweep, dec 10 1k 10meg
SWEEP = 10 ** (3 + np.arange(41) / 10)
WHITE = 2.5e-9
RB = 0.45e-9
PAIR = "m.xdut.xpair.xa_1_0_0.msky130_fd_pr__nfet_01v8_lvt"
AMP = "m.xdut.xinamp.xampp.xpair.xb_1_0_0.msky130_fd_pr__nfet_01v8_lvt"
NETWORK = "r.xdut.xinamp.xnetwork.xa_2_0.x0.rbody"
RB_A = "r.xdut.xrb.xa_1_0.x0.rbody"
RB_B = "r.xdut.xrb.xb_2_0.x0.rbody"
GROUPS = {"pair": ".xdut.xpair.", "op-amps": ".xinamp.xamp", "network": ".xnetwork.", "Rb": ".xrb."}
BOLTZMANN = 1.380649e-23


def four_kt(celsius):
    return 4 * BOLTZMANN * (celsius + 273.15)


# synthetic raw files

def front_end(corner, frequency=SWEEP, shares=(0.7, 0.3), flicker=None, order=(PAIR, AMP), white=WHITE, rb=RB):
    """{name: density} of a made-up noise1 plot whose MOSFET 1/f terms meet a flat floor of white at corner.

    Each term is given as an input-referred power and put out over a coupling
    high-pass, as ngspice writes output densities. flicker, when given, is the
    1/f power over WHITE squared at each point in place of corner / f. The Rb
    pair, RB at 1 MHz and falling as 1/f, is left out when rb is None.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = 20 * frequency / np.hypot(frequency, 1.3e3)
    floor = white ** 2
    flicker = WHITE ** 2 * (corner / frequency if flicker is None else np.asarray(flicker))
    zero = np.zeros(len(frequency))
    mosfets = {PAIR: {"1overf": shares[0] * flicker, "id": 0.5 * floor + zero, "rd": zero},
               AMP: {"1overf": shares[1] * flicker, "id": 0.35 * floor + zero, "rd": zero}}
    resistors = {NETWORK: {"thermal": 0.15 * floor + zero, "1overf": zero}}
    if rb is not None:
        resistors[RB_A] = {"thermal": 0.5 * rb ** 2 * (1e6 / frequency) ** 2, "1overf": zero}
        resistors[RB_B] = {"thermal": 0.5 * rb ** 2 * (1e6 / frequency) ** 2, "1overf": zero}

    vectors = {"frequency": frequency, "inoise_spectrum": None}
    for device in order:
        vectors[f"onoise.{device}"] = np.sqrt(sum(mosfets[device].values())) * gain
        for term, power in mosfets[device].items():
            vectors[f"onoise.{device}.{term}"] = np.sqrt(power) * gain
    for device, terms in resistors.items():
        vectors[f"onoise_{device}"] = np.sqrt(sum(terms.values())) * gain
        for term, power in terms.items():
            vectors[f"onoise_{device}_{term}"] = np.sqrt(power) * gain
    total = sum(sum(terms.values()) for terms in (*mosfets.values(), *resistors.values()))
    vectors["inoise_spectrum"] = np.sqrt(total)
    vectors["onoise_spectrum"] = np.sqrt(total) * gain
    return vectors


def write_raw(path, plots, binary=True):
    """Plots [(plot name, {name: values})] in ngspice's raw format, the scale first."""
    text = b""
    for name, vectors in plots:
        names = list(vectors)
        points = len(vectors[names[0]])
        lines = ["Title: synthetic front end", f"Plotname: {name}", "Flags: real", f"No. Variables: {len(names)}",
                 f"No. Points: {points}", "Variables:"]
        lines += [f"\t{index}\t{vector}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
                  for index, vector in enumerate(names)]
        table = np.column_stack([vectors[vector] for vector in names])
        if binary:
            text += ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
        else:
            rows = [f" {point}\t" + "\n".join(f"\t{value:.15e}" for value in row).lstrip("\t")
                    for point, row in enumerate(table)]
            text += ("\n".join(lines) + "\nValues:\n" + "\n\n".join(rows) + "\n\n").encode()
    path.write_bytes(text)
    return path


def written(tmp_path, vectors, binary=True, name="noise.raw"):
    return write_raw(tmp_path / name, [("Noise Spectral Density Curves", vectors)], binary)


def assert_fails(path, capsys, message):
    with pytest.raises(MeasureError, match=message):
        found = read_spectrum(path)
        flicker_corner(found)
        rb_density(found)
    capsys.readouterr()
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "noise:" in captured.err


# corner

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("corner", [3.7e4, 2.2e5, 1.3e6])
def test_known_corner_is_recovered(tmp_path, binary, corner):
    found = read_spectrum(written(tmp_path, front_end(corner), binary))
    result = flicker_corner(found)
    assert result.frequency == pytest.approx(corner, rel=0.01)
    assert result.floor == pytest.approx(WHITE, rel=1e-6)


@pytest.mark.parametrize("corner", [1.02e3, 9.8e6])
def test_corner_just_inside_the_sweep(tmp_path, capsys, corner):
    path = written(tmp_path, front_end(corner))
    assert flicker_corner(read_spectrum(path)).frequency == pytest.approx(corner, rel=0.01)
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.startswith(f"flicker_corner_khz = {corner / 1e3:.4g}")


@pytest.mark.parametrize("corner, message", [(0.98e3, "below the floor over the whole sweep"),
                                             (10.2e6, "still .* times the floor")])
def test_corner_just_outside_the_sweep_fails(tmp_path, capsys, corner, message):
    assert_fails(written(tmp_path, front_end(corner)), capsys, message)


@pytest.mark.parametrize("order", [(PAIR, AMP), (AMP, PAIR)])
@pytest.mark.parametrize("shares", [(0.9, 0.1), (0.1, 0.9)])
def test_unequal_terms_add_in_either_order(tmp_path, order, shares):
    found = read_spectrum(written(tmp_path, front_end(8e4, shares=shares, order=order)))
    assert flicker_corner(found).frequency == pytest.approx(8e4, rel=0.01)


@pytest.mark.parametrize("deep", ["lower", "upper"])
def test_highest_of_two_crossings_is_taken(tmp_path, deep):
    # the 1/f power over the floor falls through 1 near 10 kHz and near 1 MHz, rising between;
    # either fall may be the steeper one
    ratio = np.where(SWEEP < 1e4, 3.0, 0.5)
    ratio = np.where((SWEEP > 1e5) & (SWEEP < 1e6), 2.0, ratio)
    ratio[SWEEP >= 1e6] = 0.5
    if deep == "lower":
        ratio[SWEEP < 1e4] = 9.0
    else:
        ratio[(SWEEP > 1e5) & (SWEEP < 1e6)] = 9.0
    result = flicker_corner(read_spectrum(written(tmp_path, front_end(1.0, flicker=ratio))))
    assert len(result.crossings) == 2
    assert result.crossings[0] < 1.1e4 and 7e5 < result.crossings[1] < 1.1e6
    assert result.frequency == result.crossings[1]


def test_corner_between_points_without_a_1_mhz_point(tmp_path):
    # seven points a decade, none at 1 MHz, so the floor is interpolated
    sweep = 10 ** (3 + np.arange(29) / 7 + 0.05)
    found = read_spectrum(written(tmp_path, front_end(5e4, frequency=sweep)))
    assert not np.any(np.abs(found.frequency / 1e6 - 1) < 1e-3)
    assert flicker_corner(found).frequency == pytest.approx(5e4, rel=0.01)
    assert rb_density(found) == pytest.approx(RB, rel=0.01)


def test_floor_left_empty_fails(tmp_path, capsys):
    # every term is 1/f or Rb, so nothing white is left at 1 MHz
    assert_fails(written(tmp_path, front_end(5e4, white=0)), capsys, "nothing is left of the total")


# Rb and the split

def test_rb_term_at_1_mhz(tmp_path):
    assert rb_density(read_spectrum(written(tmp_path, front_end(5e4)))) == pytest.approx(RB, rel=1e-9)


def test_rb_under_another_instance(tmp_path):
    found = read_spectrum(written(tmp_path, front_end(5e4)))
    assert rb_density(found, rb="xinamp.xnetwork") == pytest.approx(math.sqrt(0.15) * WHITE, rel=1e-9)
    with pytest.raises(MeasureError, match="no device lies under xdut.xnone"):
        rb_density(found, rb="xnone")


@pytest.mark.parametrize("binary", [True, False])
def test_group_split_adds_to_the_total(tmp_path, binary):
    found = read_spectrum(written(tmp_path, front_end(5e4), binary))
    split = group_split(found, GROUPS)
    total = found.input[30]
    assert found.frequency[30] == pytest.approx(1e6)
    assert sum(value ** 2 for value in split.values()) == pytest.approx(total ** 2, rel=1e-9)
    assert split["pair"] == pytest.approx(WHITE * math.sqrt(0.7 * 5e4 / 1e6 + 0.5), rel=1e-9)
    assert split["Rb"] == pytest.approx(RB, rel=1e-9)
    assert split["other"] == 0


def test_group_split_keeps_the_rest_as_other(tmp_path):
    found = read_spectrum(written(tmp_path, front_end(5e4)))
    split = group_split(found, {"pair": ".xdut.xpair."})
    assert split["other"] ** 2 + split["pair"] ** 2 == pytest.approx(found.input[30] ** 2, rel=1e-9)


def test_group_without_a_device_fails(tmp_path):
    found = read_spectrum(written(tmp_path, front_end(5e4)))
    with pytest.raises(MeasureError, match="no device matches the group stage-1 loads"):
        group_split(found, FRONT_END_GROUPS)


def test_device_in_two_groups_fails(tmp_path):
    # the op-amps' own pairs sit under .xpair. too, but not directly under xdut
    found = read_spectrum(written(tmp_path, front_end(5e4)))
    assert group_split(found, {"pair": ".xdut.xpair.", "op-amp pairs": ".xamp"})
    with pytest.raises(MeasureError, match="lies in the groups pair, pairs"):
        group_split(found, {"pair": ".xdut.xpair.", "pairs": ".xpair."})


# files that must fail

def test_missing_file(tmp_path, capsys):
    assert_fails(tmp_path / "absent.raw", capsys, "cannot read")


@pytest.mark.parametrize("cut", [8, 3000])
def test_truncated_binary_data(tmp_path, capsys, cut):
    path = written(tmp_path, front_end(5e4))
    path.write_bytes(path.read_bytes()[:-cut])
    assert_fails(path, capsys, "the data holds .* bytes of")


def test_truncated_header(tmp_path, capsys):
    path = written(tmp_path, front_end(5e4))
    data = path.read_bytes()
    path.write_bytes(data[:data.index(b"Variables:") + 100])
    assert_fails(path, capsys, "ends before its data")


def test_truncated_ascii(tmp_path, capsys):
    path = written(tmp_path, front_end(5e4), binary=False)
    path.write_bytes(path.read_bytes()[:-2000])
    assert_fails(path, capsys, "the values end after")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 41", b"No. Points: forty", "cannot read 'No. Points: forty'"),
    (b"Flags: real", b"Flags: real unpadded", "cannot read 'Flags"),
    (b"\t3\t", b"\t7\t", "variable 3"),
    (b"Binary:", b"Bin:", "follows the variables"),
])
def test_garbled_header(tmp_path, capsys, old, new, message):
    path = written(tmp_path, front_end(5e4))
    path.write_bytes(path.read_bytes().replace(old, new, 1))
    assert_fails(path, capsys, message)


def test_garbled_ascii_value(tmp_path, capsys):
    path = written(tmp_path, front_end(5e4), binary=False)
    text = path.read_bytes()
    start = text.index(b"\n 5\t")
    position = text.index(b"e-", start + 10)
    path.write_bytes(text[:position] + b"x-" + text[position + 2:])
    assert_fails(path, capsys, "cannot read the values of point 5")


@pytest.mark.parametrize("text, message", [(b"", "holds no plot"), (b"not a raw file\n", "cannot read the header"),
                                           (b"\x00\x01garbage\x02", "ends before its data")])
def test_not_a_raw_file(tmp_path, capsys, text, message):
    path = tmp_path / "noise.raw"
    path.write_bytes(text)
    assert_fails(path, capsys, message)


def test_no_flicker_vectors(tmp_path, capsys):
    vectors = {name: value for name, value in front_end(5e4).items() if not name.endswith(".1overf")}
    assert_fails(written(tmp_path, vectors), capsys, "no MOSFET has a 1overf vector")


def test_one_mosfet_without_flicker(tmp_path, capsys):
    vectors = front_end(5e4)
    del vectors[f"onoise.{AMP}.1overf"]
    assert_fails(written(tmp_path, vectors), capsys, "1 MOSFETs have no 1overf vector")


def test_missing_device_fails(tmp_path, capsys):
    vectors = {name: value for name, value in front_end(5e4).items() if RB_B not in name}
    assert_fails(written(tmp_path, vectors), capsys, "a device's vector is missing")


@pytest.mark.parametrize("name", ["inoise_spectrum", "onoise_spectrum"])
def test_missing_spectrum_vector(tmp_path, capsys, name):
    vectors = front_end(5e4)
    del vectors[name]
    assert_fails(written(tmp_path, vectors), capsys, f"no vector {name}")


def test_no_rb_devices(tmp_path, capsys):
    assert_fails(written(tmp_path, front_end(5e4, rb=None)), capsys, "no device lies under xdut.xrb")


def test_without_the_noise1_plot(tmp_path, capsys):
    # the integrated plot alone, as `write` gives when the analysis's last plot is current
    vectors = {f"inoise_total.{name[7:]}": value[:1] for name, value in front_end(5e4).items()
               if name.startswith("onoise.")}
    path = write_raw(tmp_path / "noise.raw", [("Integrated Noise", {"v(inoise_total)": np.array([1e-6]), **vectors})])
    assert_fails(path, capsys, "0 plots named 'Noise Spectral Density Curves'.*'Integrated Noise'")


def test_noise1_beside_other_plots(tmp_path):
    vectors = front_end(5e4)
    path = write_raw(tmp_path / "noise.raw", [("Integrated Noise", {"v(inoise_total)": np.array([1e-6])}),
                                              ("Noise Spectral Density Curves", vectors)])
    assert [plot.name for plot in read_raw(path)] == ["Integrated Noise", "Noise Spectral Density Curves"]
    assert flicker_corner(read_spectrum(path)).frequency == pytest.approx(5e4, rel=0.01)


def test_two_noise1_plots_fail(tmp_path, capsys):
    vectors = front_end(5e4)
    path = write_raw(tmp_path / "noise.raw", [("Noise Spectral Density Curves", vectors)] * 2)
    assert_fails(path, capsys, "2 plots named")


def test_one_point_is_not_a_sweep(tmp_path, capsys):
    vectors = {name: value[30:31] for name, value in front_end(5e4).items()}
    assert_fails(written(tmp_path, vectors), capsys, "1 point, not a sweep")


def test_not_finite_value(tmp_path, capsys):
    vectors = front_end(5e4)
    vectors[f"onoise.{PAIR}.rd"] = vectors[f"onoise.{PAIR}.rd"] * np.nan
    assert_fails(written(tmp_path, vectors), capsys, "not finite")


# command line

def test_command_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    written(tmp_path, front_end(3.7e4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["flicker_corner_khz", "rb_1m_nv"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(37, rel=0.01)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(RB * 1e9, rel=1e-5)


def test_command_without_a_file(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert capsys.readouterr().out == ""


# ngspice

def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")


def quick_parse(folder):
    # the kit's models parse in a fifth of the time under ngspice's hsa behaviour, which signoff sets too
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    return folder


@pytest.fixture(scope="module")
def one_nfet(tmp_path_factory):
    needs_ngspice()
    folder = quick_parse(tmp_path_factory.mktemp("one_nfet"))
    title, body = (NOISE / "one_nfet.sp").read_text().split("\n", 1)
    (folder / "one_nfet.sp").write_text(f"{title}\n.lib {library()} tt\n.temp 27\n{body}")
    result = subprocess.run(["ngspice", "-b", "one_nfet.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr[-500:]
    return folder


def test_one_nfet_binary_and_ascii_agree(one_nfet):
    binary, ascii = read_spectrum(one_nfet / "one_nfet.raw"), read_spectrum(one_nfet / "one_nfet_ascii.raw")
    assert [name for name, _ in binary.plot.variables] == [name for name, _ in ascii.plot.variables]
    np.testing.assert_allclose(ascii.plot.values, binary.plot.values, rtol=1e-13)


def test_one_nfet_corner_against_a_fit_of_the_total(one_nfet):
    # the kit's flicker exponent is not 1, so the fit of white + K / f^a takes a from a
    # third frequency: S1 - S2 = K f1^-a (1 - r^-a) and (S1 - S2) / (S2 - S3) = r^a
    found = read_spectrum(one_nfet / "one_nfet.raw")
    corner = flicker_corner(found, rb=None).frequency

    power = [found.at(found.input ** 2, frequency) for frequency in (1e3, 1e4, 1e5)]
    ratio = 10.0
    exponent = math.log((power[0] - power[1]) / (power[1] - power[2])) / math.log(ratio)
    k = (power[0] - power[1]) / (1e3 ** -exponent * (1 - ratio ** -exponent))
    white = power[0] - k * 1e3 ** -exponent
    fitted = (k / white) ** (1 / exponent)
    assert 1 < exponent < 1.5
    assert 2e4 < corner < 5e5
    assert corner == pytest.approx(fitted, rel=0.01)


@pytest.fixture(scope="module")
def front_end_tt(tmp_path_factory):
    """The noise bench and the coupling deck on the lna at tt."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; make netlists writes it")
    needs_ngspice()
    header = f".lib {library()} tt\n.temp 27\n.param vdd=1.8\n.include {NETLIST}\n"
    title, body = BENCH.read_text().split("\n", 1)
    bench = quick_parse(tmp_path_factory.mktemp("noise_bench"))
    figures = run(f"{title}\n{header}{body}", bench, ["en_1m_nv"])

    sets = load_sets(ROOT / "blocks" / "lna" / "top")
    template = jinja2.Template((NOISE / "lna_coupling.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    deck = template.render(library=library(), netlist=NETLIST, rb=sets["coupling_rb"], cc=sets["coupling_ccp"])
    figures |= run(deck, quick_parse(tmp_path_factory.mktemp("coupling")), ["rb_unit", "a_coupled", "a_out", "cc_unit"])
    return read_spectrum(bench / "noise.raw"), figures, sets


def test_front_end_figures_at_tt(front_end_tt, capsys):
    found, figures, _ = front_end_tt
    assert math.sqrt(found.at(found.input ** 2)) * 1e9 == pytest.approx(figures["en_1m_nv"], rel=1e-6)
    # the spectrum's gain against the ac run's
    assert found.at(found.gain ** 2) == pytest.approx(figures["a_out"] ** 2, rel=1e-3)
    corner = flicker_corner(found)
    assert found.frequency[0] < corner.frequency < found.frequency[-1]
    split = group_split(found)
    assert sum(value ** 2 for value in split.values()) == pytest.approx(found.at(found.input ** 2), rel=1e-6)


def test_rb_term_against_the_current_into_cc(front_end_tt):
    # each Rb's noise current sqrt(4kT/Rb) flows into its Cc, 1/(2 pi f Cc) being far below Rb,
    # and both sides add in power at the op-amp inputs, referred back through the gain to there
    found, figures, sets = front_end_tt
    rb, ccp, ccn = sets["coupling_rb"], sets["coupling_ccp"], sets["coupling_ccn"]
    assert rb.connection == "series" and (ccp.w, ccp.l) == (ccn.w, ccn.l)
    omega = 2 * math.pi * 1e6
    power = 0
    for group, cc in (("A", ccp), ("B", ccn)):
        resistance = dict(rb.groups)[group] * figures["rb_unit"]
        capacitance = cc.count("A") * figures["cc_unit"]
        assert resistance * omega * capacitance > 10
        power += four_kt(27) / resistance / (omega * capacitance) ** 2
    hand = math.sqrt(power) / figures["a_coupled"]
    assert rb_density(found) == pytest.approx(hand, rel=0.05)
