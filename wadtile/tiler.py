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



# Bank tiler

def bank_lane_width():
    """Width of a lane: a top-plate route with a VSS shield on each side, at met4's least width and spacing."""
    return 3 * tech.rule("m4.1") + 2 * tech.rule("m4.2")


def bank_edge():
    """Reach of a shield past the outer capm, which keeps its via3 to the bottom plate clear of the capm (capm.5)."""
    return tech.rule("capm.5") + tech.rule("via3.1") + tech.rule("m4.3")


def turned(box, extent):
    """The box turned by a half turn about the centre of the box from the origin to extent."""
    return db.Box(extent.x - box.right, extent.y - box.top, extent.x - box.left, extent.y - box.bottom)


def shield_end(shield, end, outward):
    """A met4 pad at one end of a shield, and the via3 in it that ties the shield to the bottom plate.

    end is "top", "left" or "right". The pad widens the shield on its
    outward side only (+1 for right or up, -1 for left or down), so that it
    keeps its spacing to the route beside it.
    """
    rule = tech.rule
    enclosure = rule("m4.3")
    pad = rule("via3.1") + 2 * enclosure
    widen = pad - rule("m4.1")
    if end == "top":
        left = shield.left - widen if outward < 0 else shield.left
        box = db.Box(left, shield.top - pad, left + pad, shield.top)
    else:
        bottom = shield.bottom - widen if outward < 0 else shield.bottom
        left = shield.right - pad if end == "right" else shield.left
        box = db.Box(left, bottom, left + pad, bottom + pad)
    return box, box.enlarged(-enclosure, -enclosure)


class BankFrame:
    """Where a bank's units, lanes and spine lie, in database units.

    Rows count from the bottom, 0 to 3, and columns from the left. Lane k
    lies in the gap right of column k, and the spine in the gap between
    rows 1 and 2.
    """

    def __init__(self, placement):
        rule = tech.rule
        grid = tech.dbu(tech.GRID_UM)
        mim = placement.unit
        self.side = db.Point(tech.dbu(mim.width), tech.dbu(mim.length))
        self.centre = on_grid(db.Box(0, 0, self.side.x, self.side.y).center())
        self.width, self.space = rule("m4.1"), rule("m4.2")
        self.lane = bank_lane_width()
        gap = max(self.lane, rule("capm.2a"))
        self.inset = (gap - self.lane) // 2 // grid * grid
        self.pitch = db.Point(self.side.x + gap, self.side.y + gap)
        self.columns = len(placement.rows[0])
        self.extent = db.Point((self.columns - 1) * self.pitch.x + self.side.x, 3 * self.pitch.y + self.side.y)
        self.spine_bottom = self.pitch.y + self.side.y + self.inset + self.width + self.space

    def lane_left(self, index):
        return index * self.pitch.x + self.side.x + self.inset

    def shields(self, index, low, high):
        left = self.lane_left(index)
        return (db.Box(left, low, left + self.width, high),
                db.Box(left + self.lane - self.width, low, left + self.lane, high))

    def route(self, index, low, high):
        left = self.lane_left(index) + self.width + self.space
        return db.Box(left, low, left + self.width, high)

    def pad(self, row, column):
        """Centre of the met4 pad on the unit's top plate."""
        return db.Point(column * self.pitch.x + self.centre.x, row * self.pitch.y + self.centre.y)


# Spine added for each lane of C that joins it. A join opens the spine's
# shield and the lane's, and Magic gives it about 0.15 fF less than the same
# length of closed lane. The spine is drawn longer by this much for each
# join to make that up. The length was fitted to the extracted wiring of
# mim_bank.
JOIN_ALLOWANCE_UM = 0.535


