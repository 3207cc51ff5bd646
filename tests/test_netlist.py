"""Leaf netlist lines."""

import pytest

from wadtile import netlist
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment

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
        subckt, ports, devices, end = parse_subckt(deck)
        assert (subckt, end, ports) == (name, name, ["R0", "R1", "B"])
        assert len(devices) == 1

        instance, nodes, device, parameters = parse_device(devices[0])
        print(f"{key}: {' '.join(devices[0])}")
        assert instance.startswith("X")
        assert nodes == ["R0", "R1", "B"]
        assert device == model
        assert parameters == {"l": f"{segment.length:g}"}


@pytest.mark.parametrize("order", ORDERS)
def test_mim_subckt(order):
    decks = [(key, netlist.mim_subckt(*MIM_SIZES[key])) for key in order]
    for key, deck in decks:
        name, unit = MIM_SIZES[key]
        subckt, ports, devices, end = parse_subckt(deck)
        assert (subckt, end, ports) == (name, name, ["TOP", "BOTTOM"])
        assert len(devices) == 1

        instance, nodes, device, parameters = parse_device(devices[0])
        print(f"{key}: {' '.join(devices[0])}")
        assert instance.startswith("X")
        assert nodes == ["TOP", "BOTTOM"]
        assert device == "sky130_fd_pr__cap_mim_m3_1"
        assert float(parameters.pop("w")) == unit.width
        assert float(parameters.pop("l")) == unit.length
        assert parameters == {}
