"""Coupling check of an extracted MIM bank."""

import re
from pathlib import Path

import pytest

from wadtile.checks.coupling import (CouplingError, couplings, largest, main, nets_of, parse_netlist, read_netlist,
                                     wiring)

BANK = Path(__file__).parent / "cases" / "coupling_bank.spice"
LIMIT = 0.06


def bank(*lines, ports="RAMP CB0 CB1 VSS"):
    """A small bank netlist of the given element lines."""
    return "\n".join(["* small bank", f".subckt bank {ports}", *lines, ".ends", ""])


def run(path, victim="RAMP", aggressors="CB0,CB1", figure="slice_to_ramp_ff"):
    """Run the command line on path and return its exit code."""
    print(f"running the coupling check on {path}")
    return main([str(path), "--victim", victim, "--aggressors", aggressors, "--figure", figure])


def test_hand_made_bank(capsys):
    values = couplings(read_netlist(BANK), "RAMP", ["CB0", "CB1", "CB2"])
    assert values == {"CB0": 0.27572, "CB1": 0.36, "CB2": 0.0}
    assert list(values) == ["CB0", "CB1", "CB2"]
    assert largest(values) == ("CB1", 0.36)

    ports, owner = nets_of(read_netlist(BANK))
    assert ports == ("RAMP", "CB0", "CB1", "CB2", "VSS")
    assert owner["net_148_5_90_35"] == "RAMP"
    assert owner["a_3_7#"] == "CB0"
    assert owner["net_90_12_4_8"] == "CB1"
    assert owner["a_41_7#"] is None

    assert run(BANK, aggressors="CB0,CB1,CB2", figure="slice_to_ramp_ff_mim_bank") == 0
    out = capsys.readouterr().out
    assert "coupling: 5 ports, 12 capacitors" in out
    assert out.endswith("coupling_ff_CB0 = 0.27572\ncoupling_ff_CB1 = 0.36\ncoupling_ff_CB2 = 0\n"
                        "slice_to_ramp_ff_mim_bank = 0.36\n")


def test_wiring_of_one_net():
    netlist = parse_netlist(read_netlist(BANK))

    # add every capacitor with one end on RAMP's pieces, not Cw5 within RAMP
    assert wiring(netlist, "RAMP") == pytest.approx(0.22472 + 0.031 + 0.02 + 0.31 + 0.05 + 0.168253 + 0.02)
    assert wiring(netlist, "CB2") == pytest.approx(2.1)
    with pytest.raises(CouplingError, match="'CB9' is not a port"):
        wiring(netlist, "CB9")


@pytest.mark.parametrize("value, past", [("0.0601f", True), ("0.0599f", False)])
def test_just_past_limit(tmp_path, capsys, value, past):
    text = bank(f"C1 RAMP CB0 {value}", "C2 RAMP CB1 0.001f", "C3 CB0 VSS 1f")
    figure = float(value[:-1])
    worst = largest(couplings(text, "RAMP", ["CB0", "CB1"]))
    assert worst == ("CB0", figure)
    assert (worst[1] > LIMIT) is past

    path = tmp_path / "bank.spice"
    path.write_text(text)
    assert run(path) == 0
    assert capsys.readouterr().out.endswith(f"slice_to_ramp_ff = {value[:-1]}\n")


@pytest.mark.parametrize("first, second, greatest", [("0.05f", "0.02f", "CB0"), ("0.02f", "0.05f", "CB1")])
def test_largest_either_order(first, second, greatest):
    values = couplings(bank(f"C1 RAMP CB0 {first}", f"C2 CB1 RAMP {second}"), "RAMP", ["CB0", "CB1"])
    assert largest(values) == (greatest, 0.05)


def test_largest_on_ties_and_order():
    assert largest({"CB0": 0.01, "CB1": 0.03, "CB2": 0.02}) == ("CB1", 0.03)
    assert largest({"CB2": 0.02, "CB1": 0.03, "CB0": 0.01}) == ("CB1", 0.03)
    assert largest({"CB0": 0.03, "CB1": 0.03}) == ("CB0", 0.03)
    assert largest({"CB0": 0.0, "CB1": 0.0}) == ("CB0", 0.0)


def test_pieces_of_one_net():
    text = bank("R1 RAMP ramp_a 10", "R2 ramp_a ramp_b 10", "R3 CB0 slice_a 5",
                "C1 ramp_a slice_a 0.02f", "C2 ramp_b CB0 0.03f",
                "C3 ramp_a ramp_b 1f", "C4 RAMP ramp_b 1f",
                "C5 ramp_a VSS 2f", "C6 slice_a VSS 2f", "C7 CB1 VSS 2f")
    assert couplings(text, "RAMP", ["CB0", "CB1"]) == {"CB0": 0.05, "CB1": 0.0}


