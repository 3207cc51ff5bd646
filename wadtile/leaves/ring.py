"""Guard-ring leaf: p+ tap in the substrate or n+ tap in an n-well.

The ring is a closed loop of tap, licon, li1 and met1 around an inner box.
The n+ ring also draws the n-well, which covers the ring and all inside it.
"""

from dataclasses import dataclass

import klayout.db as db

from wadtile import tech
from wadtile.leaves.shapes import contact_row, label, size_name

KINDS = {
    "ptap": {"implant": "psdm", "well": None},
    "ntap": {"implant": "nsdm", "well": "nwell"},
}


def ring_width():
    """Width of the tap, li1 and met1 loop, in database units."""
    return tech.rule("licon.1") + 2 * tech.rule("m1.5")


def least_inner():
    """Smallest inner side, at which the implant's hole still meets its spacing rule."""
    return 2 * tech.rule("nsd.5a") + tech.rule("nsd.2")


@dataclass(frozen=True)
class GuardRing:
    """Parameters of one guard ring: its kind and inner box, in um."""

    kind: str
    inner_width: float
    inner_height: float

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"ring kind '{self.kind}' is unknown; use one of {sorted(KINDS)}")
        least = least_inner() * tech.DBU_UM
        for side, value in (("width", self.inner_width), ("height", self.inner_height)):
            if value < least - 1e-9:
                raise ValueError(f"inner {side} {value} um is below the ring's {least:.3f} um minimum")
            tech.dbu(value)

    @property
    def name(self):
        return f"{self.kind}_ring_{size_name(self.inner_width)}x{size_name(self.inner_height)}"

    def draw(self, cell, origin=(0, 0), pin="B"):
        """Draw the ring into cell with its inner box's lower left corner at origin (dbu)."""
        layout = cell.layout()

        def shapes(name):
            return cell.shapes(layout.layer(*tech.LAYERS[name]))

        rule = tech.rule
        band = ring_width()
        inner = db.Box(origin[0], origin[1],
                       origin[0] + tech.dbu(self.inner_width), origin[1] + tech.dbu(self.inner_height))
        outer = inner.enlarged(band, band)
        loop = db.Region(outer) - db.Region(inner)
        for name in ("tap", "li", "met1"):
            shapes(name).insert(loop)
        spread = rule("nsd.5a")
        implant = db.Region(outer.enlarged(spread, spread)) - db.Region(inner.enlarged(-spread, -spread))
        shapes(KINDS[self.kind]["implant"]).insert(implant)
        well = KINDS[self.kind]["well"]
        if well:
            shapes(well).insert(outer.enlarged(rule("difftap.10"), rule("difftap.10")))

        # contact the loop, horizontal sides first, keeping the corners clear
        for size, space, layer in ((rule("licon.1"), rule("licon.2"), "licon"),
                                   (rule("ct.1"), rule("ct.2"), "mcon")):
            edge = (band - size) // 2
            for x in contact_row(inner.left, inner.right, size, space, 0):
                for y in (outer.bottom + edge, inner.top + edge):
                    shapes(layer).insert(db.Box(x, y, x + size, y + size))
            low = inner.bottom - edge + space
            high = inner.top + edge - space
            if high - low >= size:
                for y in contact_row(low, high, size, space, 0):
                    for x in (outer.left + edge, inner.right + edge):
                        shapes(layer).insert(db.Box(x, y, x + size, y + size))

        label(cell, pin, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        return outer

