//! Cells as the generator builds them: shapes on layers (with the net they belong to and a tag
//! that names their role), port labels, pins for LEF, and instances of other cells.
//! Also the rule-sized builders: contact arrays and via stacks.

use crate::geom::{Coord, Path, Point, Polygon, Rect, Region, Transform};
use crate::tech::{Layer, Purpose, Rules};
use anyhow::{Result, bail};
use std::collections::BTreeMap;

#[derive(Clone, Debug)]
pub enum Geometry {
    Rect(Rect),
    Polygon(Polygon),
}

impl Geometry {
    pub fn bbox(&self) -> Rect {
        match self {
            Geometry::Rect(r) => *r,
            Geometry::Polygon(p) => p.bbox(),
        }
    }
    pub fn transform(&self, t: &Transform) -> Geometry {
        match self {
            Geometry::Rect(r) => Geometry::Rect(t.rect(r)),
            Geometry::Polygon(p) => Geometry::Polygon(p.transform(t)),
        }
    }
}

/// One drawn shape. `net` is the schematic net the shape belongs to (for messages and damage
/// recipes; the layout's connectivity is what the kit's LVS extracts, not this field).
#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub geom: Geometry,
    pub net: Option<String>,
    pub tag: Option<String>,
}

/// A text label naming a port; written on the layer's text purpose (e.g. Metal1 8/25).
#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDir {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
    Clock,
}

/// A cell port: name, direction and use, and its shapes (metal layer + rectangle).
#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub dir: PinDir,
    pub use_: PinUse,
    pub shapes: Vec<(Layer, Rect)>,
}

#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub xf: Transform,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    /// Placement outline (prBoundary), origin at the lower left.
    pub size: (Coord, Coord),
    pub site: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    /// Shapes reported as LEF OBS (layer, rectangle) beyond pins.
    pub obs: Vec<(Layer, Rect)>,
}

impl Cell {
    pub fn new(name: &str, width: Coord, height: Coord, site: &str) -> Cell {
        let mut c = Cell {
            name: name.to_string(),
            size: (width, height),
            site: site.to_string(),
            shapes: vec![],
            labels: vec![],
            pins: vec![],
            instances: vec![],
            obs: vec![],
        };
        c.shapes.push(Shape {
            layer: Layer::PrBoundary,
            purpose: Purpose::Drawing,
            geom: Geometry::Rect(Rect::new(0, 0, width, height)),
            net: None,
            tag: Some("boundary".into()),
        });
        c
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.size.0, self.size.1)
    }

    /// Draw a rectangle on a layer, for a net, with a role tag.
    pub fn rect(&mut self, layer: Layer, r: Rect, net: Option<&str>, tag: &str) {
        assert!(!r.is_empty(), "{}: empty {} rectangle {:?} ({tag})", self.name, layer.name(), r);
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            geom: Geometry::Rect(r),
            net: net.map(str::to_string),
            tag: Some(tag.to_string()),
        });
    }

    pub fn polygon(&mut self, layer: Layer, p: Polygon, net: Option<&str>, tag: &str) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            geom: Geometry::Polygon(p),
            net: net.map(str::to_string),
            tag: Some(tag.to_string()),
        });
    }

    pub fn path(&mut self, layer: Layer, p: &Path, net: Option<&str>, tag: &str) -> Result<()> {
        for r in p.to_rects().map_err(anyhow::Error::msg)? {
            self.rect(layer, r, net, tag);
        }
        Ok(())
    }

    /// A port: drawing shape is assumed present; this adds the pin shape (inside the drawing,
    /// rule Pin.e), the label on the layer's text purpose, and the LEF pin.
    pub fn pin(&mut self, name: &str, layer: Layer, r: Rect, dir: PinDir, use_: PinUse) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Pin,
            geom: Geometry::Rect(r),
            net: Some(name.to_string()),
            tag: Some(format!("pin {name}")),
        });
        self.labels.push(Label { layer, text: name.to_string(), at: r.center() });
        match self.pins.iter_mut().find(|p| p.name == name) {
            Some(p) => p.shapes.push((layer, r)),
            None => self.pins.push(Pin { name: name.to_string(), dir, use_, shapes: vec![(layer, r)] }),
        }
    }

    pub fn instance(&mut self, cell: &str, name: &str, xf: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), name: name.to_string(), xf });
    }

    /// Drawing shapes of one layer (this cell only), as rectangles and polygons.
    pub fn layer_shapes(&self, layer: Layer) -> (Vec<Rect>, Vec<Polygon>) {
        let mut rects = vec![];
        let mut polys = vec![];
        for s in self.shapes.iter().filter(|s| s.layer == layer && s.purpose == Purpose::Drawing) {
            match &s.geom {
                Geometry::Rect(r) => rects.push(*r),
                Geometry::Polygon(p) => polys.push(p.clone()),
            }
        }
        (rects, polys)
    }
}

