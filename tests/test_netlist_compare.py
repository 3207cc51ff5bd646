"""Device-by-device netlist comparison."""

import pytest

from wadtile.checks.netlists import (NetlistError, chain_differences, differences, flatten, read_subckt,
                                     read_subckts, series_merged)

PAIR = """* a pair
.subckt pair OUT GATE VSS
XA GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4
XB OUT GATE VSS VSS sky130_fd_pr__nfet_01v8
+ w=2 l=1 mult=4 m=4
.ends pair
"""


def test_same_devices_under_other_names_agree():
    renamed = PAIR.replace("XA ", "XREF ").replace("w=2 l=1 mult=4 m=4\n.ends", "w=2.0 l=1.000 mult=4 m=4\n.ends")
    assert differences(PAIR, renamed) == []


def test_continuation_joins_its_line():
    _, ports, devices = read_subckt(PAIR)
    assert ports == ("OUT", "GATE", "VSS")
    assert devices[1] == ("sky130_fd_pr__nfet_01v8", ("OUT", "GATE", "VSS", "VSS"),
                          (("l", 1.0), ("m", 4.0), ("mult", 4.0), ("w", 2.0)))


@pytest.mark.parametrize("first, second", [("m=4\n.ends", "m=5\n.ends"), ("m=5\n.ends", "m=4\n.ends")],
                         ids=["fewer-in-reference", "more-in-reference"])
def test_unit_count_one_apart_differs(first, second):
    found = differences(PAIR.replace("m=4\n.ends", first), PAIR.replace("m=4\n.ends", second))
    assert len(found) == 2
    assert found[0].startswith("only in reference") and found[1].startswith("only in generated")


@pytest.mark.parametrize("reference, generated", [(0, 1), (1, 0)], ids=["reference-first", "generated-first"])
def test_exchanged_drain_and_gate_differ_in_both_orders(reference, generated):
    texts = (PAIR, PAIR.replace("XB OUT GATE", "XB GATE OUT"))
    found = differences(texts[reference], texts[generated])
    assert [line.split(":")[0] for line in found] == ["only in reference", "only in generated"]


def test_split_group_differs():
    split = PAIR.replace("XA GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4",
                         "XA1 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2\n"
                         "XA2 GATE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2")
    assert differences(PAIR, split)


def test_port_order_differs():
    assert differences(PAIR, PAIR.replace(".subckt pair OUT GATE VSS", ".subckt pair GATE OUT VSS")) == [
        "ports: reference OUT GATE VSS, generated GATE OUT VSS"]


GARBLED = [
    pytest.param("", "no subcircuit found", id="empty"),
    pytest.param("* only a comment\n", "no subcircuit found", id="comment-only"),
    pytest.param(PAIR.replace(".ends pair\n", ""), "expected .ends of pair", id="no-ends"),
    pytest.param(PAIR.replace(".ends pair", ".ends other"), "expected .ends of pair", id="ends-of-another"),
    pytest.param(PAIR.replace(".subckt pair OUT GATE VSS\n", ""), "expected .subckt", id="no-subckt"),
    pytest.param(PAIR.replace("XA ", "MA "), "cannot read 'MA GATE", id="not-a-call"),
    pytest.param(PAIR.replace("w=2 l=1 mult=4 m=4\nXB", "w=2 l=1 mult=4 VSS m=4\nXB"), "cannot read 'XA", id="node-after-parameter"),
    pytest.param(PAIR.replace("l=1 mult=4 m=4\nXB", "l= mult=4 m=4\nXB"), "cannot read parameter 'l='", id="empty-value"),
    pytest.param(PAIR.replace(".ends pair\n", ".subckt more A\n.ends more\n.ends pair\n"), "cannot read '.subckt more",
                 id="second-subckt"),
    pytest.param("+ w=2\n" + PAIR, "a continuation with nothing to continue", id="leading-continuation"),
]


@pytest.mark.parametrize("text, message", GARBLED)
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        differences(PAIR, text)
    with pytest.raises(NetlistError, match=message):
        differences(text, PAIR)


# Chains of resistors, compared after flattening and series merging

