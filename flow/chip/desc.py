"""The test chip's description: its pads, nets, blocks, and the netlists written from it.

Everything the chip is made of is listed here once. The Verilog that OpenROAD places and routes,
the CDL the kit's LVS compares with, and the pad table of docs/chip.md are all written from this
description (never extracted from the layout).

Pad ring geometry follows ORFS's ihp-sg13g2 platform (pad.tcl, config.mk): sg13g2_io cells
180 um long and 80 um wide, corners 180 x 180 um, bond pads 70 x 70 um outside the pads, 70 um
between the bond pads and the die edge for the seal ring (IO_OFFSET = 70 + 70 = 140 um).
"""

IO_LENGTH = 180.0
PAD_W = 80.0
BONDPAD = 70.0
SEAL_OFFSET = 70.0
IO_OFFSET = BONDPAD + SEAL_OFFSET
PER_SIDE = 6
# die side: two offsets, two corners, PER_SIDE pads abutting
DIE = 2 * IO_OFFSET + 2 * IO_LENGTH + PER_SIDE * PAD_W
CORE_LO = IO_OFFSET + IO_LENGTH
CORE_HI = DIE - CORE_LO
STAGES = 32

# Abutment: the kit's io cells have contacts and TopVia2 cuts at their edges. Cnt.b (0.175 um):
# an IOPadIOVdd with an IOPadIOVss, IOPadIOVdd, IOPadVss, IOPadVdd or IOPadIn on its right, and
# IOPadVdd beside IOPadVdd; TV2.b (1.0 um): IOPadVdd and IOPadIOVdd next to each other either way,
# and each beside itself (seen in the kit's DRC of the ring, and by comparing the cells' edge cuts).
# Here every IOPadIOVdd and IOPadVdd has an analog or other pad on both sides.
# Pads, side by side in the order place_pads puts them (south and north left to right, east and
# west bottom to top). Fields: net at the bond pad, kit IO cell, domain, function, core net (the
# net on the pad's core-side pin; None for the pad ring's own supplies).
#  domains: ADB   = generator + adiabatic core (chain32 with its generator, if_sync, if_sense)
#           REF   = CMOS reference (32 x sg13g2_dfrbp_1, cmos_clkmux2, cmos_icg, clock buffer)
#           IO    = the pad ring: VDD/VSS its 1.2 V core-side logic (input buffers, output
#                   pre-drivers, level shifters), IOVDD/IOVSS its 3.3 V drivers and ESD
#           GND   = the core's ground: every block's VSS (and the substrate)
PADS = {
    "south": [
        ("IOVSS", "sg13g2_IOPadIOVss", "IO", "3.3 V IO ground (pad drivers, ESD)", None),
        ("VSS", "sg13g2_IOPadVss", "IO", "pad ring 1.2 V logic ground", None),
        ("VDD", "sg13g2_IOPadVdd", "IO", "pad ring 1.2 V logic supply (input buffers, level shifters)", None),
        ("VSS_CORE", "sg13g2_IOPadAnalog", "GND", "core ground: chain32 and cmos_ref VSS (the substrate)", "vss_core"),
        ("IOVDD", "sg13g2_IOPadIOVdd", "IO", "3.3 V IO supply (pad drivers, ESD)", None),
        ("VDD_ADB", "sg13g2_IOPadAnalog", "ADB", "1.2 V supply of the generator + adiabatic chain, if_sync, if_sense", "vdd_adb"),
    ],
    "east": [
        ("DIN", "sg13g2_IOPadIn", "ADB", "chain data in (to if_sync; changes while PC3 waits)", "din"),
        ("DOUT", "sg13g2_IOPadOut4mA", "ADB", "chain data out (from if_sense, 8 cycles after DIN)", "dout"),
        ("LX0", "sg13g2_IOPadAnalog", "ADB", "inductor L0 (LX0-PC0), driver side of phase 0", "lx0"),
        ("PC0", "sg13g2_IOPadAnalog", "ADB", "inductor L0 (LX0-PC0), phase 0 line and its probe", "pc0"),
        ("LX1", "sg13g2_IOPadAnalog", "ADB", "inductor L1 (LX1-PC1), driver side of phase 1", "lx1"),
        ("PC1", "sg13g2_IOPadAnalog", "ADB", "inductor L1 (LX1-PC1), phase 1 line and its probe", "pc1"),
    ],
    "north": [
        ("VDD_REF", "sg13g2_IOPadAnalog", "REF", "1.2 V supply of the CMOS reference register", "vdd_ref"),
        ("RDOUT", "sg13g2_IOPadOut4mA", "REF", "reference register data out (last flip-flop's Q)", "rdout"),
        ("PC3", "sg13g2_IOPadAnalog", "ADB", "inductor L3 (LX3-PC3), phase 3 line and its probe", "pc3"),
        ("LX3", "sg13g2_IOPadAnalog", "ADB", "inductor L3 (LX3-PC3), driver side of phase 3", "lx3"),
        ("PC2", "sg13g2_IOPadAnalog", "ADB", "inductor L2 (LX2-PC2), phase 2 line and its probe", "pc2"),
        ("LX2", "sg13g2_IOPadAnalog", "ADB", "inductor L2 (LX2-PC2), driver side of phase 2", "lx2"),
    ],
    "west": [
        ("RCLK0", "sg13g2_IOPadIn", "REF", "reference clock 0 (cmos_clkmux2 A0)", "rclk0"),
        ("RCLK1", "sg13g2_IOPadIn", "REF", "reference clock 1 (cmos_clkmux2 A1)", "rclk1"),
        ("RSEL", "sg13g2_IOPadIn", "REF", "clock select (cmos_clkmux2 S: 0 = RCLK0)", "rsel"),
        ("REN", "sg13g2_IOPadIn", "REF", "clock enable (cmos_icg GATE)", "ren"),
        ("RDIN", "sg13g2_IOPadIn", "REF", "reference register data in (first flip-flop's D)", "rdin"),
        ("IOVSS2", "sg13g2_IOPadIOVss", "IO", "3.3 V IO ground, second pad (joined to IOVSS by the ring)", None),
    ],
}
SIDES = ["south", "east", "north", "west"]
# (left, right) neighbours whose edge cuts break Cnt.b or TV2.b (the comment above PADS)
BAD_NEIGHBOURS = {("sg13g2_IOPadIOVdd", r) for r in ("sg13g2_IOPadIOVss", "sg13g2_IOPadIOVdd", "sg13g2_IOPadVss",
                                                    "sg13g2_IOPadVdd", "sg13g2_IOPadIn")} | \
    {("sg13g2_IOPadVdd", "sg13g2_IOPadVdd"), ("sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd")}
