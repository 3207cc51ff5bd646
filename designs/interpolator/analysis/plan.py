"""Starting point of the sizing: string, taps, ratio and slope"""

import numpy as np

from analysis.tables import Table

NAME = "plan"
TITLE = "String, taps and ramp rate"
RESISTOR = "sky130_fd_pr__res_high_po"


def analyse(inputs, kit, corners, results):
    vdd = inputs["vdd"]
    units = inputs["units"]
    taps = inputs["taps"]
    period = inputs["period_s"]
    frequency = inputs["clock_hz"] / inputs["divide"]
    dac_taps = inputs["dac_taps"]

    # taps as fractions of VDD, DAC taps centred on VCTRL
    vbias = vdd * taps["vbias"] / units
    vctrl = vdd * taps["vctrl"] / units
    middle = dac_taps // 2
    dac_units = [taps["vctrl"] - middle + index for index in range(dac_taps)]
    dac_v = [vdd * unit / units for unit in dac_units]
    lsb_v = vdd / units
    if dac_units[0] <= 0 or dac_units[-1] >= units:
        raise ValueError(f"DAC taps {dac_units[0]} to {dac_units[-1]} fall outside the string of {units} units")

    # string unit, current and the worst DAC tap's source resistance
    unit_ohms = {}
    string_current = {}
    tap_resistance = {}
    for corner in corners:
        ohms = kit.resistor(RESISTOR, inputs["unit_width_um"], inputs["unit_length_um"], corner)
        unit_ohms[corner.name] = ohms
        string_current[corner.name] = corner.vdd / (units * ohms)
        tap_resistance[corner.name] = max(ohms * unit * (units - unit) / units for unit in dac_units)

    # drawn capacitors, ratio and slope
    unit_f = {corner.name: kit.mim(corner).capacitance(inputs["mim_width_um"], inputs["mim_length_um"])
              for corner in corners}
    c_f = {name: inputs["ramp_units"] * value for name, value in unit_f.items()}
    cbias_f = {name: inputs["slices"] * inputs["slice_units"] * value for name, value in unit_f.items()}
    m = inputs["m"]
    branch = {name: vbias * frequency * cbias_f[name] for name in unit_f}
    ramp = {name: m * value for name, value in branch.items()}
    slope = {name: ramp[name] / c_f[name] for name in unit_f}
    swing = {name: value * period / 2 for name, value in slope.items()}

    string = Table("Reference string at each corner, from the kit's res_high_po model",
                   ["corner", "unit (ohm)", "string current (uA)", "worst DAC tap (kohm)"],
                   ["{}", "{:.2f}", "{:.2f}", "{:.2f}"])
    for corner in corners:
        string.add(corner.name, unit_ohms[corner.name], string_current[corner.name] * 1e6,
                   tap_resistance[corner.name] / 1e3)

    levels = Table("Taps of the reference string at 1.8 V", ["tap", "node", "voltage (V)"],
                   ["{}", "{}", "{:.4f}"])
    levels.add("VBIAS", taps["vbias"], vbias)
    levels.add("VCTRL, DAC tap 16", taps["vctrl"], vctrl)
    levels.add("mid-supply", taps["mid"], vdd * taps["mid"] / units)
    levels.add("V(0)", dac_units[0], dac_v[0])
    levels.add("V(32)", dac_units[-1], dac_v[-1])

    rate = Table(f"Ramp rate from the drawn units, M = {m}, f = {frequency / 1e6:.3f} MHz, parasitics left out",
                 ["corner", "MIM unit (fF)", "CBIAS (fF)", "C (fF)", "V2I branch (uA)", "ramp current (uA)",
                  "slope (V/ns)", "swing (mV)"],
                 ["{}", "{:.2f}", "{:.1f}", "{:.1f}", "{:.3f}", "{:.2f}", "{:.4f}", "{:.1f}"])
    for corner in corners:
        name = corner.name
        rate.add(name, unit_f[name] * 1e15, cbias_f[name] * 1e15, c_f[name] * 1e15, branch[name] * 1e6,
                 ramp[name] * 1e6, slope[name] / 1e9, swing[name] * 1e3)

    results[NAME] = {
        "vdd": vdd,
        "lsb_v": lsb_v,
        "lsb_s": period / inputs["codes"],
        "period_s": period,
        "frequency_hz": frequency,
        "units": units,
        "vbias_unit": taps["vbias"],
        "vctrl_unit": taps["vctrl"],
        "mid_unit": taps["mid"],
        "dac_units": dac_units,
        "vbias_v": vbias,
        "vctrl_v": vctrl,
        "dac_v": dac_v,
        "slope_v_per_s": float(np.mean(list(slope.values()))),
        "swing_v": inputs["swing_v"],
        "m": m,
        "slices": inputs["slices"],
        "unit_f": unit_f,
        "c_f": c_f,
        "cbias_f": cbias_f,
        "branch_current_a": branch,
        "ramp_current_a": ramp,
        "unit_ohms": unit_ohms,
        "string_current_a": string_current,
        "tap_resistance_ohms": tap_resistance,
    }
    return [levels, string, rate]
