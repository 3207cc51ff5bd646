"""Array netlists against their hand-written references."""

import dataclasses
from pathlib import Path

import pytest

from wadtile import library, netlist
from wadtile.checks.netlists import differences

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "interpolator" / "reference"
ARRAYS = {placement.name: placement for placement in library.ARRAYS + library.MIRRORS}
MIRRORS = {placement.name for placement in library.MIRRORS}


def reference_of(name):
    """The hand-written reference: the mirrors in the design folder, the demonstration arrays in cases."""
    return ((DESIGN if name in MIRRORS else CASES) / f"{name}.spice").read_text()


def flipped_rows(placement):
    return dataclasses.replace(placement, rows=tuple(reversed(placement.rows)))


def mirrored_rows(placement):
    return dataclasses.replace(placement, rows=tuple(row[::-1] for row in placement.rows))


ORDERS = [
    pytest.param(lambda placement: placement, id="as-written"),
    pytest.param(flipped_rows, id="rows-flipped"),
    pytest.param(mirrored_rows, id="rows-mirrored"),
]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_matches_reference(name, order):
    placement = order(ARRAYS[name])
    print(f"compare {name} with rows {' / '.join(placement.rows)}")
    reference = reference_of(name)
    assert differences(reference, netlist.array_subckt(placement)) == []


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_exchanged_drain_and_gate_differ(name):
    placement = ARRAYS[name]
    nets = dict(placement.nets)
    terminals = nets["B"]
    nets["B"] = {**terminals, "D": terminals["G"], "G": terminals["D"]}
    exchanged = dataclasses.replace(placement, nets=nets)
    reference = reference_of(name)
    found = differences(reference, netlist.array_subckt(exchanged))
    assert any(line.startswith("only in reference") for line in found)
    assert any(line.startswith("only in generated") for line in found)


def test_unit_counts_follow_the_grid():
    placement = dataclasses.replace(ARRAYS["nfet_pair_interdigitated"], rows=("DAAABD",))
    lines = netlist.array_subckt(placement).splitlines()
    assert any(line.startswith("XA ") and "m=6" in line for line in lines)
    assert any(line.startswith("XB ") and "m=2" in line for line in lines)
    assert any(line.startswith("XDUMMY VSS VSS VSS VSS ") and "m=4" in line for line in lines)
