"""Issue 20: the datasheets docs/datasheets/ are what `make datasheets` (flow/char/datasheet.py) makes
of the committed lib/char and a fresh `etchphase cell --all`, not a stale copy.

The waveform plots (<cell>_waves.png) are drawn from the char run's waveforms under build/char, which
are not committed and which a test cannot remake without a full characterisation: those plots are
only checked to exist and to be linked. Every page and every energy plot is compared byte for byte
(matplotlib is pinned in flow/requirements.txt and Agg with its own FreeType draws the same bytes).
"""
import filecmp
import json
import os
import re
import shutil
import sys
import tomllib

LINK = re.compile(r"\]\(([^)\s]+)\)")    # the target of a Markdown link or image


def _table_cells(table):
    cells = set()
    for name in sorted(os.listdir(table)):
        if name.endswith(".csv"):
            with open(os.path.join(table, name)) as f:
                cells |= {l.split(",", 1)[0] for l in f.read().splitlines()[1:] if l.strip()}
    return cells


def _datasheet(*args):
    """flow/char/datasheet.py in the venv `make test` builds -> (CompletedProcess, CPU seconds)."""
    py = os.path.join(H.ROOT, "build", "venv", "bin", "python")
    assert os.path.isfile(py), f"{py} missing: make venv (make test builds it)"
    return H.run_cpu([py, os.path.join(H.ROOT, "flow", "char", "datasheet.py"), *args])


def _regen(d, name, table, cells_json):
    """The datasheets into a fresh folder d/name, without a char run (the waveform plots are those
    committed) -> (folder, CompletedProcess, CPU seconds)."""
    out = os.path.join(d, name)
    p, cpu = _datasheet("--table", table, "--cells-json", cells_json, "--out", out,
                        "--char", os.path.join(d, "no-char-run"), "--plots", os.path.join(H.ROOT, "docs", "datasheets"))
    return out, p, cpu


def _problems(out, p, ref, want):
    """Differences between the regenerated folder out and the committed ref -> one line each."""
    if p.returncode != 0:
        return [f"exit {p.returncode}: {p.stderr.strip()}"]
    gen, com = set(os.listdir(out)), set(os.listdir(ref))
    probs, told = [], set()
    for cell in sorted(want):
        for side, have in (("regenerated", gen), ("committed", com)):
            if cell + ".md" not in have:
                probs.append(f"{cell}.md: no {side} page (a cell of lib/char or a physical cell)")
                told.add(cell + ".md")
    compared = {f for f in gen | com if f.endswith(".md") or f.endswith("_energy.png")} - told
    for f in sorted(compared):
        if f not in gen:
            probs.append(f"{f}: committed, not regenerated (its cell is in neither lib/char nor the physical cells)")
        elif f not in com:
            probs.append(f"{f}: regenerated, not committed")
        elif not filecmp.cmp(os.path.join(out, f), os.path.join(ref, f), shallow=False):
            if f.endswith(".md"):
                a, b = (open(os.path.join(x, f)).read().splitlines() for x in (ref, out))
                n = next(i for i in range(max(len(a), len(b)) + 1) if a[i:i + 1] != b[i:i + 1] or i == len(a))
                at = [(x[n] if n < len(x) else "<end>")[:100] for x in (a, b)]
                probs.append(f"{f}: differs from the regeneration at line {n + 1}: committed {at[0]!r}, "
                             f"regenerated {at[1]!r}")
            else:
                probs.append(f"{f}: differs from the regeneration (drawn anew from lib/char)")
    linked = set()
    for page in sorted(f for f in com if f.endswith(".md")):
        with open(os.path.join(ref, page)) as fh:
            for target in LINK.findall(fh.read()):
                if "://" in target or target.startswith("#") or "/" in target:
                    continue    # only the folder's own pages and plots are checked here
                linked.add(target)
                if target not in com:
                    probs.append(f"{page}: links {target}, not in docs/datasheets")
    probs += [f"{f}: linked by no page" for f in sorted(com) if f.endswith(".png") and f not in linked]
    return probs


