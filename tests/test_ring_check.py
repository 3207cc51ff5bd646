"""Ring check of matched arrays."""

import dataclasses

import klayout.db as db
import pytest

from wadtile import library, tech
from wadtile.checks import rings
from wadtile.leaves.ring import ring_width

GRID = tech.dbu(tech.GRID_UM)
INTERDIGITATED, COMMON_CENTROID = library.ARRAYS
SINGLE = dataclasses.replace(INTERDIGITATED, name="nfet_single", rows=("DAAAAD",),
                             nets={"A": INTERDIGITATED.nets["A"]}, ring=None)


def build(placement, folder):
    """Write the placement's GDS into folder, through its library cell where it has one, and return the layout."""
    cell = next((cell for cell in library.CELLS if getattr(cell, "placement", None) == placement),
                library.TiledArray(placement))
    layout = library.layout_of(cell)
    layout.write(str(folder / f"{placement.name}.gds"))
    print(f"built {placement.name} in {folder}")
    return layout


def rewrite_tap(layout, folder, change):
    """Replace the tap layer of the layout's top cell by change(tap region) and write it again."""
    top = layout.top_cell()
    layer = layout.layer(*tech.LAYERS["tap"])
    tap = change(db.Region(top.shapes(layer)))
    top.shapes(layer).clear()
    top.shapes(layer).insert(tap)
    layout.write(str(folder / f"{top.name}.gds"))


def one_grid_gap(tap):
    """Cut a one-grid gap across the ring's left side."""
    outer = tap.bbox()
    middle = outer.center().y // GRID * GRID
    return tap - db.Region(db.Box(outer.left, middle, outer.left + ring_width(), middle + GRID))


def test_built_arrays_closed(tmp_path):
    for placement in library.PLACEMENTS:
        build(placement, tmp_path)
    lines, failures = rings.check(library.PLACEMENTS, tmp_path)
    assert failures == 0
    assert lines == [f"closed ring {placement.name}" for placement in library.PLACEMENTS]


@pytest.mark.parametrize("placement", library.PLACEMENTS, ids=lambda placement: placement.name)
def test_one_grid_gap_is_open(tmp_path, placement):
    rewrite_tap(build(placement, tmp_path), tmp_path, one_grid_gap)
    lines, failures = rings.check([placement], tmp_path)
    assert failures == 1
    assert lines == [f"open ring {placement.name}: no closed loop of tap holds all its devices"]


@pytest.mark.parametrize("missing", [0, 1], ids=["first-missing", "second-missing"])
def test_ring_missing_from_one_of_two(tmp_path, missing):
    layouts = [build(placement, tmp_path) for placement in library.ARRAYS]
    rewrite_tap(layouts[missing], tmp_path, lambda tap: db.Region())
    lines, failures = rings.check(library.ARRAYS, tmp_path)
    assert failures == 1
    names = [placement.name for placement in library.ARRAYS]
    assert lines[missing] == f"open ring {names[missing]}: no tap in the layout"
    assert lines[1 - missing] == f"closed ring {names[1 - missing]}"


def test_ring_field_does_not_drop_the_check(tmp_path):
    unringed = dataclasses.replace(COMMON_CENTROID, ring=None)
    build(unringed, tmp_path)
    lines, failures = rings.check([unringed], tmp_path)
    assert (lines, failures) == ([f"open ring {unringed.name}: no tap in the layout"], 1)


def test_device_outside_the_ring_is_open(tmp_path):
    layout = build(INTERDIGITATED, tmp_path)
    top = layout.top_cell()
    outside = top.bbox().moved(top.bbox().width() + 10 * GRID, 0)
    gate = db.Box(outside.left, outside.bottom, outside.left + 100 * GRID, outside.bottom + 100 * GRID)
    for name in ("diff", "poly"):
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(gate)
    layout.write(str(tmp_path / f"{INTERDIGITATED.name}.gds"))
    lines, failures = rings.check([INTERDIGITATED], tmp_path)
    assert failures == 1 and lines[0].startswith(f"open ring {INTERDIGITATED.name}")


