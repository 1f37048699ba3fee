//! pcg_q4_hv: the four-phase LC generator's core (cdl/pcg_q4_hv.cdl) as one single-height cell
//! in the kit's CoreSite rows (0.48 x 3.78 um), VSS below, VDD above, its own ties throughout.
//!
//! Left to right:
//!   C1  the resistors RB0 (PC2 -> G0) and RB1 (PC3 -> G1), their gate ends at the right;
//!   A   the four thick-oxide inverters (cmos.rs, one spec): line k from gate node Gk, each device
//!       two series fingers of 0.45 um;
//!   C2  RB2 (PC0 -> G2) and RB3 (PC1 -> G3), their gate ends at the left;
//!   B   the copies of pcg_start's output devices on PC1, PC2 and PC3 (cmos.rs, thin oxide).
//! A resistor stretch (C1, C2) has no device rows: ties under both rails, an NWell only around the
//! NWell tie, and two rhigh resistors one above the other along the row, in one pSD = nSD =
//! EXTBlock region (Rhi.b, Rhi.c, Rhi.e), each body under its own SalBlock (Sal.b between them)
//! and PolyRes mark, a contact Rhi.d beyond each end of the SalBlock. The upper resistor is
//! shifted along the row so that the four ends of a stretch have four columns for their Metal2.
//! The capacitors CQk lie over A and the resistors' gate ends next to it (CQ1, CQ0, CQ2, CQ3): MIM
//! over a Metal5 bottom plate (Gk, Mim.c around the MIM), Vmim to a TopMetal1 top plate that
//! reaches a Metal5 island beside the plate (TopVia1) on the line PC(k+3).
//!
//! Wiring: one Metal3 track per net along the row. PC0..PC3 all span the stretch that holds their
//! connections (they are the cell's pins, Metal3, the inductors' ends); tank A's below, tank B's
//! above, a VSS track between the tanks; each gate node Gk runs only from its inverter
//! to its resistor's end and its capacitor's plate (the gate nodes are high-impedance: they are kept
//! short and at the heights of their own resistors). Every connection reaches its track by a
//! Metal2 column and a Via2; the capacitors by Via3 / Via4 (bottom plates) and a Metal4 column
//! from the island (top plates). Every dimension comes from the kit's rule values; the device
//! sizes are the CDL's.

use super::cmos;
use crate::geom::{Coord, Orient, Point, Rect, Transform};
use crate::layout::{Cell, Draw, PinDir, PinUse, Shape};
use crate::tech::{Layer, Purpose, Rules};
use crate::template::{CORE_SITE, RAIL_W, ROW_H, SITE_W};
use anyhow::{Result, bail};
use std::collections::BTreeMap;

/// rhigh RBk: width and body length (the SalBlock's length), nm (cdl/pcg_q4_hv.cdl).
const RB_W: Coord = 500;
const RB_L: Coord = 50_740;
/// cap_cmim CQk: MIM across the row (CQ_W) and along it (CQ_L), nm; the CDL's l and w, as the
/// kit's LVS names them (w along x). CQ_W is what a row holds: the Metal5 plate (Mim.c around the
/// MIM) stays M5.b / 2 inside the row, so that cells in the rows above and below keep M5.b.
const CQ_W: Coord = 2_300;
const CQ_L: Coord = 2_780;

/// A Metal3 track beyond the centre of its last Via2: half the via and its endcap (V2.c1).
pub(crate) fn end_of(r: &Rules) -> Coord {
    r.nm("V2.c1") + r.nm("V2.a") / 2
}

fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

/// Section A: the four hv inverters.
pub fn inverters() -> cmos::Spec {
    cmos::Spec {
        cols: "- - PC0 G0 n0/p0 G0 VSS/VDD G1 n1/p1 G1 PC1 - PC2 G2 n2/p2 G2 VSS/VDD G3 n3/p3 G3 PC3 - -".into(),
        wn: 300,
        wp: 450,
        l: 450,
        pins: ["PC0", "PC1", "PC2", "PC3"]
            .map(|p| (p, PinDir::Output, PinUse::Signal))
            .into_iter()
            .chain(["G0", "G1", "G2", "G3"].map(|p| (p, PinDir::Input, PinUse::Signal)))
            .collect(),
        hv: true,
    }
}

