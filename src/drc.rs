//! The tool's own rule checker: a fast first pass on every generated cell, with the kit's rule
//! names. It covers the rules a cell generator can break (width, space, enclosure, extension,
//! minimum area, grid, cut sizes and endcaps). It is not sign-off: the kit's run_drc.py is the judge.
//!
//! Method: each layer is merged into a Region; boundary edges carry their outward direction.
//! Space is measured between opposite-facing parallel edges, Euclidean at corners (as KLayout's
//! default metric does); enclosure and extension sweep each inner edge outward and ask whether
//! the outer layer covers the swept strip (the projection metric the kit's deck uses).

use crate::geom::{Coord, Dir, Edge, Rect, Region};
use crate::layout::{Cell, Library};
use crate::tech::{Layer, Rules};
use std::fmt;

#[derive(Clone, Debug)]
pub struct Violation {
    pub rule: String,
    pub at: Rect,
    pub what: String,
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{}: {} at ({:.3}, {:.3})-({:.3}, {:.3}) um",
            self.rule,
            self.what,
            self.at.x0 as f64 / 1000.0,
            self.at.y0 as f64 / 1000.0,
            self.at.x1 as f64 / 1000.0,
            self.at.y1 as f64 / 1000.0
        )
    }
}

/// The flattened layers of a cell and the regions derived from them.
pub struct Layers {
    pub activ: Region,
    pub poly: Region,
    pub cont: Region,
    pub psd: Region,
    pub nwell: Region,
    pub m1: Region,
    pub v1: Region,
    pub m2: Region,
    pub v2: Region,
    pub m3: Region,
}

impl Layers {
    pub fn of(lib: &Library, top: &Cell) -> Layers {
        let l = |x| lib.flat_layer(top, x);
        Layers {
            activ: l(Layer::Activ),
            poly: l(Layer::GatPoly),
            cont: l(Layer::Cont),
            psd: l(Layer::PSD),
            nwell: l(Layer::NWell),
            m1: l(Layer::Metal1),
            v1: l(Layer::Via1),
            m2: l(Layer::Metal2),
            v2: l(Layer::Via2),
            m3: l(Layer::Metal3),
        }
    }
}

fn opposite(a: Dir, b: Dir) -> bool {
    matches!((a, b), (Dir::Right, Dir::Left) | (Dir::Left, Dir::Right) | (Dir::Up, Dir::Down) | (Dir::Down, Dir::Up))
}

/// For two parallel edges: (gap across, overlap along (negative if apart), the gap rectangle).
fn facing(e1: &Edge, e2: &Edge) -> Option<(Coord, Coord, Rect)> {
    if e1.is_vertical() != e2.is_vertical() {
        return None;
    }
    // Work in (across, along) coordinates.
    let (p1, q1, a1) = if e1.is_vertical() {
        (e1.a.y.min(e1.b.y), e1.a.y.max(e1.b.y), e1.a.x)
    } else {
        (e1.a.x.min(e1.b.x), e1.a.x.max(e1.b.x), e1.a.y)
    };
    let (p2, q2, a2) = if e2.is_vertical() {
        (e2.a.y.min(e2.b.y), e2.a.y.max(e2.b.y), e2.a.x)
    } else {
        (e2.a.x.min(e2.b.x), e2.a.x.max(e2.b.x), e2.a.y)
    };
    let along = q1.min(q2) - p1.max(p2);
    let (lo, hi) = (a1.min(a2), a1.max(a2));
    let (s, t) = (p1.max(p2).min(q1.min(q2)), q1.min(q2).max(p1.max(p2)));
    let r = if e1.is_vertical() { Rect::new(lo, s, hi, t) } else { Rect::new(s, lo, t, hi) };
    Some((hi - lo, along, r))
}

/// Does edge e1 (outward) point toward the line of e2?
fn points_toward(e1: &Edge, e2: &Edge) -> bool {
    match e1.outward {
        Dir::Right => e2.a.x > e1.a.x,
        Dir::Left => e2.a.x < e1.a.x,
        Dir::Up => e2.a.y > e1.a.y,
        Dir::Down => e2.a.y < e1.a.y,
    }
}

