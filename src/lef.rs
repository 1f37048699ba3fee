//! LEF views through the lef21 crate: the template's SITE and one MACRO per cell.

use crate::geom::{Coord, Rect};
use crate::layout::{Cell, PinDir, PinUse};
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
                PinUse::Clock => LefPinUse::Clock,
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
    m.obs = group(&cell.obs);
    m
}

/// A LEF file text holding the site and the given cells.
pub fn library_text(cells: &[&Cell]) -> Result<String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.sites.push(adb_site());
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
}
