"""Kit cells characterised by the project's own characteriser (cells.py's tasks, common.py's
drivers, options and runner), for the standing comparison with the kit's Liberty
(kit_fidelity.py): sg13g2_inv_1, sg13g2_dfrbp_1, sg13g2_lgcp_1 from the kit's netlist
(sg13g2_stdcell.spice). Nothing here is fitted to the kit's numbers: the benches are written as
the project's cells' are (cells.py), with the kit's pin names.
"""

from cells import arc_task, toggle_task, leakage_task, ramp, settle, T0
from common import SLEW

CELLDEF = {
    "sg13g2_inv_1": dict(inputs=["A"], outputs=["Y"], nodesets=[], cal_slews={"A": SLEW}),
    # calibration states: the reset released, the clock low (the master follows D)
    "sg13g2_dfrbp_1": dict(inputs=["CLK", "D", "RESET_B"], outputs=["Q", "Q_N"], nodesets=[],
                           cal={"CLK": {"RESET_B": 1}, "D": {"RESET_B": 1}, "RESET_B": {}},
                           cal_slews={"CLK": SLEW, "D": SLEW[:1], "RESET_B": SLEW[:1]}),
    "sg13g2_lgcp_1": dict(inputs=["CLK", "GATE"], outputs=["GCLK"], nodesets=[], cal={"CLK": {"GATE": 1}},
                          cal_slews={"CLK": SLEW, "GATE": []}),
}


def tasks_inv(ctx, light=False):
    V = ctx.V

    def b(s, c):
        R = ramp(s)
        W = settle(c, ctx.corner) + 2 * R
        t1 = T0 + R / 2
        t2 = t1 + R / 2 + W + R / 2
        tstop = t2 + R / 2 + W
        waves = {"A": (0.0, [(t1, R, V), (t2, R, 0.0)])}
        return waves, {"Y": c}, tstop, [(False, t1, R, t2 - R / 2 - 0.02, True), (True, t2, R, tstop, False)], None

    T = [arc_task(ctx, "A_Y", "A", "Y", "negative_unate", "combinational", b)]
    if not light:
        T.append(leakage_task(ctx, [("!A", {"A": 0}, {}, {"Y": 1}), ("A", {"A": 1}, {}, {"Y": 0})]))
    return T


def tasks_dfrbp(ctx, light=False):
    V = ctx.V
    f = ramp(0.0186)

    def b2(s, c):
        # Q made 0 by the reset, no extra clock edge: RESET_B low at the start, high after
        R = ramp(s)
        W = settle(c, ctx.corner) + 2 * R
        r1 = T0 + f / 2 + 0.3
        d1 = r1 + 0.5
        k1 = d1 + 0.5 + R / 2                  # CLK rises: Q rises
        k2 = k1 + R / 2 + W + R / 2            # CLK falls
        d2 = k2 + R / 2 + 2 * R + 0.3          # D falls
        k3 = d2 + 0.5 + R / 2                  # CLK rises: Q falls
        tstop = k3 + R / 2 + W
        waves = {"RESET_B": (0.0, [(r1, f, V)]), "D": (0.0, [(d1, f, V), (d2, f, 0.0)]),
                 "CLK": (0.0, [(k1, R, V), (k2, R, 0.0), (k3, R, V)])}
        return waves, {"Q": c, "Q_N": 0.0234}, tstop, \
            [(True, k1, R, k2 - R / 2 - 0.02, True), (False, k3, R, tstop, True)], None

    T = [arc_task(ctx, "CLK_Q", "CLK", "Q", "non_unate", "rising_edge", b2, passive="CLK_reset"),
         toggle_task(ctx, "CLK_reset", "CLK", {"D": 0.0, "RESET_B": 0.0}, "!D&!RESET_B", ["Q", "Q_N"])]
    if not light:
        T.append(leakage_task(ctx, [("!CLK&!D&!RESET_B", {"CLK": 0, "D": 0, "RESET_B": 0}, {}, {"Q": 0})]))
    return T


def tasks_lgcp(ctx, light=False):
    V = ctx.V

    def b(s, c):
        R = ramp(s)
        W = settle(c, ctx.corner) + 2 * R
        t1 = T0 + R / 2
        t2 = t1 + R / 2 + W + R / 2
        tstop = t2 + R / 2 + W
        waves = {"GATE": (V, []), "CLK": (0.0, [(t1, R, V), (t2, R, 0.0)])}
        return waves, {"GCLK": c}, tstop, [(True, t1, R, t2 - R / 2 - 0.02, True), (False, t2, R, tstop, False)], None

    T = [arc_task(ctx, "CLK_GCLK", "CLK", "GCLK", "positive_unate", "combinational", b, passive="CLK_gate0"),
         toggle_task(ctx, "CLK_gate0", "CLK", {"GATE": 0.0}, "!GATE", ["GCLK"])]
    if not light:
        T.append(leakage_task(ctx, [("!CLK&GATE", {"CLK": 0, "GATE": 1}, {}, {"GCLK": 0})]))
    return T


def tasks(light):
    return {"sg13g2_inv_1": lambda ctx: tasks_inv(ctx, light), "sg13g2_dfrbp_1": lambda ctx: tasks_dfrbp(ctx, light),
            "sg13g2_lgcp_1": lambda ctx: tasks_lgcp(ctx, light)}