/// Section B: on each of PC1..PC3 the devices of pcg_start's output (cmos::pcg_start): four NMOS
/// fingers of 0.50 um (gates on VSS) and eight PMOS fingers of 0.50 um (gates on VDD), L 0.50 um,
/// the line on every other node column.
pub fn dummies() -> cmos::Spec {
    // After gate f (0..7) of a line: the line on even f, a rail on odd f; the NMOS row ends after
    // gate 3. Between two lines the rail node keeps its NMOS diffusion for the next line's gate.
    let mut c: Vec<String> = vec!["VSS/VDD".into()];
    for k in 1..=3 {
        for f in 0..8 {
            c.push(if f < 4 { "VSS/VDD@500,500" } else { "-/VDD@500,500" }.into());
            c.push(match (f % 2 == 0, f < 4) {
                (true, true) => format!("PC{k}"),
                (true, false) => format!("-/PC{k}"),
                (false, true) => "VSS/VDD".into(),
                (false, false) if f == 7 && k < 3 => "VSS/VDD".into(),
                (false, false) => "-/VDD".into(),
            });
        }
    }
    cmos::Spec {
        cols: c.join(" "),
        wn: 500,
        wp: 500,
        l: 500,
        pins: (1..=3).map(|k| (["PC1", "PC2", "PC3"][k - 1], PinDir::Output, PinUse::Signal)).collect(),
        hv: false,
    }
}

/// Copy a section's drawing (no outline, no pins, no labels) into the cell at x = dx; return its
/// pin shapes by net.
fn place(cell: &mut Cell, sub: &Cell, dx: Coord) -> BTreeMap<String, Vec<(Layer, Rect)>> {
    let t = Transform::new(Orient::R0, dx, 0);
    for s in sub.shapes.iter().filter(|s| s.layer != Layer::PrBoundary && s.purpose == Purpose::Drawing) {
        cell.shapes.push(Shape { geom: s.geom.transform(&t), ..s.clone() });
    }
    sub.pins.iter().map(|p| (p.name.clone(), p.shapes.iter().map(|(l, r)| (*l, t.rect(r))).collect())).collect()
}

/// The wiring of the cell: Metal3 tracks by net (height, x extent of what joins them).
struct Tracks {
    y: BTreeMap<&'static str, Coord>,
    span: BTreeMap<&'static str, (Coord, Coord)>,
}

impl Tracks {
    fn touch(&mut self, net: &'static str, x: Coord) {
        let e = self.span.entry(net).or_insert((x, x));
        e.0 = e.0.min(x);
        e.1 = e.1.max(x);
    }
}

/// A cut of the via above Metal `m` at p with the landing pads of the metals named in `pads`: the
/// enclosure along the column (V*.c1 up and down, V*.c across), and the metal's minimum area only
/// when `own_area` (a pad that is not part of a longer column of its metal). A pad on a track's own
/// metal is the track.
pub(crate) fn via(cell: &mut Cell, d: &Draw, m: u8, p: Point, pads: &[u8], own_area: bool, net: &str, tag: &str) {
    let r = d.rules;
    let cut = Layer::via_above(m);
    let c = d.cut(cell, cut, p, net, tag);
    for &metal in pads {
        let q = if own_area {
            d.landing_pad(metal, cut, &c, true)
        } else {
            let (side, end) = match (metal, cut) {
                (2, Layer::Via1) => (r.nm("M2.c"), r.nm("V2.c1")),
                (1, Layer::Via1) => (r.nm("V1.c"), r.nm("V1.c1")),
                _ => (r.nm("V2.c"), r.nm("V2.c1")),
            };
            let minw = d.metal_min(metal).0;
            let side = side.max((minw - c.width() + 1) / 2);
            c.grow_xy(side, end)
        };
        cell.rect(Layer::metal(metal), q, Some(net), tag);
    }
}

/// From Metal2 at p (a pad or a strap already drawn there) to the net's Metal3 track: a Metal2
/// column at p.x up or down to the track, Via2 there (its Metal2 pad along the column).
fn to_track(cell: &mut Cell, d: &Draw, t: &mut Tracks, net: &'static str, p: Point, tag: &str) {
    let r = d.rules;
    let y = t.y[net];
    let w = r.nm("M2.a");
    if y != p.y {
        let (a, b) = (p.y.min(y), p.y.max(y));
        cell.rect(Layer::Metal2, Rect::new(p.x - w / 2, a - w / 2, p.x - w / 2 + w, b + w / 2), Some(net), tag);
    }
    // the column, or the pad of the Via1 below at p, gives the Metal2 its minimum area
    via(cell, d, 2, Point::new(p.x, y), &[2], false, net, tag);
    t.touch(net, p.x);
}

