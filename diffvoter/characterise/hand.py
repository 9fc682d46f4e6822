"""Hand estimate of input capacitance"""

import ast
import os
import re
from dataclasses import dataclass
from pathlib import Path

# as in the PSP 103 source
EPSILON_0 = 8.8541878176e-12
MICRON = 1e-6

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_FILE = "cornerMOSlv.lib"

# PSP 103 global-geometry parameters behind the gate charge
NEEDED = ("swgeo", "swjunasym", "toxo", "epsroxo", "toxovo", "lov", "cfrw",
          "lvaro", "lvarl", "lvarw", "lap", "dlq", "wvaro", "wvarl", "wvarw", "wot", "dwq")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


class ModelError(ValueError):
    """A model file or parameter that cannot be read"""


def spice_number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(path: Path) -> list[str]:
    """Lines of a SPICE file with comments dropped and + continuations joined"""
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(text: str) -> dict[str, str]:
    found = {}
    for name, value in ASSIGNMENT.findall(text):
        found[name.lower()] = value.strip("'{}").strip()
    return found


def evaluate(expression: str, names: dict[str, str], where: str, depth: int = 0) -> float:
    """Arithmetic of a SPICE parameter expression; names are expanded from `names`"""
    if depth > 20:
        raise ModelError(f"{where}: parameters refer to each other in a loop")
    text = SUFFIXED.sub(lambda match: repr(spice_number(match.group(0))), expression.lower())
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"{where}: cannot parse {expression!r}") from None

    def value(node) -> float:
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](value(node.left), value(node.right))
            except ZeroDivisionError:
                raise ModelError(f"{where}: {expression!r} divides by zero") from None
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ModelError(f"{where}: {expression!r} uses {node.id}, which is not defined")
            return evaluate(names[node.id], names, f"{where} ({node.id})", depth + 1)
        raise ModelError(f"{where}: cannot evaluate {expression!r}")

    return value(tree)


def lib_section(path: Path, section: str) -> list[str]:
    lines = logical_lines(path)
    inside, body = False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl" and inside:
            return body
        elif inside:
            body.append(line)
    if inside:
        raise ModelError(f"{path}: section {section} has no .endl")
    raise ModelError(f"{path}: no section {section}")


def includes(lines: list[str], folder: Path) -> list[Path]:
    return [folder / line.split(None, 1)[1].strip().strip("'\"")
            for line in lines if line.split()[0].lower() == ".include" and len(line.split()) > 1]


def subckt(path: Path, device: str) -> tuple[list[str], str, list[str]] | None:
    """Ports, header and body of a .subckt, or None when the file has none by that name"""
    lines = logical_lines(path)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() != ".subckt" or len(words) < 2 or words[1].lower() != device.lower():
            continue
        ports = line.split("=", 1)[0].split()[2:]
        if "=" in line:
            ports = ports[:-1]
        body = []
        for inner in lines[index + 1:]:
            if inner.split()[0].lower() == ".ends":
                return ports, line, body
            body.append(inner)
        raise ModelError(f"{path}: .subckt {device} has no .ends")
    return None


def model_card(path: Path, model: str) -> dict[str, str] | None:
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == model.lower():
            return assignments(line)
    return None


