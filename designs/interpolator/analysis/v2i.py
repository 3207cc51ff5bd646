"""Switched-capacitor V2I: slice charge, current, loop, ripple and counter"""

import math

import numpy as np

from analysis import devices, netlists
from analysis.tables import Table

NAME = "v2i"
TITLE = "Switched-capacitor V2I"
THERMAL_VOLTAGE_PER_K = 8.617e-5
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def channel_charge(kit, corner, switch, level):
    """Channel charge of one nfet switch with its gate at VDD and its channel at level, in coulombs."""
    model = kit.mos(NFET, switch["w"], switch["l"], corner)
    overdrive = max(corner.vdd - level - model.threshold(corner.temp, level), 0.0)
    return model.cox_f_per_um2 * model.width(switch["w"]) * 1e6 * switch["l"] * overdrive


def charge_per_slice(inputs, kit, corner, vbias, drawn, wired):
    """Charge that one slice draws from VFB in a period, its capacitances and its added charge.

    The loop holds the plate, after its charge switch has opened, at the level
    that a reference plate behind the same switch holds from VBIAS. The
    charge switch leaves the same electrons on both, so the plate's level is
    that electron charge below VBIAS and the charge drawn from VFB is the
    plate's capacitance times VBIAS. Each switch with a side on the plate adds
    its overlap, and where the netlist is extracted its junction. The empty
    switch opens with the plate at 0 V and leaves half its channel's
    electrons there, which VFB makes up in the next charge.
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
            levels = np.linspace(0.0, vbias, 17)
            charge = np.trapezoid([model.junction_capacitance(area, perimeter, level) for level in levels], levels)
            junction += charge / vbias
    parts["switch overlaps"] = overlap
    parts["switch junctions"] = junction
    parts["wiring"] = inputs["slice_wiring_f"] if wired else 0.0
    capacitance = sum(parts.values())
    added = sum(0.5 * channel_charge(kit, corner, switches[name], 0.0) for name in inputs["opening_at_zero"])
    return capacitance * vbias + added, parts, added, capacitance


def slice_f_of(inputs, kit, corner, plan):
    """The schematic capacitance of one slice's plate at a corner."""
    drawn = plan["unit_f"][corner.name]
    return charge_per_slice(inputs, kit, corner, plan["vbias_v"], drawn, False)[3]


