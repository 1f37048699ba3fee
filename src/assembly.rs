//! Assemblies of generated cells. For now: a row of abutting double-height cells (the tap
//! sandwich used for sign-off of tapless cells). Its CDL is written from the row's description.

use crate::cells;
use crate::geom::{Orient, Transform};
use crate::layout::{Cell, Library};
use crate::tech::Purpose;
use anyhow::{Result, bail};

/// Build a row: cells side by side from x = 0, all R0. Top-level pins and labels repeat the
/// instances' ports so that the row's ports are named at the top.
pub fn row(lib: &Library, name: &str, cell_names: &[String]) -> Result<(Cell, String)> {
    if cell_names.is_empty() {
        bail!("row {name}: no cells given");
    }
    let mut x = 0;
    let mut h = 0;
    let mut placed = vec![];
    for (k, cn) in cell_names.iter().enumerate() {
        let c = lib.get(cn).ok_or_else(|| anyhow::anyhow!("row {name}: unknown cell {cn:?}"))?;
        if h != 0 && c.size.1 != h {
            bail!("row {name}: cell {cn} is {} nm high, the row is {h} nm", c.size.1);
        }
        h = c.size.1;
        placed.push((format!("I{k}_{cn}"), c, Transform::new(Orient::R0, x, 0)));
        x += c.size.0;
    }
    let mut top = Cell::new(name, x, h, &placed[0].1.site);
    let mut ports: Vec<String> = vec![];
    let mut cdl = String::new();
    let mut lines = vec![];
    for (inst, c, xf) in &placed {
        top.instance(&c.name, inst, *xf);
        let def = cells::find(&c.name).ok_or_else(|| anyhow::anyhow!("row {name}: {} has no CDL", c.name))?;
        let cports = crate::cdl::subckt_ports(def.cdl, &c.name).unwrap_or_default();
        lines.push(format!("X{inst} {} {}", cports.join(" "), c.name));
        for p in &c.pins {
            let shared = p.name == "VSS" || p.name == "VDD";
            if ports.contains(&p.name) {
                if !shared {
                    bail!("row {name}: port {} appears in two cells; give each a distinct name first", p.name);
                }
                continue;
            }
            ports.push(p.name.clone());
            for (l, r) in &p.shapes {
                let rr = xf.rect(r);
                top.shapes.push(crate::layout::Shape {
                    layer: *l,
                    purpose: Purpose::Pin,
                    geom: crate::layout::Geometry::Rect(rr),
                    net: Some(p.name.clone()),
                    tag: Some(format!("pin {}", p.name)),
                });
                top.labels.push(crate::layout::Label { layer: *l, text: p.name.clone(), at: rr.center() });
            }
            top.pins.push(crate::layout::Pin { name: p.name.clone(), dir: p.dir, use_: p.use_, shapes: vec![] });
        }
        if !cdl.contains(&format!(".SUBCKT {} ", c.name)) {
            cdl.push_str(def.cdl);
            cdl.push('\n');
        }
    }
    cdl.push_str(&format!("* {name}: row written from its description ({})\n", cell_names.join(", ")));
    cdl.push_str(&format!(".SUBCKT {name} {}\n", ports.join(" ")));
    for l in lines {
        cdl.push_str(&l);
        cdl.push('\n');
    }
    cdl.push_str(".ENDS\n");
    Ok((top, cdl))
}

/// The sign-off context of a cell: tapless cells sit between two adb_tap cells (their wells and
/// substrate get ties, LU.a/LU.b hold). A cell without devices also gets a decap beside it, so
/// that its LVS has devices whose VDD and VSS it must not short or break.
pub fn context(cell: &str) -> Vec<String> {
    let def = cells::find(cell);
    let no_devices = def.is_some_and(|d| crate::cdl::devices(d.cdl, cell).is_empty());
    let mut v = vec!["adb_tap".to_string(), cell.to_string()];
    if no_devices {
        v.push("adb_decap_4".into());
    }
    v.push("adb_tap".into());
    v
}

/// An Eulerian circuit of the complete directed graph with loops on n nodes: a sequence in which
/// every ordered pair (a, b), a == b included, appears once as neighbours (n^2 + 1 entries).
pub fn all_pairs_sequence(n: usize) -> Vec<usize> {
    if n == 0 {
        return vec![];
    }
    // Hierholzer's algorithm; next[v] is the next unused successor of v.
    let mut next = vec![0usize; n];
    let mut stack = vec![0usize];
    let mut out = vec![];
    while let Some(&v) = stack.last() {
        if next[v] < n {
            let w = next[v];
            next[v] += 1;
            stack.push(w);
        } else {
            out.push(stack.pop().unwrap());
        }
    }
    out.reverse();
    out
}

