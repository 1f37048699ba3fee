//! The chain: a PFAL shift register of N buffer stages (stage k on power-clock phase k mod 4),
//! fed by if_sync and read by if_sense, with the four-phase generator's drivers and clamps on
//! chip and the inductor terminals brought out as pins. Placed and pre-wired by construction;
//! the data nets are left to OpenROAD (flow/chain/).
//!
//! The generator is the shipped one (reports/generator.md): four drivers (pcg_drv_hv by default, or
//! pcg_drv), four pcg_clamp_ref with their references made on chip by pcg_ref (a self-biased
//! diode stack from VDD, cdl/pcg_ref.cdl; a cell of the chain, built here from the CMOS row
//! generator), and pcg_start on PC0, which holds the ring through the supply ramp and kicks it.
//! `--clamp gs` builds the former generator's clamps (pcg_clamp_gs, no references) for comparison.
//!
//! Floor plan (y up):
//!   adiabatic rows (AdbSite, 7.56 um): adb_tap | stages | adb_tap ... every stretch <= 36 um
//!   an even number of CoreSite rows (R0, MX, R0, ...) below them: the CMOS cells (if_sync,
//!   if_sense, drivers, clamps, pcg_start, pcg_ref), packed first-fit by decreasing width into
//!   rows as wide as the adiabatic rows or the widest CMOS cell
//!   left of the rows, the strap region: Metal4 straps VSS, VDD, PC0..PC3 from bottom to top.
//! By construction: each stage's PC spine gets one Via2 onto its phase's Metal3 track; each row's
//! tracks run left into the strap region and meet their Metal4 strap in a Via3; every rail runs
//! left to its VSS or VDD strap; each CMOS pin on a phase (clamp PH, driver IN, if_sync PC,
//! if_sense EN, pcg_start PH) gets a Metal3 feed from its strap and a via stack. Those wires are
//! DEF special nets; everything else (data, LX, VREFP, VREFN) is routed.

use crate::def::{Def, DefComponent, DefNet, DefPin, DefRow, DefVia};
use crate::geom::{Coord, Orient, Rect, Transform};
use crate::layout::{Cell, Library, PinDir};
use crate::tech::{Layer, Purpose, Rules};
use crate::template::{self, CELL_H, M2_PITCH, ROW_H, SITE_W};
use anyhow::{Result, bail};
use std::collections::{BTreeMap, HashMap};

/// Longest stretch of adiabatic cells between two taps (every diffusion within 18 um of a tie).
const TAP_STRETCH: Coord = 36_000;

/// The largest chain the tool builds: 65536 stages make a block of about 1.4 x 1.4 mm (with the
/// default aspect) and take about a second and 0.3 GB; beyond that the views (a DEF, GDS,
/// CDL and Verilog of millions of instances) are of no use to the flow that routes and signs off.
pub const MAX_STAGES: usize = 65_536;

/// Fewest stages per row the default aspect uses: the 8- and 32-stage chains keep the one- and
/// two-row floor plans flow/chain signs off.
pub const MIN_DEFAULT_PER_ROW: usize = 16;

pub struct ChainSpec {
    pub stages: usize,
    /// Stages per adiabatic row; None: the default aspect (default_per_row).
    pub per_row: Option<usize>,
    /// pcg_clamp_ref (with pcg_ref) or pcg_clamp_gs.
    pub clamp: &'static str,
    /// pcg_drv_hv or pcg_drv.
    pub driver: &'static str,
    /// A planted fault for the tests: this stage's Via2 lands on the next phase's track.
    pub fault_stage: Option<usize>,
}

pub struct Placed {
    pub name: String,
    pub cell: String,
    pub xf: Transform,
}

pub struct ChainOut {
    pub name: String,
    pub top: Cell,
    pub def: Def,
    pub cdl: String,
    pub verilog: String,
    pub used_cells: Vec<String>,
    pub summary: String,
}

