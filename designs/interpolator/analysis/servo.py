"""DC servo, dump hold and bench settling"""

# Hand analysis of the DC servo and the dump node of "Wadtile architecture",
# section Replica bias, DC servo and dump node, and of the settling time of
# the benches that start from .ic (section Run time), with findings R1, R10,
# R14, R20 and R22 of its design review.
#
# The DC servo. RAMP reaches the averaging RC through its resistor, and the
# error amplifier, a transconductor into a resistor and the integrating
# capacitor in series, drives the gate of a trim unit, a sixteenth of the
# sink beside its sixteen units. RAMP itself integrates any imbalance of the
# source and sink, so the loop holds two integrators, the amplifier's and
# RAMP's, with the resistor's zero below the crossover and the averaging pole
# above it. The loop is followed as three states, the centre of the triangle,
# the averaged centre and the integrator, each against its steady value, and
# solved through its modes.
#
# Each bench starts at the operating point of the design corner. At any other
# corner the trough and the trim that the steps and the mirror need differ
# from it, and a bench may add an offset or an imbalance of its own. A
# bench's settling is the later of the servo's, RAMP's centre within 0.3 mV,
# and the V2I's, its current within 0.1 % from the spread of the ramp current
# between corners over the V2I's slowest loop time constant.
#
# The dump node holds VCTRL on a MIM capacitor with a small amplifier for its
# DC level (R14). The source and the sink take turns on it for one half
# period each, so its ripple peaks at a quarter period of ramp current on the
# capacitor either side of its mean.


import math

import numpy as np

from analysis.ramp import mim_side, trough_level
from analysis.tables import Table

NAME = "servo"
TITLE = "DC servo, dump hold and bench settling"

MILLI = 1e3
NANO = 1e9
# Follow each start for TIME_LIMIT in steps of TIME_STEP, so a settling time is good to one step
TIME_STEP = 0.1e-9
TIME_LIMIT = 2e-6


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise KeyError(f"no corner {name!r} among {', '.join(corner.name for corner in corners)}")


def trim_transconductance(kit, inputs, corner, plan):
    """Square-law gm of the trim unit, a sink unit at a sixteenth of the ramp current."""
    unit = inputs["trim_unit"]
    mos = kit.mos(unit["device"], unit["w_um"], unit["l_um"], corner)
    current = plan["ramp_current_a"][corner.name] / plan["m"]
    return math.sqrt(2 * mos.beta(unit["w_um"], unit["l_um"], corner.temp) * current)


def averaging(kit, inputs, corner):
    """Resistance, capacitance and time constant of the averaging RC at a corner."""
    resistor, capacitor = inputs["averaging_resistor"], inputs["averaging_capacitor"]
    ohms = kit.resistor(resistor["device"], resistor["w_um"], resistor["l_um"], corner)
    farads = kit.mim(corner).capacitance(capacitor["w_um"], capacitor["l_um"])
    return ohms, farads, ohms * farads


def bow(plan, ohms, ramp_f):
    """Largest departure of RAMP from a straight rise that the averaging resistor's current causes, in LSB.

    The resistor draws (RAMP - VCTRL)/R, so a rise of half a period bows by
    s (T/2)^2 / (8 R C) at its middle.
    """
    half = plan["period_s"] / 2
    return plan["slope_v_per_s"] * half ** 2 / (8 * ohms * ramp_f) / plan["lsb_v"]


class Loop:
    """The DC servo at one corner: RAMP's centre, the averaged centre and the integrator."""

    def __init__(self, ramp_f, trim_s, amplifier_s, zero_ohms, integrator_f, averaging_s):
        self.matrix = np.array([
            [0.0, -trim_s * zero_ohms * amplifier_s / (2 * ramp_f), -trim_s / (2 * ramp_f)],
            [1.0 / averaging_s, -1.0 / averaging_s, 0.0],
            [0.0, amplifier_s / integrator_f, 0.0]])
        self.rates, self.vectors = np.linalg.eig(self.matrix)
        if np.any(self.rates.real >= 0):
            raise ValueError("the DC servo loop is unstable at these values")

    def slowest_s(self):
        """Time constant of the slowest mode."""
        return float(1.0 / np.min(-self.rates.real))

    def centre(self, start, times):
        """RAMP's centre against its steady value after starting from start (centre, average, integrator)."""
        weights = np.linalg.solve(self.vectors, np.asarray(start, dtype=complex))
        modes = np.exp(np.outer(times, self.rates)) * weights
        return (modes @ self.vectors[0]).real

    def settle_s(self, start, tolerance_v):
        """The time after which RAMP's centre stays within tolerance_v; a start that does not settle is refused."""
        times = np.arange(0.0, TIME_LIMIT + TIME_STEP / 2, TIME_STEP)
        error = np.abs(self.centre(start, times))
        outside = np.nonzero(error > tolerance_v)[0]
        if outside.size == 0:
            return 0.0
        if outside[-1] == times.size - 1:
            raise ValueError(f"the DC servo has not settled within {tolerance_v * MILLI:g} mV after "
                             f"{TIME_LIMIT * 1e6:g} us")
        return float(times[outside[-1] + 1])


