//! A GDS II stream writer of our own. Deterministic: the same library gives the same bytes;
//! BGNLIB/BGNSTR dates come from SOURCE_DATE_EPOCH when set, else a fixed date (2000-01-01).
//! Units: 1 database unit = 1 nm, 1 user unit = 1 um (UNITS 1e-3, 1e-9), as the kit's files use.

use crate::geom::{Point, Rect};
use crate::layout::{Cell, Geometry, Library};
use crate::tech::Purpose;
use anyhow::{Result, bail};
use std::collections::BTreeSet;

// Record types (high byte) with their data types (low byte).
const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const SREF: u16 = 0x0A00;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const SNAME: u16 = 0x1206;
const TEXTTYPE: u16 = 0x1602;
const PRESENTATION: u16 = 0x1701;
const STRING: u16 = 0x1906;
const STRANS: u16 = 0x1A01;
const ANGLE: u16 = 0x1C05;

/// Calendar date and time for BGNLIB/BGNSTR (year, month, day, hour, minute, second).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stamp(pub [i16; 6]);

impl Stamp {
    /// From SOURCE_DATE_EPOCH if set and valid, else 2000-01-01 00:00:00.
    pub fn from_env() -> Result<Stamp> {
        match std::env::var("SOURCE_DATE_EPOCH") {
            Ok(s) => {
                let secs: i64 = s
                    .trim()
                    .parse()
                    .map_err(|_| anyhow::anyhow!("SOURCE_DATE_EPOCH={s:?} is not a whole number of seconds"))?;
                if secs < 0 {
                    bail!("SOURCE_DATE_EPOCH={secs} is before 1970");
                }
                Ok(Stamp::from_unix(secs))
            }
            Err(_) => Ok(Stamp([2000, 1, 1, 0, 0, 0])),
        }
    }

    /// Civil date from Unix seconds (UTC), by Howard Hinnant's days-from-civil inverse.
    pub fn from_unix(secs: i64) -> Stamp {
        let days = secs.div_euclid(86400);
        let rem = secs.rem_euclid(86400);
        let z = days + 719468;
        let era = z.div_euclid(146097);
        let doe = z - era * 146097;
        let yoe = (doe - doe / 1460 + doe / 36524 - doe / 146096) / 365;
        let y = yoe + era * 400;
        let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
        let mp = (5 * doy + 2) / 153;
        let d = doy - (153 * mp + 2) / 5 + 1;
        let m = if mp < 10 { mp + 3 } else { mp - 9 };
        let y = if m <= 2 { y + 1 } else { y };
        Stamp([y as i16, m as i16, d as i16, (rem / 3600) as i16, (rem % 3600 / 60) as i16, (rem % 60) as i16])
    }
}

/// GDS II 8-byte real: sign bit, 7-bit excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(v: f64) -> [u8; 8] {
    if v == 0.0 {
        return [0; 8];
    }
    let sign = if v < 0.0 { 0x80u8 } else { 0 };
    let mut m = v.abs();
    let mut e: i32 = 64;
    while m >= 1.0 {
        m /= 16.0;
        e += 1;
    }
    while m < 1.0 / 16.0 {
        m *= 16.0;
        e -= 1;
    }
    let mant = (m * 2f64.powi(56)).round() as u64;
    let mut out = [0u8; 8];
    out[0] = sign | (e as u8 & 0x7f);
    out[1..].copy_from_slice(&mant.to_be_bytes()[1..]);
    out
}

/// Decode a GDS II real (for tests and round trips).
pub fn real8_decode(b: [u8; 8]) -> f64 {
    let sign = if b[0] & 0x80 != 0 { -1.0 } else { 1.0 };
    let e = (b[0] & 0x7f) as i32 - 64;
    let mut m = 0u64;
    for &x in &b[1..] {
        m = (m << 8) | x as u64;
    }
    sign * (m as f64 / 2f64.powi(56)) * 16f64.powi(e)
}

struct Writer {
    buf: Vec<u8>,
}

