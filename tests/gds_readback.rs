//! Read the GDS we write back with KLayout (an independent reader) and compare it with what the
//! generator holds in memory: every shape, label and instance, and the flattened geometry through
//! all eight orientations. A copy with one coordinate changed must be caught by the same compare.

use etchphase::geom::{Orient, Point, Polygon, Rect, Transform};
use etchphase::gds::{Stamp, write_library};
use etchphase::layout::{Cell, Geometry, Library, PinDir, PinUse};
use etchphase::tech::{Layer, Purpose};
use serde_json::Value;
use std::process::Command;

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "/opt/eda/bin/python3".into())
}

fn sample() -> Library {
    let mut lib = Library::default();
    let mut leaf = Cell::new("leaf", 960, 7560, "AdbSite");
    leaf.rect(Layer::Metal1, Rect::new(0, -220, 960, 220), Some("VSS"), "rail");
    leaf.rect(Layer::Activ, Rect::new(100, 360, 400, 860), None, "activ");
    leaf.polygon(
        Layer::GatPoly,
        Polygon::new(vec![
            Point::new(500, 200),
            Point::new(630, 200),
            Point::new(630, 1000),
            Point::new(800, 1000),
            Point::new(800, 1300),
            Point::new(500, 1300),
        ]),
        None,
        "L-shaped poly",
    );
    leaf.pin("VSS", Layer::Metal1, Rect::new(0, -220, 960, 220), PinDir::Inout, PinUse::Ground);
    lib.add(leaf);
    let mut top = Cell::new("top", 20_000, 20_000, "AdbSite");
    for (k, o) in Orient::ALL.iter().enumerate() {
        top.instance("leaf", &format!("i{k}"), Transform::new(*o, 2000 * k as i64 + 1000, 5000));
    }
    lib.add(top);
    lib
}

fn sorted_pts(g: &Geometry) -> Vec<[i64; 2]> {
    let mut v: Vec<[i64; 2]> = match g {
        Geometry::Rect(r) => r.corners().iter().map(|p| [p.x, p.y]).collect(),
        Geometry::Polygon(p) => p.pts.iter().map(|p| [p.x, p.y]).collect(),
    };
    v.sort();
    v
}

fn expected_flat(lib: &Library) -> Vec<(i64, i64, Vec<[i64; 2]>)> {
    let mut v: Vec<_> = lib
        .flat_shapes(lib.get("top").unwrap())
        .iter()
        .map(|s| (s.layer.gds_layer() as i64, s.layer.gds_datatype(s.purpose) as i64, sorted_pts(&s.geom)))
        .collect();
    v.sort();
    v
}

fn klayout_flat(path: &std::path::Path) -> Result<(Value, Vec<(i64, i64, Vec<[i64; 2]>)>), String> {
    let out = Command::new(python())
        .arg(concat!(env!("CARGO_MANIFEST_DIR"), "/flow/klayout/gds_dump.py"))
        .arg(path)
        .arg("top")
        .output()
        .map_err(|e| format!("cannot run {}: {e}", python()))?;
    if !out.status.success() {
        return Err(format!("KLayout could not read {}: {}", path.display(), String::from_utf8_lossy(&out.stderr)));
    }
    let v: Value = serde_json::from_slice(&out.stdout).map_err(|e| e.to_string())?;
    let flat = v["flat"]
        .as_array()
        .unwrap()
        .iter()
        .map(|s| {
            let pts = s[2].as_array().unwrap().iter().map(|p| [p[0].as_i64().unwrap(), p[1].as_i64().unwrap()]).collect();
            (s[0].as_i64().unwrap(), s[1].as_i64().unwrap(), pts)
        })
        .collect();
    Ok((v, flat))
}

fn tmpdir() -> std::path::PathBuf {
    let d = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("gds_readback");
    std::fs::create_dir_all(&d).unwrap();
    d
}

#[test]
fn klayout_reads_back_every_shape_label_and_orientation() {
    let lib = sample();
    let bytes = write_library(&lib, "top", "t", Stamp([2000, 1, 1, 0, 0, 0])).unwrap();
    let path = tmpdir().join("sample.gds");
    std::fs::write(&path, &bytes).unwrap();
    let (v, flat) = klayout_flat(&path).expect("KLayout read-back");
    assert_eq!(v["dbu"].as_f64().unwrap(), 0.001);
    assert_eq!(flat, expected_flat(&lib), "flattened geometry differs between KLayout and the generator");
    let leaf = &v["cells"]["leaf"];
    assert_eq!(leaf["labels"][0][2], "VSS");
    assert_eq!(leaf["labels"][0][0], Layer::Metal1.gds_layer() as i64);
    assert_eq!(leaf["labels"][0][1], Layer::Metal1.gds_datatype(Purpose::Text) as i64);
    assert_eq!(v["cells"]["top"]["instances"].as_array().unwrap().len(), 8);
}

#[test]
fn the_read_back_compare_catches_a_changed_coordinate() {
    let lib = sample();
    let mut bytes = write_library(&lib, "top", "t", Stamp([2000, 1, 1, 0, 0, 0])).unwrap();
    // Find the first XY record (0x1003) and change its first x coordinate by 5 nm.
    let mut i = 0;
    loop {
        let len = u16::from_be_bytes([bytes[i], bytes[i + 1]]) as usize;
        if u16::from_be_bytes([bytes[i + 2], bytes[i + 3]]) == 0x1003 {
            let x = i32::from_be_bytes(bytes[i + 4..i + 8].try_into().unwrap()) + 5;
            bytes[i + 4..i + 8].copy_from_slice(&x.to_be_bytes());
            break;
        }
        i += len;
    }
    let path = tmpdir().join("damaged.gds");
    std::fs::write(&path, &bytes).unwrap();
    match klayout_flat(&path) {
        Ok((_, flat)) => assert_ne!(flat, expected_flat(&lib), "a moved vertex went unnoticed"),
        Err(_) => {} // an unreadable file is caught too
    }
}
