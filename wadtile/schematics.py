"""Schematic views of cells and blocks held on their schematics"""

from pathlib import Path

from wadtile import library

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(__file__).resolve().parent / "cells"

# Each block's hand-written schematic and the library cells whose netlister
# output it takes. A library cell that is a cell of the same configuration,
# such as the dynamic flip-flop, comes from its own view instead.
BLOCKS = {
    "v2i": (ROOT / "designs" / "interpolator" / "v2i.spice", ("pfet_mirror_1to16", "mim_bank")),
}
OWN_CELLS = ("dynamic_flip_flop",)


def block_view(name):
    """A block's schematic followed by the netlister's subcircuits of the library cells it uses."""
    path, cells = BLOCKS[name]
    if not path.is_file():
        raise FileNotFoundError(f"no schematic of block {name} at {path}")
    by_name = {cell.name: cell for cell in library.CELLS}
    missing = [cell for cell in cells if cell not in by_name]
    if missing:
        raise KeyError(f"block {name} uses {', '.join(missing)}, which the library does not build")
    parts = [path.read_text()]
    for cell in cells:
        parts.append(f"* {cell}, from the library's netlister\n" + by_name[cell].spice())
    return "\n".join(parts)


def write(folder):
    """Write every own cell's and block's schematic view into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OWN_CELLS:
        print(f"build: {name} (schematic)")
        (folder / f"{name}.spice").write_text((CELLS / f"{name}.spice").read_text())
    for name in BLOCKS:
        print(f"build: {name} (schematic)")
        (folder / f"{name}.spice").write_text(block_view(name))