UNIT = "sky130_fd_pr__res_high_po_5p73 l=0.51"
FLAT = f"""* three taps, two units below M and one above
.subckt ladder A M B VSS
X1 A N1 VSS {UNIT}
X2 M N1 VSS {UNIT}
X3 M B VSS {UNIT}
.ends ladder
"""
NESTED = f"""* the same ladder built from a unit and a run of two
.subckt unit P Q S
XR P Q S {UNIT}
.ends unit
.subckt two P Q S
X1 P INNER S unit
X2 INNER Q S unit
.ends two
.subckt ladder A M B VSS
XLOW A M VSS two
XHIGH M B VSS unit
.ends ladder
"""


def test_nested_reference_agrees_with_flat_netlist():
    assert chain_differences(NESTED, FLAT, "ladder") == []


def test_flatten_names_inner_nodes_by_path():
    ports, devices = flatten(read_subckts(NESTED), "ladder")
    assert ports == ("A", "M", "B", "VSS")
    assert [nodes for _, nodes, _ in devices] == [("A", "X1/INNER", "VSS"), ("X1/INNER", "M", "VSS"), ("M", "B", "VSS")]


def test_series_merge_counts_units_between_ports():
    ports, devices = flatten(read_subckts(FLAT), "ladder")
    merged = sorted(series_merged(ports, devices), key=str)
    assert [(nodes, dict(parameters)["units"]) for _, nodes, parameters in merged] == [
        (("A", "M", "VSS"), 2.0), (("B", "M", "VSS"), 1.0)]


@pytest.mark.parametrize("reference, generated", [(0, 1), (1, 0)], ids=["reference-first", "generated-first"])
def test_exchanged_taps_differ_in_both_orders(reference, generated):
    exchanged = FLAT.replace(".subckt ladder A M B VSS", ".subckt ladder B M A VSS")
    texts = (FLAT, exchanged)
    found = chain_differences(texts[reference], texts[generated], "ladder")
    assert found[0].startswith("ports:")


def test_tap_one_unit_off_differs():
    moved = FLAT.replace("X2 M N1 VSS", "X2 N1 N2 VSS").replace("X3 M B VSS", "X3 N2 M VSS") + ""
    moved = moved.replace(".ends ladder", f"X4 M B VSS {UNIT}\n.ends ladder")
    found = chain_differences(FLAT, moved, "ladder")
    print("\n".join(found))
    assert "only in reference: A M VSS sky130_fd_pr__res_high_po_5p73 l=0.51 units=2" in found
    assert "only in generated: A M VSS sky130_fd_pr__res_high_po_5p73 l=0.51 units=3" in found


def test_unlike_units_do_not_merge():
    longer = FLAT.replace(f"X2 M N1 VSS {UNIT}", "X2 M N1 VSS sky130_fd_pr__res_high_po_5p73 l=1")
    assert chain_differences(FLAT, longer, "ladder")


def test_node_touched_by_a_third_device_stops_the_chain():
    tapped = FLAT.replace(".ends ladder", "XC N1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends ladder")
    ports, devices = flatten(read_subckts(tapped), "ladder")
    assert len(series_merged(ports, devices)) == 4


CHAIN_GARBLED = [
    pytest.param(NESTED.replace("XHIGH M B VSS unit", "XHIGH M B unit"), "ladder calls unit with 2 nodes for its 3 ports",
                 id="wrong-node-count"),
    pytest.param(NESTED.replace(".subckt two P Q S", ".subckt unit P Q S").replace(".ends two", ".ends unit"),
                 "subcircuit unit is defined twice", id="defined-twice"),
    pytest.param(NESTED.replace("XLOW A M VSS two", "XLOW A M VSS two m=2"), "passes parameters to two",
                 id="call-with-parameters"),
    pytest.param(NESTED.replace("XR P Q S", "XR P Q S unit\nXS P Q S"), "calls itself", id="calls-itself"),
    pytest.param(NESTED + "X9 A B VSS unit\n", "expected a subcircuit ending in .ends", id="line-after-ends"),
    pytest.param(NESTED.replace("ladder", "other"), "no subcircuit ladder", id="no-top"),
    pytest.param("", "no subcircuit found", id="empty"),
]


@pytest.mark.parametrize("text, message", CHAIN_GARBLED)
def test_garbled_chain_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        chain_differences(text, FLAT, "ladder")
    with pytest.raises(NetlistError, match=message):
        chain_differences(FLAT, text, "ladder")
