"""Bench decks written from the library's cell list."""

from pathlib import Path

import jinja2

from wadtile import library, netlist
from wadtile.mirror import UNIT_CURRENT

TEMPLATES = Path(__file__).resolve().parent.parent / "benches" / "templates"
BENCHES = ("leaf_mos", "leaf_res", "leaf_mim", "mirror", "string", "tap_settling", "mim")
POINTS = ("sat", "lin", "full")

# The specification's LSB of a DAC tap at 1.8 V, and the load of one DAC tree
LSB = 3.125e-3
TREE_LOAD = 10e-15


class DeckError(ValueError):
    """A deck that cannot be written from the cells it was given."""


def environment(folder=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def render(bench, cells, folder=TEMPLATES):
    """The deck of bench with one block for each cell, refusing a cell that the bench's template does not serve."""
    cells = list(cells)
    if not cells:
        raise DeckError(f"bench {bench}: no cell to write a deck for")
    for cell in cells:
        if not cell.benches:
            raise DeckError(f"cell {cell.name} has no bench template; no bench measures a {type(cell).__name__}")
        if bench not in cell.benches:
            raise DeckError(
                f"cell {cell.name} has no block in the {bench} template; its benches are {', '.join(cell.benches)}")
    names = [cell.name for cell in cells]
    for name in sorted({name for name in names if names.count(name) > 1}):
        raise DeckError(f"bench {bench}: cell {name} is listed twice")
    try:
        template = environment(folder).get_template(f"{bench}.sp.j2")
        return template.render(
            cells=cells,
            nodes={cell.name: deck_nodes(cell) for cell in cells if isinstance(cell, library.TiledString)},
            lsb=f"{LSB:g}",
            tree_load=f"{TREE_LOAD:g}",
            points=POINTS,
            unit_current=f"{UNIT_CURRENT:g}",
            mos_line=netlist.mos_line,
            resistor_line=netlist.resistor_line,
            mim_line=netlist.mim_line,
        )
    except jinja2.TemplateNotFound:
        raise DeckError(f"bench {bench} has no template {bench}.sp.j2 in {folder}") from None
    except jinja2.TemplateError as error:
        raise DeckError(f"bench {bench}: template {bench}.sp.j2 fails: {error}") from None


def deck_nodes(cell):
    """The deck's node for each port of a string: 0 at its start, top_CELL at its end, t_CELL_TAP between."""
    string = cell.placement
    nodes = {}
    for port in cell.ports:
        if port == string.supply:
            nodes[port] = "0"
        elif string.taps[port] == string.units:
            nodes[port] = f"top_{cell.name}"
        else:
            nodes[port] = f"t_{cell.name}_{port}".lower()
    return nodes


def cells_of(bench, cells=library.CELLS):
    return [cell for cell in cells if bench in cell.benches]


def write(folder):
    """Write every bench's deck for the library's cells into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        cells = cells_of(bench)
        print(f"deck: {bench}, {len(cells)} cells")
        (folder / f"{bench}.sp").write_text(render(bench, cells))
