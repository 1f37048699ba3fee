//! A block of adiabatic cells with its CMOS cells, placed and pre-wired by construction from a
//! description (`Design`): the shift register of src/chain.rs and the adder of src/adder.rs are
//! two descriptions built here. The data nets are left to OpenROAD (flow/chain/).
//!
//! Floor plan (y up):
//!   adiabatic rows (AdbSite, 7.56 um): adb_tap | cells | adb_tap ... every stretch <= 36 um; the
//!   adiabatic instances in the description's order, `per_row` to a row, even rows left to right
//!   and odd rows right to left (a snake: consecutive instances stay neighbours at the row ends)
//!   an even number of CoreSite rows (R0, MX, R0, ...) below them: the CMOS cells, packed
//!   first-fit by decreasing width into rows as wide as the widest adiabatic row or the widest
//!   CMOS cell
//!   left of the rows, the strap region: Metal4 straps VSS, VDD, PC0..PC3 from bottom to top.
//! By construction: each adiabatic instance's PC spine (its own cell's PC pin) gets one Via2 onto
//! its own phase's Metal3 track; each row's tracks run left into the strap region and meet their
//! Metal4 strap in a Via3; every rail runs left to its VSS or VDD strap; each CMOS pin on a phase
//! net gets a Metal3 feed from its strap and a via stack. Those wires are DEF special nets;
//! everything else is routed. Block pins: supplies and phases on their straps' top ends, the
//! design's signal ports on the right edge (Metal3).
//!
//! The CDL and Verilog are written from the description (never from the layout). The layout's
//! Via2 lands on the track `Inst::phase` names, the CDL joins the PC pin to the net the pins name:
//! the kit's LVS of the routed block compares the two (a planted fault makes them differ).

use crate::def::{Def, DefComponent, DefNet, DefPin, DefRow, DefVia};
use crate::geom::{Coord, Orient, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::tech::{Layer, Purpose, Rules};
use crate::template::{self, CELL_H, M2_PITCH, ROW_H, SITE_W};
use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, HashMap, HashSet};

/// Longest stretch of adiabatic cells between two taps (every diffusion within 18 um of a tie).
pub const TAP_STRETCH: Coord = 36_000;

/// Fewest adiabatic instances per row the default aspect uses: the 8- and 32-stage chains keep
/// the one- and two-row floor plans flow/chain signs off.
pub const MIN_DEFAULT_PER_ROW: usize = 16;

/// The families whose cells sit in the adiabatic rows on one power clock (one PC pin).
pub const ADIABATIC_FAMILIES: [&str; 3] = ["PFAL", "ECRL", "2N-2N2P"];

/// The phase nets, and the supplies, in the order of their straps (bottom to top = left to right).
pub const STRAPS: [&str; 6] = ["VSS", "VDD", "PC0", "PC1", "PC2", "PC3"];

