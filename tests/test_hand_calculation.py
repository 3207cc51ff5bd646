"""Hand calculations of the resistor, MIM, mirror, string and bank benches."""

import os
import subprocess
from pathlib import Path

import pytest

from wadtile import bank, library
from wadtile.checks import coupling

ROOT = Path(__file__).resolve().parent.parent
# Run each bench once at tt_hot. Agreement within 1 % catches a factor of 2,
# a swapped width and length, and a bench that measures the wrong plate.
CORNER = "tt_hot"
TEMPERATURE = 125.0
TOLERANCE = 0.01
STRING_UNIT = "res_high_po_w5p73_l0p51"
REFERENCE_STRING = library.STRING
CELL_OF_STRING = next(cell for cell in library.CELLS if cell.name == REFERENCE_STRING.name)
TREE_LOAD = 10e-15
BANK_UNIT = "mim_w5p4_l5p4"
RESISTORS = {cell.segment.name: cell.segment for cell in library.CELLS if isinstance(cell, library.RingedResistor)}
UNITS = {cell.unit.name: cell.unit for cell in library.CELLS if isinstance(cell, library.MimCell)}
MIRRORS = {cell.name: cell for cell in library.CELLS if isinstance(cell, library.MirrorArray)}
BANK = library.BANK
CELL_OF_BANK = next(cell for cell in library.CELLS if isinstance(cell, library.TiledBank))
COUPLING_CASE = ROOT / "tests" / "cases" / "coupling_bank.spice"


def res_high_po_ohms(width, length, temperature):
    """Resistance of sky130_fd_pr__res_high_po at tt, from the kit's model.

    The model is one head term of 345.8312 ohm um over (weff + 0.1558 um) and
    a body of 325 ohm per square over weff by leff, whose temperature
    coefficients are 0.514e-3 and 0.122e-5 about 30 C. The head has none.
    """
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    leff = length + 0.247
    head = 345.8312 / (weff + 0.1558)
    rise = temperature - 30.0
    body = 325.0 * leff / weff * (1 + 0.514e-3 * rise + 0.122e-5 * rise ** 2)
    return head + body


def cap_mim_femtofarads(width, length):
    """Capacitance of sky130_fd_pr__cap_mim_m3_1 at tt: 2 fF/um2 times (w + 0.15)(l + 0.15)."""
    return 2.0 * (width + 0.15) * (length + 0.15)


