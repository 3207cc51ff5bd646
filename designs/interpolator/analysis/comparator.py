"""Comparator B's room and trim limits"""

# Hand analysis of the room that comparator B has to fire, at the comparator
# inputs, from "Wadtile architecture", section Signal path, steps 5, 6 and 8,
# and findings R13, R21 and R28 of its design review.
#
# B fires when the falling ramp crosses V(32 - k). At steady code 31 its tap
# V(1) lies 53.1 mV above the lowest point of the triangle, and at a step back
# the freeze stops RAMP at VCTRL 250 ps after the old code's tap V(32), so B
# has only 50 mV there. At steady code 0 its tap V(32) lies 50 mV below the
# highest point, which the ramp must pass for B to see its input on the other
# side before the crossing. The duty servo trims B's threshold, and its
# limits keep each of the three rooms, less the comparator's offset, above
# the overdrive that the comparator needs.
#
# Each room is taken at the comparator inputs: the follower's gain scales the
# triangle, the turn steps widen it, and the follower's lag rounds each turn
# by s tau ln 2, where tau is its steady lag. At the step back the follower's
# output still lags the frozen RAMP by s tau when the freeze begins.


import math

from analysis.ramp import extremes
from analysis.tables import Table

NAME = "comparator"
TITLE = "Comparator B's room and trim limits"

MILLI = 1e3
PICO = 1e12


def rooms(plan, ramp, corner_name):
    """Overdrive in V and time in s that B has at steady code 31, steady code 0 and the step back."""
    gain = ramp["follower"]["gain"]
    slope = plan["slope_v_per_s"]
    lag = ramp["follower_lag_s"][corner_name]
    low, high = extremes(ramp["steps_v"][corner_name], plan["vctrl_v"], plan["swing_v"])
    rounding = slope * lag * math.log(2)
    code_31 = plan["dac_v"][1] - low
    code_0 = high - plan["dac_v"][32]
    frozen = plan["dac_v"][32] - plan["vctrl_v"]
    return {
        "code 31": (gain * code_31 - rounding, code_31 / slope),
        "code 0": (gain * code_0 - rounding, code_0 / slope),
        "step back": (gain * frozen - slope * lag, frozen / slope),
    }


def trim_limits(figures, needed_v, offset_v):
    """Lowest and highest threshold trim, in V, that leave B the needed overdrive beyond its offset.

    Codes 31 and the step back bound the trim from below, code 0 from above,
    each at its worst corner, which the result names.
    """
    margin = needed_v + offset_v
    lows = {(name, case): margin - figure[case][0] for name, figure in figures.items()
            for case in ("code 31", "step back")}
    highs = {(name, "code 0"): figure["code 0"][0] - margin for name, figure in figures.items()}
    low_at = max(lows, key=lambda key: (lows[key], key))
    high_at = min(highs, key=lambda key: (highs[key], key))
    return lows[low_at], low_at, highs[high_at], high_at


def analyse(inputs, kit, corners, results):
    plan, ramp = results["plan"], results["ramp"]
    needed, offset = inputs["needed_overdrive_v"], inputs["offset_v"]
    figures = {corner.name: rooms(plan, ramp, corner.name) for corner in corners}
    cases = ("code 31", "code 0", "step back")

    table = Table(f"Comparator B's overdrive at its inputs (mV, computed) and the time it has (ps), against the "
                  f"{needed * MILLI:g} mV that it needs and its {offset * MILLI:g} mV offset; both are targets, "
                  f"since the comparator is not designed yet",
                  ["corner"] + [f"{case} {unit}" for case in cases for unit in ("mV", "ps")],
                  ["{}"] + ["{:.1f}", "{:.0f}"] * len(cases))
    for corner in corners:
        figure = figures[corner.name]
        table.add(corner.name, *(value for case in cases for value in (figure[case][0] * MILLI,
                                                                      figure[case][1] * PICO)))

    low, low_at, high, high_at = trim_limits(figures, needed, offset)
    limits = Table("Trim limits of comparator B's threshold against its tap (mV)",
                   ["limit", "trim mV", "set by", "at"], ["{}", "{:+.1f}", "{}", "{}"])
    limits.add("lower", low * MILLI, low_at[1], low_at[0])
    limits.add("upper", high * MILLI, "code 0", high_at[0])
    if low > high:
        raise ValueError(f"comparator B has no trim range: the lower limit {low * MILLI:+.1f} mV lies above the "
                         f"upper {high * MILLI:+.1f} mV")

    results[NAME] = {
        "trim_limits_mv": (low * MILLI, high * MILLI),
        "trim_limit_corners": {"lower": low_at, "upper": high_at},
        "overdrive_v": {name: {case: figure[case][0] for case in cases} for name, figure in figures.items()},
        "time_s": {name: {case: figure[case][1] for case in cases} for name, figure in figures.items()},
        "ic": {"duty_average": plan["vdd"] * plan["mid_unit"] / plan["units"]},
    }
    return [table, limits]
