"""V2I slice phases against the decoder's table."""

import csv
import importlib.util
import itertools
import os
import re
import shutil
import subprocess
import time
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
TAP_V = 0.8
TAP_OHMS = 14.2e3
HELD_V = VDD * 239 / 576
SLICES = 8
EMPTY_AFTER = 4
STATE_NS = 2.0
WINDOW_NS = 4 * STATE_NS
PERIOD_STATES = 32
PERIOD_NS = PERIOD_STATES * STATE_NS
STOP_NS = 300.0
# ngspice takes no step longer than this. At 50 ps the run takes a third of
# the time it takes at 10 ps, and no edge moves by more than 25 ps.
STEP = "50p"
SPAN_NS = 2 * PERIOD_NS
# The plan gives only the 1 ns pass phase between one window's charge and the
# next, so this test sets the limits below.
SELECT_LONGEST_NS = 8.5
SELECT_OVERLAP_NS = 0.3
GRID_TOLERANCE_NS = 0.25
PASS_NS = 1.0
PASS_TOLERANCE_NS = 0.2
PASS_CHARGE_OVERLAP_NS = 0.0

PHASE = "v(phase)"
PASS = "v(xdut.pass)"
CHARGE = "v(xdut.charge)"
CHARGES = tuple(f"v(xdut.charge{index})" for index in range(SLICES))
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
Measured = namedtuple("Measured", "spanned reaching selects passes charge_phases origin")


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


def vector(vectors, name):
    if name not in vectors:
        raise AssertionError(f"the raw file has no {name}")
    return vectors[name]


def spans_of(vectors, name):
    """Spans in ns in which the named vector lies above VDD/2."""
    return intervals_above(vector(vectors, "time") * 1e9, vector(vectors, name), LEVEL)


def derive_selects(vectors):
    """The spans of every SELECT, by its index."""
    return {index: spans_of(vectors, name) for index, name in enumerate(SELECTS)}


def derive_windows(vectors):
    """Every slice's charge windows, where CHARGE<i> is high, and empty windows, where SELECT<i + 4> is, by start."""
    windows = []
    for index in range(SLICES):
        empty = SELECTS[(index + EMPTY_AFTER) % SLICES]
        windows += [Window("charge", index, start, end) for start, end in spans_of(vectors, CHARGES[index])]
        windows += [Window("empty", index, start, end) for start, end in spans_of(vectors, empty)]
    return sorted(windows, key=lambda window: window.start)


def state_origin(vectors, anchor):
    """The rising edge of PHASE in ns that starts the 2 ns state holding anchor."""
    rises = [start for start, _ in spans_of(vectors, PHASE) if start <= anchor]
    if not rises:
        raise AssertionError(f"PHASE does not rise before {anchor:.3f} ns")
    return rises[-1]


