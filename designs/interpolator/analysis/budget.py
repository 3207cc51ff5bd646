"""Device, run-time, power and area budgets"""

# Counts the extracted devices of each block of the interpolator against the
# 900 of "Wadtile architecture", section Run time (R25, R26, R37, R42), takes
# the plan's levers in its order and plans the run-time table again from the
# count after each. Then the power and area tables against 1.5 mW and
# 30,000 um2, from the sections where they size a block and from the plan
# where no section does yet.
#
# An extracted MOS device is one finger, dummies included. Resistor and MIM
# devices are counted apart, because the plan's cost per device was measured
# on MOS devices in the ring of 101 inverters.


from analysis.tables import Table

NAME = "budget"
TITLE = "Device, run-time, power and area budgets"

BLOCKS = ("clock_path", "ramp_core", "dac", "comparators", "output")
STAGES = ("as counted", "own dynamic flip-flops", "row-end dummies", "reltol 2e-3", "bypass=1", "6 ns dwells")


class Part:
    """One counted part of a block: its extracted MOS devices in their form, how many never switch, and their source."""

    def __init__(self, block, name, form, devices, static, origin):
        if block not in BLOCKS:
            raise ValueError(f"part {name!r} is in block {block!r}, not one of {', '.join(BLOCKS)}")
        if not isinstance(devices, int) or devices < 0:
            raise ValueError(f"part {name!r} has {devices!r} devices, not a whole number of 0 or more")
        self.block = block
        self.name = name
        self.form = form
        self.devices = devices
        self.static = static
        self.origin = origin


def mirror_devices(mirror, row_ends):
    """A mirror array's devices: its core in a ring of dummies as built, or a dummy at each row end only."""
    rows, columns = mirror["rows"], mirror["columns"]
    if mirror["units"] > rows * columns:
        raise ValueError(f"mirror {mirror['part']!r} holds {mirror['units']} units in a {rows} by {columns} core")
    total = rows * (columns + 2) if row_ends else (rows + 2) * (columns + 2)
    return total * mirror["fingers"], (total - mirror["units"]) * mirror["fingers"]


def count_parts(inputs, results, dynamic, row_ends):
    """Every part at one stage of the levers: flip-flops made dynamic or not, mirrors with row-end dummies or not."""
    cells = inputs["cells"]
    parts = []

    # parts that no section sizes yet, from the plan
    for part in inputs["parts"]:
        devices = part["devices"] * part["fingers"] + part["dummies"]
        static = part["dummies"] + (devices - part["dummies"] if part["static"] else 0)
        form = f"{part['devices']} devices"
        if part["fingers"] != 1:
            form += f" of {part['fingers']} fingers"
        if part["dummies"]:
            form += f" and {part['dummies']} dummies"
        parts.append(Part(part["block"], part["part"], form, devices, static, part["origin"]))

    # kit cells and the library's own dynamic flip-flop
    for part in inputs["cell_parts"]:
        cell = "dynamic" if dynamic and part["replaceable"] else part["cell"]
        parts.append(Part(part["block"], part["part"], f"{part['count']} x {cell}", part["count"] * cells[cell],
                          0, part["origin"]))

    # the two 1:16 mirrors as the library builds them
    for mirror in inputs["mirrors"]:
        devices, dummies = mirror_devices(mirror, row_ends)
        layout = "at the row ends" if row_ends else "in a ring"
        form = f"{devices - dummies} units, {dummies} dummies {layout}"
        parts.append(Part(mirror["block"], mirror["part"], form, devices, dummies, mirror["origin"]))

    # the V2I as its section counts it, its mirror counted above
    v2i = inputs["v2i"]
    counted = results["v2i"]["devices"]
    mirror = counted[v2i["mirror_part"]]
    built = mirror_devices(mirror_named(inputs["mirrors"], v2i["mirror"]), False)[0]
    if mirror != built:
        raise ValueError(f"the v2i section counts its mirror {v2i['mirror_part']!r} as {mirror} devices, "
                         f"the library builds it with {built}")
    for name, devices in counted.items():
        if name == v2i["mirror_part"]:
            continue
        form = "as the section counts it"
        if name == v2i["counter_part"] and dynamic:
            devices -= v2i["counter_flip_flops"] * (cells[v2i["counter_cell"]] - cells["dynamic"])
            form = f"counter as {v2i['counter_flip_flops']} x dynamic"
        parts.append(Part(v2i["block"], f"V2I {name}", form, devices, 0, "v2i section"))

    # the DAC trees and selects as the dac section sizes them
    for name, devices in results["dac"]["devices"].items():
        parts.append(Part("dac", f"DAC {name}", results["dac"]["switch"], devices, devices, "dac section"))
    return parts


