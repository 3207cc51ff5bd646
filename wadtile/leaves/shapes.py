"""Drawing helpers shared by the leaf generators."""

import klayout.db as db

from wadtile import tech


def contact_row(low, high, size, space, enclosure):
    """Lower edges of as many contacts as fit in low..high, centred on the grid.

    Each contact is size wide, spaced by space, and kept enclosure inside the
    ends of the span. All values are in database units.
    """
    room = high - low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"no contact fits in {tech.DBU_UM * (high - low):.3f} um")
    span = count * size + (count - 1) * space
    grid = tech.dbu(tech.GRID_UM)
    start = low + enclosure + (room - span) // 2 // grid * grid
    return [start + index * (size + space) for index in range(count)]


def label(cell, text, box, layer="met1"):
    """Label a pin on a metal box: a text on the label layer and a pin shape."""
    layout = cell.layout()
    grid = tech.dbu(tech.GRID_UM)
    centre = db.Point(box.center().x // grid * grid, box.center().y // grid * grid)
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_label"])).insert(db.Text(text, centre.x, centre.y))
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_pin"])).insert(box)
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_pin"])).insert(db.Text(text, centre.x, centre.y))


def size_name(value_um):
    """A size for a cell name, with p for the decimal point: 0.15 gives 0p15."""
    return f"{value_um:g}".replace(".", "p")
