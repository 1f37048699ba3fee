//! The cell library: every cell the tool can generate, its builder and its hand-written CDL.
//! Logic cells are instances of one family generator (adiabatic.rs) with a Spec each; physical
//! cells (tap, fill, decap) come from physical.rs. Single-height CMOS cells (interface cells and
//! the power-clock generator's cells) come from cmos.rs; they carry their own ties.

pub mod adiabatic;
pub mod cmos;
pub mod pcg_q4;
pub mod pcg_trim;
pub mod pfal2;
pub mod physical;

use crate::layout::Cell;
use crate::tech::Rules;
use adiabatic::{Branch, Out, Source, Spec};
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

const fn br(out: Out, gates: &'static [&'static str]) -> Branch {
    Branch { out, gates }
}
use Out::{Y, YN};

/// Latch and evaluation sizes shared by the x1 cells (reasons in cdl/pfal_buf_x1.cdl).
const X1: Spec = Spec {
    latch_nmos: true,
    fingers: 1,
    wn: 500,
    wp: 1000,
    source: Source::Pc,
    we: 420,
    strips: &[],
    inputs: &[],
};
/// x2: two fingers per latch inverter, evaluation strips 0.90 um (cdl/pfal_buf_x2.cdl).
const X2: Spec = Spec { fingers: 2, we: 900, ..X1 };

const AB: &[&str] = &["A", "A_N", "B", "B_N"];
const A1: &[&str] = &["A", "A_N"];

pub const PFAL_BUF_X1: Spec = Spec { strips: &[br(YN, &["A_N"]), br(Y, &["A"])], inputs: A1, ..X1 };
pub const PFAL_BUF_X2: Spec = Spec { strips: &[br(YN, &["A_N"]), br(Y, &["A"])], inputs: A1, ..X2 };
pub const PFAL_INV_X1: Spec = Spec { strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..X1 };
pub const PFAL_INV_X2: Spec = Spec { strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..X2 };
pub const PFAL_AND2_X1: Spec =
    Spec { strips: &[br(YN, &["A_N"]), br(YN, &["B_N"]), br(Y, &["A", "B"])], inputs: AB, ..X1 };
pub const PFAL_OR2_X1: Spec =
    Spec { strips: &[br(YN, &["A_N", "B_N"]), br(Y, &["A"]), br(Y, &["B"])], inputs: AB, ..X1 };
pub const PFAL_XOR2_X1: Spec = Spec {
    strips: &[br(YN, &["A", "B"]), br(YN, &["A_N", "B_N"]), br(Y, &["A_N", "B"]), br(Y, &["A", "B_N"])],
    inputs: AB,
    ..X1
};
pub const PFAL_MUX2_X1: Spec = Spec {
    strips: &[br(YN, &["S", "B_N"]), br(YN, &["S_N", "A_N"]), br(Y, &["S_N", "A"]), br(Y, &["S", "B"])],
    inputs: &["A", "A_N", "B", "B_N", "S", "S_N"],
    ..X1
};
const ABC: &[&str] = &["A", "A_N", "B", "B_N", "C", "C_N"];
/// x4: four fingers per latch inverter, two 0.90 um evaluation strips per output (cdl/pfal_buf_x4.cdl).
const X4: Spec = Spec { fingers: 4, we: 900, ..X1 };
pub const PFAL_BUF_X4: Spec =
    Spec { strips: &[br(YN, &["A_N"]), br(YN, &["A_N"]), br(Y, &["A"]), br(Y, &["A"])], inputs: A1, ..X4 };
