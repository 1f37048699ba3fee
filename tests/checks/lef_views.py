"""LEF views (issues 11, 15): every cell's LEF against its GDS, and OpenROAD reading every LEF."""
import glob
import os
import re
import subprocess

CHECK = os.path.join("flow", "liberty", "check_lefgds.py")
CASES = os.path.join("tests", "cases", "lef")


def test_lef_vs_gds_all_cells():
    """`etchphase cell --all` in a fresh folder: every cell's own LEF and the committed
    lib/lef/etchphase_cmos.lef against the GDS: LEF pin rectangles on their GDS pin shapes, pin
    coverage equal to the merged GDS pin shapes, all routing metal under a pin or OBS, SIZE equal to
    the prBoundary. Each recipe of tests/cases/lef/ (a moved pin, missing OBS) must fail it."""
    d = H.work("lef_views_check")
    p = subprocess.run([H.kit.python_exe(), CHECK, "--all-cells", "--work", d, "--bin", H.A.bin, "--cases", CASES],
                       cwd=H.ROOT, capture_output=True, text=True)
    out = p.stdout
    assert p.returncode == 0, f"exit {p.returncode}: " + "\n".join(
        [l for l in out.splitlines() if l.startswith("ERROR")][:12]) + p.stderr[-500:]
    cells = H.CELLS_ALL()
    summary = [l for l in out.splitlines() if l.startswith("LEF-vs-GDS:")]
    assert summary and f"{len(cells)} cells of etchphase cell --all" in summary[0] and summary[0].endswith("0 error(s)"), out[-800:]
    per_cell = {l.split(":")[0] for l in out.splitlines() if re.match(r"^\w+: \d+ pins", l)}
    assert per_cell == set(cells), f"cells not checked: {sorted(set(cells) - per_cell)}"
    recipes = sorted(glob.glob(os.path.join(H.ROOT, CASES, "*.toml")))
    caught = [l for l in out.splitlines() if l.startswith("case ") and ": caught," in l]
    assert len(recipes) >= 2 and len(caught) == len(recipes), out[-1500:]
    return summary[0].split(";")[0] + f"; {len(caught)} planted LEF faults caught"


def _openroad(tcl_path):
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl_path], capture_output=True,
                          text=True, timeout=300)


def _read_script(path, tech, lefs, extra=()):
    """A Tcl script: read the tech LEF (and extra LEFs), then each LEF; one MACRO line per master."""
    lines = [f"read_lef {tech}"] + [f"read_lef {e}" for e in extra]
    for lef in lefs:
        lines.append(f'if {{[catch {{read_lef {lef}}} err]}} {{ puts "READ-FAILED {lef} $err" }}')
    lines.append("""foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set s [$m getSite]
    set pins {}
    foreach t [$m getMTerms] { lappend pins "[$t getName]=[$t getSigType]" }
    puts "MACRO [$lib getName] [$m getName] [expr {$s eq "NULL" ? "NOSITE" : [$s getName]}] [$m getWidth] [$m getHeight] $pins"
  }
}
exit 0""")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def _problems(res, want):
    """Lines of an OpenROAD run that show a LEF not read as we wrote it; want {macro: lef path}."""
    txt = res.stdout + res.stderr
    bad = [l for l in txt.splitlines() if "READ-FAILED" in l or "ODB-0186" in l or re.search(r"\bERROR\b|\[ERROR", l)]
    got = {}
    for l in txt.splitlines():
        w = l.split()
        if w[:1] == ["MACRO"] and w[2] in want:
            got[w[2]] = w
    for m, lef in want.items():
        if m not in got:
            bad.append(f"{m}: not read from {lef}")
            continue
        w = got[m]
        text = open(lef).read()
        body = text[text.index(f"MACRO {m}\n"):text.index(f"\nEND {m}\n")]
        site = re.search(r"^\s+SITE (\w+) ;", body, re.M).group(1)
        npins = len(re.findall(r"^\s+PIN \w+", body, re.M))
        if w[3] != site:
            bad.append(f"{m}: site {w[3]} in OpenROAD, {site} in {lef}")
        if len(w) - 6 != npins:
            bad.append(f"{m}: {len(w) - 6} pins in OpenROAD, {npins} in {lef}")
        clocks = [p for p in w[6:] if p.endswith("=CLOCK")]
        if clocks:
            bad.append(f"{m}: USE CLOCK pins {clocks} (ORFS's eliminate_dead_logic removes the cell)")
    return bad