# a pad ring supply pad's net is the ring it sits on
RING_PIN = {"sg13g2_IOPadIOVss": "iovss", "sg13g2_IOPadIOVdd": "iovdd", "sg13g2_IOPadVss": "vss", "sg13g2_IOPadVdd": "vdd"}
RING_NET = {"iovss": "IOVSS", "iovdd": "IOVDD", "vss": "VSS", "vdd": "VDD"}
# the core-side pin of each signal pad
CORE_PIN = {"sg13g2_IOPadIn": "p2c", "sg13g2_IOPadOut4mA": "c2p", "sg13g2_IOPadAnalog": "pad"}

# the blocks and what their pins connect to (core nets)
CHAIN = ("u_chain", "chain32", {"DIN": "din", "DOUT": "dout", "LX0": "lx0", "LX1": "lx1", "LX2": "lx2", "LX3": "lx3",
                                "PC0": "pc0", "PC1": "pc1", "PC2": "pc2", "PC3": "pc3", "VDD": "vdd_adb", "VSS": "vss_core"})
REF = ("u_ref", "cmos_ref", {"clk0": "rclk0", "clk1": "rclk1", "sel": "rsel", "en": "ren", "din": "rdin",
                             "dout": "rdout", "VDD": "vdd_ref", "VSS": "vss_core"})
BLOCKS = [CHAIN, REF]


def pads():
    """[(side, index, instance, net, cell, domain, function, core net)] in ring order."""
    out = []
    for side in SIDES:
        for i, (net, cell, dom, fn, core) in enumerate(PADS[side]):
            out.append((side, i, "sg13g2_IOPad_" + net.lower(), net, cell, dom, fn, core))
    return out


def check():
    nets = [p[3] for p in pads()]
    assert len(nets) == len(set(nets)), "pad nets not unique"
    assert all(len(PADS[s]) == PER_SIDE for s in SIDES)
    for s in SIDES:
        for (n1, c1, *_), (n2, c2, *_) in zip(PADS[s], PADS[s][1:]):
            # place_pads runs south/north left to right and east/west bottom to top; on the
            # north and west rows the cells are turned, so the kit cell's right edge faces the
            # previous pad: check both orders
            assert (c1, c2) not in BAD_NEIGHBOURS and (c2, c1) not in BAD_NEIGHBOURS, f"{s}: {n1} beside {n2}"
    cores = {p[7] for p in pads() if p[7]}
    for inst, master, conn in BLOCKS:
        for pin, net in conn.items():
            assert net in cores, f"{inst}.{pin}: net {net} has no pad"


