"""Placement description of a tiled array."""

import re
import string
from dataclasses import dataclass, field

from wadtile.leaves.catalog import LEAVES
from wadtile.leaves.mos import MosFinger

DUMMY = "D"
TERMINALS = ("D", "G", "S")
RING_OF = {"nfet": "ptap", "pfet": "ntap"}
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class PlacementError(ValueError):
    """A placement description that cannot be tiled."""


def check_grid(owner, rows, letters, hint):
    """Refuse an empty grid, ragged rows and a letter outside letters, naming the owner of the grid."""
    if not rows or not any(rows):
        raise PlacementError(f"{owner}: the grid is empty; give at least one row of letters")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise PlacementError(
            f"{owner}: rows are ragged, with lengths {', '.join(map(str, lengths))}; "
            f"every row needs the same number of units")
    for number, row in enumerate(rows, 1):
        for letter in row:
            if letter not in letters:
                raise PlacementError(f"{owner}: unknown letter {letter!r} in row {number}; {hint}")


@dataclass(frozen=True)
class Placement:
    """A grid of group letters, read top row first, with the unit leaf and the nets.

    Each capital letter but D is a device group, and D is a dummy. nets gives
    each group's net on the leaf's D, G and S terminals. The body of every
    unit and every terminal of a dummy are on supply, which the ring ties.
    """

    name: str
    rows: tuple
    leaf: str
    nets: dict = field(hash=False)
    supply: str
    ring: str = None

    def __post_init__(self):
        object.__setattr__(self, "rows", tuple(self.rows))
        name = self.name
        check_grid(f"placement {name}", self.rows, string.ascii_uppercase,
                   f"use capital letters for groups and {DUMMY} for dummies")

        if self.leaf not in LEAVES:
            raise PlacementError(
                f"placement {name}: leaf '{self.leaf}' does not exist; the leaves are {', '.join(sorted(LEAVES))}")
        if not isinstance(self.unit, MosFinger):
            raise PlacementError(f"placement {name}: leaf '{self.leaf}' is not a MOS finger, which the tiler places")

        if DUMMY in self.nets:
            raise PlacementError(
                f"placement {name}: nets are given for the dummy letter {DUMMY}; "
                f"dummies take the supply net {self.supply} on every terminal")
        for letter in sorted(set(self.nets) - set(self.groups)):
            raise PlacementError(
                f"placement {name}: nets name group {letter!r}, an unknown letter that the grid does not hold")
        if not self.groups:
            raise PlacementError(f"placement {name}: the grid holds dummies only; give at least one device group")
        for letter in self.groups:
            terminals = self.nets.get(letter)
            if not terminals:
                raise PlacementError(f"placement {name}: group {letter} has no net; give its {', '.join(TERMINALS)}")
            for terminal in sorted(set(terminals) - set(TERMINALS)):
                raise PlacementError(
                    f"placement {name}: group {letter} names terminal {terminal!r}, which the leaf does not have; "
                    f"the leaf's terminals are {', '.join(TERMINALS)}")
            for terminal in TERMINALS:
                if not terminals.get(terminal):
                    raise PlacementError(f"placement {name}: group {letter} has no net on terminal {terminal}")
        for net in self.ports:
            if not NET_NAME.match(net):
                raise PlacementError(f"placement {name}: net name {net!r} is not a SPICE node name")

        wanted = RING_OF[self.unit.kind]
        if self.ring not in (None, wanted):
            raise PlacementError(
                f"placement {name}: a {self.ring} ring cannot tie the body of {self.unit.kind} units; use {wanted}")

    @property
    def unit(self):
        return LEAVES[self.leaf]

    @property
    def groups(self):
        """The device group letters of the grid, in order."""
        return sorted({letter for row in self.rows for letter in row} - {DUMMY})

    @property
    def matched(self):
        """True when the pattern holds two or more device groups, whatever the ring field says."""
        return len(self.groups) >= 2

    def count(self, letter):
        """Number of units of a group, or of the dummies for D."""
        return sum(row.count(letter) for row in self.rows)

    def net(self, letter, terminal):
        """The net on a unit's terminal; a dummy's terminals are all on the supply."""
        return self.supply if letter == DUMMY else self.nets[letter][terminal]

    @property
    def ports(self):
        """Every net of the array, the groups' in order of their letters and terminals, then the supply."""
        ports = []
        for letter in self.groups:
            for terminal in TERMINALS:
                net = self.nets[letter][terminal]
                if net not in ports and net != self.supply:
                    ports.append(net)
        return tuple(ports) + (self.supply,)