def test_datasheets_current():
    """docs/datasheets is flow/char/datasheet.py's output from the committed lib/char and a fresh
    cells.json: every page and energy plot byte for byte, a page for every cell of lib/char and
    every physical cell, every image a page links present and every plot linked. Each planted case
    of tests/cases/datasheets/ (a changed energy, a cells.json without a cell, a page never
    committed) fails naming its cell; a missing table or cells.json: one line, exit 2, no file."""
    d = H.work("datasheets")
    ref = os.path.join(H.ROOT, "docs", "datasheets")
    table = os.path.join(H.ROOT, "lib", "char")
    p, cpu = H.run_cpu([H.A.bin, "cell", "--all", "--out", os.path.join(d, "cells")])
    assert p.returncode == 0, f"etchphase cell --all: {p.stderr[-400:]}"
    cells_json = os.path.join(d, "cells", "cells.json")
    listed = {l.split()[0]: l.split()[1] for l in H.etch("cell", "--list", check=True).stdout.splitlines()
              if len(l.split()) > 1}
    want = {c for c in _table_cells(table) if c in listed} | {c for c, fam in listed.items() if fam == "physical"}
    assert len(want) >= 27, f"cells that need a page: {sorted(want)}"
    out, p, secs = _regen(d, "regen", table, cells_json)
    cpu += secs
    probs = _problems(out, p, ref, want)
    assert not probs, "docs/datasheets is stale (make datasheets and commit): " + "; ".join(probs[:8]) + \
        (f"; and {len(probs) - 8} more" if len(probs) > 8 else "")
    pages = sorted(f for f in os.listdir(out) if f.endswith(".md"))
    waves = sorted(f for f in os.listdir(ref) if f.endswith("_waves.png"))

    sys.path.insert(0, os.path.join(H.ROOT, "flow", "check"))
    import char_tables
    cases = sorted(os.path.join(H.ROOT, "tests", "cases", "datasheets", f)
                   for f in os.listdir(os.path.join(H.ROOT, "tests", "cases", "datasheets")) if f.endswith(".toml"))
    assert len(cases) >= 3, f"planted datasheet cases: {cases}"
    caught = []
    for case in cases:
        name = os.path.basename(case)[:-5]
        with open(case, "rb") as f:
            rec = tomllib.load(f)
        pd = os.path.join(d, "planted", name)
        if "change" in rec:            # a copy of lib/char with the recipe's change
            char_tables.damage(case, table, os.path.join(pd, "char"))
            got, pp, secs = _regen(pd, "regen", os.path.join(pd, "char"), cells_json)
            cpu += secs
            bad = _problems(got, pp, ref, want)
        elif "drop_from_cells_json" in rec:
            with open(cells_json) as f:
                cj = json.load(f)
            n = len(cj["cells"])
            cj["cells"] = [c for c in cj["cells"] if c["name"] != rec["drop_from_cells_json"]]
            assert len(cj["cells"]) == n - 1, f"{name}: {rec['drop_from_cells_json']} not in cells.json"
            os.makedirs(pd)
            with open(os.path.join(pd, "cells.json"), "w") as f:
                json.dump(cj, f)
            got, pp, secs = _regen(pd, "regen", table, os.path.join(pd, "cells.json"))
            cpu += secs
            assert not os.path.exists(got), f"{name}: the refused run left {got}"
            bad = _problems(got, pp, ref, want)
        elif "drop_from_docs" in rec:   # the good regeneration against a copy of docs/datasheets
            docs = shutil.copytree(ref, os.path.join(pd, "docs"))
            os.remove(os.path.join(docs, rec["drop_from_docs"]))
            bad = _problems(out, p, docs, want)
        else:
            raise AssertionError(f"{case}: needs [[change]], drop_from_cells_json or drop_from_docs")
        missed = [e for e in rec["expect"] if not any(e in l for l in bad)]
        other = [l for l in bad if rec["every_line"] not in l]
        assert bad and not missed and not other, \
            f"{name} not caught as planted: missed {missed}, other lines {other[:3]}, all {bad[:6]}"
        caught.append(f"{name}: {len(bad)} line(s)")

    for what, args in (("no table", ["--table", os.path.join(d, "no-table")]),
                       ("no cells.json", ["--cells-json", os.path.join(d, "no-cells.json")])):
        o = os.path.join(d, "bad", what.replace(" ", "_"))
        bp, secs = _datasheet("--out", o, *args)
        cpu += secs
        lines = bp.stderr.strip().splitlines()
        assert bp.returncode == 2 and len(lines) == 1 and "Traceback" not in bp.stderr, \
            f"{what}: exit {bp.returncode}: {bp.stderr[-600:]}"
        assert not os.path.exists(o), f"{what}: {o} written"
    return (f"{len(pages) - 1} pages for the {len(want)} cells that need one, the index, the energy plots current; "
            f"{len(waves)} waveform plots linked (not redrawn: no char run); caught {'; '.join(caught)}; "
            f"bad input exit 2; {cpu:.1f} s CPU")


TESTS = [test_datasheets_current]
