"""Leaf bench deck against the library and its rows."""

import re
import tomllib
from pathlib import Path

import pytest

from wadtile import library, netlist

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "leaf_mos.sp").read_text()
CONFIG = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
MOS_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.RingedMos)]
POINTS = ("sat", "lin", "full")


def instance_words(name):
    """The words of the deck's instance line of that name."""
    lines = [line.split() for line in DECK.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} is on {len(lines)} lines of the deck"
    return lines[0]


def test_config_lists_every_cell():
    print("library.toml cells:", CONFIG["library"]["cells"])
    assert sorted(CONFIG["library"]["cells"]) == sorted(cell.name for cell in library.CELLS)


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
@pytest.mark.parametrize("point", POINTS)
def test_plain_device_is_the_netlister_line(cell, point):
    leaf = cell.mos.name
    plain = instance_words(f"Xkit_{point}_{leaf}")
    written = netlist.mos_line("M1", ("D", "G", "S", "B"), cell.mos).split()
    assert plain[5:] == written[5:]
    assert instance_words(f"Xcell_{point}_{leaf}")[5] == cell.name


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
@pytest.mark.parametrize("point", POINTS)
def test_ratio_is_cell_over_kit(cell, point):
    leaf = cell.mos.name
    pattern = rf"let ratio = i\(Vcell_{point}_{leaf}\) / i\(Vkit_{point}_{leaf}\)\s+echo \"id_ratio_{point}_{leaf} = "
    assert re.search(pattern, DECK)


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
def test_bias_current_follows_width(cell):
    leaf = cell.mos.name
    source = instance_words(f"Ibias_{leaf}")
    total = cell.mos.width * cell.mos.fingers
    assert " ".join(source[3:]) == f"{{{total:g} * density}}"


def test_every_printed_figure_has_a_row():
    printed = set(re.findall(r'echo "(id_ratio_\w+) = ', DECK))
    rows = {row["figure"].split(".", 1)[1] for row in CONFIG["spec"] if row["figure"].startswith("leaf_mos.")}
    print(f"{len(printed)} figures printed, {len(rows)} rows")
    assert printed == rows
    assert len(printed) == len(MOS_CELLS) * len(POINTS)


def test_rows_hold_three_percent():
    for row in CONFIG["spec"]:
        if row["figure"].startswith("leaf_mos."):
            assert (row["min"], row["max"]) == (0.97, 1.03), row["name"]
            assert row.get("stretch", False) == row["name"].startswith("id_ratio_full_"), row["name"]