fn dist_lt(gap: Coord, along: Coord, d: Coord) -> bool {
    if along > 0 {
        gap < d
    } else {
        // Corner to corner (Euclidean); touching corners (0, 0) are not a space error.
        let sep = -along;
        (gap > 0 || sep > 0) && gap * gap + sep * sep < d * d
    }
}

/// Space between the outside-facing edges of `a` and `b` (the same region for a one-layer check).
fn space(rule: &str, a: &Region, b: &Region, d: Coord, same: bool, out: &mut Vec<Violation>) {
    let ea = a.edges();
    let eb = if same { ea.clone() } else { b.edges() };
    for (i, e1) in ea.iter().enumerate() {
        for (j, e2) in eb.iter().enumerate() {
            if same && j <= i {
                continue;
            }
            if !opposite(e1.outward, e2.outward) || !points_toward(e1, e2) || !points_toward(e2, e1) {
                continue;
            }
            let Some((gap, along, r)) = facing(e1, e2) else { continue };
            if gap == 0 && along > 0 {
                continue; // abutting, not a gap
            }
            if !dist_lt(gap, along, d) {
                continue;
            }
            // Something of either layer between the edges means these two are not neighbours.
            if along > 0 && (a.overlaps_rect(&r) || b.overlaps_rect(&r)) {
                continue;
            }
            out.push(Violation {
                rule: rule.into(),
                at: r,
                what: format!("space {} nm < {} nm", if along > 0 { gap } else { ((gap * gap + along * along) as f64).sqrt() as Coord }, d),
            });
        }
    }
}

/// Wide-line space (M1.e, Mn.e): where a shape wider than `w` runs parallel to a neighbour for
/// more than `run`, the space must be at least `d`.
fn wide_space(rule: &str, a: &Region, w: Coord, run: Coord, d: Coord, out: &mut Vec<Violation>) {
    let e = a.edges();
    // Is the shape behind edge e wider than w along the stretch [lo, hi]?
    let wide_behind = |e: &Edge, lo: Coord, hi: Coord| {
        let strip = match e.outward {
            Dir::Right => Rect::new(e.a.x - w - 1, lo, e.a.x, hi),
            Dir::Left => Rect::new(e.a.x, lo, e.a.x + w + 1, hi),
            Dir::Up => Rect::new(lo, e.a.y - w - 1, hi, e.a.y),
            Dir::Down => Rect::new(lo, e.a.y, hi, e.a.y + w + 1),
        };
        a.covers_rect(&strip)
    };
    for (i, e1) in e.iter().enumerate() {
        for e2 in e.iter().skip(i + 1) {
            if !opposite(e1.outward, e2.outward) || !points_toward(e1, e2) || !points_toward(e2, e1) {
                continue;
            }
            let Some((gap, along, r)) = facing(e1, e2) else { continue };
            if along <= run || gap >= d || gap == 0 || a.overlaps_rect(&r) {
                continue;
            }
            let (lo, hi) = if e1.is_vertical() { (r.y0, r.y1) } else { (r.x0, r.x1) };
            if wide_behind(e1, lo, hi) || wide_behind(e2, lo, hi) {
                out.push(Violation { rule: rule.into(), at: r, what: format!("space {gap} nm < {d} nm beside a line wider than {w} nm") });
            }
        }
    }
}

/// Width: inside-facing edge pairs of one region closer than d with the region between them.
fn width(rule: &str, a: &Region, d: Coord, out: &mut Vec<Violation>) {
    let e = a.edges();
    for (i, e1) in e.iter().enumerate() {
        for e2 in e.iter().skip(i + 1) {
            if !opposite(e1.outward, e2.outward) || points_toward(e1, e2) || points_toward(e2, e1) {
                continue;
            }
            let Some((gap, along, r)) = facing(e1, e2) else { continue };
            if along > 0 && gap < d && a.covers_rect(&r) {
                out.push(Violation { rule: rule.into(), at: r, what: format!("width {gap} nm < {d} nm") });
            }
        }
    }
}

/// The strip swept outward from an edge by d.
fn sweep(e: &Edge, d: Coord) -> Rect {
    let (x0, y0, x1, y1) = (e.a.x.min(e.b.x), e.a.y.min(e.b.y), e.a.x.max(e.b.x), e.a.y.max(e.b.y));
    match e.outward {
        Dir::Right => Rect::new(x0, y0, x0 + d, y1),
        Dir::Left => Rect::new(x0 - d, y0, x0, y1),
        Dir::Up => Rect::new(x0, y0, x1, y0 + d),
        Dir::Down => Rect::new(x0, y0 - d, x1, y0),
    }
}