def bank_lengths(placement, frame):
    """The top of the slice lanes and the right end of the spine, so that C's wiring equals the slices'.

    C's units each run down from their pad to the spine, and the spine runs
    from the first of them to its pin. Each slice runs up from its pad to
    its pin. Both ends stay at least bank_edge() past the outer capm.
    """
    grid = tech.dbu(tech.GRID_UM)
    top_row, bottom_row = placement.rows[1], placement.rows[2]
    joins = [column for column, letter in enumerate(top_row) if placement.nets.get(letter) == placement.ramp]
    joins += [column - 1 for column, letter in enumerate(bottom_row) if placement.nets.get(letter) == placement.ramp]
    first = frame.route(min(joins), 0, 0).center().x
    ramp_units, slice_units = placement.ramp_units, placement.slice_units
    pad = frame.pad(2, 0).y
    drop = pad - (frame.spine_bottom + frame.width // 2)
    edge = bank_edge()
    least_spine = frame.extent.x + edge - first
    allowance = len(joins) * tech.dbu(JOIN_ALLOWANCE_UM)
    rise = -(-(ramp_units * drop + least_spine - allowance) // slice_units // grid) * grid
    rise = max(rise, frame.extent.y + edge - pad)
    return pad + rise, first, first + slice_units * rise - ramp_units * drop + allowance


def draw_bank(placement, cell):
    """Draw the MIM bank of placement into cell, flat, and return the box that its ring clears.

    Each unit's top plate leaves its met4 pad on a stub over its own capm and
    runs in the lane right of it (top row) or left of it (bottom row). A
    slice runs out between the dummies to its pin. A unit of C runs to the
    spine, which leaves to the right. Every lane and the spine lie between
    two met4 shields at VSS, so that no top plate faces another net's metal
    and none crosses another net's unit (design review R8).
    """
    layout = cell.layout()

    def put(name, box):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    rule = tech.rule
    frame = BankFrame(placement)
    width, space, extent = frame.width, frame.space, frame.extent
    columns = frame.columns
    top_row, bottom_row = placement.rows[1], placement.rows[2]
    half = width // 2

    # place every unit and dummy, without the leaf's pins
    mim = placement.unit
    unit_cell = layout.create_cell(f"{mim.name}_unit")
    mim.draw(unit_cell)
    for name in ("met4_label", "met4_pin", "met3_label", "met3_pin"):
        unit_cell.shapes(layout.layer(*tech.LAYERS[name])).clear()
    for row in range(4):
        for column in range(columns):
            cell.insert(db.CellInstArray(unit_cell.cell_index(),
                                         db.Trans(column * frame.pitch.x, row * frame.pitch.y)))

    top, first, right = bank_lengths(placement, frame)
    spine = db.Box(first - half, frame.spine_bottom, right, frame.spine_bottom + width)
    upper = db.Box(-bank_edge(), spine.top + space, right, spine.top + space + width)
    lower = db.Box(-bank_edge(), spine.bottom - space - width, right, spine.bottom - space)

    # draw each top-row unit's stub and route, and turn them for the unit opposite
    signal = {net: db.Region() for net in placement.ports}
    pins = {}
    cuts = db.Region()
    for column in range(1, columns - 1):
        middle = frame.pad(2, column)
        route = frame.route(column, 0, 0)
        shapes = [db.Box(middle.x, middle.y - half, route.right, middle.y + half)]
        left_shield = frame.shields(column, 0, 0)[0]
        holes = [db.Box(left_shield.left, middle.y - half - space, left_shield.right, middle.y + half + space)]
        net = placement.nets[top_row[column]]
        if net == placement.ramp:
            shapes.append(frame.route(column, spine.bottom, middle.y + half))
            holes.append(db.Box(frame.lane_left(column) + width, upper.bottom,
                                frame.lane_left(column) + frame.lane - width, upper.top))
            pin = None
        else:
            shapes.append(frame.route(column, middle.y - half, top))
            pin = frame.route(column, top - width, top)
        opposite = placement.nets[bottom_row[columns - 1 - column]]
        for box in shapes:
            signal[net].insert(box)
            signal[opposite].insert(turned(box, extent))
        for box in holes:
            cuts.insert(box)
            cuts.insert(turned(box, extent))
        if pin is not None:
            pins[net] = pin
            pins[opposite] = turned(pin, extent)
    signal[placement.ramp].insert(spine)
    pins[placement.ramp] = db.Box(right - width, spine.bottom, right, spine.top)

    # draw the lanes' shields and tie them to the bottom plate at their ends
    shield = db.Region()
    vias = []
    for index in range(columns - 1):
        for outward, box in zip((-1, 1), frame.shields(index, upper.bottom, top)):
            shield.insert(box)
            pad, via = shield_end(box, "top", outward)
            shield.insert(pad)
            vias.append(via)

    # tie each dummy's top plate to the shield beside it
    for row, letters in ((3, placement.rows[0]), (2, top_row)):
        for column, letter in enumerate(letters):
            if letter != DUMMY:
                continue
            middle = frame.pad(row, column)
            if column < columns - 1:
                shield.insert(db.Box(middle.x, middle.y - half, frame.lane_left(column) + width, middle.y + half))
            else:
                shield.insert(db.Box(frame.lane_left(column - 1) + frame.lane - width, middle.y - half,
                                     middle.x, middle.y + half))
    shield += shield.transformed(db.Trans(2, False, extent.x, extent.y))
    vias += [turned(via, extent) for via in vias]

    # draw the spine's shields, cut where a route meets the spine
    for box, outward in ((upper, 1), (lower, -1)):
        shield.insert(box)
        for end in ("left", "right"):
            pad, via = shield_end(box, end, outward)
            shield.insert(pad)
            vias.append(via)
    shield = (shield - cuts).merged()

    for region in signal.values():
        put("met4", region.merged())
    put("met4", shield)
    for via in vias:
        put("via3", via)
    for net, box in pins.items():
        label(cell, net, box, layer="met4")

    # join every bottom plate in one met3 plate, ring it and tie the ring to it
    plate = db.Box(-bank_edge(), extent.y - top, right, top).enlarged(rule("via3.5"), rule("via3.5"))
    put("met3", plate)
    inner = draw_ring(cell, placement.ring, plate, ring_clearance(), pin=None)
    grid = tech.dbu(tech.GRID_UM)
    middle = extent.y // 2 // grid * grid
    for side in (inner.left - ring_width() // 2, inner.right + ring_width() // 2):
        tab = ring_stack(cell, db.Point(side, middle))
        if side < plate.left:
            put("met3", db.Box(tab.left, tab.bottom, plate.left + width, tab.top))
        else:
            put("met3", db.Box(plate.right - width, tab.bottom, tab.right, tab.top))
    label(cell, placement.supply, db.Box(plate.left, plate.bottom, plate.left + 10 * width, plate.top), layer="met3")

    cell.flatten(-1, True)
    return plate


def ring_stack(cell, centre):
    """Draw a via, met2 and via2 on a ring's met1 at centre, and return the met3 that must cover the via2."""
    layout = cell.layout()
    rule = tech.rule

    def put(name, box):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    via = db.Box(centre.x - via_size() // 2, centre.y - via_size() // 2,
                 centre.x + via_size() - via_size() // 2, centre.y + via_size() - via_size() // 2)
    size = rule("via2.1a")
    via2 = db.Box(centre.x - size // 2, centre.y - size // 2, centre.x + size // 2, centre.y + size // 2)
    put("via", via)
    put("via2", via2)
    put("met2", via2.enlarged(rule("via2.4a"), rule("via2.4a")))
    return via2.enlarged(rule("m3.4"), rule("m3.4"))
