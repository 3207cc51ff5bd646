"""Sizing sections ramp, servo and comparator"""

# The three sections run once on the kit's models at the six corners, with
# their tables of sizing.toml and a plan section made here from the library's
# string and MIM bank. One figure of each is checked against a hand value
# worked out here another way; the worst-corner picks are checked with
# unequal values in both orders, and limits with a case just past them.


import copy
import math

import numpy as np
import pytest
from analysis import comparator, ramp, servo


# The library's MIM unit and the eight units of C (wadtile/library.py, BANK)
MIM_UNIT_UM = 5.4
RAMP_UNITS = 8
SLOPE = 0.2e9


def plan_results(kit, corners):
    """The plan section's figures that the three sections read, VCTRL at string node 239 of 576."""
    vdd, units = 1.8, 576
    ramp_f = {corner.name: RAMP_UNITS * kit.mim(corner).capacitance(MIM_UNIT_UM, MIM_UNIT_UM) for corner in corners}
    return {"vdd": vdd, "lsb_v": vdd / units, "lsb_s": 2e-9 / 128, "period_s": 2e-9, "units": units,
            "vctrl_unit": 239, "mid_unit": 288, "vctrl_v": vdd * 239 / units,
            "dac_v": [vdd * (223 + code) / units for code in range(33)], "slope_v_per_s": SLOPE,
            "swing_v": 0.2, "m": 16, "c_f": ramp_f,
            "ramp_current_a": {name: SLOPE * farads for name, farads in ramp_f.items()}}


def v2i_results(corners):
    """Stand-in V2I figures: loop time constants that differ by corner."""
    return {"loop_time_constant_s": {corner.name: (20e-9 if corner.process == "ss" else 15e-9) for corner in corners},
            "settling_s": {corner.name: 0.3e-6 for corner in corners}}


def run_sections(inputs, kit, corners):
    results = {"plan": plan_results(kit, corners), "v2i": v2i_results(corners)}
    tables = []
    for section in (ramp, servo, comparator):
        tables += section.analyse(copy.deepcopy(inputs[section.NAME]), kit, corners, results)
    return tables, results


@pytest.fixture(scope="module")
def run(inputs, kit, corners):
    print("ramp, servo, comparator: six corners on the kit's models")
    return run_sections(inputs, kit, corners)


def corner_of(corners, name):
    return next(corner for corner in corners if corner.name == name)


# ramp

def test_source_node_counts_sixteen_drains_and_three_switches(run, inputs, kit, corners):
    print("ramp: source node capacitance at tt_hot against the kit by hand")
    _, results = run
    corner = corner_of(corners, "tt_hot")
    plan = results["plan"]
    section = inputs["ramp"]
    unit, switch = section["source_unit"], section["source_switch"]
    diffusion = section["diffusion_um"]
    pfet = kit.mos(unit["device"], unit["w_um"], unit["l_um"], corner)
    nfet = kit.mos(switch["device"], switch["w_um"], switch["l_um"], corner)
    level = plan["vctrl_v"]
    drains = 16 * pfet.junction_capacitance(unit["w_um"] * diffusion, unit["w_um"] + 2 * diffusion,
                                            plan["vdd"] - level, unit["w_um"])
    switches = 3 * (nfet.junction_capacitance(switch["w_um"] * diffusion, switch["w_um"] + 2 * diffusion, level,
                                              switch["w_um"]) + nfet.cgdo * nfet.width(switch["w_um"]))
    assert results["ramp"]["source_node_f"]["tt_hot"] == pytest.approx(drains + switches, rel=1e-6)


def test_park_capacitor_charges_by_the_trough_distance(run, inputs, corners):
    print("ramp: park capacitor against a freeze's charge over the trough's distance from the dump level")
    _, results = run
    plan = results["plan"]
    current = plan["ramp_current_a"]["tt_hot"]
    ripple = plan["swing_v"] / 2 * (current / SLOPE) / inputs["ramp"]["dump_capacitance_f"]
    charged = current * plan["period_s"] / 4 / (plan["swing_v"] / 2 + ripple)
    park = results["ramp"]["park_capacitance_f"] + results["ramp"]["source_node_f"]["tt_hot"]
    assert park == pytest.approx(charged, rel=0.05)
    assert abs(results["ramp"]["steps_v"]["tt_hot"]["resume_v"]) < 1e-6


