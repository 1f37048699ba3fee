#!/usr/bin/env python3
"""Scan of the benches (issue 20): one ngspice thread per run and fixed seeds, read from the source.

Python files are read through their syntax tree; shell, Tcl, make files, decks (.sp, .cir, .spice,
.tmpl), Verilog and the Rust sources line by line (comments left out). Each finding is
(path, line, rule, text):

  spiceinit-write      a .spiceinit written (opened for writing, copied, moved, linked, redirected)
                       anywhere but in flow/spiceinit.py, whose write() every bench uses
  spiceinit-threads    spiceinit.write(..., threads=X) with X other than the literal 1
  num-threads          `set num_threads=` above 1, or to a value not written out (outside
                       flow/spiceinit.py's own template, whose callers are checked instead)
  omp-threads          OMP_NUM_THREADS set to anything but 1
  ngspice-start        ngspice run on a deck in a file that calls neither spiceinit.write nor, through
                       its module, a function of flow/ that does (common.prepare_work): `ngspice -v`,
                       a version query, runs no deck; flow/spiceinit.py's probe reads a folder that
                       another bench prepared
  rng-unseeded         the shared generator of `random` or `numpy.random` used without a fixed
                       seed; SystemRandom, os.urandom, secrets
  rng-seed-not-fixed   random.Random, random.seed, numpy default_rng / RandomState / seed, or a
                       `seed=` argument given anything but a literal or a named constant (a time,
                       a pid, nothing at all)
  deck-rng-unseeded    an ngspice random function (gauss, agauss, unif, aunif, sgauss, sunif, rnd,
                       trnoise, trrandom) in a file that never sets `rndseed` (ngspice then seeds
                       from its process id)
  verilog-rng-unseeded $random or $urandom without a seed argument
  rust-rng             an RNG crate or OS randomness in the Rust sources or Cargo.toml (rand,
                       getrandom, fastrand, OsRng, thread_rng, RandomState)

    benchscan.py [PATH ...]     (default: flow/ tests/ src/ Cargo.toml Makefile of the repository)
    -> the findings, one a line; exit 1 when there is one, 2 on a path that does not exist.
The planted cases in tests/cases/benches/ are left out of the default scan (each must be flagged:
tests/checks/benches.py).
"""
import ast
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OWNER = os.path.join("flow", "spiceinit.py")           # the one writer of .spiceinit
PLANTED = os.path.join("tests", "cases", "benches")
DEFAULT = ["flow", "tests", "src", "Cargo.toml", "Makefile"]

TEXT_KINDS = {".sh": "#", ".mk": "#", ".tcl": "#", ".sp": "*", ".cir": "*", ".spice": "*", ".tmpl": "*",
              ".v": "//", ".rs": "//", ".toml": "#"}
RANDOM_SHARED = {"random", "randint", "randrange", "choice", "choices", "shuffle", "sample", "uniform", "gauss",
                 "normalvariate", "lognormvariate", "expovariate", "vonmisesvariate", "gammavariate", "triangular",
                 "betavariate", "paretovariate", "weibullvariate", "getrandbits", "randbytes", "binomialvariate"}
NUMPY_SHARED = {"rand", "randn", "randint", "random", "random_sample", "ranf", "sample", "choice", "shuffle",
                "permutation", "normal", "uniform", "bytes", "standard_normal", "integers", "binomial", "poisson"}
NUMPY_SEEDED = {"default_rng", "RandomState", "seed", "PCG64", "MT19937", "Philox", "SFC64", "SeedSequence"}
DECK_RNG = re.compile(r"\b(sgauss|sunif|agauss|aunif|gauss|unif|rnd|trnoise|trrandom)\s*\(", re.I)
RUST_RNG = re.compile(r"\b(rand::|rand_core|thread_rng|getrandom|fastrand|OsRng|RandomState)")
CARGO_RNG = re.compile(r"^\s*(rand|rand_core|rand_chacha|getrandom|fastrand)\s*=")


