"""Mirror array generator."""

from wadtile.leaves.catalog import LEAVES
from wadtile.leaves.mos import MosFinger
from wadtile.placement import DUMMY, RING_OF, Placement

# The plan's unit current, which the V2I branch carries
UNIT_CURRENT = 6.25e-6

REFERENCE = "A"
OUTPUT = "B"
SUPPLY_OF = {"nfet": "VSS", "pfet": "VDD"}


class MirrorError(ValueError):
    """A mirror that the generator cannot place."""


def core_shape(units):
    """Rows and columns of the smallest odd by odd core that holds units, with its dummy ring counted.

    Both sides are odd, so one unit sits at the centre. The core is never
    taller than wide, since a row costs a routing channel.
    """
    shapes = []
    for rows in range(1, units + 1, 2):
        columns = -(-units // rows)
        columns += 1 - columns % 2
        if columns < rows:
            break
        shapes.append(((rows + 2) * (columns + 2), rows, columns))
    _, rows, columns = min(shapes)
    return rows, columns


def common_centroid(ratio):
    """Rows of a core with one reference unit at its centre and ratio output units about it.

    Output units are taken nearest the centre first, each with its mirror
    image through the centre, so both groups share their centroid. The corners
    that are left over hold dummies.
    """
    rows, columns = core_shape(ratio + 1)
    centre = (rows // 2, columns // 2)
    grid = [[DUMMY] * columns for _ in range(rows)]
    grid[centre[0]][centre[1]] = REFERENCE

    # take output units in pairs through the centre
    places = sorted(
        ((row - centre[0]) ** 2 + (column - centre[1]) ** 2, row, column)
        for row in range(rows) for column in range(columns) if (row, column) != centre)
    taken = 0
    for _, row, column in places:
        if taken == ratio:
            break
        if grid[row][column] != DUMMY:
            continue
        grid[row][column] = OUTPUT
        grid[2 * centre[0] - row][2 * centre[1] - column] = OUTPUT
        taken += 2
    return ["".join(row) for row in grid]


def mirror(name, kind, width, length, fingers, ratio, contact_columns=1):
    """The placement of a 1:ratio current mirror of identical units, in a dummy ring and a guard ring.

    The reference group A has one unit with drain REF, the output group B
    has ratio units with drain OUT, and both take gate GATE. Sources, bodies
    and dummies are on VSS for nfet and VDD for pfet. The unit must be a
    leaf of the catalog, so that it is signed off on its own.
    """
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise MirrorError(f"mirror {name}: ratio {ratio!r} is refused; give M as a whole number of 1 or more")
    if ratio % 2:
        raise MirrorError(
            f"mirror {name}: ratio {ratio} is odd, and a one-unit reference at the centre leaves an odd count "
            f"of output units with no common centroid; use an even ratio")
    if kind not in SUPPLY_OF:
        raise MirrorError(f"mirror {name}: device kind {kind!r} is unknown; use nfet or pfet")
    try:
        unit = MosFinger(kind, width, length, fingers, contact_columns)
    except ValueError as error:
        raise MirrorError(f"mirror {name}: unit refused, {error}") from None
    if unit.name not in LEAVES or LEAVES[unit.name] != unit:
        raise MirrorError(
            f"mirror {name}: unit {unit.name} is not a leaf of the catalog; add it to wadtile/leaves/catalog.py "
            f"so that it is signed off on its own")

    core = common_centroid(ratio)
    columns = len(core[0]) + 2
    rows = [DUMMY * columns] + [DUMMY + row + DUMMY for row in core] + [DUMMY * columns]
    supply = SUPPLY_OF[kind]
    return Placement(
        name=name,
        rows=rows,
        leaf=unit.name,
        nets={REFERENCE: {"D": "REF", "G": "GATE", "S": supply},
              OUTPUT: {"D": "OUT", "G": "GATE", "S": supply}},
        supply=supply,
        ring=RING_OF[kind],
    )
