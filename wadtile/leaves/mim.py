"""MIM unit leaf for cap_mim_m3_1."""

from dataclasses import dataclass

import klayout.db as db

from wadtile import tech
from wadtile.leaves.shapes import label, on_grid, size_name


@dataclass(frozen=True)
class MimUnit:
    """Parameters of one MIM unit: the capm's width along x and length along y, in um.

    Pin TOP is a met4 pad on four via3 at the capm's centre. Pin BOTTOM is a
    strip of the met3 bottom plate right of the capm, where a via may land.
    """

    width: float
    length: float

    def __post_init__(self):
        least = tech.RULES["capm.1"]
        for side, value in (("width", self.width), ("length", self.length)):
            if not value > 0:
                raise ValueError(f"MIM {side} {value} um is refused; it must be positive")
            if value < least - 1e-9:
                raise ValueError(f"MIM {side} {value} um is below the {least} um minimum of capm (capm.1)")
            tech.dbu(value)
        aspect = max(self.width, self.length) / min(self.width, self.length)
        if aspect > tech.CAPM_ASPECT + 1e-9:
            raise ValueError(f"MIM aspect ratio {aspect:g} is above the {tech.CAPM_ASPECT} that capm.6 allows")

    @property
    def device(self):
        return tech.CAP_MIM

    @property
    def name(self):
        return f"mim_w{size_name(self.width)}_l{size_name(self.length)}"

    def draw(self, cell):
        """Draw the unit into cell with the capm's lower left corner at the origin.

        Returns the box of the met3 bottom plate.
        """
        layout = cell.layout()

        def put(name, box):
            cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

        rule = tech.rule
        capm = db.Box(0, 0, tech.dbu(self.width), tech.dbu(self.length))
        put("capm", capm)

        # Join the capm to a met4 pad, not to a cover over the whole capm. The
        # kit's Magic rules order the capm planes above met5, so Magic reads a
        # cover as met4 to met3 coupling that the capm shields in silicon, and
        # the 5.4 um unit then extracts 4.4 % above the kit's model.
        size, space = rule("via3.1"), rule("via3.2")
        middle = on_grid(capm.center())
        offsets = (-size - space // 2, space // 2)
        for dx in offsets:
            for dy in offsets:
                put("via3", db.Box(middle.x + dx, middle.y + dy, middle.x + dx + size, middle.y + dy + size))
        reach = size + space // 2 + rule("m4.3")
        top = db.Box(middle.x - reach, middle.y - reach, middle.x + reach, middle.y + reach)
        put("met4", top)
        label(cell, "TOP", top, layer="met4")

        # draw the bottom plate with its landing strip
        strip_left = capm.right + rule("capm.5")
        strip_right = strip_left + size + rule("via3.5")
        plate = capm.enlarged(rule("capm.3"), rule("capm.3"))
        plate = db.Box(plate.left, plate.bottom, max(plate.right, strip_right), plate.top)
        put("met3", plate)
        label(cell, "BOTTOM", db.Box(strip_left, plate.bottom, plate.right, plate.top), layer="met3")

        return plate