/// `outer` encloses every edge of `inner` by at least d.
fn enclosure(rule: &str, inner: &Region, outer: &Region, d: Coord, out: &mut Vec<Violation>) {
    for comp in inner.components() {
        if !outer.covers_rect(&comp.bbox().unwrap()) && comp.not(outer).area() > 0 {
            out.push(Violation { rule: rule.into(), at: comp.bbox().unwrap(), what: "not inside the enclosing layer".into() });
            continue;
        }
        for e in comp.edges() {
            if d > 0 && !outer.covers_rect(&sweep(&e, d)) {
                out.push(Violation { rule: rule.into(), at: sweep(&e, d), what: format!("enclosure < {d} nm") });
            }
        }
    }
}

/// Endcap enclosure of cuts: a side with less than `e` is allowed on one side or on two opposite
/// sides only (the kit's "one_side_allowed, two_opposite_sides_allowed").
fn endcap(rule: &str, cuts: &Region, metal: &Region, e: Coord, out: &mut Vec<Violation>) {
    for c in cuts.components() {
        let r = c.bbox().unwrap();
        let short = |rr: Rect| !metal.covers_rect(&rr);
        let l = short(Rect::new(r.x0 - e, r.y0, r.x0, r.y1));
        let rt = short(Rect::new(r.x1, r.y0, r.x1 + e, r.y1));
        let b = short(Rect::new(r.x0, r.y0 - e, r.x1, r.y0));
        let t = short(Rect::new(r.x0, r.y1, r.x1, r.y1 + e));
        let n = [l, rt, b, t].iter().filter(|&&x| x).count();
        let ok = n <= 1 || (n == 2 && ((l && rt) || (b && t)));
        if !ok {
            out.push(Violation { rule: rule.into(), at: r, what: format!("endcap enclosure < {e} nm on {n} sides") });
        }
    }
}

fn min_area(rule: &str, a: &Region, min: i128, out: &mut Vec<Violation>) {
    for c in a.components() {
        let ar = c.area();
        if ar < min {
            out.push(Violation { rule: rule.into(), at: c.bbox().unwrap(), what: format!("area {ar} nm2 < {min} nm2") });
        }
    }
}

fn exact_squares(rule: &str, a: &Region, size: Coord, out: &mut Vec<Violation>) {
    for c in a.components() {
        let r = c.bbox().unwrap();
        if c.area() != r.area() || r.width() != size || r.height() != size {
            out.push(Violation { rule: rule.into(), at: r, what: format!("cut is not a {size} nm square") });
        }
    }
}

/// Gat.c (poly end cap beyond Activ) and Act.c (Activ beyond the gate on the source/drain side).
fn gate_extensions(l: &Layers, r: &Rules, out: &mut Vec<Violation>) {
    let gates = l.poly.and(&l.activ);
    let endcap = r.nm("Gat.c");
    let sd = r.nm("Act.c");
    for g in gates.components() {
        for e in g.edges() {
            let probe = sweep(&e, 1);
            if l.activ.covers_rect(&probe) {
                if !l.activ.covers_rect(&sweep(&e, sd)) {
                    out.push(Violation { rule: "Act.c".into(), at: sweep(&e, sd), what: format!("Activ extension beyond gate < {sd} nm") });
                }
            } else if !l.poly.covers_rect(&sweep(&e, endcap)) {
                out.push(Violation { rule: "Gat.c".into(), at: sweep(&e, endcap), what: format!("GatPoly end cap < {endcap} nm") });
            }
        }
    }
}

/// Every vertex of every shape on the manufacturing grid.
fn grid(lib: &Library, top: &Cell, g: Coord, out: &mut Vec<Violation>) {
    for s in lib.flat_shapes(top) {
        let bb = s.geom.bbox();
        let pts: Vec<_> = match &s.geom {
            crate::layout::Geometry::Rect(r) => r.corners().to_vec(),
            crate::layout::Geometry::Polygon(p) => p.pts.clone(),
        };
        if pts.iter().any(|p| p.x.rem_euclid(g) != 0 || p.y.rem_euclid(g) != 0) {
            out.push(Violation {
                rule: "OffGrid".into(),
                at: bb,
                what: format!("{} shape {} off the {g} nm grid", s.layer.name(), s.tag.unwrap_or_default()),
            });
        }
    }
}

