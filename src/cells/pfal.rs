//! PFAL (positive feedback adiabatic logic) cells in the double-height template.
//!
//! Circuit (cdl/pfal_buf_x1.cdl): a cross-coupled latch of two inverters whose PMOS sources sit on
//! the power clock PC, and an evaluation NMOS from PC to each output, in parallel with that
//! output's PMOS. Y = A, Y_N = A_N.
//!
//! Floor plan, bottom to top (see docs/template.md for the drawing):
//!   - lower half, NMOS zone: latch NMOS  [Y_N | g:Y | VSS | g:Y_N | Y]
//!   - gate-contact zone: two crossing Metal1 lines tie gate Y to the Y column and gate Y_N to the
//!     Y_N column (the latch's cross-coupling, done in Metal1 and GatPoly only)
//!   - lower half, PMOS zone (in the NWell band): latch PMOS [Y_N | g:Y | PC | g:Y_N | Y]
//!   - upper half, NMOS zone: evaluation NMOS [Y_N | g:A_N | PC | g:A | Y]
//! The three diffusion columns (Y_N, PC/VSS, Y) are stacked, so three vertical Metal2 straps on the
//! 0.48 um grid tie the halves together; they are the Y_N, PC and Y pins. A_N and A are Metal2 pins
//! on the next grid columns out.
//!
//! Every position is computed from the kit's rule values (Cnt.a, Cnt.f, Gat.c ...) and the
//! template; only the device widths and the template's zones are design choices.

use crate::geom::{Coord, Point, Rect};
use crate::layout::{Cell, Draw, PinDir, PinUse};
use crate::tech::{Layer, Rules};
use crate::template::{self, CELL_H, M2_PITCH, NWELL_Y0, NZONE_Y0, RAIL_W};
use anyhow::{Result, bail};

/// Device sizes of a PFAL buffer, in nm.
#[derive(Clone, Copy, Debug)]
pub struct PfalSizes {
    /// Latch NMOS width.
    pub wn: Coord,
    /// Latch PMOS width.
    pub wp: Coord,
    /// Evaluation NMOS width.
    pub we: Coord,
    /// Channel length.
    pub l: Coord,
}

/// pfal_buf_x1 sizes; the reasons are in cdl/pfal_buf_x1.cdl.
pub const BUF_X1: PfalSizes = PfalSizes { wn: 500, wp: 1000, we: 500, l: 130 };

/// Round up to the grid.
fn up(v: Coord, g: Coord) -> Coord {
    (v + g - 1).div_euclid(g) * g
}

/// Integer square root rounded up.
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