/// One instance of a design.
pub struct Inst {
    pub name: String,
    pub cell: String,
    /// (pin, net) of every pin but the supplies (VDD, VSS join their rails).
    pub pins: Vec<(&'static str, String)>,
    /// Adiabatic instances: the phase track the Via2 on the cell's PC spine lands on (the PC pin's
    /// net, except in a planted fault). None: a CMOS instance in the CoreSite rows.
    pub phase: Option<usize>,
}

/// A block's description: everything build_from needs, and everything its netlists hold.
pub struct Design {
    pub name: String,
    /// The instances: the adiabatic ones in placement order; the CMOS ones in the order their
    /// phase feeds are laid (and for equal widths, packed). The order of the whole list is the
    /// order of each net's connections in the DEF.
    pub insts: Vec<Inst>,
    /// The block's signal ports with their DEF directions ("INPUT", "OUTPUT"); the supplies and
    /// phases (PC0..PC3, VDD, VSS) follow them as ports of every block.
    pub ports: Vec<(String, &'static str)>,
    /// Adiabatic instances per row; None: the default aspect (default_per_row).
    pub per_row: Option<usize>,
    /// What the progress line and the summary say is placed, e.g. "8 stages".
    pub what: String,
    /// The end of the summary line (after the floor plan).
    pub note: String,
    /// The CDL's and Verilog's first line: "written from {origin}".
    pub origin: String,
    /// The design's own cells (not in the library's cell list): name and hand-written CDL.
    pub own_cdl: Vec<(&'static str, &'static str)>,
}

pub struct Placed {
    pub name: String,
    pub cell: String,
    pub xf: Transform,
}

pub struct BlockOut {
    pub name: String,
    pub top: Cell,
    pub def: Def,
    pub cdl: String,
    pub verilog: String,
    pub used_cells: Vec<String>,
    pub summary: String,
}

/// The hand-written CDL of a cell a block uses: the library's, or one of the design's own cells
/// (`own`: name, CDL text).
fn cdl_of(cell: &str, own: &[(&'static str, &'static str)]) -> Option<&'static str> {
    if let Some((_, t)) = own.iter().find(|(n, _)| *n == cell) {
        return Some(t);
    }
    crate::cells::find(cell).map(|d| d.cdl)
}

pub fn pin_rects(c: &Cell, pin: &str) -> Vec<(Layer, Rect)> {
    c.pins.iter().filter(|p| p.name == pin).flat_map(|p| p.shapes.clone()).collect()
}

/// Width of one adiabatic row holding cells of these widths in this order, with its taps: a tap
/// at both ends and one before a cell that would make the stretch since the last tap longer than
/// TAP_STRETCH (the rule of the placement below).
fn packed_width(widths: impl Iterator<Item = Coord>, tap_w: Coord) -> Coord {
    let mut x = tap_w;
    let mut since_tap = 0;
    for w in widths {
        if since_tap + w > TAP_STRETCH {
            x += tap_w;
            since_tap = 0;
        }
        x += w;
        since_tap += w;
    }
    x + tap_w
}

/// Width of an adiabatic row of `n` cells of one width `w` with its taps.
fn row_width_uniform(n: usize, tap_w: Coord, w: Coord) -> Coord {
    let per_stretch = (TAP_STRETCH / w).max(1) as usize;
    let taps = 2 + n.saturating_sub(1) / per_stretch;
    taps as Coord * tap_w + n as Coord * w
}

/// Widths of the adiabatic instances in placement order.
fn adb_widths(lib: &Library, d: &Design) -> Result<Vec<Coord>> {
    let mut out = vec![];
    let mut cache: HashMap<&str, Coord> = HashMap::new();
    for i in d.insts.iter().filter(|i| i.phase.is_some()) {
        let w = match cache.get(i.cell.as_str()) {
            Some(w) => *w,
            None => {
                let w = get(lib, &i.cell)?.size.0;
                cache.insert(&i.cell, w);
                w
            }
        };
        out.push(w);
    }
    Ok(out)
}

/// The widest adiabatic row at `per_row` instances a row (snake order, taps included).
fn adb_row_width(widths: &[Coord], per_row: usize, tap_w: Coord) -> Coord {
    let n = widths.len();
    if n > 0 && widths.iter().all(|&w| w == widths[0]) {
        // One width: the first row is the widest (linear time for the default aspect's search).
        return row_width_uniform(per_row.min(n), tap_w, widths[0]);
    }
    let mut best = 0;
    for (row, chunk) in widths.chunks(per_row.max(1)).enumerate() {
        let w = if row % 2 == 0 { packed_width(chunk.iter().copied(), tap_w) } else { packed_width(chunk.iter().rev().copied(), tap_w) };
        best = best.max(w);
    }
    best
}

fn get<'a>(lib: &'a Library, c: &str) -> Result<&'a Cell> {
    lib.get(c).ok_or_else(|| anyhow!("block: cell {c} is not in the library"))
}

/// The CMOS cells of a design (every instance not in an adiabatic row), in the design's order:
/// (instance, cell, number of its pins on a phase line, each of which gets a Metal3 feed).
fn cmos_cells(d: &Design) -> Vec<(String, String, usize)> {
    d.insts
        .iter()
        .filter(|i| i.phase.is_none())
        .map(|i| {
            let feeds = i.pins.iter().filter(|(_, n)| n.starts_with("PC")).count();
            (i.name.clone(), i.cell.clone(), feeds)
        })
        .collect()
}

/// Phase-pin feeds a CoreSite row holds: every feed runs from the strap region on its own Metal3
/// track, and a row's pins reach only the tracks over that row and its neighbours.
const FEEDS_PER_ROW: usize = 4;

/// CoreSite rows of the CMOS cells: first fit by decreasing width into rows of `row_w`, at most
/// FEEDS_PER_ROW phase feeds a row; an even number of rows (the adiabatic rows start on a VSS
/// rail). Returns indices into `cells` (width, feeds).
fn pack_cmos(cells: &[(Coord, usize)], row_w: Coord) -> Vec<Vec<usize>> {
    let mut order: Vec<usize> = (0..cells.len()).collect();
    order.sort_by_key(|&i| (-cells[i].0, i));
    let mut rows: Vec<(Coord, usize, Vec<usize>)> = vec![];
    for i in order {
        let (w, f) = cells[i];
        match rows.iter_mut().find(|r| r.0 + w <= row_w && r.1 + f <= FEEDS_PER_ROW) {
            Some(r) => {
                r.0 += w;
                r.1 += f;
                r.2.push(i);
            }
            None => rows.push((w, f, vec![i])),
        }
    }
    let mut rows: Vec<Vec<usize>> = rows.into_iter().map(|r| r.2).collect();
    if rows.len() % 2 == 1 {
        rows.push(vec![]);
    }
    rows
}