/// Majority: each output through three series pairs, one per pair of inputs (cdl/pfal_maj3_x1.cdl).
/// C sits on both gate levels (the triangle of pairs has no two-level order); its two contacts are
/// joined over the strips.
pub const PFAL_MAJ3_X1: Spec = Spec {
    strips: &[
        br(YN, &["A_N", "B_N"]),
        br(YN, &["A_N", "C_N"]),
        br(YN, &["C_N", "B_N"]),
        br(Y, &["A", "B"]),
        br(Y, &["A", "C"]),
        br(Y, &["C", "B"]),
    ],
    inputs: ABC,
    ..X1
};
/// Three-input XOR: each output through four series triples, one per input combination of its
/// parity; A next to PC, C next to the output (cdl/pfal_xor3_x1.cdl).
pub const PFAL_XOR3_X1: Spec = Spec { strips: XOR3_EVEN_ODD, inputs: ABC, ..X1 };
const XOR3_EVEN_ODD: &[Branch] = &[
    br(YN, &["A_N", "B_N", "C_N"]),
    br(YN, &["A_N", "B", "C"]),
    br(YN, &["A", "B", "C_N"]),
    br(YN, &["A", "B_N", "C"]),
    br(Y, &["A", "B_N", "C_N"]),
    br(Y, &["A", "B", "C"]),
    br(Y, &["A_N", "B", "C_N"]),
    br(Y, &["A_N", "B_N", "C"]),
];
/// ECRL: cross-coupled PMOS only; evaluation from each output to ground.
const ECRL: Spec = Spec { latch_nmos: false, source: Source::Vss, ..X1 };
pub const ECRL_BUF_X1: Spec =
    Spec { latch_nmos: false, source: Source::Vss, strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..X1 };
pub const ECRL_BUF_X2: Spec = Spec { fingers: 2, we: 900, strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..ECRL };
pub const ECRL_BUF_X4: Spec =
    Spec { fingers: 4, we: 900, strips: &[br(YN, &["A"]), br(YN, &["A"]), br(Y, &["A_N"]), br(Y, &["A_N"])], inputs: A1, ..ECRL };
pub const ECRL_INV_X1: Spec = Spec { strips: &[br(YN, &["A_N"]), br(Y, &["A"])], inputs: A1, ..ECRL };
/// ECRL pulls the output that stays low to ground: Y_N's network is the function, Y's its complement.
pub const ECRL_AND2_X1: Spec = Spec { strips: &[br(YN, &["A", "B"]), br(Y, &["A_N"]), br(Y, &["B_N"])], inputs: AB, ..ECRL };
pub const ECRL_OR2_X1: Spec = Spec { strips: &[br(YN, &["A"]), br(YN, &["B"]), br(Y, &["A_N", "B_N"])], inputs: AB, ..ECRL };
pub const ECRL_XOR2_X1: Spec = Spec {
    strips: &[br(YN, &["A", "B_N"]), br(YN, &["A_N", "B"]), br(Y, &["A_N", "B_N"]), br(Y, &["A", "B"])],
    inputs: AB,
    ..ECRL
};
pub const ECRL_MAJ3_X1: Spec = Spec {
    strips: &[
        br(YN, &["A", "B"]),
        br(YN, &["A", "C"]),
        br(YN, &["C", "B"]),
        br(Y, &["A_N", "B_N"]),
        br(Y, &["A_N", "C_N"]),
        br(Y, &["C_N", "B_N"]),
    ],
    inputs: ABC,
    ..ECRL
};
/// Y_N low when A ^ B ^ C: the odd combinations on Y_N, the even ones on Y (PFAL's order, rails
/// exchanged).
pub const ECRL_XOR3_X1: Spec = Spec {
    strips: &[
        br(YN, &["A", "B_N", "C_N"]),
        br(YN, &["A", "B", "C"]),
        br(YN, &["A_N", "B", "C_N"]),
        br(YN, &["A_N", "B_N", "C"]),
        br(Y, &["A_N", "B_N", "C_N"]),
        br(Y, &["A_N", "B", "C"]),
        br(Y, &["A", "B", "C_N"]),
        br(Y, &["A", "B_N", "C"]),
    ],
    inputs: ABC,
    ..ECRL
};
/// 2N-2N2P: the full latch; evaluation from each output to ground.
pub const N2N2P_BUF_X1: Spec = Spec { source: Source::Vss, strips: &[br(YN, &["A"]), br(Y, &["A_N"])], inputs: A1, ..X1 };

macro_rules! cmos {
    ($name:literal, $family:literal, $summary:literal, $spec:path) => {
        CellDef {
            name: $name,
            family: $family,
            summary: $summary,
            cdl: include_str!(concat!("../../cdl/", $name, ".cdl")),
            build: |r| cmos::build($name, r, &$spec()),
            tapless: false,
        }
    };
}

