"""Ramp core: headroom, follower lag and turn steps"""

# Hand analysis of the ramp core of "Wadtile architecture", sections Signal
# path and Replica bias, DC servo and dump node, with findings R15, R35, R36,
# R38, R40 and R41 of its design review.
#
# Steering. Each side of RAMP steers its sixteen mirror units with nfet pass
# switches, gates at VDD or VSS, which stay in triode over the whole triangle
# at every corner, so the steered node joins RAMP's capacitance on its half of
# the period and never part of it. Each RAMP switch has a dummy of half its
# width on RAMP, driven the other way, which takes back the overlap charge and
# half the channel charge. The source's node has a third switch to a park
# capacitor. During a freeze the source charges the park capacitor from the
# dump level, so that when it rejoins RAMP its node stands as far above the
# frozen RAMP as it stands above the trough at a steady turn (R40). The park
# capacitor and C are both MIM, so the match holds at every corner.
#
# Followers. A follower lags a ramp by its time constant C/gm, and after the
# trough turn it takes time to build that lag up (R38). The turn is followed
# as a first-order response, lag(t) = tau (1 - 2 exp(-t/tau)) for a slope that
# reverses at t = 0, with tau taken at the output level of each crossing, so
# that the junctions on the output, which change with the level, count too.
# Local feedback, as in a super source follower, lowers the steady lag by its
# loop gain but not the turn: the two poles of its closed loop sum to about
# gm/C, so one of them is no faster than gm/(2 C). This model reads the
# review's 80 uA follower far low, so each candidate also carries the change
# that the follower study measured, and the larger counts.
#
# Each device's headroom is its need, measured by the review at its worst
# corner, scaled to the other corners by the square law's overdrive.


import dataclasses
import math

from analysis.tables import Table

NAME = "ramp"
TITLE = "Ramp core headroom, follower lag and turn steps"

CROSSINGS = (0, 31)
MILLI = 1e3
PICO = 1e12
FEMTO = 1e15


# Devices and their square-law figures

def model(kit, part, corner):
    return kit.mos(part["device"], part["w_um"], part["l_um"], corner)


def overdrive(kit, part, current_a, corner):
    """Square-law overdrive of part carrying current_a at the corner's temperature."""
    return math.sqrt(2 * current_a / model(kit, part, corner).beta(part["w_um"], part["l_um"], corner.temp))


def channel_capacitance(kit, part, corner):
    """Gate-to-channel capacitance without the overlaps."""
    mos = model(kit, part, corner)
    return mos.gate_capacitance(part["w_um"], part["l_um"]) - (mos.cgso + mos.cgdo) * mos.width(part["w_um"])


def drain_capacitance(kit, part, corner, reverse_v, diffusion_um, fingers=1):
    """Drain junction of part with fingers sharing their drains, at a reverse bias."""
    if fingers != 1 and fingers % 2:
        raise ValueError(f"{part['device']} has {fingers} fingers; shared drains need one or an even count")
    finger_um = part["w_um"] / fingers
    regions = 1 if fingers == 1 else fingers // 2
    area = regions * finger_um * diffusion_um
    if fingers == 1:
        sides, gate_edge = finger_um + 2 * diffusion_um, finger_um
    else:
        sides, gate_edge = 2 * regions * diffusion_um, 2 * regions * finger_um
    return model(kit, part, corner).junction_capacitance(area, sides, max(reverse_v, 0.0), gate_edge)


def switch_charge(kit, part, corner, vdd, low_v):
    """Channel charge of an nfet pass switch with its gate at VDD and its lower terminal at low_v."""
    mos = model(kit, part, corner)
    drive = vdd - low_v - mos.threshold(corner.temp, low_v)
    return channel_capacitance(kit, part, corner) * max(drive, 0.0)


def switch_drop(kit, part, corner, vdd, low_v, current_a, derating):
    """Voltage across an nfet pass switch in triode carrying current_a, derated by the review's measurement."""
    mos = model(kit, part, corner)
    drive = vdd - low_v - mos.threshold(corner.temp, low_v)
    room = drive ** 2 - 2 * current_a / mos.beta(part["w_um"], part["l_um"], corner.temp)
    if drive <= 0 or room <= 0:
        raise ValueError(f"{part['device']} {part['w_um']}/{part['l_um']} um leaves triode at {low_v:.3f} V "
                         f"and {current_a * 1e6:.1f} uA at {corner.name}")
    return derating * (drive - math.sqrt(room))


def corner_named(corners, name, process_only=False):
    """The corner of that name, or with process_only the first corner of that process."""
    for corner in corners:
        if (corner.process if process_only else corner.name) == name:
            return corner
    raise KeyError(f"no corner {name!r} among {', '.join(corner.name for corner in corners)}")


