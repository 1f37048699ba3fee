//! Geometry core: integer coordinates in database units (1 nm), rectangles, Manhattan paths,
//! rectilinear polygons, the eight orientations, and a region type for boolean operations.
//!
//! Everything is integer so that two runs give the same bytes and so that the 5 nm grid check is
//! exact. Regions use coordinate compression: cells are small (a few thousand shapes at most), so a
//! compressed occupancy grid is exact, simple and fast enough.

use std::collections::BTreeSet;

/// Database unit: 1 nm.
pub type Coord = i64;

/// Nanometres from micrometres, rounded to the nearest database unit.
pub fn um(v: f64) -> Coord {
    (v * 1000.0).round() as Coord
}

/// Micrometres from nanometres (for messages and LEF).
pub fn to_um(v: Coord) -> f64 {
    v as f64 / 1000.0
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Point {
    pub x: Coord,
    pub y: Coord,
}

impl Point {
    pub const fn new(x: Coord, y: Coord) -> Self {
        Point { x, y }
    }
}

/// Axis-aligned rectangle, always normalised (x0 <= x1, y0 <= y1).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: Coord,
    pub y0: Coord,
    pub x1: Coord,
    pub y1: Coord,
}

impl Rect {
    pub fn new(x0: Coord, y0: Coord, x1: Coord, y1: Coord) -> Self {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// Rectangle of size w x h centred on (cx, cy).
    pub fn centered(cx: Coord, cy: Coord, w: Coord, h: Coord) -> Self {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> Coord {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Coord {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
    /// Grow (or shrink with negative d) on all sides.
    pub fn grow(&self, d: Coord) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn translate(&self, dx: Coord, dy: Coord) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn intersection(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        if r.is_empty() { None } else { Some(r) }
    }
    pub fn contains_point(&self, p: Point) -> bool {
        p.x >= self.x0 && p.x <= self.x1 && p.y >= self.y0 && p.y <= self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
}

/// The eight orientations of a cell instance, named as in LEF/DEF.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orient {
    R0,
    R90,
    R180,
    R270,
    /// Mirror about the X axis (y -> -y): the flipped row.
    MX,
    /// Mirror about the Y axis (x -> -x).
    MY,
    /// Mirror about X, then rotate 90 (the transpose x <-> y).
    MXR90,
    /// Mirror about Y, then rotate 90.
    MYR90,
}

impl Orient {
    pub const ALL: [Orient; 8] =
        [Orient::R0, Orient::R90, Orient::R180, Orient::R270, Orient::MX, Orient::MY, Orient::MXR90, Orient::MYR90];

    pub fn apply(self, p: Point) -> Point {
        let (x, y) = (p.x, p.y);
        match self {
            Orient::R0 => Point::new(x, y),
            Orient::R90 => Point::new(-y, x),
            Orient::R180 => Point::new(-x, -y),
            Orient::R270 => Point::new(y, -x),
            Orient::MX => Point::new(x, -y),
            Orient::MY => Point::new(-x, y),
            Orient::MXR90 => Point::new(y, x),
            Orient::MYR90 => Point::new(-y, -x),
        }
    }
    /// GDS STRANS reflection flag (reflect about X before rotation) and rotation angle in degrees.
    pub fn gds_strans(self) -> (bool, u32) {
        match self {
            Orient::R0 => (false, 0),
            Orient::R90 => (false, 90),
            Orient::R180 => (false, 180),
            Orient::R270 => (false, 270),
            Orient::MX => (true, 0),
            Orient::MY => (true, 180),
            Orient::MXR90 => (true, 90),
            Orient::MYR90 => (true, 270),
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Orient::R0 => "R0",
            Orient::R90 => "R90",
            Orient::R180 => "R180",
            Orient::R270 => "R270",
            Orient::MX => "MX",
            Orient::MY => "MY",
            Orient::MXR90 => "MXR90",
            Orient::MYR90 => "MYR90",
        }
    }
}

/// Placement transform: orientation about the origin, then translation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub dx: Coord,
    pub dy: Coord,
}

impl Transform {
    pub const IDENTITY: Transform = Transform { orient: Orient::R0, dx: 0, dy: 0 };
    pub fn new(orient: Orient, dx: Coord, dy: Coord) -> Self {
        Transform { orient, dx, dy }
    }
    pub fn point(&self, p: Point) -> Point {
        let q = self.orient.apply(p);
        Point::new(q.x + self.dx, q.y + self.dy)
    }
    pub fn rect(&self, r: &Rect) -> Rect {
        let a = self.point(Point::new(r.x0, r.y0));
        let b = self.point(Point::new(r.x1, r.y1));
        Rect::new(a.x, a.y, b.x, b.y)
    }
    /// The composition self(inner(p)).
    pub fn then_inner(&self, inner: &Transform) -> Transform {
        // Find the orientation by composing on unit vectors.
        let o = Orient::ALL
            .into_iter()
            .find(|o| {
                [Point::new(1, 0), Point::new(0, 1)]
                    .iter()
                    .all(|&u| o.apply(u) == self.orient.apply(inner.orient.apply(u)))
            })
            .expect("orientations form a group");
        let t = self.point(Point::new(inner.dx, inner.dy));
        Transform { orient: o, dx: t.x, dy: t.y }
    }
}

/// A rectilinear polygon given by its vertices (no repeated closing point).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub pts: Vec<Point>,
}

impl Polygon {
    pub fn new(pts: Vec<Point>) -> Self {
        Polygon { pts }
    }
    pub fn from_rect(r: &Rect) -> Self {
        Polygon { pts: r.corners().to_vec() }
    }
    pub fn bbox(&self) -> Rect {
        let mut r = Rect::new(self.pts[0].x, self.pts[0].y, self.pts[0].x, self.pts[0].y);
        for p in &self.pts {
            r = r.union(&Rect::new(p.x, p.y, p.x, p.y));
        }
        r
    }
    pub fn is_manhattan(&self) -> bool {
        let n = self.pts.len();
        n >= 4 && (0..n).all(|i| {
            let (a, b) = (self.pts[i], self.pts[(i + 1) % n]);
            a.x == b.x || a.y == b.y
        })
    }
    /// Even-odd point-in-polygon test for a point strictly inside a compressed-grid cell.
    pub fn contains_interior(&self, px2: i128, py2: i128) -> bool {
        // Coordinates doubled so cell centres stay integer.
        let n = self.pts.len();
        let mut inside = false;
        for i in 0..n {
            let (a, b) = (self.pts[i], self.pts[(i + 1) % n]);
            if a.x == b.x {
                let x2 = 2 * a.x as i128;
                let (lo, hi) = (2 * a.y.min(b.y) as i128, 2 * a.y.max(b.y) as i128);
                if x2 > px2 && py2 > lo && py2 < hi {
                    inside = !inside;
                }
            }
        }
        inside
    }
    pub fn transform(&self, t: &Transform) -> Polygon {
        Polygon { pts: self.pts.iter().map(|p| t.point(*p)).collect() }
    }
}

/// A Manhattan wire: a centre line with a width; converted to rectangles with square ends
/// extended by half the width (like a GDS path of type 2), so consecutive segments overlap.
#[derive(Clone, Debug)]
pub struct Path {
    pub pts: Vec<Point>,
    pub width: Coord,
}

impl Path {
    pub fn new(pts: Vec<Point>, width: Coord) -> Self {
        Path { pts, width }
    }
    pub fn to_rects(&self) -> Result<Vec<Rect>, String> {
        if self.width % 2 != 0 {
            return Err(format!("path width {} nm is odd: its edges would fall off the grid", self.width));
        }
        let h = self.width / 2;
        let mut out = Vec::new();
        if self.pts.len() == 1 {
            let p = self.pts[0];
            out.push(Rect::new(p.x - h, p.y - h, p.x + h, p.y + h));
        }
        for w in self.pts.windows(2) {
            let (a, b) = (w[0], w[1]);
            if a.x != b.x && a.y != b.y {
                return Err(format!("path segment ({},{})-({},{}) is not Manhattan", a.x, a.y, b.x, b.y));
            }
            out.push(Rect::new(a.x.min(b.x) - h, a.y.min(b.y) - h, a.x.max(b.x) + h, a.y.max(b.y) + h));
        }
        Ok(out)
    }
}

/// A set of rectilinear areas on one layer, merged. Stored as the filled cells of a compressed grid.
#[derive(Clone, Debug, Default)]
pub struct Region {
    xs: Vec<Coord>,
    ys: Vec<Coord>,
    /// Row-major occupancy: fill[j * (nx) + i] for cell [xs[i], xs[i+1]] x [ys[j], ys[j+1]].
    fill: Vec<bool>,
}

/// One boundary edge of a merged region. `outward` is the direction from inside to outside.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Edge {
    pub a: Point,
    pub b: Point,
    pub outward: Dir,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Dir {
    Left,
    Right,
    Down,
    Up,
}

impl Edge {
    pub fn is_vertical(&self) -> bool {
        self.a.x == self.b.x
    }
    pub fn len(&self) -> Coord {
        (self.b.x - self.a.x).abs() + (self.b.y - self.a.y).abs()
    }
}

impl Region {
    pub fn from_rects(rects: &[Rect]) -> Region {
        Region::from_shapes(rects, &[])
    }

    pub fn from_shapes(rects: &[Rect], polys: &[Polygon]) -> Region {
        let mut xs = BTreeSet::new();
        let mut ys = BTreeSet::new();
        for r in rects.iter().filter(|r| !r.is_empty()) {
            xs.insert(r.x0);
            xs.insert(r.x1);
            ys.insert(r.y0);
            ys.insert(r.y1);
        }
        for p in polys {
            for q in &p.pts {
                xs.insert(q.x);
                ys.insert(q.y);
            }
        }
        let xs: Vec<Coord> = xs.into_iter().collect();
        let ys: Vec<Coord> = ys.into_iter().collect();
        let nx = xs.len().saturating_sub(1);
        let ny = ys.len().saturating_sub(1);
        let mut fill = vec![false; nx * ny];
        for r in rects.iter().filter(|r| !r.is_empty()) {
            let i0 = xs.binary_search(&r.x0).unwrap();
            let i1 = xs.binary_search(&r.x1).unwrap();
            let j0 = ys.binary_search(&r.y0).unwrap();
            let j1 = ys.binary_search(&r.y1).unwrap();
            for j in j0..j1 {
                for i in i0..i1 {
                    fill[j * nx + i] = true;
                }
            }
        }
        for p in polys {
            let bb = p.bbox();
            let i0 = xs.binary_search(&bb.x0).unwrap();
            let i1 = xs.binary_search(&bb.x1).unwrap();
            let j0 = ys.binary_search(&bb.y0).unwrap();
            let j1 = ys.binary_search(&bb.y1).unwrap();
            for j in j0..j1 {
                for i in i0..i1 {
                    let cx = xs[i] as i128 + xs[i + 1] as i128;
                    let cy = ys[j] as i128 + ys[j + 1] as i128;
                    if p.contains_interior(cx, cy) {
                        fill[j * nx + i] = true;
                    }
                }
            }
        }
        Region { xs, ys, fill }
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }
    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    /// Disjoint rectangles covering the region (one per compressed cell, merged along x).
    pub fn rects(&self) -> Vec<Rect> {
        let (nx, ny) = (self.nx(), self.ny());
        let mut out = Vec::new();
        for j in 0..ny {
            let mut i = 0;
            while i < nx {
                if self.fill[j * nx + i] {
                    let s = i;
                    while i < nx && self.fill[j * nx + i] {
                        i += 1;
                    }
                    out.push(Rect::new(self.xs[s], self.ys[j], self.xs[i], self.ys[j + 1]));
                } else {
                    i += 1;
                }
            }
        }
        out
    }

    pub fn is_empty(&self) -> bool {
        !self.fill.iter().any(|&f| f)
    }

    pub fn area(&self) -> i128 {
        self.rects().iter().map(|r| r.area()).sum()
    }

    fn combine(&self, o: &Region, op: impl Fn(bool, bool) -> bool) -> Region {
        let mut rects = self.rects();
        let orects = o.rects();
        // Build a common grid holding both, then evaluate op per cell.
        rects.extend(orects.iter().cloned());
        let grid = Region::from_rects(&rects);
        let (nx, ny) = (grid.nx(), grid.ny());
        let mut fill = vec![false; nx * ny];
        for j in 0..ny {
            for i in 0..nx {
                let cx = grid.xs[i] as i128 + grid.xs[i + 1] as i128;
                let cy = grid.ys[j] as i128 + grid.ys[j + 1] as i128;
                fill[j * nx + i] = op(self.covers2(cx, cy), o.covers2(cx, cy));
            }
        }
        Region { xs: grid.xs, ys: grid.ys, fill }
    }

    /// Is the doubled-coordinate point (a cell centre) inside?
    fn covers2(&self, x2: i128, y2: i128) -> bool {
        let i = self.xs.partition_point(|&x| 2 * x as i128 <= x2);
        let j = self.ys.partition_point(|&y| 2 * y as i128 <= y2);
        if i == 0 || j == 0 || i > self.nx() || j > self.ny() {
            return false;
        }
        self.fill[(j - 1) * self.nx() + (i - 1)]
    }

    pub fn covers_point(&self, p: Point) -> bool {
        self.covers2(2 * p.x as i128 + 1, 2 * p.y as i128 + 1)
    }

    pub fn or(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a || b)
    }
    pub fn and(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && b)
    }
    pub fn not(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a && !b)
    }
    pub fn xor(&self, o: &Region) -> Region {
        self.combine(o, |a, b| a != b)
    }
    /// Whether the rectangle lies wholly inside the region (an empty rectangle is covered).
    pub fn covers_rect(&self, r: &Rect) -> bool {
        if r.is_empty() {
            return true;
        }
        let (nx, ny) = (self.nx(), self.ny());
        if nx == 0 || r.x0 < self.xs[0] || r.y0 < self.ys[0] || r.x1 > self.xs[nx] || r.y1 > self.ys[ny] {
            return false;
        }
        // Grid cells [xs[i], xs[i+1]] meeting (r.x0, r.x1) with positive length.
        let i0 = self.xs.partition_point(|&x| x <= r.x0) - 1;
        let i1 = self.xs.partition_point(|&x| x < r.x1);
        let j0 = self.ys.partition_point(|&y| y <= r.y0) - 1;
        let j1 = self.ys.partition_point(|&y| y < r.y1);
        (j0..j1).all(|j| (i0..i1).all(|i| self.fill[j * nx + i]))
    }
    /// Whether a rectangle shares area with the region.
    pub fn overlaps_rect(&self, r: &Rect) -> bool {
        if r.is_empty() {
            return false;
        }
        let (nx, ny) = (self.nx(), self.ny());
        if nx == 0 || ny == 0 {
            return false;
        }
        let x0 = r.x0.max(self.xs[0]);
        let x1 = r.x1.min(self.xs[nx]);
        let y0 = r.y0.max(self.ys[0]);
        let y1 = r.y1.min(self.ys[ny]);
        if x0 >= x1 || y0 >= y1 {
            return false;
        }
        let i0 = self.xs.partition_point(|&x| x <= x0) - 1;
        let i1 = self.xs.partition_point(|&x| x < x1);
        let j0 = self.ys.partition_point(|&y| y <= y0) - 1;
        let j1 = self.ys.partition_point(|&y| y < y1);
        (j0..j1).any(|j| (i0..i1).any(|i| self.fill[j * nx + i]))
    }

    /// Boundary edges, merged along their length, each with the outward direction.
    pub fn edges(&self) -> Vec<Edge> {
        let (nx, ny) = (self.nx(), self.ny());
        let at = |i: isize, j: isize| -> bool {
            i >= 0 && j >= 0 && (i as usize) < nx && (j as usize) < ny && self.fill[j as usize * nx + i as usize]
        };
        let mut out = Vec::new();
        // Vertical edges at xs[i], between cell i-1 and i.
        for i in 0..=nx {
            for (dir, inside_left) in [(Dir::Right, true), (Dir::Left, false)] {
                let mut j = 0;
                while j < ny {
                    let edge_here = |j: usize| {
                        let l = at(i as isize - 1, j as isize);
                        let r = at(i as isize, j as isize);
                        if inside_left { l && !r } else { r && !l }
                    };
                    if edge_here(j) {
                        let s = j;
                        while j < ny && edge_here(j) {
                            j += 1;
                        }
                        out.push(Edge {
                            a: Point::new(self.xs[i], self.ys[s]),
                            b: Point::new(self.xs[i], self.ys[j]),
                            outward: dir,
                        });
                    } else {
                        j += 1;
                    }
                }
            }
        }
        for j in 0..=ny {
            for (dir, inside_below) in [(Dir::Up, true), (Dir::Down, false)] {
                let mut i = 0;
                while i < nx {
                    let edge_here = |i: usize| {
                        let b = at(i as isize, j as isize - 1);
                        let t = at(i as isize, j as isize);
                        if inside_below { b && !t } else { t && !b }
                    };
                    if edge_here(i) {
                        let s = i;
                        while i < nx && edge_here(i) {
                            i += 1;
                        }
                        out.push(Edge {
                            a: Point::new(self.xs[s], self.ys[j]),
                            b: Point::new(self.xs[i], self.ys[j]),
                            outward: dir,
                        });
                    } else {
                        i += 1;
                    }
                }
            }
        }
        out
    }

    /// Connected components (4-connected through shared cell sides), each as a Region.
    pub fn components(&self) -> Vec<Region> {
        let (nx, ny) = (self.nx(), self.ny());
        let mut label = vec![usize::MAX; nx * ny];
        let mut comps: Vec<Vec<Rect>> = Vec::new();
        for start in 0..nx * ny {
            if !self.fill[start] || label[start] != usize::MAX {
                continue;
            }
            let id = comps.len();
            let mut stack = vec![start];
            label[start] = id;
            let mut rects = Vec::new();
            while let Some(k) = stack.pop() {
                let (i, j) = (k % nx, k / nx);
                rects.push(Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1]));
                let mut nb = Vec::new();
                if i > 0 {
                    nb.push(k - 1);
                }
                if i + 1 < nx {
                    nb.push(k + 1);
                }
                if j > 0 {
                    nb.push(k - nx);
                }
                if j + 1 < ny {
                    nb.push(k + nx);
                }
                for n in nb {
                    if self.fill[n] && label[n] == usize::MAX {
                        label[n] = id;
                        stack.push(n);
                    }
                }
            }
            comps.push(rects);
        }
        comps.iter().map(|r| Region::from_rects(r)).collect()
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.rects().into_iter().reduce(|a, b| a.union(&b))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_and_measures() {
        let r = Rect::new(10, 20, 0, 0);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (0, 0, 10, 20));
        assert_eq!(r.area(), 200);
        assert_eq!(Rect::centered(0, 0, 160, 160), Rect::new(-80, -80, 80, 80));
    }

    #[test]
    fn eight_orientations_are_distinct_and_compose() {
        let p = Point::new(3, 1);
        let imgs: BTreeSet<_> = Orient::ALL.iter().map(|o| o.apply(p)).collect();
        assert_eq!(imgs.len(), 8);
        let a = Transform::new(Orient::MX, 100, 0);
        let b = Transform::new(Orient::R90, 5, 7);
        let c = a.then_inner(&b);
        assert_eq!(c.point(p), a.point(b.point(p)));
    }

    #[test]
    fn mx_maps_rect_inside_flipped_row() {
        let t = Transform::new(Orient::MX, 0, 7560);
        assert_eq!(t.rect(&Rect::new(0, 0, 100, 220)), Rect::new(0, 7340, 100, 7560));
    }

    #[test]
    fn path_becomes_overlapping_rects() {
        let p = Path::new(vec![Point::new(0, 0), Point::new(1000, 0), Point::new(1000, 500)], 200);
        let r = p.to_rects().unwrap();
        assert_eq!(r, vec![Rect::new(-100, -100, 1100, 100), Rect::new(900, -100, 1100, 600)]);
        assert!(Path::new(vec![Point::new(0, 0), Point::new(5, 5)], 200).to_rects().is_err());
        assert!(Path::new(vec![Point::new(0, 0), Point::new(5, 0)], 201).to_rects().is_err());
    }

    #[test]
    fn region_booleans_and_area() {
        let a = Region::from_rects(&[Rect::new(0, 0, 100, 100)]);
        let b = Region::from_rects(&[Rect::new(50, 50, 150, 150)]);
        assert_eq!(a.or(&b).area(), 17500);
        assert_eq!(a.and(&b).area(), 2500);
        assert_eq!(a.not(&b).area(), 7500);
        assert_eq!(a.xor(&b).area(), 15000);
        assert!(a.covers_rect(&Rect::new(10, 10, 90, 90)));
        assert!(!a.covers_rect(&Rect::new(10, 10, 110, 90)));
        assert!(a.or(&b).covers_rect(&Rect::new(60, 60, 140, 140)));
        assert!(!a.or(&b).covers_rect(&Rect::new(0, 60, 140, 140)));
        assert!(a.overlaps_rect(&Rect::new(99, 99, 200, 200)));
        assert!(!a.overlaps_rect(&Rect::new(100, 0, 200, 200)));
    }

    #[test]
    fn region_edges_of_l_shape() {
        let r = Region::from_rects(&[Rect::new(0, 0, 200, 100), Rect::new(0, 100, 100, 200)]);
        let e = r.edges();
        assert_eq!(e.len(), 6, "an L has six edges: {e:?}");
        let perim: Coord = e.iter().map(|e| e.len()).sum();
        assert_eq!(perim, 800);
    }

    #[test]
    fn polygon_fill_matches_rects() {
        let poly = Polygon::new(vec![
            Point::new(0, 0),
            Point::new(200, 0),
            Point::new(200, 100),
            Point::new(100, 100),
            Point::new(100, 200),
            Point::new(0, 200),
        ]);
        assert!(poly.is_manhattan());
        let a = Region::from_shapes(&[], &[poly]);
        let b = Region::from_rects(&[Rect::new(0, 0, 200, 100), Rect::new(0, 100, 100, 200)]);
        assert!(a.xor(&b).is_empty());
    }

    #[test]
    fn components_split_disjoint_shapes() {
        let r = Region::from_rects(&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10), Rect::new(10, 0, 20, 5)]);
        assert_eq!(r.components().len(), 1);
        let r = Region::from_rects(&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)]);
        assert_eq!(r.components().len(), 2);
    }
}
