//! The double-height template for adiabatic cells (see docs/template.md).
//!
//! Height 7.56 um = two sg13g2_stdcell rows of 3.78 um on the kit's 0.48 um site. VSS on both
//! outer Metal1 rails, VDD on the middle rail (well bias only), one NWell band around the middle
//! rail, and four power-clock tracks PC0..PC3 on Metal3. Every cell of the family draws the rails,
//! the NWell band and the four phase tracks across its full width, so abutment continues them.

use crate::geom::{Coord, Rect};
use crate::layout::{Cell, PinDir, PinUse};
use crate::tech::{Layer, Rules};

/// Placement site width: the kit's CoreSite width (0.48 um); checked against the kit's LEF in tests.
pub const SITE_W: Coord = 480;
/// One sg13g2_stdcell row (CoreSite height, 3.78 um).
pub const ROW_H: Coord = 3780;
/// The double-height cell.
pub const CELL_H: Coord = 2 * ROW_H;
/// Name of the template's own SITE (0.48 x 7.56, CLASS CORE, SYMMETRY Y).
pub const SITE_NAME: &str = "AdbSite";
/// Name of the kit's single-height site.
pub const CORE_SITE: &str = "CoreSite";

/// Rails: 0.44 um wide, centred on the row boundaries, as the kit's rails are, so our rows join
/// the kit's rows rail to rail.
pub const RAIL_W: Coord = 440;

/// Metal1 routing pitch (horizontal tracks) and Metal2 pitch (vertical tracks) of the kit's tech LEF.
pub const M1_PITCH: Coord = 420;
pub const M2_PITCH: Coord = 480;
pub const M3_PITCH: Coord = 420;

/// The four power-clock phases on Metal3 tracks 7, 8, 10 and 11 of the 18 tracks of the cell
/// (y = 2.94, 3.36, 4.20, 4.62 um). The set is symmetric about the middle rail, so a cell flipped
/// about X (MX) finds tracks at the same heights (with PC0<->PC3 and PC1<->PC2 exchanged, which the
/// assembly accounts for). Track 9 above the VDD rail is left free.
pub const PHASE_TRACKS: [usize; 4] = [7, 8, 10, 11];
/// Width of a phase track: the Metal3 minimum width, so each track stays on the 0.42 um pitch.
pub fn phase_track_width(r: &Rules) -> Coord {
    r.nm("M3.a")
}
pub fn phase_track_y(k: usize) -> Coord {
    PHASE_TRACKS[k] as Coord * M3_PITCH
}

/// NWell band: from NWELL_Y0 to NWELL_Y1 over the whole cell width, around the VDD rail.
/// Its lower edge leaves room below for the latch NMOS zone and the gate contacts; the latch PMOS
/// zone starts NW.c above it. Its upper edge covers the VDD rail's NWell tie (NW.e) and leaves
/// the upper half (from NWELL_Y1 + NW.d) to the evaluation NMOS networks.
pub const NWELL_Y0: Coord = 1650;
pub const NWELL_Y1: Coord = 4260;

/// N+ Activ in the outer (PWell) zones stays at least this far from the outer rail's centre line.
/// Ties under a VSS rail (ours and the kit's, which a neighbouring sg13g2_stdcell row brings) reach
/// 0.15 um past the line in Activ and 0.18 um in pSD; an NMOS gate keeps pSD.j (0.30) from that
/// pSD, and its poly end cap (Gat.c, 0.18) keeps Gat.d from that Activ: 0.18 + 0.30 = 0.48.
pub const NZONE_Y0: Coord = 480;

/// Draw what every double-height cell has: rails (with their pins), NWell band, phase tracks.
pub fn draw_frame(cell: &mut Cell, r: &Rules) {
    let w = cell.size.0;
    let h2 = RAIL_W / 2;
    for (y, net, tag) in [(0, "VSS", "rail VSS bottom"), (CELL_H, "VSS", "rail VSS top"), (ROW_H, "VDD", "rail VDD")] {
        let rail = Rect::new(0, y - h2, w, y + h2);
        cell.rect(Layer::Metal1, rail, Some(net), tag);
        let use_ = if net == "VSS" { PinUse::Ground } else { PinUse::Power };
        cell.pin(net, Layer::Metal1, rail, PinDir::Inout, use_);
    }
    cell.rect(Layer::NWell, Rect::new(0, NWELL_Y0, w, NWELL_Y1), Some("VDD"), "nwell band");
    let tw = phase_track_width(r);
    for k in 0..4 {
        let y = phase_track_y(k);
        let t = Rect::new(0, y - tw / 2, w, y - tw / 2 + tw);
        cell.rect(Layer::Metal3, t, None, &format!("phase track {k}"));
        cell.obs.push((Layer::Metal3, t));
    }
}

/// A new empty double-height cell of `sites` sites with its frame drawn.
pub fn new_cell(name: &str, sites: i64, r: &Rules) -> Cell {
    let mut c = Cell::new(name, sites * SITE_W, CELL_H, SITE_NAME);
    draw_frame(&mut c, r);
    c
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn height_is_two_kit_rows_on_the_m1_pitch() {
        assert_eq!(CELL_H, 7560);
        assert_eq!(CELL_H % M1_PITCH, 0);
        assert_eq!(CELL_H % M3_PITCH, 0);
    }

    #[test]
    fn phase_tracks_are_symmetric_about_the_middle() {
        let ys: Vec<_> = (0..4).map(phase_track_y).collect();
        for k in 0..4 {
            assert_eq!(ys[k] + ys[3 - k], CELL_H);
        }
        assert!(ys.iter().all(|&y| (y - ROW_H).abs() > RAIL_W / 2));
    }
}
