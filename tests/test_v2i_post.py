"""V2I bench post script"""

# Runs benches/v2i_post.py on raw files written here in ngspice's binary
# format, with the expected currents of tests/cases/v2i_currents.csv and the
# limits of signoff/v2i.toml. No simulation runs.

import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "v2i_post.py"
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "v2i_currents.csv"
SCHEMATIC = CASES / "v2i_schematic_cells.spice"
EXTRACTED = CASES / "v2i_extracted_cells.spice"
ROWS = {spec["figure"]: spec for spec in tomllib.loads((ROOT / "signoff" / "v2i.toml").read_text())["spec"]}

SPEC = importlib.util.spec_from_file_location("v2i_post", SCRIPT)
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

DC = 80e-6
COUNTER = 20e-6
OWN = 300e-6
VBIAS = 0.8
PLATES = [f"v(xdut.cb{index})" for index in range(8)]
TONE = 2 * math.pi * 125e6
FIGURE = re.compile(r"([a-z_]+) = (\S+)")
NAMES = ["current_ua", "ripple_pct", "settling_us", "current_error_pct", "current_ratio", "vfb_error_mv",
         "counter_supply_ua", "supply_ua"]


def vectors(time, current=None):
    """The deck's vectors in order: the source current, flat supply currents, VBIAS and every plate at VBIAS."""
    flat = np.ones(len(time))
    found = {
        "source_current": DC * flat if current is None else current,
        "counter_current": COUNTER * flat,
        "own_current": OWN * flat,
        "v(vbias)": VBIAS * flat,
    }
    found.update({plate: VBIAS * flat for plate in PLATES})
    return found


def write_raw(path, time, found, flags="real", points=None, cut=0):
    """A raw file with the header and float64 records that ngspice's binary write gives."""
    header = "\n".join([
        "Title: v2i post stand-in",
        "Date: not recorded",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(found) + 1}",
        f"No. Points: {len(time) if points is None else points}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{index}\t{name}\t{'current' if 'current' in name else 'voltage'}"
          for index, name in enumerate(found, start=1)),
        "Binary:",
        "",
    ])
    body = np.column_stack([time, *found.values()]).astype("<f8").tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def grid(end, seed=1, edges=()):
    """A time grid from 0 to end with steps drawn between 5 ps and 60 ps, holding every edge."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, int(end / 32.5e-12) + 1000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.unique(np.concatenate([time[time < end], [end], edges]))


# a plate's charge: a 2 ns rise from 0, 3 ns at its level and a 0.5 ns discharge
PULSE = np.array([0, 2e-9, 5e-9, 5.5e-9])


def pulse(time, start, level):
    """A plate at 0 V but for one charge up to level from start."""
    return np.interp(time, start + PULSE, [0, level, level, 0])


def pulse_edges(*starts):
    """The grid edges of pulses from each of starts, so that every pulse's level is sampled."""
    return np.concatenate([start + PULSE for start in starts])


def environment(folder, corner="tt_hot", netlist=SCHEMATIC):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_NETLIST": str(netlist)}


def run(folder, time, found, corner="tt_hot", netlist=SCHEMATIC, table=TABLE):
    """The figures and comment lines the script prints for one raw file."""
    write_raw(folder / "v2i.raw", time, found)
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
    values, _ = run(tmp_path, time, vectors(time, current))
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
    values, notes = run(tmp_path, time, vectors(time, current))
    print(f"settling: {offset * 100:+.2f} % until {step * 1e9:g} ns, found {values['settling_us']:g} us")
    assert values["settling_us"] == pytest.approx(settling, abs=1e-9)
    assert not any("not settled" in note for note in notes)


def test_settling_of_exponential(tmp_path):
    tau, width = 100e-9, 8e-9
    time = grid(2e-6)
    values, _ = run(tmp_path, time, vectors(time, DC * (1 - np.exp(-time / tau))))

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
    values, notes = run(tmp_path, time, vectors(time, DC * (1 + slope * (time - end))))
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
    values, notes = run(tmp_path, time, vectors(time), corner, netlist, table)
    print(f"error: {corner} on {netlist.name}, rows {order}, {values['current_error_pct']:.4f} % against {column}")
    assert values["current_error_pct"] == pytest.approx(100 * (80.0 / expected - 1), rel=1e-5)
    assert values["current_ratio"] == pytest.approx(80.0 / drawn, rel=1e-5)
    assert any(f"column {column}" in note for note in notes)


# (vector, figure, value in A)
SPELLINGS = [
    pytest.param("source_current", "current_ua", DC, id="source"),
    pytest.param("counter_current", "counter_supply_ua", COUNTER, id="counter"),
    pytest.param("own_current", "supply_ua", OWN, id="own"),
]


@pytest.mark.parametrize("name, figure, value", SPELLINGS)
def test_ngspice_current_spelling(tmp_path, name, figure, value):
    time = grid(256e-9)
    found = {f"i({key})" if key == name else key: values for key, values in vectors(time).items()}
    values, _ = run(tmp_path, time, found)
    print(f"spelling: i({name}) read, {figure} = {values[figure]:g}")
    assert values[figure] == pytest.approx(value * 1e6, rel=1e-9)


