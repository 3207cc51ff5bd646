"""Deck generator."""

import re

import pytest

from wadtile import decks, library
from wadtile.decks import DeckError

# Instances of one cell in its bench's deck: three bias points of a MOS
# leaf, plate and bottom runs of a MIM unit, one of the others
INSTANCES = {"leaf_mos": 3, "leaf_res": 1, "leaf_mim": 2, "mirror": 1, "string": 1, "tap_settling": 1, "mim": 1}


def instanced(deck):
    """The subcircuit name of every X line of a deck, with its count."""
    names = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    return {name: names.count(name) for name in names}


@pytest.mark.parametrize("bench", decks.BENCHES)
def test_one_block_for_each_listed_cell(bench):
    every = decks.cells_of(bench)
    for listed in (every, every[:1], every[::-1]):
        names = [cell.name for cell in listed]
        print(f"{bench}: {', '.join(names)}")
        counts = instanced(decks.render(bench, listed))
        library_names = {cell.name for cell in library.CELLS}
        assert {name: count for name, count in counts.items() if name in library_names} == {
            name: INSTANCES[bench] for name in names}


def test_every_library_cell_with_a_bench_gets_a_deck():
    benched = [cell for cell in library.CELLS if cell.benches]
    assert sorted(cell.name for bench in decks.BENCHES for cell in decks.cells_of(bench)) == sorted(
        cell.name for cell in benched for _ in cell.benches)
    assert {bench for cell in benched for bench in cell.benches} == set(decks.BENCHES)


def test_a_new_cell_needs_no_deck_line():
    cell = library.RingedMos(library.LEAVES["nfet_w2_l6_f1"])
    added = decks.render("leaf_mos", decks.cells_of("leaf_mos")[:1] + [cell])
    assert re.search(r'echo "id_ratio_sat_nfet_w2_l6_f1 = ', added)


def test_refuses_a_cell_with_no_template():
    ring = next(cell for cell in library.CELLS if isinstance(cell, library.LoneRing))
    with pytest.raises(DeckError, match=f"cell {ring.name} has no bench template"):
        decks.render("leaf_mos", decks.cells_of("leaf_mos") + [ring])


def test_refuses_a_cell_of_another_bench():
    with pytest.raises(DeckError, match="has no block in the mirror template; its benches are leaf_res"):
        decks.render("mirror", decks.cells_of("leaf_res")[:1])


def test_refuses_a_bench_with_no_template(tmp_path):
    with pytest.raises(DeckError, match="bench mirror has no template mirror.sp.j2"):
        decks.render("mirror", decks.cells_of("mirror"), folder=tmp_path)


def test_refuses_no_cell():
    with pytest.raises(DeckError, match="no cell"):
        decks.render("mirror", [])


def test_refuses_a_cell_twice():
    cell = decks.cells_of("mirror")[0]
    with pytest.raises(DeckError, match=f"cell {cell.name} is listed twice"):
        decks.render("mirror", [cell, cell])


def test_refuses_a_garbled_template(tmp_path):
    (tmp_path / "mirror.sp.j2").write_text("* broken\n{{ cell_list }}\n")
    with pytest.raises(DeckError, match="template mirror.sp.j2 fails: 'cell_list' is undefined"):
        decks.render("mirror", decks.cells_of("mirror"), folder=tmp_path)


def test_writes_every_bench(tmp_path):
    decks.write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{bench}.sp" for bench in decks.BENCHES)
