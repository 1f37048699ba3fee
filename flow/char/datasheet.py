#!/usr/bin/env python3
"""Datasheets: one Markdown page per adiabatic logic cell (docs/datasheets/<cell>.md) with its
pins, function, size, characterisation table (every corner in lib/char), schematic (the
hand-written CDL) and two small PNG plots: energy per cycle against frequency, and the waveforms
of the typ run at the highest frequency (from build/char/typ/); a page per cell without logic
(lib/char/physical.csv); the index README.md. Needs matplotlib (build/venv).

  datasheet.py [--table lib/char] [--char build/char] [--cells-json build/cells/cells.json]
               [--out docs/datasheets] [--plots DIR]

The waveform plot needs the char run's waveforms (build/char, not committed): a cell without
them keeps the plot an earlier run left in --plots (default --out), and its page links that.
Every input is read and checked before a file is written; bad input (a missing table or
cells.json, a table's cell that cells.json does not list, no matplotlib): one line, exit 2.
tests/checks/datasheets.py regenerates the pages and compares them with docs/datasheets.
"""
import argparse
import csv
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import measure  # noqa: E402

ROOT = bench.ROOT
sys.path.insert(0, os.path.join(ROOT, "flow", "verilog"))
sys.path.insert(0, os.path.join(ROOT, "flow", "check"))
import cellfunc  # noqa: E402  (the one truth table: cdl/functions.json)
import char_tables  # noqa: E402  (reads a table, checking its columns)

LOGIC_COLUMNS = ("cell", "freq_mhz", "load_ff", "energy_fj", "swing_high_min_v", "swing_low_max_v", "delay_eh_ns",
                 "lag_mv", "extractor")
PHYSICAL_COLUMNS = ("cell", "corner", "leakage_pa", "cap_vdd_vss_ff", "extractor")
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


def plot_energy(plt, cell, table, path):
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
    save(fig, path)
    plt.close(fig)


def plot_waves(plt, cell, wr, T, path):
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
    save(fig, path)
    plt.close(fig)


def physical_sheets(cells, rows, cdls):
    """A page per cell without logic (tap, fill, decap): pins, size, the DC table of
    lib/char/physical.csv (flow/char/dc_physical.py), schematic. -> ({page: text}, index lines)."""
    pages = {}
    index = ["", "Cells without logic (DC test, docs/characterisation.md):", "",
             "| cell | area (um2) | C VDD-VSS typ (fF) | leakage typ (pA) |", "|---|---|---|---|"]
    for cell in physical_cells(cells):
        cdl = cdls[cell]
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
        pages[cell] = "\n".join(lines)
        typ = next((r for r in mine if r["corner"] == "typ"), {})
        index.append(f"| [{cell}]({cell}.md) | {c.get('area_um2', 0):.2f} | {typ.get('cap_vdd_vss_ff', '')} | "
                     f"{typ.get('leakage_pa', '')} |")
    return pages, index


class BadInput(Exception):
    pass


def physical_cells(cells):
    return [c for c in cells if c.startswith("adb_")]


def read_inputs(a):
    """-> ({corner: rows}, physical.csv rows, {cell: cells.json entry}, {cell: CDL text}), every
    input read and checked before anything is written (BadInput: one line)."""
    table = {}
    for corner in bench.CORNERS:
        path = os.path.join(a.table, corner + ".csv")
        if os.path.isfile(path):
            table[corner] = char_tables.read(path, LOGIC_COLUMNS)[1]
    if "typ" not in table:
        raise BadInput(f"no {a.table}/typ.csv (run make char)")
    try:
        with open(a.cells_json) as f:
            cells = {c["name"]: c for c in json.load(f)["cells"]}
    except OSError as e:
        raise BadInput(f"cannot read {a.cells_json}: {e.strerror} (etchphase cell --all writes it)")
    except (ValueError, KeyError, TypeError) as e:
        raise BadInput(f"{a.cells_json}: not a cells.json of etchphase cell --all ({type(e).__name__}: {e})")
    phys = []
    if physical_cells(cells):
        phys = char_tables.read(os.path.join(a.table, "physical.csv"), PHYSICAL_COLUMNS)[1]
    # physical.csv also holds the kit's decaps as the reference (flow/char/dc_physical.py)
    for corner, rows in [*table.items(), ("physical", [r for r in phys if physical_cells([r["cell"]])])]:
        lost = sorted({r["cell"] for r in rows} - set(cells))
        if lost:
            raise BadInput(f"{a.table}/{corner}.csv has rows of {', '.join(lost)}, which {a.cells_json} does not "
                           "list (a stale table, or cells.json from another version)")
    cdls = {}
    for cell in sorted({r["cell"] for r in table["typ"]} | set(physical_cells(cells))):
        try:
            with open(os.path.join(ROOT, "cdl", cell + ".cdl")) as f:
                cdls[cell] = f.read()
            bench.cdl_ports(cdls[cell], cell)
        except (OSError, KeyError) as e:
            raise BadInput(f"cdl/{cell}.cdl: {e.strerror if isinstance(e, OSError) else e.args[0]}")
    return table, phys, cells, cdls


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise BadInput("no matplotlib in this Python: run make venv and use build/venv/bin/python")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, path):
    """A plot written whole or not at all."""
    fig.savefig(path + ".tmp", format="png")
    os.replace(path + ".tmp", path)