# Headroom needs

def unit_needs(kit, inputs, corners, results, side):
    """Need of the 1:16 unit of one side at every corner, scaled from the review's ss figures by overdrive."""
    part = inputs[f"{side}_unit"]
    measured = inputs[f"{side}_unit_need_v"]
    current = results["plan"]["ramp_current_a"]
    units = inputs["units"]
    needs = {}
    for corner in corners:
        reference = reference_corner(corners, measured, corner)
        ratio = (overdrive(kit, part, current[corner.name] / units, corner)
                 / overdrive(kit, part, current[reference.name] / units, reference))
        needs[corner.name] = measured[reference.name] * ratio
    return needs


def reference_corner(corners, measured, corner):
    """The measured corner nearest in temperature to corner."""
    known = [corner_named(corners, name) for name in measured]
    return min(known, key=lambda known_corner: (abs(known_corner.temp - corner.temp), known_corner.name))


# Turn steps

class Steering:
    """The steered nodes and switches of one corner, and the charge each turn puts on RAMP."""

    def __init__(self, kit, inputs, corner, plan, park_f=None, dummies=True, source_w=None, sink_w=None):
        self.kit, self.corner = kit, corner
        self.vdd = plan["vdd"]
        self.vctrl = plan["vctrl_v"]
        self.current = plan["ramp_current_a"][corner.name]
        self.total = self.current / plan["slope_v_per_s"]
        self.half_swing = plan["swing_v"] / 2
        self.freeze = plan["period_s"] / 4
        self.split = inputs["channel_split"]
        self.dummy = inputs["dummy_fraction"] if dummies else 0.0
        self.source = dict(inputs["source_switch"], **({"w_um": source_w} if source_w else {}))
        self.sink = dict(inputs["sink_switch"], **({"w_um": sink_w} if sink_w else {}))
        self.derating = inputs["switch_derating"]
        self.diffusion = inputs["diffusion_um"]
        self.units = inputs["units"]
        self.source_unit, self.sink_unit = inputs["source_unit"], inputs["sink_unit"]
        self.ripple = self.half_swing * self.total / inputs["dump_capacitance_f"]
        self.park = park_f

    def drop(self, part, low_v):
        return switch_drop(self.kit, part, self.corner, self.vdd, low_v, self.current, self.derating)

    def sink_drop(self, high_v):
        """Drop across the sink switch with its upper terminal at high_v, its body effect taken at the lower."""
        return self.drop(self.sink, high_v - self.drop(self.sink, high_v))

    def charge(self, part, low_v):
        return switch_charge(self.kit, part, self.corner, self.vdd, low_v)

    def overlap(self, part):
        return model(self.kit, part, self.corner).overlap_capacitance(part["w_um"])

    def source_node(self, level):
        """Source node capacitance: sixteen pfet unit drains, three switch junctions and overlaps."""
        units = self.units * drain_capacitance(self.kit, self.source_unit, self.corner, self.vdd - level,
                                               self.diffusion)
        switch = drain_capacitance(self.kit, self.source, self.corner, level, self.diffusion)
        return units + 3 * (switch + self.overlap(self.source))

    def sink_node(self, level):
        """Sink node capacitance: sixteen nfet unit drains, two switch junctions and overlaps."""
        units = self.units * drain_capacitance(self.kit, self.sink_unit, self.corner, level, self.diffusion)
        switch = drain_capacitance(self.kit, self.sink, self.corner, level, self.diffusion)
        return units + 2 * (switch + self.overlap(self.sink))

    def source_joins(self, ramp, left):
        """Charge onto RAMP when the source leaves a node at left (dump or park) for RAMP at ramp."""
        before = left + self.drop(self.source, left)
        after = ramp + self.drop(self.source, ramp)
        sharing = self.source_node((before + after) / 2) * (before - after)
        overlap = self.overlap(self.source) * self.vdd
        gates = (self.charge(self.source, ramp) + 2 * overlap
                 - self.split * self.charge(self.source, left) - overlap
                 - self.dummy * (self.charge(self.source, ramp) + 2 * overlap))
        return sharing + gates

    def sink_leaves(self, ramp):
        """Charge onto RAMP when the sink leaves RAMP at ramp for the dump node."""
        low = ramp - self.sink_drop(ramp)
        overlap = self.overlap(self.sink) * self.vdd
        return -self.split * self.charge(self.sink, low) - overlap + self.dummy * (self.charge(self.sink, low)
                                                                               + 2 * overlap)

    def source_leaves(self, ramp):
        """Charge onto RAMP when the source leaves RAMP at ramp for the dump node."""
        overlap = self.overlap(self.source) * self.vdd
        return (-self.split * self.charge(self.source, ramp) - overlap
                + self.dummy * (self.charge(self.source, ramp) + 2 * overlap))

    def sink_joins(self, ramp, left):
        """Charge onto RAMP when the sink leaves the dump node at left for RAMP at ramp."""
        before = left - self.sink_drop(left)
        after = ramp - self.sink_drop(ramp)
        sharing = self.sink_node((before + after) / 2) * (before - after)
        overlap = self.overlap(self.sink) * self.vdd
        gates = (self.charge(self.sink, after) + 2 * overlap
                 - self.split * self.charge(self.sink, before) - overlap
                 - self.dummy * (self.charge(self.sink, after) + 2 * overlap))
        return sharing + gates

    def trough_step(self):
        ramp = self.vctrl - self.half_swing
        return (self.sink_leaves(ramp) + self.source_joins(ramp, self.vctrl + self.ripple)) / self.total

    def peak_step(self):
        ramp = self.vctrl + self.half_swing
        return (self.source_leaves(ramp) + self.sink_joins(ramp, self.vctrl - self.ripple)) / self.total

    def park_level(self):
        """Where the park capacitor stands when the freeze ends; the dump level with no park."""
        if self.park is None:
            return self.vctrl
        return self.vctrl + self.current * self.freeze / (self.park + self.source_node(self.vctrl))

    def freeze_step(self):
        """The sink leaving RAMP at mid-fall and the source rejoining it 500 ps later."""
        return (self.sink_leaves(self.vctrl) + self.source_joins(self.vctrl, self.park_level())) / self.total

    def mismatch(self):
        """The freeze's step against a steady trough turn."""
        return self.freeze_step() - self.trough_step()