# ---------------------------------------------------------------- the CMOS reference block

def ref_verilog(n=STAGES):
    """cmos_ref: clkmux2 -> icg -> buf_8 -> the clock of N x dfrbp_1 (RESET_B on a tiehi)."""
    L = [f"// cmos_ref: the CMOS reference, {n} x sg13g2_dfrbp_1 clocked through cmos_clkmux2 and cmos_icg;",
         "// written by flow/chip/desc.py",
         "module cmos_ref (clk0, clk1, sel, en, din, dout);",
         "  input clk0, clk1, sel, en, din;", "  output dout;", "  wire mclk, gclk, ck, rb;"]
    L += [f"  wire q{k};" for k in range(n - 1)] + [f"  wire qn{k};" for k in range(n)]
    L.append("  cmos_clkmux2 u_mux (.A0(clk0), .A1(clk1), .S(sel), .X(mclk));")
    L.append("  cmos_icg u_icg (.CLK(mclk), .GATE(en), .GCLK(gclk));")
    L.append("  sg13g2_buf_8 u_ckbuf (.A(gclk), .X(ck));")
    L.append("  sg13g2_tiehi u_tie (.L_HI(rb));")
    prev = "din"
    for k in range(n):
        q = "dout" if k == n - 1 else f"q{k}"
        L.append(f"  sg13g2_dfrbp_1 ff{k} (.CLK(ck), .D({prev}), .RESET_B(rb), .Q({q}), .Q_N(qn{k}));")
        prev = q
    L.append("endmodule")
    return "\n".join(L) + "\n"


def ref_cdl(n=STAGES):
    """The same circuit as a CDL subcircuit (pin orders of the kit's and etchphase's CDL)."""
    L = ["* cmos_ref: written by flow/chip/desc.py from the chip's description",
         ".SUBCKT cmos_ref clk0 clk1 sel en din dout VDD VSS",
         "Xu_mux clk0 clk1 sel mclk VDD VSS cmos_clkmux2",
         "Xu_icg mclk en gclk VDD VSS cmos_icg",
         "Xu_ckbuf ck gclk VDD VSS sg13g2_buf_8",
         "Xu_tie rb VDD VSS sg13g2_tiehi"]
    prev = "din"
    for k in range(n):
        q = "dout" if k == n - 1 else f"q{k}"
        # sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
        L.append(f"Xff{k} {q} qn{k} ck {prev} rb VDD VSS sg13g2_dfrbp_1")
        prev = q
    L.append(".ENDS")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- the chip top

def core_alias():
    """core net -> chip net: an analog pad's core net is its pad net itself."""
    return {p[7]: p[3] for p in pads() if p[4] == "sg13g2_IOPadAnalog"}


def top_verilog(core=True):
    """chip_top without ports (the pad nets end on bond pads, not on top-level pins)."""
    check()
    L = ["// chip_top: etchphase test chip (issue 12), written by flow/chip/desc.py from the chip's description",
         "module chip_top ();"]
    for p in pads():
        if p[4] not in RING_PIN:
            L.append(f"  wire {p[3]};")
    for c in sorted({p[7] for p in pads() if p[7] and p[4] != "sg13g2_IOPadAnalog"}):
        L.append(f"  wire {c};")
    for side, i, inst, net, cell, dom, fn, corenet in pads():
        if cell in RING_PIN:
            L.append(f"  {cell} {inst} ();")
        elif cell == "sg13g2_IOPadAnalog":
            L.append(f"  {cell} {inst} (.pad({net}));")
        elif cell == "sg13g2_IOPadIn":
            L.append(f"  {cell} {inst} (.pad({net}), .p2c({corenet}));")
        else:
            L.append(f"  {cell} {inst} (.pad({net}), .c2p({corenet}));")
    if core:
        alias = core_alias()
        for inst, master, conn in BLOCKS:
            L.append(f"  {master} {inst} (" + ", ".join(f".{k}({alias.get(v, v)})" for k, v in conn.items()) + ");")
    L.append("endmodule")
    return "\n".join(L) + "\n"


