"""Tiler: GDS of a placement description."""

import klayout.db as db

from wadtile import tech
from wadtile.leaves.ring import draw_ring, resistor_ring_clearance, ring_clearance, ring_width
from wadtile.leaves.shapes import label, on_grid
from wadtile.placement import DUMMY, PlacementError

# Which way each MOS pin leaves its unit. D is the bus above the diffusion
# and rises to the channel above the row. G and S fall to the channel below.
RISING = ("D",)
FALLING = ("G", "S")

# Layers that a guard ring keeps its clearance from
CLEARED = ("diff", "poly", "li", "met1", "met2")


def via_size():
    return tech.rule("via.1a")


def stub_width():
    """Width of a met2 stub or spine, which holds a via with m2.4 on its long sides."""
    return max(tech.rule("m2.1"), via_size() + 2 * tech.rule("m2.4"))


def stub_pitch():
    return max(stub_width() + tech.rule("m2.2"), via_size() + tech.rule("via.2"))


def track_width():
    """Width of a met1 track, which holds a via with via.4a on its long sides."""
    return via_size() + 2 * tech.rule("via.4a")


def track_pitch():
    return max(track_width() + tech.rule("m1.2"), via_size() + tech.rule("via.2"))


def via_on_track(stub_left, track_bottom):
    """The via where a stub or spine whose met2 starts at stub_left meets a track."""
    x = stub_left + (stub_width() - via_size()) // 2
    y = track_bottom + tech.rule("via.4a")
    return db.Box(x, y, x + via_size(), y + via_size())


def met1_around(via):
    """Met1 around a via, via.5a along x and via.4a along y."""
    return via.enlarged(tech.rule("via.5a"), tech.rule("via.4a"))


def met2_around(via):
    """Met2 around a via, m2.4 along x and m2.5 along y."""
    return via.enlarged(tech.rule("m2.4"), tech.rule("m2.5"))


