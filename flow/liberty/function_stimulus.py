"""The stimulus of the CMOS cells' function check (flow/liberty/check_function.py): for each of
cmos_icg, cmos_clkmux2, if_sync, if_sense a schedule of input edges and a partition of the time
axis into comparison windows, built once and written out twice, as ngspice sources (pwl) and as an
Icarus testbench (testbench), so that the extracted netlist and the Verilog model see the same
inputs and are compared over the same windows.

Inputs come in two shapes:
- "cmos": a CMOS signal (CLK, GATE, A0, A1, S, D). In ngspice an ideal source with EDGE-long edges
  drives two kit sg13g2_buf_1 in series, the second drives the pin (nothing ideal touches the cell,
  as in flow/char/bench.py); in Verilog the pin changes at the middle of the source's edge.
- "phase": a power-clock-shaped signal (if_sync's PC, if_sense's rails A / A_N and its EN, which
  the adder and the chain tie to the next phase): a trapezoid with PHASE_RAMP-long ramps straight
  on the pin, as the project's benches make phases; in Verilog the pin changes at the middle of
  the ramp.

Windows are contiguous, [t0, t1] each, and every window boundary lies at least CLEAR from any
input edge's Verilog time (checked). In each window both simulators give, per output, the number of
times the output changed and its value at t1 (check_function.py).

Stimulus: an exhaustive part first (every combination and transition listed with each cell), then
`n_random` slots or cycles drawn from random.Random(seed), a generator per cell (fixed seed; the same
stimulus on every run and machine).

  schedule(cell, n_random, seed) -> Schedule
"""
import random

EDGE = 0.02          # ns, 0-100 % edge of the ideal sources in front of the kit buffers
PHASE_RAMP = 5.0     # ns, ramp of a phase-shaped input (as docs/cmos.md's timing measurements)
PHASE_T = 4 * PHASE_RAMP   # one cycle of a phase: ramp, hold, ramp, wait
GUARD = 0.3          # ns, a window of a slotted cell ends this long before the slot's first edge
CLEAR = 0.25         # ns, the least distance from any input edge to a window boundary
VERILOG_START = 0.1  # ns, the Verilog inputs leave x here (the latches see their first values)
SEED = 20261217

CELLS = ["cmos_icg", "cmos_clkmux2", "if_sync", "if_sense"]
OUTPUTS = {"cmos_icg": ["GCLK"], "cmos_clkmux2": ["X"], "if_sync": ["Y", "Y_N"], "if_sense": ["Q"]}


