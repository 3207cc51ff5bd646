"""V2I slice phases against the decoder's table."""

import csv
import importlib.util
import itertools
import os
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tests" / "cases" / "v2i_slice_phases.csv"
V2I = ROOT / "designs" / "interpolator" / "v2i.spice"
SUBCIRCUITS = (
    ROOT / "wadtile" / "cells" / "dynamic_flip_flop.spice",
    ROOT / "build" / "spice" / "pfet_mirror_1to16.spice",
    ROOT / "build" / "spice" / "mim_bank.spice",
)
BUILD = "build/venv/bin/python -m wadtile.build build"
POST = ROOT / "benches" / "v2i_post.py"

VDD = 1.8
LEVEL = VDD / 2
SLICES = 8
STATE_NS = 2.0
PERIOD_STATES = 32
PERIOD_NS = PERIOD_STATES * STATE_NS
SELECT_STATES = 4
STOP_NS = 300.0
SPAN_NS = 2 * PERIOD_NS
# The plan gives only the 1 ns gap, so this test sets the limits below.
SELECT_LONGEST_NS = 8.5
SELECT_OVERLAP_NS = 0.3
GRID_TOLERANCE_NS = 0.25

CHARGE = "v(xdut.charge)"
EMPTY = "v(xdut.empty)"
SELECTS = tuple(f"v(xdut.select{index})" for index in range(SLICES))