def park_for_match(kit, inputs, corner, plan):
    """The park capacitance at corner that gives a freeze the step of a steady trough turn.

    It starts from the capacitance that charges by the trough's distance
    from the dump level in one freeze, and steps along the secant of the
    mismatch until it moves by less than 1 aF.
    """
    steering = Steering(kit, inputs, corner, plan)
    distance = steering.ripple + steering.half_swing
    guesses = [steering.current * steering.freeze / distance - steering.source_node(steering.vctrl)]
    guesses.append(guesses[0] * 1.05)
    mismatches = [Steering(kit, inputs, corner, plan, park).mismatch() for park in guesses]
    for _ in range(50):
        if abs(guesses[-1] - guesses[-2]) < 1e-18:
            return guesses[-1]
        slope = (mismatches[-1] - mismatches[-2]) / (guesses[-1] - guesses[-2])
        if slope == 0 or guesses[-1] <= 0:
            break
        guesses.append(guesses[-1] - mismatches[-1] / slope)
        mismatches.append(Steering(kit, inputs, corner, plan, guesses[-1]).mismatch())
    raise ValueError(f"no park capacitance matches the freeze to the trough at {corner.name}")


def trough_level(step, vctrl, swing):
    """RAMP just before the trough turn, with the DC servo holding the period's average at VCTRL.

    The rise is the plan's swing and the fall makes up the two steps, so the
    average is the trough plus 3/4 of the trough step, 1/4 of the peak step
    and half the swing.
    """
    return vctrl - swing / 2 - (3 * step["trough_v"] + step["peak_v"]) / 4


def extremes(step, vctrl, swing):
    """Lowest and highest RAMP over a steady period, the steps included."""
    trough = trough_level(step, vctrl, swing)
    return trough + min(step["trough_v"], 0.0), trough + step["trough_v"] + swing + max(step["peak_v"], 0.0)


def mim_side(kit, farads, corner):
    """Side in um of a square MIM capacitor of farads at corner."""
    mim = kit.mim(corner)
    return math.sqrt(farads / mim.area_f_per_um2) - mim.grow_um


def mim_ratio(kit, corner, design):
    """A drawn MIM capacitor's value at corner against design."""
    return kit.mim(corner).capacitance(10.0, 10.0) / kit.mim(design).capacitance(10.0, 10.0)


def turn_steps(kit, inputs, corners, plan):
    """The park capacitance at the design corner, and each corner's trough, peak and freeze steps."""
    design = corner_named(corners, inputs["design_corner"])
    park = park_for_match(kit, inputs, design, plan)
    steps = {}
    for corner in corners:
        steering = Steering(kit, inputs, corner, plan, park * mim_ratio(kit, corner, design))
        trough, peak, freeze = steering.trough_step(), steering.peak_step(), steering.freeze_step()
        steps[corner.name] = {"trough_v": trough, "peak_v": peak, "freeze_v": freeze,
                              "resume_v": freeze - trough, "ripple_v": steering.ripple,
                              "park_level_v": steering.park_level(),
                              "source_node_f": steering.source_node(plan["vctrl_v"]),
                              "sink_node_f": steering.sink_node(plan["vctrl_v"])}
    return park, steps


