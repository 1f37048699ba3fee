"""The test chip (issue 12): `etchphase chip --pads --seal` builds the die (the 32-stage chain with
its generator, the kit CMOS reference block, the sg13g2_io pad ring with bond pads, the kit's seal
ring, the kit's filler). CI runs that call as written (issue 20) and checks the chip it writes:
every pad against the pad table of docs/chip.md (flow/chip/padcheck.py, from the GDS), the seal ring,
the filler, and the planted faults (two pads swapped; the seal ring left out; the chip before the
filler). The kit's DRC with density and the kit's LVS of the whole chip take longer than CI allows:
they are `make chip-signoff` (docs/chip.md has the run times)."""
import json
import os
import re
import subprocess
import sys
import time

CHIP = os.path.join("flow", "chip", "chip.py")
SIGNOFF = os.path.join("flow", "chip", "signoff.py")


def _signoff(what, d, gds="chip_top.gds", table=None):
    cmd = [H.kit.python_exe(), SIGNOFF, what, "--dir", d, "--gds", gds]
    if table:
        cmd += ["--table", table]
    p = subprocess.run(cmd, cwd=H.ROOT, capture_output=True, text=True, timeout=1800)
    return p.returncode, (p.stdout + p.stderr).strip()


def test_chip_pads_seal_faults():
    """`etchphase chip --pads --seal` as written, in a fresh folder: build/chip/chip_top.gds (filled);
    the pad check (GDS labels and metal connectivity against docs/chip.md) finds every pad on its
    net, the seal check finds one closed EdgeSeal ring holding every shape (the filler's too), the
    fill check finds the kit filler's shapes on all nine layers; the pad table of docs/chip.md is the
    description's; the chip's CDL holds chip_top with a port per bond pad net and both blocks.
    Planted: lx0 and pc0 swapped in the layout -> the pad check names both places; the seal ring left
    out -> the seal check fails (both built --no-fill on the same blocks); the chip before the filler
    (chip_sealed.gds, which the call leaves) -> the fill check fails."""
    d = H.work("chip")
    out = os.path.join(d, "build", "chip")
    t = time.time()
    p = H.call("chip", d, check=False)
    build_s = time.time() - t
    assert p.returncode == 0, f"{H.CALLS['chip']} exit {p.returncode}: {(p.stdout + p.stderr)[-800:]}"
    assert os.path.isfile(os.path.join(out, "chip_top.gds")), f"no build/chip/chip_top.gds in {d}"
    import importlib.util
    spec = importlib.util.spec_from_file_location("chip_desc", os.path.join(H.ROOT, "flow", "chip", "desc.py"))
    desc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(desc)
    doc = open(os.path.join(H.ROOT, "docs", "chip.md")).read()
    assert desc.pad_table() in doc, "docs/chip.md: the pad table differs from flow/chip/desc.py's (regenerate it)"
    cdl = open(os.path.join(out, "chip_top.cdl")).read()
    m = re.search(r"^\.SUBCKT chip_top (.*)$", cdl, re.M)
    assert m, "chip_top.cdl has no .SUBCKT chip_top"
    ports = m.group(1).split()
    assert len(ports) == 23 and "VDD_ADB" in ports and "VDD_REF" in ports, f"chip_top ports: {ports}"
    assert re.search(r"^Xu_chain .* chain32$", cdl, re.M) and re.search(r"^Xu_ref .* cmos_ref$", cdl, re.M)
    # the kit's io netlist as read (flow/chip/chip.py io_netlist): the 64 ptap1 substrate taps as
    # devices (R lines), none left as a call of an undefined subcircuit; sub! an explicit pin, and
    # every io instance of chip_top (24 pads, 4 corners) with the core ground as its substrate
    taps = re.findall(r"^RX\S+ \S+ sub! ptap1 ", cdl, re.M)
    assert len(taps) == 64 and not re.search(r"/\s*ptap1\b", cdl), f"chip_top.cdl: {len(taps)} ptap1 taps as R lines"
    assert not re.search(r"^\.GLOBAL", cdl, re.M | re.I), "chip_top.cdl: a .GLOBAL left (sub! must be explicit)"
    io_inst = re.findall(r"^X(?:sg13g2_IOPad_\S+|corner\d) .* (\S+) sg13g2_\S+$", cdl, re.M)
    assert len(io_inst) == 28 and set(io_inst) == {"VSS_CORE"}, f"io instances' substrate nets: {io_inst}"
    rc, txt = _signoff("pads", out)
    assert rc == 0 and "0 fault(s)" in txt, f"pad check of the good chip: {txt[-600:]}"
    rc, txt = _signoff("seal", out)
    assert rc == 0, f"seal check of the good chip: {txt[-400:]}"
    rc, txt = _signoff("fill", out)
    assert rc == 0, f"fill check of the chip: {txt[-400:]}"
    rc, txt = _signoff("fill", out, gds="chip_sealed.gds")
    assert rc == 1 and "did not run" in txt, f"the chip before the filler passed the fill check: {txt[-400:]}"
    # planted faults, on the same blocks
    faults = {}
    for fault in ("swap", "noseal"):
        fo = os.path.join(d, fault)
        p = subprocess.run([sys.executable, CHIP, "build", "--pads", "--seal", "--no-fill", "--fault", fault,
                            "--reuse-blocks", out, "--out", fo, "--bin", H.A.bin], cwd=H.ROOT, capture_output=True,
                           text=True, timeout=1800)
        assert p.returncode == 0, f"--fault {fault}: build exit {p.returncode}: {(p.stdout + p.stderr)[-600:]}"
        faults[fault] = fo
    rc, txt = _signoff("pads", faults["swap"], gds="chip_nofill.gds")
    assert rc == 1 and "east 3" in txt and "east 4" in txt, f"swapped pads not caught by the pad check: {txt[-600:]}"
    rc, txt = _signoff("seal", faults["noseal"], gds="chip_nofill.gds")
    assert rc == 1 and "missing" in txt, f"missing seal ring not caught: {txt[-400:]}"
    return (f"{H.CALLS['chip']}: {build_s:.0f} s; 24 pads on their nets, seal ring closed, filled; swapped pads, "
            f"the missing seal ring and the unfilled chip caught")


