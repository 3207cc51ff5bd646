"""Grid check of drawn shapes."""

import pytest

from wadtile import library, tech
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment
from wadtile.leaves.ring import GuardRing

GRID = tech.dbu(tech.GRID_UM)

EXTRA = (
    MosFinger("nfet", 0.42, 0.15, 1),
    MosFinger("pfet", 0.65, 0.5, 3, contact_columns=2),
    GuardRing("ptap", 1.0, 0.8),
    ResistorSegment(0.35, 0.51),
    library.RingedResistor(ResistorSegment(5.73, 0.515)),
    MimUnit(1.0, 1.0),
)
# Give these rings an outer side of an odd number of grid steps, whose centre falls between grid points
ODD = (
    GuardRing("ntap", 0.635, 0.635),
    library.RingedMos(MosFinger("nfet", 0.42, 0.155, 1)),
    MimUnit(1.005, 2.005),
)
SPECS = [pytest.param(spec, id=spec.name) for spec in library.CELLS + EXTRA + ODD]


def points_of(spec, texts):
    """Each polygon vertex, or each text origin, of every cell in the spec's layout."""
    layout = library.layout_of(spec)
    points = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            layer = str(layout.get_info(index))
            for shape in cell.shapes(index).each():
                if texts and shape.is_text():
                    points.append((f"{layer} {shape.text.string}", shape.text.trans.disp))
                elif not texts and not shape.is_text():
                    points += [(layer, edge.p1) for edge in shape.polygon.each_edge()]
    return points


def off_grid(points):
    return [f"{where} {point}" for where, point in points if point.x % GRID or point.y % GRID]


@pytest.mark.parametrize("spec", SPECS)
def test_vertices_on_grid(spec):
    points = points_of(spec, texts=False)
    assert points
    assert not off_grid(points)


@pytest.mark.parametrize("spec", SPECS)
def test_labels_on_grid(spec):
    points = points_of(spec, texts=True)
    assert points
    assert not off_grid(points)
