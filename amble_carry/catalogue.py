import re
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS")
DRIVES = (1, 2)

MAJORITY = "(X&Y) | (X&CI) | (Y&CI)"

# FAMILIES (name: description, inputs, output functions)
_FAMILIES = {
    "inxa1": (
        "Approximate full adder, CO taken from CI",
        ("X", "Y", "CI"),
        {"S": "X^Y^CI", "CO": "CI"},
    ),
    "inxa2": (
        "Approximate full adder, S is (X^Y) | CI",
        ("X", "Y", "CI"),
        {"S": "(X^Y) | CI", "CO": MAJORITY},
    ),
    "inxa3": (
        "Approximate full adder, S is the inverse of CO",
        ("X", "Y", "CI"),
        {"S": f"!({MAJORITY})", "CO": MAJORITY},
    ),
    "fa": (
        "Full adder",
        ("X", "Y", "CI"),
        {"S": "X^Y^CI", "CO": MAJORITY},
    ),
    "ha": (
        "Half adder",
        ("X", "Y"),
        {"S": "X^Y", "CO": "X&Y"},
    ),
}


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    drive: int
    description: str
    inputs: tuple
    outputs: tuple
    functions: dict = field(hash=False)     # output pin: Liberty function
    pass_transistor: bool = False

    @property
    def ports(self):
        return self.inputs + self.outputs + SUPPLIES


def _build():
    table = {}
    for family, (description, inputs, functions) in _FAMILIES.items():
        for drive in DRIVES:
            name = f"amble_{family}_{drive}"
            table[name] = Cell(
                name=name,
                family=family,
                drive=drive,
                description=description,
                inputs=inputs,
                outputs=tuple(functions),
                functions=dict(functions),
            )
    return table


_CELLS = _build()


def families():
    return tuple(_FAMILIES)


def cells():
    return list(_CELLS)


def cell(name):
    if name not in _CELLS:
        raise KeyError(f"unknown cell {name!r}; known cells are {', '.join(_CELLS)}")
    return _CELLS[name]


# EXPRESSIONS
# Precedence follows Verilog: ! binds tightest, then &, then ^, then |.
_BINARY = ("|", "^", "&")
_OPERATIONS = {
    "|": lambda a, b: a | b,
    "^": lambda a, b: a ^ b,
    "&": lambda a, b: a & b,
}
_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|\S")


def tokenize(expression):
    tokens = _TOKEN.findall(expression)
    for token in tokens:
        if len(token) == 1 and not (token.isalpha() or token == "_") and token not in "!&|^()":
            raise ValueError(f"garbled expression {expression!r}: unexpected character {token!r}")
    return tokens


def parse(expression):
    tokens = tokenize(expression)
    position = 0

    def garbled(reason):
        return ValueError(f"garbled expression {expression!r}: {reason}")

    def take():
        nonlocal position
        if position == len(tokens):
            raise garbled("unexpected end")
        position += 1
        return tokens[position - 1]

    def binary(level):
        if level == len(_BINARY):
            return unary()
        node = binary(level + 1)
        while position < len(tokens) and tokens[position] == _BINARY[level]:
            operator = take()
            node = (operator, node, binary(level + 1))
        return node

    def unary():
        token = take()
        if token == "!":
            return ("!", unary())
        if token == "(":
            node = binary(0)
            if position == len(tokens) or take() != ")":
                raise garbled("missing ')'")
            return node
        if token in _OPERATIONS or token == ")":
            raise garbled(f"unexpected {token!r}")
        return ("pin", token)

    tree = binary(0)
    if position != len(tokens):
        raise garbled(f"unexpected {tokens[position]!r}")
    return tree


def evaluate_expression(expression, values):
    def walk(node):
        if node[0] == "pin":
            if node[1] not in values:
                raise ValueError(f"unknown pin {node[1]!r} in {expression!r}")
            return values[node[1]]
        if node[0] == "!":
            return 1 - walk(node[1])
        return _OPERATIONS[node[0]](walk(node[1]), walk(node[2]))

    return walk(parse(expression))


def evaluate(cell, inputs):
    for pin in inputs:
        if pin not in cell.inputs:
            raise ValueError(f"unknown pin {pin!r} for {cell.name}; its inputs are {', '.join(cell.inputs)}")
    values = {}
    for pin in cell.inputs:
        if pin not in inputs:
            raise ValueError(f"no value for input {pin} of {cell.name}")
        if inputs[pin] not in (0, 1):
            raise ValueError(f"input {pin} of {cell.name} must be 0 or 1, not {inputs[pin]!r}")
        values[pin] = int(inputs[pin])
    return {pin: evaluate_expression(cell.functions[pin], values) for pin in cell.outputs}
