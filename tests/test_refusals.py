"""Leaf parameter refusals."""

import re

import pytest

from wadtile import library, tech
from wadtile.leaves.mim import MimUnit
from wadtile.leaves.mos import MosFinger
from wadtile.leaves.resistor import ResistorSegment
from wadtile.leaves.ring import GuardRing, least_inner

GRID = tech.dbu(tech.GRID_UM)
LEAST_WIDTH = tech.RULES["difftap.2"]
LEAST_LENGTH = tech.RULES["poly.1a"]
LEAST_INNER = round(least_inner() * tech.DBU_UM, 3)
BELOW_INNER = round((least_inner() - GRID) * tech.DBU_UM, 3)
PAST_INNER = round((least_inner() + GRID) * tech.DBU_UM, 3)

MOS_REFUSALS = [
    pytest.param(dict(width=0.415), "finger width 0.415 um is below the 0.42 um minimum", id="width-below"),
    pytest.param(dict(length=0.145), "gate length 0.145 um is below the 0.15 um minimum", id="length-below"),
    pytest.param(dict(fingers=0), "finger count 0 is refused", id="fingers-zero"),
    pytest.param(dict(fingers=-2), "finger count -2 is refused", id="fingers-negative"),
    pytest.param(dict(kind="xfet"), "MOS kind 'xfet' is unknown", id="kind-unknown"),
    pytest.param(dict(contact_columns=0), "contact columns 0 is refused; use 1 or 2", id="columns-0"),
    pytest.param(dict(contact_columns=3), "contact columns 3 is refused; use 1 or 2", id="columns-3"),
    pytest.param(dict(width=0.4225), "0.4225 um is not on the 0.005 um grid", id="width-off-grid"),
]

RING_REFUSALS = [
    pytest.param(dict(inner_width=BELOW_INNER),
                 f"inner width {BELOW_INNER} um is below the ring's {LEAST_INNER:.3f} um minimum", id="width-below"),
    pytest.param(dict(inner_height=BELOW_INNER),
                 f"inner height {BELOW_INNER} um is below the ring's {LEAST_INNER:.3f} um minimum", id="height-below"),
    pytest.param(dict(kind="ztap"), "ring kind 'ztap' is unknown", id="kind-unknown"),
]

MOS_LIMITS = [
    pytest.param(dict(width=LEAST_WIDTH), id="width-least"),
    pytest.param(dict(width=LEAST_WIDTH + tech.GRID_UM), id="width-past"),
    pytest.param(dict(length=LEAST_LENGTH), id="length-least"),
    pytest.param(dict(length=LEAST_LENGTH + tech.GRID_UM), id="length-past"),
    pytest.param(dict(fingers=1), id="fingers-least"),
    pytest.param(dict(fingers=2), id="fingers-past"),
    pytest.param(dict(contact_columns=1), id="columns-1"),
    pytest.param(dict(contact_columns=2), id="columns-2"),
]

RING_LIMITS = [
    pytest.param(dict(inner_width=LEAST_INNER, inner_height=LEAST_INNER), id="inner-least"),
    pytest.param(dict(inner_width=PAST_INNER, inner_height=PAST_INNER), id="inner-past"),
]


def mos(**change):
    values = dict(kind="nfet", width=1.0, length=0.15, fingers=2, contact_columns=1)
    values.update(change)
    return MosFinger(**values)


def ring(**change):
    values = dict(kind="ptap", inner_width=1.0, inner_height=1.0)
    values.update(change)
    return GuardRing(**values)


def test_ring_minimum_is_on_grid():
    assert least_inner() % GRID == 0
    assert BELOW_INNER < LEAST_INNER < PAST_INNER


@pytest.mark.parametrize("change, message", MOS_REFUSALS)
def test_mos_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        mos(**change)


@pytest.mark.parametrize("change, message", RING_REFUSALS)
def test_ring_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        ring(**change)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("change", MOS_LIMITS)
def test_mos_limit_accepted(kind, change):
    leaf = mos(kind=kind, **change)
    assert library.layout_of(leaf).top_cell().name == leaf.name


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("change", RING_LIMITS)
def test_ring_limit_accepted(kind, change):
    leaf = ring(kind=kind, **change)
    assert library.layout_of(leaf).top_cell().name == leaf.name


