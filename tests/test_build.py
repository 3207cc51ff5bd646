"""Library build views."""

import klayout.db as db
import pytest

from wadtile import build, library, schematics


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    build.build(folder)
    return folder


def subckt_header(text):
    """The words of the deck's .subckt line."""
    headers = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert len(headers) == 1
    return headers[0]


def test_one_view_each(views):
    names = sorted(cell.name for cell in library.CELLS)
    held = sorted(schematics.OWN_CELLS + tuple(schematics.BLOCKS))
    assert len(set(names + held)) == len(names) + len(held)
    assert sorted(path.stem for path in (views / "gds").iterdir() if path.suffix == ".gds") == names
    assert sorted(path.stem for path in (views / "spice").iterdir() if path.suffix == ".spice") == sorted(names + held)
    assert len(list((views / "gds").iterdir())) == len(names)
    assert len(list((views / "spice").iterdir())) == len(names) + len(held)


def test_block_view_holds_its_library_cells(views):
    text = (views / "spice" / "v2i.spice").read_text()
    subckts = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    print(f"v2i view defines {', '.join(subckts)}")
    assert {"v2i", "pfet_mirror_1to16", "mim_bank"} <= set(subckts)
    assert "dynamic_flip_flop" not in subckts


@pytest.mark.parametrize("cell", library.CELLS, ids=lambda cell: cell.name)
def test_gds_top_cell(views, cell):
    layout = db.Layout()
    layout.read(str(views / "gds" / f"{cell.name}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell.name]


@pytest.mark.parametrize("cell", library.CELLS, ids=lambda cell: cell.name)
def test_spice_ports(views, cell):
    header = subckt_header((views / "spice" / f"{cell.name}.spice").read_text())
    assert header[1] == cell.name
    assert tuple(header[2:]) == cell.ports
