//! CDL views. Each cell's schematic is hand-written in cdl/<cell>.cdl; the tool only checks it
//! against the layout's ports and copies it out. Assemblies get a top-level subcircuit written
//! from their description (which cells, in which order), never from the layout.

use crate::layout::Cell;
use anyhow::{Result, bail};

/// Ports of the first .SUBCKT named `name` in a CDL text (continuation lines '+' joined).
pub fn subckt_ports(cdl: &str, name: &str) -> Option<Vec<String>> {
    let mut joined: Vec<String> = vec![];
    for line in cdl.lines() {
        let t = line.trim_end();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = joined.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        joined.push(t.to_string());
    }
    joined.iter().find_map(|l| {
        let mut w = l.split_whitespace();
        if w.next()?.eq_ignore_ascii_case(".subckt") && w.next()? == name {
            Some(w.map(str::to_string).collect())
        } else {
            None
        }
    })
}

/// Devices lines (M...) in the subcircuit `name`.
pub fn devices(cdl: &str, name: &str) -> Vec<String> {
    let mut inside = false;
    let mut out = vec![];
    for l in cdl.lines() {
        let t = l.trim();
        let low = t.to_ascii_lowercase();
        if low.starts_with(".subckt") {
            inside = t.split_whitespace().nth(1) == Some(name);
        } else if low.starts_with(".ends") {
            inside = false;
        } else if inside && (t.starts_with('M') || t.starts_with('m')) {
            out.push(t.to_string());
        }
    }
    out
}

/// Check that the hand-written CDL declares the cell with exactly the layout's port names.
pub fn check_against_layout(cell: &Cell, cdl: &str, file: &str) -> Result<()> {
    let Some(ports) = subckt_ports(cdl, &cell.name) else {
        bail!("{file}: no .SUBCKT {} in the hand-written CDL", cell.name);
    };
    let mut a: Vec<_> = ports.clone();
    let mut b: Vec<_> = cell.pins.iter().map(|p| p.name.clone()).collect();
    a.sort();
    b.sort();
    if a != b {
        bail!("{file}: .SUBCKT {} ports {:?} differ from the layout's pins {:?}", cell.name, ports, b);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_ports_with_continuations() {
        let t = ".SUBCKT x A B\n+ C\nM1 a b c d sg13_lv_nmos w=1u l=0.13u\n.ENDS\n";
        assert_eq!(subckt_ports(t, "x").unwrap(), vec!["A", "B", "C"]);
        assert_eq!(devices(t, "x").len(), 1);
        assert!(subckt_ports(t, "y").is_none());
    }
}
