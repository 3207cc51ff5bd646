"""Kit model parameters for hand analysis"""

# Reads the sky130 kit's continuous model files for one corner, the way the
# sections of their sky130.lib.spice combine them, and gives the figures that
# a hand analysis takes: the MIM capacitance, the res_high_po resistance and
# the parameters of one MOS model bin. Values come from the files, never typed
# in, through a small evaluator of the kit's ngspice expressions.

import math
import operator
import os
import re
import tomllib
from bisect import bisect_right
from collections import namedtuple
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("nom", "high", "low")
FETS = "models_fet.spice"
RESISTORS = "models_resistors.spice"
CAPACITORS = "models_capacitors.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# models_global.spice sets scale=1.0u, so instance sizes are in um and the
# model cards in m
SCALE = 1e-6
EPS0 = 8.85418e-12
KELVIN = 273.15
SURFACE_POTENTIAL = 0.8

# Switches as each section of sky130.lib.spice sets them. The Monte Carlo
# factors are not among them: a product that holds one counts as 0.
SWITCHES = {"corner_factor": 1.0, "mc_mm_switch": 0.0, "mc_pr_switch": 0.0}
MONTE_CARLO = ("process_mc_factor", "mismatch_factor")

FUNCTIONS = {"sqrt": (1, math.sqrt), "exp": (1, math.exp), "log": (1, math.log),
             "abs": (1, abs), "min": (2, min), "max": (2, max)}
OPERATORS = {"+": operator.add, "-": operator.sub, "*": operator.mul, "/": operator.truediv, "**": math.pow}

# BSIM4 parameters that a bin scales with 1/Leff, 1/Weff and 1/(Leff Weff)
BINNED = ("vth0", "u0", "k1", "k2", "kt1", "kt2", "ute", "vsat", "at")
CARD = ("toxe", "epsrox", "tnom", "lint", "wint", "dlc", "cgso", "cgdo", "cgbo", "cjs", "cjsws", "cjswgs",
        "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs")
# Size terms that the hand formulas leave out, so each must be 0 in the card
OMITTED = ("xl", "xw", "ll", "lw", "lwl", "wl", "ww", "wwl", "llc", "lwc", "lwlc", "kt1l")

# A bin holds lmin <= l < lmax. Compare to a part in 1e9, so that 0.42 um,
# which scales to just under 4.2e-7 m in floating point, lands in the bin
# that starts there, as it does in ngspice.
EDGE = 1e-9

TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)|([a-z_]\w*)|(\*\*|[-+*/^(),{}]))")
ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_]\w*)\s*=(?!=)")

Value = namedtuple("Value", "text path line")
Value.__doc__ = """The unevaluated right-hand side of one assignment and where it stands."""
Card = namedtuple("Card", "words values path line")
Card.__doc__ = """A model card or element: the words before its first assignment, and its assignments."""


class ModelError(RuntimeError):
    """A model file, limits file or size that the reader cannot use."""


@dataclass(frozen=True)
class Corner:
    """One corner of a limits file: process, supply in V, temperature in C, resistor and capacitor spread."""
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclass(frozen=True)
class Mim:
    """The MIM capacitor model: area_f_per_um2 times (w + grow_um)(l + grow_um), no perimeter term."""
    area_f_per_um2: float
    grow_um: float

    def capacitance(self, w_um, l_um):
        """Capacitance in F of one w by l capacitor."""
        return self.area_f_per_um2 * (w_um + self.grow_um) * (l_um + self.grow_um)


