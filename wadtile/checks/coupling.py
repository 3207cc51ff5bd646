"""Coupling check of an extracted MIM bank."""

import argparse
import re
import sys
from collections import namedtuple
from decimal import Decimal
from pathlib import Path

from wadtile.checks import netlists

# A SPICE number and the letters after it
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")

# Power of ten of each scale suffix
EXPONENTS = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

# Lines that hold nothing for the coupling
SKIPPED = {".param", ".include", ".option", ".options", ".end"}

Netlist = namedtuple("Netlist", "name ports resistors capacitors")
Netlist.__doc__ = """One subcircuit: (node, node) of each resistor and (node, node, fF) of each capacitor."""


class CouplingError(RuntimeError):
    """A netlist whose couplings cannot be measured."""


def read_netlist(path):
    """The text of the netlist at path, refusing an empty path, a missing or unreadable file and an empty one."""
    # Refuse an empty path before Path reads it as the current folder. An
    # unset variable in the calling shell gives one.
    if not str(path).strip():
        raise CouplingError("no netlist named, the path is empty")
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise CouplingError(f"{path} is empty")
    return text


def value_of(word):
    """The value of a SPICE number with an optional scale suffix and unit F, or None when it does not read.

    The letters read as ngspice reads them, so a lone f or F is femto and
    an F after a suffix is the unit.
    """
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    number, letters = match.groups()
    letters = letters.lower()
    suffix = "meg" if letters.startswith("meg") else letters[:1]
    if suffix not in EXPONENTS or letters[len(suffix):] not in ("", "f"):
        return None
    return Decimal(number).scaleb(EXPONENTS[suffix])


def joined_lines(text, source):
    """The numbered lines of a netlist, without comments and blank lines, with continuations joined."""
    try:
        return netlists.joined_lines(text, source)
    except netlists.NetlistError as error:
        raise CouplingError(str(error)) from None


def element(words, where):
    """The two nodes and the value of an R or C line, with its multiplier m applied."""
    fields = []
    for word in words[1:]:
        if "=" in word:
            break
        fields.append(word)
    if len(fields) != 3:
        raise CouplingError(f"{where}: {words[0]} needs two nodes and a value, read {len(fields)} fields")
    first, second, word = fields
    value = value_of(word)
    if value is None:
        raise CouplingError(f"{where}: {words[0]} has an unreadable value {word!r}")

    for parameter in words[1 + len(fields):]:
        key, _, setting = parameter.partition("=")
        multiplier = value_of(setting)
        if key.lower() != "m" or multiplier is None or multiplier <= 0:
            raise CouplingError(f"{where}: {words[0]} has a parameter {parameter!r} that the check does not read")
        value *= multiplier
    return first, second, value


def parse_netlist(text, source="netlist"):
    """Read the one subcircuit of a flat netlist as a Netlist, refusing any line it does not understand.

    Devices (X, M, D, Q) and .param, .include and .option lines are passed
    over. Capacitances are kept in fF as exact decimals.
    """
    name, ports, ended = None, (), False
    resistors, capacitors = [], []
    for number, line in joined_lines(text, source):
        where = f"{source}, line {number}"
        words = line.split()
        keyword = words[0].lower()
        inside = name is not None and not ended

        if keyword == ".subckt":
            if name is not None:
                raise CouplingError(f"{where}: a second .subckt {line!r}, where one is expected")
            if len(words) < 2:
                raise CouplingError(f"{where}: .subckt without a name")
            name, ports = words[1], tuple(words[2:])
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise CouplingError(f"{where}: .subckt {name} lists port {', '.join(repeated)} twice")
        elif keyword == ".ends":
            if not inside:
                raise CouplingError(f"{where}: .ends without an open .subckt")
            if words[1:] not in ([], [name]):
                raise CouplingError(f"{where}: expected .ends of {name}, read {line!r}")
            ended = True
        elif keyword in SKIPPED:
            continue
        elif keyword[0] in "xmdqrc":
            if not inside:
                raise CouplingError(f"{where}: {line!r} lies outside the .subckt")
            if keyword[0] == "r":
                resistors.append(element(words, where)[:2])
            elif keyword[0] == "c":
                first, second, farads = element(words, where)
                if farads < 0:
                    raise CouplingError(f"{where}: {words[0]} is a negative capacitor of {words[3]}")
                capacitors.append((first, second, farads.scaleb(15)))
        else:
            raise CouplingError(f"{where}: unparsed line {line!r}")

    if name is None:
        raise CouplingError(f"{source} holds no .subckt")
    if not ended:
        raise CouplingError(f"{source}: .subckt {name} has no .ends")
    return Netlist(name, ports, resistors, capacitors)


def root(parent, node):
    """The root of node's group, adding node as a group of its own when new."""
    parent.setdefault(node, node)
    while parent[node] != node:
        parent[node] = parent[parent[node]]
        node = parent[node]
    return node


