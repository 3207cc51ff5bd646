"""The v2i bench's current against the hand value of M x VBIAS x f x CBIAS, one run at tt_hot."""

import subprocess
from pathlib import Path

import pytest

from test_hand_calculation import parse_figures

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_hot"
# A factor of 2 in M, f, VBIAS or CBIAS, or a missing group of slices, moves
# the current by far more than the 5 % that the slice switches' charge,
# the amplifier's offset and the mirror's drain voltages may add
TOLERANCE = 0.05


def hand_current():
    """M x VBIAS x f x CBIAS with the kit's MIM model at tt: 2 fF/um2 x (w + 0.15)(l + 0.15)."""
    vbias = 1.8 * 256 / 576
    slice_capacitance = 2e-15 * (5.4 + 0.15) * (5.4 + 0.15)
    return 16 * vbias * (500e6 / 32) * 8 * slice_capacitance


@pytest.fixture(scope="module")
def figures():
    # signoff sim exits 1 when a row is missed on the schematic, as the
    # settling row is, so the run counts only if it printed its figure line
    command = ["signoff", "sim", "signoff/v2i.toml", "v2i", "--corner", CORNER, "--schematic", "--samples", "0"]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-2000:])
    return parse_figures(result.stdout, "v2i", CORNER)


def test_current_against_the_hand_value(figures):
    hand = hand_current() * 1e6
    measured = figures["current_ua"]
    print(f"mirrored ramp current at {CORNER}: bench {measured:.3f} uA, hand {hand:.3f} uA")
    assert abs(measured / hand - 1) <= TOLERANCE


def test_half_and_double_the_hand_value_miss():
    hand = hand_current() * 1e6
    assert abs(hand / 2 / hand - 1) > TOLERANCE and abs(2 * hand / hand - 1) > TOLERANCE
