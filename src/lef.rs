//! LEF views through the lef21 crate: the template's SITE and one MACRO per cell.

use crate::geom::{Coord, Rect, Region};
use crate::layout::{Cell, Geometry, PinDir, PinUse};
use crate::tech::{Layer, Purpose};
use crate::template;
use anyhow::{Result, anyhow};
use lef21::*;

fn dec(v: Coord) -> LefDecimal {
    LefDecimal::new(v, 3)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

/// The double-height site: 0.48 x 7.56, CLASS CORE, SYMMETRY Y.
pub fn adb_site() -> LefSite {
    LefSite {
        name: template::SITE_NAME.into(),
        class: LefSiteClass::Core,
        size: (dec(template::SITE_W), dec(template::CELL_H)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Unsupported,
    }
}

/// The kit's single-height CoreSite (0.48 x 3.78, CLASS CORE, SYMMETRY Y, as sg13g2_stdcell.lef
/// defines it), so that a LEF of the CMOS cells reads after the tech LEF alone; read after the
/// kit's cell LEF, OpenROAD reports the second definition as a duplicate and keeps the first.
pub fn core_site() -> LefSite {
    LefSite {
        name: template::CORE_SITE.into(),
        class: LefSiteClass::Core,
        size: (dec(template::SITE_W), dec(template::ROW_H)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Unsupported,
    }
}

/// The routing metals a router must see (every one a LEF layer of the kit's tech LEF).
const ROUTING: [Layer; 6] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1];

/// OBS: the cell's own obstruction list, plus every part of its drawn routing metal that neither
/// a pin shape nor that list covers (e.g. an output's Metal2 below its pin shape, a decap's Metal1
/// straps), so that the LEF shows the router all the metal of the GDS.
fn obstructions(cell: &Cell) -> Vec<(Layer, Rect)> {
    let mut out = cell.obs.clone();
    for layer in ROUTING {
        let (mut rects, mut polys) = (vec![], vec![]);
        for s in cell.shapes.iter().filter(|s| s.layer == layer && s.purpose == Purpose::Drawing) {
            match &s.geom {
                Geometry::Rect(r) => rects.push(*r),
                Geometry::Polygon(p) => polys.push(p.clone()),
            }
        }
        if rects.is_empty() && polys.is_empty() {
            continue;
        }
        let drawn = Region::from_shapes(&rects, &polys);
        let covered: Vec<Rect> = cell
            .pins
            .iter()
            .flat_map(|p| p.shapes.iter())
            .chain(cell.obs.iter())
            .filter(|(l, _)| *l == layer)
            .map(|(_, r)| *r)
            .collect();
        let rest = drawn.not(&Region::from_rects(&covered));
        out.extend(merge_columns(rest.rects()).into_iter().map(|r| (layer, r)));
    }
    out
}

/// Join the row strips of Region::rects that stack exactly (same x span, touching in y).
fn merge_columns(mut rs: Vec<Rect>) -> Vec<Rect> {
    rs.sort_by_key(|r| (r.x0, r.x1, r.y0));
    let mut out: Vec<Rect> = vec![];
    for r in rs {
        match out.last_mut() {
            Some(l) if l.x0 == r.x0 && l.x1 == r.x1 && l.y1 == r.y0 => l.y1 = r.y1,
            _ => out.push(r),
        }
    }
    out
}

fn group(shapes: &[(crate::tech::Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut out: Vec<LefLayerGeometries> = vec![];
    for (l, r) in shapes {
        let name = l.name();
        match out.iter_mut().find(|g| g.layer_name == name) {
            Some(g) => g.geometries.push(lef_rect(r)),
            None => out.push(LefLayerGeometries {
                layer_name: name.into(),
                geometries: vec![lef_rect(r)],
                vias: vec![],
                except_pg_net: None,
                spacing: None,
                width: None,
            }),
        }
    }
    out
}

pub fn macro_of(cell: &Cell) -> LefMacro {
    let mut m = LefMacro::new(cell.name.clone());
    m.class = Some(LefMacroClass::Core { tp: if cell.name.contains("_tap") { Some(LefCoreClassType::WellTap) } else { None } });
    m.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(dec(0), dec(0))), orient: Unsupported });
    m.origin = Some(LefPoint::new(dec(0), dec(0)));
    m.size = Some((dec(cell.size.0), dec(cell.size.1)));
    m.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    m.site = Some(cell.site.clone());
    for p in &cell.pins {
        let mut lp = LefPin {
            name: p.name.clone(),
            ports: vec![LefPort { class: None, layers: group(&p.shapes) }],
            direction: Some(match p.dir {
                PinDir::Input => LefPinDirection::Input,
                PinDir::Output => LefPinDirection::Output { tristate: false },
                PinDir::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match p.use_ {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
                // USE CLOCK makes ORFS's eliminate_dead_logic remove a clock gate or clock mux
                // silently (kit-notes.md); the kit's LEF says USE SIGNAL for lgcp_1 and mux2_1.
                PinUse::Clock => LefPinUse::Signal,
            }),
            shape: if matches!(p.use_, PinUse::Power | PinUse::Ground) { Some(LefPinShape::Abutment) } else { None },
            antenna_model: None,
            antenna_attrs: vec![],
            taper_rule: Unsupported,
            net_expr: Unsupported,
            supply_sensitivity: Unsupported,
            ground_sensitivity: Unsupported,
            must_join: Unsupported,
            properties: Unsupported,
        };
        if p.name == "PC" {
            // The power clock is a cell supply, but it is not abutted: it reaches its phase track
            // through a Via2 placed by the assembly.
            lp.shape = None;
        }
        m.pins.push(lp);
    }
    m.obs = group(&obstructions(cell));
    m
}

/// A LEF file text holding the site and the given cells.
pub fn library_text(cells: &[&Cell]) -> Result<String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    // The sites the cells use (the double-height AdbSite, the kit's CoreSite), AdbSite alone if none.
    if cells.is_empty() || cells.iter().any(|c| c.site == template::SITE_NAME) {
        lib.sites.push(adb_site());
    }
    if cells.iter().any(|c| c.site == template::CORE_SITE) {
        lib.sites.push(core_site());
    }
    for c in cells {
        lib.macros.push(macro_of(c));
    }
    let text = lib.to_string().map_err(|e| anyhow!("LEF writer: {e:?}"))?;
    Ok(fix_statement_ends(&text))
}

/// lef21 0.2.0 writes "SITE name ;", "END name ;" (for sites), "MACRO name ;" and "CLASS CORE;",
/// which the LEF grammar does not allow and OpenROAD's parser rejects (LEFPARS-1). Mend those
/// statement ends; every other line is left as lef21 wrote it.
fn fix_statement_ends(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let t = line.trim_end();
        let words: Vec<&str> = t.split_whitespace().collect();
        let fixed = match words.as_slice() {
            // Only top-level statements: inside a MACRO, "SITE name ;" is correct.
            ["SITE", name, ";"] | ["MACRO", name, ";"] | ["END", name, ";"] if !t.starts_with(' ') => {
                format!("{} {name}", words[0])
            }
            // LEF tokens are space-separated: "CLASS CORE;" must read "CLASS CORE ;".
            _ if t.ends_with(';') && !t.ends_with(" ;") => format!("{} ;", &t[..t.len() - 1]),
            _ => t.to_string(),
        };
        out.push_str(&fixed);
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn statement_ends_follow_the_lef_grammar() {
        let t = "SITE AdbSite ; \n    CLASS CORE;\nEND AdbSite ; \nMACRO x ; \n    SITE AdbSite ;\nEND x \n";
        assert_eq!(fix_statement_ends(t), "SITE AdbSite\n    CLASS CORE ;\nEND AdbSite\nMACRO x\n    SITE AdbSite ;\nEND x\n");
    }

    #[test]
    fn metal_outside_the_pin_shape_becomes_obs() {
        // A Metal2 spine drawn from y 2100 with its pin shape from 2315 (pfal_buf_x1's Y): the
        // 215 nm below the pin must be an OBS, the pin itself not.
        let mut c = Cell::new("t", 960, 7560, template::SITE_NAME);
        c.rect(Layer::Metal2, Rect::new(380, 2100, 580, 5805), Some("Y"), "Y.spine");
        c.pin("Y", Layer::Metal2, Rect::new(380, 2315, 580, 5805), PinDir::Output, PinUse::Signal);
        assert_eq!(obstructions(&c), vec![(Layer::Metal2, Rect::new(380, 2100, 580, 2315))]);
    }
}
