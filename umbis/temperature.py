# ----------------------------------------------------------------------------
# temperature.py : xhigh_po body temperature scaling
# ----------------------------------------------------------------------------

import ast
import re
from dataclasses import dataclass
from pathlib import Path

from umbis import UmbisError
from umbis.kit import DEFAULT_KIT, XHIGH_BODY, XHIGH_RESISTORS
from umbis.spice import corner_header, logical_lines

# ngspice 45 turns the kit's xhigh_po body, a resistor whose value holds
# v(), into a behavioural source and drops the tc1 and tc2 of its resbody
# model. The heads keep theirs. Lengthening the body by the coefficients'
# factor at the corner's temperature puts the drift back.
SUBCIRCUIT = XHIGH_BODY
BODY_MODEL = "resbody"


class TemperatureError(UmbisError):
    pass


@dataclass(frozen=True)
class BodyCoefficients:
    """The xhigh_po body's temperature terms at one corner; length_offset is what the model takes
    off the drawn length before the sheet resistance applies, in um."""
    tc1:           float
    tc2:           float
    tnom:          float
    length_offset: float

    def factor(self, temp):
        delta = temp - self.tnom
        return 1 + self.tc1 * delta + self.tc2 * delta * delta

    def length(self, length, temp):
        """The drawn length whose body, without the coefficients, equals the given one's with them."""
        if length <= self.length_offset:
            raise TemperatureError(f"a {length:g} um xhigh_po segment is no longer than the model's "
                                   f"{self.length_offset:g} um end allowance")
        return self.length_offset + self.factor(temp) * (length - self.length_offset)


# ----------------------------------------------------------------------------
# Kit expressions
# ----------------------------------------------------------------------------

def evaluate(text, names, where):
    """A number from a kit expression of numbers, names, + - * / and brackets."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise TemperatureError(f"{where}: cannot read the expression {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise TemperatureError(f"{where}: {node.id} is not set")
            return names[key]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            inner = value(node.operand)
            return inner if isinstance(node.op, ast.UAdd) else -inner
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise TemperatureError(f"{where}: division by zero in {text!r}")
            return left / right
        raise TemperatureError(f"{where}: {text!r} holds more than numbers, names and + - * /")

    return value(tree.body)


def _parameters(lines, names, where):
    """Adds every .param of the lines to names, in order; the kit's Monte Carlo terms after a
    braced value are left out, because their switches are 0 in the corner sections."""
    for line in lines:
        if not re.match(r"^\.param\s", line, re.I):
            continue
        for found in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", line[len(".param"):]):
            names[found[1].lower()] = evaluate(found[2], names, where)
    return names


def _included(header, name):
    found = re.findall(rf"^\.include\s+(\S*{re.escape(name)})\s*$", header, re.M)
    if len(found) != 1:
        raise TemperatureError(f"the corner header includes {len(found)} files named {name}, expected one")
    path = Path(found[0])
    if not path.is_file():
        raise TemperatureError(f"the kit file {path} does not exist")
    return path


def body_coefficients(corner, kit_name=DEFAULT_KIT, header=None):
    """The xhigh_po body's tc1, tc2 and tnom at the corner's resistor setting, from the kit's files."""
    header = header if header is not None else corner_header(corner, kit_name=kit_name)
    names = _parameters(logical_lines(header), {}, f"corner {corner.name}")

    # Sheet resistance of the corner
    parameters = [path for path in re.findall(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", header, re.M)]
    if len(parameters) != 1:
        raise TemperatureError(f"the corner header of {corner.name} includes {len(parameters)} resistor "
                               "parameter files, expected one")
    parameters = Path(parameters[0])
    if not parameters.is_file():
        raise TemperatureError(f"the kit file {parameters} does not exist")
    _parameters(logical_lines(parameters.read_text()), names, parameters.name)

    # Body model of the xhigh_po subcircuit
    models = _included(header, "models_resistors.spice")
    lines = logical_lines(models.read_text())
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{SUBCIRCUIT}\s", line, re.I)), None)
    if start is None:
        raise TemperatureError(f"{models.name} has no subcircuit {SUBCIRCUIT}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"^\.ends", lines[index], re.I)), None)
    if end is None:
        raise TemperatureError(f"{models.name}: {SUBCIRCUIT} has no .ends")
    body = [line.split(";")[0] for line in lines[start:end]]

    offset = [re.search(r"\bleff\s*=\s*\{\s*l\s*-\s*([0-9.eE+-]+)\s*\}", line) for line in body]
    offset = [found for found in offset if found]
    if len(offset) != 1:
        raise TemperatureError(f"{models.name}: {SUBCIRCUIT} sets leff = l - offset {len(offset)} times, "
                               "expected once")
    model = [line for line in body if re.match(rf"^\.model\s+{BODY_MODEL}\s+r\b", line, re.I)]
    if len(model) != 1:
        raise TemperatureError(f"{models.name}: {SUBCIRCUIT} has {len(model)} .model {BODY_MODEL} lines, "
                               "expected one")
    terms = {}
    for key in ("tc1", "tc2", "tnom"):
        found = re.search(rf"\b{key}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", model[0], re.I)
        if not found:
            raise TemperatureError(f"{models.name}: .model {BODY_MODEL} gives no {key}")
        terms[key] = evaluate(found[1], names, f"{models.name} .model {BODY_MODEL}")
    return BodyCoefficients(terms["tc1"], terms["tc2"], terms["tnom"], float(offset[0][1]))


# ----------------------------------------------------------------------------
# Netlist copy
# ----------------------------------------------------------------------------

LENGTH = re.compile(r"(?<![\w.])l\s*=\s*([-+0-9.eE]+)(?![\w.])", re.I)


def scaled_netlist(text, coefficients, temp):
    """The netlist with every xhigh_po segment's length scaled for the temperature, and the count of
    segments scaled. A segment whose length is not a plain number is refused."""
    models = {name.lower() for name in XHIGH_RESISTORS}
    lines, count = [], 0
    for line in logical_lines(text):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if words and words[0][0].lower() == "x" and positional and positional[-1].lower() in models:
            found = LENGTH.findall(line)
            if len(found) != 1:
                raise TemperatureError(f"{words[0]}: expected one plain l= on the line, found {len(found)}")
            length = coefficients.length(float(found[0]), temp)
            line = LENGTH.sub(f"l={length:.6f}", line)
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count
