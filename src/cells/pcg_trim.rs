//! pcg_q4_trim: the trim of one LC tank of pcg_q4_hv (cdl/pcg_q4_trim.cdl, issue 22) as one
//! single-height cell in the kit's CoreSite rows (0.48 x 3.78 um), VSS below, VDD above, its own
//! ties throughout: a 6-bit bank of switched cap_cmim on the tank's two lines P and N.
//!
//! Bit i is CPi (P -> spi) and CNi (N -> sni), each a cap_cmim 2.30 um across the row (as
//! pcg_q4_hv's CQ; the CDL's l) and the CDL's w along it, and the nMOS switches MSPi / MSNi from spi / sni to VSS,
//! gate Ti. Left to right the capacitors CP0 CN0 CP1 CN1 ... CP5 CN5 (pcg_q4::cap_cmim: MIM over a
//! Metal5 bottom plate, Vmim to a TopMetal1 top plate reaching a Metal5 island through TopVia1),
//! TM1.b between one top plate and the next; the kit's LVS names the top plate (TopMetal1) the
//! first terminal, so P and N are the top plates and spi / sni the bottom plates.
//!
//! Under each capacitor, in the row (cmos.rs, one spec for the whole width), its switch: node
//! columns alternate VSS and the drain, the fingers' gates Ti; the drain nearest the plate's middle
//! rises on Metal2 to a Via2 / Via3 / Via4 stack under the plate (the middle of the row), the
//! drains of a multi-finger switch are joined by the generator's Metal1 track. Both switches of a
//! bit share one Metal1 gate track Ti; its pin is a Metal2 stub on a Via1 over a VSS node column of
//! MSPi (no other Metal2 in that column).
//!
//! Wiring above the row: P's Metal3 track below the middle, N's above it, both over the same
//! stretch (the two lines see the same wiring); each top plate reaches its line by a Metal4 column
//! from its island down (P) or up (N) and a Via3. P and N are the cell's Metal3 pins, T0..T5 Metal2,
//! VDD / VSS the Metal1 rails.
//!
//! The row's NMOS holds at most 1.0 um under the standard NWell edge (NW.d), so the switches wider
//! than that are drawn as fingers: bit 3 two of 0.60 um, bits 4 and 5 three and six of 0.80 um
//! (the CDL's MSxx lines say so; the total W per bit is the schematic's).

use super::{cmos, pcg_q4};
use crate::geom::{Coord, Point, Rect};
use crate::layout::{Cell, Draw, PinDir, PinUse};
use crate::tech::{Layer, Purpose, Rules};
use crate::template::{M2_PITCH, M3_PITCH, ROW_H, SITE_W};
use anyhow::{Result, anyhow, bail};

/// Per bit: the MIM's length along the row (the CDL's w, nm; its l is the 2.30 um across), the switch's finger width (nm) and
/// fingers per switch.
pub const BITS: [(Coord, Coord, usize); 6] =
    [(1_365, 300, 1), (2_780, 300, 1), (5_615, 600, 1), (11_280, 600, 2), (22_610, 800, 3), (45_275, 800, 6)];

const T: [&str; 6] = ["T0", "T1", "T2", "T3", "T4", "T5"];
const SP: [&str; 6] = ["sp0", "sp1", "sp2", "sp3", "sp4", "sp5"];
const SN: [&str; 6] = ["sn0", "sn1", "sn2", "sn3", "sn4", "sn5"];

fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

/// Column of a node or gate index of the cmos generator (x = 0.48 (i + 1)).
fn col_x(i: usize) -> Coord {
    M2_PITCH * (i as Coord + 1)
}

