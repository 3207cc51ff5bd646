"""DAC trees and code latency"""

# Hand analysis of the DAC trees of "Wadtile architecture", section Ramp-rate
# tracking, with findings R27, R39, R43 and R44 of its design review. Each
# comparator has two trees of five switch levels and a 2:1 select into its one
# DAC-level follower. Comparator A's trees take the taps V0 to V31, code k on
# V(k), and B's take V32 down to V1, code k on V(32 - k).
#
# A code change is followed as a linear RC network solved by its modes: the
# reference string unit by unit near the DAC taps, every node of the switching
# tree with its junction, overlap and channel capacitance from the kit, the
# switches' on-resistance at their tap level with body effect, and the charge
# that the switches move when they toggle. The idle tree settles first, then
# the select shares the follower gate's charge with it while the comparator is
# in reset, and the residue at the first crossing decides the latency.


import math

import numpy as np

from analysis.tables import Table

NAME = "dac"
TITLE = "DAC trees, select and code latency"

# Keep the string unit by unit within STRING_MARGIN units of the DAC taps and
# in lumps that grow by STRING_GROWTH beyond, which keeps each mode solution
# small. The residues of the library's bench at 2, 8 and 20 ns move by 1.4 %
# or less against a string kept unit by unit throughout.
STRING_MARGIN = 16
STRING_GROWTH = 1.5

# Sample the responses every 10 ps for the first 5 ns and every 100 ps after,
# up to TIME_LIMIT, so a settling time is good to the step where it falls
TIME_LIMIT = 200e-9
TIMES = np.concatenate([np.arange(0.0, 5e-9, 10e-12), np.arange(5e-9, TIME_LIMIT, 100e-12)])


class RcNetwork:
    """Grounded capacitors on nodes joined by resistors, solved through its modes.

    With C dv/dt = -G v, the symmetric matrix C^-1/2 G C^-1/2 has the decay
    rates as its eigenvalues, so v(t) is a sum of decaying modes.
    """

    def __init__(self, capacitance_f):
        self.capacitance = np.array(capacitance_f, dtype=float)
        if self.capacitance.ndim != 1 or not np.all(self.capacitance > 0):
            raise ValueError("every node of an RC network needs a capacitance above 0")
        self.conductance = np.zeros((len(self.capacitance), len(self.capacitance)))
        self.solved = None

    def join(self, first, second, ohms):
        """A resistor between two nodes, or from a node to ground when second is None."""
        if not ohms > 0 or not math.isfinite(ohms):
            raise ValueError(f"a resistor of {ohms} ohm is refused")
        siemens = 1.0 / ohms
        self.conductance[first, first] += siemens
        if second is not None:
            self.conductance[second, second] += siemens
            self.conductance[first, second] -= siemens
            self.conductance[second, first] -= siemens
        self.solved = None

    def modes(self):
        """The decay rates in 1/s and the modes' shapes at every node."""
        if self.solved is None:
            scale = 1.0 / np.sqrt(self.capacitance)
            rates, vectors = np.linalg.eigh(scale[:, None] * self.conductance * scale[None, :])
            if rates[0] <= 1e-9 * rates[-1]:
                raise ValueError("a node of the RC network has no path to ground")
            self.solved = rates, vectors, scale
        return self.solved

    def time_constants(self):
        """Every time constant in s, slowest first."""
        rates = self.modes()[0]
        return 1.0 / rates

    def evolve(self, start, times, nodes=None):
        """The node voltages from start over times, one row for each of nodes (every node if None)."""
        rates, vectors, scale = self.modes()
        weights = vectors.T @ (np.asarray(start, dtype=float) / scale)
        shapes = vectors * scale[:, None]
        if nodes is not None:
            shapes = shapes[nodes]
        decay = np.exp(-np.outer(rates, np.atleast_1d(times)))
        return (shapes * weights) @ decay