@dataclass(frozen=True)
class GateParameters:
    """PSP 103 gate-charge parameters of one device at one corner"""
    device: str
    corner: str
    model: str
    values: dict[str, float]

    @property
    def oxide(self) -> float:
        """Oxide capacitance per area of the channel, F/m2"""
        return EPSILON_0 * self.values["epsroxo"] / self.values["toxo"]

    @property
    def overlap(self) -> float:
        """Gate to source (or drain) overlap capacitance per width, F/m"""
        return EPSILON_0 * self.values["epsroxo"] * self.values["lov"] / self.values["toxovo"]

    @property
    def fringe(self) -> float:
        """Outer fringe capacitance per width on each side, F/m"""
        return self.values["cfrw"] / MICRON

    def offsets(self, width: float, length: float) -> tuple[float, float]:
        """Length and width variation (delLPS, delWOD)"""
        values = self.values
        inverse_length, inverse_width = MICRON / length, MICRON / width
        length_variation = (values["lvaro"] * (1 + values["lvarl"] * inverse_length)
                            * (1 + values["lvarw"] * inverse_width))
        width_variation = (values["wvaro"] * (1 + values["wvarl"] * inverse_length)
                           * (1 + values["wvarw"] * inverse_width))
        return length_variation, width_variation

    def gate_length(self, width: float, length: float) -> float:
        """Channel length that PSP uses for the intrinsic charge (LEcv)"""
        length_variation, _ = self.offsets(width, length)
        return max(length + length_variation - 2 * self.values["lap"] + self.values["dlq"], 1e-9)

    def gate_width(self, width: float, length: float) -> float:
        """Width that PSP uses for the intrinsic and overlap charge (WEcv)"""
        _, width_variation = self.offsets(width, length)
        return max(width + width_variation - 2 * self.values["wot"] + self.values["dwq"], 1e-9)

    def fringe_width(self, width: float, length: float) -> float:
        """Width that PSP uses for the fringe charge (Wcv)"""
        _, width_variation = self.offsets(width, length)
        return max(width + width_variation + self.values["dwq"], 1e-9)


def models_folder(models: Path | None = None) -> Path:
    if models is not None:
        return Path(models)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return Path(root) / MODELS


def read_gate_parameters(device: str, corner: str, models: Path | None = None,
                         instance: dict[str, float] | None = None) -> GateParameters:
    """Oxide, overlap and fringe parameters of a kit device (sg13_lv_nmos) at a
    corner section of cornerMOSlv.lib (mos_tt).

    The corner section sets scale factors such as sg13g2_lv_nmos_toxo, the model
    card multiplies them in, and instance parameters fill in the rest. Magic's
    extracted netlists set pre_layout=0, which shortens dlq and lov, so pass the
    same value in `instance` when comparing with an extracted cell."""
    folder = models_folder(models)
    corner_file = folder / CORNER_FILE
    section = lib_section(corner_file, corner)
    names: dict[str, str] = {}
    for line in section:
        if line.split()[0].lower() == ".param":
            names.update(assignments(line.split(None, 1)[1] if len(line.split()) > 1 else ""))

    # find the device's subckt among the section's includes
    found = None
    for path in includes(section, corner_file.parent):
        found = subckt(path, device)
        if found:
            break
    if not found:
        raise ModelError(f"{corner_file}: no file included by {corner} holds .subckt {device}")
    ports, header, body = found

    # take the instance parameters from the subckt header, then the caller's
    defaults = {}
    for name, text in assignments(header).items():
        try:
            defaults[name] = spice_number(text)
        except ValueError:
            continue
    defaults.update({name.lower(): float(value) for name, value in (instance or {}).items()})
    for name, expected in (("ng", 1.0), ("rfmode", 0.0)):
        if defaults.get(name, expected) != expected:
            raise ModelError(f"{device}: only {name}={expected:g} is handled, got {defaults[name]:g}")

    # the first OSDI instance is the rfmode=0 branch
    instances = [line.split() for line in body if line[0].lower() == "n"]
    if not instances or len(instances[0]) <= len(ports) + 1:
        raise ModelError(f"{device}: no model instance in its .subckt")
    model = instances[0][len(ports) + 1]
    card = None
    for path in includes(body, corner_file.parent):
        card = model_card(path, model)
        if card is not None:
            break
    if card is None:
        raise ModelError(f"{device}: no file included by its .subckt holds .model {model}")

    context = {**names, **{name: repr(value) for name, value in defaults.items()}}
    values = {}
    for name in NEEDED:
        if name not in card:
            raise ModelError(f"{model} at {corner}: parameter {name} is missing")
        values[name] = evaluate(card[name], context, f"{model} at {corner}: {name}")

    # the formulas below are those of the global model with symmetric overlaps
    if values["swgeo"] != 1:
        raise ModelError(f"{model}: swgeo={values['swgeo']:g}, only the global model (1) is handled")
    if values["swjunasym"] != 0:
        raise ModelError(f"{model}: swjunasym={values['swjunasym']:g}, asymmetric overlaps are not handled")
    for name in ("toxo", "epsroxo", "toxovo", "lov"):
        if not values[name] > 0:
            raise ModelError(f"{model} at {corner}: {name} = {values[name]:g} is not positive")
    if values["cfrw"] < 0:
        raise ModelError(f"{model} at {corner}: cfrw = {values['cfrw']:g} is negative")
    return GateParameters(device, corner, model, values)


