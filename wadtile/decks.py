"""Bench decks written from the library's cell list."""

from pathlib import Path

import jinja2

from wadtile import library, netlist
from wadtile.mirror import UNIT_CURRENT

TEMPLATES = Path(__file__).resolve().parent.parent / "benches" / "templates"
BENCHES = ("leaf_mos", "leaf_res", "leaf_mim", "mirror")
POINTS = ("sat", "lin", "full")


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
        if cell.bench is None:
            raise DeckError(f"cell {cell.name} has no bench template; no bench measures a {type(cell).__name__}")
        if cell.bench != bench:
            raise DeckError(f"cell {cell.name} has no block in the {bench} template; its bench is {cell.bench}")
    names = [cell.name for cell in cells]
    for name in sorted({name for name in names if names.count(name) > 1}):
        raise DeckError(f"bench {bench}: cell {name} is listed twice")
    try:
        template = environment(folder).get_template(f"{bench}.sp.j2")
        return template.render(
            cells=cells,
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


def cells_of(bench, cells=library.CELLS):
    return [cell for cell in cells if cell.bench == bench]


def write(folder):
    """Write every bench's deck for the library's cells into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        cells = cells_of(bench)
        print(f"deck: {bench}, {len(cells)} cells")
        (folder / f"{bench}.sp").write_text(render(bench, cells))
