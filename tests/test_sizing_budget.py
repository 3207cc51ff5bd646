"""Sizing sections dac and budget"""

# The dac section runs once on the kit's models at the six corners, with two
# of its tree candidates and a plan section made here from the library's
# string, and one figure is checked against the kit by hand. The budget
# section runs on stand-in results of the sections before it.


import copy
import math

import numpy as np
import pytest
from analysis import budget, dac

from wadtile import library, models


UNIT = ("sky130_fd_pr__res_high_po", 5.73, 0.51)


def plan_results(kit, corners):
    """The plan section's figures that dac and budget read, made from the library's string."""
    units = 576
    dac_units = sorted(library.STRING_DAC.values())
    vdd = 1.8
    return {"vdd": vdd, "lsb_v": vdd / units, "period_s": 2e-9, "units": units, "dac_units": dac_units,
            "dac_v": [vdd * node / units for node in dac_units],
            "unit_ohms": {corner.name: kit.resistor(UNIT[0], UNIT[1], UNIT[2], corner) for corner in corners}}


@pytest.fixture(scope="module")
def dac_run(inputs, kit, corners):
    print("dac: two candidates at six corners on the kit's models")
    section = copy.deepcopy(inputs["dac"])
    section["candidates"] = [candidate for candidate in section["candidates"]
                             if candidate["name"] in ("nfet_01v8 1/0.15", "nfet_01v8_lvt 1/0.15")]
    assert len(section["candidates"]) == 2
    results = {"plan": plan_results(kit, corners)}
    tables = dac.analyse(section, kit, corners, results)
    return section, tables, results


def table_titled(tables, start):
    found = [table for table in tables if table.title.startswith(start)]
    assert len(found) == 1, f"no single table titled {start!r}"
    return found[0]


# the RC network

def test_two_node_ladder_slowest_time_constant():
    print("dac: two-node ladder against the closed form")
    r1, c1, r2, c2 = 10e3, 2e-15, 5e3, 3e-15
    network = dac.RcNetwork([c1, c2])
    network.join(0, None, r1)
    network.join(0, 1, r2)
    # poles of 1 + s (r1 c1 + r2 c2 + r1 c2) + s^2 r1 r2 c1 c2
    first = r1 * c1 + r2 * c2 + r1 * c2
    product = r1 * r2 * c1 * c2
    slowest = (first + math.sqrt(first ** 2 - 4 * product)) / 2
    assert network.time_constants()[0] == pytest.approx(slowest, rel=1e-9)
    assert network.time_constants()[1] == pytest.approx(product / slowest, rel=1e-9)


def test_one_node_decays_with_its_time_constant():
    network = dac.RcNetwork([4e-15])
    network.join(0, None, 25e3)
    values = network.evolve([1.0], [0.0, 1e-10, 3e-10], [0])[0]
    assert values == pytest.approx(np.exp(-np.array([0.0, 1e-10, 3e-10]) / 1e-10), rel=1e-9)


def test_floating_node_and_bad_resistor_are_refused():
    network = dac.RcNetwork([1e-15, 1e-15])
    network.join(0, 1, 1e3)
    with pytest.raises(ValueError, match="no path to ground"):
        network.time_constants()
    with pytest.raises(ValueError):
        network.join(0, None, 0.0)
    with pytest.raises(ValueError):
        dac.RcNetwork([1e-15, 0.0])


def test_settle_time_just_past_the_limit():
    times = np.arange(5) * 1e-9
    assert dac.settle_time(times, np.array([1.0, 0.5, 0.051, 0.05, 0.0]), 0.05) == pytest.approx(3e-9)
    assert dac.settle_time(times, np.array([1.0, 0.5, 0.04, -0.051, 0.0]), 0.05) == pytest.approx(4e-9)
    assert dac.settle_time(times, np.array([1.0, 0.5, 0.04, 0.0, 0.051]), 0.05) == math.inf
    assert dac.settle_time(times, np.zeros(5), 0.05) == 0.0


def test_tree_switches_follow_the_code():
    # code 5 = 00101: leaf 5's path is on at every level
    assert dac.switch_on(5, 1, 5) and not dac.switch_on(5, 1, 4)
    assert dac.switch_on(5, 2, 2) and not dac.switch_on(5, 2, 3)
    assert dac.switch_on(5, 3, 1)
    assert dac.switch_count(5) == 62
    assert dac.leaves_of("A", 33)[:2] == [0, 1]
    assert dac.leaves_of("B", 33)[:2] == [32, 31]


# the dac section on the kit

