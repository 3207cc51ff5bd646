"""Switched-capacitor V2I: slice charge, current, loop and ripple"""

import math

import numpy as np

from analysis import netlists
from analysis.tables import Table

NAME = "v2i"
TITLE = "Switched-capacitor V2I"
THERMAL_VOLTAGE_PER_K = 8.617e-5
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"


def channel_charge(kit, corner, switch, level):
    """Channel charge of one nfet switch with its gate at VDD and its channel at level, in coulombs."""
    model = kit.mos(NFET, switch["w"], switch["l"], corner)
    overdrive = max(corner.vdd - level - model.threshold(corner.temp, level), 0.0)
    return model.cox_f_per_um2 * model.width(switch["w"]) * 1e6 * switch["l"] * overdrive


def charge_per_slice(inputs, kit, corner, vopen, drawn, wired):
    """Charge that one slice draws from VFB in a period, its capacitances and its added charge.

    The loop holds at vopen the level that the tracking copy of a plate
    reaches after its charge switch opens, so the plate ends each charge
    phase at that level, and the charge switch's own channel charge is
    already in it. Only the plate and the plate sides of the charge and empty
    switches are charged and emptied: each side adds its overlap, and where
    the netlist is extracted its junction. Two switches leave electrons that
    the plate takes to VSS and that VFB must make up: the empty switch, which
    opens with the plate at 0 V, and the select switch on VFB's side, which
    opens at vopen and leaves half of its channel on the node that later
    shares with the plate.
    """
    switches = inputs["switches"]
    parts = {"MIM unit": drawn}
    overlap = 0.0
    junction = 0.0
    for name in inputs["plate_switches"]:
        switch = switches[name]
        model = kit.mos(NFET, switch["w"], switch["l"], corner)
        overlap += model.overlap_capacitance(switch["w"])
        if wired:
            area = switch["w"] * inputs["diffusion_um"]
            perimeter = 2 * inputs["diffusion_um"] + switch["w"]
            levels = np.linspace(0.0, vopen, 17)
            charge = np.trapezoid([model.junction_capacitance(area, perimeter, level) for level in levels], levels)
            junction += charge / vopen
    parts["switch overlaps"] = overlap
    parts["switch junctions"] = junction
    parts["wiring"] = inputs["slice_wiring_f"] if wired else 0.0
    capacitance = sum(parts.values())

    # electrons that opening switches leave for the plate to take to VSS
    added = 0.0
    for name in inputs["opening_at_zero"]:
        added += 0.5 * channel_charge(kit, corner, switches[name], 0.0)
    for name in inputs["opening_at_level"]:
        added += 0.5 * channel_charge(kit, corner, switches[name], vopen)
    return capacitance * vopen + added, parts, added


def unit_operating_point(kit, corner, unit, current):
    """Source-gate voltage and transconductance of one 1:16 unit at current, square law."""
    model = kit.mos(PFET, unit["w"], unit["l"], corner)
    beta = model.beta(unit["w"], unit["l"], corner.temp)
    overdrive = math.sqrt(2 * current / beta)
    return model.threshold(corner.temp) + overdrive, 2 * current / overdrive, model


