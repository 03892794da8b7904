import hashlib
import math
import re
import shutil
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# corner libraries and the section of each that a corner names
LIBRARIES = {
    "mos": ("cornerMOSlv.lib", "mos_{process}"),
    "res": ("cornerRES.lib", "res_{res}"),
    "cap": ("cornerCAP.lib", "cap_{cap}"),
}
# kit subcircuits that the flat path can serve
DEVICES = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {
    "max": max, "min": min, "abs": abs, "floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt,
    "exp": math.exp, "log": math.log, "pow": math.pow,
}


class FlatError(Exception):
    pass


# expressions

NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?([a-zA-Z]*)")
TOKEN = re.compile(r"\s*(?:(\*\*|<=|>=|==|!=|&&|\|\||[-+*/^()?:<>,!])|([A-Za-z_][A-Za-z0-9_.]*))")


def number(text):
    """A SPICE number with an optional scale suffix (2.9u, 55m, 1.5E-15); None if text is not one."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa + (exponent or ""))
    suffix = suffix.lower()
    if not suffix:
        return value
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    raise FlatError(f"unknown scale suffix in {text!r}")


def tokens(text):
    position = 0
    out = []
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = NUMBER.match(text, position)
        if match and (text[position].isdigit() or text[position] == "."):
            out.append(("number", number(match.group(0))))
            position = match.end()
            continue
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FlatError(f"cannot read {text!r} at {text[position:]!r}")
        operator, name = match.groups()
        out.append(("operator", operator) if operator else ("name", name.lower()))
        position = match.end()
    return out


class _Parser:
    # binding power of each binary operator
    BINARY = {"||": 1, "&&": 2, "==": 3, "!=": 3, "<": 4, ">": 4, "<=": 4, ">=": 4,
              "+": 5, "-": 5, "*": 6, "/": 6, "^": 8, "**": 8}

    def __init__(self, text, names):
        self.text = text
        self.items = tokens(text)
        self.position = 0
        self.names = names

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self, expected=None):
        item = self.peek()
        if item[0] is None or (expected is not None and item[1] != expected):
            raise FlatError(f"cannot read {self.text!r}: expected {expected or 'more'}")
        self.position += 1
        return item

    def expression(self):
        condition = self.binary(0)
        if self.peek() == ("operator", "?"):
            self.take("?")
            first = self.expression()
            self.take(":")
            second = self.expression()
            return first if condition else second
        return condition

    def binary(self, least):
        left = self.unary()
        while True:
            kind, operator = self.peek()
            power = self.BINARY.get(operator) if kind == "operator" else None
            if power is None or power <= least:
                return left
            self.take()
            # power is right-associative
            right = self.binary(power - 1 if operator in ("^", "**") else power)
            left = self.apply(operator, left, right)

    def apply(self, operator, left, right):
        if operator == "+":
            return left + right
        if operator == "-":
            return left - right
        if operator == "*":
            return left * right
        if operator == "/":
            if right == 0:
                raise FlatError(f"division by zero in {self.text!r}")
            return left / right
        if operator in ("^", "**"):
            return left ** right
        comparisons = {"==": left == right, "!=": left != right, "<": left < right, ">": left > right,
                       "<=": left <= right, ">=": left >= right, "&&": bool(left) and bool(right),
                       "||": bool(left) or bool(right)}
        return 1.0 if comparisons[operator] else 0.0

    def unary(self):
        kind, value = self.peek()
        if (kind, value) == ("operator", "-"):
            self.take()
            return -self.binary(7)
        if (kind, value) == ("operator", "+"):
            self.take()
            return self.binary(7)
        if (kind, value) == ("operator", "!"):
            self.take()
            return 0.0 if self.binary(7) else 1.0
        return self.atom()

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return value
        if (kind, value) == ("operator", "("):
            inner = self.expression()
            self.take(")")
            return inner
        if kind == "name":
            if self.peek() == ("operator", "("):
                if value not in FUNCTIONS:
                    raise FlatError(f"unknown function {value!r} in {self.text!r}")
                self.take("(")
                arguments = [self.expression()]
                while self.peek() == ("operator", ","):
                    self.take(",")
                    arguments.append(self.expression())
                self.take(")")
                return float(FUNCTIONS[value](*arguments))
            if value not in self.names:
                raise FlatError(f"unknown name {value!r} in {self.text!r}")
            return self.names[value]
        raise FlatError(f"cannot read {self.text!r}: unexpected {value!r}")


def evaluate(text, names):
    """Value of a SPICE parameter expression over the given names (lower case)."""
    text = text.strip()
    if len(text) >= 2 and text[0] in "'{" and text[-1] in "'}":
        text = text[1:-1]
    parser = _Parser(text, names)
    value = parser.expression()
    if parser.position != len(parser.items):
        raise FlatError(f"cannot read {text!r}: trailing {parser.items[parser.position][1]!r}")
    return float(value)


# library files

ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


def assignments(text):
    """key = value pairs of a parameter list; a value is quoted, braced or one word."""
    pairs = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise FlatError(f"cannot read parameters {text[position:]!r}")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return pairs


def logical_lines(path):
    """Lines of a SPICE file with + continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise FlatError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FlatError(f"{path}: continuation line with nothing before it")
            lines[-1] = (lines[-1][0] + " " + line.lstrip()[1:], lines[-1][1])
            continue
        lines.append((line.strip(), path.name))
    return lines


