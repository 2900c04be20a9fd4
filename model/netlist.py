"""The signal path as drawn in spice/chain.spice: stages, slice counts and coils."""

import ast
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GAIN_CELLS = ("first_stage", "gain_stage", "stage2", "stage3", "stage4")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    """A brace expression of numbers, names and + - * /."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise NetlistError(f"can't evaluate {expression!r}")
    return walk(ast.parse(expression.strip("{} "), mode="eval"))


def subcircuit(text, name):
    """Instance lines of one .subckt, as (ports, lines)."""
    lines, ports, inside = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(words)
    raise NetlistError(f"no .subckt {name}")


@dataclass
class Coil:
    name: str
    a: str
    b: str
    l: float
    r: float


@dataclass
class Stage:
    name: str
    cell: str
    instances: list
    g: str
    d: str
    gn: str
    l1: str
    l2: str
    coils: dict = field(default_factory=dict)

    @property
    def slices(self):
        return len(self.instances)


@dataclass
class Chain:
    ports: list
    stages: list
    driver: tuple
    input_coil: Coil
    termination: list
    coils: list


def series_resistance(inductor_text):
    """The coil's series resistance as a function of L, from the inductor subcircuit."""
    ports, lines = subcircuit(inductor_text, "inductor")
    resistors = [words for words in lines if words[0].lower().startswith("r")]
    if len(resistors) != 1:
        raise NetlistError("the inductor subcircuit should hold one resistor")
    expression = resistors[0][3]
    return lambda l: float(evaluate(expression, {"l": l}))


def parameters(folder, text):
    """The .param values of the files that a deck includes from its own folder."""
    names = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            continue
        for statement in (folder / words[1]).read_text().splitlines():
            if not statement.lower().startswith(".param"):
                continue
            name, equals, value = statement[len(".param"):].partition("=")
            if not equals or not name.strip():
                raise NetlistError(f"{words[1]}: can't read {statement!r}")
            names[name.strip()] = spice_number(value)
    return names


def value(text, names):
    if text.startswith("{"):
        return float(evaluate(text, names))
    return spice_number(text)


def read_chain(folder):
    folder = Path(folder)
    resistance = series_resistance((folder / "inductor.spice").read_text())
    chain_text = (folder / "chain.spice").read_text()
    names = parameters(folder, chain_text)
    ports, lines = subcircuit(chain_text, "chain")
    vdd = ports[2]

    coils, stages, driver, others = [], {}, None, []
    for words in lines:
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        plain = [word for word in words if "=" not in word]
        cell = plain[-1]
        if cell == "inductor":
            l = value(params["l"], names)
            coils.append(Coil(words[0], plain[1], plain[2], l, resistance(l)))
        elif cell in GAIN_CELLS:
            g, d, gn, l1, l2 = plain[1:6]
            key = (g, d, gn, l1, l2)
            if key not in stages:
                stages[key] = Stage(f"stage{len(stages) + 1}", cell, [], g, d, gn, l1, l2)
            stages[key].instances.append(words[0])
        elif cell == "driver":
            driver = (plain[1], plain[2])
        else:
            others.append(words)
    if not stages or driver is None:
        raise NetlistError("chain.spice has no gain stage or no driver")

    def coil_between(a, b):
        found = [coil for coil in coils if {coil.a, coil.b} == {a, b}]
        if len(found) != 1:
            raise NetlistError(f"expected one coil between {a} and {b}, found {len(found)}")
        return found[0]

    stages = list(stages.values())
    for stage in stages:
        stage.coils = {"l1": coil_between(stage.l1, vdd), "l2": coil_between(stage.l2, vdd),
                       "l3": coil_between(stage.d, stage.gn)}
    pd = ports[0]
    input_coil = coil_between(pd, stages[0].g)
    termination = [words for words in others if pd in words[1:]]
    return Chain(ports, stages, driver, input_coil, termination, coils)
