//! Single-height CMOS cells in the kit's CoreSite rows (0.48 x 3.78 um): the generator and the
//! specs of the CMOS interface cells (issue 6) and the power-clock generator cells (issue 4).
//! See docs/cmos.md.
//!
//! Frame (like an sg13g2_stdcell row cell, so our cells mix with the kit's in a row and carry
//! their own ties):
//!   - VSS rail Metal1 at y = 0, VDD rail at y = 3.78, 0.44 wide and centred on the row edges;
//!   - substrate tie under the VSS rail (P+ Activ over the whole width in pSD) and NWell tie under
//!     the VDD rail (N+ Activ), each with a contact on every site centre (x = 0.24 + 0.48 k), so the
//!     facing ties of a neighbouring row coincide with ours;
//!   - NWell from NWELL_Y0 (lower when a tall PMOS needs it) to NW.e above the NWell tie, NW.e beyond
//!     the cell's sides; a pSD band over the PMOS row across the whole width; prBoundary 0..W x 0..3.78.
//!   - NMOS Activ from y = 0.48: the tie's pSD (pSD.c1 beyond its Activ) plus pSD.j to an NMOS gate;
//!     PMOS Activ up to y = 3.30: its pSD (pSD.i beyond the gate) stays pSD.d1 clear of the NWell tie.
//!
//! A cell is data: a sequence of columns on the 0.48 um grid, alternating diffusion nodes and gates
//! (spec string "VSS/VDD A Y": node, gate, node). A node column names its NMOS and PMOS net ("-" =
//! no diffusion there); a gate column its NMOS and PMOS gate net (one name = one poly line through
//! both rows, two = split poly, "-" = no device, so the diffusion breaks). Node columns sit on
//! x = 0.48 (2k + 1), so every node column is a Metal2 track of the kit's tech LEF (pitch 0.48,
//! offset 0); gates sit halfway between.
//!
//! Routing (automatic, per cell):
//!   - VSS / VDD nodes strap straight into their rail in Metal1;
//!   - a node net seen once (a series stack's middle) gets no contact, unless it is a pin (then a
//!     Metal2 strap from its Via1 toward the channel);
//!   - every other net gets one horizontal Metal1 track in the channel between the rows; a node
//!     reaches it on Metal2 in its own column (Via1 over its diffusion and on the track), a gate by a
//!     poly pad with a contact on its column; a net that is only an NMOS and a PMOS contact in one
//!     column is just a Metal2 strap;
//!   - tracks are placed by a left-edge style packer with vertical constraints: in a column where
//!     the NMOS row's net differs from the PMOS row's, the NMOS net's track lies below the PMOS net's,
//!     far enough for their Metal2 ends (node) or poly pads (split gate); a rail used as a gate
//!     (VSS / VDD) gets a track below / above every other track it meets, joined by a Metal1 riser in
//!     a rail node column. A cell whose channel cannot hold its tracks fails with the column named.
//!
//! Pins: outputs (and inputs that reach a diffusion) are their Metal2 shapes; gate-only inputs their
//! Metal1 track; VDD / VSS the rails. Everything else of Metal1 and Metal2 is LEF OBS.
//!
//! Every dimension is computed from the kit's rule values; a spec only chooses the circuit and
//! the device sizes. ETCHPHASE_DEBUG_CMOS=<cell> prints a cell's tracks and constraints.

use crate::geom::{Coord, Point, Rect, Region};
use crate::layout::{Cell, Draw, PinDir, PinUse};
use crate::tech::{Layer, Rules};
use crate::template::{CORE_SITE, M2_PITCH, RAIL_W, ROW_H, SITE_W};
use anyhow::{Result, anyhow, bail};
use std::collections::{BTreeMap, BTreeSet};

/// The NWell's lower edge unless a PMOS taller than 1.19 um needs it lower (NW.c below that PMOS).
/// The same edge in every ordinary cell, so abutting cells continue one straight well edge.
pub const NWELL_Y0: Coord = 1800;