macro_rules! logic {
    ($name:literal, $family:literal, $summary:literal, $spec:expr) => {
        CellDef {
            name: $name,
            family: $family,
            summary: $summary,
            cdl: include_str!(concat!("../../cdl/", $name, ".cdl")),
            build: |r| adiabatic::build($name, r, &$spec),
            tapless: true,
        }
    };
}

pub const CELLS: &[CellDef] = &[
    logic!("pfal_buf_x1", "PFAL", "PFAL buffer, dual rail (Y = A)", PFAL_BUF_X1),
    logic!("pfal_buf_x2", "PFAL", "PFAL buffer, double drive", PFAL_BUF_X2),
    logic!("pfal_inv_x1", "PFAL", "PFAL inverter (Y = !A)", PFAL_INV_X1),
    logic!("pfal_inv_x2", "PFAL", "PFAL inverter, double drive", PFAL_INV_X2),
    logic!("pfal_and2_x1", "PFAL", "PFAL AND2/NAND2 (Y = A & B)", PFAL_AND2_X1),
    logic!("pfal_or2_x1", "PFAL", "PFAL OR2/NOR2 (Y = A | B)", PFAL_OR2_X1),
    logic!("pfal_xor2_x1", "PFAL", "PFAL XOR2/XNOR2 (Y = A ^ B)", PFAL_XOR2_X1),
    logic!("pfal_mux2_x1", "PFAL", "PFAL MUX2 (Y = S ? B : A)", PFAL_MUX2_X1),
    logic!("pfal_maj3_x1", "PFAL", "PFAL majority / full-adder carry (Y = A & B | A & C | B & C)", PFAL_MAJ3_X1),
    logic!("pfal_xor3_x1", "PFAL", "PFAL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C)", PFAL_XOR3_X1),
    logic!("pfal_buf_x4", "PFAL", "PFAL buffer, quadruple drive", PFAL_BUF_X4),
    logic!("ecrl_buf_x1", "ECRL", "ECRL buffer, dual rail (Y = A)", ECRL_BUF_X1),
    logic!("ecrl_buf_x2", "ECRL", "ECRL buffer, double drive", ECRL_BUF_X2),
    logic!("ecrl_buf_x4", "ECRL", "ECRL buffer, quadruple drive", ECRL_BUF_X4),
    logic!("ecrl_inv_x1", "ECRL", "ECRL inverter (Y = !A)", ECRL_INV_X1),
    logic!("ecrl_and2_x1", "ECRL", "ECRL AND2/NAND2 (Y = A & B)", ECRL_AND2_X1),
    logic!("ecrl_or2_x1", "ECRL", "ECRL OR2/NOR2 (Y = A | B)", ECRL_OR2_X1),
    logic!("ecrl_xor2_x1", "ECRL", "ECRL XOR2/XNOR2 (Y = A ^ B)", ECRL_XOR2_X1),
    logic!("ecrl_maj3_x1", "ECRL", "ECRL majority / full-adder carry (Y = A & B | A & C | B & C)", ECRL_MAJ3_X1),
    logic!("ecrl_xor3_x1", "ECRL", "ECRL XOR3/XNOR3, full-adder sum (Y = A ^ B ^ C)", ECRL_XOR3_X1),
    logic!("n2n2p_buf_x1", "2N-2N2P", "2N-2N2P buffer, dual rail (Y = A)", N2N2P_BUF_X1),
    pfal2::PFAL2_BUF_X1,
    pfal2::PFAL2_INV_X1,
    pfal2::PFAL2_AND2_X1,
    pfal2::PFAL2_OR2_X1,
    pfal2::PFAL2_XOR2_X1,
    CellDef {
        name: "adb_tap",
        family: "physical",
        summary: "double-height well and substrate tap",
        cdl: include_str!("../../cdl/adb_tap.cdl"),
        build: |r| physical::adb_tap("adb_tap", r, 2),
        tapless: false,
    },
    CellDef {
        name: "adb_fill_1",
        family: "physical",
        summary: "double-height filler, 1 site",
        cdl: include_str!("../../cdl/adb_fill_1.cdl"),
        build: |r| physical::adb_fill("adb_fill_1", r, 1),
        tapless: true,
    },
    CellDef {
        name: "adb_fill_2",
        family: "physical",
        summary: "double-height filler, 2 sites",
        cdl: include_str!("../../cdl/adb_fill_2.cdl"),
        build: |r| physical::adb_fill("adb_fill_2", r, 2),
        tapless: true,
    },
    CellDef {
        name: "adb_fill_4",
        family: "physical",
        summary: "double-height filler, 4 sites",
        cdl: include_str!("../../cdl/adb_fill_4.cdl"),
        build: |r| physical::adb_fill("adb_fill_4", r, 4),
        tapless: true,
    },
    CellDef {
        name: "adb_decap_4",
        family: "physical",
        summary: "double-height decoupling VDD-VSS, 4 sites",
        cdl: include_str!("../../cdl/adb_decap_4.cdl"),
        build: |r| physical::adb_decap("adb_decap_4", r, 4),
        tapless: true,
    },
    CellDef {
        name: "adb_decap_8",
        family: "physical",
        summary: "double-height decoupling VDD-VSS, 8 sites",
        cdl: include_str!("../../cdl/adb_decap_8.cdl"),
        build: |r| physical::adb_decap("adb_decap_8", r, 8),
        tapless: true,
    },
    cmos!("pcg_drv", "PCG", "power-clock shifter driver: inverter, PMOS W/L 10x NMOS", cmos::pcg_drv),
    cmos!("pcg_drv_hv", "PCG", "power-clock shifter driver, thick-oxide sg13_hv devices (high VT)", cmos::pcg_drv_hv),
    cmos!("pcg_start", "PCG", "power-clock generator start-up: holds PC0 low through the supply ramp, then kicks it high", cmos::pcg_start),
    cmos!("pcg_x2_hv", "PCG", "two-phase LC generator core: cross-coupled sg13_hv inverter pair between PA and PB", cmos::pcg_x2_hv),
    CellDef {
        name: "pcg_q4_hv",
        family: "PCG",
        summary: "four-phase LC generator core: four sg13_hv inverters, rhigh and cap_cmim quadrature lock (two tanks PC0-PC2, PC1-PC3)",
        cdl: include_str!("../../cdl/pcg_q4_hv.cdl"),
        build: |r| pcg_q4::build("pcg_q4_hv", r),
        tapless: false,
    },
    CellDef {
        name: "pcg_q4_trim",
        family: "PCG",
        summary: "trim of one pcg_q4_hv tank: 6-bit switched cap_cmim bank on P and N (5 fF steps per line), nMOS switches to VSS gated by T0..T5",
        cdl: include_str!("../../cdl/pcg_q4_trim.cdl"),
        build: |r| pcg_trim::build("pcg_q4_trim", r),
        tapless: false,
    },
    cmos!("pcg_clamp_gs", "PCG", "phase-line clamp pair, gates on their sources", cmos::pcg_clamp_gs),
    cmos!("pcg_clamp_ref", "PCG", "phase-line clamp pair, gates on VREFP / VREFN", cmos::pcg_clamp_ref),
    cmos!("if_sync", "CMOS", "CMOS-to-adiabatic synchroniser: D latched while PC low, Y/Y_N follow PC", cmos::if_sync),
    cmos!("if_sense", "CMOS", "adiabatic-to-CMOS sense latch: Q captures A/A_N while EN high", cmos::if_sense),
    cmos!("cmos_icg", "CMOS", "integrated clock gate: GCLK = CLK & GATE latched while CLK low", cmos::cmos_icg),
    cmos!("cmos_clkmux2", "CMOS", "glitch-aware clock mux: X = S ? A1 : A0, S taken while both clocks low", cmos::cmos_clkmux2),
];

pub fn find(name: &str) -> Option<&'static CellDef> {
    CELLS.iter().find(|c| c.name == name)
}

pub fn names() -> Vec<&'static str> {
    CELLS.iter().map(|c| c.name).collect()
}
