#!/usr/bin/env python3
"""Datasheets: one Markdown page per adiabatic logic cell (docs/datasheets/<cell>.md) with its
pins, function, size, characterisation table (every corner in lib/char), schematic (the
hand-written CDL) and two small PNG plots: energy per cycle against frequency, and the waveforms
of the typ run at the highest frequency (from build/char/typ/). Needs matplotlib (build/venv).

  datasheet.py [--table lib/char] [--char build/char] [--out docs/datasheets]
"""
import argparse
import csv
import glob
import json
import os
import sys

try:
    import matplotlib
except ModuleNotFoundError:  # run with another python: take build/venv's (make setup / make venv)
    VENV = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "build", "venv")
    if os.path.abspath(sys.prefix) != VENV and os.path.isfile(os.path.join(VENV, "bin", "python")):
        os.execv(os.path.join(VENV, "bin", "python"), [os.path.join(VENV, "bin", "python"), *sys.argv])
    sys.exit(print("datasheet.py: error: needs matplotlib: run make venv (build/venv)", file=sys.stderr) or 2)

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import measure  # noqa: E402

ROOT = bench.ROOT
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "verilog"))
import cellfunc  # noqa: E402  (the one truth table: cdl/functions.json)
PIN_ROLE = {"PC": "power clock (the cell's supply; one of the four phases)", "VSS": "ground (outer rails)",
            "VDD": "N-well bias only (middle rail); no current is drawn from it", "Y": "output, true rail",
            "Y_N": "output, complement rail"}


def pin_rows(cell, cdl):
    ports = bench.cdl_ports(cdl, cell)
    info = {}
    for line in cdl.splitlines():
        if line.startswith("*.PININFO"):
            for tok in line.split()[1:]:
                n, d = tok.split(":")
                info[n] = {"I": "input", "O": "output", "B": "inout"}[d]
    rows = []
    for p in ports:
        role = PIN_ROLE.get(p) or (f"input, complement rail of {p[:-2]}" if p.endswith("_N") else "input, true rail")
        rows.append(f"| {p} | {info.get(p, '')} | {role} |")
    return rows