def test_io_cells_kit_lvs():
    """flow/chip/iolvs.py (the kit's io cells against the kit's own LVS deck, docs/chip.md "LVS"):
    sg13g2_RCClampResistor alone has 26 rppd in the kit's netlist, no PolyRes shape and none
    extracted; the abutting pads IOPadIOVss | IOPadVss do not match with the kit's ptap1 values and
    match with the deck's own (what-if), IOPadOut4mA | IOPadIn keep the unextracted rppd of the
    secondary protection even then. Planted: the IOVss | Vss what-if with iovss and vss swapped on
    one pad must not match."""
    d = H.work("chip_iolvs")
    t = time.time()
    p = subprocess.run([H.kit.python_exe(), os.path.join("flow", "chip", "iolvs.py"), "--out", d, "--jobs", "3",
                        "--cases", "leaf,pair,whatif"], cwd=H.ROOT, capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, f"iolvs.py exit {p.returncode}: {(p.stdout + p.stderr)[-800:]}"
    runs = {r["case"]: r for r in json.load(open(os.path.join(d, "iolvs.json")))["runs"]}
    rc = runs["leaf_sg13g2_RCClampResistor"]
    assert (rc["polyres_shapes"], rc["rppd_schematic"], rc.get("rppd_layout")) == (0, 26, 0), f"RCClampResistor: {rc}"
    assert runs["pair_pair_IOVss_Vss"]["verdict"] == "mismatch", runs["pair_pair_IOVss_Vss"]
    assert runs["whatif_pair_IOVss_Vss"]["verdict"] == "match", runs["whatif_pair_IOVss_Vss"]
    assert runs["whatif_fault_pair_IOVss_Vss"]["verdict"] == "mismatch", "swapped iovss/vss matched"
    w = runs["whatif_pair_Out4mA_In"]
    assert w["verdict"] == "mismatch" and w.get("schematic_only", {}).get("rppd") == 1 and not w.get("layout_only"), w
    return (f"io cells against the kit's deck in {time.time() - t:.0f} s: RCClampResistor 26 rppd, 0 extracted; "
            f"IOVss|Vss matches only with the deck's ptap1 values; the swapped what-if caught")


TESTS = [test_chip_pads_seal_faults, test_io_cells_kit_lvs]