def slowest_averaging(corners, rc):
    """The corner whose averaging RC is slowest, where the loop has the least phase margin."""
    return max(corners, key=lambda corner: (rc[corner.name][2], corner.name))


def latest(times):
    """The corner of the longest settling time."""
    return max(times, key=lambda name: (times[name], name))


def design_loop(inputs, ramp_f, trim_s, averaging_s):
    """Zero resistor and integrating capacitor that cross over at 1/(ratio tau) with the zero ratio times lower."""
    ratio = inputs["pole_zero_ratio"]
    crossover = 1.0 / (ratio * averaging_s)
    zero_ohms = 2 * ramp_f * crossover / (trim_s * inputs["amplifier_s"])
    integrator_f = ratio / (crossover * zero_ohms)
    return zero_ohms, integrator_f


def imbalance(kit, inputs, corner, plan, ramp):
    """Source current less sink current that the trim must make up at a corner, before any bench's own.

    The servo takes up the charge of the two turn steps once a period, and
    the Vds difference between the source's diode reference and its output
    units, which the review measured as 0.1 % over 200 mV (R35).
    """
    steps = ramp["steps_v"][corner.name]
    ramp_f = plan["ramp_current_a"][corner.name] / plan["slope_v_per_s"]
    charge = -2 * ramp_f * (steps["trough_v"] + steps["peak_v"]) / plan["period_s"]
    reference = inputs["source_reference"]
    mos = kit.mos(reference["device"], reference["w_um"], reference["l_um"], corner)
    current = plan["ramp_current_a"][corner.name] / plan["m"]
    diode = mos.threshold(corner.temp) + math.sqrt(
        2 * current / mos.beta(reference["w_um"], reference["l_um"], corner.temp))
    output = plan["vdd"] - plan["vctrl_v"]
    mirror = plan["ramp_current_a"][corner.name] * inputs["mirror_slope_per_v"] * (output - diode)
    return charge + mirror


def trim_gate(kit, inputs, corner, plan):
    """Square-law gate voltage of the trim unit at its nominal current, which the replica sets."""
    unit = inputs["trim_unit"]
    mos = kit.mos(unit["device"], unit["w_um"], unit["l_um"], corner)
    current = plan["ramp_current_a"][corner.name] / plan["m"]
    return mos.threshold(corner.temp) + math.sqrt(2 * current / mos.beta(unit["w_um"], unit["l_um"], corner.temp))


def resistor_length(kit, device, width_um, ohms, corner):
    """Length of a kit resistor of width_um that gives ohms at corner, from its resistance at two lengths."""
    short, long = kit.resistor(device, width_um, 10.0, corner), kit.resistor(device, width_um, 20.0, corner)
    per_um = (long - short) / 10.0
    return 10.0 + (ohms - short) / per_um


def dump_hold(inputs, corner, plan, ramp):
    """Ripple, DC error and their sum with the amplifier's offset on the dump node at a corner."""
    current = plan["ramp_current_a"][corner.name]
    capacitance = ramp["dump_capacitance_f"][corner.name]
    ripple = current * plan["period_s"] / (4 * capacitance)
    drift = current * 2 * (inputs["dump_bench_duty"] - 0.5)
    error = drift / inputs["dump_amplifier_s"]
    offset = inputs["dump_amplifier_offset_v"]
    return {"ripple_v": ripple, "drift_a": drift, "error_v": error, "average_v": offset + error,
            "peak_v": ripple + offset + error}


