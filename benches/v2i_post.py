"""V2I bench figures from the raw file"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

# benches/v2i_run.py runs this after each run of benches/v2i.sp or
# benches/v2i_power_up.sp, from the project's root, with SIGNOFF_DIR holding
# v2i.raw, SIGNOFF_CORNER and SIGNOFF_NETLIST set:
#
#     python3 benches/v2i_post.py [TABLE]
#
# TABLE is the sizing script's table of expected currents, by default
# designs/interpolator/v2i_currents.csv. Every figure is printed as a
# "name = number" line and every input as a '#' line. An input from which no
# figure can be made ends the script with exit code 1 and a message on stderr.

ROOT = Path(__file__).resolve().parent.parent
CURRENTS = ROOT / "designs" / "interpolator" / "v2i_currents.csv"
COLUMNS = ["corner", "drawn_ua", "schematic_ua", "extracted_ua"]
RAW = "v2i.raw"

# ngspice writes a vector of type current as i(NAME), so both spellings are the deck's
CURRENT_VECTORS = ("source_current", "counter_current", "own_current")
SLICES = 8
VOLTAGE_VECTORS = ("v(vbias)",) + tuple(f"v(xdut.cb{index})" for index in range(SLICES))

WINDOW_S = 64e-9
TONE_HZ = 125e6
SLICE_S = 8e-9
SETTLED_BAND = 1e-3
DRIFT_LIMIT = 5e-4
SHORTEST_S = 2 * WINDOW_S


class Refused(Exception):
    """An input from which no figure can be made."""


def read_raw(path):
    """{name in lower case: values} of the one real plot in an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path} is missing")
    data = path.read_bytes()

    # split the text header from the data
    marker = b"\nBinary:\n"
    split = data.find(marker)
    if split < 0:
        if b"\nValues:" in data:
            raise Refused(f"{path} is an ASCII raw file, and only the binary format is read")
        raise Refused(f"{path} has no 'Binary:' line, so it is not an ngspice binary raw file")
    lines = data[:split].decode("utf-8", errors="replace").split("\n")
    body = data[split + len(marker):]

    # read the header's fields up to the variable list
    fields = {}
    for index, line in enumerate(lines):
        if line.strip() == "Variables:":
            variables = lines[index + 1:]
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise Refused(f"{path}: header line {index + 1} '{line[:60]}' is not 'Key: value'")
        fields[key.strip().lower()] = value.strip()
    else:
        raise Refused(f"{path} has no 'Variables:' line")

    flags = fields.get("flags", "").lower().split()
    if "real" not in flags or "complex" in flags:
        raise Refused(f"{path} has flags '{fields.get('flags', '')}', and only real data is read")
    counts = []
    for key in ("no. variables", "no. points"):
        try:
            counts.append(int(fields[key]))
        except (KeyError, ValueError):
            raise Refused(f"{path}: the header's '{key}' is missing or not a whole number") from None
    count, points = counts
    if count < 1 or points < 1:
        raise Refused(f"{path} holds {count} variables and {points} points")

    # name the columns
    if len(variables) != count:
        raise Refused(f"{path} lists {len(variables)} variables where its header announces {count}")
    names = []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise Refused(f"{path}: variable line '{line.strip()[:60]}' is not 'index name type'")
        names.append(words[1].lower())

    # read the records
    size = points * count * 8
    if len(body) != size:
        raise Refused(f"{path} holds {len(body)} bytes of data where its header announces {points} points"
                      f" of {count} float64 values ({size} bytes), so it is truncated or garbled")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def traces(raw, path):
    """Time and every vector the figures need, checked for a run from t = 0 of at least 128 ns."""
    if "time" not in raw:
        raise Refused(f"{path} has no vector time (it holds {', '.join(raw)})")
    found = {}
    for name in CURRENT_VECTORS:
        found[name] = next((raw[key] for key in (name, f"i({name})") if key in raw), None)
    for name in VOLTAGE_VECTORS:
        found[name] = raw.get(name)
    missing = [name for name, values in found.items() if values is None]
    if missing:
        raise Refused(f"{path} lacks the vectors {', '.join(missing)} (it holds {', '.join(raw)})")
    time = raw["time"]
    if len(time) < 2 or not all(np.all(np.isfinite(values)) for values in [time, *found.values()]):
        raise Refused(f"{path}: its vectors hold fewer than 2 points or a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise Refused(f"{path}: time goes backwards")
    if time[0] != 0:
        raise Refused(f"{path}: the run starts at {time[0]:g} s, not 0")
    if time[-1] < SHORTEST_S * (1 - 1e-9):
        raise Refused(f"{path}: the run ends at {time[-1] * 1e9:g} ns, shorter than the {SHORTEST_S * 1e9:g} ns"
                      f" that two {WINDOW_S * 1e9:g} ns windows need")
    return time, found


def primitive(time, values, instants):
    """The trapezoidal integral of values from time[0] to each instant, linear between the raw points."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    cumulative = np.concatenate([[0], np.cumsum(steps)])
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    span = time[index + 1] - time[index]
    fraction = np.divide(instants - time[index], span, out=np.zeros_like(span), where=span > 0)
    level = values[index] + fraction * (values[index + 1] - values[index])
    return cumulative[index] + (instants - time[index]) * (values[index] + level) / 2


def window_mean(time, values, start, stop):
    """The mean of values over [start, stop] by trapezoidal integration on the raw points."""
    low, high = primitive(time, values, [start, stop])
    return (high - low) / (stop - start)


def tone_amplitude(time, values, start, stop, frequency):
    """2 |integral of values x exp(-j 2 pi f t)| / (stop - start), the amplitude of the tone at f."""
    turning = values * np.exp(-2j * math.pi * frequency * time)
    return 2 * abs(window_mean(time, turning, start, stop))


def window_averages(time, values, width):
    """The averages of values on the windows [k width, (k + 1) width) that end within the run."""
    count = math.floor(time[-1] / width * (1 + 1e-9))
    totals = primitive(time, values, np.arange(count + 1) * width)
    return np.diff(totals) / width


def settling_time(time, values, mean, width=SLICE_S, band=SETTLED_BAND):
    """The end of the last window whose average lies outside mean x (1 +- band), 0 if none does."""
    averages = window_averages(time, values, width)
    outside = np.flatnonzero(np.abs(averages - mean) > band * abs(mean))
    return 0.0 if len(outside) == 0 else (outside[-1] + 1) * width


def drift(time, values, width=WINDOW_S):
    """The change of the last window's mean from the one before it, relative to the last."""
    end = time[-1]
    last = window_mean(time, values, end - width, end)
    before = window_mean(time, values, end - 2 * width, end - width)
    return (last - before) / last


def read_currents(path):
    """{corner: {drawn_ua, schematic_ua, extracted_ua}} of the sizing script's table."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or [word.strip() for word in rows[0]] != COLUMNS:
        raise Refused(f"{path}: the first line after the '#' lines is not '{','.join(COLUMNS)}'")
    table = {}
    for row in rows[1:]:
        words = [word.strip() for word in row]
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            numbers = []
        if len(words) != len(COLUMNS) or len(numbers) != len(COLUMNS) - 1 \
                or not all(math.isfinite(number) and number > 0 for number in numbers):
            raise Refused(f"{path}: row '{','.join(row)}' is not a corner and three positive currents in uA")
        if words[0] in table:
            raise Refused(f"{path}: corner {words[0]} has two rows")
        table[words[0]] = dict(zip(COLUMNS[1:], numbers))
    return table


def capacitor_lines(path):
    """The number of capacitor element lines in a netlist, outside comments and continuation lines."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"netlist {path} is missing")
    count = 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            count += 1
    return count


def plate_levels(time, plates, start, stop):
    """Each plate's highest level in [start, stop], where its charge switch opens, in slice order."""
    inside = (time >= start) & (time <= stop)
    return [float(np.max(values[inside])) for values in plates]


def figures(time, vectors, corner, table, extracted):
    """({figure: value}, [comment lines]) of one run at a corner, from the expected currents' table."""
    current = vectors["source_current"]
    end = time[-1]
    start = end - WINDOW_S
    mean = window_mean(time, current, start, end)
    if not mean > 0:
        raise Refused(f"the mean source current over the last {WINDOW_S * 1e9:g} ns is {mean:g} A, not positive")
    if corner not in table:
        raise Refused(f"corner {corner} has no row in the table of expected currents")
    row = table[corner]
    column = "extracted_ua" if extracted else "schematic_ua"
    change = drift(time, current)
    settled = abs(change) <= DRIFT_LIMIT
    settling = settling_time(time, current, mean) if settled else end
    current_ua = mean * 1e6
    vbias = window_mean(time, vectors["v(vbias)"], start, end)
    levels = plate_levels(time, [vectors[f"v(xdut.cb{index})"] for index in range(SLICES)], start, end)

    values = {
        "current_ua": current_ua,
        "ripple_pct": 100 * tone_amplitude(time, current, start, end, TONE_HZ) / mean,
        "settling_us": settling * 1e6,
        "current_error_pct": 100 * (current_ua / row[column] - 1),
        "current_ratio": current_ua / row["drawn_ua"],
        "vfb_error_mv": 1e3 * (float(np.mean(levels)) - vbias),
        "counter_supply_ua": 1e6 * window_mean(time, vectors["counter_current"], start, end),
        "supply_ua": 1e6 * window_mean(time, vectors["own_current"], start, end),
    }
    notes = [
        f"corner {corner}, {len(time)} points from 0 to {end * 1e6:g} us",
        f"means and {TONE_HZ / 1e6:g} MHz tone over the last {WINDOW_S * 1e9:g} ns, {start * 1e6:g} to {end * 1e6:g} us,"
        f" by trapezoids on the raw points",
        f"settling from {SLICE_S * 1e9:g} ns averages from t = 0 against +-{SETTLED_BAND * 100:g} % of the mean",
        f"last {WINDOW_S * 1e9:g} ns window differs from the one before it by {change * 100:.3g} %,"
        f" the limit is {DRIFT_LIMIT * 100:g} %",
        f"expected current {row[column]:g} uA from column {column}, drawn current {row['drawn_ua']:g} uA",
        "plate levels at the end of their charge, mV above VBIAS: "
        + " ".join(f"{(level - vbias) * 1e3:+.3f}" for level in levels),
    ]
    if not settled:
        notes.append(f"not settled: settling_us is the run's end, {end * 1e6:g} us")
    return values, notes


def report(environ, table_path):
    """The lines to print for one run, from signoff's environment."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise Refused(f"the environment lacks {' and '.join(missing)}, which signoff sets for a bench's post")
    raw_path = Path(environ["SIGNOFF_DIR"]) / RAW
    netlist = environ["SIGNOFF_NETLIST"]

    # read the inputs
    time, vectors = traces(read_raw(raw_path), raw_path)
    table = read_currents(table_path)
    capacitors = capacitor_lines(netlist)

    values, notes = figures(time, vectors, environ["SIGNOFF_CORNER"], table, capacitors > 0)
    kind = f"extracted, {capacitors} capacitor lines" if capacitors else "schematic, no capacitor line"
    notes[:0] = [f"raw file {raw_path}", f"netlist {netlist} ({kind})", f"table {table_path}"]
    return [f"# {note}" for note in notes] + [f"{name} = {value:.6g}" for name, value in values.items()]


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        lines = report(environ, Path(argv[0]) if argv else CURRENTS)
    except Refused as error:
        print(f"v2i_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