def test_vfb_error_by_hand(tmp_path):
    offsets_mv = [1.5, -0.5, 3.0, -2.0, 0.25, 4.0, -1.0, 2.75]
    starts = [193e-9 + 8e-9 * index for index in range(8)]
    time = grid(256e-9, edges=pulse_edges(*starts))

    # lift each plate in its own 8 ns slot of the last window
    found = vectors(time)
    for plate, start, offset in zip(PLATES, starts, offsets_mv):
        found[plate] = pulse(time, start, VBIAS + offset * 1e-3)

    # hold VBIAS 100 mV low before 100 ns, so that only the last window's mean is right
    found["v(vbias)"] = np.where(time < 100e-9, VBIAS - 0.1, VBIAS)

    values, notes = run(tmp_path, time, found)
    hand = sum(offsets_mv) / 8
    print(f"vfb error: plates {offsets_mv} mV above VBIAS, found {values['vfb_error_mv']:g} mV, hand {hand:g} mV")
    assert values["vfb_error_mv"] == pytest.approx(hand, abs=1e-6)
    levels = " ".join(f"{offset:+.3f}" for offset in offsets_mv)
    assert f"# plate levels at the end of their charge, mV above VBIAS: {levels}" in notes


@pytest.mark.parametrize("order", ["higher-first", "higher-last"])
def test_plate_level_is_highest_in_window(tmp_path, order):
    end = 256e-9
    start = end - post.WINDOW_S
    levels_mv = [0.8, 0.2] if order == "higher-first" else [0.2, 0.8]
    early = start - 5.6e-9
    time = grid(end, edges=pulse_edges(early, start + 10e-9, start + 40e-9))

    # charge 10 mV over VBIAS until 100 ps before the window, then twice inside it
    plate = pulse(time, early, VBIAS + 10e-3)
    for offset, level in zip([10e-9, 40e-9], levels_mv):
        plate = np.maximum(plate, pulse(time, start + offset, VBIAS + level * 1e-3))

    found = vectors(time)
    found[PLATES[5]] = plate
    values, _ = run(tmp_path, time, found)
    levels = post.plate_levels(time, [plate], start, end)
    print(f"plate peaks: {order}, level {(levels[0] - VBIAS) * 1e3:.4f} mV, vfb_error_mv {values['vfb_error_mv']:g}")
    assert levels[0] == pytest.approx(VBIAS + 0.8e-3, abs=1e-12)
    assert values["vfb_error_mv"] == pytest.approx(0.8 / 8, abs=1e-6)


def test_supply_means_over_last_window(tmp_path):
    time = grid(256e-9)
    found = vectors(time)
    found["counter_current"] = np.where(time < 150e-9, 45e-6, 25e-6)
    found["own_current"] = np.where(time < 150e-9, 500e-6, 400e-6)
    values, _ = run(tmp_path, time, found)
    print(f"supplies: counter {values['counter_supply_ua']:g} uA, own {values['supply_ua']:g} uA")
    assert values["counter_supply_ua"] == pytest.approx(25.0, rel=1e-9)
    assert values["supply_ua"] == pytest.approx(400.0, rel=1e-9)


def plates_at(offset_mv):
    def change(time, found):
        for plate in PLATES:
            found[plate] = found[plate] + offset_mv * 1e-3
        return found
    return change


def counter_at(current_ua):
    def change(time, found):
        found["counter_current"] = np.full(len(time), current_ua * 1e-6)
        return found
    return change


# (figure, its value, how to make it, whether the row passes it)
LIMITS = [
    pytest.param("vfb_error_mv", 0.41, plates_at(0.41), False, id="vfb-above"),
    pytest.param("vfb_error_mv", -0.41, plates_at(-0.41), False, id="vfb-below"),
    pytest.param("vfb_error_mv", 0.39, plates_at(0.39), True, id="vfb-inside-above"),
    pytest.param("vfb_error_mv", -0.39, plates_at(-0.39), True, id="vfb-inside-below"),
    pytest.param("counter_supply_ua", 30.1, counter_at(30.1), False, id="counter-above"),
    pytest.param("counter_supply_ua", 29.9, counter_at(29.9), True, id="counter-inside"),
]


@pytest.mark.parametrize("figure, value, change, passes", LIMITS)
def test_figure_against_row_limit(tmp_path, figure, value, change, passes):
    time = grid(256e-9)
    values, _ = run(tmp_path, time, change(time, vectors(time)))
    row = ROWS[f"v2i.{figure}"]
    low, high = row.get("min", -math.inf), row.get("max", math.inf)
    print(f"limit: {figure} = {values[figure]:g} against row {row['name']}, {low:g} to {high:g} {row['unit']}")
    assert values[figure] == pytest.approx(value, abs=1e-6)
    assert (low <= values[figure] <= high) == passes


def test_shortest_run(tmp_path):
    time = grid(128e-9)
    values, _ = run(tmp_path, time, vectors(time))
    print(f"shortest run: 128 ns gives current_ua {values['current_ua']:g}")
    assert values["current_ua"] == pytest.approx(80.0)


def without(name):
    def change(time, found):
        del found[name]
        return found
    return change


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
    pytest.param(dict(found=without("source_current")), "lacks the vectors source_current (", id="raw-no-current"),
    pytest.param(dict(found=without("counter_current")), "lacks the vectors counter_current (", id="raw-no-counter"),
    pytest.param(dict(found=without("v(xdut.cb3)")), "lacks the vectors v(xdut.cb3) (", id="raw-no-plate"),
    pytest.param(dict(raw_bytes=b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                      b"\t0\tsource_current\tcurrent\nBinary:\n" + bytes(8)), "has no vector time", id="raw-no-time"),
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
    pytest.param(dict(found=plates_at(np.inf)), "not finite", id="plate-infinite"),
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
    found = change.get("found", lambda time, found: found)(time, vectors(time, current))
    raw = change.get("raw", {})
    if "raw_bytes" in change:
        (tmp_path / "v2i.raw").write_bytes(change["raw_bytes"])
    elif raw is not None:
        raw = dict(raw)
        if "more" in raw:
            raw["points"] = len(time) + raw.pop("more")
        write_raw(tmp_path / "v2i.raw", time, found, **raw)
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
    write_raw(tmp_path / "v2i.raw", time, vectors(time))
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