def loop_modes(loop):
    """Eigenvalues of the loop's step from one 8 ns window to the next, and the slowest mode's time constant.

    The state is the branch current, VFB's level at the end of a charge and
    SAMPLE. The amplifier moves the current by gain times SAMPLE's error in a
    window; VFB keeps the share memory / (memory + slice) of its last level
    when the next empty slice joins it; SAMPLE keeps the share sample /
    (sample + slice) when the next plate is passed to it.
    """
    gain, memory, step, hold = loop["gain"], loop["memory"], loop["step"], loop["hold"]
    matrix = np.zeros((3, 3))
    matrix[0] = [1.0, 0.0, -gain]
    matrix[1] = [step, memory, -step * gain]
    matrix[2] = (1 - hold) * matrix[1] + np.array([0.0, 0.0, hold])
    values = np.linalg.eigvals(matrix)
    largest = float(max(abs(values)))
    if largest >= 1:
        return values, math.inf
    return values, -loop["window_s"] / math.log(largest)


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
    counted = netlists.parts(inputs["subcircuit"], found, inputs["parts"])
    count = Table("MOS devices of the V2I schematic, from its netlist", ["part", "devices"], ["{}", "{}"])
    for part, number in counted.items():
        count.add(part, number)
    count.add("total", sum(counted.values()))
    tables.append(count)

    # slice charge and the currents that follow
    expected = {}
    slice_f = {}
    charge = Table(f"Charge of one CBIAS slice per period with its plate held at VBIAS = {vbias:.4f} V, extracted case "
                   "with the bank's wiring", ["corner", "MIM unit (fF)", "overlaps (fF)", "junctions (fF)",
                                              "wiring (fF)", "added (fC)", "over the MIM unit (%)"],
                   ["{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.2f}", "{:+.3f}", "{:+.2f}"])
    currents = Table("Mirrored ramp current that the v2i bench compares with, M x f x the charge of eight "
                     "slices", ["corner", "drawn (uA)", "schematic (uA)", "extracted (uA)",
                                "schematic over drawn", "extracted over drawn"],
                     ["{}", "{:.3f}", "{:.3f}", "{:.3f}", "{:.4f}", "{:.4f}"])
    for corner in corners:
        drawn = plan["unit_f"][corner.name] * plan["slices"] / slices
        schematic, _, _, schematic_f = charge_per_slice(inputs, kit, corner, vbias, drawn, False)
        extracted, parts, added, _ = charge_per_slice(inputs, kit, corner, vbias, drawn, True)
        slice_f[corner.name] = schematic_f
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

    # operating point: the unit's gate at the expected branch current, by the kit's model
    unit = inputs["unit"]
    amplifier = inputs["amplifier"]
    operating = {}
    gate_v, unit_gm = {}, {}
    for corner in corners:
        branch = expected[corner.name]["schematic_ua"] * 1e-6 / m
        source_gate, gm = devices.source_gate(corner, PFET, unit["w"], unit["l"], 1, branch, inputs["vfb_mean_v"],
                                               kit_root=kit.root)
        gate_v[corner.name] = corner.vdd - source_gate
        unit_gm[corner.name] = gm
        # VFB and slice 0 at the bench's start, 1 ns into window 0's charge
        joined = inputs["vfb_capacitance_f"] + slice_f_of(inputs, kit, corner, plan)
        vfb = vbias - branch * inputs["charge_left_s"] / joined
        operating[corner.name] = {"gate": gate_v[corner.name], "hold": vbias, "vfb": vfb}

    # loop: the amplifier integrates into the mirror's gate, window by window
    window = inputs["window_s"]
    memory_f = inputs["vfb_capacitance_f"]
    sample_f = inputs["sample_capacitance_f"]
    loop_table = Table("V2I loop, small signal, from one 8 ns window to the next: the amplifier integrates into the "
                       "1:16 mirror's gate, VFB and SAMPLE share charge with each new plate",
                       ["corner", "gate (V)", "unit gm (uS)", "gate C (pF)", "tail (uA)", "amplifier gm (uS)",
                        "gain per window", "VFB keeps", "SAMPLE keeps", "slowest mode (ns)"],
                       ["{}", "{:.4f}", "{:.1f}", "{:.2f}", "{:.2f}", "{:.1f}", "{:.3f}", "{:.2f}", "{:.2f}",
                        "{:.0f}"])
    time_constant, settling, modes = {}, {}, {}
    for corner in corners:
        branch = expected[corner.name]["schematic_ua"] * 1e-6 / m
        model = kit.mos(PFET, unit["w"], unit["l"], corner)
        gate_capacitance = unit["units"] * model.gate_capacitance(unit["w"], unit["l"])
        tail = branch * amplifier["tail_fraction"]
        thermal = THERMAL_VOLTAGE_PER_K * (corner.temp + 273.15)
        amplifier_gm = tail / 2 / (amplifier["slope_factor"] * thermal)
        plate = slice_f[corner.name]
        loop = {
            "gain": amplifier_gm * window / gate_capacitance * unit_gm[corner.name] * window / (memory_f + plate),
            "memory": memory_f / (memory_f + plate),
            "step": 1.0,
            "hold": sample_f / (sample_f + plate),
            "window_s": window,
        }
        values, tau = loop_modes(loop)
        modes[corner.name] = values
        time_constant[corner.name] = tau
        settling[corner.name] = tau * math.log(inputs["start_error"] / inputs["settle_band"])
        loop_table.add(corner.name, gate_v[corner.name], unit_gm[corner.name] * 1e6, gate_capacitance * 1e12,
                       tail * 1e6, amplifier_gm * 1e6, loop["gain"], loop["memory"], loop["hold"], tau * 1e9)
    tables.append(loop_table)

    # ripple: the amplifier sees a step each window when the next plate is passed
    ripple = Table("125 MHz ripple of the ramp current from a step of SAMPLE in each window, as a fraction of the "
                   "current", ["corner", "step (mV)", "gate ripple (uV)", "ramp current ripple (%)"],
                   ["{}", "{:.2f}", "{:.2f}", "{:.4f}"])
    ripple_fraction = {}
    omega = 2 * math.pi * frequency * slices
    for corner in corners:
        branch = expected[corner.name]["schematic_ua"] * 1e-6 / m
        model = kit.mos(PFET, unit["w"], unit["l"], corner)
        gate_capacitance = unit["units"] * model.gate_capacitance(unit["w"], unit["l"])
        thermal = THERMAL_VOLTAGE_PER_K * (corner.temp + 273.15)
        amplifier_gm = branch * amplifier["tail_fraction"] / 2 / (amplifier["slope_factor"] * thermal)
        step = inputs["sample_step_v"]
        gate_ripple = amplifier_gm * 2 / math.pi * step / (omega * gate_capacitance)
        fraction = unit_gm[corner.name] * gate_ripple / branch
        ripple_fraction[corner.name] = fraction
        ripple.add(corner.name, step * 1e3, gate_ripple * 1e6, 100 * fraction)
    tables.append(ripple)

    # counter: each net group switched at its rate
    counter = Table("Supply current of the divide-by-32, its decoder and clock buffer, C x VDD x f of each net group",
                    ["net group", "switched capacitance (fF)", "rate (MHz)", "current (uA)"],
                    ["{}", "{:.0f}", "{:.1f}", "{:.2f}"])
    vdd = plan["vdd"]
    logic = 0.0
    for group in inputs["counter_nets"]:
        current = group["capacitance_f"] * vdd * group["rate_hz"]
        logic += current
        counter.add(group["group"], group["capacitance_f"] * 1e15, group["rate_hz"] / 1e6, current * 1e6)
    counter.add("total", sum(group["capacitance_f"] for group in inputs["counter_nets"]) * 1e15, "", logic * 1e6)
    tables.append(counter)

    # supply current apart from the counter and the ramp current
    worst = max(corners, key=lambda corner: expected[corner.name]["schematic_ua"])
    branch = expected[worst.name]["schematic_ua"] * 1e-6 / m
    bias = branch * sum(amplifier["bias_fractions"].values())
    power = Table(f"V2I supply current at {worst.name}, the corner of the largest current, ramp current apart",
                  ["part", "current (uA)"], ["{}", "{:.2f}"])
    power.add("V2I branch", branch * 1e6)
    for part, fraction in amplifier["bias_fractions"].items():
        power.add(f"amplifier {part}", branch * fraction * 1e6)
    power.add("counter, decoder and clock buffer, on their own supply", logic * 1e6)
    power.add("total", (branch + bias + logic) * 1e6)
    tables.append(power)
    area = sum(inputs["area_um2"].values())

    results[NAME] = {
        "devices": counted,
        "expected": expected,
        "supply_current_a": branch + bias,
        "counter_supply_current_a": logic,
        "area_um2": area,
        "settling_s": settling,
        "loop_time_constant_s": time_constant,
        "loop_modes": modes,
        "ripple_fraction": ripple_fraction,
        "gate_v": gate_v,
        "ic": operating,
    }
    return tables
