import ast
import math
import operator
import re
from dataclasses import dataclass
from functools import lru_cache

from cotally.kits import get_kit


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Source:
    coefficients: str  # file with the .param mismatch constants, under PDK_ROOT
    formulas: str  # file with the device subcircuits that apply them
    unit: float  # formula length unit per um
    multiplier: str
    switches: dict
    current_terms: tuple  # instance parameters drawn for the current factor
    cancelled: str = ""  # names taken as zero because they cancel in the spread


SOURCES = {
    "sky130": Source(
        coefficients="sky130A/libs.tech/combined/continuous/models_global.spice",
        formulas="sky130A/libs.tech/combined/continuous/models_fet.spice",
        unit=1.0,
        multiplier="mult",
        switches={"mismatch_factor": 1.0, "mc_mm_switch": 1.0},
        current_terms=(),  # SKY130 draws only delvto in mismatch, so its current factor does not vary
        cancelled=r"sw_vth0_\w+",
    ),
    "sg13g2": Source(
        coefficients="ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
        formulas="ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
        unit=1e-6,
        multiplier="m",
        switches={"mm_ok": 1.0},
        current_terms=("factuo", "w", "l"),
    ),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
ASSIGNMENT = re.compile(r"(?<![\w.!<>=])([a-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
TERNARY = re.compile(r"\(([^()?:]+)\?([^()?:]+):([^()?:]+)\)")


# PUBLIC
def threshold_sigma(kit_name, kind, w_um, l_um, mult=1):
    """One-sigma threshold mismatch of one device in volts, from the kit's own Monte Carlo formula."""
    return spread(kit_name, kind, w_um, l_um, mult, "delvto", relative=False)


def current_factor_sigma(kit_name, kind, w_um, l_um, mult=1):
    """One-sigma relative mismatch of the current factor from mobility, width and length."""
    check_size(kit_name, kind, w_um, l_um, mult)
    kit_source = source(kit_name)
    card, _, path = instance_card(kit_name, kind)
    unread = sorted({"factuo", "mulu0"} & set(card) - set(kit_source.current_terms))
    if unread:
        raise MismatchError(f"{path}: {subcircuit(kit_name, kind)} also draws {', '.join(unread)}, which is not read here")
    terms = [spread(kit_name, kind, w_um, l_um, mult, name, relative=True) for name in kit_source.current_terms]
    return math.sqrt(sum(term**2 for term in terms))


def check_size(kit_name, kind, w_um, l_um, mult):
    for name, value in (("W", w_um), ("L", l_um), ("multiplier", mult)):
        try:
            usable = not isinstance(value, bool) and math.isfinite(value) and value > 0
        except TypeError:
            usable = False
        if not usable:
            raise ValueError(f"{kit_name} {kind}: {name} must be positive and finite, not {value!r}")


# DRAWS
def spread(kit_name, kind, w_um, l_um, mult, parameter, relative):
    """Change of one instance parameter for a one-sigma draw of its agauss()."""
    check_size(kit_name, kind, w_um, l_um, mult)
    kit_source = source(kit_name)
    card, params, path = instance_card(kit_name, kind)
    if parameter not in card:
        raise MismatchError(f"{path}: the {subcircuit(kit_name, kind)} instance has no {parameter}")

    given = {"w": w_um * kit_source.unit, "l": l_um * kit_source.unit, kit_source.multiplier: float(mult)}
    given.update(kit_source.switches)
    names = Names(given, params, coefficients(kit_name), kit_source.cancelled, path)
    nominal = names.evaluate(card[parameter], parameter, draw=0.0)
    drawn = names.evaluate(card[parameter], parameter, draw=1.0)
    if names.draws != 1:
        raise MismatchError(f"{path}: {parameter} of {subcircuit(kit_name, kind)} has {names.draws} agauss draws, not one")
    if not relative:
        return abs(drawn - nominal)
    if nominal == 0:
        raise MismatchError(f"{path}: {parameter} of {subcircuit(kit_name, kind)} is zero at nominal")
    return abs((drawn - nominal) / nominal)


class Names:
    def __init__(self, given, params, constants, cancelled, path):
        self.given = given
        self.params = params
        self.constants = constants
        self.cancelled = re.compile(cancelled) if cancelled else None
        self.path = path
        self.draws = 0
        self.sites = set()
        self.active = set()

    def evaluate(self, text, where, draw):
        self.draw = draw
        self.sites = set()
        try:
            value = self.expression(text, where, self.path)
        except (ArithmeticError, ValueError) as error:
            raise MismatchError(f"{self.path}: {where} = {text.strip()} cannot be evaluated ({error})") from None
        if not math.isfinite(value):
            raise MismatchError(f"{self.path}: {where} = {text.strip()} is not finite")
        self.draws = len(self.sites)
        return value

    def expression(self, text, where, path):
        python = text.strip().strip("{}'").lower()
        while TERNARY.search(python):
            python = TERNARY.sub(r"((\2) if (\1) else (\3))", python)
        try:
            tree = ast.parse(python.strip(), mode="eval")
        except SyntaxError:
            raise MismatchError(f"{path}: cannot read {where} = {text.strip()}") from None
        return self.node(tree.body, where, path)

    def lookup(self, name, where):
        if name in self.given:
            return self.given[name]
        if name in self.active:
            raise MismatchError(f"{self.path}: {name} refers to itself")
        for table, path in ((self.params, self.path), (self.constants.values, self.constants.path)):
            if name in table:
                self.active.add(name)
                try:
                    return self.expression(table[name], name, path)
                finally:
                    self.active.discard(name)
        if self.cancelled and self.cancelled.fullmatch(name):
            return 0.0
        raise MismatchError(f"{self.constants.path}: no value for {name}, which {where} in {self.path} needs")

    def node(self, node, where, path):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.lookup(node.id, where)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand, where, path)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, where, path), self.node(node.right, where, path))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARISONS:
            left = self.node(node.left, where, path)
            right = self.node(node.comparators[0], where, path)
            return float(COMPARISONS[type(node.ops[0])](left, right))
        if isinstance(node, ast.IfExp):
            chosen = node.body if self.node(node.test, where, path) else node.orelse
            return self.node(chosen, where, path)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.node(argument, where, path) for argument in node.args]
            if node.func.id == "agauss" and len(arguments) == 3:
                self.sites.add((path, where, node.lineno, node.col_offset))
                nominal, deviation, sigmas = arguments
                return nominal + self.draw * deviation / sigmas
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*arguments)
        raise MismatchError(f"{path}: cannot evaluate {where}, '{ast.unparse(node)}' is not a plain expression")


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv, ast.Pow: operator.pow}
COMPARISONS = {ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt, ast.LtE: operator.le,
               ast.Gt: operator.gt, ast.GtE: operator.ge}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp}


