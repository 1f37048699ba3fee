//! The N-bit bit-level pipelined ripple-carry adder in one adiabatic family (issue 14): the
//! system the generator paper simulates, as the second chain.
//!
//! Stage j (0 <= j < N) runs on power-clock phase j mod 4 and holds bit j's full adder: bit 0 is
//! a half adder (and2 for the carry, xor2 for the sum: the carry-in is 0), bit j > 0 a majority
//! gate for the carry and a three-input XOR for the sum, both fed by the carry of stage j - 1.
//! Buffers keep everything else aligned on the phases: operand bit i is buffered through stages
//! 0 .. i-1 so it meets its carry in stage i; sum bit i is buffered through stages i+1 .. N-1 so
//! every sum and the carry-out leave stage N-1 together.
//!
//!   if_sync (phase 3, D = A_i / B_i)  ->  stage 0 (phase 0)  -> ... -> stage N-1  ->  if_sense
//!   (EN on phase N mod 4, during the last stage's hold; Q = S_i and COUT)
//!
//! One addition enters every power-clock period; its result leaves N/4 periods later (N a
//! multiple of 4) through if_sense. `describe` gives the block's description (a `Design`):
//! src/block.rs places and pre-wires it (the adiabatic cells in the order below, stage by stage,
//! in a snake of rows; the if_sync and if_sense cells in CoreSite rows under them; each cell's PC
//! spine on its stage's phase track), and writes its CDL and Verilog from the description (never
//! from a layout); OpenROAD routes the data nets (flow/chain/run.py --adder). No generator in the
//! block: PC0..PC3 are block pins.
//!
//! Planted fault (tests only): `fault_carry_cut = Some(k)` leaves the carry into bit k
//! unconnected: bit k's gates get the nets c{k}_cut / c{k}_cut_n, which nothing drives.

use crate::block::{Design, Inst};
use anyhow::{Result, bail};

/// Largest adder the tool describes (the pipeline grows as N^2 buffers).
pub const MAX_BITS: usize = 32;

pub struct AdderSpec {
    pub bits: usize,
    /// "ecrl" or "pfal".
    pub family: String,
    pub fault_carry_cut: Option<usize>,
    /// Adiabatic cells per row; None: the default aspect (block::default_per_row).
    pub per_row: Option<usize>,
}

pub fn check_spec(spec: &AdderSpec) -> Result<()> {
    let n = spec.bits;
    if n < 4 || n % 4 != 0 || n > MAX_BITS {
        bail!("--adder {n}: a multiple of 4 from 4 to {MAX_BITS} (one stage per bit, whole power-clock periods)");
    }
    if !["ecrl", "pfal"].contains(&spec.family.as_str()) {
        bail!("--family {:?}: ecrl or pfal", spec.family);
    }
    if let Some(k) = spec.fault_carry_cut {
        if k == 0 || k >= n {
            bail!("--fault-carry-cut {k}: a carry into bit 1..{} (bit 0 has none)", n - 1);
        }
    }
    if spec.per_row == Some(0) {
        bail!("--per-row 0: a row holds at least one cell");
    }
    Ok(())
}