def files_under(paths, root=ROOT, skip_planted=True):
    """Every file below the paths (a file itself when a path is one), relative to root."""
    out = []
    for p in paths:
        full = os.path.join(root, p)
        if not os.path.exists(full):
            raise FileNotFoundError(p)
        if os.path.isfile(full):
            out.append(os.path.relpath(full, root))
            continue
        for d, subs, files in os.walk(full):
            rel = os.path.relpath(d, root)
            subs[:] = sorted(s for s in subs if s not in ("__pycache__", ".git", "target", "build")
                             and not (skip_planted and os.path.join(rel, s) == PLANTED))
            out += [os.path.join(rel, f) for f in sorted(files)]
    return out


def _kind(path):
    base = os.path.basename(path)
    if base.endswith(".py"):
        return "py"
    if base == "Makefile":
        return "#"
    return TEXT_KINDS.get(os.path.splitext(base)[1])


# ------------------------------------------------------------------ Python, by its syntax tree

def _name(node):
    """'a.b.c' of a Name/Attribute chain, else ''."""
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        left = _name(node.value)
        return f"{left}.{node.attr}" if left else ""
    return ""


def _mentions_spiceinit(node, tainted):
    for n in ast.walk(node):
        if isinstance(n, ast.Constant) and isinstance(n.value, str) and ".spiceinit" in n.value:
            return True
        if isinstance(n, ast.Name) and (n.id in tainted or ("spiceinit" in n.id.lower() and n.id != "spiceinit")):
            return True
        if isinstance(n, ast.Attribute) and "spiceinit" in n.attr.lower():
            return True
    return False


def preparers(root=ROOT):
    """The functions of flow/ whose body calls spiceinit.write (they prepare a deck folder), as
    'module.function' ('common.prepare_work')."""
    names = set()
    for rel in files_under(["flow"], root):
        if not rel.endswith(".py"):
            continue
        try:
            tree = ast.parse(open(os.path.join(root, rel)).read())
        except SyntaxError:
            continue
        for fn in ast.walk(tree):
            if isinstance(fn, (ast.FunctionDef, ast.AsyncFunctionDef)) and any(
                    isinstance(c, ast.Call) and _name(c.func) == "spiceinit.write" for c in ast.walk(fn)):
                names.add(f"{os.path.basename(rel)[:-3]}.{fn.name}")
    return names


