//! The IHP SG13G2 technology as the generator needs it: layer names and GDS numbers as the kit
//! names them, and the design-rule values read at run time from the kit's own rule data
//! (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json), addressed by the kit's rule
//! names ("M1.b", "Gat.c", "V1.c1" ...). Nothing here is a copied rule value.

use crate::geom::Coord;
use anyhow::{Context, Result, anyhow, bail};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Drawing layers used by the generator, named as in the kit's layer table (sg13g2.lyp).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSD,
    PSD,
    NWell,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    /// Thick gate oxide (sg13_hv devices), drawing only.
    ThickGateOx,
    /// The rhigh resistor's layers (unsilicided, high-resistance poly): silicide block, extraction
    /// block, the resistor body mark.
    SalBlock,
    EXTBlock,
    PolyRes,
    /// cap_cmim: the MIM top electrode over its Metal5 bottom plate, its vias to TopMetal1.
    MIM,
    Vmim,
    TopVia1,
    TopMetal1,
    PrBoundary,
}

/// Purposes: drawing, pin (shape of a port, inside the drawing) and text (port label).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Layer {
    pub const ALL: [Layer; 24] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::NSD,
        Layer::PSD,
        Layer::NWell,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::ThickGateOx,
        Layer::SalBlock,
        Layer::EXTBlock,
        Layer::PolyRes,
        Layer::MIM,
        Layer::Vmim,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::PrBoundary,
    ];

    /// The kit's layer name (as in sg13g2.lyp, "Activ.drawing" -> "Activ").
    pub fn name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::NSD => "nSD",
            Layer::PSD => "pSD",
            Layer::NWell => "NWell",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::Metal5 => "Metal5",
            Layer::ThickGateOx => "ThickGateOx",
            Layer::SalBlock => "SalBlock",
            Layer::EXTBlock => "EXTBlock",
            Layer::PolyRes => "PolyRes",
            Layer::MIM => "MIM",
            Layer::Vmim => "Vmim",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn from_name(s: &str) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.name().eq_ignore_ascii_case(s))
    }

    /// GDS layer number. Checked against the kit's sg13g2.lyp by a test (tests/kit_tables.rs).
    pub fn gds_layer(self) -> u16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::NSD => 7,
            Layer::PSD => 14,
            Layer::NWell => 31,
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::ThickGateOx => 44,
            Layer::SalBlock => 28,
            Layer::EXTBlock => 111,
            Layer::PolyRes => 128,
            Layer::MIM => 36,
            Layer::Vmim => 129,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::PrBoundary => 189,
        }
    }

    /// GDS datatype of a purpose on this layer. prBoundary's cell outline is its "boundary"
    /// purpose (189/4), which is what the kit's cells carry.
    pub fn gds_datatype(self, p: Purpose) -> u16 {
        match (self, p) {
            (Layer::PrBoundary, _) => 4,
            (_, Purpose::Drawing) => 0,
            (_, Purpose::Pin) => 2,
            (_, Purpose::Text) => 25,
        }
    }

    /// The kit's purpose name for a datatype (for the layer-table test).
    pub fn purpose_name(self, p: Purpose) -> &'static str {
        match (self, p) {
            (Layer::PrBoundary, _) => "boundary",
            (_, Purpose::Drawing) => "drawing",
            (_, Purpose::Pin) => "pin",
            (_, Purpose::Text) => "text",
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2 | Layer::Metal3 | Layer::Metal4 | Layer::Metal5)
    }

    /// Routing metal number (1..5) for metals.
    pub fn metal_index(self) -> Option<u8> {
        match self {
            Layer::Metal1 => Some(1),
            Layer::Metal2 => Some(2),
            Layer::Metal3 => Some(3),
            Layer::Metal4 => Some(4),
            Layer::Metal5 => Some(5),
            _ => None,
        }
    }

    pub fn metal(n: u8) -> Layer {
        match n {
            1 => Layer::Metal1,
            2 => Layer::Metal2,
            3 => Layer::Metal3,
            4 => Layer::Metal4,
            5 => Layer::Metal5,
            _ => panic!("SG13G2 thin metals are Metal1..Metal5, not Metal{n}"),
        }
    }

    /// The via between Metal n and Metal n+1.
    pub fn via_above(n: u8) -> Layer {
        match n {
            1 => Layer::Via1,
            2 => Layer::Via2,
            3 => Layer::Via3,
            4 => Layer::Via4,
            _ => panic!("no thin via above Metal{n}"),
        }
    }
}

