"""Capacitances read from SPICE netlists, with the kit's MIM densities read from its model library."""

import re
from pathlib import Path


class NetlistError(Exception):
    pass


# SPICE numbers and expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?[a-z]*|\.\d+(?:e[+-]?\d+)?[a-z]*)|([a-z_]\w*)|(\*\*|[-+*/()]))", re.I)


def number(text):
    """A SPICE number with its scale suffix (2.5u, 1.5E-15, 40f)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    value = float(match[1] + (match[2] or ""))
    return value * SUFFIXES.get((match[3] or "").lower(), 1.0)


def evaluate(text, scope=None):
    """An arithmetic expression of numbers and parameters, as in .param lines."""
    scope = scope or {}
    text = text.strip().strip("{}'\"")
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise NetlistError(f"cannot read '{text}'")
            break
        tokens.append(match[1] and ("number", number(match[1])) or match[2] and ("name", match[2].lower())
                      or ("operator", match[3]))
        position = match.end()

    def expression(index):
        value, index = term(index)
        while index < len(tokens) and tokens[index][1] in ("+", "-"):
            right, after = term(index + 1)
            value = value + right if tokens[index][1] == "+" else value - right
            index = after
        return value, index

    def term(index):
        value, index = factor(index)
        while index < len(tokens) and tokens[index][1] in ("*", "/"):
            right, after = factor(index + 1)
            value = value * right if tokens[index][1] == "*" else value / right
            index = after
        return value, index

    def factor(index):
        if index >= len(tokens):
            raise NetlistError(f"'{text}' ends early")
        kind, value = tokens[index]
        if value in ("-", "+"):
            inner, index = factor(index + 1)
            return (-inner if value == "-" else inner), index
        if value == "(":
            inner, index = expression(index + 1)
            if index >= len(tokens) or tokens[index][1] != ")":
                raise NetlistError(f"unbalanced brackets in '{text}'")
            return power(inner, index + 1)
        if kind == "number":
            return power(value, index + 1)
        if kind == "name":
            if value not in scope:
                raise NetlistError(f"unknown parameter '{value}' in '{text}'")
            return power(scope[value], index + 1)
        raise NetlistError(f"unexpected '{value}' in '{text}'")

    def power(base, index):
        if index < len(tokens) and tokens[index][1] == "**":
            exponent, index = factor(index + 1)
            return base ** exponent, index
        return base, index

    value, index = expression(0)
    if index != len(tokens):
        raise NetlistError(f"cannot read '{text}'")
    return value


# netlist structure

def cards(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: '{line}'")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def split_parameters(words):
    """Positional words and key=value pairs, with spaces around '=' allowed."""
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    positional, named = [], {}
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            named[key] = value
        else:
            positional.append(word)
    return positional, named


class Element:
    def __init__(self, card):
        words = card.split()
        self.name = words[0]
        positional, self.parameters = split_parameters(words[1:])
        if self.name.startswith("x"):
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: '{card}'")
            self.nodes, self.model = positional[:-1], positional[-1]
        else:
            self.nodes, self.model = positional[:2], None
            self.value = positional[2] if len(positional) > 2 else self.parameters.get("c")


class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports, self.elements = name, ports, []

    def nodes(self):
        return {node for element in self.elements for node in element.nodes}


def subcircuits(text):
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current and not words[0].startswith("."):
            current.elements.append(Element(card))
    if current:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


def read(path):
    return subcircuits(Path(path).read_text())


# kit MIM capacitor

class Mim:
    """cap_cmim of the corner: CJ per um2 of plate and CJSW per um of edge, with its temperature
    coefficients, read from the section of cornerCAP.lib that the header calls."""

    def __init__(self, area, edge, scale, tc1, tc2, tnom, temp):
        self.area, self.edge, self.scale = area, edge, scale
        self.factor = 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2

    def value(self, width, length):
        width, length = width / self.scale, length / self.scale
        return (self.area * width * length + self.edge * 2 * (width + length)) * self.factor


def library_section(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise NetlistError(f"no section {name} in {path}")
    return match[1]


def parameter_lines(text, scope):
    for card in cards(text):
        if card.startswith(".param"):
            positional, named = split_parameters(card.split()[1:])
            for key, value in named.items():
                scope[key] = evaluate(value, scope)
    return scope


def mim(header_path):
    header = Path(header_path).read_text()
    called = re.search(r"^\.lib\s+(\S*cornercap\.lib)\s+(\w+)\s*$", header, re.M | re.I)
    temperature = re.search(r"^\.temp\s+(\S+)", header, re.M | re.I)
    if not called or not temperature:
        raise NetlistError(f"{header_path} calls no cornerCAP.lib section or sets no .temp")
    library = Path(called[1].strip("\"'"))
    section = library_section(library, called[2])
    scope = parameter_lines(section, {})
    included = [library.parent / line.split()[1].strip("\"'") for line in cards(section)
                if line.startswith(".include")]
    for path in included:
        text = path.read_text().lower()
        model = re.search(r"^\.model\s+(\w+)\s+c\s*\((.*?)\)", text, re.M | re.S)
        body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.M | re.S)
        if not model or not body:
            continue
        _, settings = split_parameters(model[2].replace("\n+", " ").split())
        local = parameter_lines(body[1], dict(scope))
        try:
            return Mim(area=evaluate(settings["cj"], scope), edge=evaluate(settings.get("cjsw", "0"), scope),
                       scale=local["sf"], tc1=evaluate(settings.get("tc1", "0"), scope),
                       tc2=evaluate(settings.get("tc2", "0"), scope),
                       tnom=evaluate(settings.get("tnom", "27"), scope), temp=evaluate(temperature[1]))
        except KeyError as missing:
            raise NetlistError(f"cap_cmim in {path} has no {missing}") from None
    raise NetlistError(f"no cap_cmim subcircuit in the files that {library} {called[2]} includes")


# capacitors of a subcircuit

def capacitors(cell, kit):
    """(node, node, farads) for every capacitor element and cap_cmim instance of a cell."""
    found = []
    for element in cell.elements:
        if element.model == "cap_cmim":
            if len(element.nodes) != 2:
                raise NetlistError(f"{cell.name}: {element.name} has {len(element.nodes)} nodes")
            try:
                width, length = number(element.parameters["w"]), number(element.parameters["l"])
            except KeyError:
                raise NetlistError(f"{cell.name}: {element.name} has no w or l") from None
            multiple = number(element.parameters.get("m", "1"))
            found.append((*element.nodes, multiple * kit.value(width, length)))
        elif element.name.startswith("c"):
            if element.value is None:
                raise NetlistError(f"{cell.name}: {element.name} has no value")
            found.append((*element.nodes, number(element.value)))
    return found


def between(found, first, second):
    return sum(value for a, b, value in found if {a, b} == {first, second})


def attached(found, node, others=()):
    """Capacitance from node to every node not in others."""
    return sum(value for a, b, value in found
               if node in (a, b) and a != b and (b if a == node else a) not in others)
