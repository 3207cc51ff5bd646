"""Tiler output of the placement descriptions."""

import dataclasses
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from wadtile import library, tech, tiler
from wadtile.leaves.mos import MosFinger

ROOT = Path(__file__).resolve().parent.parent
ARRAYS = [pytest.param(placement, id=placement.name) for placement in library.ARRAYS + library.MIRRORS]


def flipped(placement):
    return dataclasses.replace(placement, rows=tuple(reversed(placement.rows)))


def layout_of(placement):
    return library.layout_of(library.TiledArray(placement))


def texts(layout, name):
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS[name]))
    return sorted(shape.text.string for shape in shapes.each(db.Shapes.STexts))


def gates(layout):
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    return (diff & poly).merged()


@pytest.mark.parametrize("order", [lambda placement: placement, flipped], ids=["as-written", "rows-flipped"])
@pytest.mark.parametrize("placement", ARRAYS)
def test_pins_and_gates(placement, order):
    placement = order(placement)
    layout = layout_of(placement)
    print(f"tiled {placement.name} with rows {' / '.join(placement.rows)}")
    assert texts(layout, "met2_label") == sorted(net for net in placement.ports if net != placement.supply)
    assert texts(layout, "met1_label") == [placement.supply]
    units = sum(len(row) for row in placement.rows)
    assert gates(layout).count() == units * placement.unit.fingers
    assert layout.top_cells()[0].name == placement.name and len(layout.top_cells()) == 1
    assert len(list(layout.each_cell())) == 1


@pytest.mark.parametrize("placement", ARRAYS)
def test_units_sit_on_the_leaf_pitch(placement):
    boxes = sorted(gates(layout_of(placement)).each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    lowest = boxes[0].bbox().bottom
    row = [polygon.bbox().left for polygon in boxes if polygon.bbox().bottom == lowest]
    first_fingers = row[::placement.unit.fingers]
    steps = {second - first for first, second in zip(first_fingers, first_fingers[1:])}
    assert steps == {placement.unit.pitch()}


def test_unringed_supply_gets_a_spine():
    placement = dataclasses.replace(library.ARRAYS[0], ring=None)
    layout = layout_of(placement)
    assert texts(layout, "met2_label") == sorted(placement.ports)
    assert texts(layout, "met1_label") == []


def test_leaf_too_narrow_for_its_stubs():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    with pytest.raises(ValueError, match="leaf nfet_w0p42_l0p15_f1 is too narrow for its G stub beside its D stub"):
        tiler.Unit(layout, MosFinger("nfet", 0.42, 0.15, 1))


@pytest.mark.parametrize("mos, gate_side", [
    pytest.param(MosFinger("nfet", 2.0, 6.0, 1), "left", id="one-finger"),
    pytest.param(MosFinger("nfet", 2.0, 1.0, 2, contact_columns=2), "right", id="two-fingers"),
])
def test_gate_stub_clears_the_drain_stub(mos, gate_side):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    stubs = tiler.Unit(layout, mos).stubs
    print(f"{mos.name}: stubs at {stubs}")
    assert (stubs["G"] < stubs["D"]) == (gate_side == "left")
    assert abs(stubs["G"] - stubs["D"]) >= tiler.stub_pitch()


def test_fault_patch_applies():
    patch = ROOT / "tests" / "faults" / "ring_deleted.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