@dataclass
class Model:
    name: str
    kind: str
    parameters: list


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: list
    body: list


@dataclass
class Scope:
    parameters: list = field(default_factory=list)
    models: dict = field(default_factory=dict)
    subcircuits: dict = field(default_factory=dict)


def _model(line):
    text = line.split(None, 3)
    if len(text) < 3:
        raise FlatError(f"cannot read model line {line!r}")
    rest = text[3] if len(text) > 3 else ""
    rest = rest.strip()
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    return Model(text[1].lower(), text[2].lower(), assignments(rest))


def read_file(path, scope, section=None):
    """Parameters, models and subcircuits of a library file, or of one .lib section of it."""
    path = Path(path)
    lines = logical_lines(path)
    if section is not None:
        starts = [i for i, (line, _) in enumerate(lines) if line.lower().split()[:2] == [".lib", section.lower()]]
        if not starts:
            raise FlatError(f"{path.name} has no section {section}")
        ends = [i for i, (line, _) in enumerate(lines) if i > starts[0] and line.lower().startswith(".endl")]
        if not ends:
            raise FlatError(f"{path.name}: section {section} has no .endl")
        lines = lines[starts[0] + 1:ends[0]]
    position = 0
    while position < len(lines):
        line, where = lines[position]
        word = line.split()[0].lower()
        if word == ".param":
            scope.parameters += assignments(line.split(None, 1)[1])
        elif word == ".include":
            read_file(path.parent / line.split(None, 1)[1].strip().strip("'\""), scope)
        elif word == ".model":
            model = _model(line)
            scope.models[model.name] = model
        elif word == ".subckt":
            words = line.split()
            count = next((i for i, word in enumerate(words) if "=" in word), len(words))
            ports = words[2:count]
            defaults = assignments(" ".join(words[count:]))
            body = []
            position += 1
            while position < len(lines) and lines[position][0].split()[0].lower() != ".ends":
                body.append(lines[position][0])
                position += 1
            if position == len(lines):
                raise FlatError(f"{where}: subcircuit {words[1]} has no .ends")
            scope.subcircuits[words[1].lower()] = Subcircuit(words[1].lower(), ports, defaults, body)
        else:
            raise FlatError(f"{where}: the flat model generator does not know the line {line[:60]!r}"
                            + (f" in section {section}" if section else ""))
        position += 1
    return scope


def bind(parameters, names):
    """Evaluate key = expression pairs in order, each seeing those before it."""
    values = dict(names)
    for key, raw in parameters:
        values[key] = evaluate(raw, values)
    return values


