//! The adiabatic cell family generator: one generator for PFAL, ECRL and 2N-2N2P cells of any
//! function and drive, driven by a `Spec` (which latch, which evaluation network, which sizes).
//!
//! Floor plan in the double-height template (docs/template.md, docs/cells.md):
//!   lower half  the latch. Two cross-coupled inverters (or, for ECRL, only their PMOS) whose PMOS
//!               sources sit on the power clock PC. NMOS zone, gate-contact zone (two Metal1 lines
//!               at two heights make the cross-coupling), PMOS zone in the NWell band.
//!   upper half  the evaluation network: one vertical diffusion strip per branch, gates as
//!               horizontal poly lines at one to three levels (series chains of up to three).
//!               Every strip runs from the source (PC for PFAL at the bottom, VSS for ECRL and
//!               2N-2N2P at the top) to its output. Gates of equal input on neighbouring strips
//!               share one poly line; each poly line has one contact in a gap beside its strips,
//!               and each contact a Metal2 input pin on the 0.48 um grid. An input on several
//!               poly lines is joined by a Metal1 line beside the strips while a track is free
//!               there (PFAL: level 1 below, the top level above; ECRL/2N-2N2P: below the output
//!               bar), else by a Metal3 line over the upper half; a contact whose Metal2 would
//!               meet another input's in its column gets a column of its own (`route`).
//!   spines      Metal2: Y_N on the left, Y on the right, PC between; they join the halves, cross
//!               all four phase tracks (PC) and are the output and power-clock pins.
//!
//! Every dimension comes from the kit's rule values; the spec only chooses the circuit and the
//! device widths.

use crate::geom::{Coord, Point, Rect};
use crate::layout::{Cell, Draw, PinDir, PinUse};
use crate::tech::{Layer, Rules};
use crate::template::{self, CELL_H, M2_PITCH, M3_PITCH, NWELL_Y0, NWELL_Y1, NZONE_Y0, RAIL_W, ROW_H, SITE_W};
use anyhow::{Result, bail};
use std::collections::BTreeMap;

/// Where the evaluation network's branches start.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Source {
    /// PFAL: from the power clock to the output, in parallel with the output's PMOS.
    Pc,
    /// ECRL, 2N-2N2P: from the output to ground.
    Vss,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Out {
    Y,
    YN,
}

impl Out {
    pub fn net(self) -> &'static str {
        match self {
            Out::Y => "Y",
            Out::YN => "Y_N",
        }
    }
}

/// One series branch of the evaluation network: its output and its gate inputs, listed from
/// the source to the output (the order the hand-written CDL gives them).
#[derive(Clone, Copy, Debug)]
pub struct Branch {
    pub out: Out,
    pub gates: &'static [&'static str],
}

#[derive(Clone, Copy, Debug)]
pub struct Spec {
    /// Latch NMOS present (PFAL, 2N-2N2P) or not (ECRL).
    pub latch_nmos: bool,
    /// Fingers per latch inverter: 1 or 2.
    pub fingers: u8,
    /// Latch NMOS and PMOS width per finger (nm).
    pub wn: Coord,
    pub wp: Coord,
    pub source: Source,
    /// Evaluation strip width (nm): 420 or 900 (the strip pitch is W + 0.54 um, a grid multiple).
    pub we: Coord,
    /// Branches left to right: every Y_N branch before every Y branch.
    pub strips: &'static [Branch],
    /// Input pins in LEF order.
    pub inputs: &'static [&'static str],
}

fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

fn isqrt_up(v: Coord) -> Coord {
    if v <= 0 {
        return 0;
    }
    let mut s = (v as f64).sqrt() as Coord;
    while s * s < v {
        s += 1;
    }
    while s > 0 && (s - 1) * (s - 1) >= v {
        s -= 1;
    }
    s
}

/// Rule-derived dimensions shared by the latch and the evaluation array.
struct Dims {
    g: Coord,
    cnt: Coord,
    h: Coord,
    cnt_act: Coord,
    cnt_poly: Coord,
    cnt_poly_act: Coord,
    cnt_gate: Coord,
    gate_l: Coord,
    endcap: Coord,
    gat_b: Coord,
    gat_d: Coord,
    m1s: Coord,
    m1end: Coord,
    v1: Coord,
    v1end: Coord,
    m2w: Coord,
    m2end: Coord,
    m2_len: Coord,
    /// Terminal-to-gate pitch in a horizontal device row.
    tg: Coord,
    /// Metal1 pad around a gate contact and its Via1 (square, M1.d and the via endcaps).
    pad: Coord,
    /// Height of a Metal1 line over a row of contacts (contact plus endcap above and below).
    bar: Coord,
    /// Height of a Metal1 line carrying vias.
    vline: Coord,
}

impl Dims {
    fn new(r: &Rules) -> Dims {
        let g = r.grid();
        let cnt = r.nm("Cnt.a");
        let v1 = r.nm("V1.a");
        let m1end = r.nm("M1.c1");
        let v1end = r.nm("V1.c1");
        let m2w = r.nm("M2.a");
        let pad = up(isqrt_up(r.nm2("M1.d") as Coord), 2 * g).max(v1 + 2 * v1end);
        Dims {
            g,
            cnt,
            h: cnt / 2,
            cnt_act: r.nm("Cnt.c"),
            cnt_poly: r.nm("Cnt.d"),
            cnt_poly_act: r.nm("Cnt.e"),
            cnt_gate: r.nm("Cnt.f"),
            gate_l: r.nm("Gat.a"),
            endcap: r.nm("Gat.c"),
            gat_b: r.nm("Gat.b"),
            gat_d: r.nm("Gat.d"),
            m1s: r.nm("M1.b"),
            m1end,
            v1,
            v1end,
            m2w,
            m2end: r.nm("V2.c1"), // Metal2 endcap over Via1: the JSON has no M2.c1 key; the deck uses 0.05 for both
            m2_len: up(((r.nm2("M2.d") + m2w as i128 - 1) / m2w as i128) as Coord, 2 * g),
            tg: cnt / 2 + r.nm("Cnt.f") + r.nm("Gat.a") / 2,
            pad,
            bar: cnt + 2 * m1end,
            vline: v1 + 2 * r.nm("V1.c"),
        }
    }
}

