//! Two-phase sinusoidal PFAL ("2Phase-PFAL", ../shared/refs/jain_sinusoidal-power-clock-pfal.txt,
//! Section 3.1, lines 81-90): PFAL with one more NMOS, MT, whose gate is on the cell's own (true)
//! power clock PC and whose source is on the complementary clock PCB. Its drain is the common
//! source node VG of the latch NMOS, which in PFAL sits on VSS: the latch's path to a fixed ground
//! is replaced by MT to the complementary clock, so the clock-to-ground path of lines 75-77 is
//! gone (MT is off while PC is below PCB).
//!
//! Layout: the cell is the family generator's PFAL cell (adiabatic.rs, same spec form) with
//!   - the latch NMOS source strap to the VSS rail removed; the source contacts become net VG;
//!   - MT drawn in the NMOS zone right of the latch (VG contact, gate, PCB contact, left to right);
//!   - VG: Metal2 from a Via1 on the latch source to a Via1 on MT's drain column;
//!   - MT's gate: a poly contact above its Activ, Via1, Metal2 to the PC spine (extended down);
//!   - PCB: Metal2 from MT's source column to a vertical strap one grid column right of the Y
//!     spine, crossing all four phase tracks like PC (docs/template.md, "Two-phase cells");
//!   - the frame (rails, NWell, implant band, phase tracks) widened by whole sites as needed.
//! Every spacing is the kit's rule value; the tool's own checker and the kit's DRC judge the result.

use super::CellDef;
use super::adiabatic::{self, Branch, Out, Source, Spec};
use crate::geom::{Coord, Point, Rect};
use crate::layout::{Cell, Draw, Geometry, PinDir, PinUse};
use crate::tech::{Layer, Rules};
use crate::template::{self, M2_PITCH, NZONE_Y0, SITE_W};
use anyhow::{Result, bail};

/// A two-phase cell: the PFAL spec of its latch and evaluation network, and MT's width (nm).
pub struct P2Spec {
    pub base: Spec,
    pub wmt: Coord,
}

fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

const fn br(out: Out, gates: &'static [&'static str]) -> Branch {
    Branch { out, gates }
}
use Out::{Y, YN};

/// Sizes for the two-phase x1 cells (reasons in cdl/pfal2_buf_x1.cdl).
const X1: Spec = Spec {
    latch_nmos: true,
    fingers: 1,
    wn: 500,
    wp: 1000,
    source: Source::Pc,
    we: 420,
    strips: &[],
    inputs: &[],
};
const WMT: Coord = 740;
const AB: &[&str] = &["A", "A_N", "B", "B_N"];
const A1: &[&str] = &["A", "A_N"];

pub const BUF_X1: P2Spec = P2Spec { base: Spec { strips: &[br(YN, &["A_N"]), br(Y, &["A"])], inputs: A1, ..X1 }, wmt: WMT };
pub const INV_X1: P2Spec = P2Spec { base: Spec { strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..X1 }, wmt: WMT };
pub const AND2_X1: P2Spec = P2Spec {
    base: Spec { strips: &[br(YN, &["A_N"]), br(YN, &["B_N"]), br(Y, &["A", "B"])], inputs: AB, ..X1 },
    wmt: WMT,
};
pub const OR2_X1: P2Spec = P2Spec {
    base: Spec { strips: &[br(YN, &["A_N", "B_N"]), br(Y, &["A"]), br(Y, &["B"])], inputs: AB, ..X1 },
    wmt: WMT,
};
pub const XOR2_X1: P2Spec = P2Spec {
    base: Spec {
        strips: &[br(YN, &["A", "B"]), br(YN, &["A_N", "B_N"]), br(Y, &["A_N", "B"]), br(Y, &["A", "B_N"])],
        inputs: AB,
        ..X1
    },
    wmt: WMT,
};

macro_rules! p2 {
    ($name:literal, $summary:literal, $spec:expr) => {
        CellDef {
            name: $name,
            family: "PFAL2",
            summary: $summary,
            cdl: include_str!(concat!("../../cdl/", $name, ".cdl")),
            build: |r| build($name, r, &$spec),
            tapless: true,
        }
    };
}

pub const PFAL2_BUF_X1: CellDef = p2!("pfal2_buf_x1", "two-phase PFAL buffer with MT (Y = A); fails on two sine clocks at 10 MHz: reports/two-phase.md", BUF_X1);
pub const PFAL2_INV_X1: CellDef = p2!("pfal2_inv_x1", "two-phase PFAL inverter with MT (Y = !A); fails on two sine clocks at 10 MHz: reports/two-phase.md", INV_X1);
pub const PFAL2_AND2_X1: CellDef = p2!("pfal2_and2_x1", "two-phase PFAL AND2/NAND2 with MT (Y = A & B); fails on two sine clocks at 10 MHz: reports/two-phase.md", AND2_X1);
pub const PFAL2_OR2_X1: CellDef = p2!("pfal2_or2_x1", "two-phase PFAL OR2/NOR2 with MT (Y = A | B); fails on two sine clocks at 10 MHz: reports/two-phase.md", OR2_X1);
pub const PFAL2_XOR2_X1: CellDef = p2!("pfal2_xor2_x1", "two-phase PFAL XOR2/XNOR2 with MT (Y = A ^ B); fails on two sine clocks at 10 MHz: reports/two-phase.md", XOR2_X1);