/// Rule values from the kit's JSON, in nanometres (lengths) or nm^2 (areas), looked up by the
/// kit's rule name. Rules of Metal2..5 and Via2..4 are stored in the JSON as the generic Mn_* and
/// Vn_*; the lookup maps "M3.b" to "Mn_b" and "V2.c" to "Vn_c" the way the kit's deck does.
#[derive(Clone, Debug)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    pub source: PathBuf,
}

/// Default place of the kit when PDK_ROOT is not set (or empty), as in the Makefile and
/// flow/pdk.py.
pub const DEFAULT_PDK_ROOT: &str = "/opt/pdk";

/// The kit's folder under PDK_ROOT, and the PDK name the kit's tools run with: whatever $PDK says
/// on the machine, every flow script the tool starts gets PDK=ihp-sg13g2 (the kit's ngspice
/// .spiceinit builds its OSDI model paths from $PDK_ROOT/$PDK).
pub const PDK_NAME: &str = "ihp-sg13g2";

/// PDK_ROOT, or the default when it is not set or empty.
pub fn pdk_root() -> PathBuf {
    match std::env::var_os("PDK_ROOT") {
        Some(r) if !r.is_empty() => PathBuf::from(r),
        _ => PathBuf::from(DEFAULT_PDK_ROOT),
    }
}

pub fn kit_root() -> PathBuf {
    pdk_root().join(PDK_NAME)
}

/// Is the kit where PDK_ROOT says (its folder and its rule data)? Every command that reads the
/// kit asks this first, before any work: an error is one line naming PDK_ROOT and what is missing
/// (flow/pdk.py's problem() says the same for the flow scripts).
pub fn check_kit() -> Result<()> {
    for p in [kit_root(), rules_json_path()] {
        if std::fs::metadata(&p).is_err() {
            let root = pdk_root();
            let how = if std::env::var_os("PDK_ROOT").is_some_and(|r| !r.is_empty()) { "" } else { " (PDK_ROOT not set: the default)" };
            bail!("PDK_ROOT={}{how}: no IHP SG13G2 kit there ({} is missing)", root.display(), p.display());
        }
    }
    Ok(())
}

pub fn rules_json_path() -> PathBuf {
    kit_root().join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
}

impl Rules {
    /// Read the kit's rule values (PDK_ROOT/ihp-sg13g2/.../sg13g2_tech_default.json).
    pub fn from_kit() -> Result<Rules> {
        Rules::from_file(&rules_json_path())
    }