/// Nets of every instance pin, from the chain's description.
fn describe(spec: &ChainSpec) -> Vec<(String, String, Vec<(&'static str, String)>)> {
    let n = spec.stages;
    let mut v = vec![];
    // if_sync holds the first stage's input while PC0 rises: it runs on the phase before, PC3.
    v.push(("sync".into(), "if_sync".into(), vec![("D", "DIN".into()), ("PC", "PC3".into()), ("Y", "s0_a".into()), ("Y_N", "s0_an".into())]));
    for k in 0..n {
        v.push((
            format!("stage{k}"),
            "pfal_buf_x1".into(),
            vec![
                ("A", format!("s{k}_a")),
                ("A_N", format!("s{k}_an")),
                ("Y", format!("s{}_a", k + 1)),
                ("Y_N", format!("s{}_an", k + 1)),
                ("PC", format!("PC{}", k % 4)),
            ],
        ));
    }
    // if_sense captures the last stage (phase 3) while PC0 rises, during that stage's hold.
    v.push(("sense".into(), "if_sense".into(), vec![("A", format!("s{n}_a")), ("A_N", format!("s{n}_an")), ("EN", "PC0".into()), ("Q", "DOUT".into())]));
    for k in 0..4 {
        // Driver k: IN on the next phase line, OUT through the external inductor onto line k.
        v.push((format!("drv{k}"), spec.driver.into(), vec![("IN", format!("PC{}", (k + 1) % 4)), ("OUT", format!("LX{k}"))]));
    }
    let refs = spec.clamp == "pcg_clamp_ref";
    for k in 0..4 {
        let mut pins = vec![("PH", format!("PC{k}"))];
        if refs {
            pins.push(("VREFP", "VREFP".into()));
            pins.push(("VREFN", "VREFN".into()));
        }
        v.push((format!("clamp{k}"), spec.clamp.into(), pins));
    }
    // The start-up cell on PC0 (it holds PC0 low through the supply ramp, then kicks it high).
    v.push(("start".into(), "pcg_start".into(), vec![("PH", "PC0".into())]));
    if refs {
        v.push(("ref".into(), REF_CELL.into(), vec![("VREFP", "VREFP".into()), ("VREFN", "VREFN".into())]));
    }
    v
}

/// The chain's reference cell for pcg_clamp_ref (cdl/pcg_ref.cdl gives the circuit and the sizes).
pub const REF_CELL: &str = "pcg_ref";
const REF_CDL: &str = include_str!("../cdl/pcg_ref.cdl");

/// pcg_ref in the CMOS row family, left to right: the NMOS capacitor (ten 1.00 um fingers, gate
/// VREFN, on VSS), the stack's NMOS (VSS, MN5 0.30 um, VREFN, MN4, n0, MN3, p2), the stack's PMOS
/// from the same p2 column (MP2, p1, MP1, VREFP, MP0 as two 1.00 um fingers around VDD), then the
/// PMOS capacitor (ten 1.00 um fingers, gate VREFP, on VDD). Each net's channel track stays short,
/// so the channel holds them. L = 0.50 um throughout.
fn ref_spec() -> crate::cells::cmos::Spec {
    use crate::layout::{PinDir, PinUse};
    let mut c: Vec<String> = vec![];
    for _ in 0..10 {
        c.push("VSS/-".into());
        c.push("VREFN/-".into());
    }
    c.extend(
        "VSS/- VREFN/-@300,1000 VREFN/- n0/-@800,1000 n0/- p2/-@800,1000 p2 -/p2 -/p1 -/p1 -/VREFP -/VREFP -/VDD -/VREFP -/VREFP -"
            .split_whitespace()
            .map(String::from),
    );
    for _ in 0..10 {
        c.push("-/VDD".into());
        c.push("-/VREFP".into());
    }
    c.push("-/VDD".into());
    crate::cells::cmos::Spec {
        cols: c.join(" "),
        wn: 1000,
        wp: 1000,
        l: 500,
        pins: vec![("VREFP", PinDir::Output, PinUse::Signal), ("VREFN", PinDir::Output, PinUse::Signal)],
        hv: false,
    }
}

/// Add the chain's own cells (pcg_ref) to a library, checked against their hand-written CDL.
pub fn add_cells(lib: &mut Library, r: &Rules) -> Result<()> {
    let c = crate::cells::cmos::build(REF_CELL, r, &ref_spec())?;
    crate::cdl::check_against_layout(&c, REF_CDL, "cdl/pcg_ref.cdl")?;
    let v = crate::drc::check(lib, &c, r);
    if let Some(x) = v.first() {
        bail!("cell {REF_CELL}: {x} ({} violation(s) of the tool's own rule check)", v.len());
    }
    lib.add(c);
    Ok(())
}

/// The hand-written CDL of a cell the chain uses (library cells and the chain's own).
fn cdl_of(cell: &str) -> Option<&'static str> {
    if cell == REF_CELL {
        return Some(REF_CDL);
    }
    crate::cells::find(cell).map(|d| d.cdl)
}

fn pin_rects(c: &Cell, pin: &str) -> Vec<(Layer, Rect)> {
    c.pins.iter().filter(|p| p.name == pin).flat_map(|p| p.shapes.clone()).collect()
}

