#!/usr/bin/env python3
"""LC generators whose drive amplitude follows the load (issue 13, item 2 of the issue), with real
parts: every supply from the one VDD, the inductor with its ESR (2 pi f0 L / Q_L at Q_L = 40 and 200),
0.5 pF of pad on each node the inductor reaches (both tank nodes are external), and inductor values of
the E6 series that catalogue inductors come in (1, 2.2, 4.7 mH; their self-resonance is not modelled).
Every point starts from a 1 us supply ramp (no .ic, no uic). -> reports/generator-lc-sweep.csv

    python3 flow/pcg/sweep_lc.py [--quick]      # ~4 min on 8 cores

Families (schematic netlists written here; no drawn cell yet):
  X2  two-phase: one inductor between PA and PB, a cross-coupled CMOS inverter pair (sg13_hv, or
      sg13_lv) between them, the paper's load (Re 2 MOhm, Ce 500 fF) on each phase. The swing is set by
      the rails the pair switches to, the drive by the pair's negative resistance: no bias, no reference.
      pcg_start (its CDL) on PA holds PA low through the ramp and kicks it (without it the symmetric
      pair starts only from numerical noise, late or not at all).
  Q4  four-phase: two such tanks (PC0-PC2, PC1-PC3) locked in quadrature by four coupling inverters
      (k x the pair's width; a quadrature LC oscillator), pcg_start on PC0.
Efficiency: the paper's (energy in the loads over energy from VDD), over the last 10 periods of 15 us.
Stages: S1 X2 grid at typ (devices x L x Q_L; "cell" = the drawn core pcg_x2_hv, cdl/pcg_x2_hv.cdl);
S2 Q4 at typ; S3 the best X2 points at slow and fast; S4 pcg_x2_hv with 2.2 mH at slow and fast, and
extracted (Magic, flow/extract; build/extract or $PCG_EXTRACT_DIR) at typ and slow.
"""
import csv
import math
import os
import re
import shutil
import sys
import time

sys.dont_write_bytecode = True  # keep flow/pcg free of __pycache__
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pcglib as P  # noqa: E402

OUT = os.path.join(P.ROOT, "reports", "generator-lc-sweep.csv")
COLS = ["id", "stage", "family", "corner", "dev", "wn_um", "wp_um", "l_um", "k", "L_mH", "Q_L", "esr_ohm",
        "cpad_pF", "f0_MHz", "osc", "f_MHz", "eff_pct", "vmin_V", "vmax_V", "order_ok", "lag_deg",
        "t_start_us", "p_load_uW", "p_sup_uW", "swing_ok", "sim_s"]
TSTOP, RAMP, CPAD = 15e-6, 1e-6, 0.5e-12


TRIM_BITS = 6  # pcg_q4_trim's code pins T0..T5
FOUR = ("Q4", "QRC", "QT", "QS", "QM")  # four-phase families (flow/pcg/sweep_q4.py)
PASSIVE = ("rhigh", "cap_cmim")


def kit_rhigh(r_ohm):
    """Length (um) of a 0.5 um wide rhigh of about r_ohm: the kit model's 1360 ohm/sq on the effective
    width w - 0.04 um (resistors_mod.lib); the contact heads add about 0.2 kOhm."""
    return r_ohm / 1360.0 * 0.46


def kit_cmim(c_f):
    """Side (um) of a square cap_cmim of about c_f: 1.5 fF/um2 and 0.04 fF/um of edge (capacitors_mod.lib),
    1.5 a^2 + 0.16 a = C in fF."""
    c = c_f * 1e15
    return (-0.16 + math.sqrt(0.16 ** 2 + 6 * c)) / 3