impl Writer {
    fn record(&mut self, rt: u16, data: &[u8]) {
        let len = 4 + data.len();
        assert!(len <= 0xffff, "GDS record too long");
        self.buf.extend_from_slice(&(len as u16).to_be_bytes());
        self.buf.extend_from_slice(&rt.to_be_bytes());
        self.buf.extend_from_slice(data);
    }
    fn i16s(&mut self, rt: u16, v: &[i16]) {
        let d: Vec<u8> = v.iter().flat_map(|x| x.to_be_bytes()).collect();
        self.record(rt, &d);
    }
    fn i32s(&mut self, rt: u16, v: &[i32]) {
        let d: Vec<u8> = v.iter().flat_map(|x| x.to_be_bytes()).collect();
        self.record(rt, &d);
    }
    fn string(&mut self, rt: u16, s: &str) {
        let mut d = s.as_bytes().to_vec();
        if d.len() % 2 == 1 {
            d.push(0);
        }
        self.record(rt, &d);
    }
    fn points(&mut self, pts: &[Point]) -> Result<()> {
        let mut v = Vec::with_capacity(pts.len() * 2);
        for p in pts {
            for c in [p.x, p.y] {
                if c < i32::MIN as i64 || c > i32::MAX as i64 {
                    bail!("coordinate {c} nm does not fit a GDS 32-bit integer");
                }
                v.push(c as i32);
            }
        }
        self.i32s(XY, &v);
        Ok(())
    }
}

fn rect_loop(r: &Rect) -> Vec<Point> {
    let c = r.corners();
    vec![c[0], c[1], c[2], c[3], c[0]]
}

/// Write the cell `top` and every cell it instantiates (children first) as one GDS library.
pub fn write_library(lib: &Library, top: &str, libname: &str, stamp: Stamp) -> Result<Vec<u8>> {
    let mut order = vec![];
    let mut seen = BTreeSet::new();
    visit(lib, top, &mut order, &mut seen)?;
    let mut w = Writer { buf: vec![] };
    w.i16s(HEADER, &[600]);
    let date: Vec<i16> = stamp.0.iter().chain(stamp.0.iter()).copied().collect();
    w.i16s(BGNLIB, &date);
    w.string(LIBNAME, libname);
    let mut units = real8(1e-3).to_vec();
    units.extend_from_slice(&real8(1e-9));
    w.record(UNITS, &units);
    for name in &order {
        write_cell(&mut w, lib.get(name).expect("visited"), &date)?;
    }
    w.record(ENDLIB, &[]);
    Ok(w.buf)
}

fn visit(lib: &Library, name: &str, order: &mut Vec<String>, seen: &mut BTreeSet<String>) -> Result<()> {
    if seen.contains(name) {
        return Ok(());
    }
    let c = lib.get(name).ok_or_else(|| anyhow::anyhow!("cell {name} is instantiated but not in the library"))?;
    seen.insert(name.to_string());
    for i in &c.instances {
        visit(lib, &i.cell, order, seen)?;
    }
    order.push(name.to_string());
    Ok(())
}

fn write_cell(w: &mut Writer, c: &Cell, date: &[i16]) -> Result<()> {
    if c.name.len() > 32 || !c.name.chars().all(|ch| ch.is_ascii_alphanumeric() || ch == '_' || ch == '$' || ch == '?') {
        bail!("cell name {:?} is not a valid GDS structure name", c.name);
    }
    w.i16s(BGNSTR, date);
    w.string(STRNAME, &c.name);
    for s in &c.shapes {
        w.record(BOUNDARY, &[]);
        w.i16s(LAYER, &[s.layer.gds_layer() as i16]);
        w.i16s(DATATYPE, &[s.layer.gds_datatype(s.purpose) as i16]);
        match &s.geom {
            Geometry::Rect(r) => w.points(&rect_loop(r))?,
            Geometry::Polygon(p) => {
                if p.pts.len() < 3 || p.pts.len() > 8190 {
                    bail!("{}: polygon with {} points cannot be written", c.name, p.pts.len());
                }
                let mut pts = p.pts.clone();
                pts.push(p.pts[0]);
                w.points(&pts)?;
            }
        }
        w.record(ENDEL, &[]);
    }
    for l in &c.labels {
        w.record(TEXT, &[]);
        w.i16s(LAYER, &[l.layer.gds_layer() as i16]);
        w.i16s(TEXTTYPE, &[l.layer.gds_datatype(Purpose::Text) as i16]);
        // Centre-middle justification, default font.
        w.record(PRESENTATION, &0x0005u16.to_be_bytes());
        w.points(&[l.at])?;
        w.string(STRING, &l.text);
        w.record(ENDEL, &[]);
    }
    for i in &c.instances {
        w.record(SREF, &[]);
        w.string(SNAME, &i.cell);
        let (reflect, angle) = i.xf.orient.gds_strans();
        if reflect || angle != 0 {
            w.record(STRANS, &(if reflect { 0x8000u16 } else { 0 }).to_be_bytes());
            if angle != 0 {
                w.record(ANGLE, &real8(angle as f64));
            }
        }
        w.points(&[Point::new(i.xf.dx, i.xf.dy)])?;
        w.record(ENDEL, &[]);
    }
    w.record(ENDSTR, &[]);
    Ok(())
}

