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
use anyhow::Result;

pub fn adb_tap(name: &str, r: &Rules, sites: i64) -> Result<Cell> {
    let d = Draw::new(r);
    let mut cell = template::new_cell(name, sites, r);
    let w = cell.size.0;
    let cnt = r.nm("Cnt.a");
    let enc = r.nm("Cnt.c");
    // Tie diffusion: contact plus Cnt.c enclosure across; along the row, Act.b/2 from the cell edge
    // rounded up to the grid so two taps side by side keep Act.b.
    let half_b = (r.nm("Act.b") + 1) / 2;
    let inset = (half_b + r.grid() - 1) / r.grid() * r.grid();
    let tie_h: Coord = cnt + 2 * enc;
    let (ax0, ax1) = (inset, w - inset);
    let n = d.cuts_along(Layer::Cont, ax1 - ax0, enc);
    let centres = d.cut_centres(Layer::Cont, w / 2, n);
    // The NWell tie keeps NW.e inside the NWell band, which ends at the cell edge at a row's end.
    let nw_e = r.nm("NW.e");
    let n_ntie = d.cuts_along(Layer::Cont, w - 2 * nw_e, enc);
    let ntie_centres = d.cut_centres(Layer::Cont, w / 2, n_ntie);
    for (y, net, ptype) in [(0, "VSS", true), (CELL_H, "VSS", true), (ROW_H, "VDD", false)] {
        let (ax0, ax1) = if ptype { (ax0, ax1) } else { (nw_e, w - nw_e) };
        let act = Rect::new(ax0, y - tie_h / 2, ax1, y + tie_h / 2);
        cell.rect(Layer::Activ, act, Some(net), &format!("{net}.tie"));
        if ptype {
            // pSD over the whole width so neighbouring taps' implants merge (pSD.b), and pSD.c1
            // beyond the tie across the rail.
            let e = r.nm("pSD.c1").max((r.nm("pSD.a") - tie_h + 1) / 2);
            let e = (e + r.grid() - 1) / r.grid() * r.grid();
            cell.rect(Layer::PSD, Rect::new(0, act.y0 - e, w, act.y1 + e), Some(net), &format!("{net}.tie_psd"));
        }
        for &cx in if ptype { &centres } else { &ntie_centres } {
            d.cut(&mut cell, Layer::Cont, crate::geom::Point::new(cx, y), net, &format!("{net}.tie_contact"));
        }
    }
    Ok(cell)
}
