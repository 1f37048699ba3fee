//! Damage recipes (tests/cases/*.toml): planted faults that the checks must catch. A recipe names
//! a cell and a list of operations on its shapes, chosen by role tag, never by coordinates, so a
//! recipe keeps working when the layout moves.
//!
//!   kind = "remove"        layer, tag        delete every shape of that layer and tag
//!   kind = "swap_pins"     a, b              exchange two ports' names (labels and pins): a
//!                                            layout whose inputs are wired the other way round
//!   kind = "narrow_space"  layer, tag, rule, by_nm
//!       move the side of the tagged shape that faces a neighbour at exactly the rule's spacing
//!       by_nm toward it (the space becomes rule - by_nm)
//!   kind = "extend_to_edge" layer, tag, side
//!       stretch the tagged rectangle's side ("left", "right", "bottom", "top") to the cell's
//!       outline on that side: a wire that runs on into whatever lies beyond (a bridge, a short)

use crate::geom::{Rect, Region};
use crate::layout::{Cell, Geometry};
use crate::tech::{Layer, Purpose, Rules};
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
pub struct Recipe {
    pub cell: String,
    #[serde(default)]
    pub description: String,
    pub op: Vec<Op>,
    /// What the checks must report on the damaged copy (read by the test scripts).
    #[serde(default)]
    pub expect: toml::Table,
}

#[derive(Debug, Deserialize)]
pub struct Op {
    pub kind: String,
    #[serde(default)]
    pub layer: String,
    #[serde(default)]
    pub tag: String,
    pub a: Option<String>,
    pub b: Option<String>,
    pub rule: Option<String>,
    pub by_nm: Option<i64>,
    pub side: Option<String>,
}

pub fn load(path: &Path) -> Result<Recipe> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read recipe {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("{}: not a valid damage recipe", path.display()))
}

pub fn apply(cell: &mut Cell, recipe: &Recipe, rules: &Rules, file: &str) -> Result<Vec<String>> {
    if recipe.cell != cell.name {
        bail!("{file}: recipe is for cell {}, not {}", recipe.cell, cell.name);
    }
    let mut log = vec![];
    for op in &recipe.op {
        if op.kind == "swap_pins" {
            let (Some(a), Some(b)) = (&op.a, &op.b) else { bail!("{file}: swap_pins needs a and b") };
            for n in [a, b] {
                if !cell.pins.iter().any(|p| &p.name == n) {
                    bail!("{file}: cell {} has no pin {n}", cell.name);
                }
            }
            let swap = |s: &mut String| {
                if s == a {
                    *s = b.clone()
                } else if s == b {
                    *s = a.clone()
                }
            };
            cell.pins.iter_mut().for_each(|p| swap(&mut p.name));
            cell.labels.iter_mut().for_each(|l| swap(&mut l.text));
            log.push(format!("swapped pins {a} and {b}"));
            continue;
        }
        let layer = Layer::from_name(&op.layer).ok_or_else(|| anyhow::anyhow!("{file}: unknown layer {:?}", op.layer))?;
        let hits: Vec<usize> = cell
            .shapes
            .iter()
            .enumerate()
            .filter(|(_, s)| s.layer == layer && s.purpose == Purpose::Drawing && s.tag.as_deref() == Some(op.tag.as_str()))
            .map(|(i, _)| i)
            .collect();
        if hits.is_empty() {
            bail!("{file}: cell {} has no {} shape tagged {:?}", cell.name, op.layer, op.tag);
        }
        match op.kind.as_str() {
            "remove" => {
                for &i in hits.iter().rev() {
                    cell.shapes.remove(i);
                }
                log.push(format!("removed {} {} shape(s) tagged {}", hits.len(), op.layer, op.tag));
            }
            "narrow_space" => {
                let rule = op.rule.as_deref().ok_or_else(|| anyhow::anyhow!("{file}: narrow_space needs rule"))?;
                let by = op.by_nm.ok_or_else(|| anyhow::anyhow!("{file}: narrow_space needs by_nm"))?;
                let d = rules.nm(rule);
                let (i, side) = find_side_at(cell, layer, &hits, d)
                    .ok_or_else(|| anyhow::anyhow!("{file}: no side of {} {:?} faces a neighbour at {rule} = {d} nm", op.layer, op.tag))?;
                let Geometry::Rect(r) = cell.shapes[i].geom else { bail!("{file}: {:?} is not a rectangle", op.tag) };
                let r2 = match side {
                    0 => Rect::new(r.x0 - by, r.y0, r.x1, r.y1),
                    1 => Rect::new(r.x0, r.y0, r.x1 + by, r.y1),
                    2 => Rect::new(r.x0, r.y0 - by, r.x1, r.y1),
                    _ => Rect::new(r.x0, r.y0, r.x1, r.y1 + by),
                };
                cell.shapes[i].geom = Geometry::Rect(r2);
                log.push(format!("moved the {} side of {} {} by {by} nm: space {} nm < {rule} {d} nm", ["left", "right", "bottom", "top"][side], op.layer, op.tag, d - by));
            }
            "extend_to_edge" => {
                let side = op.side.as_deref().ok_or_else(|| anyhow::anyhow!("{file}: extend_to_edge needs side"))?;
                let (w, h) = cell.size;
                for &i in &hits {
                    let Geometry::Rect(r) = cell.shapes[i].geom else { bail!("{file}: {:?} is not a rectangle", op.tag) };
                    let r2 = match side {
                        "left" => Rect::new(0, r.y0, r.x1, r.y1),
                        "right" => Rect::new(r.x0, r.y0, w, r.y1),
                        "bottom" => Rect::new(r.x0, 0, r.x1, r.y1),
                        "top" => Rect::new(r.x0, r.y0, r.x1, h),
                        s => bail!("{file}: side must be left, right, bottom or top, not {s:?}"),
                    };
                    cell.shapes[i].geom = Geometry::Rect(r2);
                }
                log.push(format!("extended {} {} shape(s) tagged {} to the cell's {side} edge", hits.len(), op.layer, op.tag));
            }
            k => bail!("{file}: unknown operation kind {k:?}"),
        }
    }
    Ok(log)
}

/// Find a tagged rectangle and a side (0 left, 1 right, 2 bottom, 3 top) that faces another shape
/// of the same layer across an empty gap of exactly d.
fn find_side_at(cell: &Cell, layer: Layer, hits: &[usize], d: i64) -> Option<(usize, usize)> {
    let (rects, polys) = cell.layer_shapes(layer);
    let all = Region::from_shapes(&rects, &polys);
    for &i in hits {
        let Geometry::Rect(r) = cell.shapes[i].geom else { continue };
        let probes = [
            Rect::new(r.x0 - d, r.y0, r.x0, r.y1),
            Rect::new(r.x1, r.y0, r.x1 + d, r.y1),
            Rect::new(r.x0, r.y0 - d, r.x1, r.y0),
            Rect::new(r.x0, r.y1, r.x1, r.y1 + d),
        ];
        let beyond = [
            Rect::new(r.x0 - d - 1, r.y0, r.x0 - d, r.y1),
            Rect::new(r.x1 + d, r.y0, r.x1 + d + 1, r.y1),
            Rect::new(r.x0, r.y0 - d - 1, r.x1, r.y0 - d),
            Rect::new(r.x0, r.y1 + d, r.x1, r.y1 + d + 1),
        ];
        for s in 0..4 {
            if !all.overlaps_rect(&probes[s]) && all.overlaps_rect(&beyond[s]) {
                return Some((i, s));
            }
        }
    }
    None
}
