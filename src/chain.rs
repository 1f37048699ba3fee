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
//! This module is the chain's description (`describe`: a `Design`); src/block.rs places and
//! pre-wires it (`build` = `build_from(describe(spec))`): the stages in the adiabatic rows (a
//! snake, taps within 36 um), the CMOS cells (if_sync, if_sense, drivers, clamps, pcg_start,
//! pcg_ref) in CoreSite rows below, the strap region on the left; each CMOS pin on a phase (clamp
//! PH, driver IN, if_sync PC, if_sense EN, pcg_start PH) gets a Metal3 feed from its strap. The
//! data, LX, VREFP and VREFN nets are routed by OpenROAD.

pub use crate::block::{BlockOut as ChainOut, Design, Inst, MIN_DEFAULT_PER_ROW, Placed, build_from};
use crate::layout::Library;
use crate::tech::Rules;
use anyhow::{Result, bail};

/// The largest chain the tool builds: 65536 stages make a block of about 1.4 x 1.4 mm (with the
/// default aspect) and take about a second and 0.3 GB; beyond that the views (a DEF, GDS,
/// CDL and Verilog of millions of instances) are of no use to the flow that routes and signs off.
pub const MAX_STAGES: usize = 65_536;

pub struct ChainSpec {
    pub stages: usize,
    /// Stages per adiabatic row; None: the default aspect (block::default_per_row).
    pub per_row: Option<usize>,
    /// pcg_clamp_ref (with pcg_ref) or pcg_clamp_gs.
    pub clamp: &'static str,
    /// pcg_drv_hv or pcg_drv.
    pub driver: &'static str,
    /// A planted fault for the tests: this stage's Via2 lands on the next phase's track.
    pub fault_stage: Option<usize>,
}

/// The chain's description: every instance with the nets of its pins, the stages in placement
/// order (stage k on phase k mod 4), the block's ports.
pub fn describe(spec: &ChainSpec) -> Design {
    let n = spec.stages;
    let cmos = |name: &str, cell: &str, pins: Vec<(&'static str, String)>| Inst { name: name.into(), cell: cell.into(), pins, phase: None };
    let mut v = vec![];
    // if_sync holds the first stage's input while PC0 rises: it runs on the phase before, PC3.
    v.push(cmos("sync", "if_sync", vec![("D", "DIN".into()), ("PC", "PC3".into()), ("Y", "s0_a".into()), ("Y_N", "s0_an".into())]));
    for k in 0..n {
        v.push(Inst {
            name: format!("stage{k}"),
            cell: "pfal_buf_x1".into(),
            pins: vec![
                ("A", format!("s{k}_a")),
                ("A_N", format!("s{k}_an")),
                ("Y", format!("s{}_a", k + 1)),
                ("Y_N", format!("s{}_an", k + 1)),
                ("PC", format!("PC{}", k % 4)),
            ],
            // the planted fault: the layout's Via2 on the next phase's track, the CDL on its own
            phase: Some(if spec.fault_stage == Some(k) { (k + 1) % 4 } else { k % 4 }),
        });
    }
    // if_sense captures the last stage (phase 3) while PC0 rises, during that stage's hold.
    v.push(cmos("sense", "if_sense", vec![("A", format!("s{n}_a")), ("A_N", format!("s{n}_an")), ("EN", "PC0".into()), ("Q", "DOUT".into())]));
    for k in 0..4 {
        // Driver k: IN on the next phase line, OUT through the external inductor onto line k.
        v.push(cmos(&format!("drv{k}"), spec.driver, vec![("IN", format!("PC{}", (k + 1) % 4)), ("OUT", format!("LX{k}"))]));
    }
    let refs = spec.clamp == "pcg_clamp_ref";
    for k in 0..4 {
        let mut pins = vec![("PH", format!("PC{k}"))];
        if refs {
            pins.push(("VREFP", "VREFP".into()));
            pins.push(("VREFN", "VREFN".into()));
        }
        v.push(cmos(&format!("clamp{k}"), spec.clamp, pins));
    }
    // The start-up cell on PC0 (it holds PC0 low through the supply ramp, then kicks it high).
    v.push(cmos("start", "pcg_start", vec![("PH", "PC0".into())]));
    if refs {
        v.push(cmos("ref", REF_CELL, vec![("VREFP", "VREFP".into()), ("VREFN", "VREFN".into())]));
    }
    let mut ports: Vec<(String, &'static str)> = vec![("DIN".into(), "INPUT"), ("DOUT".into(), "OUTPUT")];
    for k in 0..4 {
        ports.push((format!("LX{k}"), "OUTPUT"));
    }
    Design {
        name: format!("chain{n}"),
        insts: v,
        ports,
        per_row: spec.per_row,
        what: format!("{n} stages"),
        note: format!(
            "generator {} + {}{}",
            spec.driver,
            spec.clamp,
            if refs { " + pcg_ref + pcg_start" } else { " + pcg_start" }
        ),
        origin: "the chain's description by etchphase chain".into(),
        own_cdl: vec![(REF_CELL, REF_CDL)],
    }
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

/// The default stages per row (block::default_per_row on the chain's description).
pub fn default_per_row(lib: &Library, spec: &ChainSpec) -> Result<usize> {
    crate::block::default_per_row(lib, &describe(spec))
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

/// The chain, placed and pre-wired: build_from(describe(spec)).
pub fn build(lib: &Library, r: &Rules, spec: &ChainSpec, progress: &mut dyn FnMut(&str)) -> Result<ChainOut> {
    check_spec(spec)?;
    build_from(lib, r, &describe(spec), progress)
}