class Unit:
    """One MOS leaf drawn once into the array's layout, with its outline, pins and stubs."""

    def __init__(self, layout, mos):
        self.mos = mos
        self.cell = layout.create_cell(f"{mos.name}_unit")
        mos.draw(self.cell)
        self.outline = mos.outline()
        self.diffusion = self.cell.bbox_per_layer(layout.layer(*tech.LAYERS["diff"]))
        self.pitch = mos.pitch()
        self.pins = self._take_pins()
        self.stubs = self._place_stubs()

    def _take_pins(self):
        """Read the leaf's pin boxes by their labels, then remove the labels, which the array replaces."""
        layout = self.cell.layout()
        pin_layer = layout.layer(*tech.LAYERS["met1_pin"])
        boxes = [shape.box for shape in self.cell.shapes(pin_layer).each(db.Shapes.SBoxes)]
        pins = {}
        for shape in self.cell.shapes(pin_layer).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            pins[shape.text.string] = next(box for box in boxes if box.contains(point))
        for name in ("met1_pin", "met1_label"):
            self.cell.shapes(layout.layer(*tech.LAYERS[name])).clear()
        return pins

    def _place_stubs(self):
        """Left edge of each pin's met2 stub, in the unit's coordinates.

        S leaves from the left end of its bus and G from the right end of
        its bus, each with its via's met1 inside the bus. D leaves from the
        middle of its bus.

        A one-finger leaf has its drain at the right end, above the end of
        the gate bus. The D stub of the row below and the G stub of this row
        share a channel, so G then leaves one stub pitch left of D.
        """
        grid = tech.dbu(tech.GRID_UM)
        inset = tech.rule("via.5a") - (stub_width() - via_size()) // 2
        left = {
            "S": self.pins["S"].left + inset,
            "G": self.pins["G"].right - inset - stub_width(),
            "D": self.pins["D"].center().x - stub_width() // 2,
        }
        left = {pin: x // grid * grid for pin, x in left.items()}
        if abs(left["G"] - left["D"]) < stub_pitch():
            left["G"] = left["D"] - stub_pitch()
        if left["G"] < self.pins["G"].left + inset:
            raise ValueError(f"leaf {self.mos.name} is too narrow for its G stub beside its D stub")
        for first, second in (("S", "G"), ("S", "D"), ("D", "G")):
            if abs(left[second] - left[first]) < stub_pitch():
                raise ValueError(f"leaf {self.mos.name} is too narrow for its {first} and {second} stubs side by side")
        return left


def channel_nets(placement, bottom_up):
    """The nets of each channel, bottom up; channel k lies under the k-th row from the bottom."""
    channels = []
    for index in range(len(bottom_up) + 1):
        nets = set()
        if index > 0:
            nets |= {placement.net(letter, pin) for letter in bottom_up[index - 1] for pin in RISING}
        if index < len(bottom_up):
            nets |= {placement.net(letter, pin) for letter in bottom_up[index] for pin in FALLING}
        channels.append(sorted(nets, key=lambda net: (net != placement.supply, net)))
    return channels


def draw(placement, cell):
    """Draw the array of placement into cell, flat, and return the box that its ring clears."""
    layout = cell.layout()

    def put(name, box):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    rule = tech.rule
    unit = Unit(layout, placement.unit)
    bottom_up = list(reversed(placement.rows))
    columns = len(bottom_up[0])
    channels = channel_nets(placement, bottom_up)
    ringed = placement.ring is not None

    # A ringed supply needs no spine, because its tracks run out to the ring
    spine_nets = [net for net in placement.ports if not (ringed and net == placement.supply)]
    spine_left = {net: index * stub_pitch() for index, net in enumerate(spine_nets)}
    units_left = len(spine_nets) * stub_pitch()
    units_right = units_left + (columns - 1) * unit.pitch + unit.outline.width()

    # stack tracks and rows
    tracks = []
    row_y = []
    y = 0
    for index, nets in enumerate(channels):
        if index > 0:
            y += rule("m1.2")
        for net in nets:
            tracks.append((index, net, y))
            y += track_pitch()
        y += track_width() - track_pitch()
        if index < len(bottom_up):
            y += rule("m1.2")
            row_y.append(y - unit.outline.bottom)
            y += unit.outline.height()
    top = y
    track_at = {(index, net): bottom for index, net, bottom in tracks}

    # place units and stubs
    implant = "nsdm" if placement.unit.kind == "nfet" else "psdm"
    for index, origin_y in enumerate(row_y):
        for column, letter in enumerate(bottom_up[index]):
            x = units_left + column * unit.pitch - unit.outline.left
            cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(x, origin_y)))
            for pin, channel in [(pin, index + 1) for pin in RISING] + [(pin, index) for pin in FALLING]:
                bus = unit.pins[pin].moved(x, origin_y)
                draw_stub(put, x + unit.stubs[pin], bus, track_at[(channel, placement.net(letter, pin))])

        # join the row's implant
        first = unit.diffusion.moved(units_left - unit.outline.left, origin_y)
        last = first.moved((columns - 1) * unit.pitch, 0)
        put(implant, (first + last).enlarged(rule("nsd.5a"), rule("nsd.5a")))

    # cover the pfets with one well
    if placement.unit.kind == "pfet":
        lowest = unit.diffusion.moved(units_left - unit.outline.left, row_y[0])
        highest = lowest.moved((columns - 1) * unit.pitch, row_y[-1] - row_y[0])
        put("nwell", (lowest + highest).enlarged(rule("difftap.8"), rule("difftap.8")))

    # draw spines, pins and tracks
    track_left = via_on_track(0, 0).left - rule("via.5a")
    for net in spine_nets:
        vias = [via_on_track(spine_left[net], bottom) for _, name, bottom in tracks if name == net]
        for via in vias:
            put("via", via)
        spine = met2_around(vias[0]) + met2_around(vias[-1])
        put("met2", spine)
        label(cell, net, spine, layer="met2")
    for _, net, bottom in tracks:
        if not (ringed and net == placement.supply):
            put("met1", db.Box(track_left, bottom, units_right, bottom + track_width()))

    # ring the array
    drawn = db.Box(track_left, 0, units_right, top)
    for name in CLEARED:
        drawn += cell.bbox_per_layer(layout.layer(*tech.LAYERS[name]))
    if ringed:
        inner = draw_ring(cell, placement.ring, drawn, ring_clearance(), pin=placement.supply)
        for _, net, bottom in tracks:
            if net == placement.supply:
                put("met1", db.Box(inner.left, bottom, inner.right, bottom + track_width()))

    cell.flatten(-1, True)
    return drawn