/// A cell of the family.
#[derive(Clone, Debug)]
pub struct Spec {
    /// Columns, node gate node ... node, separated by white space. Node "n/p" or "x" (both rows);
    /// gate "n/p", "x" (shared poly) or "-" (none); "-" for an absent row. A gate may carry its own
    /// widths "x@wn,wp" (nm).
    pub cols: String,
    /// Default NMOS and PMOS widths and the gate length of every device (nm).
    pub wn: Coord,
    pub wp: Coord,
    pub l: Coord,
    /// Signal pins in LEF order (VDD and VSS are added).
    pub pins: Vec<(&'static str, PinDir, PinUse)>,
    /// Thick gate oxide (sg13_hv devices): every device sits under one ThickGateOx rectangle and
    /// the frame keeps the thick-oxide rules (see `frame`).
    pub hv: bool,
}

use PinDir::{Inout, Input, Output};
use PinUse::{Clock, Signal};

fn spec(cols: &str, wn: Coord, wp: Coord, pins: &[(&'static str, PinDir, PinUse)]) -> Spec {
    Spec { cols: cols.split_whitespace().collect::<Vec<_>>().join(" "), wn, wp, l: 130, pins: pins.to_vec(), hv: false }
}

/// pcg_drv: CMOS inverter, NMOS 0.30, PMOS 3.00 drawn as two fingers of 1.50 (cdl/pcg_drv.cdl).
pub fn pcg_drv() -> Spec {
    // The 1.50 um PMOS needs a deeper NWell; the empty column pair at each end keeps it NW.b / 2
    // inside the cell (see draw_frame).
    spec("- - VSS/VDD IN OUT -/IN -/VDD - -", 300, 1500, &[("IN", Input, Signal), ("OUT", Output, Signal)])
}

/// Clamp pair of 16 um per device, drawn as 20 fingers of 0.80 um in each row: node columns
/// alternate rail and PH; the NMOS gates are on `gn`, the PMOS gates on `gp`.
fn clamp(gn: &str, gp: &str, l: Coord, pins: &[(&'static str, PinDir, PinUse)]) -> Spec {
    let fingers = 20;
    let mut cols = vec![];
    for k in 0..=fingers {
        cols.push(if k % 2 == 0 { "VSS/VDD".to_string() } else { "PH".to_string() });
        if k < fingers {
            cols.push(format!("{gn}/{gp}"));
        }
    }
    Spec { cols: cols.join(" "), wn: 800, wp: 800, l, pins: pins.to_vec(), hv: false }
}

/// Fingers of pcg_drv_hv, NMOS and PMOS (cdl/pcg_drv_hv.cdl gives the reasons).
const HV_NF_N: usize = 16;
const HV_NF_P: usize = 100;

/// pcg_drv_hv: the driver with sg13_hv devices (thick gate oxide), L = 0.45 um in both rows (one
/// poly line per finger; 0.45 um is the hv NMOS minimum, Gat.a3). The thick-oxide frame leaves
/// 0.41 um of NMOS and 0.59 um of PMOS per finger under the standard NWell edge, so the widths
/// come as fingers: node columns alternate rail and OUT; the first `nf_n` gate columns hold both
/// devices, the rest the PMOS only. An empty column pair at each end keeps the ThickGateOx
/// TGO.e / 2 inside the cell (two such cells side by side, or across a shared rail, then keep
/// TGO.e between their ThickGateOx).
pub fn pcg_drv_hv() -> Spec {
    drv_hv(HV_NF_N, HV_NF_P)
}

/// pcg_x2_hv: the two-phase LC generator's core (cdl/pcg_x2_hv.cdl): two cross-coupled thick-oxide
/// inverters between PA and PB, each device two series fingers of 0.45 um (0.90 um of channel, longer
/// than one gate between 0.48 um node columns can be), NMOS 0.41 um, PMOS 0.59 um.
pub fn pcg_x2_hv() -> Spec {
    Spec {
        cols: "- - PA PB n1/p1 PB VSS/VDD PA n2/p2 PA PB - -".into(),
        wn: 410,
        wp: 590,
        l: 450,
        pins: vec![("PA", Inout, Signal), ("PB", Inout, Signal)],
        hv: true,
    }
}

fn drv_hv(nf_n: usize, nf_p: usize) -> Spec {
    let g = nf_n.max(nf_p);
    let mut cols = vec!["-".to_string(), "-".to_string()];
    for i in 0..=g {
        let net = if i % 2 == 0 { "VSS/VDD" } else { "OUT" };
        let (n, p) = net.split_once('/').unwrap_or((net, net));
        let n = if i <= nf_n { n } else { "-" };
        let p = if i <= nf_p { p } else { "-" };
        cols.push(if n == p { n.to_string() } else { format!("{n}/{p}") });
        if i < g {
            let gn = if i < nf_n { "IN" } else { "-" };
            let gp = if i < nf_p { "IN" } else { "-" };
            cols.push(if gn == gp { gn.to_string() } else { format!("{gn}/{gp}") });
        }
    }
    cols.push("-".into());
    cols.push("-".into());
    Spec { cols: cols.join(" "), wn: 410, wp: 590, l: 450, pins: vec![("IN", Input, Signal), ("OUT", Output, Signal)], hv: true }
}

/// pcg_clamp_gs: gates tied to their sources (cdl/pcg_clamp_gs.cdl), L = 0.30 um.
pub fn pcg_clamp_gs() -> Spec {
    clamp("VSS", "VDD", 300, &[("PH", Inout, Signal)])
}

/// pcg_clamp_ref: gates on two reference pins (cdl/pcg_clamp_ref.cdl).
pub fn pcg_clamp_ref() -> Spec {
    clamp("VREFN", "VREFP", 130, &[("PH", Inout, Signal), ("VREFP", Input, Signal), ("VREFN", Input, Signal)])
}

/// pcg_start: the generator's start-up cell (cdl/pcg_start.cdl gives the circuit and the reasons).
/// L = 0.50 um for every device (the timer's resistor and capacitor want it long; 0.50 um is near
/// the longest gate the 0.48 um column pitch holds). Columns, left to right:
///   - the timer: 100 fingers, each an NMOS capacitor (gate X, 0.90 um, on VSS) under one PMOS of
///     the series resistor (gate A2, 0.40 um) from VDD down to X;
///   - MF (PMOS, gate A1: X's positive feedback), INV1 (X -> A1), INV2 (A1 -> A2);
///   - the delay: six series fingers (0.30 um, gate A2) to D1, twelve NMOS capacitor fingers on D1;
///   - NAND(A2, D1) -> KICKB, INV3 (A2 -> A3); the hold NMOS (gate A3, 4 x 0.50 um) and the kick
///     PMOS (gate KICKB, 8 x 0.50 um) on PH.
/// The order keeps every long net short of the others: A2 (the timer's gates, INV3, the delay, the
/// NAND) is the only net over the timer besides X.
pub fn pcg_start() -> Spec {
    let mut c: Vec<String> = vec![];
    let n_t = 100;
    for i in 0..=n_t {
        c.push(match i {
            0 => "VSS/VDD".into(),
            i if i == n_t => "VSS/X".into(),
            i => format!("VSS/r{i}"),
        });
        if i < n_t {
            c.push("X/A2@900,400".into());
        }
    }
    c.extend(["-/A1@420,300", "VSS/VDD", "X", "A1", "-", "A2", "A1", "VSS/VDD"].map(String::from));
    for j in 1..=6 {
        c.push("A2@300,300".into());
        c.push(if j < 6 { format!("dn{j}/dp{j}") } else { "D1".into() });
    }
    c.extend(["-", "VSS/-"].map(String::from));
    for _ in 0..12 {
        c.push("D1/-@1000,300".into());
        c.push("VSS/-".into());
    }
    c.pop();
    c.extend(["VSS/VDD", "D1", "na/KICKB", "A2", "KICKB/VDD", "-", "A3", "A2", "VSS/VDD"].map(String::from));
    for k in 0..8 {
        c.push(if k < 4 { "A3/KICKB@500,500".into() } else { "-/KICKB@500,500".into() });
        let n = if k < 4 { "" } else { "-/" };
        c.push(format!("{n}{}", if k % 2 == 0 { "PH" } else if k < 4 { "VSS/VDD" } else { "VDD" }));
    }
    Spec { cols: c.join(" "), wn: 420, wp: 790, l: 500, pins: vec![("PH", Inout, Signal)], hv: false }
}

/// Clock gate (cdl/cmos_icg.cdl): INV2 (X -> QN), the latch (clocked inverter and transmission gate
/// on interleaved columns, so every poly line is one net), INV1 (CLK -> CLKB), NOR2 -> GCLK.
pub fn cmos_icg() -> Spec {
    spec(
        "QN X VSS/VDD  QN/- m1/GATE CLK X CLKB GATE/m2 -/QN  VSS/VDD CLK CLKB -
         VSS/VDD QN GCLK/m3 CLKB VSS/GCLK",
        420,
        790,
        &[("CLK", Input, Clock), ("GATE", Input, Signal), ("GCLK", Output, Clock)],
    )
}

/// Sense latch (cdl/if_sense.cdl): two input NAND2 sharing VSS, then the NAND2 pair of the latch.
pub fn if_sense() -> Spec {
    spec(
        "S_n/VDD A m1/S_n EN VSS/VDD EN m2/R_n A_N R_n/VDD -
         Q/VDD S_n m3/Q QB VSS/VDD Q m4/QB R_n QB/VDD",
        420,
        790,
        &[("A", Input, Signal), ("A_N", Input, Signal), ("EN", Input, Signal), ("Q", Output, Signal)],
    )
}

/// Input synchroniser (cdl/if_sync.cdl): INV2 (X -> QN); the output stage (each output a Metal2
/// strap, its pull-down and transmission gate on either side); INV_a (PC -> P1), the latch,
/// INV_b (P1 -> P2).
pub fn if_sync() -> Spec {
    spec(
        "QN X VSS/VDD -
         VSS/PC QN Y X/- PC/- QN/- Y_N X VSS/PC -
         P1 PC VSS/VDD -/QN D/m2 P1 X P2 m1/D QN/- VSS/VDD P1 P2",
        420,
        790,
        &[("D", Input, Signal), ("PC", Input, Signal), ("Y", Output, Signal), ("Y_N", Output, Signal)],
    )
}

/// Glitch-aware clock multiplexer (cdl/cmos_clkmux2.cdl): the select S is latched (SL) only while
/// both clocks are low (E = NOR(A0, A1), EB = !E); X = NAND(NAND(A0, SLN), NAND(A1, SL)).
/// Block order found by a small search for the lowest channel density (build/cmos_plan).
pub fn cmos_clkmux2() -> Spec {
    spec(
        "EB E VSS/VDD SLN/- m1/S EB SL E S/m2 -/SLN VSS/VDD SL SLN -
         VSS/E A1 E/m3 A0 VSS/VDD SLN m5/N1 A0 N1/VDD -
         N2/VDD A1 m6/N2 SL VSS/VDD N2 m7/X N1 X/VDD",
        420,
        790,
        &[("A0", Input, Clock), ("A1", Input, Clock), ("S", Input, Signal), ("X", Output, Clock)],
    )
}

fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

/// Rule-derived dimensions.
struct Dims {
    g: Coord,
    cnt: Coord,
    h: Coord,
    cnt_act: Coord,
    m1s: Coord,
    m1end: Coord,
    /// Metal1 track height (a Via1 with V1.c on both sides).
    tw: Coord,
    /// Metal1 beyond a pin column at a track's end (Via1 endcap V1.c1, contact endcap M1.c1).
    te: Coord,
    /// Metal1 pad around a node's Via1 over its diffusion: width (endcaps along x) and height.
    vp_w: Coord,
    vp_h: Coord,
    /// Metal2 pad around a Via1: width (endcaps along x, V2.c1 as the kit deck uses for M2) and
    /// height (M2.c), and the Metal2 strap width.
    m2p_w: Coord,
    m2p_h: Coord,
    m2w: Coord,
    /// Poly pad around a gate contact (square).
    pp: Coord,
    /// Vertical separations: tracks (M1.b), node pairs (Metal2 ends, M2.b), split gates (Gat.b).
    d_track: Coord,
    d_node: Coord,
    d_gate: Coord,
    /// A gate contact's centre from an Activ edge (Cnt.e, and Gat.d for its pad).
    pad_off: Coord,
}

impl Dims {
    fn new(r: &Rules) -> Dims {
        let g = r.grid();
        let cnt = r.nm("Cnt.a");
        let h = cnt / 2;
        let v1 = r.nm("V1.a");
        let tw = up((v1 + 2 * r.nm("V1.c")).max(r.nm("M1.a")).max(cnt), 2 * g);
        let te = (v1 / 2 + r.nm("V1.c1")).max(h + r.nm("M1.c1"));
        let m2w = r.nm("M2.a");
        let m2p_h = up((v1 + 2 * r.nm("M2.c")).max(m2w), 2 * g);
        let m2p_w = v1 + 2 * r.nm("V2.c1");
        let pp = cnt + 2 * r.nm("Cnt.d");
        let pad_off = (r.nm("Cnt.e") + h).max(r.nm("Gat.d") + pp / 2);
        Dims {
            g,
            cnt,
            h,
            cnt_act: r.nm("Cnt.c"),
            m1s: r.nm("M1.b"),
            m1end: r.nm("M1.c1"),
            tw,
            te,
            vp_w: v1 + 2 * r.nm("V1.c1"),
            vp_h: tw,
            m2p_w,
            m2p_h,
            m2w,
            pp,
            d_track: tw + r.nm("M1.b"),
            d_node: m2p_h + r.nm("M2.b"),
            d_gate: pp + r.nm("Gat.b"),
            pad_off,
        }
    }
}

/// The frame's heights, from the rules (see the module comment).
struct Frame {
    tie_h: Coord,
    tie_psd: Coord,
    n_y0: Coord,
    p_y1: Coord,
    /// Top of the PMOS pSD band: the thin-oxide frame's in every cell, so abutting bands line up.
    band_top: Coord,
    /// NWell enclosure of the PMOS and NWell space to the NMOS (NW.c / NW.d; NW.c1 / NW.d1 for
    /// thick oxide) and the pSD enclosure of a PMOS gate (pSD.i / pSD.i1).
    nw_c: Coord,
    nw_d: Coord,
    psd_i: Coord,
    /// Thick oxide: the smallest distance of the ThickGateOx from the cell's edges (TGO.e / 2, so
    /// two cells side by side or mirrored across a rail keep TGO.e; and TGO.b from the ties).
    tgo_m: Option<Coord>,
}

/// The frame of a cell. Thick oxide (hv) moves the device rows inward: the ThickGateOx keeps
/// TGO.b from the ties and TGO.e / 2 from the row's edges, and encloses every device by
/// max(TGO.a, TGO.c); the NWell keeps NW.c1 / NW.d1 from the devices, the pSD pSD.i1 / pSD.j1.
fn frame(r: &Rules, k: &Dims, hv: bool) -> Result<Frame> {
    let tie_h = k.cnt + 2 * k.cnt_act;
    let tie_psd = up(r.nm("pSD.c1").max((r.nm("pSD.a") - tie_h + 1) / 2), k.g);
    let lv_n_y0 = tie_h / 2 + tie_psd + r.nm("pSD.j");
    let lv_p_y1 = ROW_H - tie_h / 2 - r.nm("pSD.d1") - r.nm("pSD.i");
    let band_top = lv_p_y1 + r.nm("pSD.i");
    let (n_y0, p_y1, nw_c, nw_d, psd_i, tgo_m) = if hv {
        let tgo_m = up((tie_h / 2 + r.nm("TGO.b")).max((r.nm("TGO.e") + 1) / 2), k.g);
        let enc = r.nm("TGO.a").max(r.nm("TGO.c"));
        let n_y0 = lv_n_y0.max(tie_h / 2 + tie_psd + r.nm("pSD.j1")).max(tgo_m + enc);
        let p_y1 = (ROW_H - tie_h / 2 - r.nm("pSD.d1") - r.nm("pSD.i1")).min(ROW_H - tgo_m - enc).min(band_top - r.nm("pSD.i1"));
        (n_y0, p_y1, r.nm("NW.c1"), r.nm("NW.d1"), r.nm("pSD.i1"), Some(tgo_m))
    } else {
        (lv_n_y0, lv_p_y1, r.nm("NW.c"), r.nm("NW.d"), r.nm("pSD.i"), None)
    };
    // The other clearances the two bands must keep.
    let checks = [
        ("Gat.d (NMOS end cap to the substrate tie)", n_y0 - r.nm("Gat.c") - tie_h / 2 >= r.nm("Gat.d")),
        ("Act.b (NMOS to the substrate tie)", n_y0 - tie_h / 2 >= r.nm("Act.b")),
        ("pSD.d (NMOS to the tie's pSD)", n_y0 - tie_h / 2 - tie_psd >= r.nm("pSD.d")),
        ("Cnt.g2 (tie contact in pSD)", tie_psd + k.cnt_act >= r.nm("Cnt.g2")),
        ("Gat.d (PMOS end cap to the NWell tie)", ROW_H - tie_h / 2 - p_y1 - r.nm("Gat.c") >= r.nm("Gat.d")),
        ("Act.b (PMOS to the NWell tie)", ROW_H - tie_h / 2 - p_y1 >= r.nm("Act.b")),
        ("Cnt.g1 (pSD to the NWell tie's contacts)", ROW_H - k.h - band_top >= r.nm("Cnt.g1")),
        ("pSD.i1 / pSD.i (the band over the highest PMOS)", band_top - p_y1 >= psd_i),
    ];
    for (what, ok) in checks {
        if !ok {
            bail!("the CMOS frame breaks {what}");
        }
    }
    Ok(Frame { tie_h, tie_psd, n_y0, p_y1, band_top, nw_c, nw_d, psd_i, tgo_m })
}

/// One column of a cell.
#[derive(Clone, Debug)]
struct Column {
    node: bool,
    n: Option<String>,
    p: Option<String>,
    wn: Coord,
    wp: Coord,
    x: Coord,
}

fn parse(name: &str, s: &Spec) -> Result<Vec<Column>> {
    let toks: Vec<&str> = s.cols.split_whitespace().collect();
    if toks.len().is_multiple_of(2) {
        bail!("{name}: the column list must start and end with a node column ({} columns)", toks.len());
    }
    let mut out = vec![];
    for (i, t) in toks.iter().enumerate() {
        let node = i % 2 == 0;
        let (body, widths) = match t.split_once('@') {
            Some((b, w)) => (b, Some(w)),
            None => (*t, None),
        };
        let (n, p) = match body.split_once('/') {
            Some((a, b)) => (a, b),
            None => (body, body),
        };
        let opt = |v: &str| if v == "-" || v.is_empty() { None } else { Some(v.to_string()) };
        let (mut wn, mut wp) = (s.wn, s.wp);
        if let Some(w) = widths {
            if node {
                bail!("{name}: column {i} ({t}): widths belong to gate columns");
            }
            let v: Vec<Coord> = w.split(',').map(|x| x.parse::<Coord>()).collect::<Result<_, _>>().map_err(|_| anyhow!("{name}: column {i} ({t}): bad widths"))?;
            if v.len() != 2 {
                bail!("{name}: column {i} ({t}): give both widths, wn,wp in nm");
            }
            (wn, wp) = (v[0], v[1]);
        }
        out.push(Column { node, n: opt(n), p: opt(p), wn, wp, x: M2_PITCH * (i as Coord + 1) });
    }
    Ok(out)
}

fn is_rail(n: &str) -> bool {
    n == "VSS" || n == "VDD"
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum PinKind {
    NodeN,
    NodeP,
    GateN,
    GateP,
    GateS,
    /// A rail node column that a rail-gate track joins with a Metal1 riser.
    Riser,
}

/// One routed net in the channel: its pins and its track.
#[derive(Clone, Debug)]
struct Sub {
    net: String,
    pins: Vec<(usize, PinKind)>,
    /// Metal1 extent in x.
    e0: Coord,
    e1: Coord,
    lo: Coord,
    hi: Coord,
    /// -1: a VSS gate track (below everything it meets), +1 a VDD one (above), 0 ordinary.
    rail: i8,
}

/// Geometry of a contacted node in one row.
#[derive(Clone, Debug)]
struct NodeGeo {
    net: String,
    conts: Vec<Rect>,
    /// Via1 centre over the diffusion (non-rail nodes).
    via: Option<Point>,
    /// Metal1 drawn for the node (column over the contacts, via pad).
    m1: Vec<Rect>,
}

/// Build a cell of the CMOS family.
pub fn build(name: &str, r: &Rules, s: &Spec) -> Result<Cell> {
    let k = Dims::new(r);
    let f = frame(r, &k, s.hv)?;
    let d = Draw::new(r);
    let cols = parse(name, s)?;
    let nc = cols.len();
    let width = cols[nc - 1].x + M2_PITCH;
    if width % SITE_W != 0 {
        bail!("{name}: width {width} nm is not a whole number of sites");
    }
    let l = s.l;
    if s.hv && l < r.nm("Gat.a3").max(r.nm("Gat.a4")) {
        bail!("{name}: gate length {l} nm is below the thick-oxide minimum (Gat.a3 / Gat.a4)");
    }
    let tg = M2_PITCH;
    if tg < k.h + r.nm("Cnt.f") + l / 2 || tg - l / 2 + k.h + k.cnt_act < r.nm("Act.c") {
        bail!("{name}: gate length {l} nm does not fit between node columns 0.48 um apart");
    }
    let col_name = |i: usize| format!("column {i} (x = {:.2} um)", cols[i].x as f64 / 1000.0);

    // ---- devices: every gate column with a net in a row is a device between its neighbours.
    // Activ y-span of each device; the widest device beside a node sets its contact column.
    let n_span = |w: Coord| (f.n_y0, f.n_y0 + w);
    let p_span = |w: Coord| (f.p_y1 - w, f.p_y1);
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| !c.node) {
        for (row, g, w) in [("NMOS", &c.n, c.wn), ("PMOS", &c.p, c.wp)] {
            if g.is_none() {
                continue;
            }
            let nb = |j: usize| if row == "NMOS" { cols[j].n.is_some() } else { cols[j].p.is_some() };
            if !nb(i - 1) || !nb(i + 1) {
                bail!("{name}: {row} gate in {} has no diffusion on both sides", col_name(i));
            }
            if w < r.nm("Act.a") || w % k.g != 0 {
                bail!("{name}: {row} width {w} nm in {}", col_name(i));
            }
            if d.cuts_along(Layer::Cont, w, k.cnt_act) == 0 {
                bail!("{name}: {row} width {w} nm in {} holds no contact", col_name(i));
            }
        }
        if c.n.as_deref() == Some("VDD") || c.p.as_deref() == Some("VSS") {
            bail!("{name}: {}: an NMOS gate on VDD or a PMOS gate on VSS is not supported", col_name(i));
        }
    }
    let node_width = |i: usize, nmos: bool| -> Coord {
        let mut w = 0;
        for j in [i.wrapping_sub(1), i + 1] {
            if j < nc {
                let c = &cols[j];
                if nmos && c.n.is_some() {
                    w = w.max(c.wn);
                }
                if !nmos && c.p.is_some() {
                    w = w.max(c.wp);
                }
            }
        }
        w
    };

    // ---- which nodes are contacted: rails always, other nets when they appear more than once.
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for c in &cols {
        if c.node {
            for x in [&c.n, &c.p].into_iter().flatten() {
                *count.entry(x.clone()).or_default() += 1;
            }
        } else {
            match (&c.n, &c.p) {
                (Some(a), Some(b)) if a == b => *count.entry(a.clone()).or_default() += 1,
                (a, b) => {
                    for x in [a, b].into_iter().flatten() {
                        *count.entry(x.clone()).or_default() += 1;
                    }
                }
            }
        }
    }
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| c.node) {
        if c.n.as_deref() == Some("VDD") || c.p.as_deref() == Some("VSS") {
            bail!("{name}: {}: VDD in the NMOS row or VSS in the PMOS row", col_name(i));
        }
        for (row, v) in [(true, &c.n), (false, &c.p)] {
            if v.is_some() && node_width(i, row) == 0 {
                bail!("{name}: {}: a node without a device beside it", col_name(i));
            }
        }
    }
    // A pin seen once is contacted too (a lone drain that the cell wires above the row, as
    // pcg_q4_trim's switches).
    let pinned: BTreeSet<&str> = s.pins.iter().map(|p| p.0).collect();
    let contacted = |net: &str| is_rail(net) || count.get(net).copied().unwrap_or(0) >= 2 || pinned.contains(net);

    // ---- node geometry: contacts, Metal1, Via1 positions.
    let mut n_geo: BTreeMap<usize, NodeGeo> = BTreeMap::new();
    let mut p_geo: BTreeMap<usize, NodeGeo> = BTreeMap::new();
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| c.node) {
        for (nmos, v) in [(true, &c.n), (false, &c.p)] {
            let Some(net) = v else { continue };
            if !contacted(net) {
                continue;
            }
            let (y0, y1) = if nmos { n_span(node_width(i, true)) } else { p_span(node_width(i, false)) };
            let n = d.cuts_along(Layer::Cont, y1 - y0, k.cnt_act);
            let a = k.cnt;
            let conts: Vec<Rect> = d.cut_centres(Layer::Cont, (y0 + y1) / 2, n).into_iter().map(|cy| Rect::new(c.x - a / 2, cy - a / 2, c.x + a / 2, cy + a / 2)).collect();
            let top = conts.iter().map(|q| q.y1).max().unwrap();
            let bot = conts.iter().map(|q| q.y0).min().unwrap();
            let mut m1 = vec![Rect::new(c.x - k.h, bot - k.m1end, c.x + k.h, top + k.m1end)];
            let mut via = None;
            if !is_rail(net) {
                // Via1 on the contact nearest the channel.
                let vy = if nmos { top - k.h } else { bot + k.h };
                m1.push(Rect::centered(c.x, vy, k.vp_w, k.vp_h));
                via = Some(Point::new(c.x, vy));
                // Metal1 minimum area (M1.d): grow the column away from the channel (up to M1.b
                // from the rail), then as wide as the via pad, then toward the channel.
                let limit = if nmos { RAIL_W / 2 + k.m1s } else { ROW_H - RAIL_W / 2 - k.m1s };
                let min_a = r.nm2("M1.d");
                let area = |m: &[Rect]| Region::from_rects(m).area();
                let away = |q: &mut Rect| if nmos && q.y0 - k.g >= limit {
                    q.y0 -= k.g;
                    true
                } else if !nmos && q.y1 + k.g <= limit {
                    q.y1 += k.g;
                    true
                } else {
                    false
                };
                while area(&m1) < min_a && away(&mut m1[0]) {}
                if area(&m1) < min_a {
                    (m1[0].x0, m1[0].x1) = (c.x - k.vp_w / 2, c.x - k.vp_w / 2 + k.vp_w);
                }
                while area(&m1) < min_a {
                    if nmos { m1[1].y1 += k.g } else { m1[1].y0 -= k.g }
                }
            }
            let g = NodeGeo { net: net.clone(), conts, via, m1 };
            if nmos {
                n_geo.insert(i, g);
            } else {
                p_geo.insert(i, g);
            }
        }
    }

    // ---- nets of the channel and their pins.
    let mut pins: BTreeMap<String, Vec<(usize, PinKind)>> = BTreeMap::new();
    for (i, c) in cols.iter().enumerate() {
        if c.node {
            if let Some(g) = n_geo.get(&i).filter(|g| !is_rail(&g.net)) {
                pins.entry(g.net.clone()).or_default().push((i, PinKind::NodeN));
            }
            if let Some(g) = p_geo.get(&i).filter(|g| !is_rail(&g.net)) {
                pins.entry(g.net.clone()).or_default().push((i, PinKind::NodeP));
            }
        } else {
            match (&c.n, &c.p) {
                (Some(a), Some(b)) if a == b => pins.entry(a.clone()).or_default().push((i, PinKind::GateS)),
                (a, b) => {
                    if let Some(a) = a {
                        pins.entry(a.clone()).or_default().push((i, PinKind::GateN));
                    }
                    if let Some(b) = b {
                        pins.entry(b.clone()).or_default().push((i, PinKind::GateP));
                    }
                }
            }
        }
    }
    // Rail gates reach their rail through a riser in a neighbouring rail node column.
    for (rail, nmos) in [("VSS", true), ("VDD", false)] {
        let Some(ps) = pins.get_mut(rail) else { continue };
        let gates: Vec<usize> = ps.iter().map(|p| p.0).collect();
        for gcol in gates {
            for j in [gcol - 1, gcol + 1] {
                let geo = if nmos { n_geo.get(&j) } else { p_geo.get(&j) };
                if geo.is_some_and(|g| g.net == rail) && !ps.contains(&(j, PinKind::Riser)) {
                    ps.push((j, PinKind::Riser));
                }
            }
        }
        if !ps.iter().any(|p| p.1 == PinKind::Riser) {
            bail!("{name}: {rail} is a gate but no {rail} node lies beside it");
        }
    }

    // ---- channel limits per column: Metal1 of the node rows, Activ of the gates.
    let n_m1_top = |i: usize| n_geo.get(&i).map(|g| g.m1.iter().map(|q| q.y1).max().unwrap());
    let p_m1_bot = |i: usize| p_geo.get(&i).map(|g| g.m1.iter().map(|q| q.y0).min().unwrap());
    let m1_half = |i: usize, nmos: bool| {
        let geo = if nmos { n_geo.get(&i) } else { p_geo.get(&i) };
        geo.map(|g| g.m1.iter().map(|q| q.x1 - cols[i].x).max().unwrap()).unwrap_or(0)
    };
    let mut subs: Vec<Sub> = vec![];
    for (net, ps) in &pins {
        let cols_used: BTreeSet<usize> = ps.iter().map(|p| p.0).collect();
        let gate_pin = ps.iter().any(|p| matches!(p.1, PinKind::GateN | PinKind::GateP | PinKind::GateS));
        if cols_used.len() == 1 && !gate_pin {
            continue; // an NMOS and a PMOS contact in one column: a Metal2 strap
        }
        let x0 = cols[*cols_used.first().unwrap()].x;
        let x1 = cols[*cols_used.last().unwrap()].x;
        let (mut e0, mut e1) = (x0 - k.te, x1 + k.te);
        // Metal1 minimum area (M1.d): a lone gate pad's track grows to it.
        let min_len = up(((r.nm2("M1.d") + k.tw as i128 - 1) / k.tw as i128) as Coord, 2 * k.g);
        if e1 - e0 < min_len {
            let grow = (min_len - (e1 - e0)) / 2;
            e0 -= grow;
            e1 += grow;
        }
        let rail = match net.as_str() {
            "VSS" => -1,
            "VDD" => 1,
            _ => 0,
        };
        let hw = k.tw / 2;
        let mut lo = Coord::MIN;
        let mut hi = Coord::MAX;
        for (i, c) in cols.iter().enumerate().filter(|(_, c)| c.node) {
            for nmos in [true, false] {
                let geo = if nmos { n_geo.get(&i) } else { p_geo.get(&i) };
                let Some(g) = geo else { continue };
                if &g.net == net {
                    continue;
                }
                let half = m1_half(i, nmos);
                if c.x - half < e1 + k.m1s && c.x + half > e0 - k.m1s {
                    if nmos {
                        lo = lo.max(n_m1_top(i).unwrap() + k.m1s + hw);
                    } else {
                        hi = hi.min(p_m1_bot(i).unwrap() - k.m1s - hw);
                    }
                }
            }
        }
        for &(i, kind) in ps {
            let c = &cols[i];
            if matches!(kind, PinKind::GateN | PinKind::GateS | PinKind::GateP) {
                if c.n.is_some() {
                    lo = lo.max(f.n_y0 + c.wn + k.pad_off);
                }
                if c.p.is_some() {
                    hi = hi.min(f.p_y1 - c.wp - k.pad_off);
                }
            }
        }
        // A track that meets no node Metal1 keeps clear of the lowest (highest) one in the cell.
        if lo == Coord::MIN {
            lo = n_geo.keys().filter_map(|&i| n_m1_top(i)).max().unwrap_or(f.n_y0) + k.m1s + hw;
        }
        if hi == Coord::MAX {
            hi = p_geo.keys().filter_map(|&i| p_m1_bot(i)).min().unwrap_or(f.p_y1) - k.m1s - hw;
        }
        subs.push(Sub { net: net.clone(), pins: ps.clone(), e0, e1, lo: up(lo, k.g), hi: hi.div_euclid(k.g) * k.g, rail });
    }
    let idx: BTreeMap<String, usize> = subs.iter().enumerate().map(|(i, s)| (s.net.clone(), i)).collect();
    let overlap = |a: &Sub, b: &Sub| a.e0 < b.e1 + k.m1s && b.e0 < a.e1 + k.m1s;

    // ---- vertical constraints: (below, above, distance, column).
    let mut vcg: Vec<(usize, usize, Coord, usize)> = vec![];
    for (i, c) in cols.iter().enumerate() {
        let (a, b, dist) = if c.node {
            let a = n_geo.get(&i).map(|g| g.net.clone());
            let b = p_geo.get(&i).map(|g| g.net.clone());
            (a, b, k.d_node)
        } else {
            (c.n.clone(), c.p.clone(), k.d_gate)
        };
        if let (Some(a), Some(b)) = (a, b)
            && a != b
            && let (Some(&ia), Some(&ib)) = (idx.get(&a), idx.get(&b))
        {
            vcg.push((ia, ib, dist, i));
        }
    }
    for (i, si) in subs.iter().enumerate() {
        if si.rail == 0 {
            continue;
        }
        for (j, sj) in subs.iter().enumerate() {
            if i != j && overlap(si, sj) && sj.rail != si.rail {
                let col = si.pins[0].0;
                if si.rail < 0 { vcg.push((i, j, k.d_track, col)) } else { vcg.push((j, i, k.d_track, col)) }
            }
        }
    }
    if std::env::var("ETCHPHASE_DEBUG_CMOS").is_ok_and(|v| v == name) {
        for sb in &subs {
            eprintln!("{name}: {} x {}..{} lo {} hi {} pins {:?}", sb.net, sb.e0, sb.e1, sb.lo, sb.hi, sb.pins);
        }
        for e in &vcg {
            eprintln!("{name}: {} below {} by {} at column {}", subs[e.0].net, subs[e.1].net, e.2, e.3);
        }
    }
    let ys = place(name, &subs, &vcg, k.d_track, &overlap, &cols)?;

    // ---- drawing.
    let mut cell = Cell::new(name, width, ROW_H, CORE_SITE);
    draw_frame(&mut cell, r, &k, &f, &d, &cols, &n_span, &p_span)?;
    let hw = k.tw / 2;
    // Diffusion: one Activ rectangle per device, from node to node.
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| !c.node) {
        let (xa, xb) = (cols[i - 1].x - k.h - k.cnt_act, cols[i + 1].x + k.h + k.cnt_act);
        if let Some(g) = &c.n {
            let (y0, y1) = n_span(c.wn);
            cell.rect(Layer::Activ, Rect::new(xa, y0, xb, y1), None, &format!("{g}.nmos_activ"));
        }
        if let Some(g) = &c.p {
            let (y0, y1) = p_span(c.wp);
            cell.rect(Layer::Activ, Rect::new(xa, y0, xb, y1), None, &format!("{g}.pmos_activ"));
        }
    }
    // Thick oxide: one ThickGateOx rectangle over every device, max(TGO.a, TGO.c) beyond its Activ.
    if let Some(m) = f.tgo_m {
        let act: Vec<Rect> = cell.shapes.iter().filter(|q| q.layer == Layer::Activ && q.tag.as_deref().is_some_and(|t| t.ends_with("mos_activ"))).map(|q| q.geom.bbox()).collect();
        if act.is_empty() {
            bail!("{name}: a thick-oxide cell without devices");
        }
        let enc = r.nm("TGO.a").max(r.nm("TGO.c"));
        let b = act.iter().skip(1).fold(act[0], |a, q| Rect::new(a.x0.min(q.x0), a.y0.min(q.y0), a.x1.max(q.x1), a.y1.max(q.y1)));
        let t = Rect::new(b.x0 - enc, b.y0 - enc, b.x1 + enc, b.y1 + enc);
        if t.x0 < m || t.x1 > width - m || t.y0 < m || t.y1 > ROW_H - m {
            bail!("{name}: the ThickGateOx must stay {m} nm inside the cell (TGO.e / 2, TGO.b from the ties): add an empty column pair at each end");
        }
        cell.rect(Layer::ThickGateOx, t, None, "thick gate oxide");
    }
    // Node contacts and Metal1; rail nodes strap into their rail.
    for (nmos, geo) in [(true, &n_geo), (false, &p_geo)] {
        for (&i, g) in geo.iter() {
            let row = if nmos { "nmos" } else { "pmos" };
            for q in &g.conts {
                cell.rect(Layer::Cont, *q, Some(&g.net), &format!("{}.{row}_contact", g.net));
            }
            for q in &g.m1 {
                cell.rect(Layer::Metal1, *q, Some(&g.net), &format!("{}.{row}_node", g.net));
            }
            if is_rail(&g.net) {
                let x = cols[i].x;
                let strap = if nmos { Rect::new(x - k.h, 0, x + k.h, g.m1[0].y1) } else { Rect::new(x - k.h, g.m1[0].y0, x + k.h, ROW_H) };
                cell.rect(Layer::Metal1, strap, Some(&g.net), &format!("{}.{row}_strap", g.net));
            }
            if let Some(v) = g.via {
                d.cut(&mut cell, Layer::Via1, v, &g.net, &format!("{}.{row}_via", g.net));
            }
        }
    }
    // Gate poly: shared lines through both rows, split halves up (down) to their pads.
    let gat_c = r.nm("Gat.c");
    let pad_w = k.pp.max(l);
    for c in cols.iter().filter(|c| !c.node) {
        let x = c.x;
        let (gx0, gx1) = (x - l / 2, x - l / 2 + l);
        let y_of = |net: &str| ys[idx[net]];
        match (&c.n, &c.p) {
            (Some(a), Some(b)) if a == b => {
                cell.rect(Layer::GatPoly, Rect::new(gx0, f.n_y0 - gat_c, gx1, f.p_y1 + gat_c), Some(a), &format!("{a}.gate"));
            }
            (a, b) => {
                if let Some(a) = a {
                    let top = y_of(a) + k.pp / 2;
                    cell.rect(Layer::GatPoly, Rect::new(gx0, f.n_y0 - gat_c, gx1, top), Some(a), &format!("{a}.gate_n"));
                }
                if let Some(b) = b {
                    let bot = y_of(b) - k.pp / 2;
                    cell.rect(Layer::GatPoly, Rect::new(gx0, bot, gx1, f.p_y1 + gat_c), Some(b), &format!("{b}.gate_p"));
                }
            }
        }
    }
    // Tracks, gate pads, vias and Metal2.
    let mut m2_of: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut m1_of: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    for (si, sb) in subs.iter().enumerate() {
        let y = ys[si];
        let net = sb.net.as_str();
        let t = Rect::new(sb.e0, y - hw, sb.e1, y - hw + k.tw);
        cell.rect(Layer::Metal1, t, Some(net), &format!("{net}.track"));
        m1_of.entry(net.to_string()).or_default().push(t);
        for &(i, kind) in &sb.pins {
            let x = cols[i].x;
            match kind {
                PinKind::GateN | PinKind::GateP | PinKind::GateS => {
                    cell.rect(Layer::GatPoly, Rect::centered(x, y, pad_w, k.pp), Some(net), &format!("{net}.gate_pad"));
                    d.cut(&mut cell, Layer::Cont, Point::new(x, y), net, &format!("{net}.gate_contact"));
                }
                PinKind::Riser => {
                    let g = if sb.rail < 0 { &n_geo[&i] } else { &p_geo[&i] };
                    let riser = if sb.rail < 0 { Rect::new(x - k.h, g.m1[0].y1 - k.m1end, x + k.h, y) } else { Rect::new(x - k.h, y, x + k.h, g.m1[0].y0 + k.m1end) };
                    cell.rect(Layer::Metal1, riser, Some(net), &format!("{net}.riser"));
                }
                PinKind::NodeN | PinKind::NodeP => {}
            }
        }
    }
    // Metal2 in node columns: from the diffusion's via (or the track) to the other end.
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| c.node) {
        let mut nets: BTreeSet<String> = BTreeSet::new();
        for g in [n_geo.get(&i), p_geo.get(&i)].into_iter().flatten() {
            if g.via.is_some() {
                nets.insert(g.net.clone());
            }
        }
        for net in nets {
            let mut vias: Vec<Coord> = vec![];
            if let Some(g) = n_geo.get(&i).filter(|g| g.net == net) {
                vias.push(g.via.unwrap().y);
            }
            if let Some(g) = p_geo.get(&i).filter(|g| g.net == net) {
                vias.push(g.via.unwrap().y);
            }
            if let Some(&si) = idx.get(&net) {
                let y = ys[si];
                vias.push(y);
                d.cut(&mut cell, Layer::Via1, Point::new(c.x, y), &net, &format!("{net}.track_via"));
            }
            let (ya, yb) = (*vias.iter().min().unwrap(), *vias.iter().max().unwrap());
            let from_n = n_geo.get(&i).is_some_and(|g| g.net == net);
            // A lone node (one via, no track: a pin seen once) grows toward the channel, away from
            // the rail and the row below.
            let lone = vias.len() == 1;
            let mut strap = Rect::new(c.x - k.m2w / 2, ya - k.m2p_h / 2, c.x + k.m2w / 2, yb + k.m2p_h / 2);
            let mut shapes: Vec<Rect> = vias.iter().map(|&vy| Rect::centered(c.x, vy, k.m2p_w, k.m2p_h)).collect();
            // Metal2 minimum area (M2.d): grow away from the channel.
            loop {
                let mut all = shapes.clone();
                all.push(strap);
                if Region::from_rects(&all).area() >= r.nm2("M2.d") {
                    break;
                }
                if from_n != lone { strap.y0 -= k.g } else { strap.y1 += k.g }
            }
            shapes.push(strap);
            for q in shapes {
                cell.rect(Layer::Metal2, q, Some(&net), &format!("{net}.m2"));
                m2_of.entry(net.clone()).or_default().push(q);
            }
        }
    }

    // ---- pins and obstructions.
    let mut pinned: BTreeSet<(Layer, Rect)> = BTreeSet::new();
    for &(pn, dir, use_) in &s.pins {
        let (layer, shapes) = match (m2_of.get(pn), m1_of.get(pn)) {
            (Some(m2), _) => (Layer::Metal2, m2.clone()),
            (None, Some(m1)) => (Layer::Metal1, m1.clone()),
            _ => bail!("{name}: pin {pn} is not a net of the cell"),
        };
        for q in shapes {
            cell.pin(pn, layer, q, dir, use_);
            pinned.insert((layer, q));
        }
    }
    let obs: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|q| matches!(q.layer, Layer::Metal1 | Layer::Metal2) && q.purpose == crate::tech::Purpose::Drawing)
        .filter(|q| !q.tag.as_deref().unwrap_or("").starts_with("rail"))
        .map(|q| (q.layer, q.geom.bbox()))
        .filter(|lr| !pinned.contains(lr))
        .collect();
    cell.obs.extend(obs);
    Ok(cell)
}