def split_sensitivity(kit, inputs, corner, plan, park_f):
    """Change of the freeze step against the trough step per 0.1 of channel split at a corner."""
    shifted = dict(inputs, channel_split=inputs["channel_split"] + 0.1)
    nominal = Steering(kit, inputs, corner, plan, park_f)
    moved = Steering(kit, shifted, corner, plan, park_f)
    return (moved.freeze_step() - moved.trough_step()) - (nominal.freeze_step() - nominal.trough_step())


def review_circuit(kit, inputs, corners, plan):
    """R40's circuit in this model: the review's switch widths, no dummies, no park, the dump node still."""
    review = inputs["r40"]
    cases = {"tt": dataclasses.replace(corner_named(corners, "tt", process_only=True),
                                       temp=review["tt_temperature_c"]),
             "ss_cold": corner_named(corners, "ss_cold")}
    still = dict(inputs, dump_capacitance_f=math.inf)
    shown = {}
    for key, corner in cases.items():
        steering = Steering(kit, still, corner, plan, None, dummies=False,
                            source_w=review["source_switch_w_um"], sink_w=review["sink_switch_w_um"])
        trough, peak, freeze = steering.trough_step(), steering.peak_step(), steering.freeze_step()
        shown[key] = {"trough_v": trough, "peak_v": peak, "resume_v": freeze - trough}
    return shown


# Followers

def rise(kit, follower, corner, measured, corners):
    """Gate-to-output rise of a follower in its own well, scaled from the review's measured one (R36)."""
    reference = corner_named(corners, measured["corner"])
    part = {"device": follower["device"], "w_um": follower["w_um"], "l_um": follower["l_um"]}
    measured_part = {"device": follower["device"], "w_um": measured["w_um"], "l_um": measured["l_um"]}
    own = model(kit, part, corner).threshold(corner.temp) + overdrive(kit, part, follower["current_a"], corner)
    base = (model(kit, measured_part, reference).threshold(reference.temp)
            + overdrive(kit, measured_part, measured["current_a"], reference))
    return measured["v"] + own - base


def transconductance(kit, part, current_a, corner, temperature=None):
    mos = model(kit, part, corner)
    temperature = corner.temp if temperature is None else temperature
    return math.sqrt(2 * mos.beta(part["w_um"], part["l_um"], temperature) * current_a)


def turn_lag(tau, time):
    """Lag of a first-order follower at time after its input's slope reversed."""
    return tau * (1 - 2 * math.exp(-time / tau))


def crossing_times(plan):
    """Time of each crossing of CROSSINGS after the trough turn."""
    first = plan["period_s"] / 8
    return [first + code * plan["lsb_s"] for code in CROSSINGS]


def follower_parts(inputs, candidate):
    """The follower and its current source of one candidate, as parts."""
    follower = inputs["follower"]
    part = {"device": follower["device"], "w_um": candidate["w_um"], "l_um": candidate["l_um"]}
    source = {"device": follower["source_device"], "w_um": candidate["source_w_um"],
              "l_um": candidate["source_l_um"]}
    return part, source


def output_capacitance(kit, inputs, candidate, corner, vdd, level):
    """Load on a follower's output at level.

    The comparator input, the current source's drain junction and overlap,
    and the follower's own drain junction to its well, which is tied to the
    output.
    """
    part, source = follower_parts(inputs, candidate)
    diffusion = inputs["diffusion_um"]
    source_drain = drain_capacitance(kit, source, corner, vdd - level, diffusion, candidate["source_fingers"])
    own_drain = drain_capacitance(kit, part, corner, level, diffusion, 2)
    overlap = model(kit, source, corner).overlap_capacitance(source["w_um"])
    return inputs["follower"]["load_f"] + source_drain + overlap + own_drain


def follower_lags(kit, inputs, candidate, corner, plan, rise_v):
    """Lag at each crossing of CROSSINGS, with tau at the output level of each crossing."""
    part, _ = follower_parts(inputs, candidate)
    gm = transconductance(kit, part, candidate["current_a"], corner)
    lags = []
    for code, time in zip(CROSSINGS, crossing_times(plan)):
        level = plan["dac_v"][code] + rise_v
        lags.append(turn_lag(output_capacitance(kit, inputs, candidate, corner, plan["vdd"], level) / gm, time))
    return lags


