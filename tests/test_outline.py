"""MOS leaf outline for the ring clearance."""

import klayout.db as db

from wadtile import tech
from wadtile.leaves.mos import MosFinger


def test_outline_ignores_shapes_already_in_the_cell():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("host")
    far = db.Box(50000, 50000, 51000, 51000)
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(far)

    drawn = MosFinger("nfet", 1.0, 0.15, 2).draw(cell)
    print("leaf outline:", drawn)
    assert not drawn.overlaps(far)
    assert drawn.contains(db.Point(0, 0))


def test_outline_holds_every_leaf_shape():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    cell = layout.create_cell("host")
    drawn = MosFinger("pfet", 0.65, 0.5, 3, contact_columns=2).draw(cell)
    for name in ("diff", "poly", "li", "met1"):
        box = cell.bbox_per_layer(layout.layer(*tech.LAYERS[name]))
        print(f"{name}: {box}")
        assert drawn.contains(box.p1) and drawn.contains(box.p2)
