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