def test_tap_capacitance_against_the_kit(dac_run, kit, corners):
    section, tables, results = dac_run
    print(f"dac: chose {results['dac']['switch']}, latency {results['dac']['latency_periods']} periods")
    (device, width, length), = results["dac"]["switch_devices"]
    table = table_titled(tables, "Capacitance along the chosen tree's path")
    row = next(row for row in table.rows if row[0] == "ss_hot")
    corner = next(corner for corner in corners if corner.name == "ss_hot")

    # V31 carries the first-level switches of A's two trees and B's two, one of them on
    model = kit.mos(device, width, length, corner)
    volts = 1.8 * 254 / 576
    diffusion = section["diffusion_um"]
    one_side = (model.cjs * width * diffusion * 1e-12 / (1 + volts / model.pbs) ** model.mjs
                + model.cjsws * (width + 2 * diffusion) * 1e-6 / (1 + volts / model.pbsws) ** model.mjsws
                + model.cjswgs * width * 1e-6 / (1 + volts / model.pbswgs) ** model.mjswgs
                + model.cgdo * (width * 1e-6 - 2 * model.wint))
    channel = model.cox_f_per_um2 * 1e12 * (width * 1e-6 - 2 * model.wint) * (length * 1e-6 - 2 * model.dlc)
    expected = 4 * one_side + channel / 2
    assert row[1] == pytest.approx(expected * 1e15, rel=0.01)


def test_string_model_against_the_bench(dac_run):
    section, tables, _ = dac_run
    table = table_titled(tables, "Model check against the library's tap_settling bench")
    worst = min(row[1] for row in table.rows if row[0] != "bench, measured worst")
    measured = section["r44"]["measured_lsb"][0]
    print(f"dac: tree at 2 ns, model {worst:.3f} LSB against the bench's {measured} LSB")
    assert worst == pytest.approx(measured, rel=0.2)