def follower_figures(kit, inputs, candidate, corners, plan, needs, window):
    """Rise, current-source margin and lag of one follower candidate at every corner.

    The current source needs what a 1:16 source unit needs, scaled by the
    two devices' overdrives. The candidate's lag change measured by the
    follower study stands beside the computed one, and the larger counts.
    """
    part, source = follower_parts(inputs, candidate)
    measured = candidate["measured_change_s"]
    figures = {}
    for corner in corners:
        rise_v = rise(kit, dict(part, current_a=candidate["current_a"]), corner, inputs["follower"]["rise"], corners)
        unit_overdrive = overdrive(kit, inputs["source_unit"], plan["ramp_current_a"][corner.name] / inputs["units"],
                                   corner)
        source_need = (needs["source"][corner.name] * overdrive(kit, source, candidate["current_a"], corner)
                       / unit_overdrive)
        margin = plan["vdd"] - window[corner.name]["peak_v"] - rise_v - source_need
        lags = follower_lags(kit, inputs, candidate, corner, plan, rise_v)
        change = lags[-1] - lags[0]
        study = measured[corner.name]
        figures[corner.name] = {"rise_v": rise_v, "source_need_v": source_need, "margin_v": margin,
                                "lag_s": lags, "change_s": change, "measured_change_s": study,
                                "worst_change_s": max(abs(change), abs(study))}
    return figures


def choose_follower(inputs, candidates, figures):
    """The least current that fits the window and holds the lag change at every corner.

    With none, the candidate of least worst change among those that fit, or
    of largest worst margin; the result then says that it misses.
    """
    limit = inputs["follower"]["lag_change_limit_s"]

    def fits(index):
        return all(corner["margin_v"] >= 0 for corner in figures[index].values())

    def worst_change(index):
        return max(corner["worst_change_s"] for corner in figures[index].values())

    def worst_margin(index):
        return min(corner["margin_v"] for corner in figures[index].values())

    indices = range(len(candidates))
    meeting = [index for index in indices if fits(index) and worst_change(index) <= limit]
    if meeting:
        return min(meeting, key=lambda index: (candidates[index]["current_a"], index)), True
    fitting = [index for index in indices if fits(index)]
    if fitting:
        return min(fitting, key=lambda index: (worst_change(index), index)), False
    return max(indices, key=lambda index: (worst_margin(index), -index)), False


def review_lags(kit, inputs, corners, plan):
    """R38's plain followers in this model, each row with the review's measured lags or change."""
    review = inputs["r38"]
    rows = []
    for key, (first, last) in review["lags_s"].items():
        tau, lags = review_model(kit, review, review, corners, key, plan)
        rows.append((follower_label(review), key, tau, lags,
                     {"code 0": first, "code 31": last, "change": last - first}))
    large = dict(review["large"], device=review["device"])
    for key, change in review["large_change_s"].items():
        tau, lags = review_model(kit, review, large, corners, key, plan)
        rows.append((follower_label(large), key, tau, lags, {"change": change}))
    return rows


def review_model(kit, review, part, corners, key, plan):
    """Tau and turn lags of a plain follower of part into the review's load, with an ideal current source."""
    corner, temperature = review_corner(corners, key, review)
    tau = review["load_f"] / transconductance(kit, part, part["current_a"], corner, temperature)
    return tau, [turn_lag(tau, time) for time in crossing_times(plan)]


def follower_label(part):
    return f"{part['w_um']:g}/{part['l_um']:g} um, {part['current_a'] * 1e6:g} uA"


def review_corner(corners, key, review):
    """A review corner: one of the six by name, or a process alone at the review's temperature."""
    if any(corner.name == key for corner in corners):
        corner = corner_named(corners, key)
        return corner, corner.temp
    return corner_named(corners, key, process_only=True), review["tt_temperature_c"]


def follower_gain(inputs, length_um):
    """The review's measured gain of a pfet follower in its own well at the nearest length not above length_um (R15)."""
    measured = sorted(zip(inputs["r15"]["lengths_um"], inputs["r15"]["gains"]))
    below = [gain for length, gain in measured if length <= length_um + 1e-9]
    if not below:
        raise ValueError(f"no measured follower gain at or below {length_um} um")
    return below[-1]


# Tables

def given(figures, key, scale):
    """A measured figure scaled for a table, or a note where the review gives none."""
    return figures[key] * scale if key in figures else "not given"