    pub fn from_file(path: &Path) -> Result<Rules> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the kit's rule data {} (is PDK_ROOT set?)", path.display()))?;
        let json: serde_json::Value =
            serde_json::from_str(&text).with_context(|| format!("{} is not valid JSON", path.display()))?;
        let table = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| anyhow!("{}: no \"drc_rules\" object", path.display()))?;
        let mut values = BTreeMap::new();
        for (k, v) in table {
            if let Some(f) = v.as_f64() {
                values.insert(k.clone(), f);
            }
        }
        Ok(Rules { values, source: path.to_path_buf() })
    }

    /// JSON key of a kit rule name: "M1.b" -> "M1_b", "M3.b" -> "Mn_b", "V2.c1" -> "Vn_c1".
    pub fn json_key(rule: &str) -> String {
        let (head, tail) = rule.split_once('.').unwrap_or((rule, ""));
        let head = match head {
            "M2" | "M3" | "M4" | "M5" => "Mn",
            "V2" | "V3" | "V4" => "Vn",
            h => h,
        };
        if tail.is_empty() { head.to_string() } else { format!("{head}_{}", tail.replace('.', "_")) }
    }

    /// Raw value in the JSON's unit (um or um^2).
    pub fn raw(&self, rule: &str) -> Result<f64> {
        let key = Rules::json_key(rule);
        self.values
            .get(&key)
            .copied()
            .ok_or_else(|| anyhow!("rule {rule} (key {key}) is not in {}", self.source.display()))
    }

    /// A length rule in nanometres. Panics on a rule name the kit does not have: rule names are
    /// program constants, and a missing one is a programming error, not bad input.
    pub fn nm(&self, rule: &str) -> Coord {
        let v = self.raw(rule).unwrap_or_else(|e| panic!("{e}"));
        (v * 1000.0).round() as Coord
    }

    /// An area rule in nm^2.
    pub fn nm2(&self, rule: &str) -> i128 {
        let v = self.raw(rule).unwrap_or_else(|e| panic!("{e}"));
        (v * 1.0e6).round() as i128
    }

    /// The manufacturing grid in nm.
    pub fn grid(&self) -> Coord {
        self.nm("grid")
    }

    /// Check that every rule the generator relies on is present (a kit update that renamed one
    /// should fail loudly at start-up, naming the rule).
    pub fn require(&self, names: &[&str]) -> Result<()> {
        let missing: Vec<_> = names.iter().filter(|n| self.raw(n).is_err()).collect();
        if !missing.is_empty() {
            bail!("the kit's rule data {} lacks {:?}", self.source.display(), missing);
        }
        Ok(())
    }
}

/// Every rule the generator and its checker use.
pub const USED_RULES: &[&str] = &[
    "grid", "Act.a", "Act.b", "Act.c", "Act.d", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e", "Cnt.a", "Cnt.b",
    "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr", "M2.e", "M2.e_w", "M2.e_cr", "M3.e", "M3.e_w", "M3.e_cr", "M2.a",
    "M2.b", "M2.d", "M3.a", "M3.b", "M3.d", "V1.a", "V1.b", "V1.c", "V1.c1", "V2.a", "V2.b", "V2.c", "V2.c1",
    "M2.c", "M3.c", "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f", "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d",
    "pSD.i", "pSD.j", "pSD.k", "LU.a", "LU.b",
    // thick-oxide (sg13_hv) frame of the CMOS row cells
    "TGO.a", "TGO.b", "TGO.c", "TGO.e", "Gat.a3", "Gat.a4", "NW.c1", "NW.d1", "pSD.i1", "pSD.j1",
    // pcg_q4_hv: rhigh resistors, cap_cmim capacitors, the upper metals that reach them
    "Rhi.a", "Rhi.c", "Rhi.d", "Rhi.e", "Sal.a", "Sal.b", "Sal.c", "EXTB.c", "Mim.a", "Mim.b", "Mim.c", "Mim.d", "Mim.e",
    "TV1.a", "TV1.b", "TV1.c", "TV1.d", "TM1.a", "TM1.b", "M4.a", "M4.b", "M5.a", "M5.b", "V3.a", "V4.a",
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn json_keys_follow_the_kit_deck() {
        assert_eq!(Rules::json_key("M1.b"), "M1_b");
        assert_eq!(Rules::json_key("M3.b"), "Mn_b");
        assert_eq!(Rules::json_key("V2.c1"), "Vn_c1");
        assert_eq!(Rules::json_key("Gat.c"), "Gat_c");
        assert_eq!(Rules::json_key("grid"), "grid");
        assert_eq!(Rules::json_key("M1.e_w"), "M1_e_w");
    }
}