/// Metal2 shapes of the output, power-clock and input nets, collected for pins.
#[derive(Default)]
struct Nets {
    m2: BTreeMap<String, Vec<Rect>>,
    m1_pin: BTreeMap<String, Vec<Rect>>,
}

impl Nets {
    fn m2(&mut self, cell: &mut Cell, net: &str, r: Rect, tag: &str) {
        cell.rect(Layer::Metal2, r, Some(net), tag);
        self.m2.entry(net.to_string()).or_default().push(r);
    }
}

/// What the latch leaves for the rest of the cell.
struct LatchOut {
    /// Metal2 columns of Y_N, PC and Y and the height of their vias.
    col_yn: Coord,
    col_pc: Coord,
    col_y: Coord,
    y_via: Coord,
    x0: Coord,
    x1: Coord,
}

/// The latch in the lower half, centred on column `t` (the PC/VSS middle node).
fn latch(cell: &mut Cell, r: &Rules, k: &Dims, spec: &Spec, t: Coord, nets: &mut Nets) -> Result<LatchOut> {
    let d = Draw::new(r);
    let name = cell.name.clone();
    let h = k.h;
    let tg = k.tg;
    let f = spec.fingers as Coord;
    if ![1, 2, 4].contains(&f) {
        bail!("{name}: latch fingers must be 1, 2 or 4");
    }
    if k.cnt_gate + k.cnt + k.cnt_act < r.nm("Act.c") {
        bail!("{name}: source/drain extension below Act.c");
    }
    // Nodes and gates along the device rows.
    //   1 finger : [Y_N | g:Y | S | g:Y_N | Y]
    //   2 fingers: [S | g:Y | Y_N | g:Y | S | g:Y_N | Y | g:Y_N | S]
    //   4 fingers: the same pattern with two Y_N and two Y nodes, each side S Y_N S Y_N S.
    let (nodes, gates): (Vec<(Coord, &str)>, Vec<(Coord, &str)>) = if f == 1 {
        (vec![(t - 2 * tg, "Y_N"), (t, "S"), (t + 2 * tg, "Y")], vec![(t - tg, "Y"), (t + tg, "Y_N")])
    } else {
        let mut nodes = vec![];
        for kk in 0..=2 * f {
            let x = t + (kk - f) * 2 * tg;
            let node = if kk % 2 == 0 { "S" } else if kk < f { "Y_N" } else { "Y" };
            nodes.push((x, node));
        }
        let mut gates = vec![];
        for kk in 0..2 * f {
            let x = t + (2 * kk - 2 * f + 1) * tg;
            gates.push((x, if kk < f { "Y" } else { "Y_N" }));
        }
        (nodes, gates)
    };
    let x_yn = t - 2 * tg;
    let x_y = t + 2 * tg;
    let act_x0 = nodes[0].0 - h - k.cnt_act;
    let act_x1 = nodes[nodes.len() - 1].0 + h + k.cnt_act;
    let gate_x = |c: Coord| (c - k.gate_l / 2, c - k.gate_l / 2 + k.gate_l);

    // NMOS zone.
    let yn0 = NZONE_Y0;
    let yn1 = yn0 + spec.wn;
    let ycn = (yn0 + yn1) / 2;
    // Top of the NMOS contacts (without NMOS: where they would be, for the same clearances).
    let mut n_cont_top = ycn + h;
    if spec.latch_nmos {
        cell.rect(Layer::Activ, Rect::new(act_x0, yn0, act_x1, yn1), None, "latch nmos activ");
        for &(x, node) in &nodes {
            let net = if node == "S" { "VSS" } else { node };
            for c in d.cont_column(cell, x, yn0, yn1, k.cnt_act, net, &format!("{net}.latch_nmos"))? {
                n_cont_top = n_cont_top.max(c.y1);
            }
            if node == "S" {
                cell.rect(Layer::Metal1, Rect::new(x - h, 0, x + h, n_cont_top + k.m1end), Some("VSS"), "VSS.latch_source");
            }
        }
    }

    // Gate-contact zone: line b (gate Y_N -> Y_N column) low, line a (gate Y -> Y column) high.
    let b = up((yn1 + k.cnt_poly_act + h).max(n_cont_top + k.m1end + k.m1s + k.bar / 2), k.g);
    // inv1's contact right of the Y_N column, inv2's left of the Y column, each M1.b clear of it.
    let c1_cx = x_yn + h + k.m1s + h;
    let c2_cx = x_y - h - k.m1s - h;
    let col1 = gates.iter().filter(|g| g.1 == "Y").map(|g| g.0).max().unwrap(); // inv1 gate nearest the middle
    let col2 = gates.iter().filter(|g| g.1 == "Y_N").map(|g| g.0).min().unwrap();
    let pad_x = |cx: Coord, col: Coord| {
        let (gx0, gx1) = gate_x(col);
        ((cx - h - k.cnt_poly).min(gx0), (cx + h + k.cnt_poly).max(gx1))
    };
    let (p1x0, p1x1) = pad_x(c1_cx, col1);
    let (p2x0, p2x1) = pad_x(c2_cx, col2);
    let dx = p2x0 - p1x1;
    let dy = if dx >= k.gat_b { 0 } else { up(isqrt_up(k.gat_b * k.gat_b - dx * dx), k.g) };
    let a = up((b + k.bar + k.m1s).max(b + h + k.cnt_poly + dy + h + k.cnt_poly), k.g);

    // PMOS zone.
    let yp0 = NWELL_Y0 + r.nm("NW.c");
    let yp1 = yp0 + spec.wp;
    let ncp = d.cuts_along(Layer::Cont, spec.wp, k.cnt_act);
    if ncp == 0 {
        bail!("{name}: PMOS width {} nm holds no contact", spec.wp);
    }
    let first_cont_bottom = d.cut_centres(Layer::Cont, (yp0 + yp1) / 2, ncp)[0] - h;
    if a + h + k.cnt_poly_act > yp0 || a + k.bar / 2 + k.m1s > first_cont_bottom - k.m1end {
        bail!("{name}: the gate-contact zone does not fit between the NMOS and PMOS zones");
    }
    cell.rect(Layer::Activ, Rect::new(act_x0, yp0, act_x1, yp1), None, "latch pmos activ");
    let psd_i = r.nm("pSD.i");
    let w = cell.size.0;
    cell.rect(Layer::PSD, Rect::new(0, yp0 - psd_i, w, yp1 + psd_i), None, "pmos pSD band");
    let mut p_cont_top = 0;
    for &(x, node) in &nodes {
        let net = if node == "S" { "PC" } else { node };
        for c in d.cont_column(cell, x, yp0, yp1, k.cnt_act, net, &format!("{net}.latch_pmos"))? {
            p_cont_top = p_cont_top.max(c.y1);
        }
    }
    let strap_top = p_cont_top + k.m1end;
    let strap_bottom = |line_y: Coord| if spec.latch_nmos { ycn - h - k.m1end } else { line_y - k.bar / 2 };
    // Output straps: one per output node (4 fingers: two per output, joined by the cross lines).
    for &(x, node) in nodes.iter().filter(|n| n.1 != "S") {
        let line = if node == "Y" { a } else { b };
        cell.rect(Layer::Metal1, Rect::new(x - h, strap_bottom(line), x + h, strap_top), Some(node), &format!("{node}.strap"));
    }
    let yn_x0 = nodes.iter().filter(|n| n.1 == "Y_N").map(|n| n.0).min().unwrap();
    let y_x1 = nodes.iter().filter(|n| n.1 == "Y").map(|n| n.0).max().unwrap();
    let yv = (yp0 + yp1) / 2;
    // PC: one middle node (1 finger) gets its own strap; three (2 fingers) share a bar above.
    let pc_nodes: Vec<Coord> = nodes.iter().filter(|n| n.1 == "S").map(|n| n.0).collect();
    let pc_bottom = first_cont_bottom - k.m1end;
    if pc_nodes.len() == 1 {
        cell.rect(Layer::Metal1, Rect::new(t - h, pc_bottom, t + h, strap_top), Some("PC"), "PC.latch_source");
    } else {
        // The bar carries no contact or via: Metal1 minimum width, and M1.e from the wide rail.
        let bar_y0 = strap_top + k.m1s;
        let bar = Rect::new(pc_nodes[0] - h, bar_y0, pc_nodes[pc_nodes.len() - 1] + h, bar_y0 + r.nm("M1.a"));
        if bar.y1 + r.nm("M1.e") > ROW_H - RAIL_W / 2 {
            bail!("{name}: the PMOS PC bar does not fit below the VDD rail");
        }
        cell.rect(Layer::Metal1, bar, Some("PC"), "PC.latch_bar");
        for &x in &pc_nodes {
            cell.rect(Layer::Metal1, Rect::new(x - h, pc_bottom, x + h, bar.y1), Some("PC"), "PC.latch_source");
        }
    }

    // Gate poly: columns from the NMOS end cap (or the pad zone) to the PMOS end cap.
    let gate_y0 = if spec.latch_nmos { yn0 - k.endcap } else { b - h - k.cnt_poly };
    for &(col, net) in &gates {
        let (gx0, gx1) = gate_x(col);
        cell.rect(Layer::GatPoly, Rect::new(gx0, gate_y0, gx1, yp1 + k.endcap), Some(net), &format!("{net}.latch_gate"));
    }
    for (cx, cy, (px0, px1), net) in [(c1_cx, a, (p1x0, p1x1), "Y"), (c2_cx, b, (p2x0, p2x1), "Y_N")] {
        cell.rect(Layer::GatPoly, Rect::new(px0, cy - h - k.cnt_poly, px1, cy + h + k.cnt_poly), Some(net), &format!("{net}.gate_pad"));
        d.cut(cell, Layer::Cont, Point::new(cx, cy), net, &format!("{net}.gate_contact"));
        if spec.latch_nmos && cy - h - k.cnt_poly < yn1 + k.gat_d {
            bail!("{name}: gate pad of {net} is closer than Gat.d to the NMOS Activ");
        }
    }
    // Two or four fingers: a poly bridge joins each inverter's outer gates to its pad, under its
    // output straps.
    if f >= 2 {
        let hl = k.gate_l / 2;
        let (o1, _) = gate_x(t - (2 * f - 1) * tg);
        cell.rect(Layer::GatPoly, Rect::new(o1, a - hl, p1x0 + k.gate_l, a + hl), Some("Y"), "Y.gate_bridge");
        let (_, o2) = gate_x(t + (2 * f - 1) * tg);
        cell.rect(Layer::GatPoly, Rect::new(p2x1 - k.gate_l, b - hl, o2, b + hl), Some("Y_N"), "Y_N.gate_bridge");
    }
    // Cross-coupling lines.
    cell.rect(Layer::Metal1, Rect::new(yn_x0 - h, b - k.bar / 2, c2_cx + h, b + k.bar / 2), Some("Y_N"), "Y_N.cross");
    cell.rect(Layer::Metal1, Rect::new(c1_cx - h, a - k.bar / 2, y_x1 + h, a + k.bar / 2), Some("Y"), "Y.cross");

    // Vias up to Metal2 on the grid columns next to the output nodes and on the PC node.
    let col_yn = t - M2_PITCH;
    let col_y = t + M2_PITCH;
    for (col, net) in [(col_yn, "Y_N"), (t, "PC"), (col_y, "Y")] {
        Draw::new(r).via_stack(cell, 1, 2, Point::new(col, yv), true, net, &format!("{net}.via_latch"));
    }
    let _ = nets;
    Ok(LatchOut { col_yn, col_pc: t, col_y, y_via: yv, x0: act_x0, x1: act_x1 })
}

