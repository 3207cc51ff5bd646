"""Bench decks, as the deck generator writes them, against the library and its rows."""

import re
import tomllib
from pathlib import Path

import pytest

from wadtile import decks, library, netlist

ROOT = Path(__file__).resolve().parent.parent
DECKS = {name: decks.render(name, decks.cells_of(name)) for name in decks.BENCHES}
CONFIG = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
MOS_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.RingedMos)]
RESISTOR_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.RingedResistor)]
MIM_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.MimCell)]
MIRROR_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.MirrorArray)]
POINTS = ("sat", "lin", "full")


def instance_words(bench, name):
    """The words of the deck's instance line of that name."""
    lines = [line.split() for line in DECKS[bench].splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} is on {len(lines)} lines of {bench}"
    return lines[0]


def rows_of(bench):
    """Each row of the configuration on a figure of that bench, by figure name."""
    return {row["figure"].split(".", 1)[1]: row for row in CONFIG["spec"] if row["figure"].startswith(f"{bench}.")}


def printed(bench, prefix):
    return set(re.findall(rf'echo "({prefix}\w+) = ', DECKS[bench]))


def test_config_lists_every_cell():
    print("library.toml cells:", CONFIG["library"]["cells"])
    assert sorted(CONFIG["library"]["cells"]) == sorted(cell.name for cell in library.CELLS)


def test_config_lists_each_bench_once():
    decked = [bench for bench in CONFIG["bench"] if "deck" in bench]
    assert sorted(bench["name"] for bench in decked) == sorted(DECKS)
    for bench in decked:
        assert bench["deck"] == f"build/benches/{bench['name']}.sp"


def test_command_benches_name_their_cell():
    commands = [bench for bench in CONFIG["bench"] if "deck" not in bench]
    print("command benches:", [bench["name"] for bench in commands])
    assert [bench["name"] for bench in commands] == ["mim_coupling"]
    for bench in commands:
        assert bench["cell"] in CONFIG["library"]["cells"]
        assert "$SIGNOFF_NETLIST" in bench["command"]


def test_coupling_command_follows_the_bank():
    """The coupling command names the library bank's RAMP, its slices and the row's figure."""
    bench = next(bench for bench in CONFIG["bench"] if bench["name"] == "mim_coupling")
    cell = next(cell for cell in library.CELLS if cell.name == bench["cell"])
    words = bench["command"].split()
    option = {words[index]: words[index + 1] for index in range(len(words) - 1) if words[index].startswith("--")}
    print(f"{bench['name']}: {option}")
    assert option["--victim"] == cell.plates[0] == cell.placement.ramp
    assert option["--aggressors"].split(",") == list(cell.slices)
    figures = [row["figure"] for row in CONFIG["spec"] if row["figure"].startswith("mim_coupling.")]
    assert figures == [f"mim_coupling.{option['--figure']}"]


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
@pytest.mark.parametrize("point", POINTS)
def test_plain_device_is_the_netlister_line(cell, point):
    leaf = cell.mos.name
    plain = instance_words("leaf_mos", f"Xkit_{point}_{leaf}")
    written = netlist.mos_line("M1", ("D", "G", "S", "B"), cell.mos).split()
    assert plain[5:] == written[5:]
    assert instance_words("leaf_mos", f"Xcell_{point}_{leaf}")[5] == cell.name


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
@pytest.mark.parametrize("point", POINTS)
def test_ratio_is_cell_over_kit(cell, point):
    leaf = cell.mos.name
    pattern = rf"let ratio = i\(Vcell_{point}_{leaf}\) / i\(Vkit_{point}_{leaf}\)\s+echo \"id_ratio_{point}_{leaf} = "
    assert re.search(pattern, DECKS["leaf_mos"])


@pytest.mark.parametrize("cell", MOS_CELLS, ids=lambda cell: cell.name)
def test_bias_current_follows_width(cell):
    leaf = cell.mos.name
    source = instance_words("leaf_mos", f"Ibias_{leaf}")
    total = cell.mos.width * cell.mos.fingers
    assert " ".join(source[3:]) == f"{{{total:g} * density}}"