def yes_no(value, limit):
    return "yes" if value <= limit else "no"


def mirror_named(mirrors, name):
    for mirror in mirrors:
        if mirror["part"] == name:
            return mirror
    raise KeyError(f"no mirror {name!r} among the budget's mirrors")


def block_counts(parts):
    counts = {block: 0 for block in BLOCKS}
    static = {block: 0 for block in BLOCKS}
    for part in parts:
        counts[part.block] += part.devices
        static[part.block] += part.static
    return counts, static


def run_cost(devices, static, simulated_ns, inputs, reltol, bypass):
    """Core-seconds of one run: each device's transient per simulated ns, with the levers taken, and its start."""
    transient = inputs["seconds_per_device_ns"] * simulated_ns
    if reltol:
        transient *= 1 - inputs["reltol_saving"]
    weight = devices - (inputs["bypass_saving"] * static if bypass else 0.0)
    return weight * transient + devices * inputs["start_seconds_per_device"]


def run_table(inputs, counts, static, reltol, bypass, short_dwells):
    """Core-minutes of every row of the plan's run-time table, and their total."""
    whole = sum(counts.values())
    whole_static = sum(static.values())
    minutes = []
    for row in inputs["runs"]:
        if row["cell"] == "fixed":
            minutes.append(row["plan_core_minutes"])
            continue
        if row["cell"] == "whole":
            devices, quiet = whole, whole_static
        else:
            devices, quiet = counts[row["cell"]], static[row["cell"]]
        simulated = row["simulated_ns"]
        if short_dwells:
            simulated -= row["short_dwells"] * (inputs["dwell_ns"] - inputs["short_dwell_ns"])
        minutes.append(row["runs"] * run_cost(devices, quiet, simulated, inputs, reltol, bypass) / 60)
    return minutes, sum(minutes)


def worst_of(value):
    """The largest value of a figure given for each corner, with its corner, or a single figure alone."""
    if isinstance(value, dict):
        if not value:
            raise ValueError("a figure given for each corner has no corners")
        corner = max(value, key=lambda name: value[name])
        return value[corner], corner
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"a figure {value!r} is neither a number nor a number for each corner")
    return value, ""


def section_figure(results, source):
    """A figure of an earlier section named as section.key, its worst over the corners."""
    section, _, key = source.partition(".")
    if not key:
        raise ValueError(f"a source {source!r} is not 'plan' or section.key")
    return worst_of(results[section][key])