# pin order of the kit's io CDL subcircuits as flow/chip/chip.py (io_netlist) reads them: the CDL's
# global substrate sub! made an explicit last pin
IO_PINS = {
    "sg13g2_IOPadIOVss": ["iovdd", "iovss", "vdd", "vss", "sub!"], "sg13g2_IOPadIOVdd": ["iovdd", "iovss", "vdd", "vss", "sub!"],
    "sg13g2_IOPadVss": ["iovdd", "iovss", "vdd", "vss", "sub!"], "sg13g2_IOPadVdd": ["iovdd", "iovss", "vdd", "vss", "sub!"],
    "sg13g2_Corner": ["iovdd", "iovss", "vdd", "vss", "sub!"],
    "sg13g2_IOPadIn": ["iovdd", "iovss", "p2c", "pad", "vdd", "vss", "sub!"],
    "sg13g2_IOPadOut4mA": ["c2p", "iovdd", "iovss", "pad", "vdd", "vss", "sub!"],
    "sg13g2_IOPadAnalog": ["iovdd", "iovss", "pad", "padres", "vdd", "vss", "sub!"],
}
BLOCK_PINS = {"chain32": None, "cmos_ref": ["clk0", "clk1", "sel", "en", "din", "dout", "VDD", "VSS"]}


def top_cdl(core=True, block_pins=None, io_pins=None):
    """chip_top as a CDL subcircuit: the ports are the bond pads' nets. The four corner cells are
    part of the ring (place_corners); the ring has no gap, so place_io_fill adds no filler."""
    check()
    ports = [p[3] for p in pads() if p[4] not in RING_PIN] + ["IOVDD", "IOVSS", "VDD", "VSS"]
    L = ["* chip_top: written by flow/chip/desc.py from the chip's description (never extracted)",
         ".SUBCKT chip_top " + " ".join(ports)]
    # the io cells' substrate (sub!) is the chip's one p substrate, which the blocks' substrate
    # taps tie to their VSS: the core ground's net
    ring = {"iovdd": "IOVDD", "iovss": "IOVSS", "vdd": "VDD", "vss": "VSS", "sub!": substrate_net()}
    alias = core_alias()
    for side, i, inst, net, cell, dom, fn, corenet in pads():
        conn = dict(ring, pad=net, p2c=corenet, c2p=corenet, padres=f"{inst}_padres")
        L.append(f"X{inst} " + " ".join(conn[k] for k in (io_pins or IO_PINS)[cell]) + f" {cell}")
    for k in range(4):
        L.append(f"Xcorner{k} " + " ".join(ring[k] for k in (io_pins or IO_PINS)["sg13g2_Corner"]) + " sg13g2_Corner")
    if core:
        for inst, master, conn in BLOCKS:
            pins = (block_pins or {}).get(master) or BLOCK_PINS[master]
            L.append(f"X{inst} " + " ".join(alias.get(conn[p], conn[p]) for p in pins) + f" {master}")
    L.append(".ENDS")
    return "\n".join(L) + "\n"


def substrate_net():
    """The chip's substrate net: the bond-pad net of the GND domain's pad (the core ground, to which
    every block's substrate taps tie the p substrate)."""
    gnd = [p[3] for p in pads() if p[5] == "GND"]
    if len(gnd) != 1:
        raise ValueError(f"the description has {len(gnd)} GND-domain pads, the substrate needs one")
    return gnd[0]


def block_pins(corenet):
    return [f"{inst}.{pin}" for inst, master, conn in BLOCKS for pin, net in conn.items() if net == corenet]


def pad_table():
    """The pad/bond table of docs/chip.md (flow/chip/padcheck.py reads it back)."""
    L = ["<!-- pad table -->",
         "| # | side, place | pad (bond pad net) | kit cell | domain | core net | block pins | function |",
         "|---|---|---|---|---|---|---|---|"]
    n = 0
    for side, i, inst, net, cell, dom, fn, corenet in pads():
        n += 1
        core = "-" if corenet is None else (net if cell == "sg13g2_IOPadAnalog" else corenet)
        pins = ", ".join(block_pins(corenet)) if corenet else "-"
        bond = RING_NET[RING_PIN[cell]] if cell in RING_PIN else net
        L.append(f"| {n} | {side} {i + 1} | {bond} | {cell} | {dom} | {core} | {pins} | {fn} |")
    L.append("<!-- end pad table -->")
    return "\n".join(L) + "\n"