@dataclass(frozen=True)
class MosModel:
    """One BSIM4 bin at a corner and size, in the card's SI units unless a name says otherwise.

    vth0 is the card's signed value with the wrapper's delvto added, so it is
    negative for a pfet; threshold_v is its magnitude. u0 includes the
    wrapper's mulu0 and tnom is in C. polarity is 1 for nmos and -1 for pmos.
    """
    bin: str
    polarity: int
    toxe: float
    cox_f_per_um2: float
    vth0: float
    threshold_v: float
    u0: float
    k1: float
    k2: float
    kt1: float
    kt2: float
    ute: float
    vsat: float
    at: float
    tnom: float
    lint: float
    wint: float
    dlc: float
    cgso: float
    cgdo: float
    cgbo: float
    cjs: float
    cjsws: float
    cjswgs: float
    mjs: float
    mjsws: float
    mjswgs: float
    pbs: float
    pbsws: float
    pbswgs: float

    def temperature_ratio(self, temperature_c):
        return (temperature_c + KELVIN) / (self.tnom + KELVIN)

    def threshold(self, temperature_c, source_body_v=0.0):
        """|Vth| in V at a temperature and a reverse source-body bias source_body_v.

        The temperature term is BSIM4's (kt1 + kt2 Vbs)(T/Tnom - 1). The body
        effect is the simple k1 (sqrt(phi + Vsb) - sqrt(phi)) with phi = 0.8 V.
        BSIM4's k2, DIBL, short-channel and narrow-width terms are left out,
        so this is a long-channel figure: ngspice gives a short or narrow
        device a threshold well away from it.
        """
        body = -source_body_v
        warming = (self.kt1 + self.kt2 * body) * (self.temperature_ratio(temperature_c) - 1)
        lift = self.k1 * (math.sqrt(SURFACE_POTENTIAL + source_body_v) - math.sqrt(SURFACE_POTENTIAL))
        return self.threshold_v + warming + lift

    def beta(self, w_um, l_um, temperature_c):
        """Square-law u Cox Weff/Leff in A/V2, with u0 (T/Tnom)**ute and no field or velocity terms."""
        mobility = self.u0 * self.temperature_ratio(temperature_c) ** self.ute
        return mobility * self.cox_f_per_um2 / SCALE ** 2 * self.width(w_um) / (l_um * SCALE - 2 * self.lint)

    def gate_capacitance(self, w_um, l_um):
        """Gate capacitance in F: Cox Weff (l - 2 dlc) and both overlaps, without the inversion charge centroid."""
        channel = self.cox_f_per_um2 / SCALE ** 2 * self.width(w_um) * (l_um * SCALE - 2 * self.dlc)
        return channel + (self.cgso + self.cgdo) * self.width(w_um)

    def overlap_capacitance(self, w_um):
        """Gate-drain overlap capacitance in F."""
        return self.cgdo * self.width(w_um)

    def junction_capacitance(self, area_um2, perimeter_um, reverse_v=0.0, gate_edge_um=0.0):
        """Source or drain junction capacitance in F at a reverse bias, with the card's values at tnom.

        As in BSIM4, perimeter_um excludes the gate edge, which takes the
        gate-side sidewall value instead. For a drain of pd = 2 (w + a),
        give perimeter_um = pd - w and gate_edge_um = w.
        """
        bottom = self.cjs * area_um2 * SCALE ** 2 / (1 + reverse_v / self.pbs) ** self.mjs
        sides = self.cjsws * perimeter_um * SCALE / (1 + reverse_v / self.pbsws) ** self.mjsws
        gate_side = self.cjswgs * gate_edge_um * SCALE / (1 + reverse_v / self.pbswgs) ** self.mjswgs
        return bottom + sides + gate_side

    def width(self, w_um):
        """Effective width in m."""
        return w_um * SCALE - 2 * self.wint


@dataclass
class Block:
    """A subckt, or the top level of a file: its parameters, model cards, elements and subckts."""
    name: str
    ports: list
    params: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)