def test_unit_needs_hold_the_measured_figures_and_scale_by_overdrive(run, inputs, kit, corners):
    print("ramp: unit needs at the measured corners and at tt_hot by overdrive")
    _, results = run
    section = inputs["ramp"]
    needs = ramp.unit_needs(kit, section, corners, results, "source")
    assert needs["ss_hot"] == pytest.approx(section["source_unit_need_v"]["ss_hot"])
    assert needs["ss_cold"] == pytest.approx(section["source_unit_need_v"]["ss_cold"])
    unit = section["source_unit"]
    current = results["plan"]["ramp_current_a"]

    def overdrive(name):
        corner = corner_of(corners, name)
        beta = kit.mos(unit["device"], unit["w_um"], unit["l_um"], corner).beta(unit["w_um"], unit["l_um"],
                                                                                corner.temp)
        return math.sqrt(2 * current[name] / 16 / beta)

    expected = section["source_unit_need_v"]["ss_hot"] * overdrive("tt_hot") / overdrive("ss_hot")
    assert needs["tt_hot"] == pytest.approx(expected, rel=1e-9)


def test_follower_steady_lag_is_output_capacitance_over_gm(run, inputs, kit, corners):
    print("ramp: chosen follower's lag at code 31, ff_hot, against C/gm by hand")
    _, results = run
    corner = corner_of(corners, "ff_hot")
    follower = results["ramp"]["follower"]
    section = inputs["ramp"]
    plan = results["plan"]
    lvt = kit.mos(follower["kind"], follower["w_um"], follower["l_um"], corner)
    gm = math.sqrt(2 * lvt.beta(follower["w_um"], follower["l_um"], corner.temp) * follower["current_a"])
    level = plan["dac_v"][31] + results["ramp"]["follower_rise_v"]["ff_hot"]
    source = follower["source"]
    pfet = kit.mos(source["kind"], source["w_um"], source["l_um"], corner)
    diffusion = section["diffusion_um"]
    finger = source["w_um"] / source["fingers"]
    regions = source["fingers"] // 2
    source_drain = pfet.junction_capacitance(regions * finger * diffusion, 2 * regions * diffusion,
                                             plan["vdd"] - level, 2 * regions * finger)
    half = follower["w_um"] / 2
    own_drain = lvt.junction_capacitance(half * diffusion, 2 * diffusion, level, 2 * half)
    load = section["follower"]["load_f"] + source_drain + pfet.cgdo * pfet.width(source["w_um"]) + own_drain
    tau = load / gm
    crossing = plan["period_s"] / 8 + 31 * plan["lsb_s"]
    expected = tau * (1 - 2 * math.exp(-crossing / tau))
    assert results["ramp"]["follower_lag_s"]["ff_hot"] == pytest.approx(expected, rel=1e-6)


def test_switch_out_of_triode_is_refused(kit, corners):
    part = {"device": "sky130_fd_pr__nfet_01v8_lvt", "w_um": 1.0, "l_um": 0.15}
    corner = corner_of(corners, "ss_cold")
    ramp.switch_drop(kit, part, corner, 1.8, 0.7, 20e-6, 1.0)
    with pytest.raises(ValueError, match="leaves triode"):
        ramp.switch_drop(kit, part, corner, 1.8, 0.7, 2e-3, 1.0)


def figures_for(changes, margins):
    return {name: {"worst_change_s": change, "margin_v": margin}
            for name, change, margin in zip(("tt_hot", "ss_cold"), changes, margins)}


def test_follower_choice_takes_the_least_current_that_meets():
    inputs = {"follower": {"lag_change_limit_s": 0.5e-12}}
    cheap, dear = {"current_a": 40e-6}, {"current_a": 80e-6}
    meets = figures_for((0.4e-12, 0.3e-12), (0.1, 0.05))
    for candidates, figures, index in (([cheap, dear], [meets, meets], 0), ([dear, cheap], [meets, meets], 1)):
        assert ramp.choose_follower(inputs, candidates, figures) == (index, True)


def test_follower_choice_just_past_the_lag_limit():
    inputs = {"follower": {"lag_change_limit_s": 0.5e-12}}
    candidate = [{"current_a": 40e-6}]
    assert ramp.choose_follower(inputs, candidate, [figures_for((0.499e-12, 0.1e-12), (0.1, 0.1))]) == (0, True)
    assert ramp.choose_follower(inputs, candidate, [figures_for((0.501e-12, 0.1e-12), (0.1, 0.1))]) == (0, False)
    assert ramp.choose_follower(inputs, candidate, [figures_for((0.1e-12, 0.1e-12), (0.1, -0.001))]) == (0, False)