def test_timing_figures(dac_run):
    section, _, results = dac_run
    figures = results["dac"]
    period = 2e-9
    assert figures["latency_s"] == pytest.approx((section["retime_periods"] + figures["latency_periods"]) * period)
    assert figures["change_interval_s"] >= figures["latency_periods"] * period
    assert set(figures["settle_s"]) == {"tt_hot", "tt_cold", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    assert figures["string_current_a"]["ff_cold"] > figures["string_current_a"]["ss_hot"]
    assert figures["devices"] == {"trees": 4 * 62, "selects": 4}


def test_dac_missing_key(inputs, kit, corners):
    section = copy.deepcopy(inputs["dac"])
    del section["tree_levels"]
    with pytest.raises(KeyError):
        dac.analyse(section, kit, corners, {"plan": plan_results(kit, corners)})


def test_dac_refuses_a_switch_of_two_nfets(inputs, kit, corners):
    device = ["sky130_fd_pr__nfet_01v8", 1.0, 0.15]
    with pytest.raises(ValueError, match="one nfet or an nfet and a pfet"):
        dac.Switch(kit, corners[0], [device, device], 0.285, 1.0)
    with pytest.raises(models.ModelError):
        dac.Switch(kit, corners[0], [["sky130_fd_pr__nfet_nokit", 1.0, 0.15]], 0.285, 1.0)


def outcome(name, latency, floor, tree_latency, per_switch=1):
    return {"name": name, "open": None, "latency": latency, "floor": floor, "tree_latency": tree_latency,
            "per_switch": per_switch, "devices": [["d", 1.0, 0.15]] * per_switch}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_least_latency_in_both_orders(order):
    candidates = [outcome("slow", 5, 0.01, 4), outcome("fast", 3, 0.02, 2)][::order]
    best, latency = dac.choose(candidates, 0.05)
    assert (best["name"], latency) == ("fast", 3)


@pytest.mark.parametrize("order", [1, -1])
def test_choose_least_floor_when_none_settles(order):
    candidates = [outcome("high", None, 1.5, 5), outcome("low", None, 1.0, 10)][::order]
    best, latency = dac.choose(candidates, 0.05)
    assert (best["name"], latency) == ("low", 10)
    # floors within the limit of each other count as equal, the sooner tree wins
    candidates = [outcome("near", None, 1.04, 5), outcome("low", None, 1.0, 10)][::order]
    best, latency = dac.choose(candidates, 0.05)
    assert (best["name"], latency) == ("near", 5)


# the budget section

def stand_in_results(corners):
    return {
        "plan": {"vdd": 1.8},
        "v2i": {"devices": {"counter": 95, "amplifier": 10, "mirror": 45},
                "supply_current_a": 15e-6, "counter_supply_current_a": 5e-6, "area_um2": 600.0},
        "ramp": {"supply_current_a": {corner.name: 100e-6 for corner in corners}},
        "servo": {"supply_current_a": 45e-6},
        "dac": {"devices": {"trees": 248, "selects": 4}, "switch": "nfet_01v8_lvt 1/0.15", "meets_settling": False,
                "change_interval_s": 34e-9, "string_current_a": {corner.name: 30e-6 for corner in corners}},
    }


def run_budget(section, kit, corners, results=None):
    results = results or stand_in_results(corners)
    tables = budget.analyse(section, kit, corners, results)
    return tables, results["budget"]


def comparators_part(section):
    return next(part for part in section["parts"] if part["block"] == "comparators")


def test_block_count_moves_the_run_time(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    _, before = run_budget(section, kit, corners)
    comparators_part(section)["devices"] += 100
    _, after = run_budget(section, kit, corners)
    assert after["devices"]["comparators"] - before["devices"]["comparators"] == 100

    # by hand: the five whole-block rows, runs x (2.2 ms x ns + 25 ms) per device
    whole = 6 * (2.2e-3 * 404 + 0.025) + 6 * (2.2e-3 * 196 + 0.025) + 6 * (2.2e-3 * 404 + 0.025) \
        + 8 * (2.2e-3 * 164 + 0.025) + 6 * (2.2e-3 * 200 + 0.025)
    assert whole * 100 / 60 == pytest.approx(32.632, abs=1e-3)
    moved = after["core_minutes"]["as counted"] - before["core_minutes"]["as counted"]
    print(f"budget: 100 more comparator devices add {moved:.3f} core-minutes")
    assert moved == pytest.approx(32.632, abs=1e-3)

    # with reltol 2e-3 a quarter of the transient goes, the starts stay
    with_reltol = (0.75 * 2.2e-3 * (6 * 404 + 6 * 196 + 6 * 404 + 8 * 164 + 6 * 200) + 32 * 0.025) * 100 / 60
    assert with_reltol == pytest.approx(24.807, abs=1e-3)
    moved = after["core_minutes"]["reltol 2e-3"] - before["core_minutes"]["reltol 2e-3"]
    assert moved == pytest.approx(24.807, abs=1e-3)


def test_levers_by_hand(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    tables, figures = run_budget(section, kit, corners)
    blocks = table_titled(tables, "Extracted MOS devices of each block")
    rows = {row[0]: row[1:] for row in blocks.rows}
    # fourteen code flip-flops from 24 to 9 devices
    assert rows["clock_path"][0] - rows["clock_path"][1] == 14 * 15
    # the V2I counter is the library's own already, then each mirror from 45 to 27
    assert rows["ramp_core"][0] - rows["ramp_core"][1] == 0
    assert rows["ramp_core"][1] - rows["ramp_core"][2] == 2 * 18
    assert figures["total_devices"] == sum(figures["devices"].values())
    assert not figures["short_dwells_taken"]


def test_short_dwells_when_the_trees_allow(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    results = stand_in_results(corners)
    results["dac"].update(meets_settling=True, change_interval_s=6e-9)
    _, figures = run_budget(section, kit, corners, results)
    assert figures["short_dwells_taken"]
    whole = figures["total_devices"]
    quiet = sum(figures["static_devices"].values())
    # codes and its fault, 6 runs each, lose 32 dwells of 2 ns
    saved = 2 * 6 * (whole - 0.5 * quiet) * 2.2e-3 * 0.75 * 64 / 60
    assert figures["core_minutes"]["bypass=1"] - figures["core_minutes"]["6 ns dwells"] == pytest.approx(saved)


def test_device_limit_just_past(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    results = stand_in_results(corners)
    _, figures = run_budget(section, kit, corners, copy.deepcopy(results))
    results["dac"]["devices"]["trees"] += 900 - figures["total_devices"]
    _, figures = run_budget(section, kit, corners, copy.deepcopy(results))
    assert figures["total_devices"] == 900 and figures["within_device_limit"]
    results["dac"]["devices"]["trees"] += 1
    _, figures = run_budget(section, kit, corners, copy.deepcopy(results))
    assert figures["total_devices"] == 901 and not figures["within_device_limit"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(inputs, kit, corners, order):
    currents = [90e-6, 120e-6][::order]
    assert budget.worst_of({"tt_hot": currents[0], "ss_cold": currents[1]}) == \
        (120e-6, "ss_cold" if order == 1 else "tt_hot")
    results = stand_in_results(corners)
    results["ramp"]["supply_current_a"] = {"tt_hot": currents[0], "ss_cold": currents[1]}
    tables, figures = run_budget(copy.deepcopy(inputs["budget"]), kit, corners, results)
    power = table_titled(tables, "Supply current and power")
    row = next(row for row in power.rows if row[1] == "ramp.supply_current_a")
    assert row[3] == pytest.approx(120.0)
    assert row[5] == ("ss_cold" if order == 1 else "tt_hot")


def test_budget_missing_key(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    del section["device_limit"]
    with pytest.raises(KeyError):
        run_budget(section, kit, corners)
    results = stand_in_results(corners)
    del results["servo"]["supply_current_a"]
    with pytest.raises(KeyError):
        run_budget(copy.deepcopy(inputs["budget"]), kit, corners, results)


def test_budget_garbled_inputs(inputs, kit, corners):
    section = copy.deepcopy(inputs["budget"])
    comparators_part(section)["block"] = "nowhere"
    with pytest.raises(ValueError, match="not one of"):
        run_budget(section, kit, corners)

    results = stand_in_results(corners)
    results["v2i"]["devices"]["mirror"] = 44
    with pytest.raises(ValueError, match="the library builds it with 45"):
        run_budget(copy.deepcopy(inputs["budget"]), kit, corners, results)

    section = copy.deepcopy(inputs["budget"])
    section["power"][0]["source"] = "v2i"
    with pytest.raises(ValueError, match="section.key"):
        run_budget(section, kit, corners)

    results = stand_in_results(corners)
    results["ramp"]["supply_current_a"] = "100 uA"
    with pytest.raises(ValueError, match="neither a number"):
        run_budget(copy.deepcopy(inputs["budget"]), kit, corners, results)
