"""Device-by-device comparison of two subcircuits."""

import re
from collections import Counter

# A kit resistor: two ends, then the body
RESISTOR = re.compile(r"__res_")


class NetlistError(ValueError):
    """A netlist that cannot be read as one subcircuit of X lines."""


def _number(value):
    """A parameter value, as a float where it reads as one, so that 2 and 2.0 compare equal."""
    try:
        return float(value)
    except ValueError:
        return value


def joined_lines(text, source):
    """The numbered lines of a netlist, without comments and blank lines, with continuations joined."""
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
    return lines


def read_subckt(text, source="netlist"):
    """Read one subcircuit: its name, ports and a list of (model, nodes, parameters) devices.

    Comments and blank lines are skipped and continuation lines joined. Any
    line that is not a subcircuit call, or a second subcircuit, is refused.
    """
    return read_block(joined_lines(text, source), source)


def read_block(lines, source):
    """One subcircuit from its joined lines, .subckt to .ends."""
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


def read_subckts(text, source="netlist"):
    """Every subcircuit of a netlist by name, each as (ports, devices), in the form of read_subckt."""
    lines = joined_lines(text, source)
    if not lines:
        raise NetlistError(f"{source}: no subcircuit found")
    blocks = {}
    start = 0
    for index, (number, line) in enumerate(lines):
        if line.split()[0].lower() == ".ends":
            name, ports, devices = read_block(lines[start:index + 1], source)
            if name in blocks:
                raise NetlistError(f"{source}, line {number}: subcircuit {name} is defined twice")
            blocks[name] = (ports, devices)
            start = index + 1
    if start != len(lines):
        raise NetlistError(f"{source}, line {lines[start][0]}: expected a subcircuit ending in .ends")
    return blocks


def flatten(blocks, top, source="netlist"):
    """The ports and devices of subcircuit top, with each call of another subcircuit of blocks expanded.

    An inner node of an expanded call is named by the call's path, as
    X1/X2/NODE. A call of a subcircuit of blocks with parameters is refused,
    since the expansion would drop them.
    """
    if top not in blocks:
        raise NetlistError(f"{source}: no subcircuit {top}")

    def expand(name, nodes, path, trail):
        ports, devices = blocks[name]
        outer = dict(zip(ports, nodes))
        found = []
        for index, (model, inner, parameters) in enumerate(devices, 1):
            mapped = tuple(outer.get(node, f"{path}{node}") for node in inner)
            if model not in blocks:
                found.append((model, mapped, parameters))
                continue
            if model in trail.split(" > "):
                raise NetlistError(f"{source}: subcircuit {model} calls itself through {trail}")
            if parameters:
                raise NetlistError(f"{source}: call {index} of {name} passes parameters to {model}")
            if len(mapped) != len(blocks[model][0]):
                raise NetlistError(
                    f"{source}: {name} calls {model} with {len(mapped)} nodes for its {len(blocks[model][0])} ports")
            found += expand(model, mapped, f"{path}X{index}/", f"{trail} > {model}")
        return found

    ports = blocks[top][0]
    return ports, expand(top, ports, "", top)


def series_merged(ports, devices):
    """The devices with every chain of like resistors through inner nodes merged into one.

    Two resistors of one model, body and parameters merge where they share
    an end that is no port and that nothing else touches. The merged device
    has its two outer ends in sorted order and the parameter units, the
    count of resistors in the chain. Other devices are kept as they are.
    """
    chains = []
    others = []
    for model, nodes, parameters in devices:
        if RESISTOR.search(model) and len(nodes) == 3:
            chains.append([model, list(nodes[:2]), nodes[2], parameters, 1])
        else:
            others.append((model, nodes, parameters))
    touched = Counter(node for _, nodes, _ in others for node in nodes)
    touched.update(chain[2] for chain in chains)
    touched.update(ports)

    # merge through one inner node at a time
    ends = {}
    for chain in chains:
        for end in chain[1]:
            ends.setdefault(end, []).append(chain)
    for node in list(ends):
        users = ends[node]
        if touched[node] or len(users) != 2 or users[0] is users[1]:
            continue
        first, second = users
        if (first[0], first[2], first[3]) != (second[0], second[2], second[3]):
            continue
        outer = second[1][1] if second[1][0] == node else second[1][0]
        first[1][first[1].index(node)] = outer
        first[4] += second[4]
        ends[outer] = [first if user is second else user for user in ends[outer]]
        second[4] = 0

    merged = [(model, tuple(sorted(ends_)) + (body,), parameters + (("units", float(count)),))
              for model, ends_, body, parameters, count in chains if count]
    return merged + others


def chain_differences(reference, generated, top):
    """What sets the generated subcircuit top apart from the reference after flattening and series merging.

    The reference may build top from subcircuits of its own file. Each chain
    of like resistors between ports is compared as one device with its
    count of units, so a unit missing, a tap on the wrong node or two taps
    exchanged all differ.
    """
    wanted_ports, wanted = flatten(read_subckts(reference, "reference"), top, "reference")
    made_ports, made = flatten(read_subckts(generated, "generated"), top, "generated")
    found = []
    if wanted_ports != made_ports:
        found.append(f"ports: reference {' '.join(wanted_ports)}, generated {' '.join(made_ports)}")
    wanted, made = Counter(series_merged(wanted_ports, wanted)), Counter(series_merged(made_ports, made))
    for device in sorted(wanted - made, key=str):
        found.append(f"only in reference: {describe(device)}")
    for device in sorted(made - wanted, key=str):
        found.append(f"only in generated: {describe(device)}")
    return found