/// Width and CoreSite rows of a design's CMOS region when its adiabatic rows are `adb_w` wide.
fn cmos_region(lib: &Library, d: &Design, adb_w: Coord) -> Result<(Coord, Vec<Vec<usize>>)> {
    let mut w = vec![];
    for (_, c, f) in cmos_cells(d) {
        w.push((get(lib, &c)?.size.0, f));
    }
    let row_w = adb_w.max(w.iter().map(|x| x.0).max().unwrap_or(0));
    Ok((row_w, pack_cmos(&w, row_w)))
}

/// The default adiabatic instances per row: the multiple of 4, at least MIN_DEFAULT_PER_ROW,
/// whose block is closest to square (the CoreSite rows of the CMOS cells below the adiabatic
/// rows count in both sides). Small designs keep 16 per row; long ones get rows growing with the
/// square root of the count.
pub fn default_per_row(lib: &Library, d: &Design) -> Result<usize> {
    let widths = adb_widths(lib, d)?;
    let n = widths.len();
    let tap_w = get(lib, "adb_tap")?.size.0;
    let aspect = |p: usize| -> Result<f64> {
        let rows = n.div_ceil(p) as f64;
        let (w, cr) = cmos_region(lib, d, adb_row_width(&widths, p, tap_w))?;
        let h = (cr.len() as Coord * ROW_H) as f64 + rows * CELL_H as f64;
        Ok((w as f64 / h).ln().abs())
    };
    let mut best = MIN_DEFAULT_PER_ROW;
    let mut best_a = aspect(best)?;
    let mut p = MIN_DEFAULT_PER_ROW;
    while p < n {
        p += 4;
        let a = aspect(p)?;
        if a < best_a {
            best = p;
            best_a = a;
        }
    }
    Ok(best)
}

/// Check a description against the library before any work: unique instance names, known cells,
/// adiabatic cells (one PC pin) with a phase and CMOS cells without, pins the cell's CDL has,
/// phase nets PC0..PC3 only, no two nets or ports differing in case only (SPICE and the kit's LVS
/// read names without case), ports on nets.
pub fn check_design(lib: &Library, d: &Design) -> Result<()> {
    let name = &d.name;
    let own = &d.own_cdl[..];
    let mut seen = HashSet::new();
    let mut ports_of: HashMap<&str, Vec<String>> = HashMap::new();
    for i in &d.insts {
        if !seen.insert(i.name.as_str()) {
            bail!("{name}: instance {} twice", i.name);
        }
        let c = get(lib, &i.cell)?;
        let family = crate::cells::find(&i.cell).map(|f| f.family);
        let adiabatic = family.is_some_and(|f| ADIABATIC_FAMILIES.contains(&f));
        match (adiabatic, i.phase) {
            (true, None) => bail!("{name}: {} ({}) is an adiabatic cell without a phase", i.name, i.cell),
            (false, Some(_)) => bail!("{name}: {} ({}) has a phase but is not a one-clock adiabatic cell", i.name, i.cell),
            (true, Some(p)) if p > 3 => bail!("{name}: {} phase {p}: 0..3", i.name),
            (true, Some(_)) if pin_rects(c, "PC").is_empty() => bail!("{name}: {} has no PC pin", i.cell),
            _ => {}
        }
        if !ports_of.contains_key(i.cell.as_str()) {
            let text = cdl_of(&i.cell, own).ok_or_else(|| anyhow!("{name}: {} has no CDL", i.cell))?;
            let p = crate::cdl::subckt_ports(text, &i.cell).unwrap_or_default();
            if p.is_empty() {
                bail!("{name}: the CDL of {} has no .SUBCKT {}", i.cell, i.cell);
            }
            ports_of.insert(&i.cell, p);
        }
        let cp = &ports_of[i.cell.as_str()];
        for (p, net) in &i.pins {
            if !cp.iter().any(|q| q == p) {
                bail!("{name}: {}: {} has no pin {p}", i.name, i.cell);
            }
            if net.starts_with("PC") && !STRAPS[2..].contains(&net.as_str()) {
                bail!("{name}: {}/{p} on {net}: the phase nets are PC0..PC3", i.name);
            }
            if net == "VDD" || net == "VSS" {
                bail!("{name}: {}/{p} on {net}: the supplies join the rails only", i.name);
            }
        }
        if i.phase.is_some() && !i.pins.iter().any(|(p, _)| *p == "PC") {
            bail!("{name}: {} has no net on its PC pin", i.name);
        }
    }
    let mut all: HashSet<String> = HashSet::new();
    for i in &d.insts {
        all.extend(i.pins.iter().map(|(_, n)| n.clone()));
    }
    for (p, _) in &d.ports {
        if !all.contains(p) {
            bail!("{name}: port {p} is on no instance pin");
        }
    }
    all.extend(d.ports.iter().map(|(p, _)| p.clone()));
    let lower: HashSet<String> = all.iter().map(|x| x.to_lowercase()).collect();
    if lower.len() != all.len() {
        bail!("{name}: two nets differ in case only");
    }
    Ok(())
}