def draw_stub(put, left, bus, track_bottom):
    """A met2 stub from a via on a pin's bus to a via on its track."""
    grid = tech.dbu(tech.GRID_UM)
    x = left + (stub_width() - via_size()) // 2
    y = on_grid(bus.center()).y - via_size() // 2 // grid * grid
    bus_via = db.Box(x, y, x + via_size(), y + via_size())
    track_via = via_on_track(left, track_bottom)
    put("via", bus_via)
    put("met1", met1_around(bus_via))
    put("via", track_via)
    put("met2", met2_around(bus_via) + met2_around(track_via))


# String tiler

# Width above which met1 is wide and keeps 0.28 um to its neighbours (m1.3ab)
WIDE_METAL_UM = 3.0


def plates_of(segment, layout):
    """The leaf drawn once as a cell, its poly strip, and the met1 plates of its lower and upper heads.

    The leaf's pin labels are removed, because the string's taps replace them.
    """
    cell = layout.create_cell(f"{segment.name}_unit")
    strip = segment.draw(cell)
    pin_layer = layout.layer(*tech.LAYERS["met1_pin"])
    boxes = [shape.box for shape in cell.shapes(pin_layer).each(db.Shapes.SBoxes)]
    plates = {}
    for shape in cell.shapes(pin_layer).each(db.Shapes.STexts):
        plates[shape.text.string] = next(box for box in boxes if box.contains(shape.text.trans.disp))
    for name in ("met1_pin", "met1_label"):
        cell.shapes(layout.layer(*tech.LAYERS[name])).clear()
    return cell, strip, (plates["R0"], plates["R1"])


def bridge(first, second):
    """Met1 that joins two plates across the gap between them.

    A bridge between plates side by side is as tall as the plates. One
    between plates one above the other is kept under the 3 um at which met1
    counts as wide, centred on their facing sides, because the two plates
    with a full-width bridge would form wide metal and need 0.28 um to their
    neighbours (m1.3ab).
    """
    if first.right < second.left or second.right < first.left:
        low, high = sorted((first, second), key=lambda box: box.left)
        return db.Box(low.right, max(low.bottom, high.bottom), high.left, min(low.top, high.top))
    low, high = sorted((first, second), key=lambda box: box.bottom)
    left, right = max(low.left, high.left), min(low.right, high.right)
    grid = tech.dbu(tech.GRID_UM)
    half = min(right - left, tech.dbu(WIDE_METAL_UM) - 2 * grid) // 2 // grid * grid
    middle = (left + right) // 2 // grid * grid
    return db.Box(middle - half, low.top, middle + half, high.bottom)