def deck(p):
    model, vdd, temp = P.ALL_CORNERS[p["corner"]]
    fam = p["family"]
    n = 2 if fam == "X2" else 4
    re_, ce = p.get("re", P.RE), p.get("ce", P.CE)
    ces = p.get("ce_list") or [ce] * 4  # per-line load capacitance (unequal phases), else ce on every line
    ctot = sum(ces) / len(ces) + CPAD
    f0 = 1 / (2 * math.pi * math.sqrt(p["L"] * ctot / (1 if p.get("tank") == "mid" else 2)))
    if p.get("cpar") and p.get("q_at") == "op":  # Q_L at the frequency the part runs at, its own C included
        f0 = 1 / (2 * math.pi * math.sqrt(p["L"] * (ctot / 2 + p["cpar"])))
    esr = 2 * math.pi * f0 * p["L"] / p["Q_L"]
    dev = p["dev"]
    lbf = p.get("lbf", 1.0)  # tank B's inductor over tank A's (a catalogue part's tolerance)

    def inv(name, i, o, wn, wp, lg=None, d=None):
        lg, d = lg or p["l"], d or dev
        return ["X%sN %s %s 0 0 sg13_%s_nmos w=%s l=%s" % (name, o, i, d, P.um(wn), P.um(lg)),
                "X%sP %s %s vdd vdd sg13_%s_pmos w=%s l=%s" % (name, o, i, d, P.um(wp), P.um(lg))]
    lines, subs = [], []
    if n == 2 and dev == "cell":  # the drawn core, from its CDL or as Magic extracts it
        nodes = ["pa", "pb"]
        net = p.get("netlist", "cdl")
        lines.append(P.instance("pcg_x2_hv", "XX2", {"PA": "pa", "PB": "pb", "VDD": "vdd", "VSS": "0"}, net))
        subs.append(P.subckt_text("pcg_x2_hv", None, net))
        lines += ["L1 pa m1 %g" % p["L"], "RL1 m1 pb %g" % esr]
    elif n == 2:
        nodes = ["pa", "pb"]
        lines += inv("C1", "pb", "pa", p["wn"], p["wp"]) + inv("C2", "pa", "pb", p["wn"], p["wp"])
        lines += ["L1 pa m1 %g" % p["L"], "RL1 m1 pb %g" % esr]
    else:
        nodes = ["pc0", "pc1", "pc2", "pc3"]
        if fam == "Q4":
            for a, b in (("pc2", "pc0"), ("pc0", "pc2"), ("pc3", "pc1"), ("pc1", "pc3")):
                lines += inv("C" + b + a, a, b, p["wn"], p["wp"])
            # coupling inverters (k x the pair's width, channel kl): ksign +1, PC(k) driven by the
            # inverse of PC(k-1); ksign -1, by the inverse of PC(k+1)
            pairs = ((("pc3", "pc0"), ("pc1", "pc2"), ("pc0", "pc1"), ("pc2", "pc3")) if p.get("ksign", 1) > 0 else
                     (("pc1", "pc0"), ("pc3", "pc2"), ("pc2", "pc1"), ("pc0", "pc3")))
            for a, b in pairs:
                lines += inv("K" + b + a, a, b, p["k"] * p["wn"], p["k"] * p["wp"], p.get("kl"))
        elif fam == "QRC" and dev == "cell":  # the drawn generator core: its CDL or as Magic extracts it
            net = p.get("netlist", "cdl")
            for j in range(p.get("ncells", 1)):  # ncells > 1: that many cores in parallel on the four lines
                lines.append(P.instance("pcg_q4_hv", "XQ4" + "ABCDEFGH"[j] * (j > 0), {"PC%d" % k: "pc%d" % k for k in range(4)} |
                                        {"VDD": "vdd", "VSS": "0"}, net))
            # cell_path: another netlist of the cell in the same form (a planted fault)
            sub = P.subckt_text("pcg_q4_hv", None, net, p.get("cell_path"))
            if p.get("dummies", True) is False:  # the CDL without its copies of pcg_start's output devices
                if net != "cdl":
                    raise SystemExit("dummies=False applies to the CDL only")
                sub = "\n".join(l for l in sub.splitlines() if not re.match(r"XMD[HK]\d ", l))
            subs.append(sub)
            if p.get("trim") is not None:
                # pcg_q4_trim on each tank (cdl/pcg_q4_trim.cdl): (code A, code B), bit i of a code on pin
                # Ti (1 = VDD: that bit's capacitors on); a code may be a tuple of six pin nets instead
                for t, (pp, nn), code in (("A", ("pc0", "pc2"), p["trim"][0]), ("B", ("pc1", "pc3"), p["trim"][1])):
                    bits = code if isinstance(code, (tuple, list)) else ["vdd" if code >> i & 1 else "0"
                                                                         for i in range(TRIM_BITS)]
                    for j in range(p.get("trim_k", 1)):  # trim_k cells per tank, one code: a bank trim_k times as fine
                        lines.append(P.instance("pcg_q4_trim", "XTRIM" + t + "%d" % j * (j > 0),
                                                {"P": pp, "N": nn, "VDD": "vdd", "VSS": "0"} |
                                                {"T%d" % i: b for i, b in enumerate(bits)}))
                subs.append(P.subckt_text("pcg_q4_trim"))
        elif fam == "QRC":
            # line k: an inverter from gate node g(k); RB from PC(k+2) to g(k) (the cross-coupled pair's
            # drive, and its DC); CQ from PC(k+3) into g(k): through RB a 90 degree lead of the line that
            # should lead PC(k), which adds to the drive in the wanted rotation only
            for k in range(4):
                g, op, q = "g%d" % k, "pc%d" % ((k + 2) % 4), "pc%d" % ((k + 3) % 4)
                lines += inv("I%d" % k, g, "pc%d" % k, p["wn"], p["wp"])
                if p.get("passives", "kit") == "kit":
                    a = kit_cmim(p["cq"])
                    lines += ["XRB%d %s %s 0 rhigh w=0.5u l=%s" % (k, op, g, P.um(kit_rhigh(p["rb"]))),
                              "XCQ%d %s %s cap_cmim w=%s l=%s" % (k, q, g, P.um(a), P.um(a))]
                else:
                    lines += ["RB%d %s %s %g" % (k, op, g, p["rb"]), "CQ%d %s %s %g" % (k, q, g, p["cq"])]
                if k and p.get("dummies", True):
                    # copies of pcg_start's output devices, held off, on PC1..PC3 (as in cdl/pcg_q4_hv.cdl):
                    # every line the same parasitic load, so pcg_start on PC0 does not detune tank A
                    lines += ["XDH%d pc%d 0 0 0 sg13_lv_nmos w=2.000u l=0.500u" % (k, k),
                              "XDK%d pc%d vdd vdd vdd sg13_lv_pmos w=4.000u l=0.500u" % (k, k)]
        elif fam == "QT":  # two X2 pairs on a shared source node each side (tail coupling)
            for a, b in (("pc2", "pc0"), ("pc0", "pc2"), ("pc3", "pc1"), ("pc1", "pc3")):
                lines += ["XT%s%sN %s %s s 0 sg13_%s_nmos w=%s l=%s" % (a, b, b, a, dev, P.um(p["wn"]), P.um(p["l"])),
                          "XT%s%sP %s %s t vdd sg13_%s_pmos w=%s l=%s" % (a, b, b, a, dev, P.um(p["wp"]), P.um(p["l"]))]
            lines += ["RS s 0 %g" % p["rs"], "RT t vdd %g" % p["rs"]]
        elif fam == "QS":  # series coupling: each pull-up / pull-down a stack gated by PC(k+2) and PC(k+1)
            for k in range(4):
                ln, op, q = "pc%d" % k, "pc%d" % ((k + 2) % 4), "pc%d" % ((k + 1) % 4)
                lines += ["XS%dPA %s %s x%d vdd sg13_%s_pmos w=%s l=%s" % (k, ln, op, k, dev, P.um(p["wp"]), P.um(p["l"])),
                          "XS%dPB x%d %s vdd vdd sg13_%s_pmos w=%s l=%s" % (k, k, q, dev, P.um(p["wp"]), P.um(p["l"])),
                          "XS%dNA %s %s y%d 0 sg13_%s_nmos w=%s l=%s" % (k, ln, op, k, dev, P.um(p["wn"]), P.um(p["l"])),
                          "XS%dNB y%d %s 0 0 sg13_%s_nmos w=%s l=%s" % (k, k, q, dev, P.um(p["wn"]), P.um(p["l"]))]
        elif fam == "QM":  # master X2 (PC0-PC2), slave pair bs x as wide (PC1-PC3), capacitors PC0-PC3, PC2-PC1
            lines += inv("A1", "pc2", "pc0", p["wn"], p["wp"]) + inv("A2", "pc0", "pc2", p["wn"], p["wp"])
            lines += inv("B1", "pc3", "pc1", p["bs"] * p["wn"], p["bs"] * p["wp"]) + \
                inv("B2", "pc1", "pc3", p["bs"] * p["wn"], p["bs"] * p["wp"])
            lines += ["CC1 pc0 pc3 %g" % p["cc"], "CC2 pc2 pc1 %g" % p["cc"]]
        if p.get("tank") == "mid":
            # parallel tanks: an inductor from every line to one mid node MID (cm to VSS), whose DC settles
            # at the lines' mean with no regulator; L is each line's own inductor (the same frequency as a
            # differential inductor of 2 L), with its own ESR
            esr_s = 2 * math.pi * f0 * p["L"] / p["Q_L"]
            for j in range(4):
                lines += ["L%d pc%d ml%d %g" % (j + 1, j, j, p["L"]), "RL%d ml%d mid %g" % (j + 1, j, esr_s)]
            lines += ["CMID mid 0 %g" % p.get("cm", 20e-12)]
        else:
            lines += ["L1 pc0 m1 %g" % p["L"], "RL1 m1 pc2 %g" % esr,
                      "L2 pc1 m2 %g" % (p["L"] * lbf), "RL2 m2 pc3 %g" % (esr * math.sqrt(lbf))]
            if p.get("cpar"):  # each inductor's own parallel (winding) capacitance, across the part
                lines += ["CPL1 pc0 pc2 %g" % p["cpar"], "CPL2 pc1 pc3 %g" % p["cpar"]]
        if p.get("detector"):
            # a tuning loop's least front end (flow/pcg/trim_q4.py): PC0 and PC1 squared by an hv inverter
            # each (the cell's 0.30/0.45 um, L 0.45 um) and a second one after it, 2 fF on each output
            for k in (0, 1):
                lines += inv("DA%d" % k, "pc%d" % k, "da%d" % k, 0.30, 0.45, 0.45, "hv") + \
                    inv("DB%d" % k, "da%d" % k, "db%d" % k, 0.30, 0.45, 0.45, "hv") + ["CDB%d db%d 0 2f" % (k, k)]
        for x, c in sorted((p.get("cline") or {}).items()):  # exploration: ideal extra capacitance, line to VSS
            lines += ["CX%s %s 0 %g" % (x, x, c)]
    for j, x in enumerate(nodes):
        lines += ["RE%d %s 0 %g" % (j, x, re_), "CE%d %s 0 %g" % (j, x, ces[j]), "CP%d %s 0 %g" % (j, x, CPAD)]
    aid, sub = [], ""
    if fam == "QRC" and not p.get("aid", True) and p.get("dummies", True):
        # no pcg_start: its output devices (held off) on PC0 all the same, as on the other lines
        lines += ["XDH0 pc0 0 0 0 sg13_lv_nmos w=2.000u l=0.500u", "XDK0 pc0 vdd vdd vdd sg13_lv_pmos w=4.000u l=0.500u"]
    if p.get("aid", True) == "kick":  # exploration only: an ideal 20 uA, 10 ns push into the first line
        aid = ["IKICK 0 %s pulse(0 20u 1.5u 1n 1n 10n 1)" % nodes[0]]
    elif p.get("aid", True):
        aid, sub = P.startup_lines({"kind": "cell", "netlist": p.get("netlist", "cdl")}, vdd, RAMP)
        aid = [l.replace(" pc0 ", " %s " % nodes[0]) for l in aid]
        if p.get("aid") == "both":  # a second start-up cell on PC1 (QT: the tanks share no differential path)
            aid += [aid[0].replace("XSTART %s " % nodes[0], "XSTARTB pc1 ")]
    supply, uic = "VDD vdd 0 pwl(0 0 %g %g)" % (RAMP, vdd), ""
    if p.get("ic") == "reverse":
        # robustness test only (not a start): the tanks in the REVERSE rotation at t = 0 (PC0 at its
        # crest, PC2 at its trough, PC1 and PC3 mid-way with tank B's current discharging PC1, so PC1
        # leads PC0), the supply already up, no start-up cell: does the generator turn to PC1 lagging PC0?
        supply, uic, aid, sub = "VDD vdd 0 %g" % vdd, " uic", [".ic v(pc0)=%g v(pc2)=0 v(pc1)=%g v(pc3)=%g" % (
            vdd, vdd / 2, vdd / 2)], ""
        lines = [l + " ic=%g" % p.get("ic_il", 20e-6) if l.startswith("L2 ") else l for l in lines]
    nl = 4 if p.get("tank") == "mid" else n // 2
    save = " ".join("v(%s)" % x for x in nodes) + " i(VDD) " + " ".join("i(L%d)" % (j + 1) for j in range(nl))
    opts = ".options method=gear" + ("" if p.get("reltol") is None else " reltol=%g" % p["reltol"])
    tmax = p.get("tmax")
    text = "\n".join([P.libs(model, ["sg13_hv_" if dev in ("hv", "cell") else ""] + lines + subs), ".temp %g" % temp,
                      opts, sub] + subs + [supply] + lines + aid +
                     [".control", "tran 1n %g%s%s" % (p.get("tstop", TSTOP), " 0 %g" % tmax if tmax else "", uic),
                      "wrdata lc.dat %s" % save, ".endc", ".end"])
    return text, vdd, f0, esr, n


