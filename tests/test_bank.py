"""MIM bank generator, netlister and tiler."""

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from wadtile import bank, library, netlist, tech, tiler
from wadtile.bank import BankError, mim_bank, pattern
from wadtile.checks.netlists import differences
from wadtile.placement import DUMMY, PlacementError

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = (ROOT / "designs" / "interpolator" / "reference" / "mim_bank.spice").read_text()
BANK = library.BANK
CELL = next(cell for cell in library.CELLS if getattr(cell, "placement", None) == BANK)


def centroid(rows, chosen):
    places = [(row, column) for row, text in enumerate(rows) for column, letter in enumerate(text) if chosen(letter)]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


# Netlist against the hand-written reference

def test_netlist_matches_reference():
    generated = netlist.bank_subckt(BANK)
    print(generated)
    assert differences(REFERENCE, generated) == []


def test_bottom_plate_first_differs():
    swapped = REFERENCE.replace("XS3 CB3 VSS", "XS3 VSS CB3")
    found = differences(swapped, netlist.bank_subckt(BANK))
    assert [line.split(":")[0] for line in found] == ["only in reference", "only in generated"]


@pytest.mark.parametrize("ramp_units, slices", [(6, 8), (8, 6)], ids=["fewer-of-c", "fewer-slices"])
def test_other_counts_differ(ramp_units, slices):
    other = mim_bank("mim_bank", 5.4, 5.4, ramp_units, slices)
    assert differences(REFERENCE, netlist.bank_subckt(other))


# Pattern and refusals

def test_library_bank_is_a_checkerboard():
    print("\n".join(BANK.rows))
    assert BANK.rows == ("DDDDDDDDDD", "DCACBCECFD", "DJCICHCGCD", "DDDDDDDDDD")
    assert BANK.ports == ("RAMP", "CB0", "CB1", "CB2", "CB3", "CB4", "CB5", "CB6", "CB7", "VSS")
    assert [BANK.count(letter) for letter in BANK.groups] == [8] + [1] * 8
    assert BANK.count(DUMMY) == 24


@pytest.mark.parametrize("ramp_units, slices, slice_units", [(8, 8, 1), (16, 8, 2), (8, 4, 3), (4, 2, 1), (12, 8, 1)])
def test_capacitor_and_slices_share_the_centre(ramp_units, slices, slice_units):
    placement = mim_bank("bank", 5.4, 5.4, ramp_units, slices, slice_units)
    rows = placement.rows
    print(f"{ramp_units} of C, {slices} slices of {slice_units}:", " / ".join(rows))
    middle = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    assert centroid(rows, lambda letter: letter == bank.CAPACITOR) == middle
    assert centroid(rows, lambda letter: letter in placement.slices) == middle
    assert placement.count(bank.CAPACITOR) == ramp_units
    assert [placement.count(letter) for letter in placement.slices] == [slice_units] * slices


def test_even_slices_face_themselves():
    top, bottom = pattern(16, 8, 2)
    assert sorted(top.replace("C", "")) == sorted(bottom.replace("C", ""))
    assert all(top[column] == bottom[-1 - column] for column in range(len(top)))


REFUSED = [
    pytest.param(dict(width=0.95, length=5.4), "below the 1.0 um minimum of capm", id="unit-below-capm.1"),
    pytest.param(dict(ramp_units=7), "7 units of C have no common centroid", id="odd-capacitor"),
    pytest.param(dict(slices=3), "3 slices of 1 units have no common centroid", id="odd-slices"),
    pytest.param(dict(width=5.5, length=5.5), "not a leaf of the catalogue", id="unit-not-in-catalogue"),
    pytest.param(dict(slices=0), "slices 0 is refused", id="no-slice"),
    pytest.param(dict(ramp_units=True), "ramp_units True is refused", id="boolean-count"),
    pytest.param(dict(slices=26), "26 slices are refused", id="too-many-slices"),
]


@pytest.mark.parametrize("change, message", REFUSED)
def test_generator_refuses(change, message):
    arguments = dict(name="bank", width=5.4, length=5.4, ramp_units=8, slices=8)
    arguments.update(change)
    with pytest.raises(BankError, match=message):
        mim_bank(**arguments)


