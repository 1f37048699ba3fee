#!/usr/bin/env python3
"""The characterisation tables lib/char/<corner>.csv and the adiabatic pin figures
lib/char/adiabatic_pins.csv: field-by-field comparison of a regenerated set with a reference set,
and planted damage applied to a copy (never to the committed file).

    char_tables.py compare NEW_DIR REF_DIR [--corner typ,slow] [--cells a,b]
    char_tables.py damage RECIPE.toml --from lib/char --to DIR
    char_tables.py compare-pins NEW.csv REF.csv [--corner typ,slow,fast] [--cells a,b]
    char_tables.py damage-pins RECIPE.toml --from lib/char/adiabatic_pins.csv --to NEW.csv

compare: every row of REF must be in NEW and the other way round (key cell, freq_mhz, load_ff),
with the same header and every field equal as printed (char.py --table rounds: energy 3 decimals,
swings 4, delay 3, lag 1; the extractor column names the netlist). With --cells, only the rows of
those cells, on both sides (a regeneration of a subset). Exit 1 on any difference, a line per
difference on stderr.

compare-pins: the same for adiabatic_pins.csv (flow/liberty/adiabatic_bench.py; key cell, corner,
freq_mhz, load_ff, what, pin; value as printed, 4 decimals for ns and fF, 3 for pW), the rows of
the given corners (and cells) on both sides.

damage-pins: copies REF to NEW and applies the recipe (tests/cases/adiabatic_pins/*.toml):
    description = "..."
    [[change]]
    cell = "ecrl_buf_x1"
    corner = "slow"
    freq_mhz = "3"                      # as printed ("" for leakage)
    load_ff = "50"
    what = "cap_rise"
    pin = "A"
    factor = 1.001                      # new value = old * factor, printed to the old precision

damage: copies REF's tables to DIR and applies the recipe's changes (tests/cases/char/*.toml):
    description = "..."
    table = "typ"                       # which corner's table
    [[change]]
    cell = "pfal_xor2_x1"
    columns = ["energy_fj", "delay_eh_ns"]
    factor = 0.5                        # new value = old * factor, printed to the old precision
    freq_mhz = "10"                     # optional: only this frequency (as printed)
    load_ff = "0"                       # optional: only this load (as printed)
"""
import argparse
import csv
import io
import os
import shutil
import sys
import tomllib

KEY = ("cell", "freq_mhz", "load_ff")
PIN_KEY = ("cell", "corner", "freq_mhz", "load_ff", "what", "pin")


class BadInput(Exception):
    pass


def read(path, columns=KEY):
    """-> (header, rows) of a table that has every one of columns."""
    if not os.path.isfile(path):
        raise BadInput(f"no table {path}")
    with open(path, newline="") as f:
        r = csv.DictReader(f)
        rows = list(r)
        header = r.fieldnames or []
    for col in columns:
        if col not in header:
            raise BadInput(f"{path}: no column {col}")
    return header, rows


def _compare_rows(label, hn, rn, hr, rr, key, name):
    """Rows keyed by `key`, both ways, every column of hr -> (difference lines, fields compared)."""
    if hn != hr:
        return [f"{label}: header {hn} vs {hr}"], 0
    diffs, n = [], 0
    new = {tuple(r[k] for k in key): r for r in rn}
    ref = {tuple(r[k] for k in key): r for r in rr}
    if len(new) != len(rn) or len(ref) != len(rr):
        diffs.append(f"{label}: a key repeats ({len(rn) - len(new)} in the regeneration, {len(rr) - len(ref)} in the table)")
    for k in sorted(set(ref) - set(new)):
        diffs.append(f"{name(k)}: row missing from the regeneration")
    for k in sorted(set(new) - set(ref)):
        diffs.append(f"{name(k)}: row not in the reference table")
    for k in sorted(set(new) & set(ref)):
        for col in hr:
            n += 1
            if new[k][col] != ref[k][col]:
                diffs.append(f"{name(k)} {col}: regenerated {new[k][col]}, table {ref[k][col]}")
    return diffs, n


def compare(new_dir, ref_dir, corners, cells=None):
    """-> (difference lines, number of fields compared); with cells, only those cells' rows."""
    diffs, n = [], 0
    keep = (lambda rows: rows) if cells is None else (lambda rows: [r for r in rows if r["cell"] in cells])
    for corner in corners:
        hn, rn = read(os.path.join(new_dir, corner + ".csv"))
        hr, rr = read(os.path.join(ref_dir, corner + ".csv"))
        d, m = _compare_rows(corner, hn, keep(rn), hr, keep(rr), KEY,
                             lambda k, c=corner: f"{c} {k[0]} {k[1]} MHz {k[2]} fF")
        diffs += d
        n += m
    return diffs, n


