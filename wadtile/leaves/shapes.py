"""Drawing helpers shared by the leaf generators."""

import klayout.db as db

from wadtile import tech


def contact_row(low, high, size, space, enclosure, count=None):
    """Lower edges of count contacts in low..high, or of as many as fit, centred on the grid.

    Each contact is size wide, spaced by space, and kept enclosure inside the
    ends of the span. All values are in database units.
    """
    room = high - low - 2 * enclosure
    fit = (room + space) // (size + space)
    count = fit if count is None else count
    if count < 1 or count > fit:
        raise ValueError(f"{max(count, 1)} contacts do not fit in {tech.DBU_UM * (high - low):.3f} um")
    span = count * size + (count - 1) * space
    grid = tech.dbu(tech.GRID_UM)
    start = low + enclosure + (room - span) // 2 // grid * grid
    return [start + index * (size + space) for index in range(count)]


def on_grid(point):
    """The grid point at or below and left of point, in database units."""
    grid = tech.dbu(tech.GRID_UM)
    return db.Point(point.x // grid * grid, point.y // grid * grid)


def label(cell, text, box, layer="met1"):
    """Label a pin on a metal box: a text on the label layer and a pin shape."""
    layout = cell.layout()
    centre = on_grid(box.center())
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_label"])).insert(db.Text(text, centre.x, centre.y))
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_pin"])).insert(box)
    cell.shapes(layout.layer(*tech.LAYERS[f"{layer}_pin"])).insert(db.Text(text, centre.x, centre.y))


def size_name(value_um):
    """A size for a cell name, with p for the decimal point: 0.15 gives 0p15."""
    return f"{value_um:g}".replace(".", "p")