/// Place and pre-wire a design: its construction cell, DEF, CDL and Verilog.
pub fn build_from(lib: &Library, r: &Rules, design: &Design, progress: &mut dyn FnMut(&str)) -> Result<BlockOut> {
    check_design(lib, design)?;
    let own = &design.own_cdl[..];
    let n_adb = design.insts.iter().filter(|i| i.phase.is_some()).count();
    if n_adb == 0 {
        bail!("{}: no adiabatic instance", design.name);
    }
    let per_row = match design.per_row {
        Some(0) => bail!("{}: a row holds at least one adiabatic instance", design.name),
        Some(p) => p,
        None => default_per_row(lib, design)?,
    };
    let name = design.name.clone();
    let tap = get(lib, "adb_tap")?;
    let desc = &design.insts;
    // Instance name -> index in desc (lookups below stay O(1): construction is linear in N).
    let desc_ix: HashMap<&str, usize> = desc.iter().enumerate().map(|(i, d)| (d.name.as_str(), i)).collect();
    let adb: Vec<usize> = (0..desc.len()).filter(|&i| desc[i].phase.is_some()).collect();
    let widths_adb = adb_widths(lib, design)?;
    let mut placed: Vec<Placed> = vec![];

    // ---- strap region
    let straps = STRAPS;
    let strap_w: Coord = 440;
    let strap_x = |k: usize| (2 * k as Coord + 2) * M2_PITCH; // 0.96, 1.92, ...
    let x0 = strap_x(straps.len()) + M2_PITCH; // first site of the rows

    // ---- CMOS rows: as wide as the adiabatic rows (or the widest CMOS cell), R0, MX, R0, ...
    let adb_w = adb_row_width(&widths_adb, per_row, tap.size.0);
    let cm = cmos_cells(design);
    let (_, cmos_rows) = cmos_region(lib, design, adb_w)?;
    let n_cmos = cmos_rows.len();
    let mut widths = vec![];
    for (ri, row) in cmos_rows.iter().enumerate() {
        let mut x = x0;
        for &i in row {
            let c = get(lib, &cm[i].1)?;
            let xf = if ri % 2 == 0 {
                Transform::new(Orient::R0, x, ri as Coord * ROW_H)
            } else {
                Transform::new(Orient::MX, x, (ri as Coord + 1) * ROW_H)
            };
            placed.push(Placed { name: cm[i].0.clone(), cell: c.name.clone(), xf });
            x += c.size.0;
        }
        widths.push(x - x0);
    }
    // ---- adiabatic rows: taps at both ends and within TAP_STRETCH.
    let n_rows = n_adb.div_ceil(per_row);
    progress(&format!("{name}: placing {}, {per_row} per row, in {n_rows} adiabatic row(s)", design.what));
    let y_adb0 = n_cmos as Coord * ROW_H;
    for row in 0..n_rows {
        let y = y_adb0 + row as Coord * CELL_H;
        let first = row * per_row;
        let last = (first + per_row).min(n_adb);
        let mut x = x0;
        let mut since_tap = 0;
        let mut ti = 0;
        let mut push_tap = |x: &mut Coord, placed: &mut Vec<Placed>| {
            placed.push(Placed { name: format!("tap_r{row}_{ti}"), cell: "adb_tap".into(), xf: Transform::new(Orient::R0, *x, y) });
            ti += 1;
            *x += tap.size.0;
        };
        push_tap(&mut x, &mut placed);
        // Even rows run left to right, odd rows right to left (a snake), so consecutive
        // instances stay neighbours at the row ends.
        let order: Vec<usize> = if row % 2 == 0 { (first..last).collect() } else { (first..last).rev().collect() };
        for k in order {
            let w = widths_adb[k];
            if since_tap + w > TAP_STRETCH {
                push_tap(&mut x, &mut placed);
                since_tap = 0;
            }
            let inst = &desc[adb[k]];
            placed.push(Placed { name: inst.name.clone(), cell: inst.cell.clone(), xf: Transform::new(Orient::R0, x, y) });
            x += w;
            since_tap += w;
        }
        push_tap(&mut x, &mut placed);
        widths.push(x - x0);
    }
    let top_y = y_adb0 + n_rows as Coord * CELL_H;
    let width = x0 + widths.iter().copied().max().unwrap() + 2 * M2_PITCH;
    let width = (width + SITE_W - 1) / SITE_W * SITE_W;
    progress(&format!("{name}: {} instances placed; construction wiring", placed.len()));

    // ---- construction wiring, per net
    let mut special: BTreeMap<String, (Vec<(Layer, Rect)>, Vec<(String, Coord, Coord)>)> = BTreeMap::new();
    let m4w = strap_w;
    for (k, net) in straps.iter().enumerate() {
        let x = strap_x(k);
        special.entry(net.to_string()).or_default().0.push((Layer::Metal4, Rect::new(x - m4w / 2, 0, x + m4w / 2, top_y)));
    }
    // Rails: every VSS and VDD rail runs left to its strap (Metal1), with a via stack up to Metal4.
    let mut rails: Vec<(Coord, &str)> = (0..=n_cmos).map(|k| (k as Coord * ROW_H, if k % 2 == 0 { "VSS" } else { "VDD" })).collect();
    for row in 0..n_rows {
        let y = y_adb0 + row as Coord * CELL_H;
        rails.push((y + ROW_H, "VDD"));
        rails.push((y + CELL_H, "VSS"));
    }
    for (y, net) in &rails {
        let k = straps.iter().position(|s| s == net).unwrap();
        let x = strap_x(k);
        let e = special.entry(net.to_string()).or_default();
        e.0.push((Layer::Metal1, Rect::new(x - m4w / 2, y - template::RAIL_W / 2, x0, y + template::RAIL_W / 2)));
        for v in ["V1", "V2", "V3"] {
            e.1.push((format!("{v}_rail"), x, *y));
        }
    }
    // Phase tracks: each adiabatic row's four tracks run left to their straps; Via3 there.
    let tw = template::phase_track_width(r);
    for row in 0..n_rows {
        let y = y_adb0 + row as Coord * CELL_H;
        for k in 0..4 {
            let ty = y + template::phase_track_y(k);
            let net = format!("PC{k}");
            let x = strap_x(2 + k);
            let e = special.entry(net).or_default();
            e.0.push((Layer::Metal3, Rect::new(x - m4w / 2, ty - tw / 2, x0, ty - tw / 2 + tw)));
            e.1.push(("V3_track".into(), x, ty));
        }
    }
    // Adiabatic instances: one Via2 where the cell's own PC spine crosses its phase's track.
    let mut spines: HashMap<&str, [Option<Coord>; 4]> = HashMap::new();
    for p in &placed {
        let Some(&di) = desc_ix.get(p.name.as_str()) else { continue };
        let Some(ph) = desc[di].phase else { continue };
        if !spines.contains_key(p.cell.as_str()) {
            let pc = pin_rects(get(lib, &p.cell)?, "PC");
            let mut spine_x: [Option<Coord>; 4] = [None; 4];
            for (k, sx) in spine_x.iter_mut().enumerate() {
                let ty_local = template::phase_track_y(k);
                *sx = pc.iter().find(|(l, rr)| *l == Layer::Metal2 && rr.y0 <= ty_local - tw / 2 && rr.y1 >= ty_local + tw / 2).map(|s| s.1.center().x);
            }
            spines.insert(&p.cell, spine_x);
        }
        let ty_local = template::phase_track_y(ph);
        let sx = spines[p.cell.as_str()][ph].ok_or_else(|| anyhow!("{name}: {}'s PC spine does not cross track {ph}", p.cell))?;
        let c = p.xf.point(crate::geom::Point::new(sx, ty_local));
        special.entry(format!("PC{ph}")).or_default().1.push(("V2_drop".into(), c.x, c.y));
    }
    // CMOS pins on a phase: a Metal3 feed from the strap on its own 0.42 um track, then down to
    // the pin: a Via2 onto a Metal2 pin, or a Metal2 "elevator" (Via1 on the Metal1 pin, a Metal2
    // segment to the feed, Via2) placed where it keeps M2.b from the cell's own Metal2.
    let mut used_y: Vec<(Coord, Coord, Coord)> = vec![]; // (y, x0, x1) of feeds placed
    let m3p = template::M3_PITCH;
    let m2w = r.nm("M2.a");
    let m2s = r.nm("M2.b");
    let m1s = r.nm("M1.b");
    let cmos_top = y_adb0;
    for inst in desc.iter().filter(|i| i.phase.is_none()) {
        let (inst, cell, pins) = (&inst.name, &inst.cell, &inst.pins);
        for (pin, net) in pins {
            if !net.starts_with("PC") {
                continue;
            }
            let p = placed.iter().find(|p| &p.name == inst).unwrap(); // the CMOS instances, before the adiabatic rows
            let c = get(lib, cell)?;
            let k = straps.iter().position(|s| s == net).unwrap();
            let sx = strap_x(k);
            // The cell's own Metal2, placed.
            let own_m2: Vec<Rect> = c
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal2 && s.purpose == Purpose::Drawing)
                .map(|s| p.xf.rect(&s.geom.bbox()))
                .collect();
            let own_m1: Vec<Rect> = c
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal1 && s.purpose == Purpose::Drawing)
                .map(|s| p.xf.rect(&s.geom.bbox()))
                .collect();
            let via1_pad = via_defs(r).into_iter().find(|v| v.name == "V1_pin").unwrap().rects[0].1;
            let feed_free = |y: Coord, xc: Coord| {
                y > m3p && y < cmos_top - m3p && used_y.iter().all(|&(uy, ux0, ux1)| (uy - y).abs() >= m3p || ux1 < sx.min(xc) - 500 || ux0 > sx.max(xc) + 500)
            };
            let mut choice: Option<(Coord, Coord, Option<Coord>)> = None; // (x, feed y, elevator from y)
            'shapes: for (l, rr) in pin_rects(c, pin) {
                let ar = p.xf.rect(&rr);
                if l == Layer::Metal2 && ar.height() >= ar.width() {
                    let xc = ar.center().x;
                    let mut y = (ar.y0 + 145 + m3p - 1).div_euclid(m3p) * m3p;
                    while y + 145 <= ar.y1 {
                        if feed_free(y, xc) {
                            choice = Some((xc, y, None));
                            break 'shapes;
                        }
                        y += m3p;
                    }
                } else if l == Layer::Metal1 {
                    // Candidate elevator columns along the pin, every 5 nm: the Via1's Metal1 pad
                    // keeps M1.b from the cell's other Metal1, the elevator M2.b from its Metal2.
                    let yp = ar.center().y;
                    let pad = via1_pad.translate(0, yp);
                    let mut x = ar.x0;
                    while x <= ar.x1 {
                        let pd = pad.translate(x, 0);
                        let m1_clear = own_m1.iter().filter(|o| !o.intersection(&ar).is_some()).all(|o| {
                            o.x1 + m1s <= pd.x0 || pd.x1 + m1s <= o.x0 || o.y1 + m1s <= pd.y0 || pd.y1 + m1s <= o.y0
                        });
                        if !m1_clear {
                            x += 5;
                            continue;
                        }
                        for dy in 1..8 {
                            for sgn in [1, -1] {
                                let y = ((yp + sgn * dy * m3p) / m3p) * m3p;
                                if !feed_free(y, x) {
                                    continue;
                                }
                                let el = Rect::new(x - m2w / 2, yp.min(y) - 145, x + m2w / 2, yp.max(y) + 145);
                                let clear = own_m2.iter().all(|o| {
                                    o.x1 + m2s <= el.x0 || el.x1 + m2s <= o.x0 || o.y1 + m2s <= el.y0 || el.y1 + m2s <= o.y0
                                });
                                if clear {
                                    choice = Some((x, y, Some(yp)));
                                    break 'shapes;
                                }
                            }
                        }
                        x += 5;
                    }
                }
            }
            let Some((xc, yy, elev)) = choice else { bail!("{name}: no free Metal3 feed for {inst}/{pin} ({net})") };
            let e = special.entry(net.clone()).or_default();
            e.0.push((Layer::Metal3, Rect::new(sx - m4w / 2, yy - tw / 2, xc + 145, yy - tw / 2 + tw)));
            e.1.push(("V3_track".into(), sx, yy));
            e.1.push(("V2_drop".into(), xc, yy));
            if let Some(yp) = elev {
                e.0.push((Layer::Metal2, Rect::new(xc - m2w / 2, yp.min(yy) - 145, xc + m2w / 2, yp.max(yy) + 145)));
                e.1.push(("V1_pin".into(), xc, yp));
            }
            used_y.push((yy, sx.min(xc), sx.max(xc)));
        }
    }

    // ---- the construction cell (placement and special wiring), for checks and the DEF
    progress(&format!("{name}: construction cell, DEF, CDL and Verilog"));
    let mut top = Cell::new(&name, width, top_y, template::CORE_SITE);
    for p in &placed {
        top.instance(&p.cell, &p.name, p.xf);
    }
    let vias = via_defs(r);
    for (net, (rects, vs)) in &special {
        for (l, rr) in rects {
            top.rect(*l, *rr, Some(net), "construction");
        }
        for (v, x, y) in vs {
            let d = vias.iter().find(|d| &d.name == v).unwrap();
            for (l, rr) in &d.rects {
                top.rect(*l, rr.translate(*x, *y), Some(net), "construction via");
            }
        }
    }
    // Block pins: supplies and phases on their straps' top ends; the signal ports on the right
    // edge (Metal3), for the router.
    let mut pins = vec![];
    for (k, net) in straps.iter().enumerate() {
        let x = strap_x(k);
        let rr = Rect::new(x - m4w / 2, top_y - 1000, x + m4w / 2, top_y);
        let use_ = if *net == "VSS" { "GROUND" } else { "POWER" };
        pins.push(DefPin { name: net.to_string(), dir: "INOUT", use_, layer: Layer::Metal4, rect: rr, special: true });
        top.shapes.push(crate::layout::Shape { layer: Layer::Metal4, purpose: Purpose::Pin, geom: crate::layout::Geometry::Rect(rr), net: Some(net.to_string()), tag: Some("block pin".into()) });
        top.labels.push(crate::layout::Label { layer: Layer::Metal4, text: net.to_string(), at: rr.center() });
    }
    let signal_pins = &design.ports;
    // Long enough for M3.d on its own (the router may reach it from another layer with a via).
    let pin_len = ((r.nm2("M3.d") as Coord + tw - 1) / tw + 10) / 10 * 10;
    let pin_len = pin_len.max(400);
    // Every fourth Metal3 track from the top; closer (every third, second, every track) when the
    // block is too low for that. Nothing else reaches that far right on Metal3.
    let np = signal_pins.len() as Coord;
    let Some(step) = [4, 3, 2, 1].into_iter().map(|k| k * m3p).find(|s| top_y - (np + 1) * s >= m3p) else {
        bail!("{name}: {} signal pins do not fit on the block's right edge ({:.2} um high)", signal_pins.len(), top_y as f64 / 1000.0)
    };
    for (i, (pn, dir)) in signal_pins.iter().enumerate() {
        let y = top_y - (i as Coord + 2) * step;
        let rr = Rect::new(width - pin_len, y - tw / 2, width, y - tw / 2 + tw);
        pins.push(DefPin { name: pn.clone(), dir, use_: "SIGNAL", layer: Layer::Metal3, rect: rr, special: false });
    }

    // ---- nets
    let mut nets: BTreeMap<String, Vec<(String, String)>> = BTreeMap::new();
    for d in desc {
        for (pin, net) in &d.pins {
            nets.entry(net.clone()).or_default().push((d.name.clone(), pin.to_string()));
        }
    }
    for p in &placed {
        let c = get(lib, &p.cell)?;
        for pin in ["VDD", "VSS"] {
            if c.pins.iter().any(|q| q.name == pin) {
                nets.entry(pin.to_string()).or_default().push((p.name.clone(), pin.to_string()));
            }
        }
    }
    for (pn, _) in signal_pins {
        nets.entry(pn.clone()).or_default().push(("PIN".into(), pn.clone()));
    }
    let mut def_special = vec![];
    let mut def_nets = vec![];
    for (net, conns) in &nets {
        let is_special = straps.contains(&net.as_str());
        let (rects, vs) = special.remove(net).unwrap_or_default();
        let mut conns = conns.clone();
        if is_special {
            conns.push(("PIN".into(), net.clone()));
            let use_ = if net == "VSS" { "GROUND" } else { "POWER" };
            def_special.push(DefNet { name: net.clone(), conns, use_, rects, vias: vs });
        } else {
            def_nets.push(DefNet { name: net.clone(), conns, use_: "SIGNAL", rects: vec![], vias: vec![] });
        }
    }
    let mut rows = vec![];
    let sites = (width - x0) / SITE_W;
    for k in 0..n_cmos {
        let orient = if k % 2 == 0 { Orient::R0 } else { Orient::MX };
        rows.push(DefRow { name: format!("CORE_{k}"), site: template::CORE_SITE.into(), x: x0, y: k as Coord * ROW_H, orient, count: sites as usize, step: SITE_W });
    }
    for row in 0..n_rows {
        rows.push(DefRow {
            name: format!("ADB_{row}"),
            site: template::SITE_NAME.into(),
            x: x0,
            y: y_adb0 + row as Coord * CELL_H,
            orient: Orient::R0,
            count: sites as usize,
            step: SITE_W,
        });
    }
    let components = placed
        .iter()
        .map(|p| {
            // DEF places an instance by the lower-left of its placed outline.
            let c = lib.get(&p.cell).unwrap();
            let bb = p.xf.rect(&c.boundary());
            DefComponent { name: p.name.clone(), cell: p.cell.clone(), x: bb.x0, y: bb.y0, orient: p.xf.orient }
        })
        .collect();
    // The die holds the rails' outer halves too (they straddle the outermost row edges).
    let die = Rect::new(0, -template::RAIL_W, width, top_y + template::RAIL_W);
    let def = Def { design: name.clone(), die, rows, vias, components, pins, special: def_special, nets: def_nets };

    // ---- CDL and Verilog written from the description (never from the layout)
    let mut used: Vec<String> = placed.iter().map(|p| p.cell.clone()).collect();
    used.sort();
    used.dedup();
    let mut cdl = String::new();
    for u in &used {
        let d = cdl_of(u, own).ok_or_else(|| anyhow!("{name}: {u} has no CDL"))?;
        cdl.push_str(d);
        cdl.push('\n');
    }
    let mut ports: Vec<String> = signal_pins.iter().map(|p| p.0.clone()).collect();
    ports.extend(["PC0", "PC1", "PC2", "PC3", "VDD", "VSS"].iter().map(|s| s.to_string()));
    cdl.push_str(&format!("* {name}: written from {}\n.SUBCKT {name} {}\n", design.origin, ports.join(" ")));
    let mut v = format!("// {name}: structural netlist written from {}\nmodule {name} ({});\n", design.origin, ports.join(", "));
    for pn in &ports {
        let dir = match signal_pins.iter().find(|p| &p.0 == pn).map(|p| p.1) {
            Some("INPUT") => "input",
            Some("OUTPUT") => "output",
            _ => "inout",
        };
        v.push_str(&format!("  {dir} {pn};\n"));
    }
    let internal: Vec<&String> = nets.keys().filter(|n| !ports.contains(n)).collect();
    for n in &internal {
        v.push_str(&format!("  wire {n};\n"));
    }
    let mut ports_of: HashMap<&str, Vec<String>> = HashMap::new();
    for u in &used {
        ports_of.insert(u.as_str(), crate::cdl::subckt_ports(cdl_of(u, own).unwrap(), u).unwrap_or_default());
    }
    for p in &placed {
        let cports = &ports_of[p.cell.as_str()];
        let conn = |cp: &str| -> String {
            if cp == "VDD" || cp == "VSS" {
                return cp.to_string();
            }
            desc_ix.get(p.name.as_str()).and_then(|&i| desc[i].pins.iter().find(|(pp, _)| *pp == cp).map(|(_, n)| n.clone())).unwrap_or_else(|| format!("{}_{cp}_nc", p.name))
        };
        let names: Vec<String> = cports.iter().map(|cp| conn(cp)).collect();
        cdl.push_str(&format!("X{} {} {}\n", p.name, names.join(" "), p.cell));
        let vconn: Vec<String> = cports.iter().zip(&names).map(|(cp, n)| format!(".{cp}({n})")).collect();
        v.push_str(&format!("  {} {} ({});\n", p.cell, p.name, vconn.join(", ")));
    }
    cdl.push_str(".ENDS\n");
    v.push_str("endmodule\n");
    let summary = format!(
        "{name}: {} in {n_rows} adiabatic row(s) + {n_cmos} CoreSite rows, {} instances, {:.1} x {:.1} um; {}",
        design.what,
        placed.len(),
        width as f64 / 1000.0,
        top_y as f64 / 1000.0,
        design.note
    );
    Ok(BlockOut { name, top, def, cdl, verilog: v, used_cells: used, summary })
}

