"""V2I bench post script"""

# Runs benches/v2i_post.py on raw files written here in ngspice's binary
# format, with the expected currents of tests/cases/v2i_currents.csv. No
# simulation runs.

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "v2i_post.py"
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "v2i_currents.csv"
SCHEMATIC = CASES / "v2i_schematic_cells.spice"
EXTRACTED = CASES / "v2i_extracted_cells.spice"

SPEC = importlib.util.spec_from_file_location("v2i_post", SCRIPT)
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

DC = 80e-6
TONE = 2 * math.pi * 125e6
FIGURE = re.compile(r"([a-z_]+) = (\S+)")
NAMES = ["current_ua", "ripple_pct", "settling_us", "current_error_pct", "current_ratio"]


def write_raw(path, time, current, name="source_current", flags="real", points=None, cut=0):
    """A raw file with the header and float64 records that ngspice's binary write gives."""
    header = "\n".join([
        "Title: v2i post stand-in",
        "Date: not recorded",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        "No. Variables: 2",
        f"No. Points: {len(time) if points is None else points}",
        "Variables:",
        "\t0\ttime\ttime",
        f"\t1\t{name}\tcurrent",
        "Binary:",
        "",
    ])
    body = np.column_stack([time, current]).astype("<f8").tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def grid(end, seed=1, edges=()):
    """A time grid from 0 to end with steps drawn between 5 ps and 60 ps, holding every edge."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, int(end / 32.5e-12) + 1000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.unique(np.concatenate([time[time < end], [end], edges]))


def environment(folder, corner="tt_hot", netlist=SCHEMATIC):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_NETLIST": str(netlist)}


def run(folder, time, current, corner="tt_hot", netlist=SCHEMATIC, table=TABLE):
    """The figures and comment lines the script prints for one raw file."""
    write_raw(folder / "v2i.raw", time, current)
    lines = post.report(environment(folder, corner, netlist), table)
    values = {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, lines) if match}
    notes = [line for line in lines if line.startswith("# ")]
    assert len(values) + len(notes) == len(lines)
    assert list(values) == NAMES
    return values, notes


@pytest.mark.parametrize("planted", [1.0, 0.05])
def test_ripple_on_nonuniform_grid(tmp_path, planted):
    time = grid(512e-9)
    amplitude = planted / 100 * DC
    current = DC + amplitude * (np.sin(TONE * time + 0.7) + 0.3 * np.sin(2 * TONE * time) + 0.5 * np.sin(TONE / 2 * time))
    values, _ = run(tmp_path, time, current)
    print(f"ripple: planted {planted} %, found {values['ripple_pct']:.5f} % on {len(time)} points")
    assert values["ripple_pct"] == pytest.approx(planted, rel=0.01)
    assert values["current_ua"] == pytest.approx(DC * 1e6, rel=1e-5)


# (offset before the step, step, offset before 200 ns, settling in us)
STEPS = [
    pytest.param(0.0011, 400e-9, 0.0, 0.400, id="past-band-above"),
    pytest.param(-0.0011, 400e-9, 0.0, 0.400, id="past-band-below"),
    pytest.param(0.0009, 400e-9, 0.05, 0.200, id="inside-band-above"),
    pytest.param(-0.0009, 400e-9, -0.05, 0.200, id="inside-band-below"),
    pytest.param(0.0021, 404e-9, 0.0, 0.408, id="half-window-past"),
    pytest.param(0.0019, 404e-9, 0.0, 0.400, id="half-window-inside"),
]


@pytest.mark.parametrize("offset, step, early, settling", STEPS)
def test_settling_window_edge(tmp_path, offset, step, early, settling):
    time = grid(1e-6, edges=[step - 1e-15, step, 200e-9 - 1e-15, 200e-9])
    current = DC * (1 + offset * (time < step) + early * (time < 200e-9))
    values, notes = run(tmp_path, time, current)
    print(f"settling: {offset * 100:+.2f} % until {step * 1e9:g} ns, found {values['settling_us']:g} us")
    assert values["settling_us"] == pytest.approx(settling, abs=1e-9)
    assert not any("not settled" in note for note in notes)


def test_settling_of_exponential(tmp_path):
    tau, width = 100e-9, 8e-9
    time = grid(2e-6)
    values, _ = run(tmp_path, time, DC * (1 - np.exp(-time / tau)))

    # The window starting at a averages exp(-t / tau) to exp(-a / tau) (tau / width) (1 - exp(-width / tau)).
    start = tau * math.log(tau / width * (1 - math.exp(-width / tau)) / 1e-3)
    windowed = (math.floor(start / width) + 1) * width * 1e6
    hand = tau * math.log(1000) * 1e6
    print(f"settling: exponential with tau 100 ns, found {values['settling_us']:g} us,"
          f" window averages give {windowed:g} us, tau ln(1000) is {hand:.4f} us")
    assert values["settling_us"] == pytest.approx(windowed, abs=1e-9)
    assert abs(values["settling_us"] - hand) < width * 1e6


@pytest.mark.parametrize("change, settled", [(6e-4, False), (-6e-4, False), (4e-4, True), (-4e-4, True)])
def test_drift_between_last_windows(tmp_path, change, settled):
    end = 1e-6
    time = grid(end)
    slope = change / (64e-9 + change * 32e-9)
    values, notes = run(tmp_path, time, DC * (1 + slope * (time - end)))
    print(f"drift: {change * 100:+.2f} % between the last windows, settling_us {values['settling_us']:g}")
    flagged = [note for note in notes if note.startswith("# not settled")]
    assert post.drift(time, DC * (1 + slope * (time - end))) == pytest.approx(change, rel=1e-6)
    if settled:
        assert not flagged and values["settling_us"] < end * 1e6
    else:
        assert len(flagged) == 1 and values["settling_us"] == pytest.approx(end * 1e6)


def test_capacitor_lines():
    assert post.capacitor_lines(SCHEMATIC) == 0
    assert post.capacitor_lines(EXTRACTED) == 1


# (corner, netlist, column, expected, drawn)
COLUMNS = [
    pytest.param("tt_hot", SCHEMATIC, "schematic_ua", 79.0, 80.0, id="tt_hot-schematic"),
    pytest.param("tt_hot", EXTRACTED, "extracted_ua", 78.0, 80.0, id="tt_hot-extracted"),
    pytest.param("ss_cold", SCHEMATIC, "schematic_ua", 76.0, 70.0, id="ss_cold-schematic"),
    pytest.param("ss_cold", EXTRACTED, "extracted_ua", 81.0, 70.0, id="ss_cold-extracted"),
]


@pytest.mark.parametrize("order", ["as-written", "reversed"])
@pytest.mark.parametrize("corner, netlist, column, expected, drawn", COLUMNS)
def test_current_error_column(tmp_path, corner, netlist, column, expected, drawn, order):
    table = TABLE
    if order == "reversed":
        lines = TABLE.read_text().splitlines()
        table = tmp_path / "v2i_currents.csv"
        table.write_text("\n".join(lines[:4] + lines[4:][::-1]) + "\n")
    time = grid(256e-9)
    values, notes = run(tmp_path, time, np.full(len(time), DC), corner, netlist, table)
    print(f"error: {corner} on {netlist.name}, rows {order}, {values['current_error_pct']:.4f} % against {column}")
    assert values["current_error_pct"] == pytest.approx(100 * (80.0 / expected - 1), rel=1e-5)
    assert values["current_ratio"] == pytest.approx(80.0 / drawn, rel=1e-5)
    assert any(f"column {column}" in note for note in notes)


def test_ngspice_current_spelling(tmp_path):
    time = grid(256e-9)
    write_raw(tmp_path / "v2i.raw", time, np.full(len(time), DC), name="i(source_current)")
    lines = post.report(environment(tmp_path), TABLE)
    print(f"spelling: i(source_current) read, {lines[-5]}")
    assert lines[-5] == "current_ua = 80"


def test_shortest_run(tmp_path):
    time = grid(128e-9)
    values, _ = run(tmp_path, time, np.full(len(time), DC))
    print(f"shortest run: 128 ns gives current_ua {values['current_ua']:g}")
    assert values["current_ua"] == pytest.approx(80.0)


def garble_table(text):
    def change(folder):
        path = folder / "v2i_currents.csv"
        path.write_text(text)
        return path
    return change


HEADER = "# made up\ncorner,drawn_ua,schematic_ua,extracted_ua\n"

# (what to change, words of the message)
REFUSALS = [
    pytest.param(dict(raw=None), "v2i.raw is missing", id="raw-missing"),
    pytest.param(dict(raw=dict(name="other_current")), "has no vectors time and source_current", id="raw-no-current"),
    pytest.param(dict(raw=dict(cut=8)), "truncated or garbled", id="raw-truncated"),
    pytest.param(dict(raw=dict(points=None, more=1)), "truncated or garbled", id="raw-points-past-data"),
    pytest.param(dict(raw=dict(points=None, more=-1)), "truncated or garbled", id="raw-data-past-points"),
    pytest.param(dict(raw=dict(flags="complex")), "only real data", id="raw-complex"),
    pytest.param(dict(raw_bytes=b"Title: x\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"), "no 'Binary:' line",
                 id="raw-no-binary"),
    pytest.param(dict(raw_bytes=b"Title: x\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n"), "ASCII raw file",
                 id="raw-ascii"),
    pytest.param(dict(raw_bytes=b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1x\nVariables:\n"
                      b"\t0\ttime\ttime\n\t1\tsource_current\tcurrent\nBinary:\n"), "not a whole number",
                 id="raw-points-garbled"),
    pytest.param(dict(end=127.9e-9), "shorter than the 128 ns", id="run-short"),
    pytest.param(dict(time=lambda time: time + 1e-9), "not 0", id="run-late-start"),
    pytest.param(dict(time=lambda time: np.concatenate([time[:9], time[10:11], time[9:10], time[11:]])),
                 "time goes backwards", id="run-backwards"),
    pytest.param(dict(current=lambda time: np.where(time > 100e-9, np.nan, DC)), "not finite", id="current-nan"),
    pytest.param(dict(current=lambda time: 0 * time), "not positive", id="current-zero"),
    pytest.param(dict(current=lambda time: -DC + 0 * time), "not positive", id="current-negative"),
    pytest.param(dict(env=dict(SIGNOFF_CORNER="ff_hot")), "corner ff_hot has no row", id="corner-unknown"),
    pytest.param(dict(env=dict(SIGNOFF_DIR=None)), "lacks SIGNOFF_DIR", id="dir-unset"),
    pytest.param(dict(env=dict(SIGNOFF_CORNER=None)), "lacks SIGNOFF_CORNER", id="corner-unset"),
    pytest.param(dict(env=dict(SIGNOFF_NETLIST=None)), "lacks SIGNOFF_NETLIST", id="netlist-unset"),
    pytest.param(dict(env=dict(SIGNOFF_NETLIST="nowhere/cells.spice")), "netlist nowhere/cells.spice is missing",
                 id="netlist-missing"),
    pytest.param(dict(table=lambda folder: folder / "none.csv"), "none.csv is missing", id="table-missing"),
    pytest.param(dict(table=garble_table("corner,drawn,schematic,extracted\ntt_hot,80,79,78\n")), "is not 'corner,",
                 id="table-header"),
    pytest.param(dict(table=garble_table(HEADER)), "corner tt_hot has no row", id="table-no-rows"),
    pytest.param(dict(table=garble_table(HEADER + "tt_hot,80.0,seventy,78.0\n")), "three positive currents",
                 id="row-text"),
    pytest.param(dict(table=garble_table(HEADER + "tt_hot,80.0,79.0\n")), "three positive currents", id="row-short"),
    pytest.param(dict(table=garble_table(HEADER + "tt_hot,80.0,0,78.0\n")), "three positive currents", id="row-zero"),
    pytest.param(dict(table=garble_table(HEADER + "tt_hot,80,79,78\ntt_hot,80,79,78\n")), "two rows", id="row-twice"),
]


@pytest.mark.parametrize("change, message", REFUSALS)
def test_refusal(tmp_path, capsys, change, message):
    time = change.get("time", lambda time: time)(grid(change.get("end", 256e-9)))
    current = change.get("current", lambda time: np.full(len(time), DC))(time)
    raw = change.get("raw", {})
    if "raw_bytes" in change:
        (tmp_path / "v2i.raw").write_bytes(change["raw_bytes"])
    elif raw is not None:
        raw = dict(raw)
        if "more" in raw:
            raw["points"] = len(time) + raw.pop("more")
        write_raw(tmp_path / "v2i.raw", time, current, **raw)
    table = change.get("table", lambda folder: TABLE)(tmp_path)
    environ = environment(tmp_path)
    for name, value in change.get("env", {}).items():
        if value is None:
            del environ[name]
        else:
            environ[name] = value

    code = post.main([str(table)], environ)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"\nrefusal: exit {code}, {printed.err.strip()}")
    assert code == 1
    assert message in printed.err
    assert printed.out == ""


def test_script_as_signoff_runs_it(tmp_path):
    time = grid(256e-9)
    write_raw(tmp_path / "v2i.raw", time, np.full(len(time), DC))
    environ = {**os.environ, **environment(tmp_path)}
    done = subprocess.run([sys.executable, str(SCRIPT), str(TABLE)], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    print(f"script: exit {done.returncode}\n{done.stdout}")
    assert done.returncode == 0 and done.stderr == ""
    lines = done.stdout.splitlines()
    assert [match[1] for match in map(FIGURE.fullmatch, lines) if match] == NAMES
    assert all(FIGURE.fullmatch(line) or line.startswith("# ") for line in lines)

    del environ["SIGNOFF_DIR"]
    done = subprocess.run([sys.executable, str(SCRIPT), str(TABLE)], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    print(f"script without SIGNOFF_DIR: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr and done.stdout == ""