/// One switch: `f` fingers, node columns alternating VSS and the drain `d` (from VSS, or from the
/// drain when `drain_first`), gates `t`; returns the column tokens and the index of the drain node
/// nearest the group's middle.
fn group(f: usize, d: &str, t: &str, w: Coord, drain_first: bool) -> (Vec<String>, usize) {
    let mut out = vec![];
    let mut drains = vec![];
    for k in 0..=f {
        let drain = (k % 2 == 1) != drain_first;
        if drain {
            drains.push(out.len());
        }
        out.push(format!("{}/-", if drain { d } else { "VSS" }));
        if k < f {
            out.push(format!("{t}/-@{w},{w}"));
        }
    }
    let mid = out.len() / 2;
    let anchor = *drains.iter().min_by_key(|&&i| (i as i64 - mid as i64).abs()).unwrap();
    (out, anchor)
}

pub fn build(name: &str, r: &Rules) -> Result<Cell> {
    let d = Draw::new(r);
    let g = r.grid();
    let yc = (ROW_H / 2).div_euclid(g) * g;
    let (tm1_half, m5_half) = ((r.nm("TM1.b") + 1) / 2, (r.nm("M5.b") + 1) / 2);

    // ---- the capacitors along the row: (x0 of the plate, length, top net, bottom net, bit).
    // A probe of each tells where its top plate starts and ends relative to x0.
    let probe = |len: Coord| -> Result<(Rect, Rect, Point)> {
        let mut p = Cell::new("probe", SITE_W, ROW_H, "probe");
        pcg_q4::cap_cmim(&mut p, r, 0, len, "b", "t")
    };
    let mut caps: Vec<(Coord, Coord, &'static str, &'static str, usize)> = vec![];
    let mut right = 0; // the last top plate's right edge and its island's
    let mut isl_right = 0;
    for (i, &(len, _, _)) in BITS.iter().enumerate() {
        for (top, bottom) in [("P", SP[i]), ("N", SN[i])] {
            let (tm, _, _) = probe(len)?;
            let x0 = if caps.is_empty() {
                up((tm1_half - tm.x0).max(m5_half), g)
            } else {
                up((right + r.nm("TM1.b") - tm.x0).max(isl_right + r.nm("M5.b")), g)
            };
            let (tm, _, isl) = probe(len)?;
            right = x0 + tm.x1;
            let isl_w = r.nm("TV1.a") + 2 * r.nm("TV1.c");
            isl_right = x0 + isl.x + isl_w / 2 + isl_w % 2;
            caps.push((x0, len, top, bottom, i));
        }
    }
    // The width: the last top plate TM1.b / 2 inside, a whole number of column pairs (the cmos
    // generator's columns are node, gate, ..., node).
    let width = up((right + tm1_half).max(isl_right + m5_half), 2 * SITE_W);
    let nc = (width / M2_PITCH - 1) as usize;

    // ---- the switches under their capacitors: each drain stack under its plate's middle.
    let mut cols: Vec<String> = vec!["-".into(); nc];
    let mut used: Vec<(usize, usize)> = vec![];
    let mut anchors: Vec<(usize, &'static str)> = vec![]; // (drain column, net)
    let mut t_pin_col: [usize; 6] = [0; 6];
    for &(x0, len, top, bottom, i) in &caps {
        let (_, _, f) = BITS[i];
        let w = BITS[i].1;
        // P's switch of one finger starts at its drain (its VSS node towards N's switch: the gate
        // track Ti passes over it, the pin's column); N's ends at its drain.
        let drain_first = top == "P" && f == 1;
        let (toks, a) = group(f, bottom, T[i], w, drain_first);
        let plate_mid = x0 + r.nm("Mim.c") + len / 2;
        // the node column (even index) nearest the plate's middle
        let ac = 2 * (plate_mid - M2_PITCH).div_euclid(2 * M2_PITCH).max(0) as usize;
        let ac = if (col_x(ac + 2) - plate_mid).abs() < (col_x(ac) - plate_mid).abs() { ac + 2 } else { ac };
        if ac < a || ac - a + toks.len() > nc {
            bail!("{name}: the switch of {bottom} does not fit the row under its capacitor");
        }
        let s = ac - a;
        let e = s + toks.len() - 1;
        if let Some(o) = used.iter().find(|(s0, e0)| s < e0 + 2 && *s0 < e + 2) {
            bail!("{name}: the switch of {bottom} (columns {s}..{e}) meets another one (columns {}..{})", o.0, o.1);
        }
        used.push((s, e));
        for (k, t) in toks.iter().enumerate() {
            cols[s + k] = t.clone();
        }
        anchors.push((ac, bottom));
        if top == "P" {
            // the rightmost VSS node of MSPi
            t_pin_col[i] = (s..=e).rev().find(|&k| cols[k] == "VSS/-").ok_or_else(|| anyhow!("{name}: no VSS node in {bottom}'s switch"))?;
        }
        let mim = (x0 + r.nm("Mim.c"), x0 + r.nm("Mim.c") + len);
        let ax = col_x(ac);
        if ax - r.nm("M3.a") / 2 < mim.0 || ax + r.nm("M3.a") / 2 > mim.1 {
            bail!("{name}: the drain column of {bottom} is not under its MIM");
        }
    }
    let pins: Vec<(&'static str, PinDir, PinUse)> = (0..6)
        .flat_map(|i| [(SP[i], PinDir::Output, PinUse::Signal), (SN[i], PinDir::Output, PinUse::Signal), (T[i], PinDir::Input, PinUse::Signal)])
        .collect();
    let spec = cmos::Spec { cols: cols.join(" "), wn: 300, wp: 300, l: 130, pins, hv: false };
    let mut cell = cmos::build(name, r, &spec)?;
    if cell.size.0 != width {
        bail!("{name}: the row is {} nm wide, the capacitors need {width} nm", cell.size.0);
    }
    // The generator's pins (drains, gate tracks, rails) are re-made below: its pin shapes and
    // labels go.
    let sub_pins = std::mem::take(&mut cell.pins);
    cell.shapes.retain(|s| s.purpose != Purpose::Pin);
    cell.labels.clear();
    let shapes_of = |net: &str, layer: Layer| -> Vec<Rect> {
        sub_pins.iter().filter(|p| p.name == net).flat_map(|p| p.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, q)| *q)).collect()
    };

    // ---- each drain stack: Metal2 from the drain's strap to the middle of the row, Via2..Via4
    // up to the bottom plate.
    let w2 = r.nm("M2.a");
    for &(ac, net) in &anchors {
        let ax = col_x(ac);
        let m2: Vec<Rect> = shapes_of(net, Layer::Metal2).into_iter().filter(|q| q.x0 <= ax && ax <= q.x1).collect();
        if m2.is_empty() {
            bail!("{name}: no Metal2 on the drain of {net} at x = {ax}");
        }
        let (y0, y1) = (m2.iter().map(|q| q.y0).min().unwrap(), m2.iter().map(|q| q.y1).max().unwrap());
        let (a, b) = (y0.min(yc - w2 / 2), y1.max(yc + w2 / 2));
        cell.rect(Layer::Metal2, Rect::new(ax - w2 / 2, a, ax - w2 / 2 + w2, b), Some(net), &format!("{net} riser"));
        d.via_stack(&mut cell, 2, 5, Point::new(ax, yc), true, net, &format!("{net} plate"));
    }

    // ---- the capacitors, their islands to the lines' tracks.
    let p3 = M3_PITCH.max(up(r.nm("M3.a") + r.nm("M3.b"), 2 * g));
    let track_y = |top: &str| if top == "P" { yc - 2 * p3 } else { yc + 2 * p3 };
    let mut span: (Coord, Coord) = (Coord::MAX, Coord::MIN);
    let w4 = r.nm("M4.a");
    for &(x0, len, top, bottom, _) in &caps {
        let (_, _, isl) = pcg_q4::cap_cmim(&mut cell, r, x0, len, bottom, top)?;
        pcg_q4::via(&mut cell, &d, 4, isl, &[4], false, top, &format!("C {top}-{bottom} island"));
        let y = track_y(top);
        let (y0, y1) = (isl.y.min(y), isl.y.max(y));
        cell.rect(Layer::Metal4, Rect::new(isl.x - w4 / 2, y0 - w4 / 2, isl.x - w4 / 2 + w4, y1 + w4 / 2), Some(top), &format!("C {top}-{bottom} column"));
        pcg_q4::via(&mut cell, &d, 3, Point::new(isl.x, y), &[4], false, top, &format!("C {top}-{bottom} column"));
        span = (span.0.min(isl.x), span.1.max(isl.x));
    }
    let end = pcg_q4::end_of(r);
    let w3 = r.nm("M3.a");
    let mut lines = vec![];
    for net in ["P", "N"] {
        let y = track_y(net);
        let q = Rect::new(span.0 - end, y - w3 / 2, span.1 + end, y - w3 / 2 + w3);
        if q.x0 < (r.nm("M3.b") + 1) / 2 || q.x1 > width - (r.nm("M3.b") + 1) / 2 {
            bail!("{name}: the Metal3 track of {net} does not keep M3.b / 2 inside the cell");
        }
        cell.rect(Layer::Metal3, q, Some(net), &format!("{net} track"));
        lines.push((net, q));
    }

    // ---- the gate pins: Via1 on the track Ti over a VSS node column, a Metal2 stub.
    let mut t_pins = vec![];
    for i in 0..6 {
        let tr = shapes_of(T[i], Layer::Metal1);
        let x = col_x(t_pin_col[i]);
        let tr = tr.iter().find(|q| q.x0 < x && x < q.x1).ok_or_else(|| anyhow!("{name}: the track of {} does not pass its pin column", T[i]))?;
        let y = tr.center().y;
        d.cut(&mut cell, Layer::Via1, Point::new(x, y), T[i], &format!("{} pin", T[i]));
        let half = up((r.nm2("M2.d") / w2 as i128) as Coord, 2 * g).max(2 * M2_PITCH) / 2;
        let q = Rect::new(x - w2 / 2, y - half, x - w2 / 2 + w2, y + half);
        cell.rect(Layer::Metal2, q, Some(T[i]), &format!("{} pin", T[i]));
        t_pins.push((T[i], q));
    }

    // ---- pins in the CDL's order.
    for (net, q) in lines {
        cell.pin(net, Layer::Metal3, q, PinDir::Inout, PinUse::Signal);
    }
    for (net, q) in t_pins {
        cell.pin(net, Layer::Metal2, q, PinDir::Input, PinUse::Signal);
    }
    for net in ["VDD", "VSS"] {
        for p in sub_pins.iter().filter(|p| p.name == net) {
            for (l, q) in &p.shapes {
                cell.pin(net, *l, *q, p.dir, p.use_);
            }
        }
    }
    if width % SITE_W != 0 {
        bail!("{name}: width {width} nm is not a whole number of sites");
    }
    Ok(cell)
}