# KIT FILES
def source(kit_name):
    kit = get_kit(kit_name)
    if kit.name not in SOURCES:
        raise MismatchError(f"no mismatch source for kit '{kit.name}'")
    return SOURCES[kit.name]


def subcircuit(kit_name, kind):
    kit = get_kit(kit_name)
    models = {"nmos": kit.nmos, "pmos": kit.pmos}
    if kind not in models:
        raise ValueError(f"kind must be nmos or pmos, not '{kind}'")
    return models[kind]


def kit_path(kit_name, relative):
    return get_kit(kit_name).pdk_root / relative


@dataclass(frozen=True)
class Constants:
    path: str
    values: dict


def coefficients(kit_name):
    path = kit_path(kit_name, source(kit_name).coefficients)
    return Constants(str(path), parsed_params(*stamp(path)))


def instance_card(kit_name, kind):
    """The parameters on the device card of the subcircuit and the subcircuit's own .param values."""
    path = kit_path(kit_name, source(kit_name).formulas)
    name = subcircuit(kit_name, kind)
    card, params = parsed_subcircuit(*stamp(path), name.lower())
    return card, params, str(path)


def stamp(path):
    try:
        status = path.stat()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the kit file ({error.strerror})") from None
    return str(path), status.st_mtime_ns, status.st_size


def statements(path):
    """Logical lines with continuations joined and comments removed."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MismatchError(f"{path}: cannot read the kit file ({error.strerror})") from None
    joined = []
    for line in text.lower().splitlines():
        line = re.split(r";|\$ |//", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if joined:
                joined[-1] += " " + stripped[1:]
            continue
        joined.append(stripped)
    return joined


def assignments(statement):
    return {name: value for name, value in ASSIGNMENT.findall(statement)}


@lru_cache(maxsize=8)
def parsed_params(path, modified, size):
    values = {}
    for statement in statements(path):
        if not statement.startswith(".param"):
            continue
        for name, value in assignments(statement[len(".param"):]).items():
            value = plain_number(value)
            if name in values and values[name] != value:
                raise MismatchError(f"{path}: {name} is set twice, to {values[name]} and {value}")
            values[name] = value
    return values


@lru_cache(maxsize=16)
def parsed_subcircuit(path, modified, size, name):
    inside = False
    found = False
    params, cards = {}, []
    for statement in statements(path):
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
            params.update(assignments(" ".join(words[2:])))
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
            break
        if words[0] == ".param":
            params.update(assignments(statement[len(".param"):]))
        elif not statement.startswith(".") and "delvto" in statement:
            cards.append(assignments(" ".join(words[1:])))
    if not found:
        raise MismatchError(f"{path}: no subcircuit {name}")
    if inside:
        raise MismatchError(f"{path}: subcircuit {name} has no .ends, the file looks truncated")
    if not cards:
        raise MismatchError(f"{path}: subcircuit {name} has no device card with delvto")

    # The SG13G2 subcircuits repeat the card under .if branches, so every copy must draw alike.
    card = {}
    for parameter in ("delvto", "factuo", "mulu0", "w", "l"):
        texts = {other.get(parameter) for other in cards}
        if len(texts) > 1:
            raise MismatchError(f"{path}: the device cards of {name} disagree on {parameter}")
        if None not in texts:
            card[parameter] = texts.pop()
    return card, {key: value for key, value in params.items()}


def plain_number(text):
    """A SPICE number with its suffix as text for the evaluator, or the expression unchanged."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return text
    scale = SUFFIXES.get(match.group(2), 1.0) if match.group(2) else 1.0
    return repr(float(match.group(1)) * scale)
