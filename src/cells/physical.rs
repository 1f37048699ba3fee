//! adb_tap: the double-height well and substrate tap. The logic cells are tapless (their rails
//! carry no diffusion), so rows place adb_tap within the latch-up distance (LU.a / LU.b, 20 um).
//!
//! Substrate ties (P+ Activ in pSD) sit under both VSS rails, centred on the rail like the kit's
//! own rail ties, so they join a neighbouring kit row's ties; the NWell tie (N+ Activ, no pSD)
//! sits under the VDD rail inside the NWell band.

use crate::geom::{Coord, Rect};
use crate::layout::{Cell, Draw};
use crate::tech::{Layer, Rules};
use crate::template::{self, CELL_H, ROW_H};
use anyhow::{Result, bail};

pub fn adb_tap(name: &str, r: &Rules, sites: i64) -> Result<Cell> {
    let d = Draw::new(r);
    let mut cell = template::new_cell(name, sites, r);
    let w = cell.size.0;
    let cnt = r.nm("Cnt.a");
    let enc = r.nm("Cnt.c");
    let tie_h: Coord = cnt + 2 * enc;
    let g = r.grid();
    // Substrate ties as the kit draws its rail ties: Activ over the whole width centred on the
    // rail, one contact on every site centre. A kit row sharing the rail has its tie contacts on
    // the same site centres, so facing contacts coincide instead of crowding (Cnt.b, CntB.*).
    // pSD reaches pSD.c1 past the cell's ends, where a row may end.
    let e = r.nm("pSD.c1").max((r.nm("pSD.a") - tie_h + 1) / 2);
    let e = (e + g - 1) / g * g;
    for (y, tag) in [(0, "bottom"), (CELL_H, "top")] {
        let act = Rect::new(0, y - tie_h / 2, w, y + tie_h / 2);
        cell.rect(Layer::Activ, act, Some("VSS"), &format!("VSS.tie_{tag}"));
        let pe = (r.nm("pSD.c1") + g - 1) / g * g;
        cell.rect(Layer::PSD, Rect::new(-pe, act.y0 - e, w + pe, act.y1 + e), Some("VSS"), &format!("VSS.tie_psd_{tag}"));
        for k in 0..sites {
            let cx = k * template::SITE_W + template::SITE_W / 2;
            d.cut(&mut cell, Layer::Cont, crate::geom::Point::new(cx, y), "VSS", "VSS.tie_contact");
        }
    }
    // The NWell tie keeps NW.e inside the NWell band, which ends at the cell edge at a row's end.
    let nw_e = r.nm("NW.e");
    let act = Rect::new(nw_e, ROW_H - tie_h / 2, w - nw_e, ROW_H + tie_h / 2);
    cell.rect(Layer::Activ, act, Some("VDD"), "VDD.tie");
    let n = d.cuts_along(Layer::Cont, act.width(), enc);
    for cx in d.cut_centres(Layer::Cont, w / 2, n) {
        d.cut(&mut cell, Layer::Cont, crate::geom::Point::new(cx, ROW_H), "VDD", "VDD.tie_contact");
    }
    Ok(cell)
}

/// adb_fill_N: the frame only (rails, NWell band, phase tracks), N sites wide.
pub fn adb_fill(name: &str, r: &Rules, sites: i64) -> Result<Cell> {
    Ok(template::new_cell(name, sites, r))
}

/// adb_decap_N: decoupling between VDD (the well bias) and VSS, N sites wide.
/// A PMOS capacitor in the lower PMOS zone (gate on VSS, source/drain and bulk on VDD) and an
/// NMOS capacitor in the upper half (gate on VDD, source/drain and bulk on VSS); each gate is one
/// long poly line across its diffusion with a contact beyond it, strapped to its rail in Metal1.
pub fn adb_decap(name: &str, r: &Rules, sites: i64) -> Result<Cell> {
    use crate::geom::Point;
    use crate::template::{NWELL_Y0, NWELL_Y1, NZONE_Y0, RAIL_W};
    let d = Draw::new(r);
    let mut cell = template::new_cell(name, sites, r);
    let w = cell.size.0;
    let cnt = r.nm("Cnt.a");
    let h = cnt / 2;
    let enc = r.nm("Cnt.c");
    let sd = enc + cnt + r.nm("Cnt.f"); // Activ end to gate: a contact column and its spaces
    let m1end = r.nm("M1.c1");
    // P+ Activ keeps NW.c from the cell edge, where a row's NWell band may end.
    let x0 = r.nm("NW.c");
    let x1 = w - x0;
    let l = x1 - x0 - 2 * sd;
    if l < r.nm("Gat.a") {
        bail!("{name}: {sites} sites leave no room for a capacitor gate");
    }
    let gx = (x0 + sd, x1 - sd);
    let gc = (gx.0 + gx.1) / 2;
    let pad = h + r.nm("Cnt.d");
    let cpa = r.nm("Cnt.e");
    let rail = RAIL_W / 2;
    // (Activ y range, source/drain net, gate net, gate contact below (true) the Activ, tag)
    let yp0 = NWELL_Y0 + r.nm("NW.c");
    let yp = (yp0, yp0 + 1000);
    // NMOS capacitor: its gate contact sits below the Activ (Cnt.e), its poly pad Gat.d... all
    // above NW.d from the NWell band; the Activ starts above that.
    let yn0 = NWELL_Y1 + r.nm("NW.d") + cpa + cnt;
    let yn0 = (yn0 + r.grid() - 1) / r.grid() * r.grid();
    let yn = (yn0, crate::template::CELL_H - NZONE_Y0);
    let psd_i = r.nm("pSD.i");
    cell.rect(Layer::PSD, Rect::new(0, yp.0 - psd_i, w, yp.1 + psd_i), None, "pmos pSD band");
    for (ya, sdnet, gnet, kind) in [(yp, "VDD", "VSS", "pcap"), (yn, "VSS", "VDD", "ncap")] {
        cell.rect(Layer::Activ, Rect::new(x0, ya.0, x1, ya.1), None, &format!("{kind}.activ"));
        // Source/drain contact columns at both ends, strapped to the rail of their net.
        for cx in [x0 + enc + h, x1 - enc - h] {
            let cs = d.cont_column(&mut cell, cx, ya.0, ya.1, enc, sdnet, &format!("{sdnet}.{kind}_sd"))?;
            let cy0 = cs[0].y0 - m1end;
            let strap = if sdnet == "VDD" {
                Rect::new(cx - h, cy0, cx + h, ROW_H - rail)
            } else {
                Rect::new(cx - h, cy0, cx + h, crate::template::CELL_H)
            };
            cell.rect(Layer::Metal1, strap, Some(sdnet), &format!("{sdnet}.{kind}_strap"));
        }
        // Gate: over the Activ with end caps, and down to a contact below the Activ.
        let cy = ya.0 - cpa - h;
        cell.rect(Layer::GatPoly, Rect::new(gx.0, cy - pad, gx.1, ya.1 + r.nm("Gat.c")), Some(gnet), &format!("{gnet}.{kind}_gate"));
        d.cut(&mut cell, Layer::Cont, Point::new(gc, cy), gnet, &format!("{gnet}.{kind}_gate_contact"));
        let (s0, s1) = if gnet == "VSS" { (0, cy + h + m1end) } else { (ROW_H, cy + h + m1end) };
        cell.rect(Layer::Metal1, Rect::new(gc - h, s0, gc + h, s1), Some(gnet), &format!("{gnet}.{kind}_gate_strap"));
    }
    Ok(cell)
}