class Schedule:
    def __init__(self, cell):
        self.cell = cell
        self.kind = {}      # pin -> "cmos" | "phase"
        self.v0 = {}        # pin -> 0/1 at t = 0
        self.edges = {}     # pin -> [(t ns: the middle of the edge, new level)]
        self.windows = []   # [(t0, t1, what)]
        self.outputs = list(OUTPUTS[cell])
        self.coverage = ""  # one line: what the exhaustive part covers, how many random
        self.t_end = 0.0

    def pin(self, name, kind, v0):
        self.kind[name], self.v0[name], self.edges[name] = kind, v0, []

    def level(self, pin, t, v):
        """The pin goes to v with an edge centred at t (nothing if it is at v already)."""
        last = self.edges[pin][-1][1] if self.edges[pin] else self.v0[pin]
        if v != last:
            self.edges[pin].append((round(t, 4), v))

    def value(self, pin, t):
        v = self.v0[pin]
        for te, lv in self.edges[pin]:
            if te <= t:
                v = lv
        return v

    def check(self):
        """Edges in order and apart by more than their ramps; no edge near a window boundary;
        windows contiguous."""
        for p, es in self.edges.items():
            r = EDGE if self.kind[p] == "cmos" else PHASE_RAMP
            ts = [t for t, _ in es]
            if ts and (ts[0] - r / 2 < 0 or ts[0] <= VERILOG_START):
                raise ValueError(f"{self.cell}: {p} edge at {ts[0]} ns starts before the run")
            for a, b in zip(ts, ts[1:]):
                if b - a < r + 1e-9:
                    raise ValueError(f"{self.cell}: {p} edges at {a} and {b} ns overlap")
        bounds = [w[0] for w in self.windows] + [self.windows[-1][1]]
        for (a0, a1, _), (b0, _, _) in zip(self.windows, self.windows[1:]):
            if abs(a1 - b0) > 1e-9:
                raise ValueError(f"{self.cell}: windows not contiguous at {a1} ns")
        for p, es in self.edges.items():
            for t, _ in es:
                near = [b for b in bounds if abs(b - t) < CLEAR]
                if near:
                    raise ValueError(f"{self.cell}: {p} edge at {t} ns is {abs(near[0] - t):.3f} ns from a window boundary")
        if self.t_end < bounds[-1]:
            raise ValueError(f"{self.cell}: the run ends before the last window")
        return self

    def describe(self, t0, t1):
        """The inputs in a window: each pin's level at t1 and its edges inside."""
        out = []
        for p in self.kind:
            ch = [f"{lv}@{t:g}" for t, lv in self.edges[p] if t0 < t < t1]
            out.append(f"{p}={self.value(p, t1)}" + (f" ({', '.join(ch)})" if ch else ""))
        return " ".join(out)

    # ------------------------------------------------------------------ the two renderings

    def pwl(self, pin, vdd):
        """ngspice PWL text of the pin's source (a cmos pin's ideal source, a phase pin itself)."""
        r = EDGE if self.kind[pin] == "cmos" else PHASE_RAMP
        pts, v = [(0.0, self.v0[pin])], self.v0[pin]
        for t, lv in self.edges[pin]:
            pts += [(t - r / 2, v), (t + r / 2, lv)]
            v = lv
        return "PWL(" + " ".join(f"{t:.4f}n {lv * vdd:.4g}" for t, lv in pts) + ")"

    def testbench(self, ports):
        """Icarus testbench: the cell with the same inputs (levels at the middle of each edge),
        and per window and output a line `W <k> <output> <value at t1> <changes in the window>`."""
        ins = list(self.kind)
        L = ["`timescale 1ns/1ps", "`default_nettype none", "module tb_function;",
             f"  reg {', '.join(ins)};", f"  wire {', '.join(self.outputs)};",
             f"  integer {', '.join('n_' + o for o in self.outputs)};",
             f"  {self.cell} dut ({', '.join(f'.{p}({p})' for p in ports)});"]
        L += [f"  always @({o}) n_{o} = n_{o} + 1;" for o in self.outputs]
        ps = lambda t: int(round(t * 1000))   # every time on the 1 ps grid, steps from absolute times
        ev = sorted((ps(t), p, lv) for p in ins for t, lv in self.edges[p])
        L += ["  initial begin", f"    #{VERILOG_START:.3f};"]
        L += [f"    {p} = 1'b{self.v0[p]};" for p in ins]
        now = ps(VERILOG_START)
        for t, p, lv in ev:
            if t > now:
                L.append(f"    #{(t - now) / 1000:.3f};")
                now = t
            L.append(f"    {p} = 1'b{lv};")
        L += ["  end", "  initial begin"]
        L += [f"    n_{o} = 0;" for o in self.outputs]
        now = 0
        for k, (t0, t1, _) in enumerate(self.windows):
            for t in ([t0] if k == 0 else []) + [t1]:
                L.append(f"    #{(ps(t) - now) / 1000:.3f};")
                now = ps(t)
                if t == t1:
                    L += [f'    $display("W {k} {o} %b %0d", {o}, n_{o});' for o in self.outputs]
                L += [f"    n_{o} = 0;" for o in self.outputs]
        L += ['    $display("END");', "    $finish;", "  end", "endmodule", "`default_nettype wire", ""]
        return "\n".join(L)