class _Py(ast.NodeVisitor):
    def __init__(self, rel, text, prep):
        self.rel, self.prep, self.found = rel, prep, []
        self.lines = text.splitlines()
        self.tree = ast.parse(text)
        self.owner = rel == OWNER
        self.consts = {t.id for s in self.tree.body if isinstance(s, ast.Assign) and isinstance(s.value, ast.Constant)
                       for t in s.targets if isinstance(t, ast.Name)}
        self.tainted = set()
        for _ in range(3):      # names holding a .spiceinit path, and names made from those
            for s in ast.walk(self.tree):
                if isinstance(s, (ast.Assign, ast.AnnAssign)) and s.value is not None \
                        and _mentions_spiceinit(s.value, self.tainted):
                    for t in (s.targets if isinstance(s, ast.Assign) else [s.target]):
                        self.tainted |= {n.id for n in ast.walk(t) if isinstance(n, ast.Name)}
        self.aliases = {}       # local name -> module or function it stands for
        for s in ast.walk(self.tree):
            if isinstance(s, ast.Import):
                for a in s.names:
                    self.aliases[a.asname or a.name.split(".")[0]] = a.name if a.asname else a.name.split(".")[0]
            elif isinstance(s, ast.ImportFrom) and s.module:
                for a in s.names:
                    self.aliases[a.asname or a.name] = f"{s.module}.{a.name}"
        self.params = [{}]      # stack: parameters with a literal default of the enclosing functions
        self.calls = []         # (full name, node)
        self.starts = []        # ngspice starts on a deck
        self.shared = []        # (call, module) of a shared generator
        self.seeds = 0          # generators made or seeded with a fixed seed

    def flag(self, node, rule):
        line = getattr(node, "lineno", 0)
        text = self.lines[line - 1].strip() if 0 < line <= len(self.lines) else ""
        self.found.append((self.rel, line, rule, text))

    def full(self, func):
        """The call's dotted name with import aliases resolved ('numpy.random.default_rng')."""
        n = _name(func)
        if not n:
            return ""
        head, _, rest = n.partition(".")
        head = self.aliases.get(head, head)
        return f"{head}.{rest}" if rest else head

    def fixed(self, e):
        """A literal, a named constant (this module's, or an ALL_CAPS name), or a parameter with a
        literal default; arithmetic of those."""
        if isinstance(e, ast.Constant):
            return e.value is not None and not isinstance(e.value, bool)
        if isinstance(e, ast.Name):
            return e.id in self.consts or e.id.isupper() or e.id in self.params[-1]
        if isinstance(e, ast.Attribute):
            return e.attr.isupper()
        if isinstance(e, ast.UnaryOp):
            return self.fixed(e.operand)
        if isinstance(e, ast.BinOp):
            return self.fixed(e.left) and self.fixed(e.right)
        return False

    def visit_FunctionDef(self, node):
        a = node.args
        pos = a.posonlyargs + a.args
        lit = {p.arg for p, d in zip(pos[len(pos) - len(a.defaults):], a.defaults) if self.fixed(d)}
        lit |= {p.arg for p, d in zip(a.kwonlyargs, a.kw_defaults) if d is not None and self.fixed(d)}
        self.params.append(lit)
        self.generic_visit(node)
        self.params.pop()

    visit_AsyncFunctionDef = visit_FunctionDef

    def _threads_value(self, node, value):
        if not (isinstance(value, ast.Constant) and str(value.value).strip() == "1"):
            self.flag(node, "omp-threads")

    def visit_Call(self, node):
        f = self.full(node.func)
        self.calls.append((f, node))
        args = list(node.args) + [k.value for k in node.keywords]
        # .spiceinit writers
        mode = node.args[1] if len(node.args) > 1 else next((k.value for k in node.keywords if k.arg == "mode"), None)
        short = f.rsplit(".", 1)[-1]
        writes = (short == "open" and isinstance(mode, ast.Constant) and isinstance(mode.value, str)
                  and set(mode.value) & set("wax+")) \
            or f in {"shutil.copy", "shutil.copy2", "shutil.copyfile", "shutil.copytree", "shutil.move",
                     "os.symlink", "os.link", "os.rename", "os.replace"} \
            or short in {"write_text", "write_bytes", "symlink_to", "hardlink_to"}
        target = args + ([node.func.value] if short in {"write_text", "write_bytes", "symlink_to", "hardlink_to"}
                         and isinstance(node.func, ast.Attribute) else [])
        if writes and not self.owner and any(_mentions_spiceinit(a, self.tainted) for a in target):
            self.flag(node, "spiceinit-write")
        # spiceinit.write's thread count
        if f == "spiceinit.write":
            t = node.args[1] if len(node.args) > 1 else next((k.value for k in node.keywords if k.arg == "threads"), None)
            if t is not None and not (isinstance(t, ast.Constant) and t.value == 1 and not isinstance(t.value, bool)):
                self.flag(node, "spiceinit-threads")
        # OMP_NUM_THREADS given as a keyword (dict(os.environ, OMP_NUM_THREADS=...)) or as a pair
        for k in node.keywords:
            if k.arg == "OMP_NUM_THREADS":
                self._threads_value(node, k.value)
        if len(node.args) >= 2 and isinstance(node.args[0], ast.Constant) and node.args[0].value == "OMP_NUM_THREADS":
            self._threads_value(node, node.args[1])
        # ngspice started on a deck
        first = node.args[0] if node.args else None
        argv = None
        if isinstance(first, (ast.List, ast.Tuple)) and first.elts:
            argv = [e.value if isinstance(e, ast.Constant) else None for e in first.elts]
        elif isinstance(first, ast.Constant) and isinstance(first.value, str):
            argv = first.value.split()
        elif isinstance(first, ast.JoinedStr) and first.values and isinstance(first.values[0], ast.Constant):
            argv = str(first.values[0].value).split() + [None]
        spawns = f.startswith(("subprocess.", "os.exec", "os.spawn", "os.posix_spawn")) or f in ("os.system", "os.popen")
        if spawns and argv and isinstance(argv[0], str) and os.path.basename(argv[0]) == "ngspice" \
                and argv[1:] not in (["-v"], ["--version"]):
            self.starts.append(node)
        # seeds
        if f.startswith("random."):
            fn = f[len("random."):]
            if fn in RANDOM_SHARED:
                self.shared.append((node, "random"))
            elif fn in ("Random", "seed"):
                if not node.args or not self.fixed(node.args[0]):
                    self.flag(node, "rng-seed-not-fixed")
                else:
                    self.seeds += 1
            elif fn == "SystemRandom":
                self.flag(node, "rng-unseeded")
        elif f.startswith("numpy.random."):
            fn = f[len("numpy.random."):]
            if fn in NUMPY_SEEDED:
                seed = node.args[0] if node.args else next((k.value for k in node.keywords if k.arg == "seed"), None)
                if seed is None or not self.fixed(seed):
                    self.flag(node, "rng-seed-not-fixed")
                else:
                    self.seeds += 1
            elif fn in NUMPY_SHARED:
                self.shared.append((node, "numpy.random"))
        elif f == "os.urandom" or f.startswith("secrets."):
            self.flag(node, "rng-unseeded")
        for k in node.keywords:
            if k.arg in ("seed", "rndseed", "random_state") and not self.fixed(k.value):
                self.flag(node, "rng-seed-not-fixed")
        self.generic_visit(node)

    def visit_Assign(self, node):
        for t in node.targets:       # env["OMP_NUM_THREADS"] = ...
            if isinstance(t, ast.Subscript) and isinstance(t.slice, ast.Constant) and t.slice.value == "OMP_NUM_THREADS":
                self._threads_value(node, node.value)
        self.generic_visit(node)

    def visit_Dict(self, node):
        for k, v in zip(node.keys, node.values):
            if isinstance(k, ast.Constant) and k.value == "OMP_NUM_THREADS":
                self._threads_value(node, v)
        self.generic_visit(node)

    def visit_Constant(self, node):
        if isinstance(node.value, str):
            for m in re.finditer(r"\bset\s+num_threads\s*=\s*(\d+)", node.value):
                if int(m.group(1)) > 1:
                    self.flag(node, "num-threads")
            for m in re.finditer(r"OMP_NUM_THREADS=(\w+)", node.value):
                if m.group(1) != "1":
                    self.flag(node, "omp-threads")

    def visit_JoinedStr(self, node):
        # f"... num_threads={x}": a value not written out (flow/spiceinit.py's template excepted)
        for a, b in zip(node.values, node.values[1:]):
            if isinstance(a, ast.Constant) and isinstance(a.value, str) and re.search(r"\bset\s+num_threads\s*=\s*$", a.value) \
                    and isinstance(b, ast.FormattedValue) and not self.owner:
                self.flag(node, "num-threads")
        self.generic_visit(node)

    def run(self):
        self.visit(self.tree)
        seeded = {mod for f, n in self.calls if f in ("random.seed", "numpy.random.seed") and n.args
                  and self.fixed(n.args[0]) for mod in [f.rsplit(".", 1)[0]]}
        for node, mod in self.shared:
            if mod not in seeded:
                self.flag(node, "rng-unseeded")
        prepared = any(f == "spiceinit.write" or f in self.prep for f, _ in self.calls)
        if not self.owner and not prepared:
            for node in self.starts:
                self.flag(node, "ngspice-start")
        strings = [n.value for n in ast.walk(self.tree) if isinstance(n, ast.Constant) and isinstance(n.value, str)]
        if not any("rndseed" in s for s in strings):
            for n in ast.walk(self.tree):
                if isinstance(n, ast.Constant) and isinstance(n.value, str) and DECK_RNG.search(n.value):
                    self.flag(n, "deck-rng-unseeded")
        return self.found