/// Place the tracks: every subnet gets a height within [lo, hi], overlapping subnets `sep` apart,
/// vertical constraints kept. Greedy in a topological order of the constraints (left edge first,
/// then shuffled orders); the first order that fits wins.
fn place(
    name: &str,
    subs: &[Sub],
    vcg: &[(usize, usize, Coord, usize)],
    sep: Coord,
    overlap: &dyn Fn(&Sub, &Sub) -> bool,
    cols: &[Column],
) -> Result<Vec<Coord>> {
    let n = subs.len();
    let mut preds: Vec<Vec<(usize, Coord)>> = vec![vec![]; n];
    for &(a, b, dd, _) in vcg {
        preds[b].push((a, dd));
    }
    // Cycle check (Kahn).
    {
        let mut indeg: Vec<usize> = preds.iter().map(|p| p.len()).collect();
        let mut q: Vec<usize> = (0..n).filter(|&i| indeg[i] == 0).collect();
        let mut seen = 0;
        while let Some(i) = q.pop() {
            seen += 1;
            for &(a, b, _, _) in vcg {
                if a == i {
                    indeg[b] -= 1;
                    if indeg[b] == 0 {
                        q.push(b);
                    }
                }
            }
        }
        if seen < n {
            let cyc: Vec<String> = vcg
                .iter()
                .filter(|e| indeg[e.0] > 0 && indeg[e.1] > 0)
                .map(|e| format!("{} below {} (column {}, x = {:.2} um)", subs[e.0].net, subs[e.1].net, e.3, cols[e.3].x as f64 / 1000.0))
                .collect();
            bail!("{name}: the channel's vertical constraints form a cycle: {}", cyc.join(", "));
        }
    }
    let mut seed: u64 = 0x9E37_79B9_7F4A_7C15;
    let mut rnd = move || {
        seed ^= seed << 13;
        seed ^= seed >> 7;
        seed ^= seed << 17;
        seed
    };
    let mut best: Option<(Coord, Vec<Coord>)> = None;
    let mut worst: Option<(Coord, usize)> = None;
    for trial in 0..600 {
        let prio: Vec<u64> = (0..n).map(|i| if trial == 0 { subs[i].e0 as u64 } else { rnd() }).collect();
        let mut indeg: Vec<usize> = preds.iter().map(|p| p.len()).collect();
        let mut placed: Vec<Option<Coord>> = vec![None; n];
        let mut fail: Option<(Coord, usize)> = None;
        for _ in 0..n {
            let i = (0..n).filter(|&i| placed[i].is_none() && indeg[i] == 0).min_by_key(|&i| (prio[i], i)).unwrap();
            let mut y = subs[i].lo;
            for &(p, dd) in &preds[i] {
                y = y.max(placed[p].unwrap() + dd);
            }
            let mut others: Vec<Coord> = (0..n).filter(|&j| placed[j].is_some() && overlap(&subs[i], &subs[j])).map(|j| placed[j].unwrap()).collect();
            others.sort();
            for yo in others {
                if y > yo - sep && y < yo + sep {
                    y = yo + sep;
                }
            }
            if y > subs[i].hi && fail.is_none() {
                fail = Some((y - subs[i].hi, i));
            }
            placed[i] = Some(y);
            for &(a, b, _, _) in vcg {
                if a == i {
                    indeg[b] -= 1;
                }
            }
        }
        match fail {
            None => {
                let ys: Vec<Coord> = placed.into_iter().map(Option::unwrap).collect();
                let cost: Coord = ys.iter().zip(subs).map(|(y, s)| y - s.lo).sum();
                if best.as_ref().is_none_or(|b| cost < b.0) {
                    best = Some((cost, ys));
                }
                if trial == 0 {
                    break;
                }
            }
            Some(fl) => {
                if worst.is_none_or(|w| fl.0 < w.0) {
                    worst = Some(fl);
                }
            }
        }
        if best.is_some() && trial > 50 {
            break;
        }
    }
    if let Some((_, ys)) = best {
        return Ok(ys);
    }
    let (over, i) = worst.unwrap();
    let s = &subs[i];
    let mid = (s.e0 + s.e1) / 2;
    let col = cols.iter().enumerate().min_by_key(|(_, c)| (c.x - mid).abs()).map(|(j, _)| j).unwrap();
    let crowd: Vec<&str> = subs.iter().filter(|o| overlap(s, o)).map(|o| o.net.as_str()).collect();
    bail!(
        "{name}: the channel cannot hold its tracks: net {} ends up {:.3} um above its limit near column {col} (x = {:.2} um); nets sharing that stretch: {}",
        s.net,
        over as f64 / 1000.0,
        cols[col].x as f64 / 1000.0,
        crowd.join(", ")
    );
}