@dataclass(frozen=True)
class Transistor:
    width: float
    length: float
    gate: GateParameters


@dataclass(frozen=True)
class Wiring:
    """Capacitance of an input net, in F"""
    fixed: float = 0.0
    to_output: float = 0.0


def read_wiring(netlist: Path, cell: str, pin: str, output: str) -> Wiring:
    """C lines of a cell's .subckt that touch the input pin"""
    found = subckt(netlist, cell)
    if not found:
        raise ModelError(f"{netlist}: no .subckt {cell}")
    fixed = to_output = 0.0
    touching = 0
    for line in found[2]:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"{netlist}: cannot read {line!r}")
        first, second = words[1].lower(), words[2].lower()
        try:
            value = spice_number(words[3])
        except ValueError:
            raise ModelError(f"{netlist}: cannot read the value of {line!r}") from None
        if pin.lower() not in (first, second) or first == second:
            continue
        touching += 1
        other = second if first == pin.lower() else first
        if other == output.lower():
            to_output += value
        else:
            fixed += value
    if not touching:
        raise ModelError(f"{netlist}: no C line on {pin} in {cell}")
    return Wiring(fixed, to_output)


@dataclass(frozen=True)
class InputCapacitance:
    """Charge over swing of an input, in F, with each term"""
    rise: float
    fall: float
    terms: dict[str, float]


def input_capacitance(nmos: Transistor, pmos: Transistor, wiring: Wiring = Wiring(),
                      output_swing: float = 1.0) -> InputCapacitance:
    """Input charge over swing of a static inverter, for a full input swing.

    Included, as linear capacitors: the channel charge COX = oxide x WEcv x LEcv
    over the whole swing, the overlap and outer fringe capacitance on source and
    drain sides, and the wiring of the input net. Gate-drain terms and wiring to
    the output see the input swing plus the output swing, the Miller doubling
    when output_swing is 1 (the output moves rail to rail inside the window).

    Left out: the bias dependence of the channel charge (below threshold only
    depletion charge is drawn, so COX x VDD is an upper bound), poly depletion
    and the quantum-mechanical correction in inversion, the bias dependence of
    the overlap charge (PSP depletes the overlap region, doping novo), gate-bulk
    overlap (cgbovl, below 0.01 fF for dv_inv_1) and gate leakage. Most of these
    make the estimate read high.

    Gate charge depends only on the terminal voltages, so once the output has
    settled the rise and fall figures are the same."""
    terms = {}
    for name, transistor in (("nmos", nmos), ("pmos", pmos)):
        gate, width, length = transistor.gate, transistor.width, transistor.length
        channel = gate.oxide * gate.gate_width(width, length) * gate.gate_length(width, length)
        overlap = gate.overlap * gate.gate_width(width, length)
        fringe = gate.fringe * gate.fringe_width(width, length)
        terms[f"{name} channel"] = channel
        terms[f"{name} source overlap and fringe"] = overlap + fringe
        terms[f"{name} drain overlap and fringe"] = (overlap + fringe) * (1 + output_swing)
    terms["wiring"] = wiring.fixed
    terms["wiring to output"] = wiring.to_output * (1 + output_swing)
    total = sum(terms.values())
    if not total > 0:
        raise ModelError(f"input capacitance {total:g} F is not positive")
    return InputCapacitance(total, total, terms)