def test_follower_choice_with_none_meeting_takes_the_least_change_that_fits():
    inputs = {"follower": {"lag_change_limit_s": 0.5e-12}}
    small, large = figures_for((2e-12, 1e-12), (0.05, 0.05)), figures_for((1e-12, 4e-12), (0.05, 0.05))
    unfit = figures_for((0.1e-12, 0.1e-12), (-0.01, 0.05))
    candidates = [{"current_a": 40e-6}] * 3
    assert ramp.choose_follower(inputs, candidates, [small, large, unfit]) == (0, False)
    assert ramp.choose_follower(inputs, candidates, [large, small, unfit]) == (1, False)
    worse = figures_for((0.1e-12, 0.1e-12), (-0.02, 0.05))
    assert ramp.choose_follower(inputs, candidates[:2], [unfit, worse]) == (0, False)
    assert ramp.choose_follower(inputs, candidates[:2], [worse, unfit]) == (1, False)


def test_reference_corner_is_the_nearest_in_temperature(corners):
    measured = {"ss_hot": 0.675, "ss_cold": 0.60}
    assert ramp.reference_corner(corners, measured, corner_of(corners, "ff_hot")).name == "ss_hot"
    assert ramp.reference_corner(corners, measured, corner_of(corners, "tt_cold")).name == "ss_cold"
    swapped = {"ss_cold": 0.60, "ss_hot": 0.675}
    assert ramp.reference_corner(corners, swapped, corner_of(corners, "ff_hot")).name == "ss_hot"


# servo

def test_dump_ripple_is_a_quarter_period_of_current_on_the_capacitor(run, inputs, corners):
    print("servo: dump node ripple at ff_hot by hand")
    _, results = run
    section = inputs["servo"]
    current = results["plan"]["ramp_current_a"]["ff_hot"]
    capacitance = results["ramp"]["dump_capacitance_f"]["ff_hot"]
    error = current * 2 * (section["dump_bench_duty"] - 0.5) / section["dump_amplifier_s"]
    ripple = current * 2e-9 / 4 / capacitance
    peak = results["servo"]["dump_peak_v"]["ff_hot"]
    assert peak == pytest.approx(ripple + error + section["dump_amplifier_offset_v"], rel=1e-9)
    assert ripple == pytest.approx(12.1e-3, abs=0.5e-3)


def test_averaging_rc_at_every_corner(run, inputs, kit, corners):
    _, results = run
    resistor, capacitor = inputs["servo"]["averaging_resistor"], inputs["servo"]["averaging_capacitor"]
    for corner in corners:
        expected = (kit.resistor(resistor["device"], resistor["w_um"], resistor["l_um"], corner)
                    * kit.mim(corner).capacitance(capacitor["w_um"], capacitor["l_um"]))
        assert results["servo"]["averaging_s"][corner.name] == pytest.approx(expected, rel=1e-9), corner.name


def test_dc_servo_time_constant_from_its_characteristic_polynomial(run, inputs, kit, corners):
    print("servo: slowest mode from the roots of s^3 + s^2/tau + k g R s + k g/(C tau)")
    _, results = run
    section = inputs["servo"]
    plan = results["plan"]
    resistor, capacitor = section["averaging_resistor"], section["averaging_capacitor"]
    unit = section["trim_unit"]
    averaging = results["servo"]["averaging_s"]
    slowest = max(averaging, key=averaging.get)
    worst = 0.0
    for corner in corners:
        ohms = kit.resistor(resistor["device"], resistor["w_um"], resistor["l_um"], corner)
        farads = kit.mim(corner).capacitance(capacitor["w_um"], capacitor["l_um"])
        slow = corner_of(corners, slowest)
        zero = results["servo"]["zero_ohms"] * ohms / kit.resistor(resistor["device"], resistor["w_um"],
                                                                   resistor["l_um"], slow)
        integrator = results["servo"]["integrator_f"] * farads / kit.mim(slow).capacitance(capacitor["w_um"],
                                                                                          capacitor["l_um"])
        beta = kit.mos(unit["device"], unit["w_um"], unit["l_um"], corner).beta(unit["w_um"], unit["l_um"],
                                                                               corner.temp)
        trim = math.sqrt(2 * beta * plan["ramp_current_a"][corner.name] / 16)
        gain = trim / (2 * plan["ramp_current_a"][corner.name] / SLOPE)
        tau = ohms * farads
        roots = np.roots([1.0, 1 / tau, gain * section["amplifier_s"] * zero / tau,
                          gain * section["amplifier_s"] / (integrator * tau)])
        worst = max(worst, 1 / min(-roots.real))
    assert results["servo"]["dc_servo_time_constant_s"] == pytest.approx(worst, rel=1e-6)


