"""Run cost of the V2I, as a schematic and with extracted composites"""

# Study script for the plan's section Run time. It simulates the V2I from
# power-up at tt and 27 C, once on its schematic and once with the 1:16 mirror
# and the MIM bank replaced by the RC netlists that signoff extracts. A run of
# 1 ns gives the start-up, reading the models and the operating point, and a
# run of 400 ns the cost of each further simulated ns. Each run is one ngspice
# process with one thread, and the four run at once.
#
# Run from the project's root after make views:
#     build/venv/bin/python benches/review/v2i_cost.py


import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "designs" / "interpolator"))

from analysis import netlists  # noqa: E402

WORK = ROOT / "build" / "work" / "v2i_cost"
COMPOSITES = ("pfet_mirror_1to16", "mim_bank")
LENGTHS_NS = (1, 400)
PLAN_DEVICE_NS_S = 2.2e-3
PLAN_DEVICE_START_S = 25e-3
RESISTOR_LINE = re.compile(r"^r", re.IGNORECASE)

DECK = """V2I run cost, {label}, {length} ns
.lib "{kit}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
{includes}
VDD VDD 0 PWL(0 0 20n 1.8)
VPHASE PHASE 0 PULSE(0 1.8 1n 100p 100p 900p 2n)
EBIAS VBIAS 0 VDD 0 {{256 / 576}}
VSOURCE SOURCE 0 {{1.8 * 239 / 576}}
VRAMP RAMP 0 {{1.8 * 239 / 576}}
XDUT VDD 0 VDD PHASE VBIAS SOURCE RAMP v2i
.control
tran 20p {length}n
rusage totaltime
.endc
.end
"""


def mos_devices(paths):
    """MOS devices of the V2I with every subcircuit expanded, each finger of an extracted netlist its own."""
    return netlists.count("v2i", netlists.subcircuits(paths))


def resistors(paths):
    """Resistor element lines, which only the extracted netlists hold."""
    return sum(1 for path in paths for line in Path(path).read_text().splitlines() if RESISTOR_LINE.match(line))


def includes(extracted):
    """The files each netlist includes: the V2I, the flip-flop and the composites of one kind."""
    v2i = ROOT / "designs" / "interpolator" / "v2i.spice"
    flip_flop = ROOT / "wadtile" / "cells" / "dynamic_flip_flop.spice"
    folder = ROOT / "build" / ("extracted" if extracted else "spice")
    composites = [folder / f"{name}.spice" for name in COMPOSITES]
    for path in [v2i, flip_flop] + composites:
        if not path.is_file():
            raise FileNotFoundError(f"missing {path}; run make views, and signoff extract for the composites")
    return [v2i, flip_flop] + composites


def run(label, paths, length):
    folder = WORK / f"{label}_{length}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = DECK.format(label=label, length=length, kit=os.environ["PDK_ROOT"],
                       includes="\n".join(f".include {path}" for path in paths))
    (folder / "cost.sp").write_text(deck)
    print(f"running {label} for {length} ns", flush=True)
    start = time.perf_counter()
    result = subprocess.run(["ngspice", "-b", "cost.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    seconds = time.perf_counter() - start
    (folder / "cost.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().split("rusage")[0]:
        raise RuntimeError(f"ngspice failed on {label} {length} ns; see {folder / 'cost.log'}")
    return seconds


def main():
    if "PDK_ROOT" not in os.environ:
        print("v2i_cost: PDK_ROOT is not set", file=sys.stderr)
        return 2
    missing = [name for name in COMPOSITES if not (ROOT / "build" / "extracted" / f"{name}.spice").is_file()]
    if missing:
        print(f"extracting {', '.join(missing)}", flush=True)
        subprocess.run(["signoff", "extract", "signoff/library.toml", *missing], cwd=ROOT, check=True)
    cases = {label: includes(label == "extracted") for label in ("schematic", "extracted")}
    jobs = [(label, length) for label in cases for length in LENGTHS_NS]
    with ThreadPoolExecutor(len(jobs)) as pool:
        seconds = dict(zip(jobs, pool.map(lambda job: run(job[0], cases[job[0]], job[1]), jobs)))

    short, long = LENGTHS_NS
    print()
    print("netlist     MOS devices  resistors  start-up (s)  s per ns  ms per device per ns  ms per device to start")
    for label, paths in cases.items():
        per_ns = (seconds[(label, long)] - seconds[(label, short)]) / (long - short)
        start = seconds[(label, short)]
        devices = mos_devices(paths)
        print(f"{label:<10}  {devices:>11}  {resistors(paths):>9}  {start:>12.1f}  {per_ns:>8.3f}"
              f"  {1e3 * per_ns / devices:>20.3f}  {1e3 * start / devices:>22.1f}")
    print(f"plan        {'':>11}  {'':>9}  {'':>12}  {'':>8}  {1e3 * PLAN_DEVICE_NS_S:>20.3f}"
          f"  {1e3 * PLAN_DEVICE_START_S:>22.1f}")
    for (label, length), value in sorted(seconds.items()):
        print(f"wall time of {label} for {length} ns: {value:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