def run(p):
    text, vdd, f0, esr, n = deck(p)
    t0 = time.time()
    d, _ = P.run_deck(text)
    t, cols = P.read_wrdata(os.path.join(d, "lc.dat"))
    shutil.rmtree(d, ignore_errors=True)
    ph, i, il = cols[:n], cols[n], cols[n + 1:]
    re_ = p.get("re", P.RE)
    lbf = p.get("lbf", 1.0)
    m = {"f0": f0, "esr": esr, "vdd": vdd, "osc": False}
    rise = [P.crossings(t, v, vdd / 2, True) for v in ph]
    if min(len(r) for r in rise) >= 13:
        tw0, tw1 = rise[0][-11], rise[0][-1]
        per = (tw1 - tw0) / 10
        i0 = next(k for k, x in enumerate(t) if x >= tw0)
        lo, hi = [min(v[i0:]) for v in ph], [max(v[i0:]) for v in ph]
        m["osc"] = min(h - l for h, l in zip(hi, lo)) > 0.5 * vdd
        e_load = sum(P.integrate(t, [x * x / re_ for x in v], tw0, tw1) for v in ph)
        e_sup = P.integrate(t, [-vdd * x for x in i], tw0, tw1)
        e_esr = sum(P.integrate(t, [x * x * esr * (math.sqrt(lbf) if j == 1 and p.get("tank") != "mid" else 1)
                                    for x in c], tw0, tw1) for j, c in enumerate(il))
        lags = []
        for k in range(n):
            for tr in (x for x in rise[k] if tw0 <= x <= tw1 - per):
                nxt = [x for x in rise[(k + 1) % n] if x > tr]
                if nxt:
                    lags.append((nxt[0] - tr) / per * 360)
        want = 360 / n
        # PC1 after PC0 over the whole run: the lock time is the first rising edge of PC0 after which
        # every such lag stays within want +- 45 degrees
        hist_all = []  # (time, k, lag of PC(k+1) after PC(k)) over the whole run
        for k in range(n):
            for tr in rise[k]:
                nxt = [x for x in rise[(k + 1) % n] if x > tr]
                if nxt:
                    hist_all.append((tr, k, (nxt[0] - tr) / per * 360))
        hist = [(tr, lg) for tr, k, lg in hist_all if k == 0]
        t_lock = None
        for tr, lg in reversed(hist):
            if abs(lg - want) >= 45:
                break
            t_lock = tr
        # start-up: after it every cycle of every phase spans 90 % of its final swing
        ts = 0.0
        for k, v in enumerate(ph):
            cr = [0.0] + rise[k]
            for a, b in zip(cr, cr[1:]):
                seg = v[next(j for j, x in enumerate(t) if x >= a):next((j for j, x in enumerate(t) if x > b), len(t))]
                if seg and max(seg) - min(seg) < 0.9 * (hi[k] - lo[k]):
                    ts = max(ts, b)
        # start-up energy: all the supply gave from t = 0 (VDD ramping 0 -> vdd over RAMP) beyond the
        # steady power over the same time
        vs = [vdd if p.get("ic") else vdd * min(1.0, x / RAMP) for x in t]
        e_all = P.integrate(t, [-v * x for v, x in zip(vs, i)], 0, t[-1])
        m["e_startup"] = e_all - e_sup / (tw1 - tw0) * t[-1]
        j0 = next(k for k, x in enumerate(t) if x >= (0 if p.get("ic") else RAMP))
        m["vmin_ramp"], m["vmax_ramp"] = min(min(v[j0:]) for v in ph), max(max(v[j0:]) for v in ph)
        m.update(f=1 / per, eff=e_load / e_sup, vmin=min(lo), vmax=max(hi), p_load=e_load / (tw1 - tw0),
                 p_sup=e_sup / (tw1 - tw0), p_esr=e_esr / (tw1 - tw0), lag=(min(lags), max(lags)), t_start=ts,
                 lag_end=hist[-1][1] if hist else None, t_lock=t_lock, hist=hist, hist_all=hist_all,
                 order_ok=m["osc"] and all(abs(x - want) < 45 for x in lags))
    m["sim_s"] = time.time() - t0
    m["summary"] = ("f=%.2fMHz eff=%.1f%% swing=%.3f..%.3f lag=%.0f..%.0f start=%.2fus" % (
        m["f"] / 1e6, 100 * m["eff"], m["vmin"], m["vmax"], m["lag"][0], m["lag"][1], m["t_start"] * 1e6)
        if m["osc"] else "no oscillation")
    return m