/// A contact of an input poly line: which strip owns it, on which side, at which level, and its
/// rank among the contacts on that side of its gap (rank 0: the column next to its strip; a
/// higher rank is a column of its own further into the gap, made when two inputs' Metal2 would
/// meet in one column).
#[derive(Clone, Debug)]
struct GateContact {
    input: String,
    level: usize,
    strip: usize,
    right: bool,
    rank: usize,
}

impl GateContact {
    fn gap(&self) -> usize {
        if self.right { self.strip + 1 } else { self.strip }
    }
}

/// Geometry of the evaluation array in x, decided before anything is drawn.
struct EvalPlan {
    /// Per level, per strip: the input of its gate (if any).
    gate: Vec<Vec<Option<String>>>,
    /// Per level: segments (first strip, last strip, input).
    segs: Vec<Vec<(usize, usize, String)>>,
    contacts: Vec<GateContact>,
    /// Gap k lies between strips k-1 and k (gap 0 and gap n are the outer ones).
    wide_gap: Vec<bool>,
    /// Gaps whose contacts were given columns of their own (ranks), see `cols`.
    split: Vec<bool>,
}

impl EvalPlan {
    /// Pin columns in gap g: one, two when wide; when split, one per rank on each side.
    fn cols(&self, g: usize) -> usize {
        let base = if self.wide_gap[g] { 2 } else { 1 };
        if !self.split[g] {
            return base;
        }
        let side = |right: bool| self.contacts.iter().filter(|c| c.gap() == g && c.right == right).map(|c| c.rank + 1).max().unwrap_or(0);
        base.max(side(true) + side(false))
    }
    /// Column of a contact in its gap, counted from the left.
    fn col_index(&self, c: &GateContact) -> usize {
        if c.right { c.rank } else { self.cols(c.gap()) - 1 - c.rank }
    }
}

