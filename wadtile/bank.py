"""MIM bank generator."""

from dataclasses import dataclass, field

from wadtile.leaves.catalog import LEAVES, catalogue_leaf
from wadtile.leaves.mim import MimUnit
from wadtile.placement import DUMMY, NET_NAME, PlacementError, check_grid

CAPACITOR = "C"
SLICE_LETTERS = "ABEFGHIJKLMNOPQRSTUVWXYZ"


class BankError(ValueError):
    """A MIM bank that the generator cannot place."""


@dataclass(frozen=True)
class BankPlacement:
    """Two rows of identical MIM units inside one ring of dummy units.

    rows is the grid, top row first: a row of dummies, the two rows of
    units, and a row of dummies, with a dummy at each end of every row.
    nets names the top plate of each letter's units. The letter C is the
    integrating capacitor, whose net is ramp, and every other letter is one
    slice of CBIAS. Every bottom plate and every dummy's top plate are on
    supply, which the ring ties.
    """

    name: str
    rows: tuple
    leaf: str
    nets: dict = field(hash=False)
    ramp: str = "RAMP"
    supply: str = "VSS"
    ring: str = "ptap"

    def __post_init__(self):
        object.__setattr__(self, "rows", tuple(self.rows))
        name = self.name
        letters = (CAPACITOR,) + tuple(SLICE_LETTERS)
        check_grid(f"bank {name}", self.rows, letters + (DUMMY,),
                   f"use {CAPACITOR} for the ramp capacitor, other capitals for slices and {DUMMY} for dummies")
        if self.leaf not in LEAVES or not isinstance(LEAVES[self.leaf], MimUnit):
            raise PlacementError(f"bank {name}: leaf '{self.leaf}' is not a MIM unit of the catalogue")
        if self.ring not in (None, "ptap"):
            raise PlacementError(f"bank {name}: a {self.ring} ring cannot tie the substrate under the bottom plate")

        rows = self.rows
        if len(rows) != 4 or set(rows[0] + rows[-1]) != {DUMMY}:
            raise PlacementError(
                f"bank {name}: the grid must be a dummy row, two rows of units and a dummy row, so that every "
                f"unit's top plate leaves the array between dummies")
        for number, row in enumerate(rows[1:3], 2):
            if row[0] != DUMMY or row[-1] != DUMMY or DUMMY in row[1:-1]:
                raise PlacementError(
                    f"bank {name}: row {number} must hold units with one dummy at each end and none between")

        if set(self.nets) != set(self.groups):
            raise PlacementError(
                f"bank {name}: nets are given for {', '.join(sorted(self.nets)) or 'no letter'} but the grid holds "
                f"{', '.join(self.groups)}")
        if CAPACITOR not in self.groups or self.nets[CAPACITOR] != self.ramp:
            raise PlacementError(f"bank {name}: the letter {CAPACITOR} must hold the ramp capacitor {self.ramp}")
        if len(self.slices) < 1:
            raise PlacementError(f"bank {name}: the grid holds no CBIAS slice")
        for net in self.ports:
            if not NET_NAME.match(net):
                raise PlacementError(f"bank {name}: net name {net!r} is not a SPICE node name")
        if len(set(self.nets.values())) != len(self.nets) or self.supply in self.nets.values():
            raise PlacementError(f"bank {name}: two groups, or a group and the supply, share one net")

        counts = {self.count(letter) for letter in self.slices}
        if len(counts) != 1:
            raise PlacementError(f"bank {name}: the slices hold different unit counts, {sorted(counts)}")
        for letters_of, what in ((lambda letter: letter == CAPACITOR, "the ramp capacitor"),
                                 (lambda letter: letter in self.slices, "the slices together")):
            if not self.centred(letters_of):
                raise PlacementError(
                    f"bank {name}: {what} do not sit point-symmetric about the array's centre, so the capacitor "
                    f"and the slices share no common centroid")

    @property
    def unit(self):
        return LEAVES[self.leaf]

    @property
    def groups(self):
        """The letters of the grid that hold units, C first, then the slices in order."""
        held = {letter for row in self.rows for letter in row} - {DUMMY}
        return sorted(held, key=lambda letter: (letter != CAPACITOR, letter))

    @property
    def slices(self):
        return [letter for letter in self.groups if letter != CAPACITOR]

    @property
    def ramp_units(self):
        return self.count(CAPACITOR)

    @property
    def slice_units(self):
        """The units of all slices together."""
        return sum(self.count(letter) for letter in self.slices)

    @property
    def matched(self):
        """True, since the slices are matched to the capacitor whatever the ring field says."""
        return True

    def count(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def centred(self, chosen):
        """True when the units whose letters chosen accepts map onto each other under a half turn."""
        rows = self.rows
        height, width = len(rows), len(rows[0])
        for row, letters in enumerate(rows):
            for column, letter in enumerate(letters):
                opposite = rows[height - 1 - row][width - 1 - column]
                if chosen(letter) != chosen(opposite):
                    return False
        return True

    @property
    def ports(self):
        """The ramp capacitor's top plate, each slice's in letter order, then the supply."""
        return tuple(self.nets[letter] for letter in self.groups) + (self.supply,)


def pattern(ramp_units, slices, slice_units):
    """The two unit rows, top first, of a bank whose units alternate between C and the slices.

    The bottom row is the top row turned by a half turn. A slice with an
    even unit count faces itself across the centre; otherwise slice k faces
    slice k + slices / 2, so that the slices together stay centred.
    """
    columns = (ramp_units + slices * slice_units) // 2
    letters = SLICE_LETTERS[:slices]
    pairs = []
    if slice_units % 2 == 0:
        for _ in range(slice_units // 2):
            pairs += [(letter, letter) for letter in letters]
    else:
        half = slices // 2
        for turn in range(slice_units):
            for index in range(half):
                first, second = letters[index], letters[index + half]
                pairs.append((first, second) if turn % 2 == 0 else (second, first))

    top = [None] * columns
    bottom = [None] * columns
    capacitor_columns = {column * columns // (ramp_units // 2) for column in range(ramp_units // 2)}
    for column in range(columns):
        opposite = columns - 1 - column
        if column in capacitor_columns:
            top[column], bottom[opposite] = CAPACITOR, CAPACITOR
        else:
            top[column], bottom[opposite] = pairs.pop(0)
    return "".join(top), "".join(bottom)


def mim_bank(name, width, length, ramp_units, slices, slice_units=1, ramp="RAMP", slice_prefix="CB", supply="VSS"):
    """The placement of a bank of ramp_units units of C and slices slices of slice_units units each.

    The unit must be a leaf of the catalogue, so that it is signed off on its
    own. C and the slices together must each have a common centroid in two
    rows, so C's count is even and the slices' units pair up across the
    centre.
    """
    for what, value, least in (("ramp_units", ramp_units, 2), ("slices", slices, 1), ("slice_units", slice_units, 1)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise BankError(f"bank {name}: {what} {value!r} is refused; give a whole number of {least} or more")
    if slices > len(SLICE_LETTERS):
        raise BankError(f"bank {name}: {slices} slices are refused; the grid has letters for {len(SLICE_LETTERS)}")
    if ramp_units % 2:
        raise BankError(
            f"bank {name}: {ramp_units} units of C have no common centroid in two rows; give an even count")
    if slice_units % 2 and slices % 2:
        raise BankError(
            f"bank {name}: {slices} slices of {slice_units} units have no common centroid in two rows; give an "
            f"even slice count or an even count of units per slice")
    unit = catalogue_leaf(f"bank {name}", MimUnit, width, length, BankError)

    top, bottom = pattern(ramp_units, slices, slice_units)
    dummies = DUMMY * (len(top) + 2)
    nets = {CAPACITOR: ramp}
    nets.update({letter: f"{slice_prefix}{index}" for index, letter in enumerate(SLICE_LETTERS[:slices])})
    try:
        return BankPlacement(
            name=name,
            rows=(dummies, DUMMY + top + DUMMY, DUMMY + bottom + DUMMY, dummies),
            leaf=unit.name,
            nets=nets,
            ramp=ramp,
            supply=supply,
        )
    except PlacementError as error:
        raise BankError(str(error)) from None