def read_corners(path):
    """The [[corner]] tables of a signoff limits file, refusing a missing, garbled or incomplete one."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no limits file at {path}")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"garbled limits file {path}: {error}") from None
    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise ModelError(f"{path} has no [[corner]] tables")
    corners = []
    for number, table in enumerate(tables, 1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise ModelError(f"{path}: corner {number} has no {', '.join(missing)}")
        if not isinstance(table["name"], str) or not table["name"]:
            raise ModelError(f"{path}: corner {number} has a name that is not a string")
        corner = Corner(table["name"], table["process"], table["vdd"], table["temp"],
                        table.get("res", "nom"), table.get("cap", "nom"))
        numbers = [key for key in ("vdd", "temp")
                   if isinstance(table[key], bool) or not isinstance(table[key], (int, float))]
        if numbers:
            raise ModelError(f"{path}: corner {corner.name} has a {' and '.join(numbers)} that is not a number")
        if corner.process not in PROCESSES:
            raise ModelError(f"{path}: corner {corner.name} has process {corner.process!r}, not one of {PROCESSES}")
        for key in ("res", "cap"):
            if getattr(corner, key) not in SPREADS:
                raise ModelError(f"{path}: corner {corner.name} has {key} {getattr(corner, key)!r}, "
                                 f"not one of {SPREADS}")
        if any(corner.name == earlier.name for earlier in corners):
            raise ModelError(f"{path}: corner {corner.name} is named twice")
        corners.append(corner)
    return corners


def read_spice(path):
    """The parameters, model cards, elements and subckts of one model file.

    Lines beginning with * and text after ; are comments. A line beginning
    with + continues the statement before it, across any comment lines.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model file at {path}")
    statements = []
    for number, line in enumerate(path.read_text().lower().splitlines(), 1):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise ModelError(f"{path}:{number}: a continuation line with nothing before it")
            starts, joined = statements[-1]
            starts.append((len(joined) + 1, number))
            statements[-1][1] = f"{joined} {text[1:]}"
        else:
            statements.append([[(0, number)], text])

    top = block = Block("", [])
    for starts, text in statements:
        words, values = split_statement(text, path, starts)
        line = starts[0][1]
        keyword = words[0] if words else ""
        if keyword == ".param" and len(words) == 1:
            block.params.update(values)
        elif keyword == ".param":
            raise ModelError(f"{path}:{line}: unparsed words {' '.join(words[1:])!r} in a .param line")
        elif keyword == ".model" and len(words) >= 3:
            block.models[words[1]] = Card(words, values, path, line)
        elif keyword == ".subckt" and block is top and len(words) >= 2:
            block = Block(words[1], words[2:], dict(values))
            top.subckts[block.name] = block
        elif keyword == ".ends" and block is not top:
            block = top
        elif keyword in (".model", ".subckt", ".ends") or not keyword:
            raise ModelError(f"{path}:{line}: unparsed statement {text[:60]!r}")
        elif not keyword.startswith("."):
            block.elements.append(Card(words, values, path, line))
    if block is not top:
        raise ModelError(f"{path}: subckt {block.name} has no .ends")
    return top


def split_statement(text, path, starts):
    """The words before a statement's first name = value, and a Value for each assignment.

    An assignment begins at a name followed by = outside braces and quotes,
    and its value runs to the next one. A quoted value becomes a
    parenthesised one.
    """
    marks = list(ASSIGNMENT.finditer(text))
    if "{" in text or "'" in text:
        levels = nesting(text, path, starts[0][1])
        marks = [mark for mark in marks if levels[mark.start()] == 0]
    words = text[:marks[0].start()].split() if marks else text.split()
    values = {}
    offsets = [offset for offset, _ in starts]
    for mark, following in zip(marks, marks[1:] + [None]):
        line = starts[bisect_right(offsets, mark.start()) - 1][1]
        value = text[mark.end():following.start() if following else len(text)].strip()
        if not value:
            raise ModelError(f"{path}:{line}: {mark.group(1)} has no value")
        if len(value) > 1 and value[0] == value[-1] == "'":
            value = f"({value[1:-1]})"
        values[mark.group(1)] = Value(value, path, line)
    return words, values


def nesting(text, path, line):
    """The depth of braces and quotes at each character of text; unbalanced ones are refused."""
    levels, depth, quoted = [], 0, False
    for character in text:
        if character == "'":
            quoted = not quoted
        elif character == "{" and not quoted:
            depth += 1
        elif character == "}" and not quoted:
            depth -= 1
        if depth < 0:
            break
        levels.append(depth + quoted)
    if depth or quoted:
        raise ModelError(f"{path}:{line}: unbalanced braces or quotes")
    return levels