def bench_post():
    """The V2I bench's post script, whose read_raw this test uses."""
    spec = importlib.util.spec_from_file_location("v2i_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


v2i_post = bench_post()
read_raw = v2i_post.read_raw

Window = namedtuple("Window", "kind slice start end")
VERBS = {"charge": "charges", "empty": "empties"}
Phase = namedtuple("Phase", "charge_state empty_state")


# Table

def read_table(path):
    """The table's phase of every slice and its least gap in ns."""
    assert path.is_file(), f"no slice table at {path}"
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    columns = ["slice", "charge_state", "empty_state", "least_gap_ns"]
    assert reader.fieldnames == columns, f"{path.name}: columns {reader.fieldnames}, not {columns}"
    phases, least_gaps = {}, set()
    for number, row in enumerate(reader, 1):
        try:
            index, charge, empty = (int(row[name]) for name in columns[:3])
            least_gaps.add(float(row["least_gap_ns"]))
        except (TypeError, ValueError) as error:
            raise AssertionError(f"{path.name}: row {number} is garbled: {row}") from error
        assert index not in phases, f"{path.name}: slice {index} is named twice"
        assert all(0 <= state < PERIOD_STATES for state in (charge, empty)), \
            f"{path.name}: row {number} has a state outside 0 to {PERIOD_STATES - 1}"
        phases[index] = Phase(charge, empty)
    assert sorted(phases) == list(range(SLICES)), f"{path.name}: slices {sorted(phases)}, not 0 to {SLICES - 1}"
    assert len(least_gaps) == 1, f"{path.name}: least_gap_ns differs between rows: {sorted(least_gaps)}"
    return phases, least_gaps.pop()


# Windows

def intervals_above(times, values, level):
    """Spans of times in which values lie above level, with each crossing interpolated."""
    above = values > level
    spans, start = [], times[0] if above[0] else None
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if above[index + 1]:
            start = crossing
        else:
            spans.append((start, crossing))
    if above[-1]:
        spans.append((start, times[-1]))
    return spans


def intersection(first, second):
    """Spans in which both of two sorted span lists are high."""
    spans = []
    for (a0, a1), (b0, b1) in itertools.product(first, second):
        if max(a0, b0) < min(a1, b1):
            spans.append((max(a0, b0), min(a1, b1)))
    return sorted(spans)


def vector(vectors, name):
    if name not in vectors:
        raise AssertionError(f"the raw file has no {name}")
    return vectors[name]


def derive_selects(vectors, level=LEVEL):
    """Every span in which a SELECT is high, as (slice, start ns, end ns)."""
    times = vector(vectors, "time") * 1e9
    return sorted(((index, start, end) for index, name in enumerate(SELECTS)
                   for start, end in intervals_above(times, vector(vectors, name), level)), key=lambda span: span[1])


def derive_windows(vectors, level=LEVEL):
    """Charge and empty windows of every slice in order of start, where CHARGE or EMPTY and its SELECT are high."""
    times = vector(vectors, "time") * 1e9
    phases = {kind: intervals_above(times, vector(vectors, name), level)
              for kind, name in (("charge", CHARGE), ("empty", EMPTY))}
    windows = []
    for index, name in enumerate(SELECTS):
        selected = intervals_above(times, vector(vectors, name), level)
        for kind, spans in phases.items():
            windows += [Window(kind, index, start, end) for start, end in intersection(spans, selected)]
    return sorted(windows, key=lambda window: window.start)


def in_span(windows, start, stop):
    """The windows that start in [start, stop)."""
    return [window for window in windows if start <= window.start < stop]


def gaps(windows):
    """Every pair of windows as (gap, earlier, later), the gap negative where they overlap."""
    ordered = sorted(windows, key=lambda window: window.start)
    return [(later.start - earlier.end, earlier, later) for earlier, later in itertools.combinations(ordered, 2)]


def worst_gap(windows):
    return min(gaps(windows), key=lambda pair: pair[0])


# Checks, each a list of failures

def check_gaps(windows, least):
    return [f"{earlier.kind} {earlier.slice} to {later.kind} {later.slice} at {later.start:.3f} ns: gap {gap:.3f} ns"
            for gap, earlier, later in gaps(windows) if gap < least]


def check_once_per_period(windows, periods):
    failures = []
    for kind, index in itertools.product(("charge", "empty"), range(SLICES)):
        starts = [window.start for window in windows if (window.kind, window.slice) == (kind, index)]
        if len(starts) != periods:
            failures.append(f"slice {index} has {len(starts)} {kind} windows in {periods} periods")
        steps = [later - earlier for earlier, later in zip(starts, starts[1:])]
        failures += [f"slice {index} {kind} windows {step:.3f} ns apart" for step in steps
                     if abs(step - PERIOD_NS) > GRID_TOLERANCE_NS]
    return failures


def check_slice_order(windows):
    charges = [window for window in windows if window.kind == "charge"]
    failures = []
    for earlier, later in zip(charges, charges[1:]):
        step = later.start - earlier.start
        if later.slice != (earlier.slice + 1) % SLICES:
            failures.append(f"slice {later.slice} charges after slice {earlier.slice}")
        if abs(step - SELECT_STATES * STATE_NS) > GRID_TOLERANCE_NS:
            failures.append(f"slice {later.slice} charges {step:.3f} ns after slice {earlier.slice}")
    return failures


def state_of(window, anchor):
    """The window's state counted from anchor, and how far its start lies off the state grid."""
    steps = round((window.start - anchor) / STATE_NS)
    return steps % PERIOD_STATES, window.start - anchor - steps * STATE_NS


def check_states(windows, phases):
    anchors = [window.start for window in windows if (window.kind, window.slice) == ("charge", 0)]
    if not anchors:
        return ["slice 0 never charges"]
    failures = []
    for window in windows:
        state, offset = state_of(window, anchors[0])
        planned = getattr(phases[window.slice], f"{window.kind}_state")
        if state != planned:
            failures.append(f"slice {window.slice} {VERBS[window.kind]} in state {state}, not {planned}")
        if abs(offset) > GRID_TOLERANCE_NS:
            failures.append(f"slice {window.slice} {window.kind} starts {offset:.3f} ns off the state grid")
    return failures


def check_selects(selects):
    failures = [f"SELECT{index} high for {end - start:.3f} ns from {start:.3f} ns"
                for index, start, end in selects if end - start > SELECT_LONGEST_NS]
    for (first, a0, a1), (second, b0, b1) in itertools.combinations(selects, 2):
        if first != second and min(a1, b1) - max(a0, b0) > SELECT_OVERLAP_NS:
            failures.append(f"SELECT{first} and SELECT{second} both high for {min(a1, b1) - max(a0, b0):.3f} ns")
    return failures


# Simulation

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The raw vectors of one 300 ns run of the V2I at tt and 27 C."""
    for path in SUBCIRCUITS + (V2I,):
        assert path.is_file(), f"no {path.relative_to(ROOT)}; run {BUILD}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"no kit library at {kit}"

    # write the deck
    folder = tmp_path_factory.mktemp("v2i_timing")
    includes = "\n".join(f".include {path}" for path in SUBCIRCUITS + (V2I,))
    saves = " ".join((CHARGE, EMPTY) + SELECTS + ("v(phase)",))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "v2i_timing.sp").write_text(f"""* V2I counter and decoder phases from power-up
.lib "{kit}" tt
.temp 27
{includes}

XDUT VDD 0 PHASE VBIAS SOURCE RAMP v2i

VDD VDD 0 PWL(0 0 20n {VDD})
VPHASE PHASE 0 PULSE(0 {VDD} 1n 50p 50p 950p 2n)
VBIAS VBIAS 0 0.8
VSOURCE SOURCE 0 0.747
VRAMP RAMP 0 0.747

.control
save {saves}
tran 10p {STOP_NS:g}n
write v2i_timing.raw
.endc
.end
""")

    # run ngspice
    print(f"\nngspice -b {folder / 'v2i_timing.sp'}")
    result = subprocess.run(["ngspice", "-b", "v2i_timing.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, f"ngspice exited {result.returncode}: {result.stderr[-2000:]}"
    vectors = read_raw(folder / "v2i_timing.raw")
    end = vectors["time"][-1] * 1e9
    assert abs(end - STOP_NS) < 1e-3, f"the run ends at {end:.3f} ns, not {STOP_NS:g} ns"
    return vectors


@pytest.fixture(scope="module")
def measured(simulated):
    """Windows and selects of the last two periods, with the windows before them that reach into the span."""
    start = STOP_NS - SPAN_NS
    windows = derive_windows(simulated)
    spanned = in_span(windows, start, STOP_NS)
    reaching = [window for window in windows if window.end > start]
    selects = [span for span in derive_selects(simulated) if span[2] > start]
    phases, _ = read_table(TABLE)

    # print the windows
    anchor = next((window.start for window in spanned if (window.kind, window.slice) == ("charge", 0)), start)
    print(f"windows starting from {start:g} to {STOP_NS:g} ns, states from slice 0's first charge at {anchor:.3f} ns")
    print(f"{'kind':<8}{'slice':>6}{'start ns':>11}{'end ns':>10}{'state':>7}{'table':>7}{'gap before ns':>15}")
    for window in spanned:
        earlier = [other.end for other in reaching if other.start < window.start]
        gap = f"{window.start - max(earlier):.3f}" if earlier else "-"
        planned = getattr(phases[window.slice], f"{window.kind}_state")
        print(f"{window.kind:<8}{window.slice:>6}{window.start:>11.3f}{window.end:>10.3f}"
              f"{state_of(window, anchor)[0]:>7}{planned:>7}{gap:>15}")
    return spanned, reaching, selects


def test_each_slice_charges_and_empties_once_per_period(measured):
    spanned, _, _ = measured
    failures = check_once_per_period(spanned, round(SPAN_NS / PERIOD_NS))
    print(f"{len(spanned)} windows in {SPAN_NS:g} ns", *failures, sep="\n")
    assert failures == []


def test_charges_step_in_slice_order(measured):
    spanned, _, _ = measured
    charges = [window.start for window in spanned if window.kind == "charge"]
    steps = np.diff(charges)
    print(f"charge starts {steps.min():.3f} to {steps.max():.3f} ns apart")
    assert check_slice_order(spanned) == []


def test_states_match_the_table(measured):
    spanned, _, _ = measured
    phases, _ = read_table(TABLE)
    failures = check_states(spanned, phases)
    print(*failures, sep="\n")
    assert failures == []


def test_gaps(measured):
    _, reaching, _ = measured
    _, least = read_table(TABLE)
    pairs = gaps(reaching)
    same = [gap for gap, earlier, later in pairs if earlier.slice == later.slice and earlier.kind != later.kind]
    other = [gap for gap, earlier, later in pairs if earlier.slice != later.slice]
    print(f"least gap between a slice's charge and empty {min(same):.3f} ns, between slices {min(other):.3f} ns, "
          f"limit {least:g} ns")
    failures = check_gaps(reaching, least)
    print(*failures, sep="\n")
    assert failures == []


def test_selects(measured):
    _, _, selects = measured
    longest = max(end - start for _, start, end in selects)
    overlaps = [min(a1, b1) - max(a0, b0) for (first, a0, a1), (second, b0, b1) in itertools.combinations(selects, 2)
                if first != second]
    print(f"longest SELECT {longest:.3f} ns (limit {SELECT_LONGEST_NS}), longest two at once {max(overlaps):.3f} ns "
          f"(limit {SELECT_OVERLAP_NS}), negative where none overlap")
    assert check_selects(selects) == []


# Checks on made-up waveforms and tables

def made_up(stop_ns, charge=(), empty=(), selects=None):
    """Raw vectors with 10 ps edges that cross VDD/2 at the given span ends, all in ns."""
    named = {CHARGE: charge, EMPTY: empty, **{SELECTS[index]: spans for index, spans in (selects or {}).items()}}
    named = {name: named.get(name, ()) for name in (CHARGE, EMPTY) + SELECTS}
    edges = {name: [(0.0, 0.0)] + [point for start, end in spans for point in
                                   ((start - 0.005, 0.0), (start + 0.005, VDD), (end - 0.005, VDD), (end + 0.005, 0.0))]
             + [(stop_ns, 0.0)] for name, spans in named.items()}
    times = np.unique([time for points in edges.values() for time, _ in points])
    vectors = {name: np.interp(times, *zip(*points)) for name, points in edges.items()}
    return {"time": times * 1e-9, **vectors}


@pytest.mark.parametrize("gap, fails", [(0.99, True), (1.01, False)])
def test_gap_just_past_the_limit(gap, fails):
    windows = derive_windows(made_up(30, charge=[(10, 12)], empty=[(12 + gap, 14 + gap)], selects={0: [(9, 20)]}))
    failures = check_gaps(windows, 1.0)
    print(f"charge to empty {gap} ns:", [window[:2] for window in windows], failures)
    assert [window.kind for window in windows] == ["charge", "empty"]
    assert worst_gap(windows)[0] == pytest.approx(gap, abs=1e-9)
    assert bool(failures) == fails


@pytest.mark.parametrize("charge_overlap, empty_overlap", [(0.2, 0.5), (0.5, 0.2)])
def test_two_overlaps_pick_the_worse(charge_overlap, empty_overlap):
    vectors = made_up(60, charge=[(9, 11)], empty=[(39, 41)], selects={
        0: [(0, 10 + charge_overlap)], 1: [(10, 20)], 2: [(30, 40 + empty_overlap)], 3: [(40, 50)]})
    windows = derive_windows(vectors)
    gap, earlier, later = worst_gap(windows)
    print(f"charge overlap {charge_overlap} ns, empty overlap {empty_overlap} ns: worst gap {gap:.3f} ns "
          f"between {earlier.kind} {earlier.slice} and {later.kind} {later.slice}")
    assert gap == pytest.approx(-max(charge_overlap, empty_overlap), abs=1e-9)
    assert len(check_gaps(windows, 1.0)) == 2


def test_missing_vector_fails():
    vectors = made_up(30, charge=[(10, 12)], selects={0: [(9, 20)]})
    del vectors[SELECTS[5]]
    with pytest.raises(AssertionError, match=r"no v\(xdut.select5\)"):
        derive_windows(vectors)


@pytest.mark.parametrize("length, fails", [(8.49, False), (8.51, True)])
def test_select_length_just_past_the_limit(length, fails):
    selects = derive_selects(made_up(30, selects={0: [(5, 5 + length)]}))
    print(f"SELECT0 high {length} ns:", check_selects(selects))
    assert bool(check_selects(selects)) == fails


@pytest.mark.parametrize("overlap, fails", [(0.29, False), (0.31, True)])
def test_select_overlap_just_past_the_limit(overlap, fails):
    selects = derive_selects(made_up(30, selects={3: [(5, 13)], 4: [(13 - overlap, 21)]}))
    print(f"SELECT3 and SELECT4 both high {overlap} ns:", check_selects(selects))
    assert bool(check_selects(selects)) == fails


@pytest.mark.parametrize("offset, fails", [(0.24, False), (0.26, True)])
def test_state_grid_just_past_the_tolerance(offset, fails):
    phases, _ = read_table(TABLE)
    windows = [Window(kind, index, 100 + getattr(phase, f"{kind}_state") * STATE_NS, 0)
               for index, phase in phases.items() for kind in ("charge", "empty")]
    windows = sorted(windows, key=lambda window: window.start)
    windows[-1] = windows[-1]._replace(start=windows[-1].start + offset)
    failures = check_states(windows, phases) + check_slice_order(windows)
    print(f"last empty {offset} ns late:", failures)
    assert bool(failures) == fails


def test_states_out_of_order_fail():
    phases, _ = read_table(TABLE)
    swapped = {**phases, 2: phases[3], 3: phases[2]}
    windows = [Window(kind, index, getattr(phase, f"{kind}_state") * STATE_NS, 0)
               for index, phase in swapped.items() for kind in ("charge", "empty")]
    windows = sorted(windows, key=lambda window: window.start)
    print("slices 2 and 3 swapped:", check_states(windows, phases), check_slice_order(windows))
    assert check_states(windows, phases) and check_slice_order(windows)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("2,8,10,1.0", "2,8,ten,1.0"), "row 3 is garbled"),
    (lambda text: text.replace("7,28,30,1.0\n", ""), "slices .* not 0 to 7"),
    (lambda text: text.replace("3,12,14,1.0", "3,12,14,0.5"), "least_gap_ns differs"),
    (lambda text: text.replace("empty_state,", "empty,"), "columns"),
], ids=["garbled", "missing-slice", "two-gaps", "renamed-column"])
def test_bad_table_fails(tmp_path, change, message):
    path = tmp_path / TABLE.name
    path.write_text(change(TABLE.read_text()))
    with pytest.raises(AssertionError, match=message):
        read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AssertionError, match="no slice table"):
        read_table(tmp_path / TABLE.name)


def test_truncated_raw_fails(tmp_path):
    text = (b"Title: case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
            b"Variables:\n\t0\ttime\ttime\n\t1\tv(xdut.charge)\tvoltage\nBinary:\n")
    path = tmp_path / "case.raw"
    path.write_bytes(text + np.zeros(5).tobytes())
    with pytest.raises(v2i_post.Refused, match="truncated or garbled"):
        read_raw(path)
    with pytest.raises(v2i_post.Refused, match="missing"):
        read_raw(tmp_path / "missing.raw")