/// Width of an adiabatic row of `n` stages with its taps (the same rule as the placement below).
fn row_width(n: usize, tap_w: Coord, buf_w: Coord) -> Coord {
    let per_stretch = (TAP_STRETCH / buf_w).max(1) as usize;
    let taps = 2 + n.saturating_sub(1) / per_stretch;
    taps as Coord * tap_w + n as Coord * buf_w
}

/// The CMOS cells of a chain (everything but the stages), from its description: (instance, cell,
/// number of its pins on a phase line, each of which gets a Metal3 feed).
fn cmos_cells(spec: &ChainSpec) -> Vec<(String, String, usize)> {
    describe(spec)
        .into_iter()
        .filter(|d| d.1 != "pfal_buf_x1")
        .map(|d| {
            let feeds = d.2.iter().filter(|(_, n)| n.starts_with("PC")).count();
            (d.0, d.1, feeds)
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

/// Width and CoreSite rows of a chain's CMOS region when its adiabatic rows are `adb_w` wide.
fn cmos_region(lib: &Library, spec: &ChainSpec, adb_w: Coord) -> Result<(Coord, Vec<Vec<usize>>)> {
    let mut w = vec![];
    for (_, c, f) in cmos_cells(spec) {
        w.push((lib.get(&c).ok_or_else(|| anyhow::anyhow!("chain: cell {c} is not in the library"))?.size.0, f));
    }
    let row_w = adb_w.max(w.iter().map(|x| x.0).max().unwrap_or(0));
    Ok((row_w, pack_cmos(&w, row_w)))
}

/// The default stages per row: the multiple of 4, at least MIN_DEFAULT_PER_ROW, whose block is
/// closest to square (the CoreSite rows of the CMOS cells below the stages count in both sides).
/// Small chains keep 16 per row; long ones get rows growing with the square root of the count.
pub fn default_per_row(lib: &Library, spec: &ChainSpec) -> Result<usize> {
    let stages = spec.stages;
    let get = |c: &str| lib.get(c).ok_or_else(|| anyhow::anyhow!("chain: cell {c} is not in the library"));
    let (tap_w, buf_w) = (get("adb_tap")?.size.0, get("pfal_buf_x1")?.size.0);
    let aspect = |p: usize| -> Result<f64> {
        let rows = stages.div_ceil(p) as f64;
        let (w, cr) = cmos_region(lib, spec, row_width(p.min(stages), tap_w, buf_w))?;
        let h = (cr.len() as Coord * ROW_H) as f64 + rows * CELL_H as f64;
        Ok((w as f64 / h).ln().abs())
    };
    let mut best = MIN_DEFAULT_PER_ROW;
    let mut best_a = aspect(best)?;
    let mut p = MIN_DEFAULT_PER_ROW;
    while p < stages {
        p += 4;
        let a = aspect(p)?;
        if a < best_a {
            best = p;
            best_a = a;
        }
    }
    Ok(best)
}

/// Check a chain request before any work: the stage count, the stages per row and the planted
/// fault's stage. Errors name the option and its bound.
pub fn check_spec(spec: &ChainSpec) -> Result<()> {
    let n = spec.stages;
    if n == 0 || n % 4 != 0 {
        bail!("--stages {n}: a positive multiple of 4 (one stage per power-clock phase), e.g. 8 or 32");
    }
    if n > MAX_STAGES {
        bail!("--stages {n}: at most {MAX_STAGES} stages (a block of about 1.4 x 1.4 mm)");
    }
    if spec.per_row == Some(0) {
        bail!("--per-row 0: a row holds at least one stage");
    }
    if let Some(k) = spec.fault_stage {
        if k >= n {
            bail!("--fault-stage {k}: the chain has stages 0..{} only", n - 1);
        }
    }
    Ok(())
}

pub fn build(lib: &Library, r: &Rules, spec: &ChainSpec, progress: &mut dyn FnMut(&str)) -> Result<ChainOut> {
    check_spec(spec)?;
    let per_row = match spec.per_row {
        Some(p) => p,
        None => default_per_row(lib, spec)?,
    };
    let name = format!("chain{}", spec.stages);
    let get = |c: &str| lib.get(c).ok_or_else(|| anyhow::anyhow!("chain: cell {c} is not in the library"));
    let tap = get("adb_tap")?;
    let buf = get("pfal_buf_x1")?;
    let desc = describe(spec);
    // Instance name -> index in desc (lookups below stay O(1): construction is linear in N).
    let desc_ix: HashMap<&str, usize> = desc.iter().enumerate().map(|(i, d)| (d.0.as_str(), i)).collect();
    let mut placed: Vec<Placed> = vec![];

    // ---- strap region
    let straps = ["VSS", "VDD", "PC0", "PC1", "PC2", "PC3"];
    let strap_w: Coord = 440;
    let strap_x = |k: usize| (2 * k as Coord + 2) * M2_PITCH; // 0.96, 1.92, ...
    let x0 = strap_x(straps.len()) + M2_PITCH; // first site of the rows

    // ---- CMOS rows: as wide as the adiabatic rows (or the widest CMOS cell), R0, MX, R0, ...
    let adb_w = row_width(per_row.min(spec.stages), tap.size.0, buf.size.0);
    let cm = cmos_cells(spec);
    let (_, cmos_rows) = cmos_region(lib, spec, adb_w)?;
    let n_cmos = cmos_rows.len();
    let mut widths = vec![];
    for (ri, row) in cmos_rows.iter().enumerate() {
        let mut x = x0;
        for &i in row {
            let c = get(&cm[i].1)?;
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
    let n_rows = spec.stages.div_ceil(per_row);
    progress(&format!("{name}: placing {} stages, {per_row} per row, in {n_rows} adiabatic row(s)", spec.stages));
    let y_adb0 = n_cmos as Coord * ROW_H;
    for row in 0..n_rows {
        let y = y_adb0 + row as Coord * CELL_H;
        let first = row * per_row;
        let last = (first + per_row).min(spec.stages);
        let mut x = x0;
        let mut since_tap = 0;
        let mut ti = 0;
        let mut push_tap = |x: &mut Coord, placed: &mut Vec<Placed>| {
            placed.push(Placed { name: format!("tap_r{row}_{ti}"), cell: "adb_tap".into(), xf: Transform::new(Orient::R0, *x, y) });
            ti += 1;
            *x += tap.size.0;
        };
        push_tap(&mut x, &mut placed);
        // Even rows run left to right, odd rows right to left (a snake), so consecutive stages
        // stay neighbours at the row ends.
        let order: Vec<usize> = if row % 2 == 0 { (first..last).collect() } else { (first..last).rev().collect() };
        for k in order {
            if since_tap + buf.size.0 > TAP_STRETCH {
                push_tap(&mut x, &mut placed);
                since_tap = 0;
            }
            placed.push(Placed { name: format!("stage{k}"), cell: "pfal_buf_x1".into(), xf: Transform::new(Orient::R0, x, y) });
            x += buf.size.0;
            since_tap += buf.size.0;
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
    // Stages: one Via2 where the PC spine crosses its phase's track.
    let buf_pc = pin_rects(buf, "PC");
    let mut spine_x: [Option<Coord>; 4] = [None; 4];
    for (ph, sx) in spine_x.iter_mut().enumerate() {
        let ty_local = template::phase_track_y(ph);
        *sx = buf_pc.iter().find(|(l, rr)| *l == Layer::Metal2 && rr.y0 <= ty_local - tw / 2 && rr.y1 >= ty_local + tw / 2).map(|s| s.1.center().x);
    }
    for p in placed.iter().filter(|p| p.name.starts_with("stage")) {
        let k: usize = p.name[5..].parse().unwrap();
        let ph = if spec.fault_stage == Some(k) { (k + 1) % 4 } else { k % 4 };
        let ty_local = template::phase_track_y(ph);
        let sx = spine_x[ph].ok_or_else(|| anyhow::anyhow!("chain: pfal_buf_x1's PC spine does not cross track {ph}"))?;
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
    for (inst, cell, pins) in &desc {
        if cell == "pfal_buf_x1" {
            continue;
        }
        for (pin, net) in pins {
            if !net.starts_with("PC") {
                continue;
            }
            let p = placed.iter().find(|p| &p.name == inst).unwrap(); // the CMOS instances, before the stages' rows
            let c = get(cell)?;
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
            let Some((xc, yy, elev)) = choice else { bail!("chain: no free Metal3 feed for {inst}/{pin} ({net})") };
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
    // Block pins: supplies and phases on their straps' top ends; data and inductor pins on the
    // left edge (Metal3), for the router.
    let mut pins = vec![];
    for (k, net) in straps.iter().enumerate() {
        let x = strap_x(k);
        let rr = Rect::new(x - m4w / 2, top_y - 1000, x + m4w / 2, top_y);
        let use_ = if *net == "VSS" { "GROUND" } else { "POWER" };
        pins.push(DefPin { name: net.to_string(), dir: "INOUT", use_, layer: Layer::Metal4, rect: rr, special: true });
        top.shapes.push(crate::layout::Shape { layer: Layer::Metal4, purpose: Purpose::Pin, geom: crate::layout::Geometry::Rect(rr), net: Some(net.to_string()), tag: Some("block pin".into()) });
        top.labels.push(crate::layout::Label { layer: Layer::Metal4, text: net.to_string(), at: rr.center() });
    }
    let mut signal_pins: Vec<(String, &str)> = vec![("DIN".into(), "INPUT"), ("DOUT".into(), "OUTPUT")];
    for k in 0..4 {
        signal_pins.push((format!("LX{k}"), "OUTPUT"));
    }
    // Long enough for M3.d on its own (the router may reach it from another layer with a via).
    let pin_len = ((r.nm2("M3.d") as Coord + tw - 1) / tw + 10) / 10 * 10;
    let pin_len = pin_len.max(400);
    for (i, (pn, dir)) in signal_pins.iter().enumerate() {
        let y = top_y - (i as Coord + 2) * 4 * m3p;
        let rr = Rect::new(width - pin_len, y - tw / 2, width, y - tw / 2 + tw);
        pins.push(DefPin { name: pn.clone(), dir, use_: "SIGNAL", layer: Layer::Metal3, rect: rr, special: false });
    }

    // ---- nets
    let mut nets: BTreeMap<String, Vec<(String, String)>> = BTreeMap::new();
    for (inst, _, ps) in &desc {
        for (pin, net) in ps {
            nets.entry(net.clone()).or_default().push((inst.clone(), pin.to_string()));
        }
    }
    for p in &placed {
        let c = get(&p.cell)?;
        for pin in ["VDD", "VSS"] {
            if c.pins.iter().any(|q| q.name == pin) {
                nets.entry(pin.to_string()).or_default().push((p.name.clone(), pin.to_string()));
            }
        }
    }
    for (pn, _) in &signal_pins {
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
        let d = cdl_of(u).ok_or_else(|| anyhow::anyhow!("chain: {u} has no CDL"))?;
        cdl.push_str(d);
        cdl.push('\n');
    }
    let ports: Vec<String> = ["DIN", "DOUT", "LX0", "LX1", "LX2", "LX3", "PC0", "PC1", "PC2", "PC3", "VDD", "VSS"].iter().map(|s| s.to_string()).collect();
    cdl.push_str(&format!("* {name}: written from the chain's description by etchphase chain\n.SUBCKT {name} {}\n", ports.join(" ")));
    let mut v = format!("// {name}: structural netlist written from the chain's description by etchphase chain\nmodule {name} ({});\n", ports.join(", "));
    for pn in &ports {
        let dir = match pn.as_str() {
            "DIN" => "input",
            "DOUT" | "LX0" | "LX1" | "LX2" | "LX3" => "output",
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
        ports_of.insert(u.as_str(), crate::cdl::subckt_ports(cdl_of(u).unwrap(), u).unwrap_or_default());
    }
    for p in &placed {
        let cports = &ports_of[p.cell.as_str()];
        let conn = |cp: &str| -> String {
            if cp == "VDD" || cp == "VSS" {
                return cp.to_string();
            }
            desc_ix.get(p.name.as_str()).and_then(|&i| desc[i].2.iter().find(|(pp, _)| *pp == cp).map(|(_, n)| n.clone())).unwrap_or_else(|| format!("{}_{cp}_nc", p.name))
        };
        let names: Vec<String> = cports.iter().map(|cp| conn(cp)).collect();
        cdl.push_str(&format!("X{} {} {}\n", p.name, names.join(" "), p.cell));
        let vconn: Vec<String> = cports.iter().zip(&names).map(|(cp, n)| format!(".{cp}({n})")).collect();
        v.push_str(&format!("  {} {} ({});\n", p.cell, p.name, vconn.join(", ")));
    }
    cdl.push_str(".ENDS\n");
    v.push_str("endmodule\n");
    let _ = PinDir::Input;
    let summary = format!(
        "{name}: {} stages in {n_rows} adiabatic row(s) + {n_cmos} CoreSite rows, {} instances, {:.1} x {:.1} um; generator {} + {}{}",
        spec.stages,
        placed.len(),
        width as f64 / 1000.0,
        top_y as f64 / 1000.0,
        spec.driver,
        spec.clamp,
        if spec.clamp == "pcg_clamp_ref" { " + pcg_ref + pcg_start" } else { " + pcg_start" }
    );
    Ok(ChainOut { name, top, def, cdl, verilog: v, used_cells: used, summary })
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
    let _ = M2_PITCH;
    out
}