class Parser:
    """Recursive descent over the tokens of one expression."""

    def __init__(self, text):
        self.tokens = []
        position, text = 0, text.strip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                raise ValueError(f"unexpected {text[position:].strip()[:12]!r}")
            number, name, symbol = match.groups()
            if number:
                self.tokens.append(("number", float(number)))
            elif name:
                self.tokens.append(("name", name))
            else:
                self.tokens.append(("symbol", {"{": "(", "}": ")", "^": "**"}.get(symbol, symbol)))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self):
        if self.index == len(self.tokens):
            raise ValueError("the expression ends too soon")
        self.index += 1
        return self.tokens[self.index - 1]

    def expect(self, symbol):
        if self.take() != ("symbol", symbol):
            raise ValueError(f"expected {symbol!r}")

    def whole(self):
        tree = self.sum()
        if self.index != len(self.tokens):
            raise ValueError(f"unexpected {self.peek()!r}")
        return tree

    def sum(self):
        tree = self.product()
        while self.peek() in ("+", "-"):
            symbol = self.take()[1]
            tree = ("binary", symbol, tree, self.product())
        return tree

    def product(self):
        factors, symbols = [self.power()], []
        while self.peek() in ("*", "/"):
            symbols.append(self.take()[1])
            factors.append(self.power())
        # Drop a Monte Carlo term whole, so that its AGAUSS draw is never evaluated
        if any(("name", name) in factors for name in MONTE_CARLO):
            return ("number", 0.0)
        tree = factors[0]
        for symbol, factor in zip(symbols, factors[1:]):
            tree = ("binary", symbol, tree, factor)
        return tree

    def power(self):
        if self.peek() in ("-", "+"):
            sign = self.take()[1]
            return ("negate", self.power()) if sign == "-" else self.power()
        base = self.atom()
        if self.peek() == "**":
            self.take()
            return ("binary", "**", base, self.power())
        return base

    def atom(self):
        kind, token = self.take()
        if kind == "number":
            return ("number", token)
        if kind == "name" and self.peek() == "(":
            self.take()
            arguments = [self.sum()]
            while self.peek() == ",":
                self.take()
                arguments.append(self.sum())
            self.expect(")")
            return ("call", token, tuple(arguments))
        if kind == "name":
            return ("name", token)
        if token == "(":
            tree = self.sum()
            self.expect(")")
            return tree
        raise ValueError(f"unexpected {token!r}")


@lru_cache(maxsize=None)
def parse(text):
    """The syntax tree of one ngspice expression."""
    return Parser(text).whole()


def compute(tree, scope):
    """The value of a syntax tree in scope."""
    kind = tree[0]
    if kind == "number":
        return tree[1]
    if kind == "name":
        return scope.lookup(tree[1])
    if kind == "negate":
        return -compute(tree[1], scope)
    if kind == "call":
        name, arguments = tree[1], tree[2]
        if name not in FUNCTIONS:
            raise ValueError(f"function {name} is not one of {', '.join(FUNCTIONS)}")
        count, function = FUNCTIONS[name]
        if len(arguments) != count:
            raise ValueError(f"{name} takes {count} arguments, not {len(arguments)}")
        return function(*(compute(argument, scope) for argument in arguments))
    return OPERATORS[tree[1]](compute(tree[2], scope), compute(tree[3], scope))


def evaluate(value, scope):
    """The number that a Value stands for in scope; a float stands for itself."""
    if isinstance(value, float):
        return value
    try:
        result = compute(parse(value.text), scope)
    except KeyError as error:
        raise ModelError(f"{value.path}:{value.line}: {error.args[0]} is not defined") from None
    except (ArithmeticError, ValueError) as error:
        raise ModelError(f"{value.path}:{value.line}: {error} in {value.text!r}") from None
    if not math.isfinite(result):
        raise ModelError(f"{value.path}:{value.line}: {value.text!r} is not finite")
    return result


class Scope:
    """Parameters by name, each evaluated when first asked for; the names it lacks come from its parent."""

    def __init__(self, values, parent=None):
        self.values = values
        self.parent = parent
        self.known = {}
        self.pending = set()

    def lookup(self, name):
        if name in self.known:
            return self.known[name]
        if name not in self.values:
            if self.parent is None:
                raise KeyError(name)
            return self.parent.lookup(name)
        if name in self.pending:
            raise ValueError(f"{name} depends on itself")
        self.pending.add(name)
        try:
            self.known[name] = evaluate(self.values[name], self)
        finally:
            self.pending.discard(name)
        return self.known[name]


