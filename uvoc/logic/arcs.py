import itertools
import re
from dataclasses import dataclass, field

import sympy
from sympy.logic.boolalg import SOPform


class ExpressionError(Exception):
    pass


def when_of(side):
    """The Liberty when of side levels, in their order."""
    return "&".join(pin if bit else f"!{pin}" for pin, bit in side.items())


@dataclass
class Condition:
    side: dict
    sense: str

    def when(self):
        return when_of(self.side)

    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{bit}" for pin, bit in self.side.items())


@dataclass
class Arc:
    output: str
    related: str
    conditions: list = field(default_factory=list)

    @property
    def senses(self):
        return {c.sense for c in self.conditions}

    @property
    def sense(self):
        senses = self.senses
        if senses == {"positive_unate"}:
            return "positive_unate"
        if senses == {"negative_unate"}:
            return "negative_unate"
        return "non_unate"


def _index(inputs, assignment):
    vector = tuple(assignment[p] for p in inputs)
    return int("".join(map(str, vector)), 2) if vector else 0


def arcs_of(logic):
    """Every sensitised arc of every output, with its conditions."""
    result = []
    for output in logic.outputs:
        table = logic.table(output)
        for related in logic.inputs:
            others = [p for p in logic.inputs if p != related]
            arc = Arc(output, related)
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = table[_index(logic.inputs, {**side, related: 0})]
                high = table[_index(logic.inputs, {**side, related: 1})]
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    arc.conditions.append(Condition(side, sense))
            if arc.conditions:
                result.append(arc)
    return result


def function_string(inputs, table):
    """Minimal sum of products in Liberty syntax."""
    symbols = sympy.symbols(inputs)
    minterms = [list(v) for v, bit in zip(itertools.product((0, 1), repeat=len(inputs)), table) if bit]
    expression = SOPform(symbols, minterms)
    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    terms = expression.args if isinstance(expression, sympy.Or) else (expression,)

    def literal(item):
        return f"!{item.args[0]}" if isinstance(item, sympy.Not) else str(item)

    def product(term):
        factors = term.args if isinstance(term, sympy.And) else (term,)
        ordered = sorted(factors, key=lambda f: inputs.index(str(f.args[0] if isinstance(f, sympy.Not) else f)))
        return "&".join(literal(f) for f in ordered)

    products = sorted(product(t) for t in terms)
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({p})" if "&" in p else p for p in products)


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def evaluate(expression, inputs):
    """Truth table of a Liberty boolean expression over the given input order."""
    tokens = []
    for name, const, op in _TOKEN.findall(expression):
        if name:
            tokens.append(("name", name))
        elif const:
            tokens.append(("const", int(const)))
        elif op.strip():
            if op not in "!'&*|+^()":
                raise ExpressionError(f"'{expression}': unexpected '{op}'")
            tokens.append(("op", op))
    for kind, value in tokens:
        if kind == "name" and value not in inputs:
            raise ExpressionError(f"'{expression}': unknown pin {value}")

    def table_for(vector):
        level = dict(zip(inputs, vector))
        position = 0

        def peek():
            return tokens[position] if position < len(tokens) else (None, None)

        def take():
            nonlocal position
            position += 1
            return tokens[position - 1]

        def parse_or():
            value = parse_and()
            while peek() in (("op", "|"), ("op", "+")):
                take()
                value = parse_and() | value
            return value

        def parse_xor():
            value = parse_unary()
            while peek() == ("op", "^"):
                take()
                value ^= parse_unary()
            return value

        def parse_and():
            value = parse_xor()
            while True:
                token = peek()
                if token in (("op", "&"), ("op", "*")):
                    take()
                    value &= parse_xor()
                elif token[0] in ("name", "const") or token in (("op", "!"), ("op", "(")):
                    value &= parse_xor()
                else:
                    return value

        def parse_unary():
            token = peek()
            if token[0] is not None:
                take()
            if token == ("op", "!"):
                value = 1 - parse_unary()
            elif token == ("op", "("):
                value = parse_or()
                if peek() != ("op", ")"):
                    raise ExpressionError(f"'{expression}': unbalanced parentheses")
                take()
            elif token[0] == "name":
                value = level[token[1]]
            elif token[0] == "const":
                value = token[1]
            else:
                raise ExpressionError(f"'{expression}': cannot parse")
            while peek() == ("op", "'"):
                take()
                value = 1 - value
            return value

        value = parse_or()
        if position != len(tokens):
            raise ExpressionError(f"'{expression}': trailing text")
        return value

    return tuple(table_for(v) for v in itertools.product((0, 1), repeat=len(inputs)))