def write(path, text):
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--table", default=os.path.join(ROOT, "lib", "char"))
    ap.add_argument("--char", default=os.path.join(ROOT, "build", "char"))
    ap.add_argument("--cells-json", default=os.path.join(ROOT, "build", "cells", "cells.json"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "datasheets"))
    ap.add_argument("--plots", help="where the waveform plots of an earlier run are kept (default: --out)")
    a = ap.parse_args()
    try:
        return sheets(a)
    except (BadInput, char_tables.BadInput, cellfunc.FunctionError) as e:
        print(f"datasheet.py: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"datasheet.py: {e.filename}: {e.strerror}", file=sys.stderr)
        return 2


def sheets(a):
    table, phys, cells, cdls = read_inputs(a)
    names = sorted({r["cell"] for r in table["typ"]}, key=lambda c: list(cells).index(c))
    pages, plots = {}, []   # plots: (draw, cell, arguments, file name)
    index = ["# Datasheets", "", "| cell | function | area (um2) | energy/cycle typ 1 / 3 / 10 MHz (fJ) |", "|---|---|---|---|"]
    for cell in names:
        cdl = cdls[cell]
        c = cells[cell]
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
        for corner in table:   # in bench.CORNERS order
            for r in table[corner]:
                if r["cell"] == cell:
                    lines.append(f"| {corner} | {r['freq_mhz']} | {r['load_ff']} | {r['energy_fj']} | {r['swing_high_min_v']} | "
                                 f"{r['swing_low_max_v']} | {r['delay_eh_ns']} | {r['lag_mv']} |")
                    extr.add(r["extractor"])
        lines += ["", f"Netlist: {'; '.join(sorted(extr))}.", ""]
        plots.append((plot_energy, cell, (table,), f"{cell}_energy.png"))
        lines.append(f"![energy per cycle]({cell}_energy.png)")
        # the waveform plot is drawn from the last char run's typ waveforms (build/char, not committed);
        # without them the page links the plot an earlier run left in --plots
        wr = os.path.join(a.char, "typ", f"{cell}_10MHz.txt")
        if os.path.isfile(wr):
            plots.append((plot_waves, cell, (wr, 1e-7), f"{cell}_waves.png"))
        if os.path.isfile(wr) or os.path.isfile(os.path.join(a.plots or a.out, f"{cell}_waves.png")):
            lines.append(f"![waveforms]({cell}_waves.png)")
        dev = [l for l in cdl.splitlines() if not l.startswith("*") and l.strip()]
        lines += ["", "## Schematic (cdl/%s.cdl)" % cell, "", "```"] + dev + ["```", ""]
        pages[cell] = "\n".join(lines)
        e = {r["freq_mhz"]: r["energy_fj"] for r in table["typ"] if r["cell"] == cell and float(r["load_ff"]) == 0}
        cellfn = fn.replace("|", "\\|")  # a '|' of the function would end the table cell
        index.append(f"| [{cell}]({cell}.md) | {cellfn} | {c.get('area_um2', 0):.2f} | "
                     f"{e.get('1', '')} / {e.get('3', '')} / {e.get('10', '')} |")
    more, tail = physical_sheets(cells, phys, cdls)
    pages.update(more)
    index += tail
    plt = pyplot()
    os.makedirs(a.out, exist_ok=True)
    for draw, cell, args, name in plots:
        draw(plt, cell, *args, os.path.join(a.out, name))
    for cell, text in pages.items():
        write(os.path.join(a.out, cell + ".md"), text)
        print(f"datasheet {cell}", flush=True)
    write(os.path.join(a.out, "README.md"), "\n".join(index) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