# ------------------------------------------------------------------ other files, by their lines

def _text(rel, text, comment):
    found = []
    lines = text.splitlines()
    code = [l.split(comment, 1)[0] if comment != "*" else ("" if l.lstrip().startswith("*") else l.split(";", 1)[0])
            for l in lines]
    ext = os.path.splitext(rel)[1]
    base = os.path.basename(rel)
    rndseed = any("rndseed" in l for l in code)
    for i, l in enumerate(code, 1):
        def flag(rule):
            found.append((rel, i, rule, lines[i - 1].strip()))
        if ext in (".rs",) or base == "Cargo.toml":
            if (ext == ".rs" and RUST_RNG.search(l)) or (base == "Cargo.toml" and CARGO_RNG.search(l)):
                flag("rust-rng")
            continue
        if ext == ".toml":
            continue
        if ext == ".v":
            if re.search(r"\$u?random\b(?!\s*\()", l):
                flag("verilog-rng-unseeded")
            continue
        if re.search(r"(>>?\s*\S*\.spiceinit|\b(cp|ln|install|mv|tee|rsync)\b.*\.spiceinit|file\s+copy.*\.spiceinit"
                     r"|open\s+\S*\.spiceinit\S*\s+[wa])", l):
            flag("spiceinit-write")
        for m in re.finditer(r"\bset\s+num_threads\s*=\s*(\S+)", l):
            if m.group(1).strip("\"';") != "1":
                flag("num-threads")
        for m in re.finditer(r"OMP_NUM_THREADS\s*=\s*(\S+)", l):
            if m.group(1).strip("\"';") != "1":
                flag("omp-threads")
        if comment == "#" and re.search(r"(^|[\s;&|(`])ngspice\s+(-b\b|\S+\.(sp|cir|spice)\b)", l):
            flag("ngspice-start")
        if comment == "*" and DECK_RNG.search(l) and not rndseed:
            flag("deck-rng-unseeded")
    return found


