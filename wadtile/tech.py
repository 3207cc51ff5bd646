"""SKY130 layers, grid and drawing rules."""

import os
from pathlib import Path

KIT = "sky130A"
DBU_UM = 0.001
GRID_UM = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# Rules by their names in the kit's rule manual, in um; dbu and rule turn
# them into the database units the generators draw in
RULES = {
    "difftap.2": 0.42,    # transistor width, the model's minimum
    "difftap.3": 0.27,    # diff and tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "poly.1a": 0.15,      # poly width, the model's minimum length
    "poly.2": 0.21,       # poly spacing
    "poly.5": 0.055,      # poly spacing to tap
    "poly.7": 0.25,       # diff extension beyond a gate
    "poly.8": 0.13,       # poly extension beyond a gate
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.11": 0.055,    # diff licon spacing to gate
    "licon.15": 0.1,      # npc enclosure of poly licon
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one direction
    "li.6": 0.0561,       # li area, in um2
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "npc.2": 0.27,        # npc spacing
    "via.1a": 0.15,       # via size
    "via.2": 0.17,        # via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "nsd.5a": 0.125,      # implant enclosure of diff and tap
    "nsd.2": 0.38,        # implant spacing
    "poly.9": 0.48,       # poly resistor spacing to diff and tap
    "licon.1b": 0.19,     # licon slot width in a poly resistor head
    "licon.1c": 2.0,      # licon slot length in a poly resistor head
    "licon.2c": 0.51,     # licon slot spacing, long edges facing
    "rpm.1a": 1.27,       # rpm width
    "rpm.3": 0.2,         # rpm enclosure of the resistor
    "rpm.4": 0.11,        # psdm enclosure of the resistor
    "rpm.5": 0.095,       # npc enclosure of the resistor, exact
    "via2.1a": 0.2,       # via2 size
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.4a": 0.085,     # met2 enclosure of via2, one direction
    "m3.4": 0.065,        # met3 enclosure of via2
    "via3.1": 0.2,        # via3 size
    "via3.2": 0.2,        # via3 spacing
    "via3.5": 0.09,       # met3 enclosure of via3, one direction
    "m4.1": 0.3,          # met4 width
    "m4.2": 0.3,          # met4 spacing
    "m4.3": 0.065,        # met4 enclosure of via3
    "capm.1": 1.0,        # capm width
    "capm.2a": 0.84,      # capm spacing
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "capm.5": 0.14,       # capm spacing to via3
}

# Longest capm side over its shortest, at most (capm.6)
CAPM_ASPECT = 20

MOS_DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# Widths of res_high_po that the kit models, each with the licon slot count
# per head that rules rpm.1g to rpm.1k allow
RES_HIGH_PO_SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# Least res_high_po length. Magic reads the body as the marker less licon.8a
# at each end and holds what is left to the narrowest width, 0.35 um (P+
# poly.1a), so a body of 0.5 um, which the kit's own device generator allows,
# fails its DRC.
RES_HIGH_PO_LEAST_LENGTH = round(min(RES_HIGH_PO_SLOTS) + 2 * RULES["licon.8a"], 3)

RES_HIGH_PO = "sky130_fd_pr__res_high_po"
CAP_MIM = "sky130_fd_pr__cap_mim_m3_1"


class KitError(RuntimeError):
    """The requested process kit is not installed here."""


def dbu(value_um):
    """Turn a length in um into database units, refusing an off-grid value."""
    units = round(value_um / DBU_UM)
    grid = round(GRID_UM / DBU_UM)
    if abs(units * DBU_UM - value_um) > 1e-9 or units % grid:
        raise ValueError(f"{value_um} um is not on the {GRID_UM} um grid")
    return units


def snap_up(value_um):
    """Round a length in um up onto the grid, in database units."""
    grid = round(GRID_UM / DBU_UM)
    return int(-(-round(value_um / DBU_UM, 6) // grid) * grid)


def rule(name):
    """One rule value in database units."""
    return dbu(RULES[name])


def kit_path(kit=None):
    """The kit's folder under PDK_ROOT, refusing a kit that is not installed."""
    kit = kit or os.environ.get("PDK", KIT)
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; wadtile draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' was not found under PDK_ROOT ({root})")
    return path
