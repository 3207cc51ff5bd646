"""MOS finger leaf for nfet_01v8 and pfet_01v8."""

from dataclasses import dataclass

import klayout.db as db

from wadtile import tech
from wadtile.leaves.shapes import contact_row, label, size_name

BUS_WIDTH = 0.30


def least_li_length():
    """Length of a li1 strip one contact wide that meets the li area rule, with a grid to spare."""
    return tech.snap_up(tech.RULES["li.6"] / tech.RULES["licon.1"]) + tech.dbu(tech.GRID_UM)


@dataclass(frozen=True)
class MosFinger:
    """Parameters of one MOS finger leaf, in um.

    The fingers share their source and drain diffusion. Diffusion contacts go
    up through li1 to met1 strips, the drains join a met1 bus above the
    diffusion, the sources a met1 bus below it, and the gates a poly bar under
    the source bus, contacted to a met1 gate bus. Pins D, G and S are labelled
    on the buses.
    """

    kind: str
    width: float
    length: float
    fingers: int
    contact_columns: int = 1

    def __post_init__(self):
        if self.kind not in tech.MOS_DEVICES:
            raise ValueError(f"MOS kind '{self.kind}' is unknown; use one of {sorted(tech.MOS_DEVICES)}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"finger count {self.fingers!r} is refused; a MOS leaf needs at least one finger")
        if self.contact_columns not in (1, 2):
            raise ValueError(f"contact columns {self.contact_columns!r} is refused; use 1 or 2")
        if self.width < tech.RULES["difftap.2"]:
            raise ValueError(
                f"finger width {self.width} um is below the {tech.RULES['difftap.2']} um minimum of {self.device}")
        if self.length < tech.RULES["poly.1a"]:
            raise ValueError(
                f"gate length {self.length} um is below the {tech.RULES['poly.1a']} um minimum of {self.device}")
        tech.dbu(self.width)
        tech.dbu(self.length)

    @property
    def device(self):
        return tech.MOS_DEVICES[self.kind]

    @property
    def name(self):
        columns = "" if self.contact_columns == 1 else f"_c{self.contact_columns}"
        return f"{self.kind}_w{size_name(self.width)}_l{size_name(self.length)}_f{self.fingers}{columns}"

    def outline(self):
        """Box of the leaf on diff, poly, li1, met1 and npc where draw puts it, in database units."""
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
        cell = layout.create_cell(self.name)
        return self.draw(cell) + cell.bbox_per_layer(layout.layer(*tech.LAYERS["npc"]))

    def pitch(self):
        """Step between units side by side in an array: the outline and the widest spacing of its layers."""
        spacing = max(tech.rule(name) for name in ("difftap.3", "poly.2", "li.3", "m1.2", "npc.2"))
        return self.outline().width() + spacing

    def draw(self, cell):
        """Draw the leaf into cell with the diffusion's lower left corner at the origin.

        Returns the box of everything drawn on diff, poly, li and met1, which a
        guard ring keeps its clearance from.
        """
        layout = cell.layout()
        drawn = db.Box()

        def put(name, box):
            nonlocal drawn
            cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)
            if name in ("diff", "poly", "li", "met1"):
                drawn += box

        rule = tech.rule
        width = tech.dbu(self.width)
        length = tech.dbu(self.length)
        contact = rule("licon.1")
        gap = rule("licon.11")
        span = self.contact_columns * contact + (self.contact_columns - 1) * rule("licon.2")
        inner = 2 * gap + span
        end = max(gap + span + rule("licon.5c"), rule("poly.7"))
        pitch = length + inner
        right = 2 * end + self.fingers * length + (self.fingers - 1) * inner
        gates = [end + index * pitch for index in range(self.fingers)]

        # draw diffusion and its implant
        diffusion = db.Box(0, 0, right, width)
        put("diff", diffusion)
        implant = "nsdm" if self.kind == "nfet" else "psdm"
        put(implant, diffusion.enlarged(rule("nsd.5a"), rule("nsd.5a")))
        if self.kind == "pfet":
            put("nwell", diffusion.enlarged(rule("difftap.8"), rule("difftap.8")))

        # contact every source and drain region
        licon_rows = contact_row(0, width, contact, rule("licon.2"), rule("licon.5c"))
        li_bottom = licon_rows[0] - rule("li.5")
        li_top = licon_rows[-1] + contact + rule("li.5")
        li_bottom, li_top = _stretch(li_bottom, li_top, least_li_length())
        mcon_rows = contact_row(li_bottom, li_top, rule("ct.1"), rule("ct.2"), 0)
        strip_bottom = mcon_rows[0] - rule("m1.5")
        strip_top = mcon_rows[-1] + rule("ct.1") + rule("m1.5")
        bus = tech.dbu(BUS_WIDTH)
        source_bus = db.Box(0, strip_bottom - rule("m1.2") - bus, right, strip_bottom - rule("m1.2"))
        drain_bus = db.Box(0, strip_top + rule("m1.2"), right, strip_top + rule("m1.2") + bus)
        regions = [gate - gap - span for gate in gates] + [gates[-1] + length + gap]
        source_x, drain_x = [], []
        for index, left in enumerate(regions):
            for column in range(self.contact_columns):
                column_left = left + column * (contact + rule("licon.2"))
                for row in licon_rows:
                    put("licon", db.Box(column_left, row, column_left + contact, row + contact))
            put("li", db.Box(left, li_bottom, left + span, li_top))
            mcon_left = left + (span - rule("ct.1")) // 2
            for row in mcon_rows:
                put("mcon", db.Box(mcon_left, row, mcon_left + rule("ct.1"), row + rule("ct.1")))
            strip_left = mcon_left - rule("m1.4")
            strip_right = mcon_left + rule("ct.1") + rule("m1.4")
            if index % 2 == 0:
                put("met1", db.Box(strip_left, source_bus.bottom, strip_right, strip_top))
                source_x += [strip_left, strip_right]
            else:
                put("met1", db.Box(strip_left, strip_bottom, strip_right, drain_bus.top))
                drain_x += [strip_left, strip_right]
        source_bus = db.Box(min(source_x), source_bus.bottom, max(source_x), source_bus.top)
        drain_bus = db.Box(min(drain_x), drain_bus.bottom, max(drain_x), drain_bus.top)
        put("met1", source_bus)
        put("met1", drain_bus)

        # join the gates on a contacted poly bar under the source bus
        gate_bus_top = source_bus.bottom - rule("m1.2")
        pc_bottom = gate_bus_top - rule("m1.5") - contact
        bar_left, bar_right = _stretch(gates[0], gates[-1] + length, contact + 2 * rule("licon.8a"))
        bar = db.Box(bar_left, pc_bottom - rule("licon.8"), bar_right, pc_bottom + contact + rule("licon.8"))
        put("poly", bar)
        for gate in gates:
            put("poly", db.Box(gate, bar.bottom, gate + length, width + rule("poly.8")))
        poly_columns = contact_row(bar_left, bar_right, contact, rule("licon.2"), rule("licon.8a"))
        for left in poly_columns:
            put("licon", db.Box(left, pc_bottom, left + contact, pc_bottom + contact))
        npc = db.Box(poly_columns[0], pc_bottom, poly_columns[-1] + contact, pc_bottom + contact)
        npc = npc.enlarged(rule("licon.15"), rule("licon.15"))
        put("npc", npc)
        gate_li_left, gate_li_right = _stretch(poly_columns[0] - rule("li.5"),
                                               poly_columns[-1] + contact + rule("li.5"), least_li_length())
        put("li", db.Box(gate_li_left, pc_bottom, gate_li_right, pc_bottom + contact))
        gate_mcons = contact_row(gate_li_left, gate_li_right, rule("ct.1"), rule("ct.2"), 0)
        for left in gate_mcons:
            put("mcon", db.Box(left, pc_bottom, left + rule("ct.1"), pc_bottom + rule("ct.1")))
        gate_bus = db.Box(gate_mcons[0] - rule("m1.5"), pc_bottom - rule("m1.5"),
                          gate_mcons[-1] + rule("ct.1") + rule("m1.5"), gate_bus_top)
        put("met1", gate_bus)

        # label the pins
        label(cell, "D", drain_bus)
        label(cell, "S", source_bus)
        label(cell, "G", gate_bus)

        return drawn


def _stretch(low, high, least):
    """Widen the span low..high about its centre to at least least, on the grid."""
    if high - low >= least:
        return low, high
    grid = tech.dbu(tech.GRID_UM)
    extra = -(-(least - (high - low)) // (2 * grid)) * grid
    return low - extra, high + extra