LEAST_RESISTOR = tech.RES_HIGH_PO_LEAST_LENGTH
LEAST_CAPM = tech.RULES["capm.1"]

RESISTOR_REFUSALS = [
    pytest.param(dict(width=1.0), "resistor width 1.0 um is not modelled", id="width-unmodelled"),
    pytest.param(dict(width=2.855), "resistor width 2.855 um is not modelled", id="width-near-2p85"),
    pytest.param(dict(width=0.0), "resistor width 0.0 um is not modelled", id="width-zero"),
    pytest.param(dict(width=-2.85), "resistor width -2.85 um is not modelled", id="width-negative"),
    pytest.param(dict(length=0.505), "resistor length 0.505 um is below the 0.51 um minimum", id="length-below"),
    pytest.param(dict(length=0.0), "resistor length 0.0 um is refused; it must be positive", id="length-zero"),
    pytest.param(dict(length=-1.0), "resistor length -1.0 um is refused; it must be positive", id="length-negative"),
    pytest.param(dict(length=1.0025), "1.0025 um is not on the 0.005 um grid", id="length-off-grid"),
]

MIM_REFUSALS = [
    pytest.param(dict(width=0.995), "MIM width 0.995 um is below the 1.0 um minimum of capm (capm.1)",
                 id="width-below"),
    pytest.param(dict(length=0.995), "MIM length 0.995 um is below the 1.0 um minimum of capm (capm.1)",
                 id="length-below"),
    pytest.param(dict(width=0.0), "MIM width 0.0 um is refused; it must be positive", id="width-zero"),
    pytest.param(dict(length=-5.0), "MIM length -5.0 um is refused; it must be positive", id="length-negative"),
    pytest.param(dict(width=1.0, length=20.005), "MIM aspect ratio 20.005 is above the 20 that capm.6 allows",
                 id="aspect-past"),
    pytest.param(dict(width=20.005, length=1.0), "MIM aspect ratio 20.005 is above the 20 that capm.6 allows",
                 id="aspect-past-turned"),
    pytest.param(dict(width=5.0025), "5.0025 um is not on the 0.005 um grid", id="width-off-grid"),
]

RESISTOR_LIMITS = [
    pytest.param(dict(length=LEAST_RESISTOR), id="length-least"),
    pytest.param(dict(length=LEAST_RESISTOR + tech.GRID_UM), id="length-past"),
] + [pytest.param(dict(width=width), id=f"width-{width:g}") for width in sorted(tech.RES_HIGH_PO_SLOTS)]

MIM_LIMITS = [
    pytest.param(dict(width=LEAST_CAPM, length=LEAST_CAPM), id="side-least"),
    pytest.param(dict(width=LEAST_CAPM + tech.GRID_UM, length=LEAST_CAPM + tech.GRID_UM), id="side-past"),
    pytest.param(dict(width=LEAST_CAPM, length=20 * LEAST_CAPM), id="aspect-most"),
    pytest.param(dict(width=20 * LEAST_CAPM, length=LEAST_CAPM), id="aspect-most-turned"),
]


def resistor(**change):
    values = dict(width=2.85, length=0.65)
    values.update(change)
    return ResistorSegment(**values)


def mim(**change):
    values = dict(width=5.4, length=5.4)
    values.update(change)
    return MimUnit(**values)


@pytest.mark.parametrize("change, message", RESISTOR_REFUSALS)
def test_resistor_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        resistor(**change)


@pytest.mark.parametrize("change, message", MIM_REFUSALS)
def test_mim_refused(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        mim(**change)


def test_unmodelled_width_names_the_modelled_ones():
    with pytest.raises(ValueError, match=re.escape("takes 0.35, 0.69, 1.41, 2.85, 5.73 um")):
        resistor(width=1.0)


@pytest.mark.parametrize("change", RESISTOR_LIMITS)
def test_resistor_limit_accepted(change):
    leaf = library.RingedResistor(resistor(**change))
    assert library.layout_of(leaf).top_cell().name == leaf.name


@pytest.mark.parametrize("change", MIM_LIMITS)
def test_mim_limit_accepted(change):
    leaf = library.MimCell(mim(**change))
    assert library.layout_of(leaf).top_cell().name == leaf.name