def state_of(start, origin):
    """The state counted from origin in which start lies, and how far into it."""
    since = (start - origin) % PERIOD_NS
    return int(since // STATE_NS), since % STATE_NS


def in_span(windows, start, stop):
    """The windows that start in [start, stop)."""
    return [window for window in windows if start <= window.start < stop]


def gaps(windows):
    """Every pair of windows of one slice as (gap, earlier, later), the gap negative where they overlap."""
    ordered = sorted(windows, key=lambda window: window.start)
    return [(later.start - earlier.end, earlier, later) for earlier, later in itertools.combinations(ordered, 2)
            if earlier.slice == later.slice]


def worst_gap(windows):
    return min(gaps(windows), key=lambda pair: pair[0])


def overlaps(first, second):
    """Every pair of a span of first and a span of second as (overlap, span, span), negative by the gap where apart."""
    return [(min(a[1], b[1]) - max(a[0], b[0]), a, b) for a, b in itertools.product(first, second)]


def worst_overlap(first, second):
    return max(overlaps(first, second), key=lambda pair: pair[0])


# Checks, each a list of failures

def check_gaps(windows, least):
    return [f"slice {later.slice} {earlier.kind} to {later.kind} at {later.start:.3f} ns: gap {gap:.3f} ns"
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
        if abs(step - WINDOW_NS) > GRID_TOLERANCE_NS:
            failures.append(f"slice {later.slice} charges {step:.3f} ns after slice {earlier.slice}")
    return failures


def check_states(windows, phases, origin):
    """Failures of windows that start outside their table state, give or take the tolerance."""
    failures = []
    for window in windows:
        planned = getattr(phases[window.slice], f"{window.kind}_state")
        offset = (window.start - origin - planned * STATE_NS + PERIOD_NS / 2) % PERIOD_NS - PERIOD_NS / 2
        if not -GRID_TOLERANCE_NS <= offset <= STATE_NS + GRID_TOLERANCE_NS:
            state, into = state_of(window.start, origin)
            failures.append(f"slice {window.slice} {VERBS[window.kind]} from {window.start:.3f} ns, "
                            f"{into:.3f} ns into state {state}, not in state {planned}")
    return failures


def check_selects(selects):
    failures = [f"SELECT{index} high for {end - start:.3f} ns from {start:.3f} ns"
                for index, spans in selects.items() for start, end in spans if end - start > SELECT_LONGEST_NS]
    for (first, spans), (second, others) in itertools.combinations(selects.items(), 2):
        failures += [f"SELECT{first} and SELECT{second} both high for {overlap:.3f} ns from {max(a[0], b[0]):.3f} ns"
                     for overlap, a, b in overlaps(spans, others) if overlap > SELECT_OVERLAP_NS]
    return failures


def check_pass(passes, charge_phases):
    failures = [f"PASS high for {end - start:.3f} ns from {start:.3f} ns"
                for start, end in passes if abs(end - start - PASS_NS) > PASS_TOLERANCE_NS]
    failures += [f"PASS and CHARGE both high for {overlap:.3f} ns from {max(a[0], b[0]):.3f} ns"
                 for overlap, a, b in overlaps(passes, charge_phases) if overlap > PASS_CHARGE_OVERLAP_NS]
    return failures


# Simulation

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The raw vectors of one 300 ns run of the V2I from power-up at tt and 27 C."""
    for path in SUBCIRCUITS + (V2I,):
        assert path.is_file(), f"no {path.relative_to(ROOT)}; run {BUILD}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"no kit library at {kit}"

    # write the deck
    folder = tmp_path_factory.mktemp("v2i_timing")
    includes = "\n".join(f".include {path}" for path in SUBCIRCUITS + (V2I,))
    saves = " ".join((PHASE, PASS, CHARGE) + CHARGES + SELECTS)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "v2i_timing.sp").write_text(f"""* V2I counter and decoder phases from power-up
.lib "{kit}" tt
.temp 27
{includes}

* VDD_COUNTER on VDD, and VBIAS behind the string tap's resistance
XDUT VDD 0 VDD PHASE VBIAS SOURCE RAMP v2i

VDD VDD 0 PWL(0 0 20n {VDD})
VPHASE PHASE 0 PULSE(0 {VDD} 1n 100p 100p 900p 2n)
VTAP TAP 0 {TAP_V}
RTAP TAP VBIAS {TAP_OHMS:g}
VSOURCE SOURCE 0 {HELD_V:.6f}
VRAMP RAMP 0 {HELD_V:.6f}

.control
save {saves}
tran {STEP} {STOP_NS:g}n
write v2i_timing.raw
.endc
.end
""")

    # run ngspice
    print(f"\nngspice -b {folder / 'v2i_timing.sp'}")
    began = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "v2i_timing.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    print(f"ngspice took {time.monotonic() - began:.1f} s")
    assert result.returncode == 0, f"ngspice exited {result.returncode}: {result.stderr[-2000:]}"
    vectors = read_raw(folder / "v2i_timing.raw")
    end = vectors["time"][-1] * 1e9
    assert abs(end - STOP_NS) < 1e-3, f"the run ends at {end:.3f} ns, not {STOP_NS:g} ns"
    return vectors


@pytest.fixture(scope="module")
def measured(simulated):
    """Windows, selects, PASS and CHARGE of the last two periods, and the start of state 0 in them.

    The Johnson counter corrects itself within its first cycles, so only the
    last two periods are judged. Windows that start before them are kept
    where they reach into the span, for the gaps.
    """
    start = STOP_NS - SPAN_NS
    windows = derive_windows(simulated)
    spanned = in_span(windows, start, STOP_NS)
    reaching = [window for window in windows if window.end > start]
    selects = {index: [span for span in spans if span[1] > start]
               for index, spans in derive_selects(simulated).items()}
    passes = [span for span in spans_of(simulated, PASS) if start <= span[0] and span[1] < STOP_NS]
    charge_phases = [span for span in spans_of(simulated, CHARGE) if span[1] > start]
    anchors = [rise for rise, _ in selects[0] if rise >= start]
    assert anchors, f"SELECT0 does not rise after {start:g} ns"
    origin = state_origin(simulated, anchors[0])
    phases, _ = read_table(TABLE)

    # print the windows
    print(f"windows starting from {start:g} to {STOP_NS:g} ns, state 0 from {origin:.3f} ns, "
          f"where SELECT0 rises at {anchors[0]:.3f} ns")
    print(f"{'kind':<8}{'slice':>6}{'start ns':>11}{'end ns':>10}{'state':>7}{'into ns':>9}{'table':>7}"
          f"{'gap before ns':>15}")
    for window in spanned:
        earlier = [other.end for other in reaching if other.slice == window.slice and other.start < window.start]
        gap = f"{window.start - max(earlier):.3f}" if earlier else "-"
        state, into = state_of(window.start, origin)
        planned = getattr(phases[window.slice], f"{window.kind}_state")
        print(f"{window.kind:<8}{window.slice:>6}{window.start:>11.3f}{window.end:>10.3f}{state:>7}{into:>9.3f}"
              f"{planned:>7}{gap:>15}")
    return Measured(spanned, reaching, selects, passes, charge_phases, origin)


def test_each_slice_charges_and_empties_once_per_period(measured):
    failures = check_once_per_period(measured.spanned, round(SPAN_NS / PERIOD_NS))
    print(f"{len(measured.spanned)} windows in {SPAN_NS:g} ns", *failures, sep="\n")
    assert failures == []


def test_charges_step_in_slice_order(measured):
    charges = [window.start for window in measured.spanned if window.kind == "charge"]
    steps = np.diff(charges)
    print(f"charge starts {steps.min():.3f} to {steps.max():.3f} ns apart")
    assert check_slice_order(measured.spanned) == []


def test_states_match_the_table(measured):
    phases, _ = read_table(TABLE)
    failures = check_states(measured.spanned, phases, measured.origin)
    for kind in ("charge", "empty"):
        into = [state_of(window.start, measured.origin)[1] for window in measured.spanned if window.kind == kind]
        print(f"{kind} windows start {min(into):.3f} to {max(into):.3f} ns into their state")
    print(*failures, sep="\n")
    assert failures == []


def test_gaps(measured):
    _, least = read_table(TABLE)
    pairs = gaps(measured.reaching)
    for kinds in (("charge", "empty"), ("empty", "charge")):
        found = [gap for gap, earlier, later in pairs if (earlier.kind, later.kind) == kinds]
        print(f"least gap from a slice's {kinds[0]} to its {kinds[1]} {min(found):.3f} ns, limit {least:g} ns")
    failures = check_gaps(measured.reaching, least)
    print(*failures, sep="\n")
    assert failures == []


def test_selects(measured):
    selects = measured.selects
    longest = max(end - start for spans in selects.values() for start, end in spans)
    overlap = max(worst_overlap(spans, others)[0]
                  for (_, spans), (_, others) in itertools.combinations(selects.items(), 2))
    print(f"longest SELECT {longest:.3f} ns (limit {SELECT_LONGEST_NS}), longest two at once {overlap:.3f} ns "
          f"(limit {SELECT_OVERLAP_NS}), negative where none overlap")
    failures = check_selects(selects)
    print(*failures, sep="\n")
    assert failures == []


def test_pass_and_charge(measured):
    lengths = [end - start for start, end in measured.passes]
    overlap = worst_overlap(measured.passes, measured.charge_phases)[0]
    print(f"{len(lengths)} PASS pulses of {min(lengths):.3f} to {max(lengths):.3f} ns "
          f"(limit {PASS_NS} +- {PASS_TOLERANCE_NS}), PASS and CHARGE both high at most {overlap:.3f} ns "
          f"(limit {PASS_CHARGE_OVERLAP_NS}), negative where they never are")
    failures = check_pass(measured.passes, measured.charge_phases)
    print(*failures, sep="\n")
    assert failures == []


# Checks on made-up waveforms, windows and tables

ORIGIN_NS = 100.0

def made_up(stop_ns, spans):
    """Raw vectors with 10 ps edges that cross VDD/2 at the ends of the given spans in ns, every other vector low."""
    names = (PHASE, PASS, CHARGE) + CHARGES + SELECTS
    edges = {name: [(0.0, 0.0)] + [point for start, end in spans.get(name, ()) for point in
                                   ((start - 0.005, 0.0), (start + 0.005, VDD), (end - 0.005, VDD), (end + 0.005, 0.0))]
             + [(stop_ns, 0.0)] for name in names}
    times = np.unique([moment for points in edges.values() for moment, _ in points])
    vectors = {name: np.interp(times, *zip(*points)) for name, points in edges.items()}
    return {"time": times * 1e-9, **vectors}


def planned(periods=1):
    """The table's windows from ORIGIN_NS, each charge 0.7 ns and each empty 1.7 ns into its state, as in the run."""
    phases, _ = read_table(TABLE)
    windows = []
    for period, (index, phase) in itertools.product(range(periods), phases.items()):
        charge = ORIGIN_NS + period * PERIOD_NS + phase.charge_state * STATE_NS + 0.7
        empty = ORIGIN_NS + period * PERIOD_NS + phase.empty_state * STATE_NS + 1.7
        windows += [Window("charge", index, charge, charge + 6.7), Window("empty", index, empty, empty + 8.0)]
    return sorted(windows, key=lambda window: window.start)


def shifted(windows, kind, index, by, count=1):
    """The windows with the first count windows of one kind and slice moved later by the given ns."""
    chosen = [window for window in windows if (window.kind, window.slice) == (kind, index)][:count]
    moved = [window._replace(start=window.start + by, end=window.end + by) if window in chosen else window
             for window in windows]
    return sorted(moved, key=lambda window: window.start)


def test_planned_windows_pass():
    phases, least = read_table(TABLE)
    windows = planned(periods=2)
    failures = (check_once_per_period(windows, 2) + check_slice_order(windows)
                + check_states(windows, phases, ORIGIN_NS) + check_gaps(windows, least))
    print(f"{len(windows)} planned windows, worst gap {worst_gap(windows)[0]:.3f} ns:", failures)
    assert failures == []


@pytest.mark.parametrize("gap, fails", [(0.99, True), (1.01, False)])
def test_gap_just_past_the_limit(gap, fails):
    vectors = made_up(50, {CHARGES[0]: [(10, 17)], SELECTS[4]: [(17 + gap, 25 + gap)]})
    windows = derive_windows(vectors)
    failures = check_gaps(windows, 1.0)
    print(f"charge to empty {gap} ns:", [window[:2] for window in windows], failures)
    assert [window.kind for window in windows] == ["charge", "empty"]
    assert worst_gap(windows)[0] == pytest.approx(gap, abs=1e-9)
    assert bool(failures) == fails


@pytest.mark.parametrize("to_empty, to_charge", [(0.5, 0.8), (0.8, 0.5)])
def test_two_gaps_pick_the_worse(to_empty, to_charge):
    empty = (17 + to_empty, 25 + to_empty)
    vectors = made_up(60, {CHARGES[2]: [(10, 17), (empty[1] + to_charge, 40)], SELECTS[6]: [empty]})
    windows = derive_windows(vectors)
    gap, earlier, later = worst_gap(windows)
    print(f"charge to empty {to_empty} ns, empty to charge {to_charge} ns: worst gap {gap:.3f} ns "
          f"from {earlier.kind} to {later.kind}")
    assert gap == pytest.approx(min(to_empty, to_charge), abs=1e-9)
    assert len(check_gaps(windows, 1.0)) == 2


def test_gaps_between_slices_do_not_count():
    windows = derive_windows(made_up(30, {CHARGES[0]: [(10, 17)], CHARGES[1]: [(17.5, 24)]}))
    print("slice 0 and slice 1 charges 0.5 ns apart:", check_gaps(windows, 1.0))
    assert check_gaps(windows, 1.0) == []


@pytest.mark.parametrize("derive, name", [
    (derive_windows, CHARGES[5]),
    (derive_windows, SELECTS[1]),
    (derive_selects, SELECTS[5]),
    (lambda vectors: spans_of(vectors, PASS), PASS),
    (lambda vectors: state_origin(vectors, 20.0), PHASE),
], ids=["charge5", "select1-empty", "select5", "pass", "phase"])
def test_missing_vector_fails(derive, name):
    vectors = made_up(30, {CHARGES[0]: [(10, 17)], SELECTS[4]: [(18, 26)], PHASE: [(1, 2), (3, 4)]})
    del vectors[name]
    with pytest.raises(AssertionError, match=re.escape(f"no {name}")):
        derive(vectors)


def test_state_origin_is_the_last_phase_rise():
    vectors = made_up(30, {PHASE: [(1, 2), (3, 4), (5, 6)]})
    origin = state_origin(vectors, 4.9)
    print(f"origin of 4.9 ns at {origin:.3f} ns")
    assert origin == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(AssertionError, match="does not rise before"):
        state_origin(vectors, 0.9)


@pytest.mark.parametrize("length, fails", [(8.49, False), (8.51, True)])
def test_select_length_just_past_the_limit(length, fails):
    selects = derive_selects(made_up(30, {SELECTS[0]: [(5, 5 + length)]}))
    print(f"SELECT0 high {length} ns:", check_selects(selects))
    assert bool(check_selects(selects)) == fails


@pytest.mark.parametrize("overlap, fails", [(0.29, False), (0.31, True)])
def test_select_overlap_just_past_the_limit(overlap, fails):
    selects = derive_selects(made_up(30, {SELECTS[3]: [(5, 13)], SELECTS[4]: [(13 - overlap, 21)]}))
    print(f"SELECT3 and SELECT4 both high {overlap} ns:", check_selects(selects))
    assert bool(check_selects(selects)) == fails


@pytest.mark.parametrize("first, second", [(0.1, 0.25), (0.25, 0.1)])
def test_two_overlaps_pick_the_longer(first, second):
    passes = [(10, 11), (20, 21)]
    charges = [(11 - first, 15), (21 - second, 25)]
    overlap, pulse, charge = worst_overlap(passes, charges)
    print(f"overlaps {first} and {second} ns: worst {overlap:.3f} ns, PASS {pulse}, CHARGE {charge}")
    assert overlap == pytest.approx(max(first, second), abs=1e-9)


@pytest.mark.parametrize("length, fails", [(0.79, True), (0.81, False), (1.19, False), (1.21, True)])
def test_pass_length_just_past_each_limit(length, fails):
    passes = spans_of(made_up(30, {PASS: [(10, 10 + length)]}), PASS)
    print(f"PASS high {length} ns:", check_pass(passes, []))
    assert bool(check_pass(passes, [])) == fails


@pytest.mark.parametrize("overlap, fails", [(-0.01, False), (0.01, True)])
def test_pass_charge_overlap_just_past_the_limit(overlap, fails):
    vectors = made_up(30, {PASS: [(10, 11)], CHARGE: [(3, 10 + overlap), (11 - overlap, 18)]})
    passes, charges = spans_of(vectors, PASS), spans_of(vectors, CHARGE)
    print(f"PASS and CHARGE overlap {overlap} ns at each end:", check_pass(passes, charges))
    assert len(check_pass(passes, charges)) == (2 if fails else 0)


@pytest.mark.parametrize("offset, fails", [(-0.26, True), (-0.24, False), (2.24, False), (2.26, True)])
def test_state_just_past_the_tolerance(offset, fails):
    phases, _ = read_table(TABLE)
    windows = shifted(planned(), "empty", 0, offset - 1.7)
    failures = check_states(windows, phases, ORIGIN_NS)
    print(f"slice 0 empties {offset} ns after the start of its state:", failures)
    assert bool(failures) == fails


def test_states_out_of_order_fail():
    phases, _ = read_table(TABLE)
    swapped = [window._replace(slice={2: 3, 3: 2}.get(window.slice, window.slice)) for window in planned()]
    states, order = check_states(swapped, phases, ORIGIN_NS), check_slice_order(swapped)
    print("slices 2 and 3 swapped:", states, order)
    assert states and order


@pytest.mark.parametrize("late, fails", [(0.24, False), (0.26, True)])
def test_charge_step_just_past_the_tolerance(late, fails):
    windows = shifted(planned(), "charge", 3, late)
    print(f"slice 3 charges {late} ns late:", check_slice_order(windows))
    assert bool(check_slice_order(windows)) == fails


@pytest.mark.parametrize("late, fails", [(0.24, False), (0.26, True)])
def test_period_just_past_the_tolerance(late, fails):
    windows = shifted(planned(periods=2), "empty", 5, -late)
    print(f"slice 5 empties {PERIOD_NS + late} ns after its previous empty:", check_once_per_period(windows, 2))
    assert bool(check_once_per_period(windows, 2)) == fails


@pytest.mark.parametrize("kind", ["charge", "empty"])
def test_missing_or_extra_window_fails(kind):
    windows = planned(periods=2)
    last = [window for window in windows if (window.kind, window.slice) == (kind, 6)][-1]
    dropped = [window for window in windows if window != last]
    added = last._replace(start=last.start + PERIOD_NS, end=last.end + PERIOD_NS)
    extra = sorted(windows + [added], key=lambda window: window.start)
    print(f"one {kind} window of slice 6 dropped:", check_once_per_period(dropped, 2))
    print(f"one {kind} window of slice 6 added:", check_once_per_period(extra, 2))
    assert check_once_per_period(dropped, 2) and check_once_per_period(extra, 2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("2,9,24,23.0", "2,9,twenty,23.0"), "row 3 is garbled"),
    (lambda text: text.replace("7,29,12,23.0\n", ""), "slices .* not 0 to 7"),
    (lambda text: text.replace("3,13,28,23.0", "3,13,28,20.0"), "least_gap_ns differs"),
    (lambda text: text.replace("4,17,0,23.0", "4,17,32,23.0"), "state outside 0 to 31"),
    (lambda text: text.replace("empty_state,", "empty,"), "columns"),
], ids=["garbled", "missing-slice", "two-gaps", "state-outside", "renamed-column"])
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
            b"Variables:\n\t0\ttime\ttime\n\t1\tv(xdut.charge0)\tvoltage\nBinary:\n")
    path = tmp_path / "case.raw"
    path.write_bytes(text + np.zeros(5).tobytes())
    with pytest.raises(v2i_post.Refused, match="truncated or garbled"):
        read_raw(path)
    with pytest.raises(v2i_post.Refused, match="missing"):
        read_raw(tmp_path / "missing.raw")
