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
//! multiple of 4) through if_sense. The CDL and Verilog are written from this description
//! (never from a layout). Placement and routing reuse the chain's machinery once it takes a
//! description (see reports/adder.md: the hook it needs); until then `etchphase chain --adder`
//! writes the netlist views of the block.
//!
//! Planted fault (tests only): `fault_carry_cut = Some(k)` leaves the carry into bit k
//! unconnected: bit k's gates get the nets c{k}_cut / c{k}_cut_n, which nothing drives.

use anyhow::{Result, bail};
use std::collections::{BTreeMap, BTreeSet};

/// Largest adder the tool describes (the pipeline grows as N^2 buffers).
pub const MAX_BITS: usize = 32;

pub struct AdderSpec {
    pub bits: usize,
    /// "ecrl" or "pfal".
    pub family: String,
    pub fault_carry_cut: Option<usize>,
}

/// One instance: (name, cell, [(pin, net)]).
pub type Inst = (String, String, Vec<(&'static str, String)>);

pub struct AdderOut {
    pub name: String,
    pub insts: Vec<Inst>,
    pub ports: Vec<String>,
    pub cdl: String,
    pub verilog: String,
    pub summary: String,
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
    Ok(())
}

fn dual(pin: &'static str, pin_n: &'static str, net: &str) -> [(&'static str, String); 2] {
    [(pin, net.to_string()), (pin_n, format!("{net}_n"))]
}

/// The adder's instances, from the spec.
pub fn describe(spec: &AdderSpec) -> Vec<Inst> {
    let n = spec.bits;
    let f = spec.family.as_str();
    let cell = |c: &str| format!("{f}_{c}");
    let mut v: Vec<Inst> = vec![];
    // Inputs: if_sync on phase 3 (the phase before stage 0), D from the block's pins.
    for i in 0..n {
        for op in ["a", "b"] {
            let mut pins = vec![("D", format!("{}{i}", op.to_uppercase())), ("PC", "PC3".to_string())];
            pins.extend(dual("Y", "Y_N", &format!("{op}{i}_0")));
            v.push((format!("sync_{op}{i}"), "if_sync".into(), pins));
        }
    }
    let buf = |v: &mut Vec<Inst>, name: String, from: &str, to: &str, ph: usize| {
        let mut pins = vec![];
        pins.extend(dual("A", "A_N", from));
        pins.extend(dual("Y", "Y_N", to));
        pins.push(("PC", format!("PC{ph}")));
        v.push((name, cell("buf_x1"), pins));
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
                v.push((nm.into(), cell(c), pins));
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
                v.push((nm, cell(c), pins));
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
        v.push((format!("sense_s{i}"), "if_sense".into(), pins));
    }
    let mut pins = vec![];
    pins.extend(dual("A", "A_N", &format!("c{n}")));
    pins.push(("EN", en));
    pins.push(("Q", "COUT".into()));
    v.push(("sense_cout".into(), "if_sense".into(), pins));
    v
}

/// Ports of a cell's hand-written CDL (its .SUBCKT line).
fn cdl_ports(cell: &str) -> Result<(&'static str, Vec<String>)> {
    let d = crate::cells::find(cell).ok_or_else(|| anyhow::anyhow!("adder: cell {cell} is not in the library"))?;
    let ports = crate::cdl::subckt_ports(d.cdl, cell).unwrap_or_default();
    if ports.is_empty() {
        bail!("adder: cdl/{cell}.cdl has no .SUBCKT {cell}");
    }
    Ok((d.cdl, ports))
}

/// The adder's description, CDL and Verilog (both written from the description).
pub fn build(spec: &AdderSpec) -> Result<AdderOut> {
    check_spec(spec)?;
    let n = spec.bits;
    let name = format!("adder{n}_{}", spec.family);
    let insts = describe(spec);
    let mut ports: Vec<String> = vec![];
    for op in ["A", "B"] {
        ports.extend((0..n).map(|i| format!("{op}{i}")));
    }
    ports.extend((0..n).map(|i| format!("S{i}")));
    ports.push("COUT".into());
    ports.extend(["PC0", "PC1", "PC2", "PC3", "VDD", "VSS"].iter().map(|s| s.to_string()));
    let used: BTreeSet<&str> = insts.iter().map(|i| i.1.as_str()).collect();
    let mut cdl = String::new();
    let mut cports: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for u in &used {
        let (text, p) = cdl_ports(u)?;
        cdl.push_str(text);
        cdl.push('\n');
        cports.insert(u, p);
    }
    cdl.push_str(&format!(
        "* {name}: written from the adder's description by etchphase chain --adder{}\n.SUBCKT {name} {}\n",
        spec.fault_carry_cut.map(|k| format!(" (planted fault: carry into bit {k} cut)")).unwrap_or_default(),
        ports.join(" ")
    ));
    let mut v = format!("// {name}: structural netlist written from the adder's description by etchphase chain --adder\nmodule {name} ({});\n", ports.join(", "));
    for p in &ports {
        let dir = if p.starts_with('A') || p.starts_with('B') {
            "input"
        } else if p.starts_with('S') || p == "COUT" {
            "output"
        } else {
            "inout"
        };
        v.push_str(&format!("  {dir} {p};\n"));
    }
    let mut nets: BTreeSet<String> = BTreeSet::new();
    for (_, _, pins) in &insts {
        for (_, net) in pins {
            if !ports.contains(net) {
                nets.insert(net.clone());
            }
        }
    }
    for net in &nets {
        v.push_str(&format!("  wire {net};\n"));
    }
    let mut count: BTreeMap<&str, usize> = BTreeMap::new();
    for (inst, cell, pins) in &insts {
        *count.entry(cell.as_str()).or_default() += 1;
        let cp = &cports[cell.as_str()];
        let mut names = vec![];
        for p in cp {
            let net = match p.as_str() {
                "VDD" | "VSS" => p.clone(),
                _ => match pins.iter().find(|(q, _)| q == p) {
                    Some((_, net)) => net.clone(),
                    None => bail!("adder: {inst} ({cell}) has no net on pin {p}"),
                },
            };
            names.push(net);
        }
        for (q, _) in pins {
            if !cp.iter().any(|p| p == q) {
                bail!("adder: {inst}: {cell} has no pin {q}");
            }
        }
        cdl.push_str(&format!("X{inst} {} {cell}\n", names.join(" ")));
        let vc: Vec<String> = cp.iter().zip(&names).map(|(p, n)| format!(".{p}({n})")).collect();
        v.push_str(&format!("  {cell} {inst} ({});\n", vc.join(", ")));
    }
    cdl.push_str(".ENDS\n");
    v.push_str("endmodule\n");
    let counts: Vec<String> = count.iter().map(|(c, k)| format!("{k} {c}")).collect();
    let summary = format!(
        "{name}: {n}-bit pipelined ripple-carry adder, {n} stages ({} power-clock period(s) latency), {} instances: {}",
        n / 4,
        insts.len(),
        counts.join(", ")
    );
    Ok(AdderOut { name, insts, ports, cdl, verilog: v, summary })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn four_bit_ecrl() {
        let o = build(&AdderSpec { bits: 4, family: "ecrl".into(), fault_carry_cut: None }).unwrap();
        // 8 syncs, 5 senses, half adder + 3 full adders (8 gates), buffers: operands 6+4+2, sums 1+2+3
        assert_eq!(o.insts.len(), 8 + 5 + 8 + 12 + 6);
        // every net driven once (an output pin, an if_sync Y or a block input) and read at least once
        let mut drv: BTreeMap<String, usize> = BTreeMap::new();
        let mut rd: BTreeMap<String, usize> = BTreeMap::new();
        for (_, _, pins) in &o.insts {
            for (p, net) in pins {
                if matches!(*p, "Y" | "Y_N" | "Q") {
                    *drv.entry(net.clone()).or_default() += 1;
                } else if !net.starts_with("PC") {
                    *rd.entry(net.clone()).or_default() += 1;
                }
            }
        }
        for (net, k) in &drv {
            assert_eq!(*k, 1, "{net} driven {k} times");
            assert!(rd.contains_key(net) || o.ports.contains(net), "{net} read nowhere");
        }
        for net in rd.keys() {
            assert!(drv.contains_key(net) || o.ports.contains(net), "{net} driven nowhere");
        }
        // SPICE and the kit's LVS read names without case: no two nets may differ in case only
        let mut all: BTreeSet<String> = o.ports.iter().cloned().collect();
        for (_, _, pins) in &o.insts {
            all.extend(pins.iter().map(|(_, net)| net.clone()));
        }
        let lower: BTreeSet<String> = all.iter().map(|x| x.to_lowercase()).collect();
        assert_eq!(lower.len(), all.len(), "nets differing in case only");
        let cut = build(&AdderSpec { bits: 4, family: "ecrl".into(), fault_carry_cut: Some(2) }).unwrap();
        assert!(cut.cdl.contains("c2_cut") && !o.cdl.contains("c2_cut"));
        assert!(check_spec(&AdderSpec { bits: 6, family: "ecrl".into(), fault_carry_cut: None }).is_err());
        assert!(check_spec(&AdderSpec { bits: 4, family: "cmos".into(), fault_carry_cut: None }).is_err());
    }
}