def settle_time(times, error, limit):
    """The first time after which |error| stays within limit; inf if it is still out at the last sample."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return math.inf
    return float(times[outside[-1] + 1])


def tap_resistance(unit_ohms, node, units):
    """The Thevenin resistance of node n of a string of equal units between two rails."""
    return unit_ohms * node * (units - node) / units


class Switch:
    """One tree switch of a candidate at a corner: one nfet, or an nfet and a pfet side by side.

    On-resistance is the square law with body effect, derated by the ratio
    that the review's measured switch gives against the same square law.
    """

    def __init__(self, kit, corner, devices, diffusion_um, derating, charged=True):
        self.corner = corner
        self.charged = charged
        self.diffusion = diffusion_um
        self.derating = derating
        self.devices = []
        for device, width, length in devices:
            self.devices.append((kit.mos(device, width, length, corner), width, length))
        if sorted(model.polarity for model, _, _ in self.devices) not in ([1], [-1, 1]):
            raise ValueError(f"a switch is one nfet or an nfet and a pfet, not {[entry[0] for entry in devices]}")

    def overdrive(self, model, volts):
        """Gate overdrive in V of one device passing a level of volts, its gate at the rail that turns it on."""
        vdd, temperature = self.corner.vdd, self.corner.temp
        if model.polarity > 0:
            return vdd - volts - model.threshold(temperature, volts)
        return volts - model.threshold(temperature, vdd - volts)

    def square_law_ohms(self, volts):
        siemens = sum(model.beta(width, length, self.corner.temp) * max(self.overdrive(model, volts), 0.0)
                      for model, width, length in self.devices)
        return 1.0 / siemens if siemens > 0 else math.inf

    def ohms(self, volts):
        return self.derating * self.square_law_ohms(volts)

    def channel(self, model, width, length):
        return model.gate_capacitance(width, length) - (model.cgso + model.cgdo) * model.width(width)

    def side(self, volts, on):
        """Capacitance in F on one side of the switch: junction, overlap and, when on, half the channel."""
        total = 0.0
        for model, width, length in self.devices:
            reverse = volts if model.polarity > 0 else self.corner.vdd - volts
            total += model.junction_capacitance(width * self.diffusion, width + 2 * self.diffusion, reverse, width)
            total += model.overlap_capacitance(width)
            if on and self.overdrive(model, volts) > 0:
                total += self.channel(model, width, length) / 2
        return total

    def injection(self, volts, turning_on):
        """Charge in C put on each side when the switch toggles: half the channel and the overlap's step.

        An nfet turning on draws its channel's electrons from both sides and
        its gate's rise couples up through the overlap, so both sides gain
        charge; a pfet does the opposite. Turning off reverses each.
        """
        total = 0.0
        if not self.charged:
            return total
        for model, width, length in self.devices:
            charge = self.channel(model, width, length) * max(self.overdrive(model, volts), 0.0) / 2
            charge += model.overlap_capacitance(width) * self.corner.vdd
            total += charge * model.polarity * (1 if turning_on else -1)
        return total


def selected_leaf(code, level):
    """The leaf below a level's node that the code selects, as an offset inside the node's subtree."""
    return code % (1 << level)


def switch_on(code, level, child):
    """Whether the switch from child (a node of level - 1, or a leaf for level 1) up to its parent is on."""
    return child % 2 == (code >> (level - 1)) & 1


class TreeStep:
    """One code change of one tree, from the string or from ideal Thevenin taps to the follower gate.

    source is ("string", unit_ohms, unit_f, dac_units, units) or
    ("taps", tap_ohms). taps_v holds V0 to V32 and leaves maps tree leaf t to
    its DAC tap.
    """

    def __init__(self, source, switch, levels, taps_v, leaves, trees_on_tap, node_wire_f, select_wire_f,
                 follower_f, old, new):
        self.levels = levels
        self.switch = switch
        self.taps_v = taps_v
        self.leaves = leaves
        self.old, self.new = old, new
        capacitance, charge, start = [], [], []
        joins = []

        # string or ideal taps
        if source[0] == "string":
            _, unit_ohms, unit_f, dac_units, units = source
            capacitance, joins, index_of = string_parts(unit_ohms, unit_f, dac_units, units)
            tap_node = {tap: index_of[node] for tap, node in enumerate(dac_units)}
        else:
            _, tap_ohms = source
            tap_node = {}
            for tap in sorted(set(leaves)):
                tap_node[tap] = len(capacitance)
                capacitance.append(0.0)
                joins.append((tap_node[tap], None, tap_ohms))
        own = list(capacitance)
        self.tap_node = tap_node
        charge.extend([0.0] * len(capacitance))
        start.extend([0.0] * len(capacitance))

        # tree nodes, level 1 first
        self.node = {}
        for level in range(1, levels + 1):
            for index in range(1 << (levels - level)):
                self.node[level, index] = len(capacitance)
                volts = self.level_volts(new, level, index)
                capacitance.append(node_wire_f * (1 << (level - 1)))
                charge.append(0.0)
                start.append(self.level_volts(old, level, index) - volts)

        # taps carry the first-level switches of every tree on them
        for tap, count in trees_on_tap.items():
            capacitance[tap_node[tap]] += count * switch.side(taps_v[tap], False)

        # every switch of the tree, its capacitance, its toggle and its resistance
        for level in range(1, levels + 1):
            for child in range(1 << (levels - level + 1)):
                parent = self.node[level, child // 2]
                lower = tap_node[leaves[child]] if level == 1 else self.node[level - 1, child]
                volts_new = self.level_volts(new, level - 1, child)
                volts_old = self.level_volts(old, level - 1, child)
                on_new = switch_on(new, level, child)
                on_old = switch_on(old, level, child)
                side = switch.side(volts_new, on_new)
                capacitance[parent] += side
                if level > 1:
                    capacitance[lower] += side
                elif on_new:
                    capacitance[lower] += side - switch.side(volts_new, False)
                if on_new != on_old:
                    step = switch.injection(volts_new if on_new else volts_old, on_new)
                    charge[parent] += step
                    charge[lower] += step
                if on_new:
                    ohms = switch.ohms(volts_new)
                    if not math.isfinite(ohms):
                        raise SwitchOpen(f"the switch does not conduct at {volts_new:.3f} V")
                    joins.append((lower, parent, ohms))

        # the root carries its select switch, off until the select
        self.root = self.node[levels, 0]
        volts = self.level_volts(new, levels, 0)
        capacitance[self.root] += switch.side(volts, False)

        self.capacitance = np.array(capacitance)
        self.switch_load = self.capacitance - np.append(own, np.zeros(len(capacitance) - len(own)))
        self.start = np.array(start) + np.array(charge) / self.capacitance
        self.tree = RcNetwork(self.capacitance)
        for first, second, ohms in joins:
            self.tree.join(first, second, ohms)

        # the select: the root gains half a channel, the follower gate its own node
        self.follower = len(capacitance)
        gate = 2 * switch.side(volts, False) + follower_f + select_wire_f
        on_side = switch.side(volts, True)
        with_select = list(capacitance)
        with_select[self.root] += on_side - switch.side(volts, False)
        with_select.append(gate + on_side - switch.side(volts, False))
        self.select = RcNetwork(with_select)
        for first, second, ohms in joins:
            self.select.join(first, second, ohms)
        ohms = switch.ohms(volts)
        if not math.isfinite(ohms):
            raise SwitchOpen(f"the select does not conduct at {volts:.3f} V")
        self.select.join(self.root, self.follower, ohms)
        self.select_charge = np.zeros(len(with_select))
        on_step = switch.injection(volts, True)
        off_step = switch.injection(self.leaf_volts(old), False)
        self.select_charge[self.root] = on_step
        self.select_charge[self.follower] = on_step + off_step
        self.select_capacitance = np.array(with_select)
        self.follower_start = self.leaf_volts(old) - volts

    def leaf_volts(self, code):
        return self.taps_v[self.leaves[code]]

    def level_volts(self, code, level, index):
        """The voltage that a node of level (0 for a leaf) passes at code."""
        leaf = index * (1 << level) + selected_leaf(code, level)
        return self.taps_v[self.leaves[leaf]]

    def tree_error(self, times, nodes):
        return self.tree.evolve(self.start, times, nodes)

    def follower_error(self, select_time, times):
        """The follower gate's error over times after the select, with the tree set select_time before it."""
        state = self.tree.evolve(self.start, [select_time])[:, 0]
        start = np.append(state, self.follower_start)
        start = start + self.select_charge / self.select_capacitance
        return self.select.evolve(start, times, [self.follower])[0]

    def path(self):
        """The new code's path: its tap's node, each level's node and the follower gate."""
        nodes = [self.tap_node[self.leaves[self.new]]]
        nodes += [self.node[level, self.new >> level] for level in range(1, self.levels + 1)]
        return nodes + [self.follower]

    def path_capacitance(self):
        """Capacitance in F along the path with the select on, the tap's counting only what the switches add."""
        tap, *rest = self.path()
        return [self.switch_load[tap]] + [self.select_capacitance[node] for node in rest]

    def elmore(self, tap_ohms):
        """Elmore time constant in s from the tap, taken as a resistor, to the follower gate along the path."""
        ohms = [tap_ohms] + [self.switch.ohms(self.leaf_volts(self.new))] * (self.levels + 1)
        total, upstream = 0.0, 0.0
        for resistor, capacitor in zip(ohms, self.path_capacitance()):
            upstream += resistor
            total += upstream * capacitor
        return total