fn plan_eval(name: &str, spec: &Spec) -> Result<EvalPlan> {
    let n = spec.strips.len();
    if n == 0 {
        bail!("{name}: no evaluation branches");
    }
    let levels = spec.strips.iter().map(|b| b.gates.len()).max().unwrap();
    if levels > 3 || spec.strips.iter().any(|b| b.gates.is_empty()) {
        bail!("{name}: each branch needs one to three gates");
    }
    let first_y = spec.strips.iter().position(|b| b.out == Out::Y).unwrap_or(n);
    if spec.strips[first_y..].iter().any(|b| b.out == Out::YN) {
        bail!("{name}: list every Y_N branch before every Y branch");
    }
    let mut gate = vec![vec![None; n]; levels];
    for (s, b) in spec.strips.iter().enumerate() {
        for (l, g) in b.gates.iter().enumerate() {
            gate[l][s] = Some(g.to_string());
        }
    }
    let mut segs = vec![];
    for l in 0..levels {
        let mut v: Vec<(usize, usize, String)> = vec![];
        for s in 0..n {
            if let Some(g) = &gate[l][s] {
                match v.last_mut() {
                    Some(last) if last.1 + 1 == s && &last.2 == g => last.1 = s,
                    _ => v.push((s, s, g.clone())),
                }
            }
        }
        segs.push(v);
    }
    // Contacts: inside a segment's own gaps first, else at a free end gap; a gap with a contact
    // and any other poly of the same level is made wide.
    let mut contacts = vec![];
    let mut wide_gap = vec![false; n + 1];
    // used[level][gap] = strips that put a contact there
    let mut used = vec![vec![0usize; n + 1]; levels];
    for l in 0..levels {
        for (s0, s1, inp) in &segs[l] {
            let (strip, right) = if s1 > s0 {
                ((s0 + s1) / 2, true) // an interior gap: the poly runs on to the next strip
            } else {
                let left_free = *s0 == 0 || gate[l][s0 - 1].is_none();
                let right_free = *s1 == n - 1 || gate[l][s1 + 1].is_none();
                let lg = *s0;
                let rg = s1 + 1;
                // Prefer a free (or outer) side; else the side whose gap is used least.
                if left_free && used[l][lg] == 0 {
                    (*s0, false)
                } else if right_free && used[l][rg] == 0 {
                    (*s1, true)
                } else if used[l][lg] <= used[l][rg] {
                    (*s0, false)
                } else {
                    (*s1, true)
                }
            };
            let gap = if right { strip + 1 } else { strip };
            used[l][gap] += 1;
            contacts.push(GateContact { input: inp.clone(), level: l, strip, right, rank: 0 });
        }
    }
    for l in 0..levels {
        for gap in 1..n {
            let other_poly = gate[l][gap - 1].is_some() && gate[l][gap].is_some();
            let spans = other_poly && gate[l][gap - 1] == gate[l][gap];
            if used[l][gap] > 0 && other_poly && !spans {
                wide_gap[gap] = true;
            }
            if used[l][gap] > 1 {
                wide_gap[gap] = true;
            }
        }
    }
    Ok(EvalPlan { gate, segs, contacts, wide_gap, split: vec![false; n + 1] })
}

/// Where an input's contacts are joined: a Metal1 line beside the strips or a Metal3 line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Join {
    M1(Coord),
    M3(Coord),
}

impl Join {
    fn y(self) -> Coord {
        match self {
            Join::M1(y) | Join::M3(y) => y,
        }
    }
}

/// The heights the router may use.
struct Tracks {
    /// Metal1 join lines below the strips (nearest first) and above them.
    below: Vec<Coord>,
    above: Vec<Coord>,
    /// Metal3 lines over the upper half.
    m3: Vec<Coord>,
    /// Metal2 limits and sizes.
    y_min: Coord,
    y_max: Coord,
    vend: Coord,
    m2_len: Coord,
    m2_space: Coord,
}

/// Result of routing the inputs: per input its join (if its contacts sit in several columns) and
/// per contact the Metal2 interval of its column (only the first contact of an input in a column
/// carries it).
struct Routing {
    joins: Vec<(String, Join)>,
    m2: Vec<Option<(Coord, Coord)>>,
}

enum RouteError {
    /// Contacts `0` (being routed) and `1` (another input's) would share Metal2 in one column.
    Clash(usize, usize),
    Fail(String),
}