/// A set of cells, looked up by name, for flattening hierarchies.
#[derive(Default, Clone)]
pub struct Library {
    pub cells: BTreeMap<String, Cell>,
}

impl Library {
    pub fn add(&mut self, c: Cell) {
        self.cells.insert(c.name.clone(), c);
    }
    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.get(name)
    }

    /// All drawing shapes of a layer in `top`, flattened through its instances.
    pub fn flat_layer(&self, top: &Cell, layer: Layer) -> Region {
        let mut rects = vec![];
        let mut polys = vec![];
        self.collect(top, &Transform::IDENTITY, layer, &mut rects, &mut polys);
        Region::from_shapes(&rects, &polys)
    }

    /// Flattened drawing shapes with their tags (for messages and recipes).
    pub fn flat_shapes(&self, top: &Cell) -> Vec<Shape> {
        let mut out = vec![];
        self.collect_shapes(top, &Transform::IDENTITY, "", &mut out);
        out
    }

    fn collect_shapes(&self, c: &Cell, t: &Transform, prefix: &str, out: &mut Vec<Shape>) {
        for s in &c.shapes {
            let mut s2 = s.clone();
            s2.geom = s.geom.transform(t);
            if !prefix.is_empty() {
                s2.tag = s.tag.as_ref().map(|g| format!("{prefix}/{g}"));
            }
            out.push(s2);
        }
        for inst in &c.instances {
            if let Some(sub) = self.get(&inst.cell) {
                let p = if prefix.is_empty() { inst.name.clone() } else { format!("{prefix}/{}", inst.name) };
                self.collect_shapes(sub, &t.then_inner(&inst.xf), &p, out);
            }
        }
    }

    fn collect(&self, c: &Cell, t: &Transform, layer: Layer, rects: &mut Vec<Rect>, polys: &mut Vec<Polygon>) {
        for s in c.shapes.iter().filter(|s| s.layer == layer && s.purpose == Purpose::Drawing) {
            match &s.geom {
                Geometry::Rect(r) => rects.push(t.rect(r)),
                Geometry::Polygon(p) => polys.push(p.transform(t)),
            }
        }
        for inst in &c.instances {
            if let Some(sub) = self.get(&inst.cell) {
                self.collect(sub, &t.then_inner(&inst.xf), layer, rects, polys);
            }
        }
    }
}

/// Rule-sized builders for contacts and vias.
pub struct Draw<'a> {
    pub rules: &'a Rules,
}

impl<'a> Draw<'a> {
    pub fn new(rules: &'a Rules) -> Self {
        Draw { rules }
    }

    /// Size, spacing of the cut layer and the rule names for them.
    pub fn cut_rules(&self, cut: Layer) -> (Coord, Coord) {
        match cut {
            Layer::Cont => (self.rules.nm("Cnt.a"), self.rules.nm("Cnt.b")),
            Layer::Via1 => (self.rules.nm("V1.a"), self.rules.nm("V1.b")),
            Layer::Via2 | Layer::Via3 | Layer::Via4 => (self.rules.nm("V2.a"), self.rules.nm("V2.b")),
            _ => panic!("{} is not a cut layer", cut.name()),
        }
    }

    /// How many cuts of a layer fit along a span, each enclosed by `enc` at both ends.
    pub fn cuts_along(&self, cut: Layer, span: Coord, enc: Coord) -> usize {
        let (a, b) = self.cut_rules(cut);
        let avail = span - 2 * enc;
        if avail < a { 0 } else { ((avail + b) / (a + b)) as usize }
    }

    /// Centres of `n` cuts, centred on `mid`, at the minimum pitch, snapped to the grid.
    pub fn cut_centres(&self, cut: Layer, mid: Coord, n: usize) -> Vec<Coord> {
        let (a, b) = self.cut_rules(cut);
        let pitch = a + b;
        let total = n as Coord * a + (n as Coord - 1) * b;
        let first = self.snap(mid - total / 2 + a / 2);
        (0..n).map(|k| first + k as Coord * pitch).collect()
    }

