//! The cell library: every cell the tool can generate, its builder and its hand-written CDL.

pub mod pfal;
pub mod tap;

use crate::layout::Cell;
use crate::tech::Rules;
use anyhow::Result;

pub struct CellDef {
    pub name: &'static str,
    pub family: &'static str,
    pub summary: &'static str,
    /// The hand-written schematic (cdl/<name>.cdl), embedded at build time.
    pub cdl: &'static str,
    pub build: fn(&Rules) -> Result<Cell>,
    /// Tapless cells need adb_tap neighbours for the kit's LU rules and for LVS (well and
    /// substrate ties).
    pub tapless: bool,
}

pub const CELLS: &[CellDef] = &[
    CellDef {
        name: "pfal_buf_x1",
        family: "PFAL",
        summary: "PFAL buffer, dual rail (Y = A, Y_N = A_N)",
        cdl: include_str!("../../cdl/pfal_buf_x1.cdl"),
        build: |r| pfal::pfal_buf("pfal_buf_x1", r, pfal::BUF_X1),
        tapless: true,
    },
    CellDef {
        name: "adb_tap",
        family: "physical",
        summary: "double-height well and substrate tap",
        cdl: include_str!("../../cdl/adb_tap.cdl"),
        build: |r| tap::adb_tap("adb_tap", r, 2),
        tapless: false,
    },
];

pub fn find(name: &str) -> Option<&'static CellDef> {
    CELLS.iter().find(|c| c.name == name)
}

pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|c| c.name).collect()
}
