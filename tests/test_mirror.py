"""Mirror array generator."""

import pytest

from wadtile import library
from wadtile.mirror import MirrorError, common_centroid, core_shape, mirror
from wadtile.placement import DUMMY

UNIT = ("nfet", 2.0, 6.0, 1)


def centroid(rows, letter):
    places = [(row, column) for row, text in enumerate(rows) for column, found in enumerate(text) if found == letter]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


@pytest.mark.parametrize("ratio", [2, 4, 8, 16, 32])
def test_groups_share_their_centroid(ratio):
    placement = mirror(f"mirror_1to{ratio}", *UNIT, ratio)
    print(f"1:{ratio}:", " / ".join(placement.rows))
    assert placement.count("A") == 1
    assert placement.count("B") == ratio
    assert centroid(placement.rows, "A") == centroid(placement.rows, "B")


@pytest.mark.parametrize("ratio", [2, 16])
def test_dummies_on_every_side(ratio):
    rows = mirror("mirror", *UNIT, ratio).rows
    assert set(rows[0]) == set(rows[-1]) == {DUMMY}
    assert {row[0] for row in rows} == {row[-1] for row in rows} == {DUMMY}


def test_each_core_pattern():
    assert common_centroid(2) == ["BAB"]
    assert common_centroid(16) == ["DBBBBBD", "BBBABBB", "DBBBBBD"]


@pytest.mark.parametrize("units, shape", [(3, (1, 3)), (5, (1, 5)), (9, (3, 3)), (17, (3, 7)), (33, (5, 7))])
def test_core_is_the_smallest_in_its_ring(units, shape):
    assert core_shape(units) == shape


def test_core_holds_its_units_and_is_never_taller_than_wide():
    for units in range(1, 100, 2):
        rows, columns = core_shape(units)
        assert rows % 2 == columns % 2 == 1
        assert rows <= columns and rows * columns >= units


def test_nets_and_ring_follow_the_kind():
    nfet = mirror("sink", *UNIT, 16)
    pfet = mirror("source", "pfet", 3.0, 5.0, 1, 16)
    assert (nfet.supply, nfet.ring, nfet.ports) == ("VSS", "ptap", ("REF", "GATE", "OUT", "VSS"))
    assert (pfet.supply, pfet.ring, pfet.ports) == ("VDD", "ntap", ("REF", "GATE", "OUT", "VDD"))
    assert nfet.nets["A"] == {"D": "REF", "G": "GATE", "S": "VSS"}
    assert nfet.nets["B"] == {"D": "OUT", "G": "GATE", "S": "VSS"}


@pytest.mark.parametrize("ratio, message", [
    pytest.param(0, "ratio 0 is refused", id="zero"),
    pytest.param(-2, "ratio -2 is refused", id="negative"),
    pytest.param(2.0, "ratio 2.0 is refused", id="not-whole"),
    pytest.param(True, "ratio True is refused", id="boolean"),
    pytest.param(3, "ratio 3 is odd", id="odd"),
])
def test_refuses_ratio(ratio, message):
    with pytest.raises(MirrorError, match=message):
        mirror("bad", *UNIT, ratio)


@pytest.mark.parametrize("unit, message", [
    pytest.param(("nfet", 0.41, 6.0, 1), "finger width 0.41 um is below the 0.42 um minimum", id="narrow"),
    pytest.param(("pfet", 3.0, 0.14, 1), "gate length 0.14 um is below the 0.15 um minimum", id="short"),
    pytest.param(("nfet", 2.0, 6.0, 0), "finger count 0 is refused", id="no-finger"),
    pytest.param(("nokit", 2.0, 6.0, 1), "device kind 'nokit' is unknown", id="kind"),
    pytest.param(("nfet", 2.0, 5.0, 1), "not a leaf of the catalog", id="not-catalogued"),
])
def test_refuses_unit(unit, message):
    with pytest.raises(MirrorError, match=message) as caught:
        mirror("bad", *unit, 16)
    assert str(caught.value).startswith("mirror bad: ")


def test_library_mirrors_are_built():
    names = {cell.name: cell for cell in library.CELLS if isinstance(cell, library.MirrorArray)}
    assert sorted(names) == ["nfet_mirror_1to16", "nfet_mirror_1to2", "pfet_mirror_1to16"]
    assert {name: (cell.kind, cell.ratio) for name, cell in names.items()} == {
        "nfet_mirror_1to16": ("nfet", 16), "nfet_mirror_1to2": ("nfet", 2), "pfet_mirror_1to16": ("pfet", 16)}
