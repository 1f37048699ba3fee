#!/usr/bin/env python3
"""The characterisation tables lib/char/<corner>.csv: field-by-field comparison of a regenerated
set with a reference set, and planted damage applied to a copy (never to the committed file).

    char_tables.py compare NEW_DIR REF_DIR [--corner typ,slow]
    char_tables.py damage RECIPE.toml --from lib/char --to DIR

compare: every row of REF must be in NEW and the other way round (key cell, freq_mhz, load_ff),
with the same header and every field equal as printed (char.py --table rounds: energy 3 decimals,
swings 4, delay 3, lag 1; the extractor column names the netlist). Exit 1 on any difference, a
line per difference on stderr.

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


def compare(new_dir, ref_dir, corners):
    """-> (difference lines, number of fields compared)."""
    diffs, n = [], 0
    for corner in corners:
        hn, rn = read(os.path.join(new_dir, corner + ".csv"))
        hr, rr = read(os.path.join(ref_dir, corner + ".csv"))
        if hn != hr:
            diffs.append(f"{corner}: header {hn} vs {hr}")
            continue
        new = {tuple(r[k] for k in KEY): r for r in rn}
        ref = {tuple(r[k] for k in KEY): r for r in rr}
        for k in sorted(set(ref) - set(new)):
            diffs.append(f"{corner} {' '.join(k)}: row missing from the regeneration")
        for k in sorted(set(new) - set(ref)):
            diffs.append(f"{corner} {' '.join(k)}: row not in the reference table")
        for k in sorted(set(new) & set(ref)):
            for col in hr:
                n += 1
                if new[k][col] != ref[k][col]:
                    diffs.append(f"{corner} {k[0]} {k[1]} MHz {k[2]} fF {col}: regenerated {new[k][col]}, "
                                 f"table {ref[k][col]}")
    return diffs, n


def damage(recipe, ref_dir, out_dir):
    """Copy every *.csv of ref_dir to out_dir and apply the recipe there -> list of changes made."""
    try:
        with open(recipe, "rb") as f:
            rec = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BadInput(f"{recipe}: {e}")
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
                nd = len(old.split(".")[1]) if "." in old else 0
                r[col] = f"{float(old) * float(ch['factor']):.{nd}f}"
                made.append(f"{rec['table']} {r['cell']} {r['freq_mhz']} MHz {r['load_ff']} fF {col}: {old} -> {r[col]}")
        if not hit:
            raise BadInput(f"{recipe}: no row of {ch['cell']} matches in {path}")
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=header, lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    with open(path + ".tmp", "w") as f:
        f.write(buf.getvalue())
    os.replace(path + ".tmp", path)
    return made


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("compare")
    c.add_argument("new")
    c.add_argument("ref")
    c.add_argument("--corner", default="typ,slow")
    d = sub.add_parser("damage")
    d.add_argument("recipe")
    d.add_argument("--from", dest="src", required=True)
    d.add_argument("--to", required=True)
    a = ap.parse_args()
    try:
        if a.cmd == "compare":
            diffs, n = compare(a.new, a.ref, [x for x in a.corner.split(",") if x])
            for l in diffs:
                print(f"TABLE DIFF {l}", file=sys.stderr)
            print(f"{n} fields compared, {len(diffs)} difference(s)")
            return 1 if diffs else 0
        for l in damage(a.recipe, a.src, a.to):
            print(l)
        return 0
    except BadInput as e:
        print(f"char_tables: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