/// One resistor stretch at x0 with two rhigh resistors: `nets[i]` = (left end, right end) of the
/// lower (i = 0) and the upper (i = 1) resistor. Returns the stretch's width and the resistors'
/// heights. Each end gets a contact, Via1 and a Metal2 pad; `ends` receives (net, point).
fn resistors(cell: &mut Cell, r: &Rules, d: &Draw, x0: Coord, nets: [(&'static str, &'static str); 2],
             ends: &mut Vec<(&'static str, Point)>) -> Result<(Coord, [Coord; 2])> {
    let g = r.grid();
    let (lo, hi) = cmos::tie_stretch_free(r)?;
    // Implant region: pSD.b / EXTB.c from the tie's pSD; at the stretch's ends pSD.b from a
    // neighbour's pSD that reaches up to pSD.b past its own outline (the kit's cells: up to 0.16 um
    // at their PMOS, 0.30 um at the tie); nothing of the resistor in the NWell.
    let m = r.nm("pSD.b").max(r.nm("EXTB.c"));
    let m_end = m + r.nm("pSD.b");
    let enc = r.nm("Rhi.c").max(r.nm("Rhi.e"));
    let sal = r.nm("Sal.c");
    let pitch = RB_W + 2 * sal + r.nm("Sal.b"); // one SalBlock to the next
    let height = 2 * enc + RB_W + pitch;
    let (z0, z1) = (lo + m, hi);
    if z1 - z0 < height {
        bail!("{}: two rhigh resistors ({height} nm with their implant) do not fit between the ties ({} nm)", cell.name, z1 - z0);
    }
    let y_imp = (z0 + (z1 - z0 - height) / 2).div_euclid(g) * g;
    let ys = [y_imp + enc + RB_W / 2, y_imp + enc + RB_W / 2 + pitch];
    let cnt = r.nm("Cnt.a");
    let head = r.nm("Rhi.d") + cnt + r.nm("Cnt.d"); // body end to poly end
    let shift = up(cnt + r.nm("Cnt.b").max(2 * r.nm("M2.b")) + r.nm("M2.a"), g); // the upper resistor
    let poly0 = x0 + m_end + enc;
    let mut right = 0;
    for (i, &yc) in ys.iter().enumerate() {
        let px0 = poly0 + if i == 1 { shift } else { 0 };
        let b0 = px0 + head;
        let b1 = b0 + RB_L;
        let px1 = b1 + head;
        right = right.max(px1);
        let (ya, yb) = (yc - RB_W / 2, yc + RB_W / 2);
        let (nl, nr) = nets[i];
        let tag = format!("RB {nl}-{nr}");
        cell.rect(Layer::GatPoly, Rect::new(px0, ya, px1, yb), None, &tag);
        cell.rect(Layer::PolyRes, Rect::new(b0, ya, b1, yb), None, &tag);
        cell.rect(Layer::SalBlock, Rect::new(b0, ya - sal, b1, yb + sal), None, &tag);
        for (net, cx) in [(nl, b0 - r.nm("Rhi.d") - cnt / 2), (nr, b1 + r.nm("Rhi.d") + cnt / 2)] {
            let p = Point::new(cx, yc);
            d.cut(cell, Layer::Cont, p, net, &format!("{tag} contact"));
            d.via_stack(cell, 1, 2, p, true, net, &format!("{tag} end"));
            ends.push((net, p));
        }
    }
    let imp = Rect::new(x0 + m_end, y_imp, right + enc, y_imp + height);
    for l in [Layer::PSD, Layer::NSD, Layer::EXTBlock] {
        cell.rect(l, imp, None, "rhigh implant");
    }
    let width = up(imp.x1 + m_end, SITE_W) - x0;
    cmos::tie_stretch(cell, r, x0, x0 + width)?;
    Ok((width, ys))
}

/// One cap_cmim CQk (CQ_W across the row, CQ_L along it); see `cap_cmim`.
fn capacitor(cell: &mut Cell, r: &Rules, x0: Coord, bottom: &'static str, top: &'static str) -> Result<(Rect, Rect, Point)> {
    cap_cmim(cell, r, x0, CQ_L, bottom, top)
}

/// One cap_cmim with its bottom plate's left edge at x0: a MIM CQ_W across the row (centred in
/// it) and `len` along it, the Metal5 plate (net `bottom`) Mim.c around it, Vmim under a TopMetal1
/// top plate that reaches a Metal5 island (net `top`, TopVia1) M5.b to the right of the plate.
/// Returns its TopMetal1, the Metal5 plate and the island's centre. pcg_q4_trim's bank draws its
/// capacitors with it too.
pub(crate) fn cap_cmim(cell: &mut Cell, r: &Rules, x0: Coord, len: Coord, bottom: &str, top: &str) -> Result<(Rect, Rect, Point)> {
    let g = r.grid();
    let mc = r.nm("Mim.c");
    let yc = (ROW_H / 2).div_euclid(g) * g;
    let mim = Rect::new(x0 + mc, yc - CQ_W / 2, x0 + mc + len, yc - CQ_W / 2 + CQ_W);
    let plate = mim.grow(mc);
    let half_m5 = (r.nm("M5.b") + 1) / 2;
    if plate.y0 < half_m5 || plate.y1 > ROW_H - half_m5 {
        bail!("{}: the Metal5 plate of a {CQ_W} nm MIM does not keep M5.b / 2 inside the row", cell.name);
    }
    if CQ_W.min(len) < r.nm("Mim.a") {
        bail!("{}: MIM narrower than Mim.a", cell.name);
    }
    let tag = format!("CQ {top}-{bottom}");
    cell.rect(Layer::MIM, mim, None, &tag);
    cell.rect(Layer::Metal5, plate, Some(bottom), &tag);
    // Vmim: TopVia1-sized cuts at TopVia1 spacing, Mim.d inside the MIM.
    let (a, s, md) = (r.nm("TV1.a"), r.nm("TV1.b"), r.nm("Mim.d"));
    let n_along = |span: Coord| ((span - 2 * md + s) / (a + s)).max(0);
    let (nx, ny) = (n_along(len), n_along(CQ_W));
    if nx < 1 || ny < 1 {
        bail!("{}: no Vmim fits the MIM", cell.name);
    }
    let arr = |n: Coord, lo: Coord, span: Coord| -> Vec<Coord> {
        let tot = n * a + (n - 1) * s;
        let first = (lo + (span - tot) / 2).div_euclid(g) * g;
        (0..n).map(|k| first + k * (a + s)).collect()
    };
    let vx = arr(nx, mim.x0, len);
    let vy = arr(ny, mim.y0, CQ_W);
    for &x in &vx {
        for &y in &vy {
            cell.rect(Layer::Vmim, Rect::new(x, y, x + a, y + a), Some(top), &tag);
        }
    }
    // The island: TopVia1 with TV1.c of Metal5 around it, M5.b right of the plate.
    let isl = Rect::new(plate.x1 + r.nm("M5.b"), yc - a / 2 - r.nm("TV1.c"), plate.x1 + r.nm("M5.b") + a + 2 * r.nm("TV1.c"), yc - a / 2 - r.nm("TV1.c") + a + 2 * r.nm("TV1.c"));
    let isl = Rect::new(isl.x0, isl.y0.div_euclid(g) * g, isl.x1, isl.y0.div_euclid(g) * g + isl.height());
    cell.rect(Layer::Metal5, isl, Some(top), &format!("{tag} island"));
    let tv = isl.grow(-r.nm("TV1.c"));
    cell.rect(Layer::TopVia1, tv, Some(top), &format!("{tag} island"));
    let tv1d = r.nm("TV1.d");
    let half = (r.nm("TM1.a") / 2).max(a / 2 + tv1d);
    let tm = Rect::new(vx[0] - tv1d, yc - half, tv.x1 + tv1d, yc + half);
    let vtop = vy[vy.len() - 1] + a + tv1d;
    let tm = Rect::new(tm.x0, tm.y0.min(vy[0] - tv1d), tm.x1, tm.y1.max(vtop));
    if tm.y0 < (r.nm("TM1.b") + 1) / 2 || tm.y1 > ROW_H - (r.nm("TM1.b") + 1) / 2 {
        bail!("{}: the TopMetal1 top plate does not keep TM1.b / 2 inside the row", cell.name);
    }
    cell.rect(Layer::TopMetal1, tm, Some(top), &tag);
    Ok((tm, plate, isl.center()))
}

pub fn build(name: &str, r: &Rules) -> Result<Cell> {
    let d = Draw::new(r);
    let g = r.grid();
    let a = cmos::build(&format!("{name}.inverters"), r, &inverters())?;
    let b = cmos::build(&format!("{name}.dummies"), r, &dummies())?;

    // Resistor stretches are drawn first into scratch cells to learn their widths.
    let mut ends: Vec<(&'static str, Point)> = vec![];
    let mut scratch = Cell::new("scratch", SITE_W, ROW_H, CORE_SITE);
    let (w_c, ys) = resistors(&mut scratch, r, &d, 0, [("PC2", "G0"), ("PC3", "G1")], &mut vec![])?;
    let x_c1 = 0;
    let x_a = x_c1 + w_c;
    let x_c2 = x_a + a.size.0;
    let x_b = x_c2 + w_c;
    let width = x_b + b.size.0;

    let mut cell = Cell::new(name, width, ROW_H, CORE_SITE);
    let h2 = RAIL_W / 2;
    for (y, net, use_) in [(0, "VSS", PinUse::Ground), (ROW_H, "VDD", PinUse::Power)] {
        let rail = Rect::new(0, y - h2, width, y + h2);
        cell.rect(Layer::Metal1, rail, Some(net), &format!("rail {net}"));
        cell.pin(net, Layer::Metal1, rail, PinDir::Inout, use_);
    }
    let pa = place(&mut cell, &a, x_a);
    let pb = place(&mut cell, &b, x_b);
    resistors(&mut cell, r, &d, x_c1, [("PC2", "G0"), ("PC3", "G1")], &mut ends)?;
    resistors(&mut cell, r, &d, x_c2, [("G2", "PC0"), ("G3", "PC1")], &mut ends)?;

    // Track heights: the gate nodes at their resistors' heights (the lower resistors G0 / G2, the
    // upper G1 / G3: their spans do not overlap); tank A's lines PC0 / PC2 below, tank B's PC1 / PC3
    // above, M3 pitch apart. Lines of the two tanks side by side along the row would couple the
    // tanks directly (a capacitance between PC2 and PC3 pulls them towards 0 or 180 degrees, the
    // lock is towards 90): the first drawing had PC1 / PC2 / PC3 adjacent, 27 fF between PC2 and
    // PC3 in Magic's extraction, and the tanks did not lock. Next to a gate track lies a line in
    // phase or in antiphase with it (G0 and G2 beside PC2, G1 and G3 beside PC1), which changes the
    // pair's gain and not the quadrature.
    let p3 = up(r.nm("M3.a") + r.nm("M3.b"), 2 * g).max(crate::template::M3_PITCH);
    let mut t = Tracks { y: BTreeMap::new(), span: BTreeMap::new() };
    let (ya, yb) = (ys[0], ys[1]);
    for (net, y) in [("G0", ya), ("G2", ya), ("G1", yb), ("G3", yb), ("PC2", ya - p3), ("PC0", ya - 2 * p3), ("PC1", yb + p3), ("PC3", yb + 2 * p3)] {
        t.y.insert(net, y);
    }
    let m3_half = (r.nm("M3.b") + 1) / 2 + r.nm("M3.a") / 2;
    if t.y["PC0"] < m3_half || t.y["PC3"] > ROW_H - m3_half {
        bail!("{name}: the Metal3 tracks do not fit the row (PC0 at {}, PC3 at {} nm)", t.y["PC0"], t.y["PC3"]);
    }

    // Resistor ends.
    for (net, p) in ends {
        to_track(&mut cell, &d, &mut t, net, p, &format!("{net} rhigh end"));
    }
    // Inverters: each line's Metal2 column; each gate node's Metal1 track at the gate column away
    // from the line (a gate column with no Metal2 beside it).
    let m2_of = |pins: &BTreeMap<String, Vec<(Layer, Rect)>>, n: &str| -> Result<Rect> {
        pins.get(n).and_then(|v| v.iter().find(|(l, _)| *l == Layer::Metal2).map(|(_, q)| *q)).ok_or_else(|| anyhow::anyhow!("{name}: no Metal2 of {n}"))
    };
    for net in ["PC0", "PC1", "PC2", "PC3"] {
        let q = m2_of(&pa, net)?;
        to_track(&mut cell, &d, &mut t, net, Point::new(q.center().x, q.center().y), &format!("{net} line"));
    }
    for net in ["PC1", "PC2", "PC3"] {
        let q = m2_of(&pb, net)?;
        to_track(&mut cell, &d, &mut t, net, Point::new(q.center().x, q.center().y), &format!("{net} dummies"));
    }
    let col = |i: usize| x_a + crate::template::M2_PITCH * (i as Coord + 1);
    for (net, c) in [("G0", 5), ("G1", 7), ("G2", 15), ("G3", 17)] {
        let q = pa[net].iter().find(|(l, _)| *l == Layer::Metal1).map(|(_, q)| *q).ok_or_else(|| anyhow::anyhow!("{name}: no Metal1 track of {net}"))?;
        let p = Point::new(col(c), q.center().y);
        d.via_stack(&mut cell, 1, 2, p, true, net, &format!("{net} gate"));
        to_track(&mut cell, &d, &mut t, net, p, &format!("{net} gate"));
    }
    // Capacitors over A and next to it, one pitch apart from left to right CQ1, CQ0, CQ2, CQ3: each
    // gate node's track runs from its inverter to its resistor's end and its plate, a few um.
    // One capacitor to the next: TM1.b between their top plates.
    let pitch = {
        let mut probe = Cell::new("probe", SITE_W, ROW_H, CORE_SITE);
        let (tm, _, _) = capacitor(&mut probe, r, 0, "G0", "PC3")?;
        up(tm.x1 + r.nm("TM1.b") - tm.x0, g)
    };
    let caps = [(x_a - pitch, "G1", "PC0"), (x_a, "G0", "PC3"), (x_a + pitch, "G2", "PC1"), (x_a + 2 * pitch, "G3", "PC2")];
    for (x0, bot, top) in caps {
        let (_, plate, isl) = capacitor(&mut cell, r, x0, bot, top)?;
        // bottom plate: Via3 / Via4 on the gate node's track (the track and the plate are their
        // Metal3 and Metal5), at the point of the plate nearest the middle of what the track joins
        // already (the gate track as short as it can be: beside a line it couples to it)
        let (s0, s1) = t.span[bot];
        let mc = r.nm("Mim.c");
        let xb = ((s0 + s1) / 2).clamp(plate.x0 + mc, plate.x1 - mc) / g * g;
        let p = Point::new(xb, t.y[bot]);
        via(&mut cell, &d, 3, p, &[4], true, bot, &format!("CQ {bot} plate"));
        via(&mut cell, &d, 4, p, &[], true, bot, &format!("CQ {bot} plate"));
        t.touch(bot, xb);
        // top plate: Via4 under the island, a Metal4 column to the line's track, Via3
        via(&mut cell, &d, 4, isl, &[4], false, top, &format!("CQ {top} island"));
        let y = t.y[top];
        let w4 = r.nm("M4.a");
        let (y0, y1) = (isl.y.min(y), isl.y.max(y));
        cell.rect(Layer::Metal4, Rect::new(isl.x - w4 / 2, y0 - w4 / 2, isl.x - w4 / 2 + w4, y1 + w4 / 2), Some(top), &format!("CQ {top} column"));
        via(&mut cell, &d, 3, Point::new(isl.x, y), &[4], false, top, &format!("CQ {top} column"));
        t.touch(top, isl.x);
    }
    // The four lines' tracks all span the same stretch of the row (the widest of their spans): the
    // two tanks are then the same drawing mirrored about the row's middle (PC0 <-> PC3, PC2 <->
    // PC1), so their lines carry the same wiring capacitance; a tank a few fF heavier than the
    // other holds the quadrature degrees off (reports/generator.md, S10).
    let lines: Vec<(Coord, Coord)> = ["PC0", "PC1", "PC2", "PC3"].iter().map(|n| t.span[n]).collect();
    let (lx0, lx1) = (lines.iter().map(|s| s.0).min().unwrap(), lines.iter().map(|s| s.1).max().unwrap());
    for n in ["PC0", "PC1", "PC2", "PC3"] {
        t.touch(n, lx0);
        t.touch(n, lx1);
    }
    // A VSS track in the middle of the row over the same stretch, between the two tanks' inner
    // lines PC2 and PC1: without it Magic's extraction gave 3.0 fF between them (their tracks 2.2 um
    // apart, the length of the row), a coupling of one pair of neighbouring phases only, against
    // 0.19 fF between the outer pair PC0 / PC3. Joined to the VSS rail by a Metal2 column in the
    // middle of each resistor stretch (no other Metal2 there).
    let ys = (ya + yb) / 2 / g * g;
    let shield = Rect::new(lx0 - end_of(r), ys - r.nm("M3.a") / 2, lx1 + end_of(r), ys - r.nm("M3.a") / 2 + r.nm("M3.a"));
    cell.rect(Layer::Metal3, shield, Some("VSS"), "VSS shield track");
    for xs in [x_c1 + w_c / 2, x_c2 + w_c / 2] {
        let x = xs / SITE_W * SITE_W;
        via(&mut cell, &d, 1, Point::new(x, 0), &[2], false, "VSS", "VSS shield");
        let w2 = r.nm("M2.a");
        cell.rect(Layer::Metal2, Rect::new(x - w2 / 2, -w2 / 2, x - w2 / 2 + w2, ys + w2 / 2), Some("VSS"), "VSS shield");
        via(&mut cell, &d, 2, Point::new(x, ys), &[2], false, "VSS", "VSS shield");
    }
    // The tracks, and the lines' pins on them.
    let w3 = r.nm("M3.a");
    let end = end_of(r);
    for (net, &(x0, x1)) in &t.span {
        let y = t.y[net];
        let q = Rect::new(x0 - end, y - w3 / 2, x1 + end, y - w3 / 2 + w3);
        cell.rect(Layer::Metal3, q, Some(net), &format!("{net} track"));
        if net.starts_with("PC") {
            cell.pin(net, Layer::Metal3, q, PinDir::Inout, PinUse::Signal);
        }
    }
    if width % SITE_W != 0 {
        bail!("{name}: width {width} nm is not a whole number of sites");
    }
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Library;

    /// The cell passes the tool's own checker, sits on the site grid in one row, and keeps what its
    /// quadrature needs of the wiring: each tank's lines side by side (tank A below, tank B above,
    /// never a line of one tank beside a line of the other), all four over the same stretch, the
    /// VSS track between the tanks.
    #[test]
    fn pcg_q4_hv_row_cell_and_its_tracks() {
        let r = Rules::from_kit().expect("kit rules");
        let c = build("pcg_q4_hv", &r).unwrap_or_else(|e| panic!("{e:#}"));
        assert_eq!(c.size.1, ROW_H);
        assert_eq!(c.size.0 % SITE_W, 0);
        let mut lib = Library::default();
        lib.add(c.clone());
        let v = crate::drc::check(&lib, &c, &r);
        assert!(v.is_empty(), "{}", v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join("\n"));
        let track = |n: &str| -> Rect {
            let p = c.pins.iter().find(|p| p.name == n).unwrap_or_else(|| panic!("no pin {n}"));
            assert_eq!(p.shapes.len(), 1, "{n}: one Metal3 track");
            assert_eq!(p.shapes[0].0, Layer::Metal3, "{n} on Metal3");
            p.shapes[0].1
        };
        let t: Vec<Rect> = ["PC0", "PC1", "PC2", "PC3"].iter().map(|n| track(n)).collect();
        assert!(t.iter().all(|q| q.x0 == t[0].x0 && q.x1 == t[0].x1), "the four lines span the same stretch: {t:?}");
        let (a_hi, b_lo) = (t[0].y1.max(t[2].y1), t[1].y0.min(t[3].y0));
        assert!(a_hi < b_lo, "tank A (PC0, PC2) below tank B (PC1, PC3): {t:?}");
        let shield = c.shapes.iter().filter(|s| s.layer == Layer::Metal3 && s.net.as_deref() == Some("VSS")).map(|s| s.geom.bbox()).next().expect("a VSS Metal3 track");
        assert!(a_hi < shield.y0 && shield.y1 < b_lo && shield.x0 <= t[0].x0 && shield.x1 >= t[0].x1, "VSS track between the tanks: {shield:?}");
    }
}
