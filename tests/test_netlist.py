"""Leaf netlist lines."""

import pytest

from wadtile import netlist
from wadtile.checks.netlists import read_subckt
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment

MOS_SIZES = {
    "A": ("leaf_a", MosFinger("nfet", 1.0, 0.15, 4, contact_columns=2)),
    "B": ("leaf_b", MosFinger("pfet", 2.5, 0.5, 3)),
}
RING_NAMES = {"A": "ring_a", "B": "ring_b"}
ORDERS = [pytest.param(("A", "B"), id="A-then-B"), pytest.param(("B", "A"), id="B-then-A")]


@pytest.mark.parametrize("order", ORDERS)
def test_mos_subckt(order):
    decks = [(key, netlist.mos_subckt(*MOS_SIZES[key])) for key in order]
    for key, deck in decks:
        name, mos = MOS_SIZES[key]
        subckt, ports, devices = read_subckt(deck)
        assert (subckt, ports) == (name, ("D", "G", "S", "B"))
        assert devices == [(mos.device, ("D", "G", "S", "B"),
                            (("l", mos.length), ("m", mos.fingers), ("mult", mos.fingers), ("w", mos.width)))]


@pytest.mark.parametrize("order", ORDERS)
def test_ring_subckt(order):
    decks = [(key, netlist.ring_subckt(RING_NAMES[key])) for key in order]
    for key, deck in decks:
        subckt, ports, devices = read_subckt(deck)
        assert (subckt, ports) == (RING_NAMES[key], ("B",))
        assert devices == []


RESISTOR_SIZES = {
    "A": ("segment_a", ResistorSegment(2.85, 0.65), "sky130_fd_pr__res_high_po_2p85"),
    "B": ("segment_b", ResistorSegment(0.35, 5.0), "sky130_fd_pr__res_high_po_0p35"),
}
MIM_SIZES = {
    "A": ("unit_a", MimUnit(5.4, 5.4)),
    "B": ("unit_b", MimUnit(10.0, 6.0)),
}


@pytest.mark.parametrize("order", ORDERS)
def test_resistor_subckt(order):
    decks = [(key, netlist.resistor_subckt(*RESISTOR_SIZES[key][:2])) for key in order]
    for key, deck in decks:
        name, segment, model = RESISTOR_SIZES[key]
        subckt, ports, devices = read_subckt(deck)
        print(f"{key}: {devices}")
        assert (subckt, ports) == (name, ("R0", "R1", "B"))
        assert devices == [(model, ("R0", "R1", "B"), (("l", segment.length),))]


@pytest.mark.parametrize("order", ORDERS)
def test_mim_subckt(order):
    decks = [(key, netlist.mim_subckt(*MIM_SIZES[key])) for key in order]
    for key, deck in decks:
        name, unit = MIM_SIZES[key]
        subckt, ports, devices = read_subckt(deck)
        print(f"{key}: {devices}")
        assert (subckt, ports) == (name, ("TOP", "BOTTOM"))
        assert devices == [("sky130_fd_pr__cap_mim_m3_1", ("TOP", "BOTTOM"), (("l", unit.length), ("w", unit.width)))]
