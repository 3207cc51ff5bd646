"""Device-by-device netlist comparison."""

import pytest

from wadtile.checks.netlists import NetlistError, differences, read_subckt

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