/// The abutment array: for every cell a block of `cols` x `rows` copies of itself, then rows
/// holding every ordered pair of cells as left-right neighbours; rows alternate R0 / MX (flipped
/// about X, sharing the VSS rail with the row below), and every row starts and ends with adb_tap
/// and is at most `max_w` wide between them, so every diffusion is within the latch-up distance
/// of a tie. Returns the top cell and a summary of what it covers.
pub fn array(lib: &Library, name: &str, cells: &[String], cols: usize, rows: usize, max_w: i64) -> Result<(Cell, String)> {
    for c in cells {
        if lib.get(c).is_none() {
            bail!("array: unknown cell {c:?}");
        }
    }
    let tap = lib.get("adb_tap").ok_or_else(|| anyhow::anyhow!("array: no adb_tap"))?;
    let mut row_list: Vec<Vec<String>> = vec![];
    // A block row wider than max_w gets an adb_tap wherever the next copy would pass it (every
    // diffusion stays within the latch-up distance of a tie; the copies still abut each other).
    for c in cells {
        let cw = lib.get(c).unwrap().size.0;
        let mut block = vec![];
        let mut w = 0;
        for _ in 0..cols {
            if w > 0 && w + cw > max_w {
                block.push(tap.name.clone());
                w = 0;
            }
            block.push(c.clone());
            w += cw;
        }
        for _ in 0..rows {
            row_list.push(block.clone());
        }
    }
    // Every ordered pair among the non-tap cells, split into rows that overlap by one cell so no
    // pair is lost at a row break.
    let logic: Vec<&String> = cells.iter().filter(|c| c.as_str() != "adb_tap").collect();
    let seq = all_pairs_sequence(logic.len());
    let mut cur: Vec<String> = vec![];
    let mut w = 0;
    for &i in &seq {
        let c = logic[i];
        let cw = lib.get(c).unwrap().size.0;
        if !cur.is_empty() && w + cw > max_w {
            let last = cur.last().unwrap().clone();
            row_list.push(std::mem::take(&mut cur));
            w = lib.get(&last).unwrap().size.0;
            cur.push(last);
        }
        cur.push(c.clone());
        w += cw;
    }
    if cur.len() > 1 {
        row_list.push(cur);
    }
    let h = tap.size.1;
    let mut top_w = 0;
    let mut top = Cell::new(name, 0, 0, &tap.site);
    let mut k = 0usize;
    let mut pairs = std::collections::BTreeSet::new();
    for (ri, r) in row_list.iter().enumerate() {
        let mut x = 0;
        let full: Vec<&String> = std::iter::once(&tap.name).chain(r.iter()).chain(std::iter::once(&tap.name)).collect();
        for win in full.windows(2) {
            pairs.insert((win[0].clone(), win[1].clone()));
        }
        for c in full {
            let cell = lib.get(c).unwrap();
            let xf = if ri % 2 == 0 {
                Transform::new(Orient::R0, x, ri as i64 * h)
            } else {
                Transform::new(Orient::MX, x, (ri as i64 + 1) * h)
            };
            top.instance(c, &format!("I{k}"), xf);
            k += 1;
            x += cell.size.0;
        }
        top_w = top_w.max(x);
    }
    top.size = (top_w, row_list.len() as i64 * h);
    if let Some(s) = top.shapes.iter_mut().find(|s| s.layer == crate::tech::Layer::PrBoundary) {
        s.geom = crate::layout::Geometry::Rect(crate::geom::Rect::new(0, 0, top_w, top.size.1));
    }
    let n = logic.len();
    let covered = logic.iter().flat_map(|a| logic.iter().map(move |b| (a.to_string(), b.to_string()))).filter(|p| pairs.contains(p)).count();
    let summary = format!(
        "{name}: {} rows, {} instances, {:.1} x {:.1} um; {covered}/{} ordered left-right pairs of the {n} non-tap cells, each cell in a {cols}x{rows} block, adb_tap at every row end",
        row_list.len(),
        k,
        top_w as f64 / 1000.0,
        top.size.1 as f64 / 1000.0,
        n * n
    );
    if covered != n * n {
        bail!("array: only {covered} of {} pairs placed", n * n);
    }
    Ok((top, summary))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn all_pairs_sequence_covers_every_ordered_pair_once() {
        for n in 1..7 {
            let s = all_pairs_sequence(n);
            assert_eq!(s.len(), n * n + 1);
            let mut seen = std::collections::BTreeSet::new();
            for w in s.windows(2) {
                assert!(seen.insert((w[0], w[1])), "pair {:?} twice", (w[0], w[1]));
            }
            assert_eq!(seen.len(), n * n);
        }
    }
}
