"""Library views and bench decks."""

import sys
from pathlib import Path

from wadtile import decks, library, schematics


def build(folder):
    """Write each cell's GDS and SPICE to folder/gds and folder/spice, the schematic views of cells and
    blocks held on their schematics, and the decks to folder/benches."""
    folder = Path(folder)
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    for cell in library.CELLS:
        print(f"build: {cell.name}")
        library.layout_of(cell).write(str(folder / "gds" / f"{cell.name}.gds"))
        (folder / "spice" / f"{cell.name}.spice").write_text(cell.spice())
    schematics.write(folder / "spice")
    decks.write(folder / "benches")


def main(argv=None):
    """Run as python -m wadtile.build [FOLDER], build/ by default."""
    argv = sys.argv[1:] if argv is None else argv
    build(argv[0] if argv else "build")
    return 0


if __name__ == "__main__":
    sys.exit(main())
