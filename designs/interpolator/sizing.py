"""Sizing script of the ramp phase interpolator"""

# A hand analysis of "Wadtile architecture", section Interpolator, and of
# findings R1 to R43 of its design review. It reads the design's choices from
# sizing.toml, the six corners from the locked limits and the kit's model
# parameters where a figure needs them, prints each result as a table, and
# writes the operating point that the benches load with .ic, the V2I currents
# that the v2i bench compares with, and the tables of the design description.
#
# Run it from the project's root with ``make sizing``.


import argparse
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in (HERE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from analysis import budget, comparator, dac, devices, generated, plan, ramp, servo, v2i  # noqa: E402
from wadtile import models  # noqa: E402

# Each section reads its own table of sizing.toml and the results of the
# sections before it
SECTIONS = (plan, v2i, ramp, servo, comparator, dac, budget)
LIMITS = ROOT / "signoff" / "interpolator.limits.toml"
INPUTS = HERE / "sizing.toml"


class SizingError(RuntimeError):
    """An input that the sizing script cannot use."""


def read_inputs(path):
    """The design's choices, one table for each section; a missing or garbled file is refused."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing inputs at {path}")
    try:
        inputs = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"garbled sizing inputs in {path}: {error}") from None
    missing = [section.NAME for section in SECTIONS if not isinstance(inputs.get(section.NAME), dict)]
    if missing:
        raise SizingError(f"{path} has no table for the sections {', '.join(missing)}")
    return inputs


def run(inputs_path=INPUTS, limits_path=LIMITS, kit_root=None, printer=print):
    """Every section's tables and the results that the generated files take."""
    inputs = read_inputs(inputs_path)
    try:
        corners = models.read_corners(limits_path)
        kit = models.Kit(kit_root)
    except models.ModelError as error:
        raise SizingError(str(error)) from None
    results = {}
    tables = []
    for section in SECTIONS:
        printer(f"== {section.TITLE}")
        try:
            section_tables = section.analyse(inputs[section.NAME], kit, corners, results)
        except (KeyError, TypeError, ValueError, models.ModelError, devices.DeviceError) as error:
            raise SizingError(f"section {section.NAME}: {type(error).__name__}: {error}") from None
        for table in section_tables:
            table.section = section.TITLE
            printer(table.text())
            printer("")
        tables.extend(section_tables)
    return tables, results, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--inputs", default=INPUTS, help="the design's choices (default: sizing.toml beside the script)")
    parser.add_argument("--limits", default=LIMITS, help="the locked limits file that holds the six corners")
    parser.add_argument("--kit", default=None, help="the kit's combined model folder (default: from PDK_ROOT)")
    parser.add_argument("--output", default=HERE, help="folder for the generated files (default: beside the script)")
    arguments = parser.parse_args(argv)
    try:
        tables, results, corners = run(arguments.inputs, arguments.limits, arguments.kit)
        written = generated.write(Path(arguments.output), tables, results, corners)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
