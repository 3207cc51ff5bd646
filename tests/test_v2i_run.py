"""V2I bench runner"""

# Runs the steps of benches/v2i_run.py on decks and files written in a
# temporary folder. Only the simulate cases run ngspice, on decks of two
# elements that it rejects or finishes at once.

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "v2i_run.py"

SPEC = importlib.util.spec_from_file_location("v2i_run", SCRIPT)
runner = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(runner)

TITLE = "V2I runner stand-in"
BODY = ["* a comment", "R1 a 0 1k", ".end"]
TWO_ELEMENTS = "V1 a 0 1\nR1 a 0 1k\n"


def inputs(folder, deck="\n".join([TITLE, *BODY]) + "\n"):
    """A deck, a header and a netlist in folder, and the environment that signoff would set for them."""
    (folder / "deck.sp").write_text(deck)
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* netlist\n")
    (folder / "run").mkdir()
    environ = {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_CORNER": "tt_hot",
               "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_HEADER": str(folder / "header.spice")}
    return folder / "deck.sp", environ


def test_compose_order(tmp_path):
    deck, environ = inputs(tmp_path)
    text = runner.compose(deck, environ)
    print(f"compose:\n{text}")
    assert text.splitlines() == [TITLE, f".include {environ['SIGNOFF_HEADER']}",
                                 f".include {environ['SIGNOFF_NETLIST']}", *BODY]
    assert text.endswith(".end\n")


def remove(name):
    def change(deck, environ):
        Path(environ[name]).unlink()
    return change


def empty(deck, environ):
    deck.write_text("")


# (what to change, words of the message)
COMPOSE_FAILURES = [
    pytest.param(lambda deck, environ: deck.unlink(), "no deck at", id="deck-missing"),
    pytest.param(empty, "is empty", id="deck-empty"),
    pytest.param(remove("SIGNOFF_HEADER"), "SIGNOFF_HEADER names", id="header-missing"),
    pytest.param(remove("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST names", id="netlist-missing"),
]


@pytest.mark.parametrize("change, message", COMPOSE_FAILURES)
def test_compose_failure(tmp_path, change, message):
    deck, environ = inputs(tmp_path)
    change(deck, environ)
    with pytest.raises(runner.Failed) as failure:
        runner.compose(deck, environ)
    print(f"compose failed: {failure.value}")
    assert message in str(failure.value)


def test_operating_point_copied(tmp_path):
    (tmp_path / "points").mkdir()
    (tmp_path / "points" / "ss_cold.spice").write_text(".param ic_v2i_gate = 0.9\n")
    (tmp_path / "run").mkdir()
    copied = runner.operating_point(".include operating_point.spice\n", "ss_cold", tmp_path / "run",
                                    source=tmp_path / "points")
    print(f"operating point: {copied} copied")
    assert copied == tmp_path / "points" / "ss_cold.spice"
    assert (tmp_path / "run" / "operating_point.spice").read_text() == ".param ic_v2i_gate = 0.9\n"


def test_operating_point_not_included(tmp_path):
    copied = runner.operating_point("* from power-up\n.end\n", "ss_cold", tmp_path, source=tmp_path)
    print(f"operating point: {copied} for a deck that includes none")
    assert copied is None
    assert not (tmp_path / "operating_point.spice").exists()


def test_operating_point_missing_corner(tmp_path):
    (tmp_path / "tt_hot.spice").write_text("* tt_hot\n")
    with pytest.raises(runner.Failed) as failure:
        runner.operating_point(".include operating_point.spice\n", "ss_cold", tmp_path, source=tmp_path)
    print(f"operating point failed: {failure.value}")
    assert "corner ss_cold has none" in str(failure.value)


# (arguments, environment variable to leave out, words of the message)
MAIN_FAILURES = [
    pytest.param([], None, "give one deck", id="no-deck"),
    pytest.param(["deck.sp", "deck.sp"], None, "give one deck", id="two-decks"),
    pytest.param(["deck.sp"], "SIGNOFF_DIR", "lacks SIGNOFF_DIR", id="dir-unset"),
    pytest.param(["deck.sp"], "SIGNOFF_CORNER", "lacks SIGNOFF_CORNER", id="corner-unset"),
    pytest.param(["deck.sp"], "SIGNOFF_NETLIST", "lacks SIGNOFF_NETLIST", id="netlist-unset"),
    pytest.param(["deck.sp"], "SIGNOFF_HEADER", "lacks SIGNOFF_HEADER", id="header-unset"),
    pytest.param(["nowhere.sp"], None, "no deck at", id="deck-missing"),
]


@pytest.mark.parametrize("argv, unset, message", MAIN_FAILURES)
def test_main_failure(tmp_path, capsys, argv, unset, message):
    _, environ = inputs(tmp_path)
    environ.pop(unset, None)
    code = runner.main([str(tmp_path / name) for name in argv], environ)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"\nmain: exit {code}, {printed.err.strip()}")
    assert code == 1
    assert printed.err.startswith("v2i_run: ") and message in printed.err
    assert printed.out == ""
    assert not (tmp_path / "run" / "run.sp").exists()


def test_main_corner_without_operating_point(tmp_path, capsys):
    deck, environ = inputs(tmp_path, f"{TITLE}\n.include operating_point.spice\n.end\n")
    environ["SIGNOFF_CORNER"] = "no_such_corner"
    code = runner.main([str(deck)], environ)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"\nmain: exit {code}, {printed.err.strip()}")
    assert code == 1 and "corner no_such_corner has none" in printed.err


# (run.sp, words of the message, or None where the run must pass)
RUNS = [
    pytest.param(f"{TITLE}\n.include nowhere.spice\n.end\n", "ngspice ended with code 1", id="include-missing"),
    pytest.param(f"{TITLE}\n{TWO_ELEMENTS}.control\ntran 1n 2n\nwrite v2i.raw v(nowhere)\n.endc\n.end\n",
                 "ngspice ended with code 0: Error during 'write'", id="write-fails"),
    pytest.param(f"{TITLE}\n{TWO_ELEMENTS}.control\ntran 1n 2n\n.endc\n.end\n", "wrote no v2i.raw", id="no-raw"),
    pytest.param(f"{TITLE}\n{TWO_ELEMENTS}.control\ntran 1n 2n\nwrite v2i.raw v(a)\n.endc\n.end\n", None,
                 id="clean"),
]


@pytest.mark.parametrize("deck, message", RUNS)
def test_simulate(tmp_path, deck, message):
    assert shutil.which("ngspice"), "ngspice is not on PATH, and these cases need it"
    (tmp_path / "run.sp").write_text(deck)
    if message is None:
        runner.simulate(tmp_path)
        print(f"simulate: clean run, {(tmp_path / 'v2i.raw').stat().st_size} bytes of raw file")
        assert (tmp_path / "v2i.raw").is_file()
    else:
        with pytest.raises(runner.Failed) as failure:
            runner.simulate(tmp_path)
        print(f"simulate failed: {failure.value}")
        assert message in str(failure.value)
    assert (tmp_path / ".spiceinit").read_text() == runner.SPICEINIT
    assert (tmp_path / "ngspice.log").is_file()