def scan(rels, root=ROOT, prep=None):
    """Findings of the files (paths relative to root) -> [(path, line, rule, text)], and the
    counts of what was seen: {"files", "ngspice starts", "spiceinit.write calls", "fixed seeds"}."""
    prep = preparers(root) if prep is None else prep
    found, seen = [], {"files": 0, "ngspice starts": 0, "spiceinit.write calls": 0, "fixed seeds": 0}
    for rel in rels:
        kind = _kind(rel)
        if kind is None:
            continue
        with open(os.path.join(root, rel), errors="replace") as f:
            text = f.read()
        seen["files"] += 1
        if kind == "py":
            v = _Py(rel, text, prep)
            found += v.run()
            seen["ngspice starts"] += len(v.starts)
            seen["spiceinit.write calls"] += sum(f == "spiceinit.write" for f, _ in v.calls)
            seen["fixed seeds"] += v.seeds
        else:
            found += _text(rel, text, kind)
    return found, seen


def main(argv):
    try:
        rels = files_under(argv or DEFAULT, skip_planted=not argv)
    except FileNotFoundError as e:
        print(f"benchscan.py: error: {e.args[0]}: no such file or folder", file=sys.stderr)
        return 2
    found, seen = scan(rels)
    for rel, line, rule, text in found:
        print(f"{rel}:{line}: {rule}: {text}")
    print(f"benchscan: {len(found)} finding(s); " + ", ".join(f"{v} {k}" for k, v in seen.items()))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
