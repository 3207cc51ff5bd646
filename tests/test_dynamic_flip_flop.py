"""Dynamic flip-flop bench: two corners, a mis-wired copy, the deck's measures, the hold and a hand check."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wadtile import tech

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "wadtile" / "cells" / "dynamic_flip_flop.spice"
DECK = ROOT / "benches" / "dynamic_flip_flop.sp"
HEADER = ".subckt dynamic_flip_flop D CLK QB VDD VSS"
DUT = "Xdut d clk qb vdd 0 dynamic_flip_flop"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^X\w+ .*\bsky130_fd_pr__\w+ ")

VDD = 1.8
PERIOD_NS = 2.0
CLOCK_CROSSING_NS = 0.025
EDGES = 20
DELAY_MIN_PS = 20.0
DELAY_MAX_PS = 300.0
# The RC estimate leaves out the clock's 50 ps edge and the cell's own drain
# capacitance on QB, so the measured fall delay reads above it. These bounds
# fail a delay off by a factor of 2 either way.
HAND_LOW = 0.9
HAND_HIGH = 1.9

STACK = """* stage-3 pull-down of the dynamic flip-flop, two nfets in series
Vgate gate 0 {vdd}
Vdrain drain 0 {vdd}
Xclock drain gate middle 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xstage middle gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
dc Vdrain 0 {vdd} 0.01
let current = -i(Vdrain)
meas dc full_current find current at={vdd} > /dev/null
meas dc half_current find current at={half} > /dev/null
let resistance = ({vdd} / full_current + {half} / half_current) / 2
echo "stack_ohm = $&resistance"
.endc
.end
"""

# Load the bench puts on QB, the feedback inverter and two more
QB_LOAD = """Xfeedback_n qd qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_p qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload1_n load1 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload1_p load1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xload2_n load2 qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xload2_p load2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
"""

GATES = """* gate charge of the bench's three inverters on QB
Vdd vdd 0 {vdd}
Vqb drive 0 pulse(0 {vdd} 0.1n 50p 50p 1n 2n)
Vsense drive qb 0
{load}.control
tran 1p 1n
meas tran charge integ i(Vsense) from=0 to=1n > /dev/null
let capacitance = charge / {vdd}
echo "load_f = $&capacitance"
.endc
.end
"""

HOLD = """* D held at {level} V, so QB holds {held} while CLK is low
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 50p 50p 0.95n 2n)
Vd d 0 {level}
Xdut d clk qb vdd 0 dynamic_flip_flop
{load}.control
tran 1p 12n 0 5p
meas tran held_min min v(qb) from=9.1n to=10n > /dev/null
meas tran held_max max v(qb) from=9.1n to=10n > /dev/null
meas tran edge_min min v(qb) from=8n to=9.1n > /dev/null
meas tran stage2_min min v(xdut.n2) from=8.1n to=9n > /dev/null
echo "held_min_v = $&held_min"
echo "held_max_v = $&held_max"
echo "edge_min_v = $&edge_min"
echo "stage2_min_v = $&stage2_min"
.endc
.end
"""


class SimulationError(Exception):
    """An ngspice run that exited non-zero, printed an error or printed an unparsed figure."""


def wrapper(deck, cell, process, temperature):
    """The deck with the kit's plain section, the temperature and the cell after its title, as signoff adds them."""
    title, _, body = deck.partition("\n")
    library = tech.kit_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    return (f"{title}\n.param vdd={VDD}\n.lib \"{library}\" {process}\n.temp {temperature}\n"
            f".include \"{cell}\"\n{body}")


def figures_of(log):
    """Each 'name = number' line of an ngspice log; a name printed twice or a value that does not read fails."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise SimulationError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"unparsed figure line {line!r}") from None
    return figures


def simulate(folder, name, text):
    """Run text as folder/name.sp in batch mode on one thread and return its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"ngspice -b {deck}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}; {errors[:3]}")
    figures = figures_of(log)
    print(f"{name}: {figures}")
    return figures