def card_value(card, name, scope, default=None):
    """One parameter of a model card or element, evaluated in scope; a missing one without a default is refused."""
    if name in card.values:
        return evaluate(card.values[name], scope)
    if default is None:
        raise ModelError(f"{card.path}:{card.line}: {card.words[0]} {card.words[1]} has no {name}")
    return default


def holds(card, side, size, scope):
    """Whether a bin's [min, max) range of side ('l' or 'w') holds size in m."""
    low, high = card_value(card, f"{side}min", scope), card_value(card, f"{side}max", scope)
    return low * (1 - EDGE) <= size < high * (1 - EDGE)


def combined_folder(root=None):
    """The kit's combined model folder: root, or $PDK_ROOT/sky130A/libs.tech/combined."""
    if root is not None:
        return Path(root)
    if not os.environ.get("PDK_ROOT"):
        raise ModelError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


class Kit:
    """The kit's continuous models under root/continuous, read once each and evaluated by corner.

    root defaults to $PDK_ROOT/sky130A/libs.tech/combined.
    """

    def __init__(self, root=None):
        self.root = combined_folder(root)
        self.folder = self.root / "continuous"
        if not self.folder.is_dir():
            raise ModelError(f"no continuous model folder at {self.folder}")
        self.files = {}
        self.corner_scopes = {}
        self.file_scopes = {}

    def file(self, name):
        if name not in self.files:
            self.files[name] = read_spice(self.folder / name)
        return self.files[name]

    def scope(self, corner, name):
        """The global parameters at a corner, with the top-level ones of model file name in front."""
        key = (corner.process, corner.res, corner.cap)
        if key not in self.corner_scopes:
            values = dict(SWITCHES)
            for part in (f"parameters_fet_{corner.process}.spice", f"parameters_res_{corner.res}.spice",
                         f"parameters_cap_{corner.cap}.spice", "models_global.spice"):
                values.update(self.file(part).params)
            self.corner_scopes[key] = Scope(values)
        if (key, name) not in self.file_scopes:
            self.file_scopes[key, name] = Scope(self.file(name).params, self.corner_scopes[key])
        return self.file_scopes[key, name]

    def instance(self, corner, name, device, w_um, l_um):
        """A subckt of model file name and the scope of one instance of it, w by l with mult = 1."""
        block = self.file(name).subckts.get(device.lower())
        if block is None:
            raise ModelError(f"no subckt {device} in {self.folder / name}")
        sizes = {"w": float(w_um), "l": float(l_um), "mult": 1.0}
        return block, Scope({**block.params, **sizes}, self.scope(corner, name))

    def parameter(self, corner, name, parameter):
        try:
            return self.scope(corner, name).lookup(parameter)
        except KeyError:
            raise ModelError(f"{parameter} is not defined in the kit's parameters at {corner.name}") from None

    def mim(self, corner):
        """The sky130_fd_pr__cap_mim_m3_1 model at a corner, from sw_cap_mim_ca and sw_cap_mim_dw."""
        mim = Mim(self.parameter(corner, CAPACITORS, "sw_cap_mim_ca"),
                  self.parameter(corner, CAPACITORS, "sw_cap_mim_dw") / SCALE)
        # Check the formula against the kit's subckt at two shapes, which an
        # added perimeter term would fail
        for w_um, l_um in ((1.0, 1.0), (20.0, 3.0)):
            block, scope = self.instance(corner, CAPACITORS, MIM, w_um, l_um)
            plates = [element for element in block.elements if element.words[0].startswith("c")]
            if any(set(element.words[1:3]) != set(block.ports[:2]) for element in plates):
                raise ModelError(f"{MIM} has a capacitor that does not join its two plates")
            subckt = sum(card_value(element, "c", scope) for element in plates)
            if abs(subckt / mim.capacitance(w_um, l_um) - 1) > 1e-9:
                raise ModelError(f"{MIM} gives {subckt:.6g} F at {w_um} by {l_um} um, not area times "
                                 f"(w + {mim.grow_um:.6g})(l + {mim.grow_um:.6g}) = "
                                 f"{mim.capacitance(w_um, l_um):.6g} F")
        return mim

    def resistor(self, device, w_um, l_um, corner):
        """Resistance in ohm of a kit resistor at the corner's temperature.

        The subckt's resistors must form one chain between its first two
        ports, as the heads and body of res_high_po do. Each is its model's
        rsh times l over w, with the model's tc1 and tc2 about its tnom.
        """
        block, scope = self.instance(corner, RESISTORS, device, w_um, l_um)
        remaining = [element for element in block.elements if element.words[0].startswith("r")]
        node, total = block.ports[0], 0.0
        # Walk the chain from the first port to the second
        while node != block.ports[1]:
            steps = [element for element in remaining if node in element.words[1:3]]
            if len(steps) != 1 or len(steps[0].words) < 4:
                raise ModelError(f"{device}: the resistors do not form one chain of model resistors "
                                 f"from {block.ports[0]} to {block.ports[1]}")
            element = steps[0]
            remaining.remove(element)
            node = element.words[2] if element.words[1] == node else element.words[1]
            model = block.models.get(element.words[3])
            if model is None:
                raise ModelError(f"{element.path}:{element.line}: no model card {element.words[3]} in {device}")
            rise = corner.temp - card_value(model, "tnom", scope, 27.0)
            heating = 1 + card_value(model, "tc1", scope, 0.0) * rise + card_value(model, "tc2", scope, 0.0) * rise ** 2
            squares = card_value(element, "l", scope) / card_value(element, "w", scope)
            total += card_value(model, "rsh", scope) * squares * heating
        if remaining:
            raise ModelError(f"{device}: resistor {remaining[0].words[0]} is off the chain between its ports")
        return total

    def mos(self, device, w_um, l_um, corner):
        """The model bin that ngspice picks for a w by l device at a corner, with the wrapper's delvto."""
        block, scope = self.instance(corner, FETS, device, w_um, l_um)
        transistors = [element for element in block.elements if element.words[0].startswith("m")]
        if len(transistors) != 1 or len(transistors[0].words) < 6:
            raise ModelError(f"{device} does not wrap exactly one transistor")
        transistor = transistors[0]
        base = transistor.words[5]
        length = card_value(transistor, "l", scope) * SCALE
        width = card_value(transistor, "w", scope) * SCALE
        cards = [card for name, card in block.models.items() if name == base or name.startswith(f"{base}.")]
        chosen = [card for card in cards if holds(card, "l", length, scope) and holds(card, "w", width, scope)]
        if not chosen:
            raise ModelError(f"{device}: no bin of {base} holds w = {w_um} um, l = {l_um} um "
                             "(ngspice: could not find a valid modelname)")
        if len(chosen) > 1:
            raise ModelError(f"{device}: bins {', '.join(card.words[1] for card in chosen)} overlap "
                             f"at w = {w_um} um, l = {l_um} um")
        card = chosen[0]

        for name in OMITTED:
            if card_value(card, name, scope, 0.0) != 0.0:
                raise ModelError(f"{card.path}:{card.line}: {card.words[1]} has {name} other than 0")
        unbinned = {name: card_value(card, name, scope) for name in CARD}
        unit = SCALE if card_value(card, "binunit", scope, 1.0) == 1.0 else 1.0
        leff = (length - 2 * unbinned["lint"]) / unit
        weff = (width - 2 * unbinned["wint"]) / unit

        def binned(name):
            return (card_value(card, name, scope) + card_value(card, f"l{name}", scope, 0.0) / leff
                    + card_value(card, f"w{name}", scope, 0.0) / weff
                    + card_value(card, f"p{name}", scope, 0.0) / (leff * weff))

        polarity = {"nmos": 1, "pmos": -1}.get(card.words[2])
        if polarity is None:
            raise ModelError(f"{card.path}:{card.line}: {card.words[1]} is {card.words[2]}, not nmos or pmos")
        vth0 = binned("vth0") + card_value(transistor, "delvto", scope, 0.0)
        return MosModel(
            bin=card.words[1], polarity=polarity,
            cox_f_per_um2=unbinned["epsrox"] * EPS0 / unbinned["toxe"] * SCALE ** 2,
            vth0=vth0, threshold_v=polarity * vth0,
            u0=binned("u0") * card_value(transistor, "mulu0", scope, 1.0),
            **{name: binned(name) for name in BINNED if name not in ("vth0", "u0")},
            **{name: value for name, value in unbinned.items() if name != "epsrox"})