def analyse(inputs, kit, corners, results):
    plan = results["plan"]
    vbias = plan["vbias_v"]
    m = plan["m"]
    slices = plan["slices"]
    frequency = plan["frequency_hz"]
    tables = []

    # devices of each part, and the slice switches' sizes
    found = netlists.subcircuits(inputs["netlists"])
    inputs = dict(inputs, switches={role: netlists.size(inputs["switch_cell"], instance, found)
                                    for role, instance in inputs["switches"].items()})
    devices = netlists.parts(inputs["subcircuit"], found, inputs["parts"])
    count = Table("MOS devices of the V2I schematic, from its netlist", ["part", "devices"], ["{}", "{}"])
    for part, number in devices.items():
        count.add(part, number)
    count.add("total", sum(devices.values()))
    tables.append(count)

    # slice charge and the currents that follow
    expected = {}
    charge = Table(f"Charge of one CBIAS slice per period at VFB = VBIAS = {vbias:.4f} V, extracted case "
                   "with the bank's wiring", ["corner", "MIM unit (fF)", "overlaps (fF)", "junctions (fF)",
                                              "wiring (fF)", "added (fC)", "over the MIM unit (%)"],
                   ["{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.2f}", "{:+.3f}", "{:+.2f}"])
    currents = Table("Mirrored ramp current that the v2i bench compares with, M x f x the charge of eight "
                     "slices", ["corner", "drawn (uA)", "schematic (uA)", "extracted (uA)",
                                "schematic over drawn", "extracted over drawn"],
                     ["{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.4f}", "{:.4f}"])
    for corner in corners:
        drawn = plan["unit_f"][corner.name] * plan["slices"] / slices
        schematic, _, _ = charge_per_slice(inputs, kit, corner, vbias, drawn, False)
        extracted, parts, added = charge_per_slice(inputs, kit, corner, vbias, drawn, True)
        drawn_current = m * frequency * slices * drawn * vbias
        row = {
            "drawn_ua": drawn_current * 1e6,
            "schematic_ua": m * frequency * slices * schematic * 1e6,
            "extracted_ua": m * frequency * slices * extracted * 1e6,
        }
        expected[corner.name] = row
        charge.add(corner.name, *(value * 1e15 for value in parts.values()), added * 1e15,
                   100 * (extracted / (drawn * vbias) - 1))
        currents.add(corner.name, row["drawn_ua"], row["schematic_ua"], row["extracted_ua"],
                     row["schematic_ua"] / row["drawn_ua"], row["extracted_ua"] / row["drawn_ua"])
    tables += [charge, currents]

    # loop: the amplifier integrates into the mirror's gate
    unit = inputs["unit"]
    amplifier = inputs["amplifier"]
    loop = Table("V2I loop, small signal: the amplifier integrates into the 1:16 mirror's gate, and the held VFB "
                 "closes the loop", ["corner", "gate (V)", "unit gm (uS)", "gate C (pF)", "tail (uA)",
                                     "amplifier gm (uS)", "R of slices (kohm)", "VFB pole (ns)", "crossover (Mrad/s)",
                                     "phase margin (deg)", "slew to gate (ns)", "settling to 0.1 % (ns)"],
                 ["{}", "{:.3f}", "{:.1f}", "{:.2f}", "{:.2f}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.1f}", "{:.0f}",
                  "{:.0f}", "{:.0f}"])
    settling = {}
    time_constant = {}
    operating = {}
    gate_v = {}
    for corner in corners:
        branch = expected[corner.name]["schematic_ua"] * 1e-6 / m
        source_gate, unit_gm, model = unit_operating_point(kit, corner, unit, branch)
        gate = corner.vdd - source_gate
        gate_v[corner.name] = gate
        gate_capacitance = (unit["units"] * model.gate_capacitance(unit["w"], unit["l"])
                            + model.gate_capacitance(amplifier["tail_w"], unit["l"]))
        tail = branch * amplifier["tail_w"] / unit["w"]
        thermal = THERMAL_VOLTAGE_PER_K * (corner.temp + 273.15)
        amplifier_gm = tail / 2 / (amplifier["slope_factor"] * thermal)
        resistance = vbias / branch
        reservoir = kit.mos(NFET, inputs["reservoir"]["w"], inputs["reservoir"]["l"], corner)
        pole = resistance * (reservoir.gate_capacitance(inputs["reservoir"]["w"], inputs["reservoir"]["l"])
                             + inputs["vfb_parasitic_f"])
        crossover = amplifier_gm * unit_gm * resistance / gate_capacitance
        margin = 90 - math.degrees(math.atan(crossover * pole)) - math.degrees(crossover * inputs["hold_delay_s"])
        slew = gate_capacitance * (corner.vdd - gate) / inputs["kick_current_a"]
        settle = slew + math.log(1000) / crossover
        settling[corner.name] = settle + inputs["power_up_s"]
        time_constant[corner.name] = 1 / crossover
        operating[corner.name] = {"gate": gate, "sample": vbias, "tracked": vbias, "vfb": vbias}
        loop.add(corner.name, gate, unit_gm * 1e6, gate_capacitance * 1e12, tail * 1e6, amplifier_gm * 1e6,
                 resistance / 1e3, pole * 1e9, crossover / 1e6, margin, slew * 1e9, settling[corner.name] * 1e9)
    tables.append(loop)

    # ripple: the held VFB steps once in each 8 ns when the hold passes it on
    ripple = Table("125 MHz ripple of the ramp current from the step of the held VFB, as a fraction of the "
                   "current", ["corner", "step (mV)", "gate ripple (uV)", "ramp current ripple (%)"],
                   ["{}", "{:.2f}", "{:.2f}", "{:.4f}"])
    ripple_fraction = {}
    omega = 2 * math.pi * frequency * slices
    for corner in corners:
        branch = expected[corner.name]["schematic_ua"] * 1e-6 / m
        source_gate, unit_gm, model = unit_operating_point(kit, corner, unit, branch)
        gate_capacitance = unit["units"] * model.gate_capacitance(unit["w"], unit["l"])
        tail = branch * amplifier["tail_w"] / unit["w"]
        thermal = THERMAL_VOLTAGE_PER_K * (corner.temp + 273.15)
        amplifier_gm = tail / 2 / (amplifier["slope_factor"] * thermal)
        step = inputs["hold_step_v"]
        fundamental = 2 / math.pi * step * math.sin(math.pi * inputs["pass_fraction"])
        gate_ripple = amplifier_gm * fundamental / (omega * gate_capacitance)
        fraction = unit_gm * gate_ripple / branch
        ripple_fraction[corner.name] = fraction
        ripple.add(corner.name, step * 1e3, gate_ripple * 1e6, 100 * fraction)
    tables.append(ripple)

    # supply current and area
    worst = max(corners, key=lambda corner: expected[corner.name]["schematic_ua"])
    branch = expected[worst.name]["schematic_ua"] * 1e-6 / m
    tail = branch * amplifier["tail_w"] / unit["w"]
    logic = inputs["switched_capacitance_f"] * worst.vdd * inputs["clock_hz"]
    power = Table(f"V2I supply current at {worst.name}, the corner of the largest current, ramp current apart",
                  ["part", "current (uA)"], ["{}", "{:.2f}"])
    power.add("V2I branch", branch * 1e6)
    power.add("amplifier tail", tail * 1e6)
    power.add("counter, decoder and switch drivers, C x VDD x f", logic * 1e6)
    power.add("total", (branch + tail + logic) * 1e6)
    tables.append(power)
    area = sum(inputs["area_um2"].values())

    results[NAME] = {
        "devices": devices,
        "expected": expected,
        "supply_current_a": branch + tail,
        "counter_supply_current_a": logic,
        "area_um2": area,
        "settling_s": settling,
        "loop_time_constant_s": time_constant,
        "ripple_fraction": ripple_fraction,
        "gate_v": gate_v,
        "ic": operating,
    }
    return tables