PLACEMENT_REFUSED = [
    pytest.param(dict(rows=("DDDDDDDDDD", "DACCBCECFD", "DJCICHCGCD", "DDDDDDDDDD")),
                 "the ramp capacitor do not sit point-symmetric", id="capacitor-off-centre"),
    pytest.param(dict(rows=("DDDDDDDDDD", "DCACBCECFD", "DJCICHCGCD", "DJCICHCGCD", "DDDDDDDDDD")),
                 "a dummy row, two rows of units and a dummy row", id="three-unit-rows"),
    pytest.param(dict(rows=("DDDDDDDDDD", "DCACDCECFD", "DJCICHCGCD", "DDDDDDDDDD")),
                 "row 2 must hold units", id="dummy-among-units"),
    pytest.param(dict(leaf="nfet_w2_l6_f1"), "is not a MIM unit", id="mos-leaf"),
    pytest.param(dict(nets={"C": "RAMP"}), "nets are given for C but the grid holds", id="missing-nets"),
    pytest.param(dict(ring="ntap"), "a ntap ring cannot tie", id="ntap-ring"),
]


@pytest.mark.parametrize("change, message", PLACEMENT_REFUSED)
def test_placement_refuses(change, message):
    with pytest.raises(PlacementError, match=message):
        dataclasses.replace(BANK, **change)


def test_unequal_slices_refused():
    rows = ("DDDDDDDDDD", "DCACACECFD", "DJCICACGCD", "DDDDDDDDDD")
    nets = {letter: net for letter, net in BANK.nets.items() if letter not in "BH"}
    with pytest.raises(PlacementError, match="the slices hold different unit counts"):
        dataclasses.replace(BANK, rows=rows, nets=nets)


# Layout

@pytest.fixture(scope="module")
def layout():
    print(f"drawing {BANK.name}")
    return library.layout_of(CELL)


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def labels(layout, name):
    found = {}
    for shape in layout.top_cell().shapes(layout.layer(*tech.LAYERS[name])).each(db.Shapes.STexts):
        found[shape.text.string] = shape.text.trans.disp
    return found


def nets_of_met4(layout):
    """Each merged met4 polygon with the pin it holds, VSS for the shields, which hold none."""
    pins = labels(layout, "met4_label")
    owners = []
    for polygon in region(layout, "met4").each():
        held = [net for net, point in pins.items() if polygon.inside(point)]
        assert len(held) <= 1, f"one met4 polygon holds pins {held}"
        owners.append((held[0] if held else BANK.supply, polygon))
    return owners


def test_pins_and_units(layout):
    assert set(labels(layout, "met4_label")) == set(BANK.ports) - {BANK.supply}
    assert set(labels(layout, "met3_label")) == {BANK.supply}
    assert region(layout, "capm").count() == 40


def test_each_net_is_one_polygon(layout):
    owners = nets_of_met4(layout)
    signals = [net for net, _ in owners if net != BANK.supply]
    assert sorted(signals) == sorted(BANK.ports[:-1])


def test_no_net_crosses_another_nets_unit(layout):
    """Each capm lies under its own net's met4 and the shields' alone (design review R8)."""
    owners = nets_of_met4(layout)
    for capm in region(layout, "capm").each():
        centre = capm.bbox().center()
        own = next(net for net, polygon in owners if polygon.inside(centre))
        above = {net for net, polygon in owners if not (db.Region(polygon) & db.Region(capm)).is_empty()}
        assert above <= {own, BANK.supply}, f"capm at {centre} of {own} lies under {above}"


def test_slices_are_drawn_alike(layout):
    """Every slice's met4 has the same area, and C's wiring meets the slices' length by length."""
    owners = dict((net, polygon) for net, polygon in nets_of_met4(layout) if net != BANK.supply)
    areas = {owners[net].area() for net in CELL.slices}
    assert len(areas) == 1

    frame = tiler.BankFrame(BANK)
    top, first, right = tiler.bank_lengths(BANK, frame)
    pad = frame.pad(2, 0).y
    drop = pad - (frame.spine_bottom + frame.width // 2)
    joins = BANK.count(bank.CAPACITOR)
    allowance = joins * tech.dbu(tiler.JOIN_ALLOWANCE_UM)
    assert 8 * (top - pad) == 8 * drop + (right - first) - allowance
    assert top >= frame.extent.y + tiler.bank_edge()
    assert right >= frame.extent.x + tiler.bank_edge()


def test_bottom_row_is_the_top_row_turned(layout):
    pins = labels(layout, "met4_label")
    frame = tiler.BankFrame(BANK)
    extent = frame.extent
    top_row, bottom_row = BANK.rows[1], BANK.rows[2]
    for column, letter in enumerate(top_row):
        if letter in BANK.slices:
            opposite = bottom_row[len(top_row) - 1 - column]
            point = pins[BANK.nets[letter]]
            turned = pins[BANK.nets[opposite]]
            assert (turned.x, turned.y) == pytest.approx((extent.x - point.x, extent.y - point.y), abs=10)