fn rect_of(g: &Geometry) -> Rect {
    g.bbox()
}

pub fn build(name: &str, r: &Rules, spec: &P2Spec) -> Result<Cell> {
    if spec.base.source != Source::Pc || !spec.base.latch_nmos || spec.base.fingers != 1 {
        bail!("{name}: two-phase cells are PFAL x1 cells (evaluation from PC, full latch, one finger)");
    }
    let mut cell = adiabatic::build(name, r, &spec.base)?;
    let d = Draw::new(r);
    let h = r.nm("Cnt.a") / 2;
    let cnt_act = r.nm("Cnt.c");
    let cnt_poly = r.nm("Cnt.d");
    let cnt_poly_act = r.nm("Cnt.e");
    let gate_l = r.nm("Gat.a");
    let endcap = r.nm("Gat.c");
    let gat_d = r.nm("Gat.d");
    let m1end = r.nm("M1.c1");
    let m2w = r.nm("M2.a");
    let tg = h + r.nm("Cnt.f") + gate_l / 2;
    let g = r.grid();

    let find = |cell: &Cell, layer: Layer, tag: &str| -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer && s.tag.as_deref() == Some(tag)).map(|s| rect_of(&s.geom)).collect()
    };
    // ---- the latch source: off the VSS rail, onto VG.
    let la = *find(&cell, Layer::Activ, "latch nmos activ").first().ok_or_else(|| anyhow::anyhow!("{name}: no latch NMOS"))?;
    let before = cell.shapes.len();
    cell.shapes.retain(|s| !(s.layer == Layer::Metal1 && s.tag.as_deref() == Some("VSS.latch_source")));
    if cell.shapes.len() + 1 != before {
        bail!("{name}: expected one latch source strap to VSS, found {}", before - cell.shapes.len());
    }
    let mut src_conts = vec![];
    for s in cell.shapes.iter_mut().filter(|s| s.layer == Layer::Cont && s.tag.as_deref() == Some("VSS.latch_nmos")) {
        s.net = Some("VG".into());
        s.tag = Some("VG.latch_nmos".into());
        src_conts.push(rect_of(&s.geom));
    }
    if src_conts.is_empty() {
        bail!("{name}: no latch source contacts");
    }
    let t = src_conts[0].center().x;
    let sy0 = src_conts.iter().map(|c| c.y0).min().unwrap();
    let sy1 = src_conts.iter().map(|c| c.y1).max().unwrap();
    cell.rect(Layer::Metal1, Rect::new(t - h, sy0 - m1end, t + h, sy1 + m1end), Some("VG"), "VG.latch_source");
    let yv = (sy0 + sy1) / 2;

    // ---- MT in the NMOS zone right of the latch.
    let ax0 = la.x1 + r.nm("Act.b");
    let (ay0, ay1) = (NZONE_Y0, NZONE_Y0 + spec.wmt);
    let xd = ax0 + cnt_act + h;
    let xg = xd + tg;
    let xs = xg + tg;
    let ax1 = xs + h + cnt_act;
    if yv - h < ay0 + cnt_act || yv + h > ay1 - cnt_act {
        bail!("{name}: MT ({} nm) does not reach the latch source's via height", spec.wmt);
    }
    cell.rect(Layer::Activ, Rect::new(ax0, ay0, ax1, ay1), None, "MT activ");
    for (x, net) in [(xd, "VG"), (xs, "PCB")] {
        let cs = d.cont_column(&mut cell, x, ay0, ay1, cnt_act, net, &format!("{net}.mt"))?;
        let y0 = cs.iter().map(|c| c.y0).min().unwrap();
        let y1 = cs.iter().map(|c| c.y1).max().unwrap();
        cell.rect(Layer::Metal1, Rect::new(x - h, y0 - m1end, x + h, y1 + m1end), Some(net), &format!("{net}.mt_strap"));
    }
    // Gate: poly from the end cap below to a contact above the Activ (pad Gat.d clear of it).
    let yc = up((ay1 + cnt_poly_act + h).max(ay1 + gat_d + cnt_poly + h), g);
    cell.rect(Layer::GatPoly, Rect::new(xg - gate_l / 2, ay0 - endcap, xg - gate_l / 2 + gate_l, yc), Some("PC"), "PC.mt_gate");
    cell.rect(Layer::GatPoly, Rect::new(xg - h - cnt_poly, yc - h - cnt_poly, xg + h + cnt_poly, yc + h + cnt_poly), Some("PC"), "PC.mt_gate_pad");
    d.cut(&mut cell, Layer::Cont, Point::new(xg, yc), "PC", "PC.mt_gate_contact");

    // ---- Via1 pads and Metal2.
    let pads_vs = d.via_stack(&mut cell, 1, 2, Point::new(t, yv), false, "VG", "VG.via_latch");
    let pads_vd = d.via_stack(&mut cell, 1, 2, Point::new(xd, yv), true, "VG", "VG.via_mt");
    let m2 = |p: &[(Layer, Rect)]| p.iter().find(|(l, _)| *l == Layer::Metal2).map(|(_, r)| *r).unwrap();
    let (a, b) = (m2(&pads_vs), m2(&pads_vd));
    cell.rect(Layer::Metal2, Rect::new(a.x0.min(b.x0), yv - m2w / 2, a.x1.max(b.x1), yv + m2w / 2), Some("VG"), "VG.m2");
    // MT gate to PC: down the PC spine's column, across to the gate contact.
    let pc_spine = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal2 && s.tag.as_deref() == Some("PC.spine"))
        .map(|s| rect_of(&s.geom))
        .min_by_key(|r| r.y0)
        .ok_or_else(|| anyhow::anyhow!("{name}: no PC spine"))?;
    let pc_col = pc_spine.center().x;
    let pads_g = d.via_stack(&mut cell, 1, 2, Point::new(xg, yc), false, "PC", "PC.via_mt_gate");
    let gp = m2(&pads_g);
    let pc_down = Rect::new(pc_col - m2w / 2, yc - m2w / 2, pc_col + m2w / 2, pc_spine.y0 + m2w);
    cell.rect(Layer::Metal2, pc_down, Some("PC"), "PC.mt_spine");
    let pc_across = Rect::new(pc_col - m2w / 2, yc - m2w / 2, gp.x1.max(pc_col + m2w / 2), yc + m2w / 2);
    cell.rect(Layer::Metal2, pc_across, Some("PC"), "PC.mt_gate_m2");
    // PCB: from MT's source to its strap one grid column right of the Y spine.
    let y_col = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal2 && s.tag.as_deref() == Some("Y.spine"))
        .map(|s| rect_of(&s.geom))
        .max_by_key(|r| r.y1)
        .ok_or_else(|| anyhow::anyhow!("{name}: no Y spine"))?
        .center()
        .x;
    let x_pcb = y_col + M2_PITCH;
    let pads_s = d.via_stack(&mut cell, 1, 2, Point::new(xs, yv), true, "PCB", "PCB.via_mt");
    let sp = m2(&pads_s);
    let tw = template::phase_track_width(r);
    let pcb_top = template::phase_track_y(3) + tw / 2 + r.nm("V2.c1") + m2w;
    let across = Rect::new(sp.x0.min(x_pcb - m2w / 2), yv - m2w / 2, sp.x1.max(x_pcb + m2w / 2), yv + m2w / 2);
    let strap = Rect::new(x_pcb - m2w / 2, yv - m2w / 2, x_pcb + m2w / 2, pcb_top);
    cell.rect(Layer::Metal2, across, Some("PCB"), "PCB.m2");
    cell.rect(Layer::Metal2, strap, Some("PCB"), "PCB.spine");
    cell.pin("PCB", Layer::Metal2, strap, PinDir::Inout, PinUse::Power);
    cell.pin("PCB", Layer::Metal2, across, PinDir::Inout, PinUse::Power);
    cell.pin("PC", Layer::Metal2, pc_down, PinDir::Inout, PinUse::Power);
    cell.pin("PC", Layer::Metal2, pc_across, PinDir::Inout, PinUse::Power);
    cell.obs.push((Layer::Metal1, Rect::new(ax0, ay0, ax1, yc + h + m1end)));

    // ---- widen the frame by whole sites where MT or the PCB strap need it.
    let margin = (r.nm("Act.b") + 1) / 2;
    let old_w = cell.size.0;
    let new_w = old_w.max(up(x_pcb + M2_PITCH, SITE_W)).max(up(ax1 + margin, SITE_W));
    if new_w != old_w {
        widen(&mut cell, old_w, new_w);
    }
    Ok(cell)
}

/// Stretch every full-width shape (outline, rails, NWell, implant band, phase tracks), pin and
/// obstruction from `old_w` to `new_w`, and re-centre the rail labels.
fn widen(cell: &mut Cell, old_w: Coord, new_w: Coord) {
    let stretch = |r: &mut Rect| {
        if r.x0 == 0 && r.x1 == old_w {
            r.x1 = new_w;
        }
    };
    for s in cell.shapes.iter_mut() {
        if let Geometry::Rect(r) = &mut s.geom {
            stretch(r);
        }
    }
    for p in cell.pins.iter_mut() {
        for (_, r) in p.shapes.iter_mut() {
            stretch(r);
        }
    }
    for (_, r) in cell.obs.iter_mut() {
        stretch(r);
    }
    for l in cell.labels.iter_mut() {
        if (l.text == "VSS" || l.text == "VDD") && l.at.x == old_w / 2 {
            l.at.x = new_w / 2;
        }
    }
    cell.size.0 = new_w;
}