def analyse(inputs, kit, corners, results):
    vdd = results["plan"]["vdd"]
    limit = inputs["device_limit"]
    tables = []

    # device counts at each lever that changes them
    stages = [count_parts(inputs, results, False, False), count_parts(inputs, results, True, False),
              count_parts(inputs, results, True, True)]
    detail = Table("Extracted MOS devices of each part, dummies included, as counted and after the levers that "
                   "change the count", ["block", "part", "from", "as counted", "devices", "after the levers",
                                        "devices after"], ["{}", "{}", "{}", "{}", "{}", "{}", "{}"])
    for first, last in zip(stages[0], stages[-1]):
        detail.add(first.block, first.name, first.origin, first.form, first.devices, last.form, last.devices)
    tables.append(detail)

    counted = [block_counts(parts) for parts in stages]
    blocks = Table(f"Extracted MOS devices of each block after each lever, against {limit} for the whole block",
                   ["block"] + list(STAGES[:3]), ["{}", "{}", "{}", "{}"])
    for block in BLOCKS:
        blocks.add(block, *(counts[block] for counts, _ in counted))
    totals = [sum(counts.values()) for counts, _ in counted]
    blocks.add("whole block", *totals)
    blocks.add(f"within {limit}", *(yes_no(total, limit) for total in totals))
    tables.append(blocks)

    passives = Table("Resistor and MIM devices, counted apart from the MOS devices (the library's extracted cells)",
                     ["block", "part", "kind", "devices", "wiring resistors"], ["{}", "{}", "{}", "{}", "{}"])
    for part in inputs["passives"]:
        if part["block"] not in BLOCKS:
            raise ValueError(f"part {part['part']!r} is in block {part['block']!r}, not one of {', '.join(BLOCKS)}")
        passives.add(part["block"], part["part"], part["kind"], part["devices"], part["wiring_resistors"])
    tables.append(passives)

    # the run-time table again after each lever
    dac = results["dac"]
    dwells_fit = dac["meets_settling"] and dac["change_interval_s"] <= inputs["short_dwell_ns"] * 1e-9
    levers = [(counted[0], False, False, False), (counted[1], False, False, False),
              (counted[2], False, False, False), (counted[2], True, False, False), (counted[2], True, True, False),
              (counted[2], True, True, dwells_fit)]
    columns = [run_table(inputs, counts, static, reltol, bypass, short)
               for (counts, static), reltol, bypass, short in levers]
    runs = Table(f"Run time in core-minutes, planned again from the count after each lever, against "
                 f"{inputs['core_minutes']} ({inputs['seconds_per_device_ns'] * 1e3:g} ms per device per simulated "
                 f"ns and {inputs['start_seconds_per_device'] * 1e3:g} ms per device to start)",
                 ["item", "cell", "runs", "the plan"] + list(STAGES), ["{}", "{}", "{}", "{}"] + ["{:.0f}"] * 6)
    for index, row in enumerate(inputs["runs"]):
        runs.add(row["item"], row["cell"], row["runs"] or "", row["plan_core_minutes"],
                 *(minutes[index] for minutes, _ in columns))
    plan_total = sum(row["plan_core_minutes"] for row in inputs["runs"])
    runs.add("total", "", "", plan_total, *(total for _, total in columns))
    runs.add(f"within {inputs['core_minutes']}", "", "", *(yes_no(total, inputs["core_minutes"])
                                                          for total in [plan_total] + [total for _, total in columns]))
    tables.append(runs)
    if not dwells_fit:
        note = Table("Lever not taken", ["lever", "reason"], ["{}", "{}"])
        note.add("6 ns dwells inside a quadrant",
                 f"the dac section needs {dac['change_interval_s'] * 1e9:.1f} ns between code changes"
                 + ("" if dac["meets_settling"] else " and does not settle to its limit at the first crossing"))
        tables.append(note)

    # power
    power = Table(f"Supply current and power at {vdd} V, worst corner, against {inputs['power_limit_w'] * 1e3:g} mW",
                  ["block", "from", "the plan (uA)", "current (uA)", "power (uW)", "worst corner"],
                  ["{}", "{}", "{:.0f}", "{:.1f}", "{:.0f}", "{}"])
    current_total = 0.0
    for row in inputs["power"]:
        if row["source"] == "plan":
            current, corner = row["plan_current_a"], ""
        else:
            current, corner = section_figure(results, row["source"])
        current_total += current
        power.add(row["block"], row["source"], row["plan_current_a"] * 1e6, current * 1e6, current * vdd * 1e6,
                  corner)
    power_total = current_total * vdd
    power.add("total", "", sum(row["plan_current_a"] for row in inputs["power"]) * 1e6, current_total * 1e6,
              power_total * 1e6, "")
    power.add(f"within {inputs['power_limit_w'] * 1e3:g} mW", "", "", "", yes_no(power_total, inputs["power_limit_w"]),
              "")
    tables.append(power)

    # area
    area = Table(f"Area against {inputs['area_limit_um2']:,.0f} um2", ["block", "from", "the plan (um2)",
                                                                        "area (um2)"],
                 ["{}", "{}", "{:,.0f}", "{:,.0f}"])
    area_total = 0.0
    for row in inputs["area"]:
        if row["source"] in ("plan", "library"):
            value = row["area_um2"]
        else:
            value, _ = section_figure(results, row["source"])
        area_total += value
        area.add(row["block"], row["source"], row["plan_area_um2"], value)
    area.add("total", "", sum(row["plan_area_um2"] for row in inputs["area"]), area_total)
    area.add(f"within {inputs['area_limit_um2']:,.0f} um2", "", "", yes_no(area_total, inputs["area_limit_um2"]))
    tables.append(area)

    final, final_static = counted[-1]
    results[NAME] = {
        "devices_counted": dict(counted[0][0]),
        "devices": dict(final),
        "static_devices": dict(final_static),
        "total_devices_counted": totals[0],
        "total_devices": totals[-1],
        "within_device_limit": totals[-1] <= limit,
        "passive_devices": {kind: sum(part["devices"] for part in inputs["passives"] if part["kind"] == kind)
                            for kind in sorted({part["kind"] for part in inputs["passives"]})},
        "core_minutes": {stage: total for stage, (_, total) in zip(STAGES, columns)},
        "within_core_minutes": columns[-1][1] <= inputs["core_minutes"],
        "short_dwells_taken": dwells_fit,
        "current_a": current_total,
        "power_w": power_total,
        "within_power": power_total <= inputs["power_limit_w"],
        "area_um2": area_total,
        "within_area": area_total <= inputs["area_limit_um2"],
    }
    return tables