def device_table(kit, inputs, follower, park_f, design):
    table = Table("Devices of the ramp core that this section proposes (kind, w and l in um)",
                  ["part", "kind", "w", "l", "count"], ["{}", "{}", "{:g}", "{:g}", "{}"])
    source, sink = inputs["source_switch"], inputs["sink_switch"]
    table.add("source steering switches, to RAMP, dump and park", source["device"], source["w_um"],
              source["l_um"], 3)
    table.add("source RAMP switch's dummy", source["device"], source["w_um"] * inputs["dummy_fraction"],
              source["l_um"], 1)
    table.add("sink steering switches, to RAMP and dump", sink["device"], sink["w_um"], sink["l_um"], 2)
    table.add("sink RAMP switch's dummy", sink["device"], sink["w_um"] * inputs["dummy_fraction"], sink["l_um"], 1)
    for name, farads in (("park capacitor", park_f), ("dump node capacitor", inputs["dump_capacitance_f"])):
        side = round(mim_side(kit, farads, design), 2)
        table.add(f"{name}, {farads * FEMTO:.0f} fF at {design.name}", "sky130_fd_pr__cap_mim_m3_1", side, side, 1)
    kind, dac = inputs["follower"], inputs["follower"]["dac_scale"]
    table.add(f"RAMP followers, {follower['current_a'] * 1e6:g} uA each", kind["device"], follower["w_um"],
              follower["l_um"], 2)
    table.add(f"DAC-level followers, {follower['current_a'] * dac * 1e6:g} uA each", kind["device"],
              follower["w_um"] * dac, follower["l_um"], 2)
    table.add(f"follower current sources, {follower['source_fingers']} fingers", kind["source_device"],
              follower["source_w_um"], follower["source_l_um"], 2)
    table.add("DAC-level follower current sources", kind["source_device"], follower["source_w_um"] * dac,
              follower["source_l_um"], 2)
    return table