def test_v2i_settling_from_the_current_spread(run, inputs, corners):
    _, results = run
    currents = results["plan"]["ramp_current_a"]
    spread = max(abs(currents[name] / currents["tt_hot"] - 1) for name in currents)
    expected = 20e-9 * math.log(spread / inputs["servo"]["settle_v2i"])
    assert results["servo"]["v2i_settle_s"] == pytest.approx(expected, rel=1e-9)
    assert all(value >= expected for value in results["servo"]["settle_s"].values())
    assert set(results["servo"]["settle_s"]) == {"ramp", "servo_offset", "dump", "codes", "steps", "mismatch",
                                                 "startup"}


def test_latest_and_slowest_pick_the_larger_in_both_orders(corners):
    assert servo.latest({"tt_hot": 1e-7, "ss_cold": 2e-7}) == "ss_cold"
    assert servo.latest({"ss_cold": 2e-7, "tt_hot": 1e-7}) == "ss_cold"
    pair = [corner_of(corners, "tt_hot"), corner_of(corners, "ff_cold")]
    rc = {"tt_hot": (1.0, 1.0, 12e-9), "ff_cold": (1.0, 1.0, 15e-9)}
    assert servo.slowest_averaging(pair, rc).name == "ff_cold"
    assert servo.slowest_averaging(pair[::-1], rc).name == "ff_cold"
    rc = {"tt_hot": (1.0, 1.0, 15e-9), "ff_cold": (1.0, 1.0, 12e-9)}
    assert servo.slowest_averaging(pair, rc).name == "tt_hot"


def test_averaging_just_below_its_least_is_refused(run, inputs, kit, corners):
    _, results = run
    fastest = min(results["servo"]["averaging_s"].values())
    for factor, refused in ((0.999, False), (1.001, True)):
        section = copy.deepcopy(inputs["servo"])
        section["least_averaging_s"] = fastest * factor
        trial = {key: results[key] for key in ("plan", "v2i", "ramp")}
        if refused:
            with pytest.raises(ValueError, match="averaging RC"):
                servo.analyse(section, kit, corners, trial)
        else:
            servo.analyse(section, kit, corners, trial)


def test_a_loop_that_does_not_settle_or_is_unstable_is_refused():
    # a zero as slow as 10 us leaves a tail far past the 2 us that settle_s follows
    loop = servo.Loop(500e-15, 25e-6, 4e-6, 1e6, 10e-12, 20e-9)
    with pytest.raises(ValueError, match="not settled"):
        loop.settle_s([0.0, 0.0, 10e-3], 0.3e-3)
    # the loop is stable only while the zero's R C exceeds the averaging RC
    with pytest.raises(ValueError, match="unstable"):
        servo.Loop(500e-15, 25e-6, 4e-6, 1e3, 1e-12, 20e-9)
    assert servo.Loop(500e-15, 25e-6, 4e-6, 245e3, 0.35e-12, 20e-9).settle_s([0.2e-3, 0.0, 0.0], 0.3e-3) == 0.0


# comparator

def test_step_back_overdrive_and_trim_limits_by_hand(run, inputs):
    print("comparator: step-back overdrive at ss_hot and the trim limits by hand")
    _, results = run
    plan, section = results["plan"], inputs["comparator"]
    gain = results["ramp"]["follower"]["gain"]
    lag = results["ramp"]["follower_lag_s"]["ss_hot"]
    expected = gain * 50e-3 - SLOPE * lag
    assert results["comparator"]["overdrive_v"]["ss_hot"]["step back"] == pytest.approx(expected, rel=1e-6)
    assert results["comparator"]["time_s"]["ss_hot"]["step back"] == pytest.approx(250e-12, rel=1e-9)
    margin = section["needed_overdrive_v"] + section["offset_v"]
    overdrive = results["comparator"]["overdrive_v"]
    lowest = min(min(figure["code 31"], figure["step back"]) for figure in overdrive.values())
    highest = min(figure["code 0"] for figure in overdrive.values())
    low, high = results["comparator"]["trim_limits_mv"]
    assert low == pytest.approx((margin - lowest) * 1e3, rel=1e-9)
    assert high == pytest.approx((highest - margin) * 1e3, rel=1e-9)