/// Route every input's contacts: Metal2 from each contact along its column to the input's join
/// line (Metal1 beside the strips where a track is free, else Metal3 over them), or a stub at
/// least M2.d long when the input has one column. Inputs are taken in order of their lowest level
/// and name; each takes the first option whose Metal2 keeps M2.b from every other input's Metal2
/// (and from the pads of contacts not routed yet) in the same column.
fn route(plan: &EvalPlan, spec: &Spec, y_lv: &[Coord], tr: &Tracks) -> std::result::Result<Routing, RouteError> {
    let levels = y_lv.len();
    let col = |i: usize| (plan.contacts[i].gap(), plan.col_index(&plan.contacts[i]));
    // occupied[(gap, index)] = (y0, y1, input, contact)
    let mut occ: BTreeMap<(usize, usize), Vec<(Coord, Coord, String, usize)>> = BTreeMap::new();
    for (i, c) in plan.contacts.iter().enumerate() {
        let y = y_lv[c.level];
        occ.entry(col(i)).or_default().push((y - tr.vend, y + tr.vend, c.input.clone(), i));
    }
    let mut inputs: Vec<(usize, String)> = vec![];
    for c in &plan.contacts {
        let lmin = plan.contacts.iter().filter(|d| d.input == c.input).map(|d| d.level).min().unwrap();
        if !inputs.iter().any(|(_, n)| n == &c.input) {
            inputs.push((lmin, c.input.clone()));
        }
    }
    inputs.sort();
    let (mut next_below, mut next_above) = (0usize, 0usize);
    let mut m3_free: Vec<Coord> = tr.m3.clone();
    let mut out = Routing { joins: vec![], m2: vec![None; plan.contacts.len()] };
    for (_, inp) in &inputs {
        let ids: Vec<usize> = (0..plan.contacts.len()).filter(|&i| &plan.contacts[i].input == inp).collect();
        let mut cols: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
        for &i in &ids {
            cols.entry(col(i)).or_default().push(i);
        }
        let lv: Vec<usize> = ids.iter().map(|&i| plan.contacts[i].level).collect();
        let span = |v: &Vec<usize>| {
            let ys: Vec<Coord> = v.iter().map(|&i| y_lv[plan.contacts[i].level]).collect();
            (*ys.iter().min().unwrap(), *ys.iter().max().unwrap())
        };
        // Options: (join or none, per column (y0, y1)).
        let mut options: Vec<(Option<Join>, Vec<((usize, usize), Coord, Coord)>)> = vec![];
        if cols.len() == 1 {
            let (key, v) = cols.iter().next().unwrap();
            let (lo, hi) = span(v);
            let (lo, hi) = (lo - tr.vend, hi + tr.vend);
            let down_first = match spec.source {
                Source::Pc => lv.iter().all(|&l| l == 0),
                Source::Vss => !lv.iter().all(|&l| l == 0),
            };
            let down = (key.clone(), lo.min(hi - tr.m2_len), hi);
            let upw = (key.clone(), lo, hi.max(lo + tr.m2_len));
            for o in if down_first { [down, upw] } else { [upw, down] } {
                options.push((None, vec![o]));
            }
        } else {
            let mean = lv.iter().map(|&l| y_lv[l]).sum::<Coord>() / lv.len() as Coord;
            let mut m3: Vec<Coord> = m3_free.clone();
            m3.sort_by_key(|&y| ((y - mean).abs(), y));
            let mut joins: Vec<Join> = vec![];
            let below = tr.below.get(next_below).map(|&y| Join::M1(y));
            let above = tr.above.get(next_above).map(|&y| Join::M1(y));
            let m3j: Vec<Join> = m3.iter().map(|&y| Join::M3(y)).collect();
            let all_low = lv.iter().all(|&l| l == 0);
            let all_high = levels >= 2 && lv.iter().all(|&l| l == levels - 1);
            match spec.source {
                Source::Pc if all_low => joins.extend(below.into_iter().chain(m3j)),
                Source::Pc if all_high => joins.extend(above.into_iter().chain(m3j)),
                Source::Pc => joins.extend(m3j.into_iter().chain(below).chain(above)),
                Source::Vss if all_high || levels == 1 => joins.extend(below.into_iter().chain(m3j)),
                Source::Vss => joins.extend(m3j.into_iter().chain(below)),
            }
            for j in joins {
                let yt = j.y();
                let mut v = vec![];
                for (key, ids) in &cols {
                    let (lo, hi) = span(ids);
                    let (lo, hi) = (lo - tr.vend, hi + tr.vend);
                    let (y0, y1) = if yt <= lo + tr.vend {
                        ((hi - tr.m2_len).min(yt - tr.vend), hi) // down to the line
                    } else if yt >= hi - tr.vend {
                        (lo, (lo + tr.m2_len).max(yt + tr.vend)) // up to the line
                    } else {
                        (lo, hi.max(lo + tr.m2_len))
                    };
                    v.push((key.clone(), y0, y1));
                }
                options.push((Some(j), v));
            }
        }
        let clash = |v: &Vec<((usize, usize), Coord, Coord)>| -> Option<(usize, usize)> {
            for (key, y0, y1) in v {
                for (o0, o1, oinp, oid) in occ.get(key).map(|x| x.as_slice()).unwrap_or(&[]) {
                    if oinp != inp && *y0 < o1 + tr.m2_space && *o0 < y1 + tr.m2_space {
                        return Some((cols[key][0], *oid));
                    }
                }
            }
            None
        };
        let inside = |v: &Vec<((usize, usize), Coord, Coord)>| v.iter().all(|(_, y0, y1)| *y0 >= tr.y_min && *y1 <= tr.y_max);
        let chosen = options.iter().find(|(_, v)| inside(v) && clash(v).is_none());
        let Some((j, v)) = chosen.cloned() else {
            if let Some(c) = options.iter().filter(|(_, v)| inside(v)).find_map(|(_, v)| clash(v)) {
                return Err(RouteError::Clash(c.0, c.1));
            }
            return Err(RouteError::Fail(format!("no room for the Metal2 of input {inp} in the upper half")));
        };
        match j {
            Some(Join::M1(y)) if tr.below.get(next_below) == Some(&y) => next_below += 1,
            Some(Join::M1(_)) => next_above += 1,
            Some(Join::M3(y)) => m3_free.retain(|&t| t != y),
            None => {}
        }
        if let Some(j) = j {
            out.joins.push((inp.clone(), j));
        }
        for (key, y0, y1) in v {
            let first = cols[&key][0];
            out.m2[first] = Some((y0, y1));
            let e = occ.get_mut(&key).unwrap();
            e.retain(|(_, _, n, _)| n != inp);
            e.push((y0, y1, inp.clone(), first));
        }
    }
    Ok(out)
}

