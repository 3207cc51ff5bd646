"""Ring check of matched arrays."""

import sys
from pathlib import Path

import klayout.db as db

from wadtile import tech
from wadtile.library import PLACEMENTS


class RingCheckError(RuntimeError):
    """A GDS that the ring check cannot judge."""


def read_layout(path):
    """The layout of the GDS at path, refusing a missing or unreadable file or one without a single top cell."""
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"cannot read {path}: {error}") from None
    tops = len(layout.top_cells())
    if tops != 1:
        raise RingCheckError(f"{path} holds {tops} top cells where one is expected")
    return layout


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def ring_fault(layout):
    """Why no closed ring of tap surrounds every device of the layout, or None when one does.

    A device is a gate, diff under poly, a resistor body, poly under the
    poly resistor marker, or a MIM capacitor's capm. A ring surrounds the
    devices when one of the holes of a merged tap polygon holds all of them.
    """
    devices = ((region(layout, "diff") & region(layout, "poly"))
               + (region(layout, "poly") & region(layout, "poly_res"))
               + region(layout, "capm"))
    if devices.is_empty():
        return "no device found in the layout"
    taps = list(region(layout, "tap").each())
    if not taps:
        return "no tap in the layout"
    for polygon in taps:
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (devices - hole).is_empty():
                return None
    return "no closed loop of tap holds all its devices"


def check(placements, folder):
    """Judge each matched placement's GDS in folder; return one line per placement and the failure count.

    A GDS that cannot be read counts as a failure, never as a pass.
    """
    lines = []
    failures = 0
    for placement in placements:
        if not placement.matched:
            lines.append(f"single group {placement.name}: not matched, no ring needed")
            continue
        try:
            fault = ring_fault(read_layout(Path(folder) / f"{placement.name}.gds"))
        except RingCheckError as error:
            lines.append(f"cannot check {placement.name}: {error}")
            failures += 1
            continue
        if fault:
            lines.append(f"open ring {placement.name}: {fault}")
            failures += 1
        else:
            lines.append(f"closed ring {placement.name}")
    return lines, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else "build/gds"
    print(f"ring check: {len(PLACEMENTS)} arrays in {folder}")
    lines, failures = check(PLACEMENTS, folder)
    for line in lines:
        print(line)
    matched = sum(placement.matched for placement in PLACEMENTS)
    print(f"ring check: {matched} matched, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