def run_bench(folder, process, temperature, cell=CELL, deck=None):
    """The bench's figures at one process and temperature."""
    text = wrapper(DECK.read_text() if deck is None else deck, cell, process, temperature)
    return simulate(folder, f"bench_{process}_{temperature}", text)


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    """The bench at tt 27 C and at ff 125 C, each run once."""
    folder = tmp_path_factory.mktemp("corners")
    return {(process, temperature): run_bench(folder, process, temperature)
            for process, temperature in (("tt", 27), ("ff", 125))}


# Bench at two corners

@pytest.mark.parametrize("process, temperature", [("tt", 27), ("ff", 125)])
def test_bench_toggles_with_delays_in_range(corners, process, temperature):
    figures = corners[(process, temperature)]
    print(f"{process} {temperature} C: {figures}")
    assert figures["toggles"] == 1
    for name in ("clock_to_q_rise_ps", "clock_to_q_fall_ps"):
        assert DELAY_MIN_PS <= figures[name] <= DELAY_MAX_PS, f"{name} = {figures[name]}"


def test_swapped_d_and_clk_fails(tmp_path):
    text = CELL.read_text()
    assert text.count(HEADER) == 1
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(HEADER, ".subckt dynamic_flip_flop CLK D QB VDD VSS"))
    print("D and CLK swapped in a copy of the cell")
    try:
        figures = run_bench(tmp_path, "tt", 27, cell=swapped)
    except SimulationError as error:
        print(f"run failed: {error}")
        return
    assert figures["toggles"] == 0


# The deck's own measures, on a QB written as a piecewise-linear source

def edge_crossing_ns(edge):
    return edge * PERIOD_NS + CLOCK_CROSSING_NS


def stand_in_deck(levels, delays_ps, initial=0.0):
    """The bench with the cell replaced by a QB source that reaches levels[k] delays_ps[k] after edge k.

    A level equal to the one before it puts no crossing after that edge.
    Each change is a 20 ps ramp centred on its crossing time.
    """
    points = [(0.0, initial)]
    previous = initial
    for edge, (level, delay) in enumerate(zip(levels, delays_ps)):
        if level != previous:
            crossing = edge_crossing_ns(edge) + delay / 1000
            points += [(crossing - 0.01, previous), (crossing + 0.01, level)]
        previous = level
    source = " ".join(f"{time:.4f}n {level:.4f}" for time, level in points)
    deck = DECK.read_text()
    assert deck.count(DUT) == 1
    deck = deck.replace(DUT, f"Vqb qb 0 pwl({source})")

    # Drop the kit inverters, which only load the ideal QB source, so that
    # the run needs no model library and takes well under a second.
    kept = [line for line in deck.splitlines() if not KIT_DEVICE.match(line)]
    assert len(kept) < len(deck.splitlines())
    return "\n".join(kept) + "\n"


def alternating():
    return [VDD if edge % 2 == 0 else 0.0 for edge in range(EDGES)]


def run_stand_in(folder, levels, delays_ps):
    title, _, body = stand_in_deck(levels, delays_ps).partition("\n")
    return simulate(folder, "stand_in", f"{title}\n.param vdd={VDD}\n{body}")


@pytest.mark.parametrize("worst_edge", [10, 18, 11, 19])
def test_measures_pick_the_worst_of_the_last_ten_edges(tmp_path, worst_edge):
    # Edge 8 lies outside the last ten and carries the largest delay of all.
    delays = [40.0] * EDGES
    delays[8] = 200.0
    delays[worst_edge] = 120.0
    figures = run_stand_in(tmp_path, alternating(), delays)
    rising = worst_edge % 2 == 0
    print(f"120 ps at edge {worst_edge}, QB {'rising' if rising else 'falling'} there")
    assert figures["toggles"] == 1
    rise, fall = (120.0, 40.0) if rising else (40.0, 120.0)
    assert figures["clock_to_q_rise_ps"] == pytest.approx(rise, abs=0.5)
    assert figures["clock_to_q_fall_ps"] == pytest.approx(fall, abs=0.5)