def de_bruijn(k, n):
    """A cyclic sequence over 0..k-1 holding every n-long word once (Ruskey's algorithm); the first
    n-1 symbols are appended, so that every word also appears without wrapping."""
    a, seq = [0] * k * n, []

    def db(t, p):
        if t > n:
            if n % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq + seq[:n - 1]


def slotted(cell, pins, tau, states, exhaustive, n_random):
    """A cell whose inputs are CMOS levels held for a slot of tau ns: pins = [(name, offset of its
    edge in the slot)], states = per slot a tuple of levels (slot 0: every level at its start,
    not compared). Window k = [slot k start - GUARD, slot k+1 start - GUARD] for slots 1..."""
    s = Schedule(cell)
    t_first = 1.0
    for j, (p, _) in enumerate(pins):
        s.pin(p, "cmos", states[0][j])
    for k, st in enumerate(states):
        t = t_first + k * tau
        for j, (p, off) in enumerate(pins):
            s.level(p, t + off, st[j])
        if k:
            s.windows.append((t - GUARD, t + tau - GUARD, f"slot {k}"))
    s.t_end = t_first + len(states) * tau
    s.coverage = f"{exhaustive}; then {n_random} random slots of {tau:g} ns"
    return s.check()


def icg(n_random, rng):
    """CLK at the slot start, GATE 1 ns later (half a slot before the next CLK edge: a change while
    CLK is high must not reach GCLK, one while CLK is low is taken at the next rising edge).
    Exhaustive: every run of three (CLK, GATE) slot states (de Bruijn, 64 slots)."""
    seq = [0] + de_bruijn(4, 3) + [rng.randrange(4) for _ in range(n_random)]
    return slotted("cmos_icg", [("CLK", 0.0), ("GATE", 1.0)], 2.0, [(v >> 1, v & 1) for v in seq],
                   f"every run of 3 (CLK, GATE) slot states: {len(seq) - 1 - n_random} slots", n_random)


def clkmux2(n_random, rng):
    """A0 at the slot start, A1 1 ns and S 2 ns later, so both-low windows open and close in
    either order and S changes inside them and outside (1 ns before the next clock edge).
    Exhaustive: every pair of successive (A0, A1, S) slot states (de Bruijn, 64 slots)."""
    seq = [0] + de_bruijn(8, 2) + [rng.randrange(8) for _ in range(n_random)]
    return slotted("cmos_clkmux2", [("A0", 0.0), ("A1", 1.0), ("S", 2.0)], 3.0,
                   [(v >> 2, (v >> 1) & 1, v & 1) for v in seq],
                   f"every pair of successive (A0, A1, S) slot states: {len(seq) - 1 - n_random} slots", n_random)


def if_sync(n_random, rng, d_on_falling_ramp=False):
    """PC: wait [0, 5], rise [5, 10], hold [10, 15], fall [15, 20] ns of every cycle. D changes in
    the wait (2.5 ns), and in some cycles pulses to the other level on the PC plateau (11 to 14 ns,
    the latch closed: Y, Y_N must not move). Windows: [1, 12.5] (the pair rises) and [12.5, 21] ns
    (it falls). Exhaustive: every pair of successive (D, plateau pulse) cycles (16 cycles).
    d_on_falling_ramp (a planted stimulus, STIMULUS_FAULTS): D changes at 18.1 ns of the cycle
    before instead, PC at 0.38 VDD on its falling ramp, where docs/cmos.md says the latch is open
    again and the other rail gets PC: a runt the model does not have."""
    s = Schedule("if_sync")
    seq = de_bruijn(4, 2) + [rng.randrange(4) for _ in range(n_random)]
    s.pin("D", "cmos", seq[0] >> 1)
    s.pin("PC", "phase", 0)
    T, R = PHASE_T, PHASE_RAMP
    for k, v in enumerate(seq):
        c = k * T
        d, pulse = v >> 1, v & 1
        s.level("D", c - 0.38 * R if d_on_falling_ramp and k else c + R / 2, d)
        s.level("PC", c + 1.5 * R, 1)
        if pulse:
            s.level("D", c + 2 * R + 1.0, 1 - d)
            s.level("D", c + 3 * R - 1.0, d)
        s.level("PC", c + 3.5 * R, 0)
        s.windows.append((c + 1.0, c + 2.5 * R, f"cycle {k} rise"))
        s.windows.append((c + 2.5 * R, c + T + 1.0, f"cycle {k} fall"))
    s.t_end = len(seq) * T + 1.0
    s.coverage = (f"every pair of successive (D, D pulse on the PC plateau) cycles: {len(seq) - n_random} cycles; "
                  f"then {n_random} random cycles of {T:g} ns")
    return s.check()


