"""Library cells: each leaf variant that a composite or the interpolator uses.

A cell is drawn and netlisted from the same parameters. Each MOS variant is
listed inside its guard ring, with the ring's tap as its body pin B.
"""

from dataclasses import dataclass

import klayout.db as db

from wadtile import netlist, tech
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.ring import GuardRing

RING_OF = {"nfet": "ptap", "pfet": "ntap"}


def ring_clearance():
    """Gap from the leaf's diff, poly, li1 and met1 to its ring, in database units.

    The tap must clear the diffusion by its own spacing and by two implant
    enclosures, so that the leaf's implant and the ring's do not overlap.
    """
    rule = tech.rule
    return max(rule("difftap.3"), 2 * rule("nsd.5a"), rule("poly.5"), rule("li.3"), rule("m1.2"))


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
        drawn = self.mos.draw(cell)
        clearance = ring_clearance()
        inner = drawn.enlarged(clearance, clearance)
        ring = GuardRing(RING_OF[self.mos.kind], inner.width() * tech.DBU_UM, inner.height() * tech.DBU_UM)
        ring.draw(cell, (inner.left, inner.bottom))

    def spice(self):
        return netlist.mos_subckt(self.name, self.mos)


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


CELLS = (
    RingedMos(MosFinger("nfet", 1.0, 0.15, 4, contact_columns=2)),
    RingedMos(MosFinger("nfet", 2.0, 1.0, 2, contact_columns=2)),
    RingedMos(MosFinger("pfet", 1.0, 0.15, 4, contact_columns=2)),
    RingedMos(MosFinger("pfet", 2.0, 1.0, 2, contact_columns=2)),
    LoneRing(GuardRing("ptap", 3.0, 2.0)),
    LoneRing(GuardRing("ntap", 3.0, 2.0)),
)


def layout_of(cell_spec, kit=None):
    """A new layout holding the cell as its top cell."""
    tech.kit_path(kit)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell_spec.name)
    cell_spec.draw(top)
    return layout