def compare_pins(new_csv, ref_csv, corners, cells=None):
    """adiabatic_pins.csv: the rows of `corners` (and `cells`) on both sides -> (differences, fields)."""
    hn, rn = read(new_csv, PIN_KEY)
    hr, rr = read(ref_csv, PIN_KEY)
    keep = lambda rows: [r for r in rows if r["corner"] in corners and (cells is None or r["cell"] in cells)]
    return _compare_rows("adiabatic_pins", hn, keep(rn), hr, keep(rr), PIN_KEY,
                         lambda k: f"{k[1]} {k[0]} {k[2] or '-'} MHz {k[3] or '-'} fF {k[4]} {k[5]}")


def _printed_like(old, factor):
    nd = len(old.split(".")[1]) if "." in old else 0
    return f"{float(old) * float(factor):.{nd}f}"


def _recipe(recipe):
    try:
        with open(recipe, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BadInput(f"{recipe}: {e}")


def _write(path, header, rows):
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=header, lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    with open(path + ".tmp", "w") as f:
        f.write(buf.getvalue())
    os.replace(path + ".tmp", path)


def damage_pins(recipe, ref_csv, out_csv):
    """Copy ref_csv to out_csv with the recipe's changes -> list of changes made (each must change
    the printed value)."""
    rec = _recipe(recipe)
    if not rec.get("change"):
        raise BadInput(f"{recipe}: needs at least one [[change]]")
    header, rows = read(ref_csv, PIN_KEY)
    made = []
    for ch in rec["change"]:
        miss = [k for k in PIN_KEY + ("factor",) if k not in ch]
        if miss:
            raise BadInput(f"{recipe}: a [[change]] without {', '.join(miss)}")
        hit = [r for r in rows if all(r[k] == str(ch[k]) for k in PIN_KEY)]
        if len(hit) != 1:
            raise BadInput(f"{recipe}: {len(hit)} rows of {ref_csv} match {[ch[k] for k in PIN_KEY]}")
        r = hit[0]
        old, r["value"] = r["value"], _printed_like(r["value"], ch["factor"])
        if r["value"] == old:
            raise BadInput(f"{recipe}: factor {ch['factor']} leaves {old} unchanged as printed")
        made.append(f"{r['corner']} {r['cell']} {r['freq_mhz'] or '-'} MHz {r['load_ff'] or '-'} fF {r['what']} "
                    f"{r['pin']} value: {old} -> {r['value']}")
    os.makedirs(os.path.dirname(os.path.abspath(out_csv)), exist_ok=True)
    _write(out_csv, header, rows)
    return made


def damage(recipe, ref_dir, out_dir):
    """Copy every *.csv of ref_dir to out_dir and apply the recipe there -> list of changes made."""
    rec = _recipe(recipe)
    if "table" not in rec or not rec.get("change"):
        raise BadInput(f"{recipe}: needs table = \"<corner>\" and at least one [[change]]")
    os.makedirs(out_dir, exist_ok=True)
    for name in os.listdir(ref_dir):
        if name.endswith(".csv"):
            shutil.copy(os.path.join(ref_dir, name), os.path.join(out_dir, name))
    path = os.path.join(out_dir, rec["table"] + ".csv")
    header, rows = read(path)
    made = []
    for ch in rec["change"]:
        hit = 0
        for r in rows:
            if r["cell"] != ch["cell"] or any(k in ch and r[k] != str(ch[k]) for k in ("freq_mhz", "load_ff")):
                continue
            hit += 1
            for col in ch["columns"]:
                if col not in r:
                    raise BadInput(f"{recipe}: no column {col} in {path}")
                old = r[col]
                r[col] = _printed_like(old, ch["factor"])
                made.append(f"{rec['table']} {r['cell']} {r['freq_mhz']} MHz {r['load_ff']} fF {col}: {old} -> {r[col]}")
        if not hit:
            raise BadInput(f"{recipe}: no row of {ch['cell']} matches in {path}")
    _write(path, header, rows)
    return made


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, corners in (("compare", "typ,slow"), ("compare-pins", "typ,slow,fast")):
        c = sub.add_parser(name)
        c.add_argument("new")
        c.add_argument("ref")
        c.add_argument("--corner", default=corners)
        c.add_argument("--cells", help="only these cells' rows (comma-separated)")
    for name in ("damage", "damage-pins"):
        d = sub.add_parser(name)
        d.add_argument("recipe")
        d.add_argument("--from", dest="src", required=True)
        d.add_argument("--to", required=True)
    a = ap.parse_args()
    try:
        if a.cmd.startswith("compare"):
            corners = [x for x in a.corner.split(",") if x]
            cells = a.cells and [x for x in a.cells.split(",") if x]
            diffs, n = (compare if a.cmd == "compare" else compare_pins)(a.new, a.ref, corners, cells)
            for l in diffs:
                print(f"TABLE DIFF {l}", file=sys.stderr)
            print(f"{n} fields compared, {len(diffs)} difference(s)")
            return 1 if diffs else 0
        for l in (damage if a.cmd == "damage" else damage_pins)(a.recipe, a.src, a.to):
            print(l)
        return 0
    except BadInput as e:
        print(f"char_tables: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