def point(stage, family, corner, dev, wn, wp, L, QL, k=0.0, lg=None, netlist="cdl"):
    lg = lg or (0.13 if dev == "lv" else 0.45)
    name = dev if dev != "cell" else "pcg_x2_hv" + ("-extracted" if netlist == "extracted" else "")
    return {"id": "%s-%s-%s-%s-n%g-p%g-l%g-L%gmH-Q%d%s" % (stage, family, corner, name, wn, wp, lg, L * 1e3, QL,
                                                       "-k%g" % k if family == "Q4" else ""),
            "stage": stage, "family": family, "corner": corner, "dev": dev, "wn": wn, "wp": wp, "l": lg,
            "L": L, "Q_L": QL, "k": k, "netlist": netlist}


def row(p, m):
    r = {"id": p["id"], "stage": p["stage"], "family": p["family"], "corner": p["corner"], "dev": p["dev"],
         "wn_um": p["wn"], "wp_um": p["wp"], "l_um": p["l"], "k": p["k"] if p["family"] == "Q4" else "",
         "L_mH": "%g" % (p["L"] * 1e3), "Q_L": p["Q_L"], "cpad_pF": CPAD * 1e12, "osc": 0, "sim_s": "%.0f" % m.get("sim_s", 0)}
    if "error" in m:
        return r
    r.update(esr_ohm="%.0f" % m["esr"], f0_MHz="%.3f" % (m["f0"] / 1e6), osc=int(m["osc"]))
    if m["osc"]:
        vdd = m["vdd"]
        r.update(f_MHz="%.3f" % (m["f"] / 1e6), eff_pct="%.2f" % (100 * m["eff"]), vmin_V="%.3f" % m["vmin"],
                 vmax_V="%.3f" % m["vmax"], order_ok=int(m["order_ok"]), lag_deg="%.1f..%.1f" % m["lag"],
                 t_start_us="%.2f" % (m["t_start"] * 1e6), p_load_uW="%.3f" % (m["p_load"] * 1e6),
                 p_sup_uW="%.3f" % (m["p_sup"] * 1e6), swing_ok=int(m["vmin"] >= -0.3 and m["vmax"] <= vdd + 0.3))
    return r


