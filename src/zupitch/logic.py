# ----------------------------------------------------------------------------------------------
# logic.py: boolean expressions, truth tables and unateness
# ----------------------------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass

from zupitch.errors import InputError


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Const:
    value: bool


@dataclass(frozen=True)
class Not:
    child: object


@dataclass(frozen=True)
class And:
    children: tuple


@dataclass(frozen=True)
class Or:
    children: tuple


# ----------------------------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
_OPERATORS = "!*+()"

# The parser and the tree walks recurse once per level, so the nesting is bounded well inside
# Python's recursion limit. The unateness check reads all 2^n rows of the truth table, which takes
# about 10 s at 16 inputs.
MAX_NESTING = 64
MAX_INPUTS  = 16


def _tokens(text):
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        name, const, other = match.groups()
        if other is not None and other not in _OPERATORS:
            raise InputError(f"expression {text!r}: unknown operator {other!r}")
        yield name or const or other, bool(const)
        position = match.end()


def parse(text):
    """Parse '!(A*B+C)' into a tree: ! is NOT, * is AND, + is OR."""
    tokens = list(_tokens(text))
    if not tokens:
        raise InputError("expression: empty")
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise InputError(f"expression {text!r}: ends early")
        token, is_const = tokens[position]
        if expected is not None and token != expected:
            raise InputError(f"expression {text!r}: expected {expected!r} at {token!r}")
        position += 1
        return token, is_const

    def expression():
        terms = [term()]
        while peek() == "+":
            take()
            terms.append(term())
        return terms[0] if len(terms) == 1 else Or(tuple(terms))

    def term():
        factors = [factor()]
        while peek() == "*":
            take()
            factors.append(factor())
        return factors[0] if len(factors) == 1 else And(tuple(factors))

    depth = 0

    def nested(parse_inner):
        nonlocal depth
        depth += 1
        if depth > MAX_NESTING:
            raise InputError(f"expression: nests deeper than {MAX_NESTING} levels of ! and ()")
        inner = parse_inner()
        depth -= 1
        return inner

    def factor():
        token, is_const = take()
        if token == "!":
            return Not(nested(factor))
        if token == "(":
            inner = nested(expression)
            take(")")
            return inner
        if is_const:
            return Const(token == "1")
        if token in _OPERATORS:
            raise InputError(f"expression {text!r}: unexpected {token!r}")
        return Var(token)

    tree = expression()
    if position != len(tokens):
        raise InputError(f"expression {text!r}: unexpected {tokens[position][0]!r}")
    return tree


# ----------------------------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------------------------

def inputs(tree):
    """Input names in order of first appearance."""
    seen = []

    def walk(node):
        if isinstance(node, Var):
            if node.name not in seen:
                seen.append(node.name)
        elif isinstance(node, Not):
            walk(node.child)
        elif isinstance(node, (And, Or)):
            for child in node.children:
                walk(child)

    walk(tree)
    return seen


def evaluate(tree, values):
    if isinstance(tree, Var):
        return bool(values[tree.name])
    if isinstance(tree, Const):
        return tree.value
    if isinstance(tree, Not):
        return not evaluate(tree.child, values)
    if isinstance(tree, And):
        return all(evaluate(child, values) for child in tree.children)
    return any(evaluate(child, values) for child in tree.children)


def vectors(names):
    for bits in itertools.product((False, True), repeat=len(names)):
        yield dict(zip(names, bits))


def truth_table(tree, names=None):
    names = names or inputs(tree)
    return tuple(evaluate(tree, vector) for vector in vectors(names))


# ----------------------------------------------------------------------------------------------
# Negation normal form and unateness
# ----------------------------------------------------------------------------------------------

def nnf(tree, negate=False):
    """Push every NOT down to the inputs (De Morgan)."""
    if isinstance(tree, Var):
        return Not(tree) if negate else tree
    if isinstance(tree, Const):
        return Const(tree.value != negate)
    if isinstance(tree, Not):
        return nnf(tree.child, not negate)
    kind = type(tree)
    if negate:
        kind = Or if kind is And else And
    children = []
    for child in tree.children:
        child = nnf(child, negate)
        children.extend(child.children if type(child) is kind else [child])
    return kind(tuple(children))


def literals(tree):
    """(name, positive) for every input occurrence of an NNF tree."""
    if isinstance(tree, Var):
        return [(tree.name, True)]
    if isinstance(tree, Not):
        return [(tree.child.name, False)]
    if isinstance(tree, Const):
        return []
    return [item for child in tree.children for item in literals(child)]


def has_constant(tree):
    if isinstance(tree, Const):
        return True
    if isinstance(tree, Not):
        return has_constant(tree.child)
    if isinstance(tree, (And, Or)):
        return any(has_constant(child) for child in tree.children)
    return False


def core(text):
    """Split a function into its pull-down function and the number of stages.

    A negative unate function f = !g is one stage whose pull-down network is g. A positive unate
    function is two stages: a core whose pull-down network is f itself, then an inverter.
    """
    tree = parse(text)
    names = inputs(tree)
    if len(names) > MAX_INPUTS:
        raise InputError(f"expression: {len(names)} inputs, the unateness check takes at most {MAX_INPUTS}")
    table = truth_table(tree, names)
    if not names or len(set(table)) == 1:
        raise InputError(f"expression {text!r}: constant function")
    if has_constant(tree):
        raise InputError(f"expression {text!r}: constant operand in a non-constant function")
    complement = nnf(tree, negate=True)
    signs = {positive for _, positive in literals(complement)}
    if signs == {True}:
        return complement, 1, names
    if signs == {False}:
        return nnf(tree), 2, names

    # Written with both senses of an input, but the function itself may still be unate
    if unate(table, names, rising=False):
        return monotone_sum(names, tuple(not value for value in table)), 1, names
    if unate(table, names, rising=True):
        return monotone_sum(names, table), 2, names
    raise InputError(f"expression {text!r}: not unate; give complemented inputs as inputs")


def unate(table, names, rising):
    """True when raising any one input never lowers (rising) or never raises the output."""
    width = len(names)
    for index, value in enumerate(table):
        for bit in range(width):
            mask = 1 << (width - 1 - bit)
            if index & mask:
                continue
            raised = table[index | mask]
            if (rising and value and not raised) or (not rising and raised and not value):
                return False
    return True


def monotone_sum(names, table):
    """Sum of products of a positive unate function, one product per least true vector."""
    width = len(names)
    true = [index for index, value in enumerate(table) if value]
    least = [index for index in true if not any(other != index and other & index == other for other in true)]
    products = []
    for index in least:
        factors = tuple(Var(name) for bit, name in enumerate(names) if index & (1 << (width - 1 - bit)))
        products.append(factors[0] if len(factors) == 1 else And(factors))
    return products[0] if len(products) == 1 else Or(tuple(products))