@pytest.mark.parametrize("layers, caught", [(("poly", "poly_res"), True), (("poly",), False)],
                         ids=["resistor-body", "plain-poly"])
def test_resistor_body_outside_the_ring_is_open(tmp_path, layers, caught):
    layout = build(library.STRING, tmp_path)
    top = layout.top_cell()
    outside = top.bbox().moved(top.bbox().width() + 10 * GRID, 0)
    body = db.Box(outside.left, outside.bottom, outside.left + 100 * GRID, outside.bottom + 100 * GRID)
    for name in layers:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(body)
    layout.write(str(tmp_path / f"{library.STRING.name}.gds"))
    lines, failures = rings.check([library.STRING], tmp_path)
    print(lines)
    assert failures == int(caught)
    assert lines[0].startswith("open ring" if caught else "closed ring")


def test_mim_unit_outside_the_ring_is_open(tmp_path):
    layout = build(library.BANK, tmp_path)
    top = layout.top_cell()
    outside = top.bbox().moved(top.bbox().width() + 10 * GRID, 0)
    capm = db.Box(outside.left, outside.bottom, outside.left + 200 * GRID, outside.bottom + 200 * GRID)
    top.shapes(layout.layer(*tech.LAYERS["capm"])).insert(capm)
    layout.write(str(tmp_path / f"{library.BANK.name}.gds"))
    lines, failures = rings.check([library.BANK], tmp_path)
    assert (failures, lines[0].split(":")[0]) == (1, f"open ring {library.BANK.name}")


def test_single_group_without_ring_is_not_matched(tmp_path):
    build(SINGLE, tmp_path)
    lines, failures = rings.check([SINGLE], tmp_path)
    assert failures == 0
    assert lines == [f"single group {SINGLE.name}: not matched, no ring needed"]


def test_missing_gds_fails(tmp_path):
    lines, failures = rings.check([INTERDIGITATED], tmp_path)
    assert failures == 1
    assert lines[0].startswith(f"cannot check {INTERDIGITATED.name}: no GDS at")


@pytest.mark.parametrize("content", [b"", b"not a stream file\n" * 20, bytes(range(256)) * 4],
                         ids=["empty", "text", "bytes"])
def test_garbled_gds_fails(tmp_path, content):
    (tmp_path / f"{INTERDIGITATED.name}.gds").write_bytes(content)
    lines, failures = rings.check([INTERDIGITATED], tmp_path)
    assert failures == 1
    assert lines[0].startswith(f"cannot check {INTERDIGITATED.name}:")


def test_two_top_cells_fail(tmp_path):
    layout = build(INTERDIGITATED, tmp_path)
    layout.create_cell("stray")
    layout.write(str(tmp_path / f"{INTERDIGITATED.name}.gds"))
    lines, failures = rings.check([INTERDIGITATED], tmp_path)
    assert failures == 1
    assert "holds 2 top cells" in lines[0]


def test_layout_without_devices_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    layout.create_cell(INTERDIGITATED.name).shapes(layout.layer(*tech.LAYERS["tap"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / f"{INTERDIGITATED.name}.gds"))
    lines, failures = rings.check([INTERDIGITATED], tmp_path)
    assert (lines, failures) == ([f"open ring {INTERDIGITATED.name}: no device found in the layout"], 1)


def test_main_exit_codes(tmp_path, capsys):
    for placement in library.PLACEMENTS:
        build(placement, tmp_path)
    assert rings.main([str(tmp_path)]) == 0
    (tmp_path / f"{COMMON_CENTROID.name}.gds").unlink()
    assert rings.main([str(tmp_path)]) == 1
    assert "cannot check pfet_pair_common_centroid" in capsys.readouterr().out