/// Rails, ties, wells and implants of a single-height cell.
#[allow(clippy::too_many_arguments)]
/// The ties of a row between x0 and x1 (multiples of the site width): Activ under each rail, a
/// contact on every site centre, the substrate tie's pSD (pSD.c1 beyond the span's ends).
fn draw_ties(cell: &mut Cell, r: &Rules, d: &Draw, x0: Coord, x1: Coord, tie_h: Coord, tie_psd: Coord) {
    let th = tie_h / 2;
    let pe = up(r.nm("pSD.c1"), r.grid());
    for (y, net) in [(0, "VSS"), (ROW_H, "VDD")] {
        cell.rect(Layer::Activ, Rect::new(x0, y - th, x1, y + th), Some(net), &format!("{net}.tie"));
        for s in x0 / SITE_W..x1 / SITE_W {
            d.cut(cell, Layer::Cont, Point::new(s * SITE_W + SITE_W / 2, y), net, &format!("{net}.tie_contact"));
        }
    }
    cell.rect(Layer::PSD, Rect::new(x0 - pe, -th - tie_psd, x1 + pe, th + tie_psd), Some("VSS"), "VSS.tie_psd");
}

/// A stretch of row without devices (pcg_q4_hv's resistors lie in it): the ties of `draw_ties`
/// and an NWell only around the NWell tie (NW.e beyond it, and beyond the stretch's ends so that
/// it joins the wells of the cells beside it).
pub fn tie_stretch(cell: &mut Cell, r: &Rules, x0: Coord, x1: Coord) -> Result<()> {
    let k = Dims::new(r);
    let f = frame(r, &k, false)?;
    let d = Draw::new(r);
    draw_ties(cell, r, &d, x0, x1, f.tie_h, f.tie_psd);
    let (th, nw_e) = (f.tie_h / 2, r.nm("NW.e"));
    let nw = Rect::new(x0 - nw_e, ROW_H - th - nw_e, x1 + nw_e, ROW_H + th + nw_e);
    if nw.height() < r.nm("NW.a") {
        bail!("{}: the NWell around the NWell tie is narrower than NW.a", cell.name);
    }
    cell.rect(Layer::NWell, nw, Some("VDD"), "nwell tie");
    Ok(())
}

