"""MOS device counts of hand-written SPICE"""

import fnmatch
import re
from pathlib import Path

from wadtile.checks.netlists import joined_lines

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8")
PASSIVE = re.compile(r"sky130_fd_pr__(cap_mim|res_)")


def statements(path):
    """The statements of a SPICE file, continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist at {path}")
    return [line for _, line in joined_lines(path.read_text(), str(path))]


def subcircuits(paths):
    """Each subcircuit's instance lines as (name, model, multiplier, parameters), from every file."""
    found = {}
    for path in paths:
        current = None
        for statement in statements(path):
            words = statement.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                if current in found:
                    raise ValueError(f"subcircuit {current} is defined twice")
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                parameters = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
                model = [word for word in words[1:] if "=" not in word][-1]
                multiplier = int(float(parameters.get("m", "1")))
                found[current].append((words[0], model, multiplier, parameters))
    return found


def count(name, found, kind=MOS):
    """Devices of one kind inside subcircuit name, multipliers and nesting expanded."""
    if name not in found:
        raise ValueError(f"no subcircuit {name} in the netlists read")
    total = 0
    for _, model, multiplier, _ in found[name]:
        if kind.match(model):
            total += multiplier
        elif model in found:
            total += multiplier * count(model, found, kind)
        elif not (MOS.match(model) or PASSIVE.match(model)):
            raise ValueError(f"subcircuit {name} uses {model}, which no netlist read defines")
    return total


def parts(name, found, groups):
    """MOS devices of each named group of a subcircuit's instances; every instance falls in one group."""
    counts = {group: 0 for group in groups}
    for instance, model, multiplier, _ in found[name]:
        matches = [group for group, patterns in groups.items()
                   if any(fnmatch.fnmatchcase(instance, pattern) for pattern in patterns)]
        if len(matches) != 1:
            raise ValueError(f"instance {instance} of {name} falls in {len(matches)} groups, not 1")
        if MOS.match(model):
            counts[matches[0]] += multiplier
        elif model in found:
            counts[matches[0]] += multiplier * count(model, found)
    return counts


def size(name, instance, found):
    """Width and length in um of one MOS instance of a subcircuit."""
    for line_instance, model, _, parameters in found.get(name, ()):
        if line_instance == instance:
            if not MOS.match(model):
                raise ValueError(f"{instance} of {name} is a {model}, not a MOS device")
            return {"w": float(parameters["w"]), "l": float(parameters["l"])}
    raise ValueError(f"no instance {instance} in subcircuit {name}")
