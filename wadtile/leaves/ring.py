"""Guard-ring leaf."""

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


def ring_clearance():
    """Gap from a MOS leaf's or array's diff, poly, li1 and met1 to its ring, in database units.

    The tap clears the diffusion by its own spacing and by two implant
    enclosures, so that the devices' implant and the ring's do not overlap.
    """
    rule = tech.rule
    return max(rule("difftap.3"), 2 * rule("nsd.5a"), rule("poly.5"), rule("li.3"), rule("m1.2"))


def resistor_ring_clearance():
    """Gap from a resistor segment's poly to its ring's tap, in database units.

    The tap keeps the poly resistor spacing, and the ring's p+ implant keeps
    the implant spacing from the segment's own, which reaches rpm.4 past the
    poly.
    """
    rule = tech.rule
    return max(rule("poly.9"), rule("rpm.4") + rule("nsd.2") + rule("nsd.5a"))


@dataclass(frozen=True)
class GuardRing:
    """A closed loop of tap, licon, li1 and met1 around an inner box given in um.

    A ptap ring is p+ tap in the substrate. An ntap ring is n+ tap and also
    draws the n-well over the ring and all inside it.
    """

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
        """Draw the ring into cell with its inner box's lower left corner at origin (dbu).

        The bottom side carries pin, unless pin is None, where the cell
        labels its supply elsewhere on the ring's net.
        """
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

        if pin is not None:
            label(cell, pin, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        return outer


def draw_ring(cell, kind, drawn, clearance, pin="B"):
    """Draw a ring of kind clearance away from the box drawn, and return its inner box."""
    inner = drawn.enlarged(clearance, clearance)
    ring = GuardRing(kind, inner.width() * tech.DBU_UM, inner.height() * tech.DBU_UM)
    ring.draw(cell, (inner.left, inner.bottom), pin=pin)
    return inner