def test_without_resistors():
    text = bank("C1 RAMP CB0 0.04f", "C2 CB0 RAMP 0.01f", "C3 RAMP CB1 0.02f", "C4 RAMP VSS 3f")
    _, owner = nets_of(text)
    assert owner == {"RAMP": "RAMP", "CB0": "CB0", "CB1": "CB1", "VSS": "VSS"}
    assert couplings(text, "RAMP", ["CB0", "CB1"]) == {"CB0": 0.05, "CB1": 0.02}


@pytest.mark.parametrize("value", ["0.05f", "5e-5p", "0.05fF", "0.05FF", "5E-5P", "5e-17", "0.05F", "0.00005pF"])
def test_suffix_values(value):
    assert couplings(bank(f"C1 RAMP CB0 {value}", "C2 RAMP CB1 0f"), "RAMP", ["CB0", "CB1"])["CB0"] == 0.05


def test_other_suffixes():
    text = bank("C1 RAMP CB0 1e-3p", "C2 RAMP CB1 1e-21meg", "C3 RAMP VSS 1e-12mF", "R1 CB0 c 1.5k")
    assert couplings(text, "RAMP", ["CB0", "CB1", "VSS"]) == {"CB0": 1.0, "CB1": 1.0, "VSS": 1.0}


FAILURES = {
    "missing file": (None, "RAMP", "CB0", "no netlist at"),
    "empty file": ("", "RAMP", "CB0", "is empty"),
    "comment only": ("* only a comment\n", "RAMP", "CB0", "holds no .subckt"),
    "no ends": (".subckt bank RAMP CB0\nC1 RAMP CB0 1f\n", "RAMP", "CB0", "has no .ends"),
    "two subckt": (bank("C1 RAMP CB0 1f") + bank("C1 RAMP CB0 1f"), "RAMP", "CB0", "a second .subckt"),
    "value abc": (bank("C1 RAMP CB0 abc"), "RAMP", "CB0", "unreadable value 'abc'"),
    "one node": (bank("C1 RAMP 1f"), "RAMP", "CB0", "C1 needs two nodes and a value, read 2 fields"),
    "three nodes": (bank("C1 RAMP CB0 VSS 1f"), "RAMP", "CB0", "read 4 fields"),
    "resistor value": (bank("R1 RAMP a 1q", "C1 RAMP CB0 1f"), "RAMP", "CB0", "unreadable value '1q'"),
    "unknown parameter": (bank("C1 RAMP CB0 1f w=2"), "RAMP", "CB0", "parameter 'w=2'"),
    "inductor": (bank("L1 a b 1n", "C1 RAMP CB0 1f"), "RAMP", "CB0", "unparsed line 'L1 a b 1n'"),
    "garbage": (bank("garbage", "C1 RAMP CB0 1f"), "RAMP", "CB0", "unparsed line 'garbage'"),
    "outside subckt": ("C0 RAMP CB0 1f\n" + bank("C1 RAMP CB0 1f"), "RAMP", "CB0", "outside the .subckt"),
    "no capacitor": (bank("X1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4", "R1 RAMP a 1"),
                     "RAMP", "CB0", "holds no capacitor"),
    "victim not a port": (bank("C1 RAMP CB0 1f"), "RAMP2", "CB0", "'RAMP2' is not a port"),
    "aggressor not a port": (bank("C1 RAMP CB0 1f"), "RAMP", "CB0,CB9", "'CB9' is not a port"),
    "victim an aggressor": (bank("C1 RAMP CB0 1f"), "RAMP", "CB0,RAMP", "victim RAMP is among the aggressors"),
    "no aggressor": (bank("C1 RAMP CB0 1f"), "RAMP", "", "no aggressor given"),
    "aggressor twice": (bank("C1 RAMP CB0 1f"), "RAMP", "CB0,CB0", "aggressor CB0 given twice"),
    "short": (bank("R1 CB0 a 1", "R2 a CB1 1", "C1 RAMP CB0 1f"), "RAMP", "CB0", "ports CB0 and CB1"),
    "negative capacitor": (bank("C1 RAMP CB0 -0.01f"), "RAMP", "CB0", "negative capacitor"),
    "net without capacitor": (bank("C1 RAMP CB0 1f"), "RAMP", "CB0,CB1", "net CB1 touches no capacitor"),
}


@pytest.mark.parametrize("text, victim, aggressors, message", FAILURES.values(), ids=FAILURES.keys())
def test_failures(tmp_path, capsys, text, victim, aggressors, message):
    path = tmp_path / "bank.spice"
    if text is not None:
        path.write_text(text)
    names = aggressors.split(",") if aggressors else []
    with pytest.raises(CouplingError, match=re.escape(message)):
        couplings(read_netlist(path), victim, names)

    assert run(path, victim, aggressors) == 1
    captured = capsys.readouterr()
    assert "coupling: error: " in captured.err
    assert message in captured.err
    assert " = " not in captured.out


def test_empty_path(capsys):
    with pytest.raises(CouplingError, match="the path is empty"):
        read_netlist("")
    assert run("") == 1
    assert "the path is empty" in capsys.readouterr().err