    /// Snap to the manufacturing grid (down).
    pub fn snap(&self, v: Coord) -> Coord {
        let g = self.rules.grid();
        v.div_euclid(g) * g
    }

    /// A column of contacts on a diffusion or poly strip: centres along y within [y0, y1], at x.
    /// Returns the cut rectangles drawn.
    pub fn cont_column(&self, cell: &mut Cell, x: Coord, y0: Coord, y1: Coord, enc: Coord, net: &str, tag: &str) -> Result<Vec<Rect>> {
        let n = self.cuts_along(Layer::Cont, y1 - y0, enc);
        if n == 0 {
            bail!("{}: no room for a contact ({tag}) in {} nm with {} nm enclosure", cell.name, y1 - y0, enc);
        }
        let a = self.rules.nm("Cnt.a");
        let mut out = vec![];
        for cy in self.cut_centres(Layer::Cont, (y0 + y1) / 2, n) {
            let r = Rect::new(x - a / 2, cy - a / 2, x - a / 2 + a, cy - a / 2 + a);
            cell.rect(Layer::Cont, r, Some(net), tag);
            out.push(r);
        }
        Ok(out)
    }

    /// A single cut of layer `cut` centred at p.
    pub fn cut(&self, cell: &mut Cell, cut: Layer, p: Point, net: &str, tag: &str) -> Rect {
        let (a, _) = self.cut_rules(cut);
        let r = Rect::new(p.x - a / 2, p.y - a / 2, p.x - a / 2 + a, p.y - a / 2 + a);
        cell.rect(cut, r, Some(net), tag);
        r
    }

    /// A via stack from Metal `from` to Metal `to` at p: one cut per level, each landing pad sized
    /// from the enclosure rules (endcap enclosure along `vertical` or horizontal, side enclosure
    /// across it) and grown to the metal's minimum area. Returns the pads drawn per metal.
    pub fn via_stack(&self, cell: &mut Cell, from: u8, to: u8, p: Point, vertical: bool, net: &str, tag: &str) -> Vec<(Layer, Rect)> {
        let mut pads = vec![];
        for m in from..to {
            let cut = Layer::via_above(m);
            let c = self.cut(cell, cut, p, net, tag);
            for metal in [m, m + 1] {
                let r = self.landing_pad(metal, cut, &c, vertical);
                if !pads.iter().any(|(l, q)| *l == Layer::metal(metal) && *q == r) {
                    cell.rect(Layer::metal(metal), r, Some(net), tag);
                    pads.push((Layer::metal(metal), r));
                }
            }
        }
        pads
    }

    /// The smallest metal pad that encloses a cut per the kit's rules (side + endcap) with the
    /// metal's minimum width and area.
    pub fn landing_pad(&self, metal: u8, cut: Layer, c: &Rect, vertical: bool) -> Rect {
        let (side, end) = match (metal, cut) {
            (1, Layer::Via1) => (self.rules.nm("V1.c"), self.rules.nm("V1.c1")),
            (2, Layer::Via1) => (self.rules.nm("M2.c"), self.rules.nm("V2.c1")),
            (_, Layer::Via2 | Layer::Via3 | Layer::Via4) => (self.rules.nm("V2.c"), self.rules.nm("V2.c1")),
            _ => panic!("no enclosure rule for Metal{metal} over {}", cut.name()),
        };
        let (minw, mina) = self.metal_min(metal);
        let g = self.rules.grid();
        let side = side.max(((minw - c.width()) / 2 + g - 1) / g * g);
        let (mut dx, mut dy) = if vertical { (side, end) } else { (end, side) };
        // Grow along the long direction until the minimum area holds.
        loop {
            let r = c.grow_xy(dx, dy);
            if r.area() >= mina {
                return r;
            }
            if vertical { dy += g } else { dx += g }
        }
    }

    pub fn metal_min(&self, metal: u8) -> (Coord, i128) {
        match metal {
            1 => (self.rules.nm("M1.a"), self.rules.nm2("M1.d")),
            2 => (self.rules.nm("M2.a"), self.rules.nm2("M2.d")),
            _ => (self.rules.nm("M3.a"), self.rules.nm2("M3.d")),
        }
    }
}
