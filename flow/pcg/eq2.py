#!/usr/bin/env python3
"""Eq. (2) of the paper (refs/bargagli-stoffi_resonant-90deg-shifter-generator.txt line 56)
recomputed for this kit, with r_ds from the ngspice operating point of pcg_drv's devices.

    python3 flow/pcg/eq2.py [--corner typ|slow] [--L 1e-3] [--Ce 500e-15] [--Re 2e6]

The operating point is the ring's DC point: pcg_drv with IN tied to OUT (the inductor is a DC
short and every stage sits at the same point) and Re to VSS. r_ds = 1/(gds_n + gds_p), the two
channel resistances in parallel as the inverter output sees them; g_m = gm_n + gm_p as in Eq. (1).
The stage gain is evaluated from Eq. (1) (line 52) at s = j*2*pi*f0: the printed Eq. (3) (line 64)
is not dimensionally consistent as transcribed (its square root carries L in the denominator),
so the gain is not taken from it.
"""
import argparse
import os
import sys

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402
import pdk  # noqa: E402  (flow/pdk.py, on the path through pcglib)


def compute(corner="typ", L=P.LIND, Ce=P.CE, Re=P.RE, drv=None):
    op = P.drv_op(corner, drv, Re)
    f_full, f_apx, gain = P.eq2(L, Ce, Re, op["rds"], op["gm"])
    return op, f_full, f_apx, gain


def text(corner="typ", L=P.LIND, Ce=P.CE, Re=P.RE):
    op, f_full, f_apx, gain = compute(corner, L, Ce, Re)
    sz = P.sizes("pcg_drv")
    model, vdd, temp = P.CORNERS[corner]
    f_cg = P.eq2(L, Ce + op["cgg"], Re, op["rds"], op["gm"])[0]
    lines = [
        "Eq. (2) for pcg_drv (cdl/pcg_drv.cdl: MN1 W/L = %.3f/%.3f um, MP1 W/L = %.3f/%.3f um)"
        % (sz["MN1"] + sz["MP1"]),
        "corner %s: %s, VDD = %.2f V, %.0f C" % (corner, model, vdd, temp),
        "inputs: L = %.4g H, Ce = %.4g F, Re = %.4g ohm" % (L, Ce, Re),
        "operating point (IN = OUT, Re to VSS): V = %.4f V, I = %.3f uA" % (op["vm"], op["MN1_ids"] * 1e6),
        "  MN1: gm = %.4g S, gds = %.4g S, vth = %.4f V" % (op["MN1_gm"], op["MN1_gds"], op["MN1_vth"]),
        "  MP1: gm = %.4g S, gds = %.4g S, vth = %.4f V" % (op["MP1_gm"], op["MP1_gds"], op["MP1_vth"]),
        "  r_ds = 1/(gds_n + gds_p) = %.4g ohm, g_mp + g_mn = %.4g S" % (op["rds"], op["gm"]),
        "f0 full form   sqrt((r_ds + Re)/(Re Ce L))/(2 pi) = %.4f MHz" % (f_full / 1e6),
        "f0 approximate 1/(2 pi sqrt(Ce L))                = %.4f MHz" % (f_apx / 1e6),
        "stage gain |phi1/phi0| from Eq. (1) at f0 (full)  = %.3f  (paper: 1.5 to 3, line 66)" % gain,
        "for reference, full form with Ce + the next driver's gate (cgg = %.3g F): %.4f MHz"
        % (op["cgg"], f_cg / 1e6),
    ]
    return "\n".join(lines), {"op": op, "f_full": f_full, "f_apx": f_apx, "gain": gain, "f_cg": f_cg}


def main():
    a = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    a.add_argument("--corner", default="typ", choices=sorted(P.CORNERS))
    a.add_argument("--L", type=float, default=P.LIND)
    a.add_argument("--Ce", type=float, default=P.CE)
    a.add_argument("--Re", type=float, default=P.RE)
    o = a.parse_args()
    pdk.check("eq2.py", P.spiceinit.KIT_SPICEINIT)
    print(text(o.corner, o.L, o.Ce, o.Re)[0])


if __name__ == "__main__":
    main()