/// The vias of the construction wiring, sized from the enclosure rules.
fn via_defs(r: &Rules) -> Vec<DefVia> {
    let d = crate::layout::Draw::new(r);
    let mut out = vec![];
    let sq = |a: Coord| Rect::centered(0, 0, a, a);
    let v = r.nm("V1.a");
    // Via1 on a rail or an M1 pin: Metal1 and Metal2 pads for the cut, grown to their areas.
    for (name, from) in [("V1_pin", 1u8), ("V1_rail", 1)] {
        let c = sq(v);
        out.push(DefVia {
            name: name.into(),
            rects: vec![(Layer::metal(from), d.landing_pad(from, Layer::Via1, &c, false)), (Layer::Via1, c), (Layer::metal(from + 1), d.landing_pad(from + 1, Layer::Via1, &c, true))],
        });
    }
    for (name, lower) in [("V2_drop", 2u8), ("V2_rail", 2)] {
        let c = sq(v);
        // On a Metal2 spine (vertical) under a Metal3 track (horizontal): side enclosures only.
        let m2 = if name == "V2_drop" { Rect::new(-100, -145, 100, 145) } else { d.landing_pad(lower, Layer::Via2, &c, true) };
        let m3 = if name == "V2_drop" { Rect::new(-145, -100, 145, 100) } else { d.landing_pad(lower + 1, Layer::Via2, &c, false) };
        out.push(DefVia { name: name.into(), rects: vec![(Layer::Metal2, m2), (Layer::Via2, c), (Layer::Metal3, m3)] });
    }
    for (name, wide3) in [("V3_track", false), ("V3_rail", true)] {
        let c = sq(v);
        let m3 = if wide3 { d.landing_pad(3, Layer::Via3, &c, false) } else { Rect::new(-145, -100, 145, 100) };
        out.push(DefVia { name: name.into(), rects: vec![(Layer::Metal3, m3), (Layer::Via3, c), (Layer::Metal4, Rect::new(-220, -145, 220, 145))] });
    }
    out
}