@pytest.mark.parametrize("level, toggles", [
    pytest.param(0.9 * VDD - 0.005, 0, id="high-just-low"),
    pytest.param(0.9 * VDD + 0.005, 1, id="high-just-in"),
    pytest.param(0.1 * VDD + 0.005, 0, id="low-just-high"),
    pytest.param(0.1 * VDD - 0.005, 1, id="low-just-in"),
])
def test_levels_just_past_ten_percent(tmp_path, level, toggles):
    levels = alternating()
    edge = 14 if level > VDD / 2 else 15
    levels[edge] = level
    print(f"QB level {level:.3f} V after edge {edge}")
    figures = run_stand_in(tmp_path, levels, [40.0] * EDGES)
    assert figures["toggles"] == toggles
    assert ("clock_to_q_rise_ps" in figures) == bool(toggles)


@pytest.mark.parametrize("missed_edge, toggles", [(3, 1), (4, 0), (19, 0)])
def test_a_missed_edge_counts_in_the_last_sixteen(tmp_path, missed_edge, toggles):
    levels = alternating()
    levels[missed_edge:] = [VDD - level for level in levels[missed_edge:]]
    print(f"QB keeps its level at edge {missed_edge}")
    figures = run_stand_in(tmp_path, levels, [40.0] * EDGES)
    assert figures["toggles"] == toggles


def test_stuck_output_gives_no_delays(tmp_path):
    figures = run_stand_in(tmp_path, [VDD] * EDGES, [40.0] * EDGES)
    assert figures == {"toggles": 0}


def test_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no subcircuit\n")
    with pytest.raises(SimulationError):
        run_bench(tmp_path, "tt", 27, cell=empty)


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="unparsed"):
        figures_of("toggles = 1\nclock_to_q_rise_ps = 6o.5\n")
    with pytest.raises(SimulationError, match="twice"):
        figures_of("toggles = 1\ntoggles = 0\n")


# Dynamic nodes at ff and 125 C, where leakage is largest

@pytest.mark.parametrize("level", [0.0, VDD])
def test_held_output_stays_within_ten_percent_of_its_rail(tmp_path, level):
    held = "high" if level == 0.0 else "low"
    text = wrapper(HOLD.format(level=level, held=held, vdd=VDD, load=QB_LOAD), CELL, "ff", 125)
    figures = simulate(tmp_path, f"hold_qb_{held}", text)
    lowest, highest = figures["held_min_v"], figures["held_max_v"]
    print(f"QB held {held} while CLK is low: {lowest:.4f} to {highest:.4f} V")
    if held == "high":
        print(f"QB dips to {figures['edge_min_v']:.4f} V at the rising edge")
        assert 0.9 * VDD <= lowest and highest <= 1.1 * VDD
    else:
        print(f"n2 held high while CLK is high: at least {figures['stage2_min_v']:.4f} V")
        assert -0.1 * VDD <= lowest and highest <= 0.1 * VDD
        assert figures["stage2_min_v"] >= 0.9 * VDD


# Hand check of the falling delay

def test_fall_delay_against_an_rc_estimate(tmp_path, corners):
    text = wrapper(STACK.format(vdd=VDD, half=VDD / 2), CELL, "tt", 27)
    resistance = simulate(tmp_path, "stack", text)["stack_ohm"]
    text = wrapper(GATES.format(vdd=VDD, load=QB_LOAD), CELL, "tt", 27)
    load = simulate(tmp_path, "gates", text)["load_f"]
    hand_ps = 0.69 * resistance * load * 1e12
    measured = corners[("tt", 27)]["clock_to_q_fall_ps"]
    print(f"stack {resistance:.0f} ohm, load {load * 1e15:.3f} fF, 0.69 RC {hand_ps:.2f} ps, "
          f"measured {measured:.2f} ps, ratio {measured / hand_ps:.3f}")
    assert HAND_LOW * hand_ps <= measured <= HAND_HIGH * hand_ps
    for wrong in (measured / 2, measured * 2):
        assert not HAND_LOW * hand_ps <= wrong <= HAND_HIGH * hand_ps
