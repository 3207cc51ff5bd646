"""Leaf variants by name."""

from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment

# Each leaf variant that a composite or the interpolator uses. A placement
# description names its unit leaf from this table.
LEAVES = {leaf.name: leaf for leaf in (
    MosFinger("nfet", 1.0, 0.15, 4, contact_columns=2),
    MosFinger("nfet", 2.0, 1.0, 2, contact_columns=2),
    MosFinger("pfet", 1.0, 0.15, 4, contact_columns=2),
    MosFinger("pfet", 2.0, 1.0, 2, contact_columns=2),
    MosFinger("nfet", 2.0, 6.0, 1),
    MosFinger("pfet", 3.0, 5.0, 1),
    ResistorSegment(0.35, 2.0),
    ResistorSegment(0.69, 2.0),
    ResistorSegment(1.41, 1.5),
    ResistorSegment(2.85, 0.65),
    ResistorSegment(2.85, 5.0),
    ResistorSegment(5.73, 1.0),
    ResistorSegment(5.73, 0.51),
    MimUnit(5.4, 5.4),
    MimUnit(10.0, 6.0),
)}


def catalogue_leaf(owner, kind, width, length, refusal):
    """The catalogue's leaf of kind at width by length, or refusal raised for owner.

    A composite's unit must be a leaf of this table, so that it is signed
    off on its own.
    """
    try:
        leaf = kind(width, length)
    except ValueError as error:
        raise refusal(f"{owner}: unit refused, {error}") from None
    if leaf.name not in LEAVES:
        raise refusal(
            f"{owner}: unit {leaf.name} is not a leaf of the catalogue; add it to wadtile/leaves/catalog.py "
            f"so that it is signed off on its own")
    return leaf
