"""Issue 20: the values of Eq. (2) of the generator paper as `etchphase pcg eq2` prints them, checked
(flow/check/eq2_check.py holds Eq. (2) written from refs/bargagli-stoffi_resonant-90deg-shifter-
generator.txt line 56, apart from flow/pcg). The chain's Ce and L (system.py) are checked in
test_chain8_system (tests/flow_tests.py), on that test's own run."""
import math
import os
import sys

# H: the harness (tests/flow_tests.py), set by the loader before this module runs


def _checks():
    sys.path.insert(0, os.path.join(H.ROOT, "flow", "check"))
    import drv_rds
    import eq2_check
    return eq2_check, drv_rds


def test_pcg_eq2_values():
    """`etchphase pcg eq2` at typ and slow (L = 1 mH, Ce = 500 fF, Re = 2 Mohm, r_ds from pcg_drv's
    operating point in ngspice): both f0 forms equal Eq. (2) recomputed from the printed r_ds and
    the inputs, r_ds equals 1/(gds_n + gds_p) of the printed gds, within the printing's rounding;
    r_ds and g_mp + g_mn equal the slopes flow/check/drv_rds.py measures at the printed DC point
    (its own bench on cdl/pcg_drv.cdl) within 0.1 %, and the corner line names the kit corner's
    model section, VDD and temperature; every printed figure equals reports/generator.md's block of
    that corner as printed, and the f0 forms its ring-metrics table row to its 3 decimals. Planted: every compare with the figure
    moved 1.05 windows up and down fails and 0.95 windows passes; Eq. (2) with 2 pi dropped or
    with Ce doubled (full and approximate forms) in the check, and a printed f0 without its
    1/(2 pi), fail."""
    E, drv = _checks()
    d = H.work("pcg_eq2_values")
    blocks, table = E.report_pcg(os.path.join(H.ROOT, "reports", "generator.md"))
    no_2pi = lambda rds, Re, Ce, L: math.sqrt((rds + Re) / (Re * Ce * L))
    wrong = {"f0 with 2 pi dropped": dict(f0=no_2pi),
             "f0 with Ce doubled": dict(f0=lambda rds, Re, Ce, L: E.f0_full(rds, Re, 2 * Ce, L)),
             "approximate f0 with 2 pi dropped": dict(f0a=lambda Ce, L: math.sqrt(1 / (Ce * L))),
             "approximate f0 with Ce doubled": dict(f0a=lambda Ce, L: E.f0_approx(2 * Ce, L))}
    out, planted = [], 0
    for corner in ("typ", "slow"):
        p = E.parse_pcg(H.etch("pcg", "eq2", "--corner", corner, check=True).stdout)
        slopes = drv.measure(corner, p["vm"][0], os.path.join(d, corner))
        assert p["section"][0] == slopes["section"], f"{corner}: eq2 ran {p['section'][0]}, the kit corner is {slopes['section']}"
        build = lambda figs: E.compares_pcg(figs, blocks, table, slopes)
        cs = build(p)
        # the inputs (3), Eq. (2) and r_ds (3), the slopes (2), the corner (2), reports/generator.md's
        # block (12), the table's gs and ref columns (4)
        assert len(cs) == 26, f"{corner}: {len(cs)} compares, expected 26: {[c.label for c in cs]}"
        bad = E.failures(cs)
        assert not bad, f"{corner}: " + "; ".join(bad)
        errors, n = E.plant(build, p)
        assert not errors, f"{corner} planted: " + "; ".join(errors[:6])
        planted += n
        for name, kw in wrong.items():
            fails = E.failures(E.compares_pcg(p, blocks, table, **kw))
            form = "approximate" if "approximate" in name else "full"
            assert any(f"f0 {form} form (MHz): printed vs Eq. (2)" in f for f in fails), \
                f"{corner}: the check with {name} passed"
        v = {k: x[0] for k, x in p.items()}
        p2 = dict(p, f_full=(no_2pi(v["rds"], v["Re"], v["Ce"], v["L"]) / 1e6, None))
        assert any("f0 full form (MHz): printed vs Eq. (2)" in f for f in E.failures(build(p2))), \
            f"{corner}: a printed f0 without 1/(2 pi) passed"
        out.append(f"{corner} f0 {v['f_full']:.4f} / {v['f_apx']:.4f} MHz, r_ds {v['rds']:.4g} ohm "
                   f"(slope {slopes['rds']:.6g})")
    return (f"{'; '.join(out)}: {planted} compares (own Eq. (2), gds, slopes, reports/generator.md) pass, each fails 1.05 "
            f"windows off both ways; {len(wrong)} wrong forms of Eq. (2) and a printed f0 without 1/(2 pi) caught")


TESTS = [test_pcg_eq2_values]