def test_every_mos_figure_has_a_row():
    figures = printed("leaf_mos", "id_ratio_")
    rows = rows_of("leaf_mos")
    print(f"{len(figures)} figures printed, {len(rows)} rows")
    assert figures == set(rows)
    assert len(figures) == len(MOS_CELLS) * len(POINTS)


def test_mos_rows_hold_three_percent():
    for row in rows_of("leaf_mos").values():
        assert (row["min"], row["max"]) == (0.97, 1.03), row["name"]
        assert row.get("stretch", False) == row["name"].startswith("id_ratio_full_"), row["name"]


@pytest.mark.parametrize("cell", RESISTOR_CELLS, ids=lambda cell: cell.name)
def test_plain_resistor_is_the_netlister_line(cell):
    leaf = cell.segment.name
    plain = instance_words("leaf_res", f"Xkit_{leaf}")
    written = netlist.resistor_line("R1", ("R0", "R1", "B"), cell.segment).split()
    assert plain[1:4] == [f"kp_{leaf}", "0", "0"]
    assert plain[4:] == written[4:]
    assert instance_words("leaf_res", f"Xcell_{leaf}")[1:] == [f"cp_{leaf}", "0", "0", cell.name]


@pytest.mark.parametrize("cell", RESISTOR_CELLS, ids=lambda cell: cell.name)
def test_resistance_is_bias_over_current(cell):
    leaf = cell.segment.name
    deck = DECKS["leaf_res"]
    assert instance_words("leaf_res", f"Vcell_{leaf}")[1:] == ["top", f"cp_{leaf}", "0"]
    assert instance_words("leaf_res", f"Vkit_{leaf}")[1:] == ["top", f"kp_{leaf}", "0"]
    assert re.search(rf"let r_cell = 0\.1 / i\(Vcell_{leaf}\)\s+let r_kit = 0\.1 / i\(Vkit_{leaf}\)\s+"
                     rf"let r_ratio = r_cell / r_kit\s", deck)
    assert re.search(r"^\.param vtest = 0\.1$", deck, re.M)


def test_every_resistor_has_a_two_percent_row():
    figures = printed("leaf_res", "r_ratio_")
    rows = rows_of("leaf_res")
    assert figures == set(rows) == {f"r_ratio_{cell.segment.name}" for cell in RESISTOR_CELLS}
    for row in rows.values():
        assert (row["min"], row["max"]) == (0.98, 1.02), row["name"]
        assert not row.get("stretch", False)


@pytest.mark.parametrize("cell", MIM_CELLS, ids=lambda cell: cell.name)
def test_plain_mim_is_the_netlister_line(cell):
    leaf = cell.unit.name
    plain = instance_words("leaf_mim", f"Xkit_{leaf}")
    written = netlist.mim_line("C1", ("TOP", "BOTTOM"), cell.unit).split()
    assert plain[1:3] == ["drive", f"kb_{leaf}"]
    assert plain[3:] == written[3:]


@pytest.mark.parametrize("cell", MIM_CELLS, ids=lambda cell: cell.name)
def test_mim_runs_drive_the_right_plate(cell):
    leaf = cell.unit.name
    assert instance_words("leaf_mim", f"Xplate_{leaf}")[1:] == ["drive", f"pb_{leaf}", cell.name]
    assert instance_words("leaf_mim", f"Vplate_{leaf}")[1:3] == [f"pb_{leaf}", "0"]
    assert instance_words("leaf_mim", f"Xbottom_{leaf}")[1:] == [f"bt_{leaf}", f"bb_{leaf}", cell.name]
    assert instance_words("leaf_mim", f"Vbottom_{leaf}")[1:3] == ["drive", f"bb_{leaf}"]
    assert instance_words("leaf_mim", f"Vtop_{leaf}")[1:3] == [f"bt_{leaf}", "0"]
    assert re.search(r"let c_ratio = c_cell / c_kit\s", DECKS["leaf_mim"])


def test_every_mim_has_a_one_percent_row():
    figures = printed("leaf_mim", "c_ratio_")
    rows = rows_of("leaf_mim")
    assert figures == set(rows) == {f"c_ratio_{cell.unit.name}" for cell in MIM_CELLS}
    for row in rows.values():
        assert (row["min"], row["max"]) == (0.99, 1.01), row["name"]
        assert not row.get("stretch", False)
    assert printed("leaf_mim", "c_bottom_") == {f"c_bottom_{cell.unit.name}" for cell in MIM_CELLS}