def main():
    quick = "--quick" in sys.argv
    t0 = time.time()
    Ls = (2.2e-3,) if quick else (1e-3, 2.2e-3, 4.7e-3)
    devs = [("hv", 0.3, 0.45, 0.45), ("hv", 0.41, 0.59, 0.45), ("hv", 0.41, 0.59, 0.9), ("hv", 0.82, 1.18, 0.45),
            ("hv", 0.82, 2.36, 0.45), ("hv", 1.64, 2.36, 0.45), ("lv", 0.3, 0.9, 0.13), ("lv", 0.5, 1.5, 0.13),
            ("cell", 0.41, 0.59, 0.45)]
    if quick:
        devs = devs[1:2]
    s1 = [point("S1", "X2", "typ", d, wn, wp, L, Q, lg=lg) for d, wn, wp, lg in devs for L in Ls for Q in (40, 200)]
    s2 = [point("S2", "Q4", "typ", "hv", 0.82, 1.18, 2.2e-3, Q, k) for Q in (40, 200)
          for k in ((0.5,) if quick else (0.25, 0.5))]
    pts = s1 + s2
    res = P.parallel(pts, run, "lc")
    rows = [row(p, m) for p, m in zip(pts, res)]
    ok = [(p, m) for p, m in zip(s1, res[:len(s1)]) if m.get("osc") and m["order_ok"]]
    best = sorted(ok, key=lambda pm: -pm[1]["eff"])[:2 if quick else 4]
    s3 = [dict(p, id=p["id"].replace("S1-", "S3-").replace("-typ-", "-%s-" % c), stage="S3", corner=c)
          for p, _ in best for c in ("slow", "fast")]
    # the drawn core (pcg_x2_hv, two series 0.45 um fingers per device) at slow and fast, and as Magic
    # extracts it at typ and slow, with the E6 part in the middle (2.2 mH) at both Q_L
    s3 += [point("S4", "X2", c, "cell", 0.41, 0.59, 2.2e-3, Q, netlist=nl) for c, nl in
           (("slow", "cdl"), ("fast", "cdl"), ("typ", "extracted"), ("slow", "extracted")) for Q in (40, 200)]
    res3 = P.parallel(s3, run, "lc3")
    rows += [row(p, m) for p, m in zip(s3, res3)]
    with open(OUT + ".tmp", "w", newline="") as f:
        w = csv.DictWriter(f, COLS, extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    os.replace(OUT + ".tmp", OUT)
    print("wrote %s: %d points in %.0f s" % (OUT, len(rows), time.time() - t0))
    for p, m in best:
        print("best X2: %s  %s" % (p["id"], m["summary"]))
    for p, m in zip(s3 + s2, res3 + res[len(s1):]):
        print("%s  %s" % (p["id"], m.get("summary", m.get("error"))))


if __name__ == "__main__":
    main()