/// Run every check on `top` (flattened through `lib`).
pub fn check(lib: &Library, top: &Cell, r: &Rules) -> Vec<Violation> {
    let l = Layers::of(lib, top);
    let mut v = vec![];
    let o = &mut v;
    grid(lib, top, r.grid(), o);

    width("Act.a", &l.activ, r.nm("Act.a"), o);
    width("Gat.a", &l.poly, r.nm("Gat.a"), o);
    width("M1.a", &l.m1, r.nm("M1.a"), o);
    width("M2.a", &l.m2, r.nm("M2.a"), o);
    width("M3.a", &l.m3, r.nm("M3.a"), o);
    width("NW.a", &l.nwell, r.nm("NW.a"), o);
    width("pSD.a", &l.psd, r.nm("pSD.a"), o);
    exact_squares("Cnt.a", &l.cont, r.nm("Cnt.a"), o);
    exact_squares("V1.a", &l.v1, r.nm("V1.a"), o);
    exact_squares("V2.a", &l.v2, r.nm("V2.a"), o);

    space("Act.b", &l.activ, &l.activ, r.nm("Act.b"), true, o);
    space("Gat.b", &l.poly, &l.poly, r.nm("Gat.b"), true, o);
    space("Cnt.b", &l.cont, &l.cont, r.nm("Cnt.b"), true, o);
    space("M1.b", &l.m1, &l.m1, r.nm("M1.b"), true, o);
    space("M2.b", &l.m2, &l.m2, r.nm("M2.b"), true, o);
    space("M3.b", &l.m3, &l.m3, r.nm("M3.b"), true, o);
    wide_space("M1.e", &l.m1, r.nm("M1.e_w"), r.nm("M1.e_cr"), r.nm("M1.e"), o);
    wide_space("M2.e", &l.m2, r.nm("M2.e_w"), r.nm("M2.e_cr"), r.nm("M2.e"), o);
    wide_space("M3.e", &l.m3, r.nm("M3.e_w"), r.nm("M3.e_cr"), r.nm("M3.e"), o);
    space("V1.b", &l.v1, &l.v1, r.nm("V1.b"), true, o);
    space("V2.b", &l.v2, &l.v2, r.nm("V2.b"), true, o);
    space("NW.b", &l.nwell, &l.nwell, r.nm("NW.b"), true, o);
    space("pSD.b", &l.psd, &l.psd, r.nm("pSD.b"), true, o);

    // Two-layer spacings.
    let gates = l.poly.and(&l.activ);
    let poly_off_act = l.poly.not(&l.activ);
    space("Gat.d", &poly_off_act, &l.activ, r.nm("Gat.d"), false, o);
    let cont_on_act = l.cont.and(&l.activ);
    let cont_on_poly = l.cont.and(&l.poly).not(&l.activ);
    space("Cnt.e", &cont_on_poly, &l.activ, r.nm("Cnt.e"), false, o);
    space("Cnt.f", &cont_on_act, &l.poly, r.nm("Cnt.f"), false, o);
    let nact = l.activ.not(&l.psd);
    let pact = l.activ.and(&l.psd);
    let nact_pwell = nact.not(&l.nwell);
    space("pSD.d", &l.psd, &nact_pwell, r.nm("pSD.d"), false, o);
    space("NW.d", &l.nwell, &nact_pwell, r.nm("NW.d"), false, o);
    let pact_pwell = pact.not(&l.nwell);
    let ngates = gates.not(&l.psd);
    space("pSD.j", &l.psd, &ngates, r.nm("pSD.j"), false, o);
    space("NW.f", &l.nwell, &pact_pwell, r.nm("NW.f"), false, o);
    // Single-height CMOS cells put the PMOS implant close to the NWell tie under the VDD rail.
    let nact_nwell_all = nact.and(&l.nwell);
    space("pSD.d1", &l.psd, &nact_nwell_all, r.nm("pSD.d1"), false, o);
    space("Cnt.g1", &l.psd, &l.cont.and(&nact), r.nm("Cnt.g1"), false, o);
    enclosure("Cnt.g2", &l.cont.and(&pact), &l.psd, r.nm("Cnt.g2"), o);

    // Contacts: inside Activ or GatPoly, never on a gate, always under Metal1.
    for c in l.cont.components() {
        let bb = c.bbox().unwrap();
        if !l.activ.covers_rect(&bb) && !l.poly.covers_rect(&bb) {
            o.push(Violation { rule: "Cnt.g".into(), at: bb, what: "Cont not within Activ or GatPoly".into() });
        }
        if gates.overlaps_rect(&bb) {
            o.push(Violation { rule: "Cnt.j".into(), at: bb, what: "Cont on GatPoly over Activ".into() });
        }
    }
    enclosure("Cnt.c", &cont_on_act, &l.activ, r.nm("Cnt.c"), o);
    enclosure("Cnt.d", &cont_on_poly, &l.poly, r.nm("Cnt.d"), o);
    enclosure("M1.c", &l.cont, &l.m1, 0, o);
    endcap("M1.c1", &l.cont, &l.m1, r.nm("M1.c1"), o);
    enclosure("V1.c", &l.v1, &l.m1, r.nm("V1.c"), o);
    endcap("V1.c1", &l.v1, &l.m1, r.nm("V1.c1"), o);
    enclosure("M2.c", &l.v1, &l.m2, r.nm("M2.c"), o);
    endcap("M2.c1", &l.v1, &l.m2, r.nm("V2.c1"), o);
    enclosure("V2.c", &l.v2, &l.m2, r.nm("V2.c"), o);
    endcap("V2.c1", &l.v2, &l.m2, r.nm("V2.c1"), o);
    enclosure("M3.c", &l.v2, &l.m3, r.nm("M3.c"), o);

    // Wells and implants.
    let pact_nwell: Vec<Region> = pact.components().into_iter().filter(|c| !c.and(&l.nwell).is_empty()).collect();
    for c in &pact_nwell {
        enclosure("NW.c", c, &l.nwell, r.nm("NW.c"), o);
        enclosure("pSD.c", c, &l.psd, r.nm("pSD.c"), o);
    }
    enclosure("pSD.c1", &pact_pwell, &l.psd, r.nm("pSD.c1"), o);
    let nact_nwell = nact.and(&l.nwell);
    let ntie = Region::from_rects(
        &nact_nwell.components().into_iter().filter(|c| c.and(&l.poly).is_empty()).filter_map(|c| c.bbox()).collect::<Vec<_>>(),
    );
    enclosure("NW.e", &ntie, &l.nwell, r.nm("NW.e"), o);
    let pfet_gates = gates.and(&l.psd);
    enclosure("pSD.i", &pfet_gates, &l.psd, r.nm("pSD.i"), o);

    gate_extensions(&l, r, o);

    min_area("Act.d", &l.activ, r.nm2("Act.d"), o);
    min_area("Gat.e", &l.poly, r.nm2("Gat.e"), o);
    min_area("M1.d", &l.m1, r.nm2("M1.d"), o);
    min_area("M2.d", &l.m2, r.nm2("M2.d"), o);
    min_area("M3.d", &l.m3, r.nm2("M3.d"), o);
    min_area("pSD.k", &l.psd, r.nm2("pSD.k"), o);
    v
}

