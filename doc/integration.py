"""Levels, timing and results that the datasheet reads from the netlists, benches, logic and notes."""

import ast
import operator
import os
import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class SourceError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise SourceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, parameters, source):
    """A SPICE value: a number, or an expression in braces of numbers, parameters and + - * /."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    expression = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])(?![\w])",
                        lambda match: repr(spice_number(match.group(0))), text[1:-1], flags=re.IGNORECASE)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise SourceError(f"{source}: unknown parameter {node.id} in {text}")
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise SourceError(f"{source}: unsupported expression {text}")

    try:
        return value(ast.parse(expression, mode="eval").body)
    except SyntaxError:
        raise SourceError(f"{source}: unparsed expression {text}") from None


class Netlist:
    """A SPICE file's lines with continuations joined and comments dropped, and its .param values."""

    def __init__(self, path, parameters=None, root=None):
        if not os.path.isfile(path):
            raise SourceError(f"{path}: no such file")
        self.path = path
        self.name = os.path.relpath(path, root or os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
        self.lines = []
        with open(path) as handle:
            for line in handle:
                text = line.split(";")[0].rstrip()
                if not text.strip() or text.lstrip().startswith("*"):
                    continue
                if text.startswith("+") and self.lines:
                    self.lines[-1] += " " + text[1:].strip()
                else:
                    self.lines.append(text.strip())
        self.parameters = dict(parameters or {})
        for line in self.lines:
            if line.lower().startswith(".param"):
                for word in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    self.parameters[word[0].lower()] = evaluate(word[1], self.parameters, self.path)

    def ports(self, subcircuit):
        for line in self.lines:
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subcircuit:
                return words[2:]
        raise SourceError(f"{self.path}: no subcircuit {subcircuit}")

    def element(self, name):
        """The words of an element line, found by its instance name."""
        for line in self.lines:
            words = split_words(line)
            if words[0].lower() == name.lower():
                return words
        raise SourceError(f"{self.path}: no element {name}")

    def value(self, name, index=3):
        return evaluate(self.element(name)[index], self.parameters, self.path)

    def source_points(self, name):
        """(time, value) pairs of a source's pwl(), or the pulse() fields of a pulse source."""
        line = " ".join(self.element(name))
        match = re.search(r"(pwl|pulse)\s*\(([^()]*(?:\{[^}]*\}[^()]*)*)\)", line, re.IGNORECASE)
        if not match:
            raise SourceError(f"{self.path}: {name} has no pwl or pulse")
        values = [evaluate(word, self.parameters, self.path) for word in split_words(match.group(2))]
        if match.group(1).lower() == "pulse":
            return values
        if len(values) % 2:
            raise SourceError(f"{self.path}: {name} has an odd number of pwl values")
        return list(zip(values[0::2], values[1::2]))

    def driver(self, node):
        """The standard cell whose output is node, as (instance, cell)."""
        for line in self.lines:
            words = line.split()
            if words[0].lower().startswith("x") and words[-1].startswith("sky130_fd_sc_hd__") and words[-2] == node:
                return words[0], words[-1]
        raise SourceError(f"{self.path}: no standard cell drives {node}")


def split_words(text):
    """Words of a line, keeping a braced expression with spaces as one word."""
    return re.findall(r"\{[^}]*\}|[^\s(),]+\([^)]*\)|[^\s(),]+", text)


# calibration logic

def logic_parameters(path):
    if not os.path.isfile(path):
        raise SourceError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    for name in ("BITS", "SETTLE", "VOTES"):
        if name not in found:
            raise SourceError(f"{path}: no parameter {name}")
    return found


def bridged_nets(top):
    """Nets that the top level's bridges carry into the logic and out of it."""
    into, out = None, None
    for line in top.lines:
        lists = re.findall(r"\[([^\]]*)\]", line)
        if line.lower().startswith("abin") and len(lists) == 2:
            into = lists[0].split()
        if line.lower().startswith("about") and len(lists) == 2:
            out = lists[1].split()
    if into is None or out is None:
        raise SourceError(f"{top.path}: no abin and about bridges")
    return into, out


# notes

def markdown_table(path, heading):
    """Header and rows of the first table under a heading of a Markdown file."""
    if not os.path.isfile(path):
        raise SourceError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^##+ {re.escape(heading)}\s*$(.*?)(?=^##+ |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SourceError(f"{path}: no section {heading}")
    lines = [line.strip() for line in match.group(1).splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise SourceError(f"{path}: no table under {heading}")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    header, rows = cells[0], [row for row in cells[2:]]
    for row in rows:
        if len(row) != len(header):
            raise SourceError(f"{path}: a row of the table under {heading} has {len(row)} cells for {len(header)}")
    return header, rows
