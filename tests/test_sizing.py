"""Sizing script: refusals, the V2I's device count and a hand-checked operating point."""

import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

import sizing
from analysis import generated, netlists, plan, v2i
from analysis.tables import Table

from wadtile import models

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "interpolator"

CORNERS = models.read_corners(ROOT / "signoff" / "interpolator.limits.toml")
INPUTS = tomllib.loads((DESIGN / "sizing.toml").read_text())


@pytest.fixture(scope="module")
def kit():
    return models.Kit()


@pytest.fixture(scope="module")
def results(kit, monkeypatch_module):
    found = {}
    print("running the plan and v2i sections at the six corners")
    plan.analyse(INPUTS["plan"], kit, CORNERS, found)
    v2i.analyse(INPUTS["v2i"], kit, CORNERS, found)
    return found


@pytest.fixture(scope="module")
def monkeypatch_module():
    # The sections read their netlists by paths from the project's root
    previous = Path.cwd()
    os.chdir(ROOT)
    yield
    os.chdir(previous)


def test_missing_inputs_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing inputs"):
        sizing.read_inputs(tmp_path / "absent.toml")


def test_garbled_inputs_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[plan\nvdd = 1.8\n")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_inputs(path)


def test_missing_section_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    text = (DESIGN / "sizing.toml").read_text()
    text = text.replace("[v2i]\n", "[v2i_renamed]\n", 1).replace("[v2i.", "[v2i_renamed.")
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="v2i"):
        sizing.read_inputs(path)


def test_missing_key_refused(tmp_path):
    path = tmp_path / "sizing.toml"
    text = (DESIGN / "sizing.toml").read_text()
    path.write_text(text.replace("units = 576\n", "", 1))
    with pytest.raises(sizing.SizingError, match="units"):
        sizing.run(path)


def test_main_exits_two_on_refusal(tmp_path, capsys):
    assert sizing.main(["--inputs", str(tmp_path / "absent.toml"), "--output", str(tmp_path)]) == 2
    assert "no sizing inputs" in capsys.readouterr().err


def test_table_refuses_a_short_row():
    table = Table("t", ["a", "b"])
    with pytest.raises(ValueError, match="takes 2 cells"):
        table.add(1)


def test_v2i_device_count_by_hand():
    found = netlists.subcircuits(ROOT / path for path in INPUTS["v2i"]["netlists"])
    # clock buffer of 2 inverters; counter of 7 flip-flops of 9, 13 inverters
    # of 2 and the doubled CHARGEB, a NOR3, 2 NOR2, 4 delay inverters and an
    # AOI of 6; decoder of 8 NOR2 selects, 8 NOR3 charges and 2 NOR2 for the
    # reference plates; 3 switches in each of 8 slices; 2 switches in each
    # reference plate and the VBIAS hold; amplifier of 28 with the reservoir;
    # start-up of 10 besides its 2 inverters; the mirror of 45
    counter = 7 * 9 + 13 * 2 + 4 + 6 + 2 * 4 + 4 * 2 + 6
    decoder = 8 * 4 + 8 * 6 + 2 * 4
    hand = 2 * 2 + counter + decoder + 8 * 3 + (2 * 2 + 1) + (28 + 1) + (10 + 2 * 2) + 45
    counted = netlists.count("v2i", found)
    print(f"v2i MOS devices: counted {counted}, by hand {hand}")
    assert counted == hand
    assert netlists.count("dynamic_flip_flop", found) == 9


def test_part_groups_refuse_an_orphan():
    found = netlists.subcircuits(ROOT / path for path in INPUTS["v2i"]["netlists"])
    groups = dict(INPUTS["v2i"]["parts"])
    groups.pop("amplifier")
    with pytest.raises(ValueError, match="XRESERVOIR of v2i falls in 0 groups"):
        netlists.parts("v2i", found, groups)


def test_unknown_subcircuit_refused(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text(".subckt one A B\nX1 A B missing_cell\n.ends one\n")
    found = netlists.subcircuits([path])
    with pytest.raises(ValueError, match="missing_cell"):
        netlists.count("one", found)


def test_operating_point_by_hand(results):
    # Taps are fractions of VDD, and the drawn current is M x VBIAS x f x
    # CBIAS with the kit's 2 fF/um2 x (w + 0.15)(l + 0.15) at tt
    vbias = 1.8 * 256 / 576
    unit = 2e-15 * (5.4 + 0.15) ** 2
    hand = 16 * vbias * 500e6 / 32 * 8 * unit
    found = results["plan"]["ramp_current_a"]["tt_hot"]
    drawn = results["v2i"]["expected"]["tt_hot"]["drawn_ua"] * 1e-6
    print(f"VBIAS {results['plan']['vbias_v']:.4f} V, ramp current by hand {hand * 1e6:.3f} uA, "
          f"plan {found * 1e6:.3f} uA, v2i drawn {drawn * 1e6:.3f} uA")
    assert results["plan"]["vbias_v"] == pytest.approx(0.8, rel=1e-9)
    assert results["plan"]["vctrl_v"] == pytest.approx(1.8 * 239 / 576, rel=1e-9)
    assert found == pytest.approx(hand, rel=1e-4)
    assert drawn == pytest.approx(hand, rel=1e-4)


def test_expected_current_above_drawn_by_the_slice_parasitics(results):
    for corner in CORNERS:
        row = results["v2i"]["expected"][corner.name]
        print(f"{corner.name}: drawn {row['drawn_ua']:.3f}, schematic {row['schematic_ua']:.3f}, "
              f"extracted {row['extracted_ua']:.3f} uA")
        assert row["drawn_ua"] < row["schematic_ua"] < row["extracted_ua"] < 1.25 * row["drawn_ua"]


def test_generated_table_reads_back(results, tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import v2i_post
    path = tmp_path / "v2i_currents.csv"
    path.write_text(generated.v2i_currents(results, CORNERS))
    table = v2i_post.read_currents(path)
    assert set(table) == {corner.name for corner in CORNERS}
    assert table["tt_hot"]["schematic_ua"] == pytest.approx(results["v2i"]["expected"]["tt_hot"]["schematic_ua"],
                                                            rel=1e-6)


def test_operating_points_one_for_each_corner(results, tmp_path):
    written = generated.write(tmp_path, [], results, CORNERS)
    points = sorted(path.name for path in (tmp_path / generated.OPERATING_POINTS).iterdir())
    print(f"wrote {len(written)} files, operating points {', '.join(points)}")
    assert points == sorted(f"{corner.name}.spice" for corner in CORNERS)
    for corner in CORNERS:
        text = (tmp_path / generated.OPERATING_POINTS / f"{corner.name}.spice").read_text()
        assert text.startswith(f"* Generated by {generated.GENERATOR}")
        gate = float(re.search(r"(?m)^\.param ic_v2i_gate = (\S+)$", text)[1])
        assert gate == pytest.approx(results["v2i"]["gate_v"][corner.name], abs=1e-6)
        assert re.search(r"(?m)^\.param ic_v2i_hold = 0\.8$", text)
    assert generated.operating_point(results, "tt_hot") != generated.operating_point(results, "ff_hot")
