"""Resistor segment leaf for res_high_po."""

from dataclasses import dataclass

import klayout.db as db

from wadtile import tech
from wadtile.leaves.shapes import contact_row, label, size_name


def slot_count(width):
    """Licon slots per head for a modelled width, or None for a width the kit does not model."""
    return next((count for modelled, count in tech.RES_HIGH_PO_SLOTS.items() if abs(width - modelled) < 1e-9), None)


def head_length():
    """Poly beyond each end of the body: one slot and the poly's enclosure of it."""
    return tech.rule("licon.1c") + tech.rule("licon.8a")


@dataclass(frozen=True)
class ResistorSegment:
    """Parameters of one res_high_po segment, in um.

    The segment is a poly strip along y whose body, under the poly resistor
    marker, runs from 0 to the length. Each head holds the licon slots that
    rules rpm.1g to rpm.1k allow for the width, and a met1 plate that is pin
    R0 below the body and R1 above it.
    """

    width: float
    length: float

    def __post_init__(self):
        if slot_count(self.width) is None:
            listed = ", ".join(f"{width:g}" for width in sorted(tech.RES_HIGH_PO_SLOTS))
            raise ValueError(f"resistor width {self.width} um is not modelled; {tech.RES_HIGH_PO} takes {listed} um")
        if not self.length > 0:
            raise ValueError(f"resistor length {self.length} um is refused; it must be positive")
        least = tech.RES_HIGH_PO_LEAST_LENGTH
        if self.length < least - 1e-9:
            raise ValueError(f"resistor length {self.length} um is below the {least} um minimum of {tech.RES_HIGH_PO}")
        tech.dbu(self.length)

    @property
    def device(self):
        """The kit's subcircuit for this width, as Magic extracts it."""
        return f"{tech.RES_HIGH_PO}_{self.width:.2f}".replace(".", "p")

    @property
    def name(self):
        return f"res_high_po_w{size_name(self.width)}_l{size_name(self.length)}"

    def draw(self, cell):
        """Draw the segment into cell with the body's lower left corner at the origin.

        Returns the box of the poly strip, which a guard ring keeps its
        clearance from.
        """
        layout = cell.layout()

        def put(name, box):
            cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

        rule = tech.rule
        width = tech.dbu(self.width)
        length = tech.dbu(self.length)
        head = head_length()
        strip = db.Box(0, -head, width, length + head)

        # draw the strip, its marker and its implants
        put("poly", strip)
        put("poly_res", db.Box(0, 0, width, length))
        put("psdm", strip.enlarged(rule("rpm.4"), rule("rpm.4")))
        put("npc", strip.enlarged(rule("rpm.5"), rule("rpm.5")))
        implant = strip.enlarged(rule("rpm.3"), rule("rpm.3"))
        grid = tech.dbu(tech.GRID_UM)
        widen = -(-max(0, rule("rpm.1a") - implant.width()) // (2 * grid)) * grid
        put("rpm", implant.enlarged(widen, 0))

        # Contact both heads up to met1. Each li1 strip stops at the body's edge
        # and meets rule li.5 on the slots' long sides. Where li1 reaches over
        # the body, Magic adds the head's poly contact resistance to the lower
        # head, which the kit's head model already holds, and the string's
        # unit then reads 3 % high.
        slot_lefts = contact_row(0, width, rule("licon.1b"), rule("licon.2c"), rule("licon.8"), slot_count(self.width))
        heads = {
            "R0": (db.Box(0, -head, width, 0), -rule("licon.1c")),
            "R1": (db.Box(0, length, width, length + head), length),
        }
        for pin, (strip_li, slot_bottom) in heads.items():
            for left in slot_lefts:
                put("licon", db.Box(left, slot_bottom, left + rule("licon.1b"), slot_bottom + rule("licon.1c")))
            put("li", strip_li)
            columns = contact_row(strip_li.left, strip_li.right, rule("ct.1"), rule("ct.2"), 0)
            rows = contact_row(strip_li.bottom, strip_li.top, rule("ct.1"), rule("ct.2"), 0)
            for left in columns:
                for bottom in rows:
                    put("mcon", db.Box(left, bottom, left + rule("ct.1"), bottom + rule("ct.1")))
            plate = db.Box(columns[0], rows[0], columns[-1] + rule("ct.1"), rows[-1] + rule("ct.1"))
            plate = plate.enlarged(rule("m1.5"), rule("m1.5"))
            put("met1", plate)
            label(cell, pin, plate)

        return strip