/// Write bytes to `path` through a temporary file in the same folder, renamed into place, so a
/// failure never leaves a half-written file behind.
pub fn write_atomic(path: &std::path::Path, bytes: &[u8]) -> Result<()> {
    use anyhow::Context;
    let dir = path.parent().filter(|d| !d.as_os_str().is_empty()).unwrap_or(std::path::Path::new("."));
    let name = path.file_name().ok_or_else(|| anyhow::anyhow!("{} has no file name", path.display()))?;
    let tmp = dir.join(format!(".{}.tmp{}", name.to_string_lossy(), std::process::id()));
    let res = std::fs::write(&tmp, bytes).and_then(|_| std::fs::rename(&tmp, path));
    if res.is_err() {
        let _ = std::fs::remove_file(&tmp);
    }
    res.with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Orient, Transform};
    use crate::tech::Layer;

    #[test]
    fn real8_known_encodings() {
        // 1e-3 and 1e-9 as every GDS file with nm units stores them.
        assert_eq!(real8(1e-3), [0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54]);
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(90.0), [0x42, 0x5a, 0, 0, 0, 0, 0, 0]);
        for v in [1e-3, 1e-9, 90.0, 180.0, 270.0, -2.5] {
            assert!((real8_decode(real8(v)) - v).abs() <= v.abs() * 1e-15);
        }
    }

    #[test]
    fn unix_to_civil() {
        assert_eq!(Stamp::from_unix(0).0, [1970, 1, 1, 0, 0, 0]);
        assert_eq!(Stamp::from_unix(1_700_000_000).0, [2023, 11, 14, 22, 13, 20]);
        assert_eq!(Stamp::from_unix(951_782_400).0, [2000, 2, 29, 0, 0, 0]);
    }

    fn sample() -> Library {
        let mut lib = Library::default();
        let mut c = Cell::new("leaf", 480, 7560, "x");
        c.rect(Layer::Metal1, Rect::new(0, -220, 480, 220), Some("VSS"), "rail");
        c.pin("VSS", Layer::Metal1, Rect::new(0, -220, 480, 220), crate::layout::PinDir::Inout, crate::layout::PinUse::Ground);
        lib.add(c);
        let mut top = Cell::new("top", 960, 7560, "x");
        top.instance("leaf", "a", Transform::new(Orient::R0, 0, 0));
        top.instance("leaf", "b", Transform::new(Orient::MX, 480, 7560));
        lib.add(top);
        lib
    }

    #[test]
    fn same_input_same_bytes_and_records_are_well_formed() {
        let lib = sample();
        let a = write_library(&lib, "top", "t", Stamp([2000, 1, 1, 0, 0, 0])).unwrap();
        let b = write_library(&lib, "top", "t", Stamp([2000, 1, 1, 0, 0, 0])).unwrap();
        assert_eq!(a, b);
        // Walk the records: lengths add up, even, and the stream ends with ENDLIB.
        let mut i = 0;
        let mut last = 0;
        let mut strs = vec![];
        while i < a.len() {
            let len = u16::from_be_bytes([a[i], a[i + 1]]) as usize;
            assert!(len >= 4 && len % 2 == 0);
            last = u16::from_be_bytes([a[i + 2], a[i + 3]]);
            if last == STRNAME {
                strs.push(String::from_utf8_lossy(&a[i + 4..i + len]).trim_end_matches('\0').to_string());
            }
            i += len;
        }
        assert_eq!(i, a.len());
        assert_eq!(last, ENDLIB);
        assert_eq!(strs, vec!["leaf", "top"], "children are written before their parents");
    }

    #[test]
    fn missing_child_is_an_error() {
        let mut lib = sample();
        lib.cells.remove("leaf");
        assert!(write_library(&lib, "top", "t", Stamp([2000, 1, 1, 0, 0, 0])).is_err());
    }
}
