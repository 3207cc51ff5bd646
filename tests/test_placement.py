"""Placement description refusals."""

import re

import pytest

from wadtile.placement import Placement, PlacementError

MIRROR_NETS = {"A": {"D": "GATE", "G": "GATE", "S": "VSS"}, "B": {"D": "OUT", "G": "GATE", "S": "VSS"}}
GOOD = dict(name="pair", rows=("DABABD",), leaf="nfet_w2_l1_f2_c2", nets=MIRROR_NETS, supply="VSS", ring="ptap")

REFUSALS = [
    pytest.param(dict(rows=()), "placement pair: the grid is empty", id="empty-grid"),
    pytest.param(dict(rows=("", "")), "placement pair: the grid is empty", id="empty-rows"),
    pytest.param(dict(rows=("DABBAD", "DBAAB")), "rows are ragged, with lengths 5, 6", id="ragged-short-last"),
    pytest.param(dict(rows=("DBAAB", "DABBAD")), "rows are ragged, with lengths 5, 6", id="ragged-short-first"),
    pytest.param(dict(rows=("DAxBD",)), "unknown letter 'x' in row 1", id="unknown-letter-lower"),
    pytest.param(dict(rows=("DABBD", "DA?BD")), "unknown letter '?' in row 2", id="unknown-letter-sign"),
    pytest.param(dict(nets={**MIRROR_NETS, "C": {"D": "X", "G": "Y", "S": "Z"}}),
                 "nets name group 'C', an unknown letter that the grid does not hold", id="unknown-letter-in-nets"),
    pytest.param(dict(nets={"A": MIRROR_NETS["A"]}), "group B has no net", id="group-without-nets"),
    pytest.param(dict(nets={**MIRROR_NETS, "B": {}}), "group B has no net", id="group-with-empty-nets"),
    pytest.param(dict(nets={**MIRROR_NETS, "B": {"D": "OUT", "G": "GATE"}}),
                 "group B has no net on terminal S", id="group-without-source"),
    pytest.param(dict(nets={**MIRROR_NETS, "B": {"D": "OUT", "G": "", "S": "VSS"}}),
                 "group B has no net on terminal G", id="group-with-blank-gate"),
    pytest.param(dict(nets={**MIRROR_NETS, "D": {"D": "VSS", "G": "VSS", "S": "VSS"}}),
                 "nets are given for the dummy letter D", id="net-on-dummy"),
    pytest.param(dict(nets={**MIRROR_NETS, "B": {**MIRROR_NETS["B"], "B": "VSS"}}),
                 "group B names terminal 'B', which the leaf does not have", id="unknown-terminal"),
    pytest.param(dict(leaf="nfet_w3_l1_f2_c2"), "leaf 'nfet_w3_l1_f2_c2' does not exist", id="leaf-missing"),
    pytest.param(dict(leaf="mim_w5p4_l5p4"), "leaf 'mim_w5p4_l5p4' is not a MOS finger", id="leaf-not-mos"),
    pytest.param(dict(ring="ntap"), "a ntap ring cannot tie the body of nfet units; use ptap", id="ring-wrong-kind"),
    pytest.param(dict(rows=("DDDD",), nets={}), "the grid holds dummies only", id="dummies-only"),
    pytest.param(dict(supply="V SS"), "net name 'V SS' is not a SPICE node name", id="supply-with-space"),
]


@pytest.mark.parametrize("change, message", REFUSALS)
def test_refused(change, message):
    with pytest.raises(PlacementError, match=re.escape(message)):
        Placement(**{**GOOD, **change})


def test_good_description():
    placement = Placement(**GOOD)
    assert placement.groups == ["A", "B"]
    assert placement.matched
    assert (placement.count("A"), placement.count("B"), placement.count("D")) == (2, 2, 2)
    assert placement.ports == ("GATE", "OUT", "VSS")
    assert placement.net("D", "G") == "VSS"


@pytest.mark.parametrize("ring", [None, "ptap"])
def test_matched_comes_from_the_pattern(ring):
    assert Placement(**{**GOOD, "ring": ring}).matched
    single = Placement(**{**GOOD, "rows": ("DAAAAD",), "nets": {"A": MIRROR_NETS["A"]}, "ring": ring})
    assert not single.matched