def analyse(inputs, kit, corners, results):
    plan, ramp = results["plan"], results["ramp"]
    design = corner_named(corners, inputs["design_corner"])
    tables = []

    # size the averaging RC and check its bow on RAMP
    rc = {corner.name: averaging(kit, inputs, corner) for corner in corners}
    ramp_f = {corner.name: plan["ramp_current_a"][corner.name] / plan["slope_v_per_s"] for corner in corners}
    least = min(rc.values(), key=lambda values: values[2])[2]
    if least < inputs["least_averaging_s"]:
        raise ValueError(f"the averaging RC is {least * NANO:.1f} ns at its fastest corner, below "
                         f"{inputs['least_averaging_s'] * NANO:g} ns")

    # design the loop at the corner of the slowest averaging, then follow every corner
    slowest = slowest_averaging(corners, rc)
    zero_ohms, integrator_f = design_loop(inputs, ramp_f[slowest.name],
                                          trim_transconductance(kit, inputs, slowest, plan), rc[slowest.name][2])
    # the zero resistor and the integrating capacitor move with the averaging RC's kinds
    loops = {corner.name: Loop(ramp_f[corner.name], trim_transconductance(kit, inputs, corner, plan),
                               inputs["amplifier_s"], zero_ohms * rc[corner.name][0] / rc[slowest.name][0],
                               integrator_f * rc[corner.name][1] / rc[slowest.name][1], rc[corner.name][2])
             for corner in corners}
    loop_table = Table(f"DC servo at each corner, computed: averaging RC, trim unit gm and slowest mode "
                       f"(zero resistor {zero_ohms / 1e3:.0f} kOhm and integrator {integrator_f * 1e12:.2f} pF, "
                       f"designed at {slowest.name}, amplifier {inputs['amplifier_s'] * 1e6:g} uS)",
                       ["corner", "R kOhm", "C fF", "RC ns", "bow LSB", "trim gm uS", "slowest mode ns"],
                       ["{}", "{:.0f}", "{:.1f}", "{:.1f}", "{:.3f}", "{:.1f}", "{:.1f}"])
    for corner in corners:
        ohms, farads, seconds = rc[corner.name]
        loop_table.add(corner.name, ohms / 1e3, farads * 1e15, seconds * NANO, bow(plan, ohms, ramp_f[corner.name]),
                       trim_transconductance(kit, inputs, corner, plan) * 1e6, loops[corner.name].slowest_s() * NANO)
    tables.append(loop_table)

    # start each bench from the tt operating point and find its settling at every corner
    trims = {corner.name: imbalance(kit, inputs, corner, plan, ramp)
             / trim_transconductance(kit, inputs, corner, plan) for corner in corners}
    troughs = {corner.name: trough_level(ramp["steps_v"][corner.name], plan["vctrl_v"], plan["swing_v"])
               for corner in corners}
    tolerance = inputs["settle_ramp_v"]
    v2i = v2i_settling(inputs, plan, results["v2i"], corners, design)
    settle, worst, own_settle = {}, {}, {}
    bench_table = Table(f"Settling of each bench that starts from .ic: RAMP's centre within {tolerance * MILLI:g} mV "
                        f"(computed, ns) at each corner from the {design.name} operating point, the slowest with the "
                        f"V2I's {v2i * NANO:.0f} ns, and the slowest from each corner's own operating point",
                        ["bench"] + [corner.name for corner in corners] + ["slowest", f"from {design.name}",
                                                                              "from its own"],
                        ["{}"] + ["{:.0f}"] * len(corners) + ["{}", "{:.0f}", "{:.0f}"])
    for bench, case in inputs["benches"].items():
        times, own = {}, {}
        for corner in corners:
            gm = trim_transconductance(kit, inputs, corner, plan)
            extra = case["imbalance_fraction"] * plan["ramp_current_a"][corner.name] / gm
            offset = case["centre_offset_v"]
            start = [troughs[design.name] - troughs[corner.name] - offset, -offset,
                     trims[design.name] - trims[corner.name] - extra]
            times[corner.name] = loops[corner.name].settle_s(start, tolerance)
            own[corner.name] = loops[corner.name].settle_s([-offset, -offset, -extra], tolerance)
        worst_corner = latest(times)
        worst[bench] = worst_corner
        settle[bench] = max(times[worst_corner], v2i)
        own_settle[bench] = max(max(own.values()), v2i)
        bench_table.add(bench, *(times[corner.name] * NANO for corner in corners), worst_corner,
                        settle[bench] * NANO, own_settle[bench] * NANO)
    tables.append(bench_table)

    # hold the dump node
    limit = inputs["dump_limit_v"]
    holds = {corner.name: dump_hold(inputs, corner, plan, ramp) for corner in corners}
    dump_table = Table(f"Dump node on its capacitor with a DC amplifier (computed, mV): half-period ripple, "
                       f"DC error at {inputs['dump_bench_duty'] * 100:g} % duty, the amplifier's offset of "
                       f"{inputs['dump_amplifier_offset_v'] * MILLI:g} mV (an allowance: the amplifier is not "
                       f"designed) and the peak against {limit * MILLI:g} mV",
                       ["corner", "capacitor pF", "ripple", "DC error", "average", "peak", f"within {limit * MILLI:g}"],
                       ["{}", "{:.2f}", "{:.1f}", "{:.2f}", "{:.1f}", "{:.1f}", "{}"])
    for corner in corners:
        hold = holds[corner.name]
        dump_table.add(corner.name, ramp["dump_capacitance_f"][corner.name] * 1e12, hold["ripple_v"] * MILLI,
                       hold["error_v"] * MILLI, hold["average_v"] * MILLI, hold["peak_v"] * MILLI,
                       "yes" if hold["peak_v"] <= limit else "no")
    tables.append(dump_table)

    supply = inputs["amplifier_current_a"] + inputs["replica_current_a"] + inputs["dump_amplifier_current_a"]
    devices = Table("Devices of the DC servo and dump hold that this section proposes (kind, w and l in um)",
                    ["part", "kind", "w", "l", "value"], ["{}", "{}", "{:g}", "{:g}", "{}"])
    resistor, capacitor, unit = inputs["averaging_resistor"], inputs["averaging_capacitor"], inputs["trim_unit"]
    devices.add("averaging resistor from RAMP", resistor["device"], resistor["w_um"], resistor["l_um"],
                f"{rc[design.name][0] / 1e3:.0f} kOhm at {design.name}")
    devices.add("averaging capacitor", "sky130_fd_pr__cap_mim_m3_1", capacitor["w_um"], capacitor["l_um"],
                f"{rc[design.name][1] * 1e15:.1f} fF at {design.name}")
    devices.add("trim unit beside the sink's sixteen", unit["device"], unit["w_um"], unit["l_um"], "1")
    zero_length = resistor_length(kit, resistor["device"], resistor["w_um"], zero_ohms, slowest)
    devices.add("integrator's zero resistor", resistor["device"], resistor["w_um"], round(zero_length, 1),
                f"{zero_ohms / 1e3:.0f} kOhm at {slowest.name}")
    side = round(mim_side(kit, integrator_f, slowest), 2)
    devices.add("integrating capacitor", "sky130_fd_pr__cap_mim_m3_1", side, side,
                f"{integrator_f * 1e12:.2f} pF at {slowest.name}")
    tables.insert(0, devices)

    results[NAME] = {
        "dc_servo_time_constant_s": max(loop.slowest_s() for loop in loops.values()),
        "averaging_s": {name: values[2] for name, values in rc.items()},
        "zero_ohms": zero_ohms,
        "integrator_f": integrator_f,
        "settle_s": settle,
        "settle_worst_corner": worst,
        "settle_from_own_ic_s": own_settle,
        "v2i_settle_s": v2i,
        "dump_hold": "MIM capacitor with a DC amplifier (R10, R14)",
        "dump_capacitance_f": dict(ramp["dump_capacitance_f"]),
        "dump_peak_v": {name: hold["peak_v"] for name, hold in holds.items()},
        "supply_current_a": supply,
        "supply_currents_a": {"servo amplifier": inputs["amplifier_current_a"],
                              "replica": inputs["replica_current_a"],
                              "dump amplifier": inputs["dump_amplifier_current_a"]},
        "ic": {"dump": plan["vctrl_v"], "average": plan["vctrl_v"],
               "integrator": trim_gate(kit, inputs, design, plan) + trims[design.name]},
        "integrator_by_corner_v": {corner.name: trim_gate(kit, inputs, corner, plan) + trims[corner.name]
                                         for corner in corners},
    }
    return tables


def v2i_settling(inputs, plan, v2i, corners, design):
    """The V2I's settling to its tolerance from the largest .ic error of its current over the corners.

    The V2I's gate starts at the design corner's operating point, so the
    current starts off by the spread of the ramp current between corners.
    """
    currents = plan["ramp_current_a"]
    error = max(abs(currents[corner.name] / currents[design.name] - 1) for corner in corners)
    tau = max(v2i["loop_time_constant_s"][corner.name] for corner in corners)
    return tau * math.log(max(error, inputs["settle_v2i"]) / inputs["settle_v2i"])