def parse_figures(text, bench, corner):
    """The figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    heading = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(heading)]
    if len(lines) != 1:
        raise ValueError(f"signoff sim printed {len(lines)} figure lines for {bench} at {corner}, not 1")
    figures = {}
    for item in lines[0][len(heading):].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not name or name in figures:
            raise ValueError(f"unparsed figure {item!r} of {bench} at {corner}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"unparsed value in {item!r} of {bench} at {corner}") from None
    return figures


def run_log_figures(path):
    """Every figure that a run's log prints as 'name = value', each name with its values in order.

    A missing log, or a figure line whose value is not a number, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no run log at {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or not name.isidentifier():
            continue
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            raise ValueError(f"unparsed value in {line!r} of {path}") from None
    return figures


def agrees(measured, hand, tolerance=TOLERANCE):
    """Whether a measured figure lies within tolerance of the hand value, as a fraction."""
    return abs(measured / hand - 1) <= tolerance


def simulate(bench):
    """Run bench once at tt_hot without mismatch and return what signoff sim prints."""
    print(f"signoff sim signoff/library.toml {bench} --corner {CORNER} --samples 0")
    result = subprocess.run(["signoff", "sim", "signoff/library.toml", bench, "--corner", CORNER, "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 0, f"signoff sim {bench} exited {result.returncode}: {result.stderr[-2000:]}"
    return result.stdout


def run_bench(bench):
    """The figures of one run of bench at tt_hot without mismatch, as signoff sim prints them."""
    return parse_figures(simulate(bench), bench, CORNER)


@pytest.fixture(scope="module")
def resistor_figures():
    return run_bench("leaf_res")


@pytest.fixture(scope="module")
def mim_figures():
    return run_bench("leaf_mim")


@pytest.fixture(scope="module")
def mirror_figures():
    return run_bench("mirror")


@pytest.mark.parametrize("name", sorted(MIRRORS))
def test_mirror_ratio_against_m(mirror_figures, name):
    hand = MIRRORS[name].ratio
    measured = mirror_figures[f"ratio_{name}"]
    print(f"{name}: hand {hand}, extracted {measured:.4f}")
    assert agrees(measured, hand)


def test_exchanged_mirror_sides_miss():
    assert not agrees(1 / 16, 16) and not agrees(32.0, 16) and not agrees(8.0, 16)


def test_string_unit_against_the_model(resistor_figures):
    segment = RESISTORS[STRING_UNIT]
    hand = res_high_po_ohms(segment.width, segment.length, TEMPERATURE)
    cell = resistor_figures[f"r_cell_{STRING_UNIT}"]
    print(f"{STRING_UNIT}: hand {hand:.2f} ohm, extracted cell {cell:.2f} ohm")
    assert agrees(cell, hand)


@pytest.mark.parametrize("name", sorted(RESISTORS))
def test_plain_resistor_against_the_model(resistor_figures, name):
    segment = RESISTORS[name]
    hand = res_high_po_ohms(segment.width, segment.length, TEMPERATURE)
    plain = resistor_figures[f"r_kit_{name}"]
    print(f"{name}: hand {hand:.2f} ohm, plain kit resistor {plain:.2f} ohm")
    assert agrees(plain, hand)


def test_bank_unit_against_the_model(mim_figures):
    unit = UNITS[BANK_UNIT]
    hand = cap_mim_femtofarads(unit.width, unit.length)
    cell = mim_figures[f"c_cell_{BANK_UNIT}"]
    print(f"{BANK_UNIT}: hand {hand:.3f} fF, extracted cell {cell:.3f} fF")
    assert agrees(cell, hand)


@pytest.mark.parametrize("name", sorted(UNITS))
def test_plain_mim_against_the_model(mim_figures, name):
    unit = UNITS[name]
    hand = cap_mim_femtofarads(unit.width, unit.length)
    plain = mim_figures[f"c_kit_{name}"]
    print(f"{name}: hand {hand:.3f} fF, plain kit capacitor {plain:.3f} fF")
    assert agrees(plain, hand)


def test_bottom_plate_is_printed(mim_figures):
    for name in UNITS:
        assert mim_figures[f"c_bottom_{name}"] > 0


def test_swapped_resistor_sides_miss():
    assert not agrees(res_high_po_ohms(2.85, 0.65, TEMPERATURE), res_high_po_ohms(0.65, 2.85, TEMPERATURE))


def test_agreement_just_past_the_tolerance():
    assert agrees(100.99, 100.0) and agrees(99.01, 100.0)
    assert not agrees(101.01, 100.0) and not agrees(98.99, 100.0)
    assert not agrees(200.0, 100.0) and not agrees(50.0, 100.0)


def test_parse_figures():
    text = "row x, met\nleaf_res tt_hot: r_cell_a=215.1, r_kit_a=214.35, r_ratio_a=1.0036\nNot a sign-off.\n"
    assert parse_figures(text, "leaf_res", "tt_hot") == {"r_cell_a": 215.1, "r_kit_a": 214.35, "r_ratio_a": 1.0036}


@pytest.mark.parametrize("text, message", [
    pytest.param("", "printed 0 figure lines", id="missing"),
    pytest.param("leaf_res tt_cold: r_cell_a=1.0\n", "printed 0 figure lines", id="other-corner"),
    pytest.param("leaf_res tt_hot: a=1\nleaf_res tt_hot: a=2\n", "printed 2 figure lines", id="twice"),
    pytest.param("leaf_res tt_hot: r_cell_a=2x15\n", "unparsed value", id="garbled-value"),
    pytest.param("leaf_res tt_hot: r_cell_a 215\n", "unparsed figure", id="no-equals"),
    pytest.param("leaf_res tt_hot: =215\n", "unparsed figure", id="no-name"),
    pytest.param("leaf_res tt_hot: a=1, a=2\n", "unparsed figure", id="repeated-name"),
])
def test_parse_figures_refuses(text, message):
    with pytest.raises(ValueError, match=message):
        parse_figures(text, "leaf_res", "tt_hot")


def logged_figures(bench):
    """Every figure that one run of bench at tt_hot writes to its log, each name with its values in order."""
    simulate(bench)
    return run_log_figures(ROOT / f"build/signoff/library.sim.{bench}/spec/{bench}" / CORNER / "run.log")


@pytest.fixture(scope="module")
def string_figures():
    return logged_figures("string")


@pytest.fixture(scope="module")
def settling_figures():
    return logged_figures("tap_settling")


def unit_ohms():
    unit = REFERENCE_STRING.unit
    return res_high_po_ohms(unit.width, unit.length, TEMPERATURE)


def test_string_current_against_the_model(string_figures):
    hand = 1.8 / (REFERENCE_STRING.units * unit_ohms()) * 1e6
    measured, = string_figures[f"string_current_ua_{REFERENCE_STRING.name}"]
    print(f"string current: hand {hand:.3f} uA from {unit_ohms():.2f} ohm a unit, extracted {measured:.3f} uA")
    assert agrees(measured, hand)


@pytest.mark.parametrize("tap", CELL_OF_STRING.dac + (CELL_OF_STRING.bias, CELL_OF_STRING.mid))
def test_tap_voltage_is_its_fraction_of_vdd(string_figures, tap):
    node = REFERENCE_STRING.taps[tap]
    hand = 1.8 * node / REFERENCE_STRING.units
    measured, = string_figures[f"tap_v_{REFERENCE_STRING.name}_{tap}"]
    print(f"{tap} at node {node}: hand {hand:.5f} V, extracted {measured:.5f} V")
    assert abs(measured - hand) <= 1e-3


def test_tap_time_constants_against_the_divider(settling_figures):
    units = REFERENCE_STRING.units
    measured = settling_figures[f"tap_tau_ns_{REFERENCE_STRING.name}"]
    assert len(measured) == len(CELL_OF_STRING.dac)
    for tap, tau in zip(CELL_OF_STRING.dac, measured):
        node = REFERENCE_STRING.taps[tap]
        hand = unit_ohms() * node * (units - node) / units * TREE_LOAD * 1e9
        print(f"{tap}: hand {hand:.5f} ns, extracted {tau:.5f} ns")
        assert agrees(tau, hand)


def test_reversed_taps_miss_the_divider():
    units = REFERENCE_STRING.units
    low, high = (REFERENCE_STRING.taps[tap] for tap in (CELL_OF_STRING.dac[0], CELL_OF_STRING.dac[-1]))
    assert not agrees(low * (units - low), high * (units - high))


def test_run_log_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\ntap_tau_ns_a = 0.1\nnoise line = text here\ntap_tau_ns_a = 0.2\ncurrent = 3e-05\n")
    assert run_log_figures(log) == {"tap_tau_ns_a": [0.1, 0.2], "current": [3e-05]}


def test_run_log_figures_refuses(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        run_log_figures(tmp_path / "missing.log")
    log = tmp_path / "run.log"
    log.write_text("tap_tau_ns_a = 0.1x\n")
    with pytest.raises(ValueError, match="unparsed value"):
        run_log_figures(log)


# MIM bank: each plate against the model and its extracted wiring, and the
# coupling check against the AC current into RAMP

@pytest.fixture(scope="module")
def bank_figures():
    return logged_figures("mim")


@pytest.fixture(scope="module")
def bank_netlist():
    print(f"signoff extract signoff/library.toml {BANK.name}")
    result = subprocess.run(["signoff", "extract", "signoff/library.toml", BANK.name],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract exited {result.returncode}: {result.stderr[-2000:]}"
    path = ROOT / "build" / "extracted" / f"{BANK.name}.spice"
    return coupling.parse_netlist(coupling.read_netlist(path), str(path))


def bank_units(plate):
    return BANK.count(next(letter for letter, net in BANK.nets.items() if net == plate))


@pytest.mark.parametrize("plate", CELL_OF_BANK.plates)
def test_bank_plate_against_the_model(bank_figures, bank_netlist, plate):
    unit = BANK.unit
    units = bank_units(plate)
    wiring = coupling.wiring(bank_netlist, plate)
    hand = units * cap_mim_femtofarads(unit.width, unit.length) + wiring
    measured, = bank_figures[f"c_ff_{plate}_{BANK.name}"]
    print(f"{plate}: hand {hand:.3f} fF from {units} units and {wiring:.3f} fF of wiring, measured {measured:.3f} fF")
    assert agrees(measured, hand)


def test_missing_unit_of_c_misses():
    unit = cap_mim_femtofarads(5.4, 5.4)
    assert bank_units(BANK.ramp) == 8 and BANK.count(bank.CAPACITOR) == 8
    assert not agrees(7 * unit + 30.0, 8 * unit + 30.0)
    assert not agrees(unit + 3.7, 2 * unit + 3.7)


def test_bank_coupling_is_nil_by_both_methods(bank_figures, bank_netlist):
    """Both methods put every slice's coupling into RAMP far below the 0.06 fF row."""
    read = coupling.measure(bank_netlist, BANK.ramp, CELL_OF_BANK.slices)
    for plate in CELL_OF_BANK.slices:
        current, = bank_figures[f"ac_coupling_ff_{plate}_{BANK.name}"]
        print(f"{plate}: check {read[plate]:.3g} fF, AC current {current:.3g} fF")
        assert read[plate] < 0.001 and current < 0.001


def ac_coupling(netlist_path, ports, driven, victim, folder):
    """ngspice's coupling in fF from driven into victim: the AC current into victim at 1 MHz over omega."""
    nodes = " ".join("drive" if port == driven else f"n_{port}" for port in ports)
    senses = "\n".join(f"V{port} n_{port} 0 0" for port in ports if port != driven)
    deck = folder / "coupling.sp"
    deck.write_text(f"""* coupling by the AC current into {victim}
.lib "{os.environ['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "{netlist_path}"
Vdrive drive 0 dc 0 ac 1
{senses}
Xbank {nodes} mim_bank
.control
ac lin 1 1e6 1e6
let coupling = abs(imag(i(V{victim}))) / (2 * pi * 1e6) * 1e15
echo "coupling = $&coupling"
.endc
.end
""")
    print(f"ngspice -b {deck}, {driven} driven")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, f"ngspice exited {result.returncode}: {result.stderr[-2000:]}"
    values = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("coupling = ")]
    assert len(values) == 1, f"ngspice printed {len(values)} coupling lines"
    return float(values[0])


@pytest.mark.parametrize("driven", ["CB0", "CB1"])
def test_coupling_check_against_ac_current(tmp_path, driven):
    """The check's coupling of a slice into RAMP on the hand-made bank, against ngspice within 10 %."""
    netlist = coupling.parse_netlist(coupling.read_netlist(COUPLING_CASE))
    read = coupling.measure(netlist, "RAMP", [driven])[driven]
    current = ac_coupling(COUPLING_CASE, netlist.ports, driven, "RAMP", tmp_path)
    print(f"{driven}: check {read:.5f} fF, AC current {current:.5f} fF")
    assert agrees(current, read, 0.10)