#[cfg(test)]
mod tests {
    use super::*;

    fn reg(rs: &[Rect]) -> Region {
        Region::from_rects(rs)
    }

    #[test]
    fn space_catches_parallel_and_corner_gaps() {
        let mut o = vec![];
        space("X", &reg(&[Rect::new(0, 0, 100, 100), Rect::new(270, 0, 370, 100)]), &Region::default(), 180, true, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
        let mut o = vec![];
        space("X", &reg(&[Rect::new(0, 0, 100, 100), Rect::new(280, 0, 380, 100)]), &Region::default(), 180, true, &mut o);
        assert!(o.is_empty());
        // Diagonal neighbours: 100 x 100 nm apart is 141 nm < 180.
        let mut o = vec![];
        space("X", &reg(&[Rect::new(0, 0, 100, 100), Rect::new(200, 200, 300, 300)]), &Region::default(), 180, true, &mut o);
        assert!(!o.is_empty());
        // A notch inside one polygon counts too.
        let mut o = vec![];
        space("X", &reg(&[Rect::new(0, 0, 500, 100), Rect::new(0, 100, 100, 400), Rect::new(250, 100, 500, 400)]), &Region::default(), 180, true, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
    }

    #[test]
    fn wide_lines_need_more_space() {
        // A 440 nm rail and a line 200 nm away over 2 um: M1.e (220 nm) fails, 220 nm passes.
        let mut o = vec![];
        wide_space("M1.e", &reg(&[Rect::new(0, 0, 3000, 440), Rect::new(0, 640, 2000, 800)]), 300, 1000, 220, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
        let mut o = vec![];
        wide_space("M1.e", &reg(&[Rect::new(0, 0, 3000, 440), Rect::new(0, 660, 2000, 820)]), 300, 1000, 220, &mut o);
        assert!(o.is_empty());
        // Short parallel run: no M1.e.
        let mut o = vec![];
        wide_space("M1.e", &reg(&[Rect::new(0, 0, 3000, 440), Rect::new(0, 640, 900, 800)]), 300, 1000, 220, &mut o);
        assert!(o.is_empty());
    }

    #[test]
    fn width_and_area_and_enclosure() {
        let mut o = vec![];
        width("W", &reg(&[Rect::new(0, 0, 150, 1000)]), 160, &mut o);
        assert_eq!(o.len(), 1);
        let mut o = vec![];
        width("W", &reg(&[Rect::new(0, 0, 160, 1000)]), 160, &mut o);
        assert!(o.is_empty());
        let mut o = vec![];
        min_area("A", &reg(&[Rect::new(0, 0, 200, 400)]), 90_000, &mut o);
        assert_eq!(o.len(), 1);
        let mut o = vec![];
        enclosure("E", &reg(&[Rect::new(100, 100, 260, 260)]), &reg(&[Rect::new(30, 30, 330, 330)]), 70, &mut o);
        assert!(o.is_empty());
        enclosure("E", &reg(&[Rect::new(100, 100, 260, 260)]), &reg(&[Rect::new(40, 30, 330, 330)]), 70, &mut o);
        assert_eq!(o.len(), 1);
    }

    #[test]
    fn implant_clearances_of_contacts_and_n_ties() {
        // pSD.d1 / Cnt.g1: pSD 30 nm from an N+ tie passes, 20 nm fails; a contact 100 nm from
        // the pSD edge passes Cnt.g1 (90), 80 nm fails.
        let psd = reg(&[Rect::new(0, 0, 1000, 600)]);
        let mut o = vec![];
        space("pSD.d1", &psd, &reg(&[Rect::new(0, 630, 1000, 930)]), 30, false, &mut o);
        assert!(o.is_empty(), "{o:?}");
        space("pSD.d1", &psd, &reg(&[Rect::new(0, 620, 1000, 920)]), 30, false, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
        let mut o = vec![];
        space("Cnt.g1", &psd, &reg(&[Rect::new(400, 700, 560, 860)]), 90, false, &mut o);
        assert!(o.is_empty(), "{o:?}");
        space("Cnt.g1", &psd, &reg(&[Rect::new(400, 680, 560, 840)]), 90, false, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
        // Cnt.g2: a contact on P+ Activ 90 nm inside the pSD edge passes, 80 nm fails.
        let mut o = vec![];
        enclosure("Cnt.g2", &reg(&[Rect::new(400, 350, 560, 510)]), &psd, 90, &mut o);
        assert!(o.is_empty(), "{o:?}");
        enclosure("Cnt.g2", &reg(&[Rect::new(400, 360, 560, 520)]), &psd, 90, &mut o);
        assert_eq!(o.len(), 1, "{o:?}");
    }

    #[test]
    fn endcap_allows_one_or_two_opposite_short_sides() {
        let cut = reg(&[Rect::new(0, 0, 160, 160)]);
        let mut o = vec![];
        endcap("E", &cut, &reg(&[Rect::new(0, -50, 160, 210)]), 50, &mut o); // left+right short
        assert!(o.is_empty());
        endcap("E", &cut, &reg(&[Rect::new(0, -50, 210, 160)]), 50, &mut o); // left+top short
        assert_eq!(o.len(), 1);
    }
}