def draw_string(placement, cell):
    """Draw the string of placement into cell, flat, and return the box that its ring clears."""
    layout = cell.layout()

    def put(name, box):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    rule = tech.rule
    unit_cell, strip, (lower, upper) = plates_of(placement.unit, layout)
    pitch_x = strip.width() + rule("poly.2")
    pitch_y = strip.height() + rule("poly.2")
    bottom_up = list(reversed(placement.rows))

    # place every unit and dummy
    def shift(row, column):
        return db.Vector(column * pitch_x - strip.left, row * pitch_y - strip.bottom)

    for row, letters in enumerate(bottom_up):
        for column in range(len(letters)):
            cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans(shift(row, column))))

    def plate(place, head):
        return (lower if head == "R0" else upper).moved(shift(*place))

    # join the units in string order
    places = placement.path()
    rising = placement.rising()
    joins = []
    for index, (place, following) in enumerate(zip(places, places[1:])):
        head = "R1" if rising[index] else "R0"
        following_head = head if following[0] == place[0] else "R0"
        first, second = plate(place, head), plate(following, following_head)
        put("met1", bridge(first, second))
        joins.append((first, second))
    start = plate(places[0], "R0")
    end = plate(places[-1], "R1" if rising[-1] else "R0")

    # tie the dummies to the ring, and the string's start to the first dummy
    dummies = {(row, column) for row, letters in enumerate(bottom_up)
               for column, letter in enumerate(letters) if letter == DUMMY}
    for row, column in dummies:
        for head in ("R0", "R1"):
            if (row, column + 1) in dummies:
                put("met1", bridge(plate((row, column), head), plate((row, column + 1), head)))
    left_dummy = (places[0][0], places[0][1] - 1)
    if left_dummy not in dummies:
        raise PlacementError(f"string {placement.name}: the first unit has no dummy on its left to tie it to the supply")
    put("met1", bridge(start, plate(left_dummy, "R0")))

    # Cover the whole array with one npc, since the units' own npc would
    # leave gaps of 0.02 um between neighbours (npc.2)
    drawn = db.Box()
    for row, letters in enumerate(bottom_up):
        for column in range(len(letters)):
            drawn += strip.moved(shift(row, column))
    put("npc", drawn.enlarged(rule("rpm.5"), rule("rpm.5")))
    inner = draw_ring(cell, "ptap", drawn, resistor_ring_clearance(), pin=None)
    grid = tech.dbu(tech.GRID_UM)
    for row, letters in enumerate(bottom_up):
        for column in (0, len(letters) - 1):
            if letters[column] != DUMMY:
                continue
            for head in ("R0", "R1"):
                box = plate((row, column), head)
                edge = inner.left - grid if column == 0 else inner.right + grid
                put("met1", db.Box(min(edge, box.left), box.bottom, max(edge, box.right), box.top))

    # label both ends on their plates
    label(cell, placement.supply, start)
    top_tap = placement.node_name(placement.units)
    label(cell, top_tap, end)

    # run each inner tap down on met2 past the ring
    ring_bottom = inner.bottom - ring_width()
    line_bottom = ring_bottom - rule("m2.2") - stub_width()
    used = []
    for tap in placement.ports:
        node = placement.taps[tap]
        if node in (0, placement.units):
            continue
        first, second = joins[node - 1]
        via = tap_via(first, second, used)
        used.append(via.left)
        put("via", via)
        put("met1", met1_around(via))
        line = db.Box(via.left - rule("m2.4"), line_bottom, via.right + rule("m2.4"), via.top + rule("m2.5"))
        put("met2", line)
        label(cell, tap, db.Box(line.left, line_bottom, line.right, line_bottom + stub_width()), layer="met2")

    cell.flatten(-1, True)
    return drawn


def tap_via(first, second, used):
    """A via on one of the two plates of a join, at the free track nearest the join's centre.

    Every tap runs down to the same edge, so no two taps may share a track.
    """
    grid = tech.dbu(tech.GRID_UM)
    inset = tech.rule("via.5a")
    centre = (first.center().x + second.center().x) // 2
    candidates = []
    for plate in (first, second):
        low = -(-(plate.left + inset) // grid) * grid
        high = (plate.right - inset - via_size()) // grid * grid
        for left in range(low, high + 1, grid):
            candidates.append((abs(left + via_size() // 2 - centre), left, plate))
    for _, left, plate in sorted(candidates):
        if all(abs(left - other) >= stub_pitch() for other in used):
            y = on_grid(plate.center()).y - via_size() // 2 // grid * grid
            return db.Box(left, y, left + via_size(), y + via_size())
    raise PlacementError("no free met2 track is left on the join of a tap")