def if_sense(n_random, rng):
    """The rails A / A_N on one phase: rise [0, 5], hold [5, 10], fall [10, 15], wait [15, 20] ns;
    a cycle carries a 1 (A pulses), a 0 (A_N pulses) or nothing (both stay 0). EN is held during the
    rails' ramps and may move only while they hold or wait: during the hold to e1 (an EN rise there
    is the adder's and the chain's capture, EN on the next phase), during the wait to e2 (EN high
    across the next rise: Q follows the rail as it rises). One window a cycle.
    Exhaustive: for each Q before (0, 1), data (1, 0, none), EN over the rail's rise (e2 of the cycle
    before: 0, 1) and EN after the hold (e1: 0, 1), a cycle that sets Q followed by that cycle
    (48 cycles). Cycle 0 loads the latch (Q is unknown to both simulators before) and is not compared."""
    s = Schedule("if_sense")
    T, R = PHASE_T, PHASE_RAMP
    seq = [(0, 1, 0)]
    for q in (0, 1):
        for data in (1, 0, 2):
            for e2 in (0, 1):
                for e1 in (0, 1):
                    seq += [(q, 1, e2), (data, e1, rng.randrange(2))]
    seq += [(rng.randrange(3), rng.randrange(2), rng.randrange(2)) for _ in range(n_random)]
    for p in ("A", "A_N", "EN"):
        s.pin(p, "phase", 0)
    for k, (data, e1, e2) in enumerate(seq):
        c = k * T
        for p, on in (("A", data == 1), ("A_N", data == 0)):
            if on:
                s.level(p, c + R / 2, 1)
                s.level(p, c + 2.5 * R, 0)
        s.level("EN", c + 1.5 * R, e1)
        s.level("EN", c + 3.5 * R, e2)
        if k:
            s.windows.append((c, c + T, f"cycle {k}"))
    s.t_end = len(seq) * T + 1.0
    s.coverage = (f"Q before x data x EN over the rise x EN after the hold, each after a setting cycle: "
                  f"{len(seq) - 1 - n_random} cycles; then {n_random} random cycles of {T:g} ns")
    return s.check()


MAKERS = {"cmos_icg": icg, "cmos_clkmux2": clkmux2, "if_sync": if_sync, "if_sense": if_sense}

# Planted stimuli that break a cell's documented timing rule: the good extraction must differ from
# the model on them. name: (cell, the maker's keyword, a token the ngspice stream must hold: "R"
# for a runt, so that the check is seen to catch one).
STIMULUS_FAULTS = {"if_sync_d_on_falling_ramp": ("if_sync", "d_on_falling_ramp", "R")}


def schedule(cell, n_random, seed=SEED, fault=None):
    kw = {}
    if fault:
        fcell, key, _ = STIMULUS_FAULTS[fault]
        if fcell != cell:
            raise ValueError(f"stimulus fault {fault} is for {fcell}, not {cell}")
        kw[key] = True
    return MAKERS[cell](n_random, random.Random(seed), **kw)  # each cell its own generator, one fixed seed
