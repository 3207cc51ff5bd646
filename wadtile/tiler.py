"""Tiler: GDS of a placement description."""

import klayout.db as db

from wadtile import tech
from wadtile.leaves.ring import draw_ring, ring_clearance
from wadtile.leaves.shapes import label, on_grid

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
