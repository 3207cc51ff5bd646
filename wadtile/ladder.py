"""Reference string generator."""

from dataclasses import dataclass, field

from wadtile.leaves.catalog import LEAVES, catalogue_leaf
from wadtile.leaves.resistor import ResistorSegment
from wadtile.placement import DUMMY, NET_NAME, PlacementError, check_grid

UNIT = "R"
DAC_TAPS = 33
CENTRE_TAP = "VCTRL"


class StringError(ValueError):
    """A reference string that the generator cannot place."""


@dataclass(frozen=True)
class StringPlacement:
    """A string of identical resistor units on a grid, with its named nodes.

    rows is the grid, top row first, with R for a string unit and D for a
    dummy. The string starts in the lowest row and runs left to right
    through its units, then right to left through the row above, and so on,
    so each row's units lie side by side and the last unit of a row sits
    under the first unit of the next. The first unit runs up from its lower
    head, each step along a row reverses the direction, and a step up to
    the next row keeps it. Node n lies n units along the string from its
    start, and taps names nodes, both ends included. Node 0 is the supply,
    which also takes every dummy terminal and every unit's body.
    """

    name: str
    rows: tuple
    leaf: str
    taps: dict = field(hash=False)
    supply: str = "VSS"
    ring: str = "ptap"

    def __post_init__(self):
        object.__setattr__(self, "rows", tuple(self.rows))
        name = self.name
        check_grid(f"string {name}", self.rows, (UNIT, DUMMY), f"use {UNIT} for a unit and {DUMMY} for a dummy")
        if self.leaf not in LEAVES or not isinstance(LEAVES[self.leaf], ResistorSegment):
            raise PlacementError(f"string {name}: leaf '{self.leaf}' is not a resistor segment of the catalogue")
        if self.ring not in (None, "ptap"):
            raise PlacementError(f"string {name}: a {self.ring} ring cannot tie the substrate under the units")
        self.path()

        units = self.units
        nodes = {}
        for tap, node in self.taps.items():
            if not NET_NAME.match(tap):
                raise PlacementError(f"string {name}: tap name {tap!r} is not a SPICE node name")
            if not isinstance(node, int) or isinstance(node, bool):
                raise PlacementError(f"string {name}: tap {tap} at node {node!r} is not a whole node number")
            if not 0 <= node <= units:
                raise PlacementError(
                    f"string {name}: tap {tap} at node {node!r} lies outside the string, whose nodes are "
                    f"0 to {units}")
            if node in nodes:
                raise PlacementError(f"string {name}: taps {nodes[node]} and {tap} are both on node {node}")
            nodes[node] = tap
        if nodes.get(0) != self.supply:
            raise PlacementError(f"string {name}: node 0, the string's start, must be the supply tap {self.supply}")
        if units not in nodes:
            raise PlacementError(f"string {name}: node {units}, the string's end, has no tap")

    @property
    def unit(self):
        return LEAVES[self.leaf]

    @property
    def units(self):
        return sum(row.count(UNIT) for row in self.rows)

    @property
    def matched(self):
        """True, since every unit is matched to every other whatever the ring field says."""
        return True

    def count(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def path(self):
        """The (row, column) of each unit in string order, rows counted from the bottom.

        Refuses a grid whose units do not form one serpentine chain, or whose
        chain climbs to the next row from a unit that runs down.
        """
        bottom_up = list(reversed(self.rows))
        places = []
        for index, row in enumerate(bottom_up):
            columns = [column for column, letter in enumerate(row) if letter == UNIT]
            if not columns:
                continue
            if columns != list(range(columns[0], columns[-1] + 1)):
                raise PlacementError(f"string {self.name}: the units of row {len(self.rows) - index} are not side by side")
            places += [(index, column) for column in (columns if index % 2 == 0 else columns[::-1])]
        if not places:
            raise PlacementError(f"string {self.name}: the grid holds dummies only; give at least one unit")

        up = True
        for (row, column), (next_row, next_column) in zip(places, places[1:]):
            if next_row == row and abs(next_column - column) == 1:
                up = not up
            elif next_row == row + 1 and next_column == column and up:
                pass
            else:
                raise PlacementError(
                    f"string {self.name}: the unit at row {row}, column {column} from the bottom left does not "
                    f"join the next at row {next_row}, column {next_column}; a row must end under the next "
                    f"row's first unit, after an odd number of units")
        return places

    def rising(self):
        """For each unit in string order, True when it runs up from its lower head."""
        places = self.path()
        rising = [True]
        for (row, _), (next_row, _) in zip(places, places[1:]):
            rising.append(not rising[-1] if next_row == row else rising[-1])
        return rising

    def node_name(self, node):
        """The tap's name at node, or N and the node number for an inner node."""
        return next((tap for tap, at in self.taps.items() if at == node), f"N{node}")

    @property
    def ports(self):
        """The taps in node order from the supply up."""
        return tuple(sorted(self.taps, key=self.taps.get))


def dac_taps(centre, count=DAC_TAPS):
    """The DAC taps V0 to V(count - 1), one node apart and centred on centre, whose middle tap is VCTRL."""
    middle = count // 2
    return {(CENTRE_TAP if index == middle else f"V{index}"): centre - middle + index for index in range(count)}


def grid(units, columns):
    """Rows, top first, of units in rows of columns with a dummy at each end of every row.

    The last row holds what is left, at the end where its run starts, and
    dummies fill the rest of it.
    """
    rows = []
    left = units
    index = 0
    while left > 0:
        run = min(columns, left)
        fill = DUMMY * (columns - run)
        body = UNIT * run + fill if index % 2 == 0 else fill + UNIT * run
        rows.append(DUMMY + body + DUMMY)
        left -= run
        index += 1
    return tuple(reversed(rows))


def reference_string(name, width, length, units, columns, taps, supply="VSS", top="VDD"):
    """The placement of a string of units identical res_high_po segments from supply (node 0) to top.

    taps names the inner nodes. The unit must be a leaf of the catalogue, so
    that it is signed off on its own, and columns must be odd, so that each
    row ends at an upper head under the next row's first unit.
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise StringError(f"string {name}: {units!r} units are refused; give a whole number of 2 or more")
    if not isinstance(columns, int) or isinstance(columns, bool) or columns < 1 or columns % 2 == 0:
        raise StringError(
            f"string {name}: {columns!r} columns are refused; give an odd number, so that each row ends at "
            f"an upper head")
    segment = catalogue_leaf(f"string {name}", ResistorSegment, width, length, StringError)
    for tap in (supply, top):
        if tap in taps:
            raise StringError(f"string {name}: tap {tap} is an end of the string and cannot be an inner tap")
    try:
        return StringPlacement(
            name=name,
            rows=grid(units, columns),
            leaf=segment.name,
            taps={supply: 0, **taps, top: units},
            supply=supply,
        )
    except PlacementError as error:
        raise StringError(str(error)) from None
