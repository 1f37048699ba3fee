"""The logic function of every adiabatic logic cell, from its one source: cdl/functions.json.

Each cell's Y is an expression of its true input rails in a small subset of Verilog (names, !, ~,
&, ^, |, ?: and parentheses, Verilog precedence); Y_N = !Y. Every consumer derives from here: the
Verilog models and their testbench (make_verilog.py), the characterisation's truth
(flow/char/bench.py expected) and, through the Verilog model, the extracted-function check.

  load(root)           -> {cell: Function} in the file's order
  Function.expr        the expression as written (used verbatim in the Verilog model)
  Function.inputs      the input names it uses, sorted
  Function.liberty     the same in Liberty's syntax
  Function(values)     Y (0/1) for {input: 0/1}
Errors are FunctionError (a ValueError) with one line naming the file and the cell.
"""
import json
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCE = os.path.join("cdl", "functions.json")


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z][A-Za-z0-9_]*)|([!~&^|?:()]))")
# binary operators, loosest first (Verilog: & binds tighter than ^, ^ tighter than |)
_BINARY = [("|", lambda a, b: a | b), ("^", lambda a, b: a ^ b), ("&", lambda a, b: a & b)]


def _parse(expr):
    """expr -> (evaluator(values) -> 0/1, set of names); FunctionError on a syntax error."""
    toks, pos = [], 0
    while pos < len(expr.rstrip()):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise FunctionError(f"cannot read {expr[pos:].strip()!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
    names = set()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take(want=None):
        nonlocal i
        t = peek()
        if t is None or (want and t != want):
            raise FunctionError(f"expected {want or 'an operand'} at the end" if t is None
                                else f"expected {want!r}, found {t!r}")
        i += 1
        return t

    def ternary():
        c = binary(0)
        if peek() == "?":
            take("?")
            a = ternary()
            take(":")
            b = ternary()
            return lambda v: a(v) if c(v) else b(v)
        return c

    def binary(level):
        if level == len(_BINARY):
            return unary()
        op, fn = _BINARY[level]
        left = binary(level + 1)
        while peek() == op:
            take(op)
            right = binary(level + 1)
            left = (lambda l, r: lambda v: fn(l(v), r(v)))(left, right)
        return left

    def unary():
        t = take()
        if t in ("!", "~"):
            x = unary()
            return lambda v: 1 - x(v)
        if t == "(":
            x = ternary()
            take(")")
            return x
        if not t[0].isalpha():
            raise FunctionError(f"unexpected {t!r}")
        names.add(t)
        return lambda v: v[t] & 1

    ev = ternary()
    if peek() is not None:
        raise FunctionError(f"unexpected {peek()!r}")
    return ev, names


def _liberty(expr):
    """The same grammar rendered in Liberty's function syntax (! * ^ + and parentheses; a ?: is
    written out as (c * a) + (!c * b))."""
    toks = [t for t in re.findall(r"[A-Za-z][A-Za-z0-9_]*|[!~&^|?:()]", expr)]
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def ternary():
        c = binary(0)
        if peek() == "?":
            take()
            a = ternary()
            take()
            b = ternary()
            return f"(({c} * {a}) + (!{c} * {b}))"
        return c

    def binary(level):
        if level == len(_BINARY):
            return unary()
        op = _BINARY[level][0]
        left = binary(level + 1)
        while peek() == op:
            take()
            left = f"({left} {dict(zip('|^&', '+^*'))[op]} {binary(level + 1)})"
        return left

    def unary():
        t = take()
        if t in ("!", "~"):
            return "!" + unary()
        if t == "(":
            x = ternary()
            take()
            return x
        return t

    return ternary()


class Function:
    def __init__(self, cell, expr):
        if not isinstance(expr, str) or not expr.strip():
            raise FunctionError(f"{SOURCE}: {cell}: the function must be a non-empty expression string")
        try:
            self._ev, names = _parse(expr)
        except FunctionError as e:
            raise FunctionError(f"{SOURCE}: {cell}: {expr!r}: {e}") from None
        bad = sorted(n for n in names if n.endswith("_N") or n in ("Y", "PC", "VDD", "VSS"))
        if bad:
            raise FunctionError(f"{SOURCE}: {cell}: {expr!r} uses {', '.join(bad)}: "
                                "write it over the true input rails only")
        self.cell, self.expr, self.inputs = cell, expr.strip(), sorted(names)
        self.liberty = _liberty(self.expr)  # Liberty syntax, for the .lib's function attributes

    def __call__(self, values):
        missing = [n for n in self.inputs if n not in values]
        if missing:
            raise FunctionError(f"{self.cell}: no value for input {', '.join(missing)}")
        return self._ev(values)


def load(root=ROOT):
    path = os.path.join(root, SOURCE)
    try:
        with open(path) as f:
            cells = json.load(f)["cells"]
    except FileNotFoundError:
        raise FunctionError(f"{path}: missing (the cells' logic functions)") from None
    except (ValueError, KeyError, TypeError) as e:
        raise FunctionError(f"{path}: not a JSON object with \"cells\": {e}") from None
    if not isinstance(cells, dict) or not cells:
        raise FunctionError(f"{path}: \"cells\" must map cell names to expressions")
    return {c: Function(c, e) for c, e in cells.items()}


_CACHE = {}


def function(cell, root=ROOT):
    """The Function of one cell (the file read once per process)."""
    if root not in _CACHE:
        _CACHE[root] = load(root)
    try:
        return _CACHE[root][cell]
    except KeyError:
        raise FunctionError(f"{os.path.join(root, SOURCE)}: no function for {cell}") from None
