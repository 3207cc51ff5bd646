"""Lone ring closure."""

import klayout.db as db
import pytest

from wadtile import library, tech
from wadtile.leaves.ring import ring_width

LOOP_LAYERS = ("tap", "li", "met1")
GRID = tech.dbu(tech.GRID_UM)
RINGS = [pytest.param(cell, id=cell.name) for cell in library.CELLS if isinstance(cell, library.LoneRing)]


def inner_box(cell):
    """The ring's inner box in database units; a lone ring draws it at the origin."""
    return db.Box(0, 0, tech.dbu(cell.ring.inner_width), tech.dbu(cell.ring.inner_height))


def merged(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def loop_faults(layout, inner):
    """List what keeps the ring from closing around inner; an empty list means closed.

    Each loop layer must merge to one polygon with one hole that holds the
    inner box, and each B label must sit on the met1 loop.
    """
    faults = []
    for name in LOOP_LAYERS:
        polygons = list(merged(layout, name).each())
        if len(polygons) != 1:
            faults.append(f"{name} merges to {len(polygons)} polygons")
            continue
        polygon = polygons[0]
        if polygon.holes() != 1:
            faults.append(f"{name} loop has {polygon.holes()} holes")
            continue
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        if not (db.Region(inner) - hole).is_empty():
            faults.append(f"{name} hole does not hold the inner box")

    metal = list(merged(layout, "met1").each())
    labels = layout.top_cell().shapes(layout.layer(*tech.LAYERS["met1_label"]))
    points = [shape.text.trans.disp for shape in labels.each(db.Shapes.STexts) if shape.text.string == "B"]
    if not points:
        faults.append("no B label on met1_label")
    for point in points:
        if not any(polygon.inside(point) for polygon in metal):
            faults.append(f"B label at {point} is off the met1 loop")
    return faults


def cut_met1(layout, inner):
    """Cut a one-grid gap across the left side of the met1 loop, in place."""
    top = layout.top_cell()
    layer = layout.layer(*tech.LAYERS["met1"])
    middle = inner.center().y // GRID * GRID
    gap = db.Box(inner.left - ring_width(), middle, inner.left, middle + GRID)
    metal = db.Region(top.shapes(layer)) - db.Region(gap)
    top.shapes(layer).clear()
    top.shapes(layer).insert(metal)


@pytest.mark.parametrize("cell", RINGS)
def test_ring_closed(cell):
    layout = library.layout_of(cell)
    assert loop_faults(layout, inner_box(cell)) == []


@pytest.mark.parametrize("cell", RINGS)
def test_cut_ring_reported_open(cell):
    layout = library.layout_of(cell)
    copy = layout.dup()
    cut_met1(copy, inner_box(cell))
    assert loop_faults(copy, inner_box(cell)) == ["met1 loop has 0 holes"]
    assert loop_faults(layout, inner_box(cell)) == []