/// The drawn MIMs against the CDL's cap_cmim lines: for each capacitor (top net, bottom net) the
/// drawn MIM's sides must be the CDL's w and l (in either orientation: the kit's LVS compares area
/// and perimeter). Returns the differences, one line each.
pub fn mims_vs_cdl(cell: &Cell, cdl: &str) -> Vec<String> {
    let um = |v: &str| -> Option<Coord> {
        let v = v.trim_end_matches(['u', 'U']);
        v.parse::<f64>().ok().map(|x| (x * 1000.0).round() as Coord)
    };
    let mut want: Vec<(String, String, Coord, Coord)> = vec![];
    for l in cdl.lines().filter(|l| l.to_lowercase().contains("cap_cmim") && !l.starts_with('*')) {
        let f: Vec<&str> = l.split_whitespace().collect();
        let par = |k: &str| f.iter().find_map(|x| x.strip_prefix(k)).and_then(um);
        if let (Some(w), Some(len)) = (par("w="), par("l=")) {
            want.push((f[1].to_string(), f[2].to_string(), w.min(len), w.max(len)));
        }
    }
    let mut got: Vec<(String, String, Coord, Coord)> = vec![];
    for s in cell.shapes.iter().filter(|s| s.layer == Layer::MIM) {
        let q = s.geom.bbox();
        let tag = s.tag.as_deref().unwrap_or("");
        let Some((top, bottom)) = tag.strip_prefix("CQ ").and_then(|t| t.split_once('-')) else {
            continue;
        };
        got.push((top.to_string(), bottom.to_string(), q.width().min(q.height()), q.width().max(q.height())));
    }
    want.sort();
    got.sort();
    let mut out = vec![];
    for w in &want {
        if !got.contains(w) {
            out.push(format!("CDL {} {} {} x {} nm not drawn", w.0, w.1, w.2, w.3));
        }
    }
    for g in &got {
        if !want.contains(g) {
            out.push(format!("drawn {} {} {} x {} nm not in the CDL", g.0, g.1, g.2, g.3));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Library;

    /// The cell passes the tool's own checker, sits on the site grid in one row, has its pins where
    /// the brief puts them (P and N Metal3 tracks over one stretch, P below N; T0..T5 Metal2; the
    /// rails), and every drawn MIM is its CDL line's w x l. Planted: one MIM 5 nm short is told
    /// apart, and so is a Metal2 stub planted next to a gate pin (own checker).
    #[test]
    fn pcg_q4_trim_row_cell_pins_and_mims() {
        let r = Rules::from_kit().expect("kit rules");
        let c = build("pcg_q4_trim", &r).unwrap_or_else(|e| panic!("{e:#}"));
        assert_eq!(c.size.1, ROW_H);
        assert_eq!(c.size.0 % SITE_W, 0);
        let mut lib = Library::default();
        lib.add(c.clone());
        let v = crate::drc::check(&lib, &c, &r);
        assert!(v.is_empty(), "{}", v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join("\n"));
        let pin = |n: &str| -> (Layer, Rect) {
            let p = c.pins.iter().find(|p| p.name == n).unwrap_or_else(|| panic!("no pin {n}"));
            assert_eq!(p.shapes.len(), 1, "{n}: one shape");
            p.shapes[0]
        };
        let (lp, p) = pin("P");
        let (ln, n) = pin("N");
        assert!(lp == Layer::Metal3 && ln == Layer::Metal3, "P and N on Metal3");
        assert!(p.x0 == n.x0 && p.x1 == n.x1 && p.y1 < n.y0, "P below N over one stretch: {p:?} {n:?}");
        for t in T {
            assert_eq!(pin(t).0, Layer::Metal2, "{t} on Metal2");
        }
        for rail in ["VDD", "VSS"] {
            assert!(c.pins.iter().any(|p| p.name == rail), "no rail {rail}");
        }
        let cdl = include_str!("../../cdl/pcg_q4_trim.cdl");
        let m = mims_vs_cdl(&c, cdl);
        assert!(m.is_empty(), "{m:?}");
        assert_eq!(c.shapes.iter().filter(|s| s.layer == Layer::MIM).count(), 12);

        // Planted: CP3's MIM 5 nm short along the row.
        let mut bad = c.clone();
        let s = bad.shapes.iter_mut().find(|s| s.layer == Layer::MIM && s.tag.as_deref() == Some("CQ P-sp3")).expect("CP3's MIM");
        let q = s.geom.bbox();
        s.geom = crate::layout::Geometry::Rect(Rect::new(q.x0, q.y0, q.x1 - 5, q.y1));
        let m = mims_vs_cdl(&bad, cdl);
        assert!(m.iter().any(|l| l.contains("P sp3")), "a short MIM not told apart: {m:?}");
        // Planted: a Metal2 stub of another net 0.10 um beside T0's pin (M2.b is 0.21 um).
        let mut bad = c.clone();
        let (_, t0) = pin("T0");
        bad.rect(Layer::Metal2, Rect::new(t0.x1 + 100, t0.y0, t0.x1 + 300, t0.y1), Some("X"), "planted");
        let mut lib = Library::default();
        lib.add(bad.clone());
        assert!(!crate::drc::check(&lib, &bad, &r).is_empty(), "own checker missed a Metal2 spacing fault");
    }
}
