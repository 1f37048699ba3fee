//! DEF output for assemblies placed by construction: rows, fixed components, block pins, special
//! nets drawn by construction (rectangles and vias), and the regular nets a router is to route.

use crate::geom::{Coord, Orient, Rect};
use crate::tech::Layer;
use std::fmt::Write;

/// A row of placement sites.
pub struct DefRow {
    pub name: String,
    pub site: String,
    pub x: Coord,
    pub y: Coord,
    pub orient: Orient,
    pub count: usize,
    pub step: Coord,
}

pub struct DefComponent {
    pub name: String,
    pub cell: String,
    pub x: Coord,
    pub y: Coord,
    pub orient: Orient,
}

pub struct DefPin {
    pub name: String,
    pub dir: &'static str,
    pub use_: &'static str,
    pub layer: Layer,
    pub rect: Rect,
    /// The pin is also part of a special net (power, ground, power clocks).
    pub special: bool,
}

/// A via given by its three rectangles (lower metal, cut, upper metal), centred on its origin.
pub struct DefVia {
    pub name: String,
    pub rects: Vec<(Layer, Rect)>,
}

pub struct DefNet {
    pub name: String,
    /// (instance, pin) pairs; "PIN" as instance means a block pin.
    pub conns: Vec<(String, String)>,
    pub use_: &'static str,
    /// Special wiring: rectangles, and vias placed at points.
    pub rects: Vec<(Layer, Rect)>,
    pub vias: Vec<(String, Coord, Coord)>,
}

pub struct Def {
    pub design: String,
    pub die: Rect,
    pub rows: Vec<DefRow>,
    pub vias: Vec<DefVia>,
    pub components: Vec<DefComponent>,
    pub pins: Vec<DefPin>,
    pub special: Vec<DefNet>,
    pub nets: Vec<DefNet>,
}

/// DEF orientation names of the eight orientations.
pub fn orient_name(o: Orient) -> &'static str {
    match o {
        Orient::R0 => "N",
        Orient::R90 => "W",
        Orient::R180 => "S",
        Orient::R270 => "E",
        Orient::MX => "FS",
        Orient::MY => "FN",
        Orient::MXR90 => "FE",
        Orient::MYR90 => "FW",
    }
}

fn conns(n: &DefNet) -> String {
    n.conns.iter().map(|(i, p)| format!("( {i} {p} )")).collect::<Vec<_>>().join(" ")
}

impl Def {
    pub fn text(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN {} ;", self.design);
        let _ = writeln!(s, "UNITS DISTANCE MICRONS 1000 ;");
        let d = &self.die;
        let _ = writeln!(s, "DIEAREA ( {} {} ) ( {} {} ) ;", d.x0, d.y0, d.x1, d.y1);
        for r in &self.rows {
            let _ = writeln!(
                s,
                "ROW {} {} {} {} {} DO {} BY 1 STEP {} 0 ;",
                r.name,
                r.site,
                r.x,
                r.y,
                orient_name(r.orient),
                r.count,
                r.step
            );
        }
        if !self.vias.is_empty() {
            let _ = writeln!(s, "VIAS {} ;", self.vias.len());
            for v in &self.vias {
                let _ = write!(s, "- {}", v.name);
                for (l, r) in &v.rects {
                    let _ = write!(s, " + RECT {} ( {} {} ) ( {} {} )", l.name(), r.x0, r.y0, r.x1, r.y1);
                }
                let _ = writeln!(s, " ;");
            }
            let _ = writeln!(s, "END VIAS");
        }
        let _ = writeln!(s, "COMPONENTS {} ;", self.components.len());
        for c in &self.components {
            let _ = writeln!(s, "- {} {} + FIXED ( {} {} ) {} ;", c.name, c.cell, c.x, c.y, orient_name(c.orient));
        }
        let _ = writeln!(s, "END COMPONENTS");
        let _ = writeln!(s, "PINS {} ;", self.pins.len());
        for p in &self.pins {
            let c = p.rect.center();
            let (hw, hh) = (p.rect.width() / 2, p.rect.height() / 2);
            let _ = writeln!(
                s,
                "- {} + NET {}{} + DIRECTION {} + USE {}\n  + PORT + LAYER {} ( {} {} ) ( {} {} ) + FIXED ( {} {} ) N ;",
                p.name,
                p.name,
                if p.special { " + SPECIAL" } else { "" },
                p.dir,
                p.use_,
                p.layer.name(),
                -hw,
                -hh,
                p.rect.width() - hw,
                p.rect.height() - hh,
                c.x,
                c.y
            );
        }
        let _ = writeln!(s, "END PINS");
        let _ = writeln!(s, "SPECIALNETS {} ;", self.special.len());
        for n in &self.special {
            let _ = write!(s, "- {} {} + USE {}", n.name, conns(n), n.use_);
            for (l, r) in &n.rects {
                let _ = write!(s, "\n  + RECT {} ( {} {} ) ( {} {} )", l.name(), r.x0, r.y0, r.x1, r.y1);
            }
            if !n.vias.is_empty() {
                // Vias as zero-length routed segments on the via's lower layer.
                let mut first = true;
                for (v, x, y) in &n.vias {
                    let lower = self.vias.iter().find(|d| &d.name == v).map(|d| d.rects[0].0.name()).unwrap_or("Metal1");
                    let _ = write!(s, "\n  {} {} 0 ( {} {} ) {}", if first { "+ ROUTED" } else { "NEW" }, lower, x, y, v);
                    first = false;
                }
            }
            let _ = writeln!(s, " ;");
        }
        let _ = writeln!(s, "END SPECIALNETS");
        let _ = writeln!(s, "NETS {} ;", self.nets.len());
        for n in &self.nets {
            let _ = writeln!(s, "- {} {} + USE {} ;", n.name, conns(n), n.use_);
        }
        let _ = writeln!(s, "END NETS\nEND DESIGN");
        s
    }
}
