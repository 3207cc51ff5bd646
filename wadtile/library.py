"""Library cells."""

from dataclasses import dataclass

import klayout.db as db

from wadtile import bank, ladder, mirror, netlist, tech, tiler
from wadtile.leaves.catalog import LEAVES
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment
from wadtile.leaves.ring import GuardRing, draw_ring, resistor_ring_clearance, ring_clearance
from wadtile.placement import RING_OF, Placement


@dataclass(frozen=True)
class RingedMos:
    """A MOS finger leaf inside the guard ring that ties its body."""

    benches = ("leaf_mos",)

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

    benches = ("leaf_res",)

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

    benches = ("leaf_mim",)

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

    benches = ()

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


@dataclass(frozen=True)
class TiledArray:
    """A matched array: GDS from the tiler and SPICE from the netlister, both read from one placement."""

    benches = ()

    placement: Placement

    @property
    def name(self):
        return self.placement.name

    @property
    def ports(self):
        return self.placement.ports

    def draw(self, cell):
        tiler.draw(self.placement, cell)

    def spice(self):
        return netlist.array_subckt(self.placement)


@dataclass(frozen=True)
class MirrorArray(TiledArray):
    """A 1:M current mirror from the mirror generator."""

    benches = ("mirror",)

    @property
    def kind(self):
        return self.placement.unit.kind

    @property
    def ratio(self):
        return self.placement.count(mirror.OUTPUT) // self.placement.count(mirror.REFERENCE)


@dataclass(frozen=True)
class TiledString(TiledArray):
    """A reference string: GDS from the string tiler and SPICE from the netlister.

    dac names its DAC taps from the lowest, bias the tap that sets the V2I
    current, and mid the mid-supply tap, which the benches judge.
    """

    benches = ("string", "tap_settling")

    dac: tuple
    bias: str
    mid: str

    def draw(self, cell):
        tiler.draw_string(self.placement, cell)

    def spice(self):
        return netlist.string_subckt(self.placement)


@dataclass(frozen=True)
class TiledBank(TiledArray):
    """A MIM bank: GDS from the bank tiler and SPICE from the netlister."""

    benches = ("mim",)

    @property
    def plates(self):
        """The top-plate pins, C's first, then the slices'."""
        return self.placement.ports[:-1]

    @property
    def slices(self):
        return self.plates[1:]

    @property
    def drawn_ratio(self):
        """The slices' unit count over C's."""
        return self.placement.slice_units / self.placement.ramp_units

    def draw(self, cell):
        tiler.draw_bank(self.placement, cell)

    def spice(self):
        return netlist.bank_subckt(self.placement)


def ringed(leaf):
    """The library cell that holds a leaf variant on its own, with the ring that ties its body."""
    if isinstance(leaf, MosFinger):
        return RingedMos(leaf)
    if isinstance(leaf, ResistorSegment):
        return RingedResistor(leaf)
    return MimCell(leaf)


# Demonstration arrays: an interdigitated nfet mirror of ratio 1 with end
# dummies, and a common-centroid pfet differential pair in a dummy ring
ARRAYS = (
    Placement(
        name="nfet_pair_interdigitated",
        rows=("DABABD",),
        leaf="nfet_w2_l1_f2_c2",
        nets={"A": {"D": "GATE", "G": "GATE", "S": "VSS"},
              "B": {"D": "OUT", "G": "GATE", "S": "VSS"}},
        supply="VSS",
        ring="ptap",
    ),
    Placement(
        name="pfet_pair_common_centroid",
        rows=("DDDDDD", "DABBAD", "DBAABD", "DDDDDD"),
        leaf="pfet_w2_l1_f2_c2",
        nets={"A": {"D": "DA", "G": "GA", "S": "TAIL"},
              "B": {"D": "DB", "G": "GB", "S": "TAIL"}},
        supply="VDD",
        ring="ntap",
    ),
)

# The V2I copy to the ramp source, the ramp sink, and the generator's
# second pattern
MIRRORS = (
    mirror.mirror("pfet_mirror_1to16", "pfet", 3.0, 5.0, 1, 16),
    mirror.mirror("nfet_mirror_1to16", "nfet", 2.0, 6.0, 1, 16),
    mirror.mirror("nfet_mirror_1to2", "nfet", 2.0, 1.0, 2, 2, contact_columns=2),
)

# The interpolator's reference string, the one table of its unit and taps.
# Node n lies n units above VSS, 3.125 mV each at 1.8 V. VCTRL is DAC tap 16,
# at 0.747 V, the middle of the window that design review R41 leaves RAMP.
STRING_DAC = ladder.dac_taps(239)
STRING = ladder.reference_string(
    "reference_string", width=5.73, length=0.51, units=576, columns=29,
    taps={**STRING_DAC, "VBIAS": 256, "VMID": 288},
)

# The interpolator's MIM bank at the plan's starting point: C of eight
# units and eight CBIAS slices of one unit, about 62 fF each
BANK = bank.mim_bank("mim_bank", width=5.4, length=5.4, ramp_units=8, slices=8)

# Every placement that the tiler draws, which the ring check reads
PLACEMENTS = ARRAYS + MIRRORS + (STRING, BANK)

CELLS = (
    tuple(ringed(leaf) for leaf in LEAVES.values())
    + (LoneRing(GuardRing("ptap", 3.0, 2.0)), LoneRing(GuardRing("ntap", 3.0, 2.0)))
    + tuple(TiledArray(placement) for placement in ARRAYS)
    + tuple(MirrorArray(placement) for placement in MIRRORS)
    + (TiledString(STRING, dac=tuple(STRING_DAC), bias="VBIAS", mid="VMID"),)
    + (TiledBank(BANK),)
)


def layout_of(cell_spec, kit=None):
    """A new layout holding the cell as its top cell."""
    tech.kit_path(kit)
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell(cell_spec.name)
    cell_spec.draw(top)
    return layout
