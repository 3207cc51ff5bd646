"""Tap errors of a uniform and a mixed string."""

import os
import re
import subprocess
import sys
from pathlib import Path

# Study for design review R45 and the library guide, section "Reference
# string". Both strings are plain kit resistors from VSS to VDD, without
# extraction. The uniform one is 576 units of 5.73 um by 0.51 um. The mixed
# one is the plan's: 288 units of 2.85 um by 0.65 um up to the mid-supply
# tap, then 36 units 2.85 um wide whose sum equals 288 units at 30 C. Each
# deck runs in batch mode on one thread. Run it from the project's root:
#
#     python3 benches/review/string_units.py [FOLDER]

UNITS = 576
VDD = 1.8
LSB = VDD / UNITS
DAC = range(223, 256)
MID = 288
CORNERS = {
    "tt_hot": ("tt", "nom", "nom", 125),
    "tt_cold": ("tt", "nom", "nom", -40),
    "ss_hot": ("ss", "high", "high", 125),
    "ss_cold": ("ss", "high", "high", -40),
    "ff_hot": ("ff", "low", "low", 125),
    "ff_cold": ("ff", "low", "low", -40),
}


def res_high_po_ohms(width, length):
    """The kit model's resistance at tt and 30 C: head 345.8312 ohm um / (weff + 0.1558), body 325 ohm/sq."""
    weff = width - 0.001
    return 345.8312 / (weff + 0.1558) + 325.0 * (length + 0.247) / weff


def long_unit_length(count):
    """The length of count units 2.85 um wide whose sum equals 288 short units at 30 C, on the 5 nm grid."""
    each = (UNITS - MID) * res_high_po_ohms(2.85, 0.65) / count
    body = each - 345.8312 / (2.849 + 0.1558)
    return round((body * 2.849 / 325.0 - 0.247) / 0.005) * 0.005


STRINGS = {
    "uniform": [("5p73", 0.51)] * UNITS,
    "mixed": [("2p85", 0.65)] * MID + [("2p85", long_unit_length(36))] * 36,
}


def header(corner):
    process, resistor, capacitor, temperature = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    return "\n".join([
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{resistor}.spice",
        f".include {kit}/continuous/parameters_cap_{capacitor}.spice",
        f".include {kit}/continuous/models_global.spice",
        f".include {kit}/continuous/models_resistors.spice",
        f".include {kit}/continuous/models_capacitors.spice",
        f".include {kit}/rescap/sky130_fd_pr__model__res.model.spice",
        f".temp {temperature}",
    ])


def deck(name, units, corner):
    """A deck that prints the voltage of each DAC tap and of the mid-supply tap by node number."""
    lines = [f"* {name} string at {corner}", header(corner), f"Vdd n{len(units)} 0 {VDD}"]
    for index, (width, length) in enumerate(units):
        lower = "0" if index == 0 else f"n{index}"
        lines.append(f"X{index} {lower} n{index + 1} 0 sky130_fd_pr__res_high_po_{width} l={length}")
    lines += [".control", "op"]
    lines += [f'echo "node {node} = $&v(n{node})"' for node in list(DAC) + [MID]]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, units, corner):
    """Run one deck and return the voltage of each printed node, failing on any ngspice error or missing node."""
    path = folder / f"{name}_{corner}.sp"
    path.write_text(deck(name, units, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    voltages = {int(node): float(value) for node, value in re.findall(r"^node (\d+) = (\S+)$", result.stdout, re.M)}
    if result.returncode or len(voltages) != len(DAC) + 1:
        raise RuntimeError(f"{path}: ngspice exited {result.returncode} with {len(voltages)} of {len(DAC) + 1} nodes;"
                           f" {result.stderr[-500:]}")
    return voltages


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "build/review/string_units").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"string units: decks and logs in {folder}")
    print(f"mixed string: 36 long units of 2.85 um by {long_unit_length(36):.3f} um")
    print(f"{'string':8} {'corner':8} {'worst DAC tap (LSB)':>20} {'mid-supply tap (% of VDD)':>26}")
    for name, units in STRINGS.items():
        for corner in CORNERS:
            voltages = run(folder, name, units, corner)
            worst = max((voltages[node] - VDD * node / UNITS for node in DAC), key=abs) / LSB
            mid = (voltages[MID] / VDD - 0.5) * 100
            print(f"{name:8} {corner:8} {worst:20.3f} {mid:26.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
