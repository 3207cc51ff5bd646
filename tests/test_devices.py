"""Kit device evaluation by ngspice for the sizing script"""

import shutil

import pytest

from analysis import devices

UNIT = ("sky130_fd_pr__pfet_01v8", 3.0, 5.0, 1)
BRANCH_A = 6.25e-6
DRAIN_V = 0.67


def corner_named(corners, name):
    return next(corner for corner in corners if corner.name == name)


def test_ngspice_is_on_the_path():
    assert shutil.which("ngspice"), "the sizing script's device evaluation needs ngspice"


@pytest.mark.parametrize("name", ["tt_hot", "ss_cold"])
def test_gm_against_two_biases(corners, name):
    # A 1 % step of current moves the source-gate voltage by 1 % of I / gm,
    # which catches a sign error or a factor of 2 in the sweep's slope
    corner = corner_named(corners, name)
    low, gm = devices.source_gate(corner, *UNIT, BRANCH_A, DRAIN_V)
    high, _ = devices.source_gate(corner, *UNIT, BRANCH_A * 1.01, DRAIN_V)
    by_gm = 0.01 * BRANCH_A / gm
    print(f"{name}: source-gate {low:.4f} V, gm {gm * 1e6:.2f} uS, step {(high - low) * 1e3:.3f} mV "
          f"against {by_gm * 1e3:.3f} mV from gm")
    assert high > low
    assert high - low == pytest.approx(by_gm, rel=0.1)


def test_square_law_bounds_the_gate(corners, kit):
    # The square law reads the gate about 0.1 V off (R48), so this only
    # catches a swapped drain and gate or a wrong device
    corner = corner_named(corners, "tt_hot")
    source_gate, _ = devices.source_gate(corner, *UNIT, BRANCH_A, DRAIN_V)
    model = kit.mos(UNIT[0], UNIT[1], UNIT[2], corner)
    square_law = model.threshold(corner.temp) + (2 * BRANCH_A / model.beta(UNIT[1], UNIT[2], corner.temp)) ** 0.5
    print(f"source-gate at {BRANCH_A * 1e6:g} uA: ngspice {source_gate:.4f} V, square law {square_law:.4f} V")
    assert abs(source_gate - square_law) < 0.25


@pytest.mark.parametrize("current", [1.0, 1e-15])
def test_current_outside_the_sweep_is_refused(corners, current):
    with pytest.raises(devices.DeviceError, match="does not pass"):
        devices.source_gate(corner_named(corners, "tt_hot"), *UNIT, current, DRAIN_V)


def test_missing_kit_is_refused(corners, tmp_path):
    with pytest.raises(devices.DeviceError, match="lacks"):
        devices.header(corner_named(corners, "tt_hot"), tmp_path)


def test_ngspice_error_is_refused():
    with pytest.raises(devices.DeviceError, match="failed"):
        devices.run("broken deck\n.include /no/such/file.spice\n.op\n.end\n")


def test_unset_kit_root_is_refused(corners, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(devices.DeviceError, match="PDK_ROOT is not set"):
        devices.header(corner_named(corners, "tt_hot"))