/// The heights a `tie_stretch` leaves free: the top of the substrate tie's pSD and the lower edge
/// of the NWell around the NWell tie.
pub fn tie_stretch_free(r: &Rules) -> Result<(Coord, Coord)> {
    let f = frame(r, &Dims::new(r), false)?;
    let th = f.tie_h / 2;
    Ok((th + f.tie_psd, ROW_H - th - r.nm("NW.e")))
}

fn draw_frame(
    cell: &mut Cell,
    r: &Rules,
    k: &Dims,
    f: &Frame,
    d: &Draw,
    cols: &[Column],
    n_span: &dyn Fn(Coord) -> (Coord, Coord),
    p_span: &dyn Fn(Coord) -> (Coord, Coord),
) -> Result<()> {
    let name = cell.name.clone();
    let w = cell.size.0;
    let h2 = RAIL_W / 2;
    for (y, net, use_) in [(0, "VSS", PinUse::Ground), (ROW_H, "VDD", PinUse::Power)] {
        let rail = Rect::new(0, y - h2, w, y + h2);
        cell.rect(Layer::Metal1, rail, Some(net), &format!("rail {net}"));
        cell.pin(net, Layer::Metal1, rail, PinDir::Inout, use_);
    }
    // Ties: Activ over the whole width, a contact on every site centre.
    let th = f.tie_h / 2;
    draw_ties(cell, r, d, 0, w, f.tie_h, f.tie_psd);
    // Wells and the PMOS implant.
    // The NWell's lower edge is NWELL_Y0 over the whole width (and NW.e beyond the sides, as the
    // ties need). A PMOS taller than that allows gets a deeper well only around itself, kept
    // NW.b / 2 inside the cell so that two such wells in one row never leave a notch under NW.b.
    let nw_c = f.nw_c;
    let mut n_top = Coord::MIN;
    let mut deep: Option<(Coord, Coord, Coord)> = None; // x0, x1, y0
    for (i, c) in cols.iter().enumerate().filter(|(_, c)| !c.node) {
        if c.n.is_some() {
            n_top = n_top.max(n_span(c.wn).1);
        }
        if c.p.is_some() {
            let y0 = p_span(c.wp).0 - nw_c;
            if y0 < NWELL_Y0 {
                let (x0, x1) = (cols[i - 1].x - k.h - k.cnt_act - nw_c, cols[i + 1].x + k.h + k.cnt_act + nw_c);
                deep = Some(match deep {
                    None => (x0, x1, y0),
                    Some((a, b, y)) => (a.min(x0), b.max(x1), y.min(y0)),
                });
            }
        }
    }
    let nw_e = r.nm("NW.e");
    let top = ROW_H + th + nw_e;
    cell.rect(Layer::NWell, Rect::new(-nw_e, NWELL_Y0, w + nw_e, top), Some("VDD"), "nwell");
    let mut nw0 = NWELL_Y0;
    if let Some((x0, x1, y0)) = deep {
        let m = (r.nm("NW.b") + 1) / 2;
        if x0 < m || x1 > w - m {
            bail!("{name}: a PMOS over {} um tall needs a deeper NWell, which must stay {m} nm inside the cell: add an empty column pair at each end", (f.p_y1 - NWELL_Y0 - nw_c) as f64 / 1000.0);
        }
        cell.rect(Layer::NWell, Rect::new(x0, y0, x1, top), Some("VDD"), "nwell deep");
        nw0 = y0;
    }
    if n_top != Coord::MIN && n_top + f.nw_d > nw0 {
        bail!("{name}: the NMOS row (top at {n_top} nm) comes closer than NW.d (NW.d1 for thick oxide) to the NWell");
    }
    // The PMOS implant: a band over the whole width, pSD.i below the lowest gate that the standard
    // thin-oxide well edge allows (the band's edges are the same in every ordinary cell, thick
    // oxide included), deeper only inside the deep well.
    let band = Rect::new(0, NWELL_Y0 + r.nm("NW.c") - r.nm("pSD.i"), w, f.band_top);
    cell.rect(Layer::PSD, band, None, "pmos pSD band");
    let mut psd0 = band.y0;
    if let Some((x0, x1, _)) = deep {
        psd0 = psd0.min(nw0 + nw_c - f.psd_i);
        if psd0 < band.y0 {
            cell.rect(Layer::PSD, Rect::new(x0, psd0, x1, band.y0), None, "pmos pSD deep");
        }
    }
    for c in cols.iter().filter(|c| !c.node && c.p.is_some()) {
        if p_span(c.wp).0 - f.psd_i < psd0 {
            bail!("{name}: a PMOS gate is less than pSD.i (pSD.i1) inside the pSD band");
        }
    }
    let psd_j = if f.tgo_m.is_some() { r.nm("pSD.j1").max(r.nm("pSD.d")) } else { r.nm("pSD.d") };
    if n_top != Coord::MIN && n_top + psd_j > psd0 {
        bail!("{name}: the PMOS pSD band comes closer than pSD.d (pSD.j1 for thick oxide) to the NMOS");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::Library;

    fn all() -> Vec<(&'static str, Spec)> {
        vec![
            ("pcg_drv", pcg_drv()),
            ("pcg_clamp_gs", pcg_clamp_gs()),
            ("pcg_clamp_ref", pcg_clamp_ref()),
            ("cmos_icg", cmos_icg()),
            ("if_sense", if_sense()),
            ("if_sync", if_sync()),
            ("cmos_clkmux2", cmos_clkmux2()),
            ("pcg_drv_hv", pcg_drv_hv()),
            ("pcg_start", pcg_start()),
            ("pcg_x2_hv", pcg_x2_hv()),
        ]
    }

    #[test]
    fn every_cmos_cell_passes_the_own_checker() {
        let r = Rules::from_kit().expect("kit rules");
        for (n, s) in all() {
            let c = build(n, &r, &s).unwrap_or_else(|e| panic!("{e:#}"));
            assert_eq!(c.size.1, ROW_H);
            assert_eq!(c.size.0 % SITE_W, 0);
            let mut lib = Library::default();
            lib.add(c.clone());
            let v = crate::drc::check(&lib, &c, &r);
            assert!(v.is_empty(), "{n}: {}", v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join("\n"));
        }
    }

    #[test]
    fn a_crowded_channel_fails_naming_a_column() {
        let r = Rules::from_kit().expect("kit rules");
        // Six NMOS nets, each at both ends of the cell, all crossing the middle: more tracks than
        // fit between 0.42 / 0.79 um rows.
        let nets = ["A", "B", "C", "D", "E", "F"];
        let cols: Vec<String> = nets.iter().chain(nets.iter()).map(|n| format!("{n}/VDD")).collect();
        let s = spec(&cols.join(" x "), 420, 790, &[]);
        let e = build("crowded", &r, &s).unwrap_err().to_string();
        assert!(e.contains("crowded: the channel cannot hold its tracks") && e.contains("column"), "{e}");
    }

    #[test]
    fn split_gates_in_opposite_order_are_a_cycle() {
        let r = Rules::from_kit().expect("kit rules");
        let s = spec("A a/b B b/a A", 420, 790, &[]);
        let e = build("cyc", &r, &s).unwrap_err().to_string();
        assert!(e.contains("cycle"), "{e}");
    }
}
