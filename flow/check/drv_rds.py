#!/usr/bin/env python3
"""Independent measurement of pcg_drv's output resistance r_ds and transconductance at a given DC
point (issue 20), to check what flow/pcg/eq2.py prints (flow/check/eq2_check.py compares them).

    drv_rds.py --corner typ --v 0.6951 [--out DIR]

eq2.py reads gds and gm of each device from ngspice's operating point (@n...[gds]); here they are
measured instead, as slopes: the driver from its hand-written CDL (cdl/pcg_drv.cdl, read here),
IN held at V, OUT forced by a source swept V - 1 mV .. V + 1 mV: the source's current changes by
-(gds_n + gds_p) per volt, so r_ds = 1/|slope|; then OUT held at V and IN swept: the slope is
gm_n + gm_p. Central differences over +-1 mV.

Exit 0 with the figures printed (`r_ds = ... ohm`, `gm = ... S`), 2 on bad input, 1 when ngspice fails.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import pdk  # noqa: E402  (flow/pdk.py: the kit's location, the kit tools' environment)
import spiceinit  # noqa: E402  (the kit's .spiceinit, one thread per ngspice)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# the kit Liberty's corners: model section, VDD, temperature
CORNERS = {"typ": ("mos_tt", 1.20, 25), "slow": ("mos_ss", 1.08, 125), "fast": ("mos_ff", 1.32, -40)}
DV = 1e-3


def cdl_subckt(cell):
    """The cell's CDL as an ngspice subcircuit: MOS lines become instances of the kit's subcircuits."""
    path = os.path.join(ROOT, "cdl", cell + ".cdl")
    if not os.path.isfile(path):
        raise ValueError(f"no CDL {path}")
    out = []
    for line in open(path).read().replace("\n+", " ").splitlines():
        w = line.split()
        if not w or line.startswith("*"):
            continue
        if w[0][0] in "Mm" and len(w) > 5:
            out.append("X" + " ".join(x for x in w if not x.startswith("ng=")))
        elif w[0].upper() in (".SUBCKT", ".ENDS"):
            out.append(line)
    return "\n".join(out)


def measure(corner, v, out):
    section, vdd, temp = CORNERS[corner]
    deck = [f"* drv_rds: pcg_drv at {corner}, V = {v}", f".lib cornerMOSlv.lib {section}", f".temp {temp}",
            cdl_subckt("pcg_drv"), f"VDD vdd 0 {vdd}", f"VIN in 0 {v}", f"VOUT out 0 {v}", "XD in out vdd 0 pcg_drv",
            ".control"]
    for src, tag in (("VOUT", "o"), ("VIN", "i")):
        for k, dv in (("m", -DV), ("p", DV)):
            deck += [f"alter {src} dc = {v + dv}", "op", f"let {tag}{k} = i(vout)", f"print {tag}{k}"]
        deck.append(f"alter {src} dc = {v}")
    deck += ["quit", ".endc", ".end"]
    os.makedirs(out, exist_ok=True)
    spiceinit.write(out)
    with open(os.path.join(out, "drv_rds.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", "drv_rds.sp"], cwd=out, capture_output=True, text=True,
                       env=pdk.env(OMP_NUM_THREADS="1"))
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^([oi][mp]) = ([-+0-9.eE]+)", p.stdout, re.M)}
    if p.returncode != 0 or len(got) != 4:
        raise RuntimeError(f"ngspice exit {p.returncode}, got {sorted(got)}: {(p.stdout + p.stderr)[-600:]}")
    gds = abs(got["op"] - got["om"]) / (2 * DV)
    gm = abs(got["ip"] - got["im"]) / (2 * DV)
    return {"rds": 1 / gds, "gm": gm, "section": section, "vdd": vdd, "temp": temp}


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--v", type=float, required=True, help="the DC point: V(IN) = V(OUT)")
    ap.add_argument("--out", help="folder for the deck (default: a temporary one)")
    a = ap.parse_args()
    if a.corner not in CORNERS or not 0 < a.v < CORNERS.get(a.corner, (0, 0))[1]:
        print(f"drv_rds: --corner {a.corner} (one of {', '.join(CORNERS)}) with --v {a.v} inside 0..VDD", file=sys.stderr)
        return 2
    try:
        if a.out:
            r = measure(a.corner, a.v, a.out)
        else:
            with tempfile.TemporaryDirectory() as d:
                r = measure(a.corner, a.v, d)
    except ValueError as e:
        print(f"drv_rds: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"drv_rds: {e}", file=sys.stderr)
        return 1
    print(f"r_ds = {r['rds']:.6g} ohm\ngm = {r['gm']:.6g} S")
    return 0


if __name__ == "__main__":
    sys.exit(main())
