"""Reference string generator, string tiler and netlister."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from wadtile import ladder, library, netlist, tech
from wadtile.checks.netlists import chain_differences
from wadtile.ladder import StringError, StringPlacement
from wadtile.placement import PlacementError

from test_tiler import texts

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = (ROOT / "designs" / "interpolator" / "reference" / "reference_string.spice").read_text()
STRING = library.STRING
TAPS = {tap: node for tap, node in STRING.taps.items() if tap not in ("VSS", "VDD")}
ARGUMENTS = {"width": STRING.unit.width, "length": STRING.unit.length, "units": STRING.units,
             "columns": len(STRING.rows[0]) - 2, "taps": TAPS}


def generated(**changes):
    return ladder.reference_string("reference_string", **{**ARGUMENTS, **changes})


def compare(placement):
    return chain_differences(REFERENCE, netlist.string_subckt(placement), "reference_string")


def test_library_string_is_the_table():
    assert generated() == STRING
    assert STRING.units == 576
    assert STRING.taps["VSS"] == 0 and STRING.taps["VDD"] == 576


def test_dac_taps_are_centred_on_vctrl():
    taps = ladder.dac_taps(239)
    print(taps)
    assert len(taps) == 33
    assert (taps["V0"], taps["VCTRL"], taps["V32"]) == (223, 239, 255)
    assert "V16" not in taps
    assert sorted(taps.values()) == list(range(223, 256))


def test_grid_has_a_dummy_at_each_row_end():
    rows = ladder.grid(576, 29)
    print("\n".join(rows))
    assert len(rows) == 20 and {len(row) for row in rows} == {31}
    assert all(row[0] == row[-1] == "D" for row in rows)
    assert sum(row.count("R") for row in rows) == 576


@pytest.mark.parametrize("units, fill", [(580, ""), (576, "DDDD"), (551 + 1, "D" * 28)])
def test_last_row_starts_where_its_run_starts(units, fill):
    top = ladder.grid(units, 29)[0]
    print(top)
    assert top == "D" + fill + "R" * (29 - len(fill)) + "D"


def test_netlist_matches_the_reference():
    assert compare(STRING) == []


def test_exchanged_taps_differ_in_both_orders():
    taps = dict(TAPS)
    taps["V0"], taps["V32"] = taps["V32"], taps["V0"]
    found = compare(generated(taps=taps))
    print("\n".join(found))
    assert any(line.startswith("only in reference") for line in found)
    assert any(line.startswith("only in generated") for line in found)


@pytest.mark.parametrize("shift", [-1, 1], ids=["one-below", "one-above"])
def test_tap_one_node_off_differs(shift):
    found = compare(generated(taps={**TAPS, "VMID": 288 + shift}))
    print("\n".join(found))
    assert found


def test_unit_missing_differs():
    assert compare(generated(units=575))


def test_netlist_lines_follow_the_drawing():
    lines = netlist.string_subckt(STRING).splitlines()
    units = [line for line in lines if line.startswith("XR")]
    assert len(units) == 576
    assert units[0].split()[1:4] == ["VSS", "N1", "VSS"]
    assert units[1].split()[1:4] == ["N2", "N1", "VSS"]
    assert lines[-2] == "XDUMMY VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.51 mult=44 m=44"


def test_rising_alternates_along_a_row_and_keeps_up_a_row():
    rising = STRING.rising()
    assert rising[:4] == [True, False, True, False]
    assert rising[28] and rising[29]


REFUSED = [
    pytest.param({"taps": {**TAPS, "VMID": 577}}, "tap VMID at node 577 lies outside the string", id="tap-above"),
    pytest.param({"taps": {**TAPS, "VMID": -1}}, "tap VMID at node -1 lies outside the string", id="tap-below"),
    pytest.param({"taps": {**TAPS, "VMID": 288.0}}, "tap VMID at node 288.0 is not a whole node number",
                 id="tap-not-whole"),
    pytest.param({"taps": {**TAPS, "VBIAS": 255}}, "taps V32 and VBIAS are both on node 255", id="two-taps-one-node"),
    pytest.param({"taps": {**TAPS, "VMID": 576}}, "taps VMID and VDD are both on node 576", id="tap-on-the-end"),
    pytest.param({"taps": {**TAPS, "VDD": 300}}, "tap VDD is an end of the string", id="end-as-inner-tap"),
    pytest.param({"taps": {**TAPS, "V MID": 300}}, "tap name 'V MID' is not a SPICE node name", id="tap-name"),
    pytest.param({"width": 3.0}, "resistor width 3.0 um is not modelled", id="width-not-modelled"),
    pytest.param({"length": 0.6}, "unit res_high_po_w5p73_l0p6 is not a leaf of the catalogue", id="unit-not-a-leaf"),
    pytest.param({"length": 0.3}, "below the 0.51 um minimum", id="unit-too-short"),
    pytest.param({"columns": 28}, "28 columns are refused", id="even-columns"),
    pytest.param({"columns": 0}, "0 columns are refused", id="no-column"),
    pytest.param({"units": 1}, "1 units are refused", id="one-unit"),
]


@pytest.mark.parametrize("changes, message", REFUSED)
def test_generator_refuses(changes, message):
    with pytest.raises(StringError, match=message):
        generated(**changes)


def test_limits_accepted():
    placement = generated(taps={**TAPS, "VMID": 575}, columns=1)
    assert placement.taps["VMID"] == 575 and len(placement.rows) == 576


PLACEMENT_REFUSED = [
    pytest.param({"rows": ("DRRRD", "DRRD")}, "rows are ragged", id="ragged"),
    pytest.param({"rows": ("DRXRD",)}, "unknown letter 'X'", id="unknown-letter"),
    pytest.param({"rows": ("DDDDD",)}, "dummies only", id="dummies-only"),
    pytest.param({"rows": ("DRDRD",)}, "the units of row 1 are not side by side", id="gap-in-a-row"),
    pytest.param({"rows": ("DDRRD", "DRRDD")}, "does not join the next", id="row-end-not-under-the-next"),
    pytest.param({"rows": ("DRRD", "DRRD")}, "does not join the next", id="climbs-from-a-falling-unit"),
    pytest.param({"leaf": "nfet_w2_l6_f1"}, "is not a resistor segment", id="leaf-not-a-resistor"),
    pytest.param({"ring": "ntap"}, "a ntap ring cannot tie the substrate", id="ntap-ring"),
    pytest.param({"taps": {"VSS": 1, "VDD": 3}}, "node 0, the string's start, must be the supply tap", id="no-supply"),
    pytest.param({"taps": {"VSS": 0, "VDD": 2}}, "node 3, the string's end, has no tap", id="no-end"),
]


@pytest.mark.parametrize("changes, message", PLACEMENT_REFUSED)
def test_placement_refuses(changes, message):
    fields = {"name": "small", "rows": ("DRRRD",), "leaf": STRING.leaf, "taps": {"VSS": 0, "VDD": 3}, **changes}
    with pytest.raises(PlacementError, match=message):
        StringPlacement(**fields)


CELL = next(cell for cell in library.CELLS if cell.name == STRING.name)


@pytest.fixture(scope="module")
def layout():
    return library.layout_of(CELL)


def test_pins_and_bodies(layout):
    assert CELL.placement is STRING
    inner = [tap for tap in STRING.ports if tap not in ("VSS", "VDD")]
    assert texts(layout, "met2_label") == sorted(inner)
    assert texts(layout, "met1_label") == ["VDD", "VSS"]
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly"])))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["poly_res"])))
    bodies = (poly & marker).merged()
    print(f"{bodies.count()} resistor bodies")
    assert bodies.count() == STRING.units + STRING.count("D")
    assert len(list(layout.each_cell())) == 1


def test_each_tap_has_its_own_track(layout):
    top = layout.top_cell()
    lines = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
    assert lines.count() == len(STRING.ports) - 2


@pytest.mark.parametrize("patch", ["ladder_short_lvs.patch", "ladder_short_taps.patch"])
def test_fault_patch_applies(patch):
    path = ROOT / "tests" / "faults" / patch
    print(f"patch --dry-run -p1 < {path}")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr


def test_tiler_refuses_a_string_without_a_dummy_before_it():
    bare = StringPlacement(name="bare", rows=("RRR",), leaf=STRING.leaf, taps={"VSS": 0, "VDD": 3})
    with pytest.raises(PlacementError, match="the first unit has no dummy on its left"):
        library.layout_of(library.TiledString(bare, dac=(), bias="VSS", mid="VDD"))