class SwitchOpen(ValueError):
    """A switch that the square law leaves without conduction at its level."""


def corner_named(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise KeyError(f"corner {name} is not among the limits' corners")


def leaves_of(side, taps):
    """Tree leaf t of comparator A is V(t); of comparator B, V(32 - t)."""
    last = taps - 1
    return list(range(last)) if side == "A" else [last - leaf for leaf in range(last)]


class Setting:
    """What every tree step of one run shares: the plan's taps, the inputs and the kit."""

    def __init__(self, inputs, kit, plan):
        self.inputs = inputs
        self.kit = kit
        self.lsb = plan["lsb_v"]
        self.period = plan["period_s"]
        self.units = plan["units"]
        self.dac_units = list(plan["dac_units"])
        self.taps_v = list(plan["dac_v"])
        self.unit_ohms = plan["unit_ohms"]
        self.levels = inputs["tree_levels"]
        if len(self.dac_units) != (1 << self.levels) + 1 or len(self.taps_v) != len(self.dac_units):
            raise ValueError(f"{self.levels} tree levels need {(1 << self.levels) + 1} DAC taps, "
                             f"the plan gives {len(self.dac_units)}")
        self.limit = inputs["settle_lsb"] * self.lsb
        self.step_codes = inputs["step_codes"]
        self.steps = [(side, old, new) for side in ("A", "B")
                      for old, new in (self.step_codes, self.step_codes[::-1])]
        self.leaves = {side: leaves_of(side, len(self.taps_v)) for side in ("A", "B")}
        self.trees_on_tap = {tap: 0 for tap in range(len(self.taps_v))}
        for side in ("A", "B"):
            for tap in self.leaves[side]:
                self.trees_on_tap[tap] += inputs["trees_per_comparator"]
        self.node_wire = inputs["wire_f_per_um"] * inputs["tap_pitch_um"]
        self.select_wire = inputs["wire_f_per_um"] * inputs["select_wire_um"]
        self.string_f = inputs["unit_body_f"] + inputs["string_grounded_f"] / (self.units - 1)
        self.window = inputs["reset_s"] + inputs["first_crossing_s"]
        self.latencies = range(1, inputs["max_latency_periods"] + 1)

    def follower_f(self, corner):
        """The follower gate's capacitance as the select sees it, and unshared.

        The follower's source follows its gate with the measured gain, so
        only the overlap to its drain and the rest of its gate times one
        minus the gain load the select.
        """
        follower = self.inputs["follower"]
        model = self.kit.mos(follower["device"], follower["width_um"], follower["length_um"], corner)
        drain = model.overlap_capacitance(follower["width_um"])
        gate = model.gate_capacitance(follower["width_um"], follower["length_um"])
        return drain + (1 - follower["gain"]) * (gate - drain), gate

    def step(self, corner, switch, side, old, new):
        source = ("string", self.unit_ohms[corner.name], self.string_f, self.dac_units, self.units)
        return TreeStep(source, switch, self.levels, self.taps_v, self.leaves[side], self.trees_on_tap,
                        self.node_wire, self.select_wire, self.follower_f(corner)[0], old, new)


def string_table(setting, corners):
    """The string's unit, current, largest tap resistance and capacitance to ground at every corner."""
    table = Table("Reference string and its DAC taps, computed from the kit",
                  ["corner", "unit (ohm)", "string current (uA)", "V32's source (kOhm)",
                   "V32 into 10 fF (ns)", "string to ground (pF)"],
                  ["{}", "{:.1f}", "{:.1f}", "{:.2f}", "{:.3f}", "{:.2f}"])
    currents = {}
    for corner in corners:
        ohms = setting.unit_ohms[corner.name]
        currents[corner.name] = corner.vdd / (setting.units * ohms)
        largest = max(tap_resistance(ohms, node, setting.units) for node in setting.dac_units)
        table.add(corner.name, ohms, currents[corner.name] * 1e6, largest / 1e3, largest * 10e-15 * 1e9,
                  setting.string_f * (setting.units - 1) * 1e12)
    return table, currents


def derating_table(setting, corners):
    """The ratio of the review's measured switch resistance to the square law at the same levels, the largest."""
    measured = setting.inputs["measured_switch"]
    corner = corner_named(corners, measured["corner"])
    device = [[measured["device"], measured["width_um"], measured["length_um"]]]
    switch = Switch(setting.kit, corner, device, setting.inputs["diffusion_um"], 1.0)
    table = Table(f"Switch on-resistance: square law from the kit against {measured['finding']}'s measured "
                  f"{measured['device'].split('__')[-1]} {measured['width_um']:g} by {measured['length_um']:g} um "
                  f"at {corner.name}", ["level (V)", "measured (kOhm)", "square law (kOhm)", "ratio"],
                  ["{:.2f}", "{:.2f}", "{:.2f}", "{:.2f}"])
    ratios = []
    for volts, ohms in zip(measured["levels_v"], measured["ohms"], strict=True):
        computed = switch.square_law_ohms(volts)
        ratios.append(ohms / computed)
        table.add(volts, ohms / 1e3, computed / 1e3, ratios[-1])
    return table, max(ratios)


def review_check(setting, corners, derating):
    """This model on the review's R39 case: ideal taps behind one resistance, both ways of the step."""
    review = setting.inputs["r39"]
    corner = corner_named(corners, review["corner"])
    switch = Switch(setting.kit, corner, review["devices"], setting.inputs["diffusion_um"], derating)
    vctrl = review["vctrl_v"]
    middle = 1 << (setting.levels - 1)
    ideal = [vctrl + (tap - middle) * setting.lsb for tap in range(len(setting.taps_v))]
    leaves = setting.leaves["A"]
    late, at_select, at_follower = 0.0, 0.0, 0.0
    preset = review["preset_s"]
    for old, new in (setting.step_codes, setting.step_codes[::-1]):
        step = TreeStep(("taps", review["tap_ohms"]), switch, setting.levels, ideal, leaves,
                        {tap: 1 for tap in leaves}, setting.node_wire, setting.select_wire,
                        setting.follower_f(corner)[0], old, new)
        late = max(late, max(step.select.time_constants()))
        at_select = max(at_select, abs(step.tree_error([preset], [step.root])[0, 0]) / setting.lsb)
        at_follower = max(at_follower, abs(step.follower_error(preset, [review["follow_s"]])[0]) / setting.lsb)
    table = Table(f"Model check against R39, measured by the review: {review['tap_ohms'] / 1e3:g} kOhm tap, "
                  f"{' and '.join(device.split('__')[-1] for device, _, _ in review['devices'])} switches, "
                  f"{corner.name}, VCTRL {vctrl:.2f} V, codes {setting.step_codes[0]} and "
                  f"{setting.step_codes[1]} both ways", ["figure", "review", "this model"], ["{}", "{}", "{}"])
    low, high = review["late_tau_s"]
    table.add("late time constant (ns)", f"{low * 1e9:.1f} to {high * 1e9:.1f}", f"{late * 1e9:.2f}")
    table.add(f"residue at the select after a {preset * 1e9:g} ns preset (LSB)", f"{review['select_lsb']:.1f}",
              f"{at_select:.1f}")
    table.add(f"residue on the follower {review['follow_s'] * 1e9:g} ns later (LSB)",
              f"{review['follower_lsb']:.1f}", f"{at_follower:.1f}")
    return table


def bench_check(setting, corners):
    """This model's string on the library's tap_settling bench (R44), against the bench's measured rows."""
    bench = setting.inputs["r44"]
    table = Table("Model check against the library's tap_settling bench (R44): a 10 fF tree switched from V1 "
                  "to V32, this model at each corner and the bench's worst", ["corner", "tree at 2 ns (LSB)",
                                                                              "tree at 8 ns (LSB)", "V0 at 2 ns (LSB)"],
                  ["{}", "{:+.3f}", "{:+.3f}", "{:+.3f}"])
    for corner in corners:
        network, tree, quiet = bench_network(bench, setting.unit_ohms[corner.name], setting.string_f,
                                             setting.dac_units, setting.units)
        start = np.zeros(len(network.capacitance))
        start[tree] = setting.taps_v[bench["from_tap"]] - setting.taps_v[bench["to_tap"]]
        values = network.evolve(start, bench["times_s"], [tree, quiet]) / setting.lsb
        table.add(corner.name, values[0, 0], values[0, 1], values[1, 0])
    table.add("bench, measured worst", *bench["measured_lsb"])
    return table


def assess(setting, corners, candidate, derating, charged=True):
    """A candidate's figures at every corner, worst over the steps; None for a corner where a switch is open."""
    devices = candidate["devices"]
    outcome = {"name": candidate["name"], "devices": devices, "per_switch": len(devices), "corners": {},
               "open": None}
    count = len(setting.latencies)
    for corner in corners:
        switch = Switch(setting.kit, corner, devices, setting.inputs["diffusion_um"], derating, charged)
        follower, unshared = setting.follower_f(corner)
        figures = {"tree_s": 0.0, "select_s": 0.0, "floor": 0.0, "crosstalk_s": 0.0, "elmore_s": 0.0,
                   "slowest_s": 0.0, "residue": np.zeros(count), "third": np.zeros(count),
                   "follower_full_f": unshared, "ohms": (switch.ohms(setting.taps_v[0]),
                                                         switch.ohms(setting.taps_v[-1]))}
        try:
            for side, old, new in setting.steps:
                step = setting.step(corner, switch, side, old, new)
                tap = setting.leaves[side][new]
                others = [step.tap_node[other] for other in range(len(setting.taps_v)) if other != tap]
                errors = step.tree_error(TIMES, [step.root] + others)
                figures["tree_s"] = max(figures["tree_s"], settle_time(TIMES, errors[0], setting.limit))
                crosstalk = np.abs(errors[1:]).max(axis=0)
                figures["crosstalk_s"] = max(figures["crosstalk_s"], settle_time(TIMES, crosstalk, setting.limit))
                settled = step.follower_error(TIME_LIMIT, TIMES)
                figures["select_s"] = max(figures["select_s"], settle_time(TIMES, settled, setting.limit))
                floor = abs(step.follower_error(TIME_LIMIT, [setting.window])[0]) / setting.lsb
                figures["floor"] = max(figures["floor"], floor)
                for index, latency in enumerate(setting.latencies):
                    first, third = step.follower_error(latency * setting.period - setting.inputs["reset_s"],
                                                       [setting.window, setting.window + 2 * setting.period])
                    figures["residue"][index] = max(figures["residue"][index], abs(first) / setting.lsb)
                    figures["third"][index] = max(figures["third"][index], abs(third) / setting.lsb)
                source = tap_resistance(setting.unit_ohms[corner.name], setting.dac_units[tap], setting.units)
                figures["elmore_s"] = max(figures["elmore_s"], step.elmore(source))
                figures["slowest_s"] = max(figures["slowest_s"], max(step.select.time_constants()))
                if side == "A" and new == max(setting.step_codes):
                    figures["nodes_f"] = step.path_capacitance()
        except SwitchOpen as error:
            outcome["open"] = f"{corner.name}: {error}"
            return outcome
        outcome["corners"][corner.name] = figures

    worst = {key: max(figures[key] for figures in outcome["corners"].values())
             for key in ("tree_s", "select_s", "floor", "crosstalk_s")}
    outcome.update(worst)
    outcome["worst"] = np.max([figures["residue"] for figures in outcome["corners"].values()], axis=0)
    meeting = [latency for latency, residue in zip(setting.latencies, outcome["worst"])
               if residue <= setting.inputs["settle_lsb"]]
    outcome["latency"] = meeting[0] if meeting else None
    outcome["tree_latency"] = math.ceil((outcome["tree_s"] + setting.inputs["reset_s"]) / setting.period)
    return outcome


def analyse(inputs, kit, corners, results):
    setting = Setting(inputs, kit, results["plan"])
    levels = setting.levels
    period = setting.period
    tables = []

    # the string, the switch model and the two checks against measured figures
    table, string_current = string_table(setting, corners)
    tables.append(table)
    table, derating = derating_table(setting, corners)
    tables.append(table)
    tables.append(review_check(setting, corners, derating))
    tables.append(bench_check(setting, corners))

    # every candidate at every corner
    candidates = [assess(setting, corners, candidate, derating) for candidate in inputs["candidates"]]
    chosen, latency = choose(candidates, inputs["settle_lsb"])
    index = latency - 1
    settles = chosen["latency"] is not None
    shown = inputs["shown_latencies"]
    step = abs(setting.step_codes[1] - setting.step_codes[0])
    table = Table(f"Tree candidates after a {step}-LSB step, worst over the six corners and both comparators: "
                  f"settling to {inputs['settle_lsb']} LSB, and the follower gate's residue at the first crossing "
                  f"with the idle tree set so many periods ahead", ["candidate", "devices per tree",
                  "tree settles (ns)", "select settles (ns)"] + [f"{latency} periods (LSB)" for latency in shown]
                  + ["floor, settled tree (LSB)", "least latency (periods)"],
                  ["{}", "{}", "{:.1f}", "{:.1f}"] + ["{:.3f}"] * (len(shown) + 1) + ["{}"])
    for outcome in candidates:
        count = outcome["per_switch"] * switch_count(levels)
        if outcome["open"]:
            table.add(outcome["name"], count, math.inf, math.inf, *([math.inf] * (len(shown) + 1)),
                      f"none, {outcome['open']}")
            continue
        least = outcome["latency"] or (f"none to {inputs['max_latency_periods']}, tree settled "
                                       f"at {outcome['tree_latency']}")
        table.add(outcome["name"], count, outcome["tree_s"] * 1e9, outcome["select_s"] * 1e9,
                  *[float(outcome["worst"][latency - 1]) for latency in shown], outcome["floor"], least)
    tables.append(table)

    # the chosen tree at every corner, with and without its switching charge
    uncharged = assess(setting, corners, {"name": chosen["name"], "devices": chosen["devices"]}, derating, False)
    table = Table(f"Chosen tree, {chosen['name']}, idle tree set {latency} periods ahead, computed at every "
                  f"corner: the follower gate {'settles' if settles else 'does NOT settle'} to "
                  f"{inputs['settle_lsb']} LSB by the first crossing", ["corner", "switch at V0, V32 (kOhm)", "Elmore (ns)",
                                             "slowest mode (ns)", "tree settles (ns)", "select settles (ns)",
                                             "first crossing (LSB)", "third crossing (LSB)",
                                             "first, no switching charge (LSB)", "other taps settle (ns)"],
                  ["{}", "{}", "{:.3f}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.1f}"])
    for corner in corners:
        figures = chosen["corners"][corner.name]
        low, high = figures["ohms"]
        table.add(corner.name, f"{low / 1e3:.2f}, {high / 1e3:.2f}", figures["elmore_s"] * 1e9,
                  figures["slowest_s"] * 1e9, figures["tree_s"] * 1e9, figures["select_s"] * 1e9,
                  float(figures["residue"][index]), float(figures["third"][index]),
                  float(uncharged["corners"][corner.name]["residue"][index]), figures["crosstalk_s"] * 1e9)
    tables.append(table)

    tap = setting.leaves["A"][max(setting.step_codes)]
    table = Table(f"Capacitance along the chosen tree's path to V{tap} with the select on (fF), computed from "
                  f"the kit", ["corner", "tap, switches only"] + [f"level {level}" for level in range(1, levels)]
                  + ["root", "follower gate", "follower gate unshared"], ["{}"] + ["{:.2f}"] * (levels + 3))
    for corner in corners:
        figures = chosen["corners"][corner.name]
        table.add(corner.name, *(value * 1e15 for value in figures["nodes_f"]), figures["follower_full_f"] * 1e15)
    tables.append(table)

    # code timing
    retime = inputs["retime_periods"] * period
    interval = max(latency, math.ceil(chosen["crosstalk_s"] / period)) * period
    table = Table("Code timing of the chosen tree", ["figure", "value"], ["{}", "{}"])
    table.add("idle tree set ahead of the select", f"{(latency * period - inputs['reset_s']) * 1e9:.2f} ns")
    table.add("select ahead of the first crossing", f"{setting.window * 1e9:.2f} ns")
    table.add("latency from D to OUT", f"{(retime + latency * period) * 1e9:.2f} ns and the code's delay "
                                       f"({inputs['retime_periods']} + {latency} periods)")
    table.add(f"other DAC taps back within {inputs['settle_lsb']} LSB after a change",
              f"{chosen['crosstalk_s'] * 1e9:.1f} ns")
    table.add("shortest time between code changes", f"{interval * 1e9:.2f} ns ({round(interval / period)} periods)")
    tables.append(table)

    per_tree = chosen["per_switch"] * switch_count(levels)
    trees = 2 * inputs["trees_per_comparator"]
    by_corner = chosen["corners"].items()
    results[NAME] = {
        "switch": chosen["name"],
        "switch_kind": "single" if chosen["per_switch"] == 1 else "complementary",
        "switch_devices": [list(device) for device in chosen["devices"]],
        "trees": trees,
        "devices_per_tree": per_tree,
        "devices": {"trees": trees * per_tree, "selects": trees * chosen["per_switch"]},
        "latency_periods": latency,
        "meets_settling": settles,
        "settle_s": {name: figures["tree_s"] for name, figures in by_corner},
        "select_settle_s": {name: figures["select_s"] for name, figures in by_corner},
        "residue_lsb": {name: float(figures["residue"][index]) for name, figures in by_corner},
        "third_residue_lsb": {name: float(figures["third"][index]) for name, figures in by_corner},
        "crosstalk_s": {name: figures["crosstalk_s"] for name, figures in by_corner},
        "change_interval_s": interval,
        "latency_s": retime + latency * period,
        "string_current_a": string_current,
        "supply_current_a": string_current,
        "on_resistance_derating": derating,
    }
    return tables


def switch_count(levels):
    """Switches of one binary tree of levels: 2**levels at the first level, halving up to two."""
    return sum(1 << level for level in range(1, levels + 1))


def choose(candidates, limit_lsb):
    """The candidate and latency that settle the follower gate, least latency first, then fewest devices.

    If none settles within the latencies tried, the candidates whose floor,
    the residue that the select leaves after a settled idle tree, lies within
    limit_lsb of the least floor count as equal, and the one whose idle tree
    settles soonest is taken, at that latency.
    """
    working = [outcome for outcome in candidates if outcome["open"] is None]
    if not working:
        raise ValueError("no tree candidate conducts at every corner")
    settling = [outcome for outcome in working if outcome["latency"] is not None]
    if settling:
        best = min(settling, key=lambda outcome: (outcome["latency"], outcome["per_switch"],
                                                  sum(width for _, width, _ in outcome["devices"])))
        return best, best["latency"]
    least = min(outcome["floor"] for outcome in working)
    near = [outcome for outcome in working if outcome["floor"] <= least + limit_lsb]
    best = min(near, key=lambda outcome: (outcome["tree_latency"], outcome["floor"], outcome["per_switch"]))
    return best, best["tree_latency"]


def string_parts(unit_ohms, unit_f, dac_units, units):
    """The string's node capacitances, its resistors and the index of each kept node.

    Nodes within STRING_MARGIN of the DAC taps are kept one by one, and
    beyond them each kept node carries a lump of units that grows
    outwards by STRING_GROWTH.
    """
    low, high = min(dac_units) - STRING_MARGIN, max(dac_units) + STRING_MARGIN
    kept = set(range(max(low, 1), min(high, units - 1) + 1))
    for start, end, direction in ((low, 0, -1), (high, units, 1)):
        node, lump = start, 1.0
        while (node - end) * direction < 0:
            kept.add(node)
            lump *= STRING_GROWTH
            node += direction * math.ceil(lump)
    kept = sorted(node for node in kept if 0 < node < units)
    bounds = [0] + kept + [units]
    capacitance = [unit_f * (bounds[index + 2] - bounds[index]) / 2 for index in range(len(kept))]
    joins = []
    for index in range(len(bounds) - 1):
        ohms = unit_ohms * (bounds[index + 1] - bounds[index])
        ends = [position for position in (index - 1, index) if 0 <= position < len(kept)]
        joins.append((ends[0], ends[1] if len(ends) > 1 else None, ohms))
    return capacitance, joins, {node: index for index, node in enumerate(kept)}


def bench_network(bench, unit_ohms, unit_f, dac_units, units):
    """The string with the tap_settling bench's tree on one tap: the network, the tree's node and V0's node."""
    capacitance, joins, index_of = string_parts(unit_ohms, unit_f, dac_units, units)
    tree = len(capacitance)
    network = RcNetwork(capacitance + [bench["tree_f"]])
    for first, second, ohms in joins:
        network.join(first, second, ohms)
    network.join(index_of[dac_units[bench["to_tap"]]], tree, bench["switch_ohms"])
    return network, tree, index_of[dac_units[0]]
