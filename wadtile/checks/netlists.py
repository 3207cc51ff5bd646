"""Device-by-device comparison of two subcircuits."""

from collections import Counter


class NetlistError(ValueError):
    """A netlist that cannot be read as one subcircuit of X lines."""


def _number(value):
    """A parameter value, as a float where it reads as one, so that 2 and 2.0 compare equal."""
    try:
        return float(value)
    except ValueError:
        return value


def read_subckt(text, source="netlist"):
    """Read one subcircuit: its name, ports and a list of (model, nodes, parameters) devices.

    Comments and blank lines are skipped and continuation lines joined. Any
    line that is not a subcircuit call, or a second subcircuit, is refused.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}, line {number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    if not lines:
        raise NetlistError(f"{source}: no subcircuit found")

    number, header = lines[0]
    words = header.split()
    if words[0].lower() != ".subckt" or len(words) < 2:
        raise NetlistError(f"{source}, line {number}: expected .subckt, read {header!r}")
    name, ports = words[1], tuple(words[2:])
    number, end = lines[-1]
    if end.split()[0].lower() != ".ends" or end.split()[1:] not in ([], [name]):
        raise NetlistError(f"{source}, line {number}: expected .ends of {name}, read {end!r}")

    devices = []
    for number, line in lines[1:-1]:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "Xx" or len(nodes) < 2 or any("=" not in word for word in words[len(nodes) + 1:]):
            raise NetlistError(f"{source}, line {number}: cannot read {line!r} as a subcircuit call")
        parameters = []
        for word in words[len(nodes) + 1:]:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{source}, line {number}: cannot read parameter {word!r}")
            parameters.append((key.lower(), _number(value)))
        devices.append((nodes[-1], tuple(nodes[:-1]), tuple(sorted(parameters))))
    return name, ports, devices


def differences(reference, generated):
    """What sets the generated subcircuit apart from the reference, one line each; none when they agree.

    Instance names are not compared. Every other word of every device is,
    so a group split over two lines differs from one line with its full m.
    """
    name, ports, devices = read_subckt(reference, "reference")
    other_name, other_ports, other_devices = read_subckt(generated, "generated")
    found = []
    if name != other_name:
        found.append(f"subcircuit name: reference {name}, generated {other_name}")
    if ports != other_ports:
        found.append(f"ports: reference {' '.join(ports)}, generated {' '.join(other_ports)}")
    wanted, made = Counter(devices), Counter(other_devices)
    for device in sorted(wanted - made, key=str):
        found.append(f"only in reference: {describe(device)}")
    for device in sorted(made - wanted, key=str):
        found.append(f"only in generated: {describe(device)}")
    return found


def describe(device):
    model, nodes, parameters = device
    values = " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}" for key, value in parameters)
    return f"{' '.join(nodes)} {model} {values}"
