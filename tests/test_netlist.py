"""Leaf netlist lines."""

import pytest

from wadtile import netlist
from wadtile.leaves.mos import MosFinger

MOS_SIZES = {
    "A": ("leaf_a", MosFinger("nfet", 1.0, 0.15, 4, contact_columns=2)),
    "B": ("leaf_b", MosFinger("pfet", 2.5, 0.5, 3)),
}
RING_NAMES = {"A": "ring_a", "B": "ring_b"}
ORDERS = [pytest.param(("A", "B"), id="A-then-B"), pytest.param(("B", "A"), id="B-then-A")]


def parse_subckt(text):
    """Split a one-subcircuit deck into its name, ports, device lines and end name."""
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    header, *devices, end = lines
    assert header[0] == ".subckt"
    assert end[0] == ".ends" and len(end) == 2
    return header[1], header[2:], devices, end[1]


def parse_device(words):
    """Split an X line into instance, nodes, model and parameters."""
    instance, *nodes, model = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return instance, nodes, model, parameters


@pytest.mark.parametrize("order", ORDERS)
def test_mos_subckt(order):
    decks = [(key, netlist.mos_subckt(*MOS_SIZES[key])) for key in order]
    for key, deck in decks:
        name, mos = MOS_SIZES[key]
        subckt, ports, devices, end = parse_subckt(deck)
        assert (subckt, end, ports) == (name, name, ["D", "G", "S", "B"])
        assert len(devices) == 1

        instance, nodes, model, parameters = parse_device(devices[0])
        assert instance.startswith("X")
        assert nodes == ["D", "G", "S", "B"]
        assert model == mos.device
        assert sorted(parameters) == ["l", "m", "mult", "w"]
        assert float(parameters["w"]) == mos.width
        assert float(parameters["l"]) == mos.length
        assert int(parameters["mult"]) == mos.fingers
        assert int(parameters["m"]) == mos.fingers


@pytest.mark.parametrize("order", ORDERS)
def test_ring_subckt(order):
    decks = [(key, netlist.ring_subckt(RING_NAMES[key])) for key in order]
    for key, deck in decks:
        subckt, ports, devices, end = parse_subckt(deck)
        assert (subckt, end, ports) == (RING_NAMES[key], RING_NAMES[key], ["B"])
        assert devices == []