fn dual(pin: &'static str, pin_n: &'static str, net: &str) -> [(&'static str, String); 2] {
    [(pin, net.to_string()), (pin_n, format!("{net}_n"))]
}

/// The adder's description (the spec checked by check_spec): the adiabatic cells in placement
/// order, stage by stage (operand buffers, sum buffers, then the bit's carry and sum gates), each
/// on its stage's phase; if_sync and if_sense; the ports A0.., B0.., S0.., COUT.
pub fn describe(spec: &AdderSpec) -> Design {
    let n = spec.bits;
    let f = spec.family.as_str();
    let cell = |c: &str| format!("{f}_{c}");
    let mut v: Vec<Inst> = vec![];
    let inst = |name: String, cell: String, pins: Vec<(&'static str, String)>, phase: Option<usize>| Inst { name, cell, pins, phase };
    // Inputs: if_sync on phase 3 (the phase before stage 0), D from the block's pins.
    for i in 0..n {
        for op in ["a", "b"] {
            let mut pins = vec![("D", format!("{}{i}", op.to_uppercase())), ("PC", "PC3".to_string())];
            pins.extend(dual("Y", "Y_N", &format!("{op}{i}_0")));
            v.push(inst(format!("sync_{op}{i}"), "if_sync".into(), pins, None));
        }
    }
    let buf = |v: &mut Vec<Inst>, name: String, from: &str, to: &str, ph: usize| {
        let mut pins = vec![];
        pins.extend(dual("A", "A_N", from));
        pins.extend(dual("Y", "Y_N", to));
        pins.push(("PC", format!("PC{ph}")));
        v.push(inst(name, cell("buf_x1"), pins, Some(ph)));
    };
    for j in 0..n {
        let ph = j % 4;
        // operand bits i > j pass through stage j
        for i in j + 1..n {
            for op in ["a", "b"] {
                buf(&mut v, format!("s{j}_buf_{op}{i}"), &format!("{op}{i}_{j}"), &format!("{op}{i}_{}", j + 1), ph);
            }
        }
        // sums of earlier bits pass through stage j
        for i in 0..j {
            buf(&mut v, format!("s{j}_buf_s{i}"), &format!("s{i}_{j}"), &format!("s{i}_{}", j + 1), ph);
        }
        // bit j's adder
        let a = format!("a{j}_{j}");
        let b = format!("b{j}_{j}");
        let cout = format!("c{}", j + 1); // the carry out of bit j (c{n}: the adder's, to COUT)
        let sum = format!("s{j}_{}", j + 1);
        if j == 0 {
            for (nm, c, y) in [("s0_carry", "and2_x1", &cout), ("s0_sum", "xor2_x1", &sum)] {
                let mut pins = vec![];
                pins.extend(dual("A", "A_N", &a));
                pins.extend(dual("B", "B_N", &b));
                pins.extend(dual("Y", "Y_N", y));
                pins.push(("PC", format!("PC{ph}")));
                v.push(inst(nm.into(), cell(c), pins, Some(ph)));
            }
        } else {
            let cin = if spec.fault_carry_cut == Some(j) { format!("c{j}_cut") } else { format!("c{j}") };
            for (nm, c, y) in [(format!("s{j}_carry"), "maj3_x1", &cout), (format!("s{j}_sum"), "xor3_x1", &sum)] {
                let mut pins = vec![];
                pins.extend(dual("A", "A_N", &a));
                pins.extend(dual("B", "B_N", &b));
                pins.extend(dual("C", "C_N", &cin));
                pins.extend(dual("Y", "Y_N", y));
                pins.push(("PC", format!("PC{ph}")));
                v.push(inst(nm, cell(c), pins, Some(ph)));
            }
        }
    }
    // Outputs: if_sense during the last stage's hold (EN on the phase after it).
    let en = format!("PC{}", n % 4);
    for i in 0..n {
        let mut pins = vec![];
        pins.extend(dual("A", "A_N", &format!("s{i}_{n}")));
        pins.push(("EN", en.clone()));
        pins.push(("Q", format!("S{i}")));
        v.push(inst(format!("sense_s{i}"), "if_sense".into(), pins, None));
    }
    let mut pins = vec![];
    pins.extend(dual("A", "A_N", &format!("c{n}")));
    pins.push(("EN", en));
    pins.push(("Q", "COUT".into()));
    v.push(inst("sense_cout".into(), "if_sense".into(), pins, None));
    let mut ports: Vec<(String, &'static str)> = vec![];
    for op in ["A", "B"] {
        ports.extend((0..n).map(|i| (format!("{op}{i}"), "INPUT")));
    }
    ports.extend((0..n).map(|i| (format!("S{i}"), "OUTPUT")));
    ports.push(("COUT".into(), "OUTPUT"));
    let mut count: std::collections::BTreeMap<&str, usize> = std::collections::BTreeMap::new();
    for i in &v {
        *count.entry(i.cell.as_str()).or_default() += 1;
    }
    let counts: Vec<String> = count.iter().map(|(c, k)| format!("{k} {c}")).collect();
    let note = format!(
        "{n}-bit pipelined ripple-carry adder, {} power-clock period(s) latency, {}; no generator (PC0..PC3 are pins){}",
        n / 4,
        counts.join(", "),
        spec.fault_carry_cut.map(|k| format!("; PLANTED FAULT: carry into bit {k} cut")).unwrap_or_default()
    );
    let n_adb = v.iter().filter(|i| i.phase.is_some()).count();
    Design {
        name: format!("adder{n}_{f}"),
        insts: v,
        ports,
        per_row: spec.per_row,
        what: format!("{n} stages ({n_adb} {} cells)", f.to_uppercase()),
        note,
        origin: format!(
            "the adder's description by etchphase chain --adder{}",
            spec.fault_carry_cut.map(|k| format!(" (planted fault: carry into bit {k} cut)")).unwrap_or_default()
        ),
        own_cdl: vec![],
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::{BTreeMap, BTreeSet};

    fn spec(family: &str, cut: Option<usize>) -> AdderSpec {
        AdderSpec { bits: 4, family: family.into(), fault_carry_cut: cut, per_row: None }
    }

    #[test]
    fn four_bit_ecrl() {
        let o = describe(&spec("ecrl", None));
        // 8 syncs, 5 senses, half adder + 3 full adders (8 gates), buffers: operands 6+4+2, sums 1+2+3
        assert_eq!(o.insts.len(), 8 + 5 + 8 + 12 + 6);
        assert_eq!(o.insts.iter().filter(|i| i.phase.is_some()).count(), 8 + 12 + 6);
        let ports: Vec<String> = o.ports.iter().map(|p| p.0.clone()).collect();
        // every net driven once (an output pin, an if_sync Y or a block input) and read at least once
        let mut drv: BTreeMap<String, usize> = BTreeMap::new();
        let mut rd: BTreeMap<String, usize> = BTreeMap::new();
        for i in &o.insts {
            for (p, net) in &i.pins {
                if matches!(*p, "Y" | "Y_N" | "Q") {
                    *drv.entry(net.clone()).or_default() += 1;
                } else if !net.starts_with("PC") {
                    *rd.entry(net.clone()).or_default() += 1;
                }
            }
            // every adiabatic cell's Via2 on the phase its PC pin names (no fault planted)
            if let Some(ph) = i.phase {
                assert!(i.pins.contains(&("PC", format!("PC{ph}"))), "{}: phase {ph}", i.name);
            }
        }
        for (net, k) in &drv {
            assert_eq!(*k, 1, "{net} driven {k} times");
            assert!(rd.contains_key(net) || ports.contains(net), "{net} read nowhere");
        }
        for net in rd.keys() {
            assert!(drv.contains_key(net) || ports.contains(net), "{net} driven nowhere");
        }
        // SPICE and the kit's LVS read names without case: no two nets may differ in case only
        let mut all: BTreeSet<String> = ports.iter().cloned().collect();
        for i in &o.insts {
            all.extend(i.pins.iter().map(|(_, net)| net.clone()));
        }
        let lower: BTreeSet<String> = all.iter().map(|x| x.to_lowercase()).collect();
        assert_eq!(lower.len(), all.len(), "nets differing in case only");
        let nets = |d: &Design| -> BTreeSet<String> { d.insts.iter().flat_map(|i| i.pins.iter().map(|p| p.1.clone())).collect() };
        assert!(nets(&describe(&spec("ecrl", Some(2)))).contains("c2_cut") && !nets(&o).contains("c2_cut"));
        assert!(check_spec(&AdderSpec { bits: 6, ..spec("ecrl", None) }).is_err());
        assert!(check_spec(&spec("cmos", None)).is_err());
        assert!(check_spec(&spec("ecrl", Some(0))).is_err());
        assert!(check_spec(&AdderSpec { per_row: Some(0), ..spec("ecrl", None) }).is_err());
    }

    /// The block: every adiabatic cell placed with one Via2 on its own phase's track at its own
    /// cell's PC spine; the CDL written from the description (the carry cut in it when planted).
    #[test]
    fn four_bit_block() {
        let r = crate::tech::Rules::from_kit().unwrap();
        let mut lib = crate::layout::Library::default();
        for d in crate::cells::CELLS {
            lib.add((d.build)(&r).unwrap());
        }
        for family in ["ecrl", "pfal"] {
            let d = describe(&spec(family, None));
            let b = crate::block::build_from(&lib, &r, &d, &mut |_| {}).unwrap();
            let adb: Vec<&Inst> = d.insts.iter().filter(|i| i.phase.is_some()).collect();
            let cmos_feeds = d.insts.iter().filter(|i| i.phase.is_none()).flat_map(|i| &i.pins).filter(|p| p.1.starts_with("PC")).count();
            let drops: usize = b.def.special.iter().map(|n| n.vias.iter().filter(|v| v.0 == "V2_drop").count()).sum();
            assert_eq!(drops, adb.len() + cmos_feeds, "{family}: Via2 drops");
            for i in &adb {
                let ph = i.phase.unwrap();
                let c = lib.get(&i.cell).unwrap();
                let comp = b.def.components.iter().find(|x| x.name == i.name).unwrap();
                let spine = crate::block::pin_rects(c, "PC").into_iter().find(|(l, _)| *l == crate::tech::Layer::Metal2).unwrap().1;
                let at = (comp.x + spine.center().x, comp.y + crate::template::phase_track_y(ph));
                let net = b.def.special.iter().find(|n| n.name == format!("PC{ph}")).unwrap();
                assert!(net.vias.iter().any(|v| v.0 == "V2_drop" && (v.1, v.2) == at), "{}: no Via2 on PC{ph} at {at:?}", i.name);
            }
            let xs = b.cdl.lines().filter(|l| l.starts_with('X')).count();
            assert!(xs > d.insts.len(), "{family}: {xs} instances in the CDL (taps too)");
            assert!(b.summary.contains(&format!("adder4_{family}")));
        }
        let cut = crate::block::build_from(&lib, &r, &describe(&spec("ecrl", Some(2))), &mut |_| {}).unwrap();
        assert!(cut.cdl.contains("c2_cut"));
    }
}