/// Build a cell of the adiabatic family.
pub fn build(name: &str, r: &Rules, spec: &Spec) -> Result<Cell> {
    let k = Dims::new(r);
    let h = k.h;
    let mut plan = plan_eval(name, spec)?;
    let n = spec.strips.len();
    let levels = plan.gate.len();

    // ---- y plan of the evaluation array.
    let src_half = h + k.cnt_act; // Activ end beyond a contact row's centre
    let clear = k.bar / 2 + k.m1s + k.pad / 2; // a contact row's M1 to a gate pad's M1
    // Pads, poly pads and the two levels' Metal2 pins in one column keep their spacings.
    let level_pitch = (k.pad + k.m1s).max(2 * (h + k.cnt_poly) + k.gat_b).max(2 * (k.v1 / 2 + k.m2end) + r.nm("M2.b"));
    let join_off = k.bar / 2 + k.m1s + k.vline / 2;
    let vdd_top = ROW_H + RAIL_W / 2;
    let rail_bot = CELL_H - RAIL_W / 2;
    let (y_src, y_lv, y_out) = match spec.source {
        Source::Pc => {
            // A level-1 join line runs along the wide VDD rail: M1.e, not M1.b.
            let y_src = up((NWELL_Y1 + r.nm("NW.d") + src_half).max(vdd_top + r.nm("M1.e") + k.vline / 2 + join_off), k.g);
            let y_lv: Vec<Coord> = (0..levels).map(|l| y_src + clear + l as Coord * level_pitch).collect();
            let y_out = y_lv[levels - 1] + clear;
            (y_src, y_lv, y_out)
        }
        Source::Vss => {
            let y_src = CELL_H - NZONE_Y0 - src_half;
            let y_lv: Vec<Coord> = (0..levels).map(|l| y_src - clear - l as Coord * level_pitch).collect();
            let y_out = y_lv[levels - 1] - clear;
            (y_src, y_lv, y_out)
        }
    };
    let (act_y0, act_y1) = (y_src.min(y_out) - src_half, y_src.max(y_out) + src_half);
    if act_y0 < NWELL_Y1 + r.nm("NW.d") || act_y1 > CELL_H - NZONE_Y0 {
        bail!("{name}: the evaluation strips do not fit the upper half");
    }

    // ---- routing of the inputs (decides which contacts need columns of their own).
    // Metal1 join tracks: below the strips (PFAL: along the VDD rail, M1.e from it; ECRL and
    // 2N-2N2P: below the output bar) and, for PFAL, above them (M1.e from the top rail).
    let step = k.vline + k.m1s;
    let m1e = r.nm("M1.e");
    let mut below = vec![];
    let mut above = vec![];
    let first_below = match spec.source {
        Source::Pc => y_src - join_off,
        Source::Vss => y_out - join_off,
    };
    let mut y = first_below;
    while y - k.vline / 2 >= vdd_top + m1e {
        below.push(y);
        y -= step;
    }
    if spec.source == Source::Pc {
        let mut y = y_out + join_off;
        while y + k.vline / 2 + m1e <= rail_bot {
            above.push(y);
            y += step;
        }
    }
    // Metal3 lines on the 0.42 um Metal3 grid, M3.b from the top phase track, and half of M3.b
    // inside the top edge (a flipped row above keeps M3.b).
    let m3w = r.nm("M3.a");
    let m3s = r.nm("M3.b");
    let tw = template::phase_track_width(r);
    let m3_lo = template::phase_track_y(3) + tw / 2 + m3s + m3w / 2;
    let m3_hi = CELL_H - (m3s + 1) / 2 - m3w / 2;
    let m3: Vec<Coord> = (0..=CELL_H / M3_PITCH).map(|i| i * M3_PITCH).filter(|&y| y >= m3_lo && y <= m3_hi).collect();
    let vend = k.v1 / 2 + k.m2end;
    let tracks = Tracks { below, above, m3, y_min: NWELL_Y1 - k.m2w, y_max: CELL_H - k.m2w, vend, m2_len: k.m2_len, m2_space: r.nm("M2.b") };
    let mut routing = None;
    for _ in 0..4 * plan.contacts.len() + 4 {
        match route(&plan, spec, &y_lv, &tracks) {
            Ok(rt) => {
                routing = Some(rt);
                break;
            }
            Err(RouteError::Fail(msg)) => bail!("{name}: {msg}"),
            Err(RouteError::Clash(a, b)) => {
                // Give the contact being routed a column of its own in its gap.
                let g = plan.contacts[a].gap();
                if plan.split[g] || plan.contacts[a].right == plan.contacts[b].right {
                    let side = plan.contacts[a].right;
                    let top = plan.contacts.iter().filter(|c| c.gap() == g && c.right == side).map(|c| c.rank).max().unwrap();
                    plan.contacts[a].rank = top + 1;
                }
                plan.split[g] = true;
            }
        }
    }
    let Some(routing) = routing else { bail!("{name}: the inputs' Metal2 could not be separated into columns") };

    // ---- x plan of the evaluation array. Contacts sit W/2 + Gat.d + pad/2 off their strip's
    // centre; their Via1 and pin on the grid column W/2 + 0.27 um off it. The strip pitch W + 0.54
    // is a grid multiple, so every such column is on the grid. A gap with more pin columns is
    // one grid pitch wider per column.
    let we = spec.we;
    let side_off = we / 2 + k.gat_d + h + k.cnt_poly; // contact centre from strip centre
    let col_off = up(side_off, M2_PITCH / 2).max(side_off); // pin column from strip centre
    let pitch = we + 2 * (col_off - we / 2);
    if pitch % M2_PITCH != 0 || col_off - side_off > h {
        bail!("{name}: evaluation width {we} nm does not fit the 0.48 um grid (use 420, 900 or 1380)");
    }
    let cols_of = |g: usize| plan.cols(g) as Coord;
    let j0 = M2_PITCH; // Y_N spine column
    let mut xs = vec![j0 + M2_PITCH * cols_of(0) + col_off];
    for s in 1..n {
        xs.push(xs[s - 1] + pitch + (cols_of(s) - 1) * M2_PITCH);
    }
    let j_end = xs[n - 1] + col_off + M2_PITCH * cols_of(n); // Y spine column

    // ---- latch placement: its middle column on a grid column inside a middle strip, away from
    // every pin column.
    let mid = (j0 + j_end) / 2;
    let cand: Vec<Coord> = xs
        .iter()
        .flat_map(|&x| {
            let c0 = x - x.rem_euclid(M2_PITCH);
            [c0, c0 + M2_PITCH]
        })
        .filter(|&c| (c - xs.iter().min_by_key(|&&x| (x - c).abs()).unwrap()).abs() < we / 2)
        .collect();
    let t = *cand.iter().min_by_key(|&&c| (c - mid).abs()).ok_or_else(|| anyhow::anyhow!("{name}: no column for PC"))?;
    let latch_half = 2 * spec.fingers as Coord * k.tg + h + k.cnt_act;
    let margin = (r.nm("Act.b") + 1) / 2;
    let shift = (margin + latch_half - t).max(0);
    let shift = up(shift, M2_PITCH);
    let xs: Vec<Coord> = xs.iter().map(|x| x + shift).collect();
    let (j0, j_end, t) = (j0 + shift, j_end + shift, t + shift);
    let width = up((j_end + M2_PITCH).max(t + latch_half + margin), SITE_W);
    let mut cell = template::new_cell(name, width / SITE_W, r);
    let mut nets = Nets::default();
    let lt = latch(&mut cell, r, &k, spec, t, &mut nets)?;
    if lt.col_yn < j0 || lt.col_y > j_end || lt.x0 < margin || lt.x1 > width - margin {
        bail!("{name}: the latch does not fit under the evaluation array");
    }
    // Pin column and contact centre of each contact.
    let col_x = |c: &GateContact| {
        let g = c.gap();
        let i = plan.col_index(c) as Coord;
        if g == 0 { xs[0] - col_off - (cols_of(0) - 1 - i) * M2_PITCH } else { xs[g - 1] + col_off + i * M2_PITCH }
    };
    let cont_x = |c: &GateContact| {
        if c.rank > 0 {
            col_x(c)
        } else if c.right {
            xs[c.strip] + side_off
        } else {
            xs[c.strip] - side_off
        }
    };

    let d = Draw::new(r);
    let src_net = match spec.source {
        Source::Pc => "PC",
        Source::Vss => "VSS",
    };
    let hl = k.gate_l / 2;
    // Strips: diffusion, source and output contacts.
    let mut out_conts: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    let mut src_conts: Vec<Rect> = vec![];
    for (s, br) in spec.strips.iter().enumerate() {
        let x = xs[s];
        let tag = format!("{}.b{s}", br.out.net());
        if br.gates.len() >= 2 {
            // A series chain: each node between two gates is drawn on its own so that a damage
            // recipe can cut it (tests/cases/: ".node", then ".node2"); merged, it is one strip.
            let mut ys: Vec<Coord> = y_lv[..br.gates.len()].to_vec();
            ys.sort();
            let mut y = act_y0;
            let mut parts = vec![];
            for w in ys.windows(2) {
                parts.push((y, w[0] + hl, "activ".to_string()));
                // the lowest node is ".node", the next ".node2"
                let nk = parts.iter().filter(|p| p.2.starts_with("node")).count();
                parts.push((w[0] + hl, w[1] - hl, if nk == 0 { "node".to_string() } else { format!("node{}", nk + 1) }));
                y = w[1] - hl;
            }
            parts.push((y, act_y1, "activ".to_string()));
            for (y0, y1, what) in parts {
                cell.rect(Layer::Activ, Rect::new(x - we / 2, y0, x + we / 2, y1), None, &format!("{tag}.{what}"));
            }
        } else {
            cell.rect(Layer::Activ, Rect::new(x - we / 2, act_y0, x + we / 2, act_y1), None, &format!("{tag}.activ"));
        }
        let ncx = d.cuts_along(Layer::Cont, we, k.cnt_act);
        for (y, net, list) in [(y_src, src_net, 0), (y_out, br.out.net(), 1)] {
            for cx in d.cut_centres(Layer::Cont, x, ncx) {
                let c = d.cut(&mut cell, Layer::Cont, Point::new(cx, y), net, &format!("{tag}.{}", if list == 0 { "source" } else { "drain" }));
                if list == 0 {
                    src_conts.push(c);
                } else {
                    out_conts.entry(br.out.net()).or_default().push(c);
                }
            }
        }
    }
    // Source side: PFAL joins the sources with a PC bar; ECRL/2N-2N2P strap each into the top rail.
    let bar_h = k.bar.max(k.vline);
    match spec.source {
        Source::Pc => {
            let x0 = src_conts.iter().map(|c| c.x0).min().unwrap().min(t - k.v1 / 2 - k.v1end);
            let x1 = src_conts.iter().map(|c| c.x1).max().unwrap().max(t + k.v1 / 2 + k.v1end);
            cell.rect(Layer::Metal1, Rect::new(x0, y_src - bar_h / 2, x1, y_src + bar_h / 2), Some("PC"), "PC.eval_bar");
            d.cut(&mut cell, Layer::Via1, Point::new(t, y_src), "PC", "PC.via_eval");
        }
        Source::Vss => {
            for c in &src_conts {
                cell.rect(Layer::Metal1, Rect::new(c.x0, c.y0 - k.m1end, c.x1, CELL_H), Some("VSS"), "VSS.eval_source");
            }
        }
    }
    // Output bars, each reaching its spine column.
    let mut bar_ends = vec![];
    for (net, col) in [("Y_N", j0), ("Y", j_end)] {
        let Some(cs) = out_conts.get(net) else { bail!("{name}: no {net} branch") };
        let x0 = cs.iter().map(|c| c.x0).min().unwrap().min(col - k.v1 / 2 - k.v1end);
        let x1 = cs.iter().map(|c| c.x1).max().unwrap().max(col + k.v1 / 2 + k.v1end);
        cell.rect(Layer::Metal1, Rect::new(x0, y_out - bar_h / 2, x1, y_out + bar_h / 2), Some(net), &format!("{net}.eval_bar"));
        d.cut(&mut cell, Layer::Via1, Point::new(col, y_out), net, &format!("{net}.via_eval"));
        bar_ends.push((x0, x1));
    }
    if bar_ends[0].1 + k.m1s > bar_ends[1].0 {
        bail!("{name}: the Y_N and Y output bars touch");
    }

    // Gates: one poly line per segment, extended to the contact's pad; end caps elsewhere.
    for l in 0..levels {
        let y = y_lv[l];
        for (s0, s1, inp) in &plan.segs[l] {
            let mut x0 = xs[*s0] - we / 2 - k.endcap;
            let mut x1 = xs[*s1] + we / 2 + k.endcap;
            for c in plan.contacts.iter().filter(|c| c.level == l && &c.input == inp && c.strip >= *s0 && c.strip <= *s1) {
                let cx = cont_x(c);
                x0 = x0.min(cx - h - k.cnt_poly);
                x1 = x1.max(cx + h + k.cnt_poly);
            }
            cell.rect(Layer::GatPoly, Rect::new(x0, y - hl, x1, y + hl), Some(inp), &format!("{inp}.eval_gate"));
        }
    }
    // Gate contacts, their pads and Via1.
    for c in &plan.contacts {
        let y = y_lv[c.level];
        let (cx, col) = (cont_x(c), col_x(c));
        let inp = c.input.as_str();
        cell.rect(Layer::GatPoly, Rect::new(cx - h - k.cnt_poly, y - h - k.cnt_poly, cx + h + k.cnt_poly, y + h + k.cnt_poly), Some(inp), &format!("{inp}.gate_pad"));
        d.cut(&mut cell, Layer::Cont, Point::new(cx, y), inp, &format!("{inp}.gate_contact"));
        let p = Rect::centered(col, y, k.pad, k.pad);
        let p = p.union(&Rect::new(cx - h, y - h, cx + h, y + h));
        cell.rect(Layer::Metal1, p, Some(inp), &format!("{inp}.gate_pad_m1"));
        d.cut(&mut cell, Layer::Via1, Point::new(col, y), inp, &format!("{inp}.via_gate"));
    }
    // Join lines: Metal1 beside the strips with a Via1 on each pin column, or Metal3 over them
    // with a Via2.
    for (inp, j) in &routing.joins {
        let mut cols: Vec<Coord> = vec![];
        for c in plan.contacts.iter().filter(|c| &c.input == inp) {
            let x = col_x(c);
            if !cols.contains(&x) {
                cols.push(x);
            }
        }
        let x0 = cols.iter().min().unwrap() - k.v1 / 2 - k.v1end;
        let x1 = cols.iter().max().unwrap() + k.v1 / 2 + k.v1end;
        match *j {
            Join::M1(y) => {
                let line = Rect::new(x0, y - k.vline / 2, x1, y + k.vline / 2);
                cell.rect(Layer::Metal1, line, Some(inp), &format!("{inp}.join"));
                nets.m1_pin.entry(inp.clone()).or_default().push(line);
                for &col in &cols {
                    d.cut(&mut cell, Layer::Via1, Point::new(col, y), inp, &format!("{inp}.via_join"));
                }
            }
            Join::M3(y) => {
                let v2 = r.nm("V2.a");
                let e = r.nm("V2.c1");
                let hw = (m3w / 2).max(v2 / 2 + r.nm("M3.c"));
                let x0 = cols.iter().min().unwrap() - v2 / 2 - e;
                let x1 = cols.iter().max().unwrap() + v2 / 2 + e;
                cell.rect(Layer::Metal3, Rect::new(x0, y - hw, x1, y + hw), Some(inp), &format!("{inp}.join_m3"));
                for &col in &cols {
                    d.cut(&mut cell, Layer::Via2, Point::new(col, y), inp, &format!("{inp}.via_join_m3"));
                }
            }
        }
    }
    // Pins: the Metal2 of each input's columns, as routed.
    for (i, c) in plan.contacts.iter().enumerate() {
        if let Some((y0, y1)) = routing.m2[i] {
            let col = col_x(c);
            nets.m2(&mut cell, &c.input, Rect::new(col - k.m2w / 2, y0, col + k.m2w / 2, y1), &format!("{}.pin", c.input));
        }
    }

    // ---- spines: Metal2 from the latch's vias up to the evaluation array.
    let y_jog = up(lt.y_via + k.v1 / 2 + k.m2end + k.m2w, k.g); // just above the latch vias
    let y_low = lt.y_via - vend;
    for (net, from, to, y_top) in [("Y_N", lt.col_yn, j0, y_out + vend), ("Y", lt.col_y, j_end, y_out + vend)] {
        nets.m2(&mut cell, net, Rect::new(from - k.m2w / 2, y_low, from + k.m2w / 2, y_jog + k.m2w / 2), &format!("{net}.spine"));
        if from != to {
            nets.m2(&mut cell, net, Rect::new(to.min(from) - k.m2w / 2, y_jog - k.m2w / 2, to.max(from) + k.m2w / 2, y_jog + k.m2w / 2), &format!("{net}.spine"));
        }
        nets.m2(&mut cell, net, Rect::new(to - k.m2w / 2, y_jog - k.m2w / 2, to + k.m2w / 2, y_top), &format!("{net}.spine"));
    }
    // PC: straight up from the latch to the evaluation PC bar (PFAL), or far enough to cross
    // every phase track (ECRL, 2N-2N2P).
    let tw = template::phase_track_width(r);
    let pc_top = match spec.source {
        Source::Pc => y_src + vend,
        Source::Vss => template::phase_track_y(3) + tw / 2 + k.m2end + k.m2w,
    };
    nets.m2(&mut cell, "PC", Rect::new(lt.col_pc - k.m2w / 2, y_low, lt.col_pc + k.m2w / 2, pc_top), "PC.spine");
    for kk in 0..4 {
        let y = template::phase_track_y(kk);
        if !(y_low <= y - tw / 2 && pc_top >= y + tw / 2) {
            bail!("{name}: the PC spine does not cross phase track {kk}");
        }
    }

    // ---- pins and obstructions.
    for inp in spec.inputs {
        let Some(rs) = nets.m2.get(*inp) else { bail!("{name}: input {inp} has no gate") };
        for r2 in rs.clone() {
            cell.pin(inp, Layer::Metal2, r2, PinDir::Input, PinUse::Signal);
        }
        for r1 in nets.m1_pin.get(*inp).cloned().unwrap_or_default() {
            cell.obs.push((Layer::Metal1, r1));
        }
    }
    for (net, dir, use_) in [("Y_N", PinDir::Output, PinUse::Signal), ("PC", PinDir::Inout, PinUse::Power), ("Y", PinDir::Output, PinUse::Signal)] {
        for r2 in nets.m2.get(net).cloned().unwrap_or_default() {
            cell.pin(net, Layer::Metal2, r2, dir, use_);
        }
    }
    let m1: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && !s.tag.as_deref().unwrap_or("").starts_with("rail") && !s.tag.as_deref().unwrap_or("").ends_with(".join"))
        .map(|s| s.geom.bbox())
        .collect();
    cell.obs.extend(m1.into_iter().map(|r| (Layer::Metal1, r)));
    Ok(cell)
}
