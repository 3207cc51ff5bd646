"""One kit device at its bias point, evaluated by ngspice"""

import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from wadtile import models

# The square law of wadtile.models reads the mirror unit's source-gate voltage
# about 0.1 V off (R48), which is a current error of a third. The operating
# points that the benches load must be within a few mV, so this module asks
# ngspice for the kit's own BSIM4 model at one bias point instead.

PARAMETERS = ("fet", "res", "cap")
SWEEP_POINTS = 401
LINE = re.compile(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$")


class DeviceError(RuntimeError):
    """A device evaluation that ngspice could not give."""


def header(corner, kit_root=None):
    """The model lines of one corner: the kit's parameters, models and corner files, and its temperature."""
    try:
        kit_root = models.combined_folder(kit_root)
    except models.ModelError as error:
        raise DeviceError(str(error)) from None
    spread = "typical" if corner.res == "nom" else corner.res
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{spread}__cap_{spread}.spice", f"rescap/res_{spread}__cap_{spread}__lin.spice"]
    missing = [name for name in files if not (kit_root / name).is_file()]
    if missing:
        raise DeviceError(f"the kit lacks {', '.join(missing)} under {kit_root}")
    switches = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return "\n".join(switches + [f".include {kit_root / name}" for name in files] + [f".temp {corner.temp:g}"])


def run(deck):
    """The stdout of ngspice on deck, in a folder of its own; an error or a failed run is refused."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        (Path(folder) / "device.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "device.sp"], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise DeviceError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*((?:Error|ERROR)\b|.*[Tt]imestep too small)", text):
        raise DeviceError(f"ngspice failed on the device deck: {text.strip().splitlines()[-1] if text.strip() else ''}")
    return done.stdout


def source_gate(corner, device, w_um, l_um, mult, current_a, drain_v, kit_root=None):
    """Source-gate voltage and transconductance of a pfet from VDD carrying current_a with its drain at drain_v."""
    deck = "\n".join([
        "pfet at its bias point",
        header(corner, kit_root),
        f"VDD VDD 0 {corner.vdd:g}",
        f"VDRAIN DRAIN 0 {drain_v:.6g}",
        "VGATE GATE 0 0",
        f"XUNIT DRAIN GATE VDD VDD {device} w={w_um:g} l={l_um:g} mult={mult:g} m={mult:g}",
        ".control",
        f"dc VGATE 0 {corner.vdd:g} {corner.vdd / (SWEEP_POINTS - 1):.9g}",
        "print i(VDRAIN)",
        ".endc",
        ".end",
    ])
    rows = [LINE.match(line) for line in run(deck).splitlines()]
    points = np.array([[float(row[1]), float(row[2])] for row in rows if row])
    if len(points) != SWEEP_POINTS:
        raise DeviceError(f"ngspice printed {len(points)} of the {SWEEP_POINTS} points of the gate sweep")
    gates, currents = points[:, 0], np.abs(points[:, 1])

    # Interpolate on the falling part of the sweep, where the current passes current_a
    falling = np.flatnonzero(np.diff(currents) < 0)
    if not (currents.min() < current_a < currents.max()) or len(falling) == 0:
        raise DeviceError(f"{device} {w_um:g}/{l_um:g} carries {currents.min():.3g} to {currents.max():.3g} A over "
                          f"the sweep, which does not pass {current_a:.3g} A")
    index = np.flatnonzero((currents[:-1] >= current_a) & (currents[1:] < current_a))[0]
    fraction = (currents[index] - current_a) / (currents[index] - currents[index + 1])
    gate = gates[index] + fraction * (gates[index + 1] - gates[index])
    transconductance = (currents[index] - currents[index + 1]) / (gates[index + 1] - gates[index])
    return corner.vdd - gate, transconductance