# one corner of the kit

def section_names(corner):
    process = corner["process"]
    return {part: template.format(process=process, res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
            for part, (_file, template) in LIBRARIES.items()}


SOURCES = [
    "cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
    "cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib",
]


def fingerprint(models_dir=None):
    """sha256 over the kit files that the flat path reads; a missing file raises FlatError."""
    models_dir = Path(models_dir) if models_dir else kit.models_dir()
    digest = hashlib.sha256()
    for path in (models_dir / name for name in SOURCES):
        if not path.is_file():
            raise FlatError(f"{path} is missing")
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


class Corner:
    """The kit's corner sections for one corner, read once, flattened for any device geometry."""

    def __init__(self, corner, models_dir=None):
        self.models_dir = Path(models_dir) if models_dir else kit.models_dir()
        self.corner = dict(corner)
        self.sections = section_names(corner)
        self.scope = Scope()
        for part, (name, _template) in LIBRARIES.items():
            read_file(self.models_dir / name, self.scope, self.sections[part])
        self.globals = bind(self.scope.parameters, {})
        self.fingerprint = fingerprint(self.models_dir)
        self.included = {}
        self.devices = {}
        for name in DEVICES:
            if name not in self.scope.subcircuits:
                raise FlatError(f"the kit's corner sections define no subcircuit {name}")

    def include(self, name):
        if name not in self.included:
            self.included[name] = read_file(self.models_dir / name, Scope())
        return self.included[name]

    def device(self, subckt, given):
        """Wrapper name, wrapper text and the cards it needs, for one kit device with its parameters."""
        key = (subckt.lower(), tuple(given))
        if key not in self.devices:
            self.devices[key] = self._device(subckt, given)
        return self.devices[key]

    def _device(self, subckt, given):
        subckt = subckt.lower()
        if subckt not in self.scope.subcircuits:
            raise FlatError(f"{subckt} is not a kit device that the flat path serves")
        definition = self.scope.subcircuits[subckt]
        known = {key for key, _raw in definition.defaults + _body_parameters(definition)}
        for key, _raw in given:
            if key not in known:
                raise FlatError(f"{subckt} has no parameter {key}")
        given_values = {key: evaluate(raw, self.globals) for key, raw in given}
        values = bind(definition.defaults, self.globals)
        values.update(given_values)
        models = {}
        elements = []
        for line in _active(definition.body, values, given_values):
            word = line.split()[0].lower()
            if word == ".include":
                models.update(self.include(line.split(None, 1)[1].strip().strip("'\"")).models)
            elif word == ".model":
                model = _model(line)
                models[model.name] = model
            elif word.startswith("."):
                raise FlatError(f"{subckt}: the flat model generator does not know the line {line[:60]!r}")
            else:
                elements.append(line)
        suffix = _suffix(given_values)
        name = f"{subckt}_{suffix}"
        cards = {}
        lines = [f".subckt {name} {' '.join(definition.ports)}"]
        for element in elements:
            head, model, parameters = _element(element, values)
            if model in models:
                flat_name = f"{model}_{suffix}"
                cards[flat_name] = _card(models[model], flat_name, values)
                head.append(flat_name)
            elif model in self.scope.models:
                cards[model] = _card(self.scope.models[model], model, self.globals)
                head.append(model)
            elif model is not None:
                raise FlatError(f"{subckt}: model {model} is not defined in the kit's corner sections")
            lines.append(" ".join(head + [parameters]).rstrip())
        lines.append(f".ends {name}")
        return name, "\n".join(lines) + "\n", cards


def _body_parameters(definition):
    pairs = []
    for line in definition.body:
        if line.split()[0].lower() == ".param":
            pairs += assignments(line.split(None, 1)[1])
    return pairs


def _suffix(values):
    parts = []
    for key, value in values.items():
        if value == int(value) and abs(value) < 1e6:
            parts.append(f"{key}{int(value)}")
        elif abs(value) < 1e-3:
            nanometres = round(value * 1e9, 3)
            if nanometres != int(nanometres):
                raise FlatError(f"{key} = {value} is off the 1 nm grid that names the flat devices")
            parts.append(f"{key}{int(nanometres)}n")
        else:
            raise FlatError(f"{key} = {value} cannot name a flat device")
    return "_".join(parts) or "default"


CONDITION = re.compile(r"^\.(if|elseif)\s*\((.*)\)\s*$", re.I)


def _active(body, values, given):
    """Lines that the .if, .elseif and .else blocks of a body leave active; .param lines bind into values."""
    out = []
    # each level: was the level above active, has a branch of this level been taken
    stack = []
    active = True
    for line in body:
        word = line.split()[0].lower()
        if word in (".if", ".elseif"):
            condition = CONDITION.match(line)
            if not condition or (word == ".elseif" and not stack):
                raise FlatError(f"cannot read {line!r}")
            if word == ".if":
                stack.append((active, False))
            outer, done = stack[-1]
            active = outer and not done and bool(evaluate(condition.group(2), values))
            stack[-1] = (outer, done or active)
        elif word == ".else":
            if not stack:
                raise FlatError(".else without .if")
            outer, done = stack[-1]
            active = outer and not done
            stack[-1] = (outer, True)
        elif word == ".endif":
            if not stack:
                raise FlatError(".endif without .if")
            active = stack.pop()[0]
        elif active and word == ".param":
            pairs = [(key, raw) for key, raw in assignments(line.split(None, 1)[1]) if key not in given]
            values.update(bind(pairs, values))
        elif active:
            out.append(line)
    if stack:
        raise FlatError(".if without .endif")
    return out


def _format(value):
    value = float(value)
    if value == int(value) and abs(value) < 1e15:
        return str(int(value))
    return repr(value)


def _element(line, values):
    """Name and nodes, model name (or None) and numeric parameters of an element line."""
    words = line.split()
    letter = words[0][0].lower()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    head = words[:first]
    pairs = assignments(" ".join(words[first:]))
    parameters = " ".join(f"{key}={_format(evaluate(raw, values))}" for key, raw in pairs)
    if letter in ("n", "c") and len(head) >= 4 and not _is_number(head[-1]):
        return head[:-1], head[-1].lower(), parameters
    if letter in ("r", "c") and len(head) == 3:
        return head, None, parameters
    raise FlatError(f"the flat model generator does not know the element {line[:60]!r}")


def _is_number(word):
    try:
        return number(word) is not None
    except FlatError:
        return False


def _card(model, name, values):
    parameters = " ".join(f"{key}={_format(evaluate(raw, values))}" for key, raw in model.parameters)
    return f".model {name} {model.kind} {parameters}\n"


# netlists

INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(\S+)((?:\s+\S+\s*=\s*\S+)*)\s*$", re.I)


def rewrite(netlist, corner):
    """A netlist with each kit device replaced by its flat wrapper, and the wrappers and cards it needs."""
    wrappers = {}
    cards = {}
    out = []
    for line in netlist.splitlines():
        match = INSTANCE.match(line.strip()) if line.strip().upper().startswith("X") else None
        if match and match.group(3).lower() in DEVICES:
            instance, nodes, subckt, parameters = match.groups()
            name, text, needed = corner.device(subckt, assignments(parameters))
            known = wrappers.setdefault(name, text)
            if known != text:
                raise FlatError(f"two geometries are both named {name}")
            cards.update(needed)
            out.append(f"{instance} {nodes} {name}")
            continue
        if match and match.group(3).lower() in corner.scope.subcircuits:
            raise FlatError(f"{match.group(3)} is not a kit device that the flat path serves")
        out.append(line)
    return "\n".join(out) + "\n", wrappers, cards


def model_file(corner, wrappers, cards, generator):
    """Text of a flat model file: a header naming its sources, the cards, then the wrappers."""
    sources = ", ".join(f"{section} of {LIBRARIES[part][0]}" for part, section in corner.sections.items())
    lines = [
        f"* flat models generated by {generator} (klasize/flat.py) from the kit's {sources}",
        f"* kit files {', '.join(SOURCES)}, sha256 {corner.fingerprint[:16]}",
        "* never edited or committed; signoff runs the kit's own subcircuits",
    ]
    text = "\n".join(lines) + "\n"
    text += "".join(cards[name] for name in sorted(cards))
    text += "".join(wrappers[name] for name in sorted(wrappers))
    return text


def compare(first, second):
    """Largest relative difference between two sets of printed figures (name to values), and where.

    A figure that one set lacks or prints a different number of times, or a value that is not finite,
    is an infinite difference.
    """
    worst = (0.0, "")
    for name in sorted(set(first) | set(second)):
        one, two = first.get(name, []), second.get(name, [])
        if len(one) != len(two) or not one:
            return math.inf, f"{name}: printed {len(one)} and {len(two)} times"
        for a, b in zip(one, two):
            if not (math.isfinite(a) and math.isfinite(b)):
                return math.inf, f"{name}: {a} against {b}"
            if a == b:
                continue
            relative = abs(b - a) / abs(a) if a != 0 else math.inf
            if relative > worst[0]:
                worst = (relative, f"{name}: {a:.7g} against {b:.7g}")
    return worst


# models of one run

PROOF = Path(__file__).with_name("flat_proof.toml")


def proven(proof=PROOF):
    """Kit fingerprints on which the flat path was proven equal to the kit's subcircuits."""
    import tomllib

    path = Path(proof)
    if not path.is_file():
        return set()
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FlatError(f"{path}: cannot be read as TOML: {error}") from None
    return {entry["fingerprint"] for entry in data.get("kit", []) if entry.get("worst_percent", 1.0) <= TOLERANCE_PERCENT}


TOLERANCE_PERCENT = 0.1


class Library:
    """Model lines for the decks of one run: flat model files written once a corner and geometry set, or
    the kit's own corner sections."""

    def __init__(self, folder=None, flat=True, generator="klasize", proof=PROOF):
        self.generator = generator
        self.folder = Path(folder) if folder is not None else None
        self.corners = {}
        self.reason = ""
        self.flat = flat
        if flat:
            if self.folder is None:
                raise FlatError("the flat model path needs a folder for its model files")
            stamp = fingerprint()
            # no proof file: the proof itself, which runs both paths
            if proof is not None and stamp not in proven(proof):
                self.flat = False
                self.reason = (f"the flat model path is not proven on this kit (sha256 {stamp[:16]}), "
                               "so the kit's own subcircuits are used")

    def corner(self, point):
        key = tuple(point.get(part, "typ") for part in ("process", "res", "cap"))
        if key not in self.corners:
            self.corners[key] = Corner(point)
        return key, self.corners[key]

    def header(self, point, cells):
        """Model, temperature and supply lines for a deck at one point, followed by its cells."""
        if not self.flat:
            return kit.corner_header(point) + cells
        key, corner = self.corner(point)
        text, wrappers, cards = rewrite(cells, corner)
        body = model_file(corner, wrappers, cards, self.generator)
        path = self.folder / f"{'_'.join(key)}_{hashlib.sha256(body.encode()).hexdigest()[:16]}.lib"
        if not path.is_file():
            self.folder.mkdir(parents=True, exist_ok=True)
            partial = path.with_name(f"{path.name}.{threading.get_ident()}.part")
            partial.write_text(body)
            partial.replace(path)
        lines = [f".temp {point['temp']}", f".param vdd={point['vdd']}", f".include {path.resolve()}"]
        return "\n".join(lines) + "\n" + text

    def clear(self):
        """Remove the model files written so far; the corners stay read."""
        if self.folder is not None:
            shutil.rmtree(self.folder, ignore_errors=True)