def groups(netlist):
    """Map each node of the netlist to the port its wiring joins, or None for a piece that joins no port.

    Refuses a group that joins two ports, a short between two pins.
    """
    parent = {}
    for first, second in netlist.resistors:
        parent[root(parent, first)] = root(parent, second)
    for first, second, _ in netlist.capacitors:
        root(parent, first)
        root(parent, second)

    members = {}
    for port in netlist.ports:
        members.setdefault(root(parent, port), []).append(port)
    for ports in members.values():
        if len(ports) > 1:
            joined = " and ".join(ports)
            raise CouplingError(f"ports {joined} of {netlist.name} are joined by resistors, a short between pins")
    port_of = {top: ports[0] for top, ports in members.items()}
    return {node: port_of.get(root(parent, node)) for node in list(parent)}


def nets_of(text, source="netlist"):
    """The ports of the netlist and a map from each node to its port, or None for a piece that joins no port."""
    netlist = parse_netlist(text, source)
    return netlist.ports, groups(netlist)


def measure(netlist, victim, aggressors):
    """The coupling in fF from each aggressor port to the victim port of a parsed netlist, in the order given.

    A coupling is the sum of the capacitors with one node on each net. A net
    that touches no capacitor is refused, since its zero would mean nothing.
    """
    aggressors = list(aggressors)
    if not aggressors:
        raise CouplingError("no aggressor given")
    for port in [victim, *aggressors]:
        if port not in netlist.ports:
            raise CouplingError(f"{port!r} is not a port of {netlist.name}, whose ports are {' '.join(netlist.ports)}")
    if victim in aggressors:
        raise CouplingError(f"victim {victim} is among the aggressors")
    repeated = sorted({port for port in aggressors if aggressors.count(port) > 1})
    if repeated:
        raise CouplingError(f"aggressor {', '.join(repeated)} given twice")
    if not netlist.capacitors:
        raise CouplingError(f"{netlist.name} holds no capacitor")

    # sum the capacitors between victim and each aggressor
    owner = groups(netlist)
    sums = {aggressor: Decimal(0) for aggressor in aggressors}
    touched = set()
    for first, second, femtofarads in netlist.capacitors:
        pair = (owner[first], owner[second])
        touched.update(pair)
        for one, other in (pair, pair[::-1]):
            if one == victim and other in sums:
                sums[other] += femtofarads

    for port in [victim, *aggressors]:
        if port not in touched:
            raise CouplingError(f"net {port} touches no capacitor in {netlist.name}")
    return {aggressor: float(total) for aggressor, total in sums.items()}


def wiring(netlist, net):
    """The capacitance in fF from a port's net to every other node of a parsed netlist, its wiring alone."""
    if net not in netlist.ports:
        raise CouplingError(f"{net!r} is not a port of {netlist.name}, whose ports are {' '.join(netlist.ports)}")
    owner = groups(netlist)
    total = Decimal(0)
    for first, second, femtofarads in netlist.capacitors:
        if (owner[first] == net) != (owner[second] == net):
            total += femtofarads
    return float(total)


def couplings(text, victim, aggressors, source="netlist"):
    """The coupling in fF from each aggressor port to the victim port of a netlist's text, in the order given."""
    return measure(parse_netlist(text, source), victim, aggressors)


def largest(values):
    """The (aggressor, coupling) of the greatest coupling, the first in order on ties."""
    if not values:
        raise CouplingError("no coupling to compare")
    worst = None
    for aggressor, value in values.items():
        if worst is None or value > worst[1]:
            worst = (aggressor, value)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wadtile.checks.coupling",
                                     description="Coupling in fF from aggressor ports to a victim port of a MIM bank.")
    parser.add_argument("netlist", help="flat SPICE netlist extracted by Magic")
    parser.add_argument("--victim", required=True, help="port of the victim net, such as RAMP")
    parser.add_argument("--aggressors", required=True, help="comma-separated aggressor ports, such as CB0,CB1,CB2")
    parser.add_argument("--figure", required=True, help="name of the line that reports the largest coupling")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"\w+", args.figure):
        parser.error(f"--figure must be one word, read {args.figure!r}")
    aggressors = [name.strip() for name in args.aggressors.split(",")] if args.aggressors.strip() else []

    try:
        print(f"coupling: reading {args.netlist}")
        netlist = parse_netlist(read_netlist(args.netlist), args.netlist)
        print(f"coupling: {len(netlist.ports)} ports, {len(netlist.capacitors):,} capacitors")
        print(f"coupling: victim {args.victim}, {len(aggressors)} aggressors")
        values = measure(netlist, args.victim, aggressors)
        _, worst = largest(values)
    except CouplingError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1

    for aggressor, value in values.items():
        print(f"coupling_ff_{aggressor} = {value:.6g}")
    print(f"{args.figure} = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