def analyse(inputs, kit, corners, results):
    plan = results["plan"]
    tables = []
    vdd, vctrl = plan["vdd"], plan["vctrl_v"]

    # derate the square law's switch resistance by the review's measurement
    measured = inputs["measured_switch"]
    at = corner_named(corners, measured["corner"])
    part = {key: measured[key] for key in ("device", "w_um", "l_um")}
    hand = switch_drop(kit, part, at, vdd, measured["low_v"], measured["current_a"], 1.0) / measured["current_a"]
    inputs = dict(inputs, switch_derating=measured["ohms"] / hand)

    # size the park capacitor and the steps at every corner
    park_f, steps = turn_steps(kit, inputs, corners, plan)
    design = inputs["design_corner"]
    step_table = Table(f"Steps on RAMP at each turn and over a freeze, computed (mV); park capacitor "
                       f"{park_f * FEMTO:.1f} fF at {design}, dump node capacitor "
                       f"{inputs['dump_capacitance_f'] * 1e12:g} pF",
                       ["corner", "trough", "peak", "freeze", "freeze - trough",
                        f"within {inputs['resume_limit_v'] * MILLI:g}", "per 0.1 of split",
                        "source node fF", "sink node fF", "dump ripple"],
                       ["{}", "{:+.2f}", "{:+.2f}", "{:+.2f}", "{:+.3f}", "{}", "{:+.3f}", "{:.1f}", "{:.1f}",
                        "{:.1f}"])
    for corner in corners:
        step = steps[corner.name]
        sensitivity = split_sensitivity(kit, inputs, corner, plan, park_f * mim_ratio(
            kit, corner, corner_named(corners, design)))
        step["split_sensitivity_v"] = sensitivity
        step_table.add(corner.name, step["trough_v"] * MILLI, step["peak_v"] * MILLI, step["freeze_v"] * MILLI,
                       step["resume_v"] * MILLI,
                       "yes" if abs(step["resume_v"]) <= inputs["resume_limit_v"] else "no",
                       sensitivity * MILLI, step["source_node_f"] * FEMTO, step["sink_node_f"] * FEMTO,
                       step["ripple_v"] * MILLI)
    tables.append(step_table)

    # compare the model of R40's circuit with the review's measurement
    review = review_circuit(kit, inputs, corners, plan)
    measured_steps = inputs["r40"]
    compare = Table("R40's circuit (switches of 8 and 4 um, no dummies, no park, dump node held at VCTRL): "
                    "this model against the review's simulation (mV)",
                    ["case", "trough, computed", "trough, review", "peak, computed", "peak, review",
                     "freeze - trough, computed", "freeze - trough, review"],
                    ["{}", "{:+.2f}", "{:+.2f}", "{:+.2f}", "{:+.2f}", "{:+.2f}", "{:+.2f}"])
    for key, figures in review.items():
        label = f"tt, {measured_steps['tt_temperature_c']:g} C" if key == "tt" else key
        turns = measured_steps["turn_steps_v"].get(key, {})
        compare.add(label, figures["trough_v"] * MILLI, given(turns, "trough", MILLI),
                    figures["peak_v"] * MILLI, given(turns, "peak", MILLI),
                    figures["resume_v"] * MILLI, measured_steps["resume_shift_v"][key] * MILLI)
    tables.append(compare)

    # place the triangle with its steps and find each part's margin
    needs = {side: unit_needs(kit, inputs, corners, results, side) for side in ("source", "sink")}
    window = {}
    for corner in corners:
        trough, peak = extremes(steps[corner.name], vctrl, plan["swing_v"])
        steering = Steering(kit, inputs, corner, plan)
        source_drop = steering.drop(inputs["source_switch"], peak)
        sink_drop = steering.sink_drop(trough)
        window[corner.name] = {
            "trough_v": trough, "peak_v": peak, "source_drop_v": source_drop, "sink_drop_v": sink_drop,
            "low_v": needs["sink"][corner.name] + sink_drop,
            "source_high_v": vdd - needs["source"][corner.name] - source_drop,
            "source_margin_v": vdd - peak - source_drop - needs["source"][corner.name],
            "sink_margin_v": trough - sink_drop - needs["sink"][corner.name]}

    # sweep the follower candidates and take one
    candidates = inputs["follower"]["candidates"]
    figures = [follower_figures(kit, inputs, candidate, corners, plan, needs, window) for candidate in candidates]
    chosen_index, meets = choose_follower(inputs, candidates, figures)
    chosen, chosen_figures = candidates[chosen_index], figures[chosen_index]
    limit = inputs["follower"]["lag_change_limit_s"]
    sweep = Table(f"Follower candidates, pfet_01v8_lvt in its own well into {inputs['follower']['load_f'] * FEMTO:g} "
                  f"fF: worst current-source margin, computed, and worst lag change from code 0 to code 31, "
                  f"computed and measured by the follower study, against {limit * PICO:g} ps",
                  ["w/l um", "current uA", "source w/l um", "worst margin mV", "at", "computed ps", "at",
                   "measured ps", "at", "chosen"],
                  ["{}", "{:g}", "{}", "{:.0f}", "{}", "{:.2f}", "{}", "{:.2f}", "{}", "{}"])
    for index, (candidate, figure) in enumerate(zip(candidates, figures)):
        margin_at = min(figure, key=lambda name: (figure[name]["margin_v"], name))
        computed_at = max(figure, key=lambda name: (abs(figure[name]["change_s"]), name))
        measured_at = max(figure, key=lambda name: (abs(figure[name]["measured_change_s"]), name))
        sweep.add(f"{candidate['w_um']:g}/{candidate['l_um']:g}", candidate["current_a"] * 1e6,
                  f"{candidate['source_w_um']:g}/{candidate['source_l_um']:g}",
                  figure[margin_at]["margin_v"] * MILLI, margin_at, figure[computed_at]["change_s"] * PICO,
                  computed_at, figure[measured_at]["measured_change_s"] * PICO, measured_at,
                  "yes" if index == chosen_index else "")
    tables.append(sweep)

    for corner in corners:
        window[corner.name]["follower_rise_v"] = chosen_figures[corner.name]["rise_v"]
        window[corner.name]["follower_margin_v"] = chosen_figures[corner.name]["margin_v"]
        window[corner.name]["high_v"] = min(window[corner.name]["source_high_v"],
                                            vdd - chosen_figures[corner.name]["rise_v"]
                                            - chosen_figures[corner.name]["source_need_v"])

    headroom = Table(f"Window for RAMP and each part's margin over the whole triangle, VCTRL {vctrl:.3f} V (V, "
                     f"needs of the 1:16 units measured by the review at ss and scaled by overdrive)",
                     ["corner", "trough", "peak", "low", "high", "sink unit need", "sink switch drop",
                      "sink unit margin", "source unit need", "source switch drop", "source unit margin",
                      "follower rise", "follower source margin", "fits"],
                     ["{}"] + ["{:.3f}"] * 12 + ["{}"])
    for corner in corners:
        row = window[corner.name]
        fits = min(row["sink_margin_v"], row["source_margin_v"], row["follower_margin_v"]) >= 0
        row["fits"] = fits
        headroom.add(corner.name, row["trough_v"], row["peak_v"], row["low_v"], row["high_v"],
                     needs["sink"][corner.name], row["sink_drop_v"], row["sink_margin_v"],
                     needs["source"][corner.name], row["source_drop_v"], row["source_margin_v"],
                     row["follower_rise_v"], row["follower_margin_v"], "yes" if fits else "no")
    tables.append(headroom)

    # show the first-order model against the review's followers
    rows = review_lags(kit, inputs, corners, plan)
    check = Table("R38's plain followers into 10 fF: the first-order turn model, computed, against the review's "
                  "simulation (ps)", ["follower", "corner", "tau", "code 0", "code 31", "change",
                                      "review code 0", "review code 31", "review change"],
                  ["{}", "{}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.2f}", "{:.1f}", "{:.1f}", "{:.2f}"])
    for label, key, tau, lags, measured in rows:
        check.add(label, key, tau * PICO, lags[0] * PICO, lags[1] * PICO, (lags[1] - lags[0]) * PICO,
                  given(measured, "code 0", PICO), given(measured, "code 31", PICO), given(measured, "change", PICO))
    tables.append(check)

    # give the chosen follower's lag and the swing it passes
    gain = follower_gain(inputs, chosen["l_um"])
    slope = plan["slope_v_per_s"]
    swing_low, swing_high = inputs["swing_window_v"]
    measured_swing = chosen["measured_swing_v"]
    lag_table = Table(f"Chosen RAMP follower, {chosen['w_um']:g}/{chosen['l_um']:g} um at "
                      f"{chosen['current_a'] * 1e6:g} uA: lag after the trough turn, computed, the change computed "
                      f"and measured by the follower study, and the swing at the comparator input (computed with "
                      f"the gain {gain} that the review measured, R15, and measured by the study)",
                      ["corner", "code 0 ps", "code 31 ps", "change ps", "measured ps", f"within {limit * PICO:g}",
                       "swing mV", "measured mV", f"within {swing_low * MILLI:g} to {swing_high * MILLI:g}"],
                      ["{}", "{:.2f}", "{:.2f}", "{:+.3f}", "{:+.3f}", "{}", "{:.1f}", "{:.1f}", "{}"])
    swings = {}
    for corner in corners:
        figure, step = chosen_figures[corner.name], steps[corner.name]
        swing = gain * (plan["swing_v"] + max(step["trough_v"], 0) + max(step["peak_v"], 0)) \
            - 2 * slope * figure["lag_s"][-1] * math.log(2)
        study = measured_swing[corner.name]
        swings[corner.name] = min(swing, study)
        lag_table.add(corner.name, figure["lag_s"][0] * PICO, figure["lag_s"][1] * PICO, figure["change_s"] * PICO,
                      figure["measured_change_s"] * PICO, "yes" if figure["worst_change_s"] <= limit else "no",
                      swing * MILLI, study * MILLI,
                      "yes" if swing_low <= swings[corner.name] <= swing_high else "no")
    tables.append(lag_table)

    tables.insert(0, device_table(kit, inputs, chosen, park_f, corner_named(corners, design)))

    # write the figures that later sections and the lead take
    dac_scale = inputs["follower"]["dac_scale"]
    follower_current = 2 * chosen["current_a"] * (1 + dac_scale)
    trough_ic = trough_level(steps[design], vctrl, plan["swing_v"])
    results[NAME] = {
        "follower": {"kind": inputs["follower"]["device"], "w_um": chosen["w_um"], "l_um": chosen["l_um"],
                     "current_a": chosen["current_a"], "dac_w_um": chosen["w_um"] * dac_scale,
                     "dac_current_a": chosen["current_a"] * dac_scale,
                     "source": {"kind": inputs["follower"]["source_device"], "w_um": chosen["source_w_um"],
                                "l_um": chosen["source_l_um"], "fingers": chosen["source_fingers"]},
                     "gain": gain},
        "followers_supply_current_a": follower_current,
        "meets_lag": meets,
        "window_fits": {name: row["fits"] for name, row in window.items()},
        "follower_lag_s": {name: figure["lag_s"][-1] for name, figure in chosen_figures.items()},
        "lag_change_s": {name: figure["change_s"] for name, figure in chosen_figures.items()},
        "measured_lag_change_s": {name: figure["measured_change_s"] for name, figure in chosen_figures.items()},
        "follower_rise_v": {name: figure["rise_v"] for name, figure in chosen_figures.items()},
        "swing_at_comparator_v": swings,
        "source_cascode": "none; the source's node is parked on a MIM capacitor during a freeze (R40)",
        "park_capacitance_f": park_f,
        "dump_capacitance_f": {corner.name: inputs["dump_capacitance_f"]
                               * mim_ratio(kit, corner, corner_named(corners, design)) for corner in corners},
        "window_low_v": {name: row["low_v"] for name, row in window.items()},
        "window_high_v": {name: row["high_v"] for name, row in window.items()},
        "margins_v": {name: {part: row[f"{part}_margin_v"] for part in ("sink", "source", "follower")}
                      for name, row in window.items()},
        "steps_v": {name: {key: step[key] for key in ("trough_v", "peak_v", "freeze_v", "resume_v")}
                    for name, step in steps.items()},
        "source_node_f": {name: step["source_node_f"] for name, step in steps.items()},
        "supply_current_a": dict(plan["ramp_current_a"]),
        "ic": {"ramp": trough_ic, "park": vctrl},
    }
    return tables