def rooms(step_back, code_31, code_0):
    return {"step back": (step_back, 250e-12), "code 31": (code_31, 265e-12), "code 0": (code_0, 250e-12)}


def test_trim_limits_take_the_worst_corner_in_both_orders():
    first = {"tt_hot": rooms(40e-3, 48e-3, 46e-3), "ss_hot": rooms(37e-3, 47e-3, 44e-3)}
    second = dict(reversed(list(first.items())))
    for figures in (first, second):
        low, low_at, high, high_at = comparator.trim_limits(figures, 10e-3, 5e-3)
        assert low == pytest.approx(-22e-3) and low_at == ("ss_hot", "step back")
        assert high == pytest.approx(29e-3) and high_at == ("ss_hot", "code 0")
    swapped = {"tt_hot": rooms(37e-3, 36e-3, 44e-3), "ss_hot": rooms(40e-3, 48e-3, 46e-3)}
    low, low_at, high, high_at = comparator.trim_limits(swapped, 10e-3, 5e-3)
    assert low == pytest.approx(-21e-3) and low_at == ("tt_hot", "code 31")
    assert high == pytest.approx(29e-3) and high_at == ("tt_hot", "code 0")


def test_overdrive_just_past_the_room_leaves_no_trim_range(run, inputs, kit, corners):
    _, results = run
    overdrive = results["comparator"]["overdrive_v"]
    lowest = min(min(figure["code 31"], figure["step back"]) for figure in overdrive.values())
    highest = min(figure["code 0"] for figure in overdrive.values())
    offset = inputs["comparator"]["offset_v"]
    # the range closes when 2 (needed + offset) reaches lowest + highest
    closing = (lowest + highest) / 2 - offset
    trial = {key: results[key] for key in ("plan", "ramp")}
    comparator.analyse({"needed_overdrive_v": closing - 1e-5, "offset_v": offset}, kit, corners, trial)
    with pytest.raises(ValueError, match="no trim range"):
        comparator.analyse({"needed_overdrive_v": closing + 1e-5, "offset_v": offset}, kit, corners, trial)


# refusals

@pytest.mark.parametrize("section, key", [(ramp, "channel_split"), (ramp, "source_unit_need_v"),
                                          (servo, "amplifier_s"), (servo, "benches"),
                                          (comparator, "offset_v")])
def test_missing_input_raises_key_error(run, inputs, kit, corners, section, key):
    _, results = run
    trimmed = copy.deepcopy(inputs[section.NAME])
    del trimmed[key]
    with pytest.raises(KeyError):
        section.analyse(trimmed, kit, corners, copy.deepcopy(results))


def test_missing_follower_measurement_raises_key_error(run, inputs, kit, corners):
    _, results = run
    trimmed = copy.deepcopy(inputs["ramp"])
    del trimmed["follower"]["candidates"][0]["measured_change_s"]["ff_hot"]
    with pytest.raises(KeyError):
        ramp.analyse(trimmed, kit, corners, copy.deepcopy(results))


def test_garbled_input_is_refused(run, inputs, kit, corners):
    _, results = run
    garbled = copy.deepcopy(inputs["ramp"])
    garbled["channel_split"] = "half"
    with pytest.raises(TypeError):
        ramp.analyse(garbled, kit, corners, copy.deepcopy(results))


def test_results_carry_the_figures_later_sections_take(run):
    _, results = run
    follower = results["ramp"]["follower"]
    assert follower["kind"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert results["ramp"]["followers_supply_current_a"] == pytest.approx(2 * follower["current_a"] * 1.25)
    assert set(results["ramp"]["ic"]) == {"ramp", "park"}
    assert set(results["servo"]["ic"]) == {"dump", "average", "integrator"}
    assert 0.60 < results["ramp"]["ic"]["ramp"] < 0.70