@pytest.mark.parametrize("cell", MIRROR_CELLS, ids=lambda cell: cell.name)
def test_mirror_holds_output_at_the_reference_gate(cell):
    name = cell.name
    pins = dict(zip(cell.ports, instance_words("mirror", f"Xmirror_{name}")[1:-1]))
    assert pins["REF"] == pins["GATE"] == f"ref_{name}"
    assert pins["OUT"] == f"out_{name}"
    assert instance_words("mirror", f"Ehold_{name}")[1:] == [f"hold_{name}", "0", f"ref_{name}", "0", "1"]
    sense = instance_words("mirror", f"Vout_{name}")[1:3]
    assert sense == ([f"hold_{name}", f"out_{name}"] if cell.kind == "nfet" else [f"out_{name}", f"hold_{name}"])


def test_every_mirror_has_its_rows():
    figures = printed("mirror", "ratio_error_pct_")
    assert figures == {f"ratio_error_pct_{cell.name}" for cell in MIRROR_CELLS}
    rows = [row for row in CONFIG["spec"] if row["figure"].startswith("mirror.ratio_error_pct_")]
    nominal = {row["figure"] for row in rows if "samples" not in row}
    spread = {row["figure"]: row for row in rows if "samples" in row}
    assert nominal == {f"mirror.{figure}" for figure in figures}
    for row in rows:
        if "samples" not in row:
            assert (row["min"], row["max"], row.get("stretch", False)) == (-0.2, 0.2, False), row["name"]
    assert sorted(spread) == sorted(f"mirror.ratio_error_pct_{cell.name}" for cell in MIRROR_CELLS if cell.ratio == 16)
    for row in spread.values():
        assert (row["samples"], row["statistic"], row["max"], row["stretch"]) == (40, "sigma", 0.8, True)
        assert row["corners"] == ["tt_hot", "tt_cold"]


STRING_CELLS = [cell for cell in library.CELLS if isinstance(cell, library.TiledString)]
# Figures the string decks print for the library guide, with no row
GUIDE_ONLY = ("string_current_ua_", "tap_v_", "step_dwell_residual_lsb_")


@pytest.mark.parametrize("bench", ["string", "tap_settling"])
def test_every_string_row_names_a_printed_figure(bench):
    figures = printed(bench, "")
    rows = rows_of(bench)
    print(f"{bench}: {len(figures)} figures printed, rows on {sorted(rows)}")
    assert set(rows) <= figures
    assert {figure for figure in figures - set(rows) if not figure.startswith(GUIDE_ONLY)} == set()


def test_string_rows_hold_their_limits():
    for cell in STRING_CELLS:
        name = cell.name
        rows = {**rows_of("string"), **rows_of("tap_settling")}
        assert (rows[f"tap_error_lsb_{name}"]["min"], rows[f"tap_error_lsb_{name}"]["max"]) == (-0.02, 0.02)
        assert (rows[f"mid_error_pct_{name}"]["min"], rows[f"mid_error_pct_{name}"]["max"]) == (-0.1, 0.1)
        span = rows[f"span_error_pct_{name}"]
        assert (span["max"], span["samples"], span["statistic"]) == (0.5, 40, "sigma")
        assert not span.get("stretch", False)
        assert rows[f"tap_tau_ns_{name}"]["max"] == 0.31


@pytest.mark.parametrize("cell", STRING_CELLS, ids=lambda cell: cell.name)
def test_string_deck_sets_each_tap_against_its_node(cell):
    deck = DECKS["string"]
    for tap in cell.dac:
        node = cell.placement.taps[tap]
        assert f"let error = (volts - v(vdd) * {node} / {cell.placement.units}) / 0.003125" in deck
    words = instance_words("string", f"Xstring_{cell.name}")
    assert words[1] == "0" and words[-2] == f"top_{cell.name}" and words[-1] == cell.name
    assert instance_words("string", f"Vsense_{cell.name}")[1:] == ["vdd", f"top_{cell.name}", "0"]
