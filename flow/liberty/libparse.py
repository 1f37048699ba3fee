"""A small reader of Liberty text (the kit's sg13g2_stdcell_*.lib and ours): groups, attributes
and tables, enough to compare tables point by point. No Liberty semantics beyond that.

  group = {"type": str, "name": str, "attrs": {name: value}, "groups": [group, ...]}

Complex attributes (index_1, values, capacitance ranges) are kept as their argument text;
table(g) turns a table group into (index_1, index_2, rows) of floats.
"""

import re

_TOK = re.compile(r'"(?:\\.|[^"\\])*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return _TOK.findall(text)


def parse(text):
    """-> the top group (the library)."""
    toks = _tokens(text)
    pos = 0

    def group_body():
        nonlocal pos
        g = {"attrs": {}, "groups": []}
        while pos < len(toks):
            t = toks[pos]
            if t == "}":
                pos += 1
                return g
            name = t
            pos += 1
            if toks[pos] == ":":                    # simple attribute
                pos += 1
                val = []
                while toks[pos] != ";":
                    val.append(toks[pos])
                    pos += 1
                pos += 1
                g["attrs"][name] = " ".join(v.strip('"') for v in val)
            elif toks[pos] == "(":                  # complex attribute or group
                pos += 1
                args = []
                while toks[pos] != ")":
                    if toks[pos] != ",":
                        args.append(toks[pos].strip('"'))
                    pos += 1
                pos += 1
                if pos < len(toks) and toks[pos] == "{":
                    pos += 1
                    sub = group_body()
                    sub["type"] = name
                    sub["name"] = ",".join(args)
                    g["groups"].append(sub)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
                    g["attrs"].setdefault(name, args if name != "values" else args)
                    if name in ("index_1", "index_2", "values"):
                        g["attrs"][name] = args
            else:
                raise ValueError(f"liberty: unexpected token {toks[pos]!r} after {name!r}")
        return g

    # library (name) { ... }
    while toks[pos] != "{":
        pos += 1
    name = toks[pos - 2].strip('"')
    pos += 1
    top = group_body()
    top["type"] = "library"
    top["name"] = name
    return top


def read(path):
    return parse(open(path).read())


def sub(g, typ, name=None):
    return [x for x in g["groups"] if x["type"] == typ and (name is None or x["name"] == name)]


def cell(lib, name):
    c = sub(lib, "cell", name)
    if not c:
        raise KeyError(f"no cell {name}")
    return c[0]


def floats(args):
    out = []
    for a in args:
        out += [float(x) for x in a.replace(",", " ").split()]
    return out


def table(g):
    """A table group -> (index_1, index_2 or None, rows)."""
    i1 = floats(g["attrs"].get("index_1", []))
    i2 = floats(g["attrs"]["index_2"]) if "index_2" in g["attrs"] else None
    rows = [floats([r]) for r in g["attrs"]["values"]]
    return i1, i2, rows


def timing(pin, related, ttype=None):
    """Timing groups of pin for related pin (and timing_type)."""
    out = []
    for t in sub(pin, "timing"):
        if t["attrs"].get("related_pin") != related:
            continue
        if ttype is not None and t["attrs"].get("timing_type", "combinational") != ttype:
            continue
        out.append(t)
    return out


def interp(i1, i2, rows, x, y):
    """Bilinear interpolation inside (or linear extrapolation beyond) a table."""
    def seg(ax, v):
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    i, fx = seg(i1, x)
    if i2 is None:
        return rows[0][i] * (1 - fx) + rows[0][i + 1] * fx
    j, fy = seg(i2, y)
    a = rows[i][j] * (1 - fy) + rows[i][j + 1] * fy
    b = rows[i + 1][j] * (1 - fy) + rows[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx
