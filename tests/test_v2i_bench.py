"""V2I bench figures against a hand value and a second simulation"""

# One short run of benches/v2i.sp at tt_hot, on a copy of the built V2I whose
# amplifier carries a planted 5 mV source at its reference input
# (tests/cases/v2i_planted_offset.patch). The bench's current is compared with
# M x VBIAS x f x CBIAS by hand, and its vfb_error with a DC analysis of the
# amplifier alone carrying the same source, in a loop closed by the branch
# unit into the resistor that the slices stand for.

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import v2i_post  # noqa: E402
import v2i_run  # noqa: E402
from analysis import devices  # noqa: E402

CORNER = "tt_hot"
PATCH = ROOT / "tests" / "cases" / "v2i_planted_offset.patch"
PLANTED_V = 5e-3
STOP_NS = 300
# A factor of 2 in M, f, VBIAS or CBIAS, or a missing group of slices, moves
# the current by far more than the 5 % that the slice switches' charge and
# the mirror's drain voltages may add
CURRENT_TOLERANCE = 0.05
# The switches leave up to about 1 mV between the plates and the reference
# plates besides the amplifier, so the planted 5 mV is judged within 30 %,
# which a sign error or a factor of 2 misses
OFFSET_TOLERANCE = 0.3


def hand_current():
    """M x VBIAS x f x CBIAS with the kit's MIM model at tt: 2 fF/um2 x (w + 0.15)(l + 0.15)."""
    vbias = 1.8 * 256 / 576
    slice_capacitance = 2e-15 * (5.4 + 0.15) * (5.4 + 0.15)
    return 16 * vbias * (500e6 / 32) * 8 * slice_capacitance


def corner(corners):
    return next(item for item in corners if item.name == CORNER)


@pytest.fixture(scope="module")
def planted_run(corners, inputs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("v2i_planted")
    assert shutil.which("ngspice") and shutil.which("patch"), "ngspice and patch must be on PATH"

    # patch a copy of the built V2I
    netlist = folder / "cells.spice"
    shutil.copyfile(ROOT / "build" / "spice" / "v2i.spice", netlist)
    done = subprocess.run(["patch", "-s", str(netlist), str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist.write_text(netlist.read_text() + (ROOT / "build" / "spice" / "dynamic_flip_flop.spice").read_text())

    # move the corner's operating point to the planted level: the plates 5 mV
    # higher and the gate where the branch unit carries that much more
    points = folder / "operating_points"
    points.mkdir()
    point = (ROOT / "designs" / "interpolator" / "operating_points" / f"{CORNER}.spice").read_text()
    hold = float(re.search(r"(?m)^\.param ic_v2i_hold = (\S+)$", point)[1])
    branch = v2i_post.read_currents(v2i_post.CURRENTS)[CORNER]["schematic_ua"] * 1e-6 / 16
    source_gate, _ = devices.source_gate(corner(corners), "sky130_fd_pr__pfet_01v8", 3, 5, 1,
                                         branch * (1 + PLANTED_V / hold), inputs["v2i"]["vfb_mean_v"])
    point = re.sub(r"(?m)^\.param ic_v2i_gate = \S+$", f".param ic_v2i_gate = {1.8 - source_gate:.6g}", point)
    point = re.sub(r"(?m)^\.param ic_v2i_hold = \S+$", f".param ic_v2i_hold = {hold + PLANTED_V:.6g}", point)
    (points / f"{CORNER}.spice").write_text(point)

    # run the bench's deck, shortened, from that operating point
    header = folder / "header.spice"
    header.write_text(devices.header(corner(corners)) + "\n.param vdd=1.8\n")
    deck = folder / "v2i.sp"
    deck.write_text(re.sub(r"(?m)^tran 20p \S+$", f"tran 20p {STOP_NS}n", (ROOT / "benches" / "v2i.sp").read_text()))
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": CORNER, "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_HEADER": str(header)}
    text = v2i_run.compose(deck, environ)
    v2i_run.operating_point(text, CORNER, folder, points)
    (folder / "run.sp").write_text(text)
    print(f"running the v2i deck for {STOP_NS} ns at {CORNER} with a planted {PLANTED_V * 1e3:g} mV in {folder}")
    v2i_run.simulate(folder)
    lines = v2i_post.report(environ, v2i_post.CURRENTS)
    print("\n".join(lines))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("#")}


def amplifier_offset(corner_item, folder, planted):
    """VFB - VBIAS from a DC analysis of the amplifier alone, closed by the branch unit into a resistor."""
    text = (ROOT / "build" / "spice" / "v2i.spice").read_text()
    start = text.index(".subckt v2i_amplifier")
    amplifier = text[start:text.index(".ends v2i_amplifier", start) + len(".ends v2i_amplifier")]
    current = v2i_post.read_currents(v2i_post.CURRENTS)[CORNER]["schematic_ua"] * 1e-6 / 16
    vbias = 1.8 * 256 / 576
    deck = "\n".join([
        "V2I amplifier alone at the bench's bias",
        devices.header(corner_item),
        amplifier,
        "XAMPLIFIER VFB REFPLANTED GATE VBIAS VSS VDD VSS v2i_amplifier",
        f"VPLANTED REFPLANTED VBIAS {planted:g}",
        "XBRANCH VFB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=5",
        f"RSLICES VFB VSS {vbias / current:.6g}",
        "VDD VDD 0 1.8",
        "VSS VSS 0 0",
        f"VBIASSOURCE VBIAS 0 {vbias:.9g}",
        ".nodeset v(GATE)=0.3 v(VFB)=0.8",
        ".control",
        "op",
        "print v(VFB)-v(VBIAS)",
        ".endc",
        ".end",
    ])
    (folder / "amplifier.sp").write_text(deck)
    output = devices.run(deck)
    match = re.search(r"v\(vfb\)-v\(vbias\) = (\S+)", output)
    assert match, f"the DC analysis printed no offset:\n{output[-2000:]}"
    return float(match[1])


def test_current_against_the_hand_value(planted_run):
    hand = hand_current() * 1e6
    measured = planted_run["current_ua"]
    print(f"mirrored ramp current at {CORNER}: bench {measured:.3f} uA, hand {hand:.3f} uA")
    assert abs(measured / hand - 1) <= CURRENT_TOLERANCE


def test_half_and_double_the_hand_value_miss():
    hand = hand_current() * 1e6
    assert abs(hand / 2 / hand - 1) > CURRENT_TOLERANCE and abs(2 * hand / hand - 1) > CURRENT_TOLERANCE


def test_vfb_error_against_the_amplifier_alone(planted_run, corners, tmp_path):
    direct = amplifier_offset(corner(corners), tmp_path, PLANTED_V)
    measured = planted_run["vfb_error_mv"] * 1e-3
    print(f"vfb_error with {PLANTED_V * 1e3:g} mV planted: bench {measured * 1e3:+.3f} mV, "
          f"DC analysis of the amplifier alone {direct * 1e3:+.3f} mV")
    assert direct == pytest.approx(PLANTED_V, abs=OFFSET_TOLERANCE * PLANTED_V)
    assert measured == pytest.approx(direct, abs=OFFSET_TOLERANCE * PLANTED_V)


@pytest.mark.parametrize("wrong", [-PLANTED_V, 2 * PLANTED_V, PLANTED_V / 2])
def test_a_sign_error_or_a_factor_of_two_misses(wrong):
    assert abs(wrong - PLANTED_V) > OFFSET_TOLERANCE * PLANTED_V