def plot_energy(cell, table, path):
    fig, ax = plt.subplots(figsize=(4.6, 2.8), dpi=100)
    for corner, rows in sorted(table.items()):
        pts = sorted((float(r["freq_mhz"]), float(r["energy_fj"])) for r in rows
                     if r["cell"] == cell and float(r["load_ff"]) == 0)
        if pts:
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", label=corner)
    ax.set_xscale("log")
    ax.set_xlabel("power-clock frequency (MHz)")
    ax.set_ylabel("energy per cycle (fJ)")
    ax.set_title(f"{cell}: energy per cycle", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_waves(cell, wr, T, path):
    t, (pc, y, yn, _) = measure.read_wrdata(wr, 4)
    t0, t1 = bench.SETTLE * T, (bench.SETTLE + 4) * T
    sel = [i for i, x in enumerate(t) if t0 <= x <= t1]
    fig, ax = plt.subplots(figsize=(4.6, 2.8), dpi=100)
    for v, name in ((pc, "PC (phase 2)"), (y, "Y"), (yn, "Y_N")):
        ax.plot([(t[i] - t0) * 1e9 for i in sel], [v[i] for i in sel], label=name, linewidth=1)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{cell}: typ, {1e-6 / T:g} MHz, 4 cycles", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def physical_sheets(a, cells):
    """A page per cell without logic (tap, fill, decap): pins, size, the DC table of
    lib/char/physical.csv (flow/char/dc_physical.py), schematic. Returns its index lines."""
    path = os.path.join(a.table, "physical.csv")
    if not os.path.isfile(path):
        return []
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    index = ["", "Cells without logic (DC test, docs/characterisation.md):", "",
             "| cell | area (um2) | C VDD-VSS typ (fF) | leakage typ (pA) |", "|---|---|---|---|"]
    for cell in [c for c in cells if c.startswith("adb_")]:
        with open(os.path.join(ROOT, "cdl", cell + ".cdl")) as f:
            cdl = f.read()
        c = cells[cell]
        lines = [f"# {cell}", "", f"{c.get('summary', '')}.", "",
                 f"{c.get('width_um', 0):.2f} x {c.get('height_um', 0):.2f} um ({round(c.get('width_um', 0) / 0.48)} sites "
                 f"of the double-height AdbSite), area {c.get('area_um2', 0):.2f} um2, {c.get('devices', '')} transistors. "
                 "Layout: docs/cells.md.", "", "## Pins", "", "| pin | direction | role |", "|---|---|---|"]
        lines += pin_rows(cell, cdl)
        lines += ["", "## DC test", "", "VDD at the corner's supply (well on it), VSS, substrate and phase tracks at 0; "
                  "capacitance VDD-VSS small-signal at 1 MHz. Limits and method: docs/characterisation.md.", "",
                  "| corner | leakage VDD to VSS (pA) | capacitance VDD-VSS (fF) |", "|---|---|---|"]
        mine = [r for r in rows if r["cell"] == cell]
        lines += [f"| {r['corner']} | {r['leakage_pa']} | {r['cap_vdd_vss_ff']} |" for r in mine]
        lines += ["", f"Netlist: {'; '.join(sorted({r['extractor'] for r in mine}))}.", ""]
        dev = [l for l in cdl.splitlines() if not l.startswith("*") and l.strip()]
        lines += ["## Schematic (cdl/%s.cdl)" % cell, "", "```"] + dev + ["```", ""]
        with open(os.path.join(a.out, cell + ".md"), "w") as f:
            f.write("\n".join(lines))
        typ = next((r for r in mine if r["corner"] == "typ"), {})
        index.append(f"| [{cell}]({cell}.md) | {c.get('area_um2', 0):.2f} | {typ.get('cap_vdd_vss_ff', '')} | "
                     f"{typ.get('leakage_pa', '')} |")
        print(f"datasheet {cell}", flush=True)
    return index


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--table", default=os.path.join(ROOT, "lib", "char"))
    ap.add_argument("--char", default=os.path.join(ROOT, "build", "char"))
    ap.add_argument("--cells-json", default=os.path.join(ROOT, "build", "cells", "cells.json"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheets"))
    a = ap.parse_args()
    table = {}
    for f in sorted(glob.glob(os.path.join(a.table, "*.csv"))):
        if os.path.basename(f)[:-4] not in bench.CORNERS:
            continue  # physical.csv: the DC table of the cells without logic (below)
        with open(f) as fh:
            table[os.path.basename(f)[:-4]] = list(csv.DictReader(fh))
    if "typ" not in table:
        print(f"datasheet.py: no {a.table}/typ.csv (run make char)", file=sys.stderr)
        return 2
    with open(a.cells_json) as f:
        cells = {c["name"]: c for c in json.load(f)["cells"]}
    os.makedirs(a.out, exist_ok=True)
    names = sorted({r["cell"] for r in table["typ"]}, key=lambda c: list(cells).index(c) if c in cells else 99)
    index = ["# Datasheets", "", "| cell | function | area (um2) | energy/cycle typ 1 / 3 / 10 MHz (fJ) |", "|---|---|---|---|"]
    for cell in names:
        with open(os.path.join(ROOT, "cdl", cell + ".cdl")) as f:
            cdl = f.read()
        c = cells.get(cell, {})
        fn = f"Y = {cellfunc.function(cell).expr}"
        lines = [f"# {cell}", "", f"{c.get('summary', '')}. Function: **{fn}** (and Y_N its complement).", "",
                 f"Family {c.get('family', '')}; {c.get('width_um', 0):.2f} x {c.get('height_um', 0):.2f} um "
                 f"({round(c.get('width_um', 0) / 0.48)} sites of the double-height AdbSite), area "
                 f"{c.get('area_um2', 0):.2f} um2, {c.get('devices', '')} transistors. Layout: docs/cells.md; "
                 "bench and definitions: docs/characterisation.md.", "", "## Pins", "", "| pin | direction | role |",
                 "|---|---|---|"] + pin_rows(cell, cdl)
        lines += ["", "## Characterisation", "",
                  "| corner | f (MHz) | extra load (fF) | energy per cycle (fJ) | high rail, min in hold (V) | low rail, max in hold (V) | evaluate-to-hold delay (ns) | lag at mid-ramp (mV) |",
                  "|---|---|---|---|---|---|---|---|"]
        extr = set()
        for corner in sorted(table, key=lambda k: list(bench.CORNERS).index(k) if k in bench.CORNERS else 9):
            for r in table[corner]:
                if r["cell"] == cell:
                    lines.append(f"| {corner} | {r['freq_mhz']} | {r['load_ff']} | {r['energy_fj']} | {r['swing_high_min_v']} | "
                                 f"{r['swing_low_max_v']} | {r['delay_eh_ns']} | {r['lag_mv']} |")
                    extr.add(r["extractor"])
        lines += ["", f"Netlist: {'; '.join(sorted(extr))}.", ""]
        plot_energy(cell, table, os.path.join(a.out, f"{cell}_energy.png"))
        lines.append(f"![energy per cycle]({cell}_energy.png)")
        wr = os.path.join(a.char, "typ", f"{cell}_10MHz.txt")
        if os.path.isfile(wr):
            plot_waves(cell, wr, 1e-7, os.path.join(a.out, f"{cell}_waves.png"))
            lines.append(f"![waveforms]({cell}_waves.png)")
        dev = [l for l in cdl.splitlines() if not l.startswith("*") and l.strip()]
        lines += ["", "## Schematic (cdl/%s.cdl)" % cell, "", "```"] + dev + ["```", ""]
        with open(os.path.join(a.out, cell + ".md"), "w") as f:
            f.write("\n".join(lines))
        e = {r["freq_mhz"]: r["energy_fj"] for r in table["typ"] if r["cell"] == cell and float(r["load_ff"]) == 0}
        cellfn = fn.replace("|", "\\|")  # a '|' of the function would end the table cell
        index.append(f"| [{cell}]({cell}.md) | {cellfn} | {c.get('area_um2', 0):.2f} | "
                     f"{e.get('1', '')} / {e.get('3', '')} / {e.get('10', '')} |")
        print(f"datasheet {cell}", flush=True)
    index += physical_sheets(a, cells)
    with open(os.path.join(a.out, "README.md"), "w") as f:
        f.write("\n".join(index) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
