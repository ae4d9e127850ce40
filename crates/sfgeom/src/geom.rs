use anyhow::{bail, Result};

/// Drawn layers, named as in the kit's layer table.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 11] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::PSd,
        Layer::NWell,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::PrBoundary,
    ];

    pub fn kit_name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::PSd => "pSD",
            Layer::NWell => "NWell",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Metal1 | Layer::Metal2 | Layer::Metal3)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
    Boundary,
}

impl Purpose {
    pub fn kit_name(self) -> &'static str {
        match self {
            Purpose::Drawing => "drawing",
            Purpose::Pin => "pin",
            Purpose::Text => "text",
            Purpose::Boundary => "boundary",
        }
    }
}

/// Axis-aligned rectangle in nanometres, kept with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Square or rectangle centred on (x, y).
    pub fn centered(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// One piece of metal with other: the rectangles overlap or share an edge of some length.
    pub fn touches(&self, other: &Rect) -> bool {
        let dx = self.x1.min(other.x1) - self.x0.max(other.x0);
        let dy = self.y1.min(other.y1) - self.y0.max(other.y0);
        dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn center(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    /// The rectangle seen from a parent after placing its cell at x with the given orientation.
    pub fn place(&self, x: i64, y: i64, orientation: Orientation, cell_width: i64) -> Rect {
        match orientation {
            Orientation::N => self.shift(x, y),
            Orientation::FN => Rect::new(
                x + cell_width - self.x1,
                y + self.y0,
                x + cell_width - self.x0,
                y + self.y1,
            ),
        }
    }

    pub fn on_grid(&self, grid: i64) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|v| v % grid == 0)
    }
}

/// N, or FN (mirrored about the cell's vertical axis). The pad side must face the
/// pads, so no orientation mirrors about the horizontal axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orientation {
    N,
    FN,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: PinUse,
    pub layer: Layer,
    pub rects: Vec<Rect>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
    pub orientation: Orientation,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            ..Default::default()
        }
    }

    pub fn boundary(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    /// The placement boundary, which also gives the cell its full height in a bare frame cell.
    pub fn draw_boundary(&mut self) {
        self.shapes.push(Shape {
            layer: Layer::PrBoundary,
            purpose: Purpose::Boundary,
            rect: self.boundary(),
        });
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            rect,
        });
    }

    pub fn draw_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.draw(layer, rect);
        }
    }

    /// A pin shape: drawn metal, the same rectangle on the pin purpose and a text label at its centre.
    pub fn add_pin(&mut self, name: &str, direction: Direction, usage: PinUse, layer: Layer, rect: Rect) {
        self.draw(layer, rect);
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Pin,
            rect,
        });
        let (x, y) = rect.center();
        self.labels.push(Label {
            layer,
            text: name.to_string(),
            x,
            y,
        });
        match self.pins.iter_mut().find(|pin| pin.name == name) {
            Some(pin) => pin.rects.push(rect),
            None => self.pins.push(Pin {
                name: name.to_string(),
                direction,
                usage,
                layer,
                rects: vec![rect],
            }),
        }
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |shape| shape.layer == layer && shape.purpose == Purpose::Drawing)
            .map(|shape| &shape.rect)
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn place(&mut self, cell: &str, x: i64, y: i64, orientation: Orientation) {
        self.instances.push(Instance {
            cell: cell.to_string(),
            x,
            y,
            orientation,
        });
    }
}

#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: &str) -> Library {
        Library {
            name: name.to_string(),
            cells: Vec::new(),
        }
    }

    pub fn add(&mut self, cell: Cell) -> Result<()> {
        if self.get(&cell.name).is_some() {
            bail!("cell {} is defined twice", cell.name);
        }
        self.cells.push(cell);
        Ok(())
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }

    /// Every drawn shape of a cell and its instances, in the cell's own coordinates.
    pub fn flat_shapes(&self, name: &str) -> Result<Vec<Shape>> {
        let Some(cell) = self.get(name) else {
            bail!("cell {name} is not in library {}", self.name);
        };
        let mut shapes = cell.shapes.clone();
        for instance in &cell.instances {
            let Some(child) = self.get(&instance.cell) else {
                bail!("cell {name} places {}, which is not in the library", instance.cell);
            };
            for shape in self.flat_shapes(&child.name)? {
                shapes.push(Shape {
                    layer: shape.layer,
                    purpose: shape.purpose,
                    rect: shape.rect.place(instance.x, instance.y, instance.orientation, child.width),
                });
            }
        }
        Ok(shapes)
    }

    /// A cell and every cell below it, children first.
    pub fn closure(&self, name: &str) -> Result<Vec<&Cell>> {
        let mut order: Vec<&Cell> = Vec::new();
        self.visit(name, &mut order)?;
        Ok(order)
    }

    fn visit<'a>(&'a self, name: &str, order: &mut Vec<&'a Cell>) -> Result<()> {
        if order.iter().any(|cell| cell.name == name) {
            return Ok(());
        }
        let Some(cell) = self.get(name) else {
            bail!("cell {name} is not in library {}", self.name);
        };
        for instance in &cell.instances {
            self.visit(&instance.cell, order)?;
        }
        order.push(cell);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirrored_placement_flips_about_the_cell_axis() {
        let rect = Rect::new(1000, 0, 3000, 500);
        let placed = rect.place(80000, 0, Orientation::FN, 80000);
        assert_eq!(placed, Rect::new(80000 + 77000, 0, 80000 + 79000, 500));
        assert_eq!(rect.place(80000, 0, Orientation::N, 80000), rect.shift(80000, 0));
    }

    #[test]
    fn flat_shapes_follow_instances() {
        let mut library = Library::new("test");
        let mut leaf = Cell::new("leaf", 10000, 5000);
        leaf.draw(Layer::Metal1, Rect::new(0, 0, 1000, 1000));
        library.add(leaf).unwrap();
        let mut top = Cell::new("top", 20000, 5000);
        top.place("leaf", 0, 0, Orientation::N);
        top.place("leaf", 10000, 0, Orientation::FN);
        library.add(top).unwrap();
        let shapes = library.flat_shapes("top").unwrap();
        assert_eq!(shapes.len(), 2);
        assert_eq!(shapes[1].rect, Rect::new(19000, 0, 20000, 1000));
    }

    #[test]
    fn missing_child_is_an_error() {
        let mut library = Library::new("test");
        let mut top = Cell::new("top", 20000, 5000);
        top.place("ghost", 0, 0, Orientation::N);
        library.add(top).unwrap();
        let error = library.flat_shapes("top").unwrap_err().to_string();
        assert!(error.contains("ghost"), "{error}");
    }
}
