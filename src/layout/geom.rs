//! Plain geometry for the tiler: rectangles on kit layers, in nanometres (the kit's
//! database unit is 1 nm; its grid is 5 nm).

use crate::kit::layers::Layer;

/// An axis-aligned rectangle, corners in nm, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A rectangle of size (w, h) centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> i64 { self.x1 - self.x0 }
    pub fn height(&self) -> i64 { self.y1 - self.y0 }
    pub fn grow(&self, d: i64) -> Rect { Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d) }
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect { Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy) }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect { Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy) }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    pub fn cx(&self) -> i64 { (self.x0 + self.x1) / 2 }
    pub fn cy(&self) -> i64 { (self.y0 + self.y1) / 2 }
    pub fn area_nm2(&self) -> i128 { self.width() as i128 * self.height() as i128 }
}

/// One drawn rectangle.
#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A text label (pin name) at a point on a layer.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

/// A terminal of a drawn cell: where the router lands a Via1 (on Metal1) and takes the
/// terminal up in Metal2. The column from `landing` straight up to the cell's top edge
/// holds no Metal2 of the cell, and no two terminals of one cell share an x within
/// `kit::rules::ROUTE_PITCH`.
#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    /// Terminal name: d, g, s, b (MOS), plus, minus (capacitor, resistor), ring, tap.
    pub name: String,
    /// The pad that belongs to this terminal and holds a whole via at the landing: Metal1
    /// under a Via1 for a MOS device, Metal4 under the Via4 of a capacitor's stack.
    pub metal1: Rect,
    /// Centre of the landing, inside `metal1` with the rule enclosures.
    pub landing: (i64, i64),
}

/// A drawn cell: shapes, terminals and labels, origin at its lower-left corner.
#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: &str) -> Cell { Cell { name: name.to_string(), ..Default::default() } }
    pub fn add(&mut self, layer: Layer, rect: Rect) { self.shapes.push(Shape { layer, rect }); }
    /// Bounding box of every shape.
    pub fn bbox(&self) -> Option<Rect> {
        let mut it = self.shapes.iter();
        let first = it.next()?.rect;
        Some(it.fold(first, |acc, s| acc.union(&s.rect)))
    }
    pub fn terminal(&self, name: &str) -> Option<&Terminal> {
        self.terminals.iter().find(|t| t.name == name)
    }
    /// Every shape, terminal and label moved by (dx, dy).
    pub fn shifted(&self, dx: i64, dy: i64) -> Cell {
        Cell {
            name: self.name.clone(),
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: s.rect.shift(dx, dy) }).collect(),
            terminals: self.terminals.iter().map(|t| Terminal {
                name: t.name.clone(),
                metal1: t.metal1.shift(dx, dy),
                landing: (t.landing.0 + dx, t.landing.1 + dy),
            }).collect(),
            labels: self.labels.iter().map(|l| Label { layer: l.layer, text: l.text.clone(), x: l.x + dx, y: l.y + dy }).collect(),
        }
    }
    /// The cell mirrored about the horizontal line y = 0 (y becomes -y): a cell whose
    /// landings see free Metal2 up to its top then sees it down to its bottom.
    pub fn mirrored_y(&self) -> Cell {
        let fy = |r: &Rect| Rect::new(r.x0, -r.y1, r.x1, -r.y0);
        Cell {
            name: self.name.clone(),
            shapes: self.shapes.iter().map(|s| Shape { layer: s.layer, rect: fy(&s.rect) }).collect(),
            terminals: self.terminals.iter().map(|t| Terminal {
                name: t.name.clone(),
                metal1: fy(&t.metal1),
                landing: (t.landing.0, -t.landing.1),
            }).collect(),
            labels: self.labels.iter().map(|l| Label { layer: l.layer, text: l.text.clone(), x: l.x, y: -l.y }).collect(),
        }
    }
    /// Shapes on one layer.
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }
}