pub fn pfal_buf(name: &str, r: &Rules, sz: PfalSizes) -> Result<Cell> {
    let d = Draw::new(r);
    let g = r.grid();
    let cnt = r.nm("Cnt.a");
    let h = cnt / 2;
    let cnt_act = r.nm("Cnt.c");
    let cnt_poly = r.nm("Cnt.d");
    let cnt_poly_act = r.nm("Cnt.e");
    let cnt_gate = r.nm("Cnt.f");
    let gate_l = sz.l.max(r.nm("Gat.a"));
    let endcap = r.nm("Gat.c");
    let gat_b = r.nm("Gat.b");
    let gat_d = r.nm("Gat.d");
    let m1s = r.nm("M1.b");
    let m1end = r.nm("M1.c1");
    let m1_area = r.nm2("M1.d");
    let v1 = r.nm("V1.a");
    let v1enc = r.nm("V1.c");
    let nw_c = r.nm("NW.c");
    let psd_i = r.nm("pSD.i");
    let psd_c = r.nm("pSD.c");

    // ---- columns (x): diffusion terminals T0, T1, T2 and gates C1, C2 between them.
    // Terminal-to-gate pitch: half a contact, the contact-to-gate space, half a gate.
    let tg = h + cnt_gate + gate_l / 2;
    let sites = 6;
    let width = sites * template::SITE_W;
    let t1 = 3 * M2_PITCH; // the middle column (PC / VSS) sits on a Metal2 track
    let t0 = t1 - 2 * tg;
    let t2 = t1 + 2 * tg;
    let c1 = t0 + tg; // gate column centres
    let c2 = t1 + tg;
    let col_y_n = t1 - M2_PITCH; // Metal2 tracks of the straps
    let col_y = t1 + M2_PITCH;
    let col_a_n = t1 - 2 * M2_PITCH;
    let col_a = t1 + 2 * M2_PITCH;
    let act_x0 = t0 - h - cnt_act;
    let act_x1 = t2 + h + cnt_act;
    if cnt_gate + cnt + cnt_act < r.nm("Act.c") {
        bail!("{name}: source/drain extension below Act.c");
    }
    let gate_x = |c: Coord| (c - gate_l / 2, c - gate_l / 2 + gate_l);

    let mut cell = template::new_cell(name, sites, r);

    // ---- lower NMOS zone: latch NMOS.
    let yn0 = NZONE_Y0;
    let yn1 = yn0 + sz.wn;
    let ycn = (yn0 + yn1) / 2;
    cell.rect(Layer::Activ, Rect::new(act_x0, yn0, act_x1, yn1), None, "latch nmos activ");
    let mut n_cont_top = 0;
    for (t, net) in [(t0, "Y_N"), (t1, "VSS"), (t2, "Y")] {
        for c in d.cont_column(&mut cell, t, yn0, yn1, cnt_act, net, &format!("{net}.latch_nmos"))? {
            n_cont_top = n_cont_top.max(c.y1);
        }
    }
    // VSS source: Metal1 down into the bottom rail.
    cell.rect(Layer::Metal1, Rect::new(t1 - h, 0, t1 + h, n_cont_top + m1end), Some("VSS"), "VSS.latch_source");

    // ---- gate-contact zone: line 2 (gate Y_N -> column Y_N) low, line 1 (gate Y -> column Y) high.
    let line_h = cnt + 2 * m1end; // contact with endcap enclosure above and below
    // Line 2 centre: contact Cnt.e above the NMOS Activ, and M1.b above the VSS source's Metal1.
    let b = up((yn1 + cnt_poly_act + h).max(n_cont_top + m1end + m1s + line_h / 2), g);
    // Gate contacts keep M1.b from the straps they must not touch.
    let c1_cx = (c1).max(t0 + h + m1s + h);
    let c2_cx = (c2).min(t2 - h - m1s - h);
    let pad = |cx: Coord, col: Coord| {
        let (gx0, gx1) = gate_x(col);
        ((cx - h - cnt_poly).min(gx0), (cx + h + cnt_poly).max(gx1))
    };
    let (p1x0, p1x1) = pad(c1_cx, c1);
    let (p2x0, p2x1) = pad(c2_cx, c2);
    // The two poly pads sit at different heights; their corners keep Gat.b apart.
    let dx = p2x0 - p1x1;
    let dy = if dx >= gat_b { 0 } else { up(isqrt_up(gat_b * gat_b - dx * dx), g) };
    let a = up((b + line_h / 2 + m1s + line_h / 2).max(b + h + cnt_poly + dy + h + cnt_poly), g);

    // ---- lower PMOS zone.
    let yp0 = NWELL_Y0 + nw_c;
    let yp1 = yp0 + sz.wp;
    let ncp = d.cuts_along(Layer::Cont, sz.wp, cnt_act);
    let first_cont_bottom = d.cut_centres(Layer::Cont, (yp0 + yp1) / 2, ncp)[0] - h;
    if a + h + cnt_poly_act > yp0 || a + line_h / 2 + m1s > first_cont_bottom - m1end {
        bail!("{name}: the gate-contact zone does not fit between the NMOS and PMOS zones");
    }
    cell.rect(Layer::Activ, Rect::new(act_x0, yp0, act_x1, yp1), None, "latch pmos activ");
    cell.rect(
        Layer::PSD,
        Rect::new(0, yp0 - psd_i, width, yp1 + psd_i),
        None,
        "pmos pSD band",
    );
    debug_assert!(act_x0 >= psd_c);
    let mut p_cont_top = 0;
    for (t, net) in [(t0, "Y_N"), (t1, "PC"), (t2, "Y")] {
        for c in d.cont_column(&mut cell, t, yp0, yp1, cnt_act, net, &format!("{net}.latch_pmos"))? {
            p_cont_top = p_cont_top.max(c.y1);
        }
    }
    let strap_top = p_cont_top + m1end;
    // Output columns: Metal1 from the NMOS drain to the PMOS drain.
    cell.rect(Layer::Metal1, Rect::new(t0 - h, ycn - h - m1end, t0 + h, strap_top), Some("Y_N"), "Y_N.strap");
    cell.rect(Layer::Metal1, Rect::new(t2 - h, ycn - h - m1end, t2 + h, strap_top), Some("Y"), "Y.strap");
    cell.rect(Layer::Metal1, Rect::new(t1 - h, first_cont_bottom - m1end, t1 + h, strap_top), Some("PC"), "PC.latch_source");

    // Gate poly of the latch: C1 (gate Y), C2 (gate Y_N), from NMOS endcap to PMOS endcap.
    for (col, net, cx, cy, px) in [(c1, "Y", c1_cx, a, (p1x0, p1x1)), (c2, "Y_N", c2_cx, b, (p2x0, p2x1))] {
        let (gx0, gx1) = gate_x(col);
        cell.rect(Layer::GatPoly, Rect::new(gx0, yn0 - endcap, gx1, yp1 + endcap), Some(net), &format!("{net}.latch_gate"));
        cell.rect(Layer::GatPoly, Rect::new(px.0, cy - h - cnt_poly, px.1, cy + h + cnt_poly), Some(net), &format!("{net}.gate_pad"));
        d.cut(&mut cell, Layer::Cont, Point::new(cx, cy), net, &format!("{net}.gate_contact"));
        if cy - h - cnt_poly < yn1 + gat_d {
            bail!("{name}: gate pad of {net} is closer than Gat.d to the NMOS Activ");
        }
    }
    // Cross-coupling lines.
    cell.rect(Layer::Metal1, Rect::new(t0 - h, b - line_h / 2, c2_cx + h, b + line_h / 2), Some("Y_N"), "Y_N.cross");
    cell.rect(Layer::Metal1, Rect::new(c1_cx - h, a - line_h / 2, t2 + h, a + line_h / 2), Some("Y"), "Y.cross");

    // Vias from the three columns up to their Metal2 straps, in the PMOS zone.
    let yv = (yp0 + yp1) / 2;
    for (col, net) in [(col_y_n, "Y_N"), (t1, "PC"), (col_y, "Y")] {
        d.via_stack(&mut cell, 1, 2, Point::new(col, yv), true, net, &format!("{net}.via_lower"));
    }

    // ---- upper NMOS zone: evaluation NMOS, mirror of the latch NMOS zone.
    let ye1 = CELL_H - NZONE_Y0;
    let ye0 = ye1 - sz.we;
    let yce = (ye0 + ye1) / 2;
    cell.rect(Layer::Activ, Rect::new(act_x0, ye0, act_x1, ye1), None, "eval nmos activ");
    // Landing pads over the drain/source contacts: contact + Via1 enclosure, minimum area, and
    // M1.b below the top rail.
    let rail_bottom = CELL_H - RAIL_W / 2;
    let mut pad_bottom = CELL_H;
    for (t, col, net) in [(t0, col_y_n, "Y_N"), (t1, t1, "PC"), (t2, col_y, "Y")] {
        let cs = d.cont_column(&mut cell, t, ye0, ye1, cnt_act, net, &format!("{net}.eval_drain"))?;
        let via = Rect::centered(col, yce, v1, v1);
        let x0 = (t - h).min(via.x0 - v1enc);
        let mut x1 = (t + h).max(via.x1 + v1enc);
        // Tallest pad that keeps M1.b below the rail; widen (to the right) until M1.d fits it.
        let hmax = 2 * (rail_bottom - m1s - yce);
        let wmin = up(((m1_area + hmax as i128 - 1) / hmax as i128) as Coord, g);
        x1 = x1.max(x0 + wmin);
        let hgt = up(((m1_area + (x1 - x0) as i128 - 1) / (x1 - x0) as i128) as Coord, 2 * g);
        let ytop = cs.iter().map(|c| c.y1).max().unwrap();
        let ybot = cs.iter().map(|c| c.y0).min().unwrap();
        let hgt = hgt.max(ytop - ybot + 2 * m1end);
        let p = Rect::new(x0, yce - hgt / 2, x1, yce + hgt / 2);
        if p.y1 + m1s > rail_bottom {
            bail!("{name}: the {net} landing pad is closer than M1.b to the top rail");
        }
        pad_bottom = pad_bottom.min(p.y0);
        cell.rect(Layer::Metal1, p, Some(net), &format!("{net}.eval_pad"));
        d.cut(&mut cell, Layer::Via1, Point::new(col, yce), net, &format!("{net}.via_upper"));
    }
    // Gate lines A_N (left) and A (right), below the landing pads.
    let gl_h = v1 + 2 * v1enc;
    let yl = pad_bottom - m1s - gl_h / 2;
    let yl = yl - yl.rem_euclid(g);
    if yl + h + cnt_poly_act > ye0 {
        bail!("{name}: no room for the evaluation gate contacts");
    }
    for (col, net, pin_col, left) in [(c1, "A_N", col_a_n, true), (c2, "A", col_a, false)] {
        let (gx0, gx1) = gate_x(col);
        let py0 = yl - h - cnt_poly;
        cell.rect(Layer::GatPoly, Rect::new(gx0, py0, gx1, ye1 + endcap), Some(net), &format!("{net}.eval_gate"));
        cell.rect(Layer::GatPoly, Rect::new(col - h - cnt_poly, py0, col + h + cnt_poly, yl + h + cnt_poly), Some(net), &format!("{net}.gate_pad"));
        if yl + h + cnt_poly > ye0 - gat_d {
            bail!("{name}: gate pad of {net} is closer than Gat.d to the evaluation Activ");
        }
        d.cut(&mut cell, Layer::Cont, Point::new(col, yl), net, &format!("{net}.gate_contact"));
        let via = Rect::centered(pin_col, yl, v1, v1);
        let line = if left {
            Rect::new(via.x0 - m1end, yl - gl_h / 2, col + h + m1end, yl + gl_h / 2)
        } else {
            Rect::new(col - h - m1end, yl - gl_h / 2, via.x1 + m1end, yl + gl_h / 2)
        };
        cell.rect(Layer::Metal1, line, Some(net), &format!("{net}.gate_line"));
        d.cut(&mut cell, Layer::Via1, Point::new(pin_col, yl), net, &format!("{net}.via_gate"));
        // Input pin: a Metal2 segment on its track, long enough for M2.d.
        let m2w = r.nm("M2.a");
        let len = up(((r.nm2("M2.d") + m2w as i128 - 1) / m2w as i128) as Coord, 2 * g).max(1100);
        let pr = Rect::new(pin_col - m2w / 2, yl - len / 2, pin_col + m2w / 2, yl + len / 2);
        cell.rect(Layer::Metal2, pr, Some(net), &format!("{net}.pin"));
        cell.pin(net, Layer::Metal2, pr, PinDir::Input, PinUse::Signal);
    }

    // ---- Metal2 straps: Y_N, PC, Y from the lower vias to the upper vias. They cross all four
    // phase tracks; the assembly drops a Via2 from PC to the cell's phase.
    let m2w = r.nm("M2.a");
    let end = r.nm("V2.c1"); // Metal2 endcap over Via1 (the JSON has no separate M2.c1 key; the deck uses 0.05 for both)
    for (col, net, dir, use_) in [
        (col_y_n, "Y_N", PinDir::Output, PinUse::Signal),
        (t1, "PC", PinDir::Inout, PinUse::Power),
        (col_y, "Y", PinDir::Output, PinUse::Signal),
    ] {
        let s = Rect::new(col - m2w / 2, yv - v1 / 2 - end, col + m2w / 2, yce + v1 / 2 + end);
        cell.rect(Layer::Metal2, s, Some(net), &format!("{net}.strap"));
        cell.pin(net, Layer::Metal2, s, dir, use_);
    }
    // The phase tracks must be crossed by the PC strap.
    let tw = template::phase_track_width(r);
    for k in 0..4 {
        let y = template::phase_track_y(k);
        if !(yv - v1 / 2 - end <= y - tw / 2 && yce + v1 / 2 + end >= y + tw / 2) {
            bail!("{name}: the PC strap does not cross phase track {k}");
        }
    }
    if col_a_n - m2w / 2 < r.nm("M2.b") / 2 || col_a + m2w / 2 > width - r.nm("M2.b") / 2 {
        bail!("{name}: input pins fall outside the cell");
    }
    // Metal1 inside the cell (not pins) is an obstruction for the router.
    let m1: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Metal1 && !s.tag.as_deref().unwrap_or("").starts_with("rail"))
        .map(|s| s.geom.bbox())
        .collect();
    for r in m1 {
        cell.obs.push((Layer::Metal1, r));
    }
    Ok(cell)
}
