//! The generator's technology tables against the kit's own files: layer numbers against
//! sg13g2.lyp, the site and routing pitches against the kit's LEF, and every rule the generator
//! uses present in sg13g2_tech_default.json. Each check is also run on a damaged copy to show it
//! can fail.

use etchphase::tech::{Layer, Purpose, Rules, USED_RULES, kit_root};
use etchphase::template;
use std::collections::BTreeMap;

/// "Activ.drawing" -> (1, 0) from the kit's layer properties file.
fn lyp_table(text: &str) -> BTreeMap<String, (u16, u16)> {
    let mut out = BTreeMap::new();
    let mut name: Option<String> = None;
    for line in text.lines() {
        let t = line.trim();
        if let Some(n) = t.strip_prefix("<name>").and_then(|s| s.strip_suffix("</name>")) {
            name = Some(n.to_string());
        }
        if let Some(src) = t.strip_prefix("<source>").and_then(|s| s.strip_suffix("</source>")) {
            if let (Some(n), Some((l, d))) = (name.take(), src.split('@').next().unwrap().split_once('/')) {
                if let (Ok(l), Ok(d)) = (l.trim().parse(), d.trim().parse()) {
                    out.insert(n, (l, d));
                }
            }
        }
    }
    out
}

fn mismatches(table: &BTreeMap<String, (u16, u16)>) -> Vec<String> {
    let mut bad = vec![];
    for l in Layer::ALL {
        let purposes: &[Purpose] = if l == Layer::PrBoundary { &[Purpose::Drawing] } else { &[Purpose::Drawing, Purpose::Pin, Purpose::Text] };
        for &p in purposes {
            if l.is_metal() || p == Purpose::Drawing {
                let key = format!("{}.{}", l.name(), l.purpose_name(p));
                let ours = (l.gds_layer(), l.gds_datatype(p));
                match table.get(&key) {
                    Some(&k) if k == ours => {}
                    other => bad.push(format!("{key}: ours {ours:?}, kit {other:?}")),
                }
            }
        }
    }
    bad
}

#[test]
fn layer_numbers_match_the_kit_layer_table() {
    let text = std::fs::read_to_string(kit_root().join("libs.tech/klayout/tech/sg13g2.lyp")).expect("kit .lyp");
    let table = lyp_table(&text);
    assert!(table.len() > 100, "parsed only {} layers from the kit's .lyp", table.len());
    let bad = mismatches(&table);
    assert!(bad.is_empty(), "{bad:#?}");
    // Damaged copy: Metal1 moved to 9/0 must be reported.
    let mut damaged = table.clone();
    damaged.insert("Metal1.drawing".into(), (9, 0));
    assert!(!mismatches(&damaged).is_empty());
}

#[test]
fn every_used_rule_is_in_the_kit_json() {
    let r = Rules::from_kit().expect("kit rules");
    r.require(USED_RULES).unwrap();
    assert_eq!(r.nm("M1.b"), 180);
    assert_eq!(r.grid(), 5);
    // A damaged copy without M1_b must fail.
    let text = std::fs::read_to_string(&r.source).unwrap().replace("\"M1_b\"", "\"M1_b_gone\"");
    let p = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("rules_damaged.json");
    std::fs::write(&p, text).unwrap();
    let d = Rules::from_file(&p).unwrap();
    assert!(d.require(USED_RULES).is_err());
}

/// Value of `key` inside the LEF block whose header line reads `header` (tokens, any spacing).
fn lef_value(text: &str, header: &str, key: &str) -> Option<Vec<f64>> {
    let want: Vec<&str> = header.split_whitespace().collect();
    let mut inside = false;
    for l in text.lines() {
        let toks: Vec<&str> = l.split_whitespace().collect();
        if toks == want {
            inside = true;
            continue;
        }
        if inside {
            if toks.first() == Some(&"END") {
                return None;
            }
            if toks.first() == Some(&key) {
                return Some(toks[1..].iter().filter_map(|w| w.parse().ok()).collect());
            }
        }
    }
    None
}

#[test]
fn template_sits_on_the_kit_site_and_pitches() {
    let lef = kit_root().join("libs.ref/sg13g2_stdcell/lef");
    let tech = std::fs::read_to_string(lef.join("sg13g2_tech.lef")).unwrap();
    let cells = std::fs::read_to_string(lef.join("sg13g2_stdcell.lef")).unwrap();
    let all = format!("{tech}\n{cells}");
    let size = lef_value(&all, "SITE CoreSite", "SIZE").expect("CoreSite SIZE");
    assert_eq!(size, vec![template::SITE_W as f64 / 1000.0, template::ROW_H as f64 / 1000.0]);
    for (layer, pitch) in [("Metal1", template::M1_PITCH), ("Metal2", template::M2_PITCH), ("Metal3", template::M3_PITCH)] {
        let p = lef_value(&tech, &format!("LAYER {layer}"), "PITCH").unwrap_or_else(|| panic!("{layer} PITCH"));
        assert_eq!(p[0], pitch as f64 / 1000.0, "{layer} pitch");
    }
    // Damaged copy: a different site size is seen as different.
    let damaged = cells.replace("SIZE        0.48 BY 3.78", "SIZE        0.50 BY 3.78");
    assert_ne!(lef_value(&damaged, "SITE CoreSite", "SIZE"), Some(size));
}