def test_lef_read_by_openroad():
    """OpenROAD reads the kit's tech LEF, then each LEF of `etchphase cell --all` (one session per
    file, so a LEF does not lean on a site another defined) without an error or an unknown site,
    every macro with its site and all its pins; and the kit's tech + cell LEF, then the committed
    lib/lef/etchphase_cmos.lef. No pin is USE CLOCK. Damaged inputs: pcg_drv's LEF without its
    SITE CoreSite and cmos_icg's LEF with CLK back to USE CLOCK must both be reported."""
    d = H.work("lef_views_openroad")
    cells_dir = os.path.join(d, "cells")
    H.etch("cell", "--all", "--out", cells_dir, check=True)
    kit_lef = os.path.join(H.kit.KIT, "libs.ref", "sg13g2_stdcell", "lef")
    tech = os.path.join(kit_lef, "sg13g2_tech.lef")
    cells = H.CELLS_ALL()
    runs = {}
    for c in cells:
        lef = os.path.join(cells_dir, c + ".lef")
        assert os.path.exists(lef), f"{c}: no LEF written"
        tcl = os.path.join(d, f"read_{c}.tcl")
        _read_script(tcl, tech, [lef])
        runs[c] = (tcl, {c: lef})
    committed = os.path.join(H.ROOT, "lib", "lef", "etchphase_cmos.lef")
    macros = re.findall(r"^MACRO (\w+)", open(committed).read(), re.M)
    tcl = os.path.join(d, "read_committed.tcl")
    _read_script(tcl, tech, [committed], extra=[os.path.join(kit_lef, "sg13g2_stdcell.lef")])
    runs["lib/lef"] = (tcl, {m: committed for m in macros})
    # Damaged copies.
    src = open(os.path.join(cells_dir, "pcg_drv.lef")).read()
    nosite = re.sub(r"^SITE CoreSite\n.*?^END CoreSite\n", "", src, flags=re.S | re.M)
    assert nosite != src, "pcg_drv.lef defines no SITE CoreSite"
    icg = open(os.path.join(cells_dir, "cmos_icg.lef")).read()
    clock = re.sub(r"(PIN CLK\n\s+DIRECTION INPUT ;\n\s+USE )SIGNAL", r"\1CLOCK", icg)
    assert clock != icg, "cmos_icg.lef: no CLK pin with USE SIGNAL"
    for name, text, cell in (("no_site", nosite, "pcg_drv"), ("use_clock", clock, "cmos_icg")):
        lef = os.path.join(d, f"damaged_{name}.lef")
        with open(lef, "w") as f:
            f.write(text)
        tcl = os.path.join(d, f"read_damaged_{name}.tcl")
        _read_script(tcl, tech, [lef])
        runs["damaged " + name] = (tcl, {cell: lef})
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(min(4, H.A.jobs)) as ex:
        res = dict(zip(runs, ex.map(lambda k: _openroad(runs[k][0]), runs)))
    errs = []
    for k, (tcl, want) in runs.items():
        probs = _problems(res[k], want)
        if k.startswith("damaged"):
            if not probs:
                errs.append(f"{k}: the damaged LEF was read without a complaint")
        elif probs or res[k].returncode != 0:
            errs.append(f"{k}: exit {res[k].returncode}: " + "; ".join(probs[:4]))
    assert not errs, "\n".join(errs)
    return f"{len(cells)} cell LEFs and lib/lef ({len(macros)} macros) read, sites and pins as written; " \
           f"damaged site and USE CLOCK caught"


TESTS = [test_lef_read_by_openroad, test_lef_vs_gds_all_cells]
