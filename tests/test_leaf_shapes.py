"""Resistor segment and MIM unit shapes."""

import klayout.db as db
import pytest

from wadtile import library, tech
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.resistor import ResistorSegment

SEGMENTS = [pytest.param(ResistorSegment(width, 0.65), id=f"w{width:g}") for width in sorted(tech.RES_HIGH_PO_SLOTS)]
UNITS = [pytest.param(MimUnit(5.4, 5.4), id="5.4x5.4"), pytest.param(MimUnit(10.0, 6.0), id="10x6"),
         pytest.param(MimUnit(1.0, 1.005), id="1x1.005")]


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def pin_points(layout, layer, text):
    shapes = layout.top_cell().shapes(layout.layer(*tech.LAYERS[f"{layer}_label"]))
    return [shape.text.trans.disp for shape in shapes.each(db.Shapes.STexts) if shape.text.string == text]


@pytest.mark.parametrize("segment", SEGMENTS)
def test_slots_per_head(segment):
    layout = library.layout_of(segment)
    body = list(region(layout, "poly_res").each())
    assert [polygon.bbox() for polygon in body] == [db.Box(0, 0, tech.dbu(segment.width), tech.dbu(segment.length))]

    slots = list(region(layout, "licon").each())
    print(f"{segment.name}: {len(slots)} slots")
    assert len(slots) == 2 * tech.RES_HIGH_PO_SLOTS[segment.width]
    for slot in slots:
        box = slot.bbox()
        assert (box.width(), box.height()) == (tech.rule("licon.1b"), tech.rule("licon.1c"))
    below = [slot for slot in slots if slot.bbox().top <= 0]
    assert len(below) == len(slots) // 2


@pytest.mark.parametrize("segment", SEGMENTS)
def test_li_stays_off_the_body(segment):
    layout = library.layout_of(segment)
    overlap = region(layout, "li") & region(layout, "poly_res")
    assert overlap.is_empty(), f"li1 over the body at {overlap.bbox()}"


@pytest.mark.parametrize("segment", SEGMENTS)
def test_pins_on_their_heads(segment):
    layout = library.layout_of(segment)
    metal = region(layout, "met1")
    length = tech.dbu(segment.length)
    for pin, inside in (("R0", lambda y: y < 0), ("R1", lambda y: y > length)):
        points = pin_points(layout, "met1", pin)
        assert len(points) == 1
        assert inside(points[0].y)
        assert metal.interacting(db.Region(db.Box(points[0], points[0]).enlarged(1, 1))).count() == 1


@pytest.mark.parametrize("segment", SEGMENTS)
def test_rpm_width(segment):
    layout = library.layout_of(segment)
    rpm = list(region(layout, "rpm").each())
    assert len(rpm) == 1
    assert rpm[0].bbox().width() >= tech.rule("rpm.1a")


@pytest.mark.parametrize("unit", UNITS)
def test_top_plate_is_a_pad_inside_the_capm(unit):
    layout = library.layout_of(unit)
    capm = region(layout, "capm")
    vias = list(region(layout, "via3").each())
    metal = region(layout, "met4")
    print(f"{unit.name}: met4 {metal.area() * tech.DBU_UM ** 2:.3f} um2, {len(vias)} via3")
    assert len(vias) == 4
    assert (metal - capm).is_empty()
    assert (db.Region([via.bbox() for via in vias]) - capm.sized(-tech.rule("capm.4"))).is_empty()
    pad = 2 * tech.rule("via3.1") + tech.rule("via3.2") + 2 * tech.rule("m4.3")
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in metal.each())] == [(pad, pad)]


@pytest.mark.parametrize("unit", UNITS)
def test_plate_pins(unit):
    layout = library.layout_of(unit)
    capm = region(layout, "capm")
    top = pin_points(layout, "met4", "TOP")
    bottom = pin_points(layout, "met3", "BOTTOM")
    assert len(top) == len(bottom) == 1
    assert region(layout, "met4").interacting(db.Region(db.Box(top[0], top[0]).enlarged(1, 1))).count() == 1
    assert region(layout, "met3").interacting(db.Region(db.Box(bottom[0], bottom[0]).enlarged(1, 1))).count() == 1
    assert bottom[0].x > capm.bbox().right + tech.rule("capm.5")
