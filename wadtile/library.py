"""Library cells."""

from dataclasses import dataclass

import klayout.db as db

from wadtile import netlist, tech
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment
from wadtile.leaves.ring import GuardRing

RING_OF = {"nfet": "ptap", "pfet": "ntap"}


def ring_clearance():
    """Gap from the leaf's diff, poly, li1 and met1 to its ring, in database units.

    The tap must clear the diffusion by its own spacing and by two implant
    enclosures, so that the leaf's implant and the ring's do not overlap.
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


def draw_ring(cell, kind, drawn, clearance):
    """Draw a ring of kind around the box drawn, clearance away from it."""
    inner = drawn.enlarged(clearance, clearance)
    ring = GuardRing(kind, inner.width() * tech.DBU_UM, inner.height() * tech.DBU_UM)
    ring.draw(cell, (inner.left, inner.bottom))


@dataclass(frozen=True)
class RingedMos:
    """A MOS finger leaf inside the guard ring that ties its body."""

    mos: MosFinger

    @property
    def name(self):
        return f"{self.mos.name}_ringed"

    @property
    def ports(self):
        return ("D", "G", "S", "B")

    def draw(self, cell):
        draw_ring(cell, RING_OF[self.mos.kind], self.mos.draw(cell), ring_clearance())

    def spice(self):
        return netlist.mos_subckt(self.name, self.mos)


@dataclass(frozen=True)
class RingedResistor:
    """A resistor segment inside a p+ ring, which ties the model's body terminal."""

    segment: ResistorSegment

    @property
    def name(self):
        return f"{self.segment.name}_ringed"

    @property
    def ports(self):
        return ("R0", "R1", "B")

    def draw(self, cell):
        draw_ring(cell, "ptap", self.segment.draw(cell), resistor_ring_clearance())

    def spice(self):
        return netlist.resistor_subckt(self.name, self.segment)


@dataclass(frozen=True)
class MimCell:
    """A MIM unit on its own."""

    unit: MimUnit

    @property
    def name(self):
        return self.unit.name

    @property
    def ports(self):
        return ("TOP", "BOTTOM")

    def draw(self, cell):
        self.unit.draw(cell)

    def spice(self):
        return netlist.mim_subckt(self.name, self.unit)


@dataclass(frozen=True)
class LoneRing:
    """A guard ring on its own, with its tap as pin B."""

    ring: GuardRing

    @property
    def name(self):
        return self.ring.name

    @property
    def ports(self):
        return ("B",)

    def draw(self, cell):
        self.ring.draw(cell)

    def spice(self):
        return netlist.ring_subckt(self.name)


# Each leaf variant that a composite or the interpolator uses. A MOS or
# resistor variant sits inside the guard ring that ties its body pin B.
CELLS = (
    RingedMos(MosFinger("nfet", 1.0, 0.15, 4, contact_columns=2)),
    RingedMos(MosFinger("nfet", 2.0, 1.0, 2, contact_columns=2)),
    RingedMos(MosFinger("pfet", 1.0, 0.15, 4, contact_columns=2)),
    RingedMos(MosFinger("pfet", 2.0, 1.0, 2, contact_columns=2)),
    LoneRing(GuardRing("ptap", 3.0, 2.0)),
    LoneRing(GuardRing("ntap", 3.0, 2.0)),
    RingedResistor(ResistorSegment(0.35, 2.0)),
    RingedResistor(ResistorSegment(0.69, 2.0)),
    RingedResistor(ResistorSegment(1.41, 1.5)),
    RingedResistor(ResistorSegment(2.85, 0.65)),
    RingedResistor(ResistorSegment(2.85, 5.0)),
    RingedResistor(ResistorSegment(5.73, 1.0)),
    MimCell(MimUnit(5.4, 5.4)),
    MimCell(MimUnit(10.0, 6.0)),
)


def layout_of(cell_spec, kit=None):
    """A new layout holding the cell as its top cell."""
    tech.kit_path(kit)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell_spec.name)
    cell_spec.draw(top)
    return layout
