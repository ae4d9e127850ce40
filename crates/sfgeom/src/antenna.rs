use anyhow::{bail, Result};

use crate::geom::{Cell, Layer, Rect};

/// Drawn gate area (GatPoly over Activ) and source or drain diffusion on one net, in square nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct NetAreas {
    pub gate: i64,
    pub diffusion: i64,
}

struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    fn new(size: usize) -> Sets {
        Sets { parent: (0..size).collect() }
    }

    fn find(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// Activ and GatPoly cut on the grid of their edges. Each tile lies wholly inside or outside
/// every rectangle, so a gate tile is GatPoly over Activ and a diffusion tile is Activ alone.
struct Tiles {
    xs: Vec<i64>,
    ys: Vec<i64>,
    gate_poly: Vec<Option<usize>>,
    piece: Vec<Option<usize>>,
    piece_area: Vec<i64>,
}

impl Tiles {
    fn new(active: &[Rect], poly: &[Rect]) -> Tiles {
        let mut xs: Vec<i64> = active.iter().chain(poly).flat_map(|rect| [rect.x0, rect.x1]).collect();
        let mut ys: Vec<i64> = active.iter().chain(poly).flat_map(|rect| [rect.y0, rect.y1]).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let (columns, rows) = (xs.len().saturating_sub(1), ys.len().saturating_sub(1));
        let mut gate_poly = vec![None; columns * rows];
        let mut diffusion = vec![false; columns * rows];
        for row in 0..rows {
            for column in 0..columns {
                let tile = Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]);
                if !active.iter().any(|rect| rect.contains(&tile)) {
                    continue;
                }
                match poly.iter().position(|rect| rect.contains(&tile)) {
                    Some(index) => gate_poly[row * columns + column] = Some(index),
                    None => diffusion[row * columns + column] = true,
                }
            }
        }

        // diffusion pieces, split by the gates that cross them
        let mut piece = vec![None; columns * rows];
        let mut piece_area = Vec::new();
        for start in 0..columns * rows {
            if !diffusion[start] || piece[start].is_some() {
                continue;
            }
            let id = piece_area.len();
            let mut area = 0;
            let mut stack = vec![start];
            piece[start] = Some(id);
            while let Some(index) = stack.pop() {
                let (row, column) = (index / columns, index % columns);
                area += (xs[column + 1] - xs[column]) * (ys[row + 1] - ys[row]);
                let mut next = Vec::new();
                if column > 0 {
                    next.push(index - 1);
                }
                if column + 1 < columns {
                    next.push(index + 1);
                }
                if row > 0 {
                    next.push(index - columns);
                }
                if row + 1 < rows {
                    next.push(index + columns);
                }
                for neighbour in next {
                    if diffusion[neighbour] && piece[neighbour].is_none() {
                        piece[neighbour] = Some(id);
                        stack.push(neighbour);
                    }
                }
            }
            piece_area.push(area);
        }
        Tiles { xs, ys, gate_poly, piece, piece_area }
    }

    fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn area(&self, index: usize) -> i64 {
        let (row, column) = (index / self.columns(), index % self.columns());
        (self.xs[column + 1] - self.xs[column]) * (self.ys[row + 1] - self.ys[row])
    }

    /// Diffusion pieces under a contact.
    fn pieces_under(&self, rect: &Rect) -> Vec<usize> {
        let columns = self.columns();
        let mut found = Vec::new();
        for row in 0..self.ys.len().saturating_sub(1) {
            for column in 0..columns {
                let tile = Rect::new(self.xs[column], self.ys[row], self.xs[column + 1], self.ys[row + 1]);
                if let Some(id) = self.piece[row * columns + column] {
                    if tile.overlaps(rect) && !found.contains(&id) {
                        found.push(id);
                    }
                }
            }
        }
        found
    }
}

/// Gate and diffusion area on the net of a pin, traced through the shapes that the cell draws.
pub fn net_areas(cell: &Cell, pin_name: &str) -> Result<NetAreas> {
    if !cell.instances.is_empty() {
        bail!("{}: antenna areas are traced in a cell without instances", cell.name);
    }
    let Some(pin) = cell.pin(pin_name) else {
        bail!("{} has no pin {pin_name}", cell.name);
    };
    let drawn = |layer: Layer| -> Vec<Rect> { cell.shapes_on(layer).copied().collect() };
    let active = drawn(Layer::Activ);
    let tiles = Tiles::new(&active, &drawn(Layer::GatPoly));

    // CONDUCTORS
    let conducting = [Layer::GatPoly, Layer::Metal1, Layer::Metal2, Layer::Metal3];
    let mut nodes: Vec<(Layer, Rect)> = Vec::new();
    for layer in conducting {
        nodes.extend(drawn(layer).into_iter().map(|rect| (layer, rect)));
    }
    let pieces_from = nodes.len();
    let mut sets = Sets::new(pieces_from + tiles.piece_area.len());
    for i in 0..pieces_from {
        for j in 0..i {
            if nodes[i].0 == nodes[j].0 && nodes[i].1.touches(&nodes[j].1) {
                sets.join(i, j);
            }
        }
    }

    // CUTS
    let under = |layer: Layer, cut: &Rect| -> Vec<usize> {
        nodes
            .iter()
            .enumerate()
            .filter(|(_, (on, rect))| *on == layer && rect.overlaps(cut))
            .map(|(index, _)| index)
            .collect()
    };
    for (cut_layer, below, above) in [(Layer::Via1, Layer::Metal1, Layer::Metal2), (Layer::Via2, Layer::Metal2, Layer::Metal3)] {
        for cut in drawn(cut_layer) {
            let joined: Vec<usize> = under(below, &cut).into_iter().chain(under(above, &cut)).collect();
            for pair in joined.windows(2) {
                sets.join(pair[0], pair[1]);
            }
        }
    }
    for cut in drawn(Layer::Cont) {
        let mut joined = under(Layer::Metal1, &cut);
        joined.extend(under(Layer::GatPoly, &cut));
        joined.extend(tiles.pieces_under(&cut).into_iter().map(|id| pieces_from + id));
        for pair in joined.windows(2) {
            sets.join(pair[0], pair[1]);
        }
    }

    // THE PIN'S NET
    let mut roots: Vec<usize> = Vec::new();
    for rect in &pin.rects {
        for index in under(pin.layer, rect) {
            let root = sets.find(index);
            if !roots.contains(&root) {
                roots.push(root);
            }
        }
    }
    let net = match roots.as_slice() {
        [net] => *net,
        [] => bail!("{}: pin {pin_name} lies on no drawn {}", cell.name, pin.layer.kit_name()),
        _ => bail!("{}: the shapes of pin {pin_name} are not joined inside the cell", cell.name),
    };

    let poly_from = nodes.iter().position(|(layer, _)| *layer == Layer::GatPoly).unwrap_or(0);
    let mut areas = NetAreas::default();
    for (index, poly) in tiles.gate_poly.iter().enumerate() {
        if let Some(poly) = poly {
            if sets.find(poly_from + poly) == net {
                areas.gate += tiles.area(index);
            }
        }
    }
    for (id, area) in tiles.piece_area.iter().enumerate() {
        if sets.find(pieces_from + id) == net {
            areas.diffusion += area;
        }
    }
    Ok(areas)
}

/// Small drawn devices for the tests of this module and of the LEF writer.
#[cfg(test)]
pub(crate) mod fixture {
    use crate::geom::{Cell, Direction, Layer, PinUse, Rect};

    /// A transistor across x = 1000 to 2000: gate 130 nm long from x = 1435; returns its gate and left diffusion.
    pub fn device(cell: &mut Cell, y: i64, width: i64) -> (Rect, Rect) {
        let gate = Rect::new(1435, y - 180, 1565, y + width + 180);
        cell.draw(Layer::Activ, Rect::new(1000, y, 2000, y + width));
        cell.draw(Layer::GatPoly, gate);
        (gate, Rect::new(1000, y, 1435, y + width))
    }

    pub fn gate_pin(cell: &mut Cell, gate: &Rect, pin: &str) {
        let pad = Rect::new(gate.x0 - 100, gate.y1, gate.x1 + 100, gate.y1 + 360);
        cell.draw(Layer::GatPoly, pad);
        cell.draw(Layer::Cont, Rect::centered(1500, gate.y1 + 180, 160, 160));
        cell.draw(Layer::Metal1, pad.grow(10));
        cell.draw(Layer::Via1, Rect::centered(1500, gate.y1 + 180, 190, 190));
        cell.add_pin(pin, Direction::Input, PinUse::Signal, Layer::Metal2, pad.grow(40));
    }

    pub fn drain_pin(cell: &mut Cell, drain: &Rect, pin: &str) {
        let (x, y) = drain.center();
        cell.draw(Layer::Cont, Rect::centered(x, y, 160, 160));
        cell.draw(Layer::Metal1, Rect::centered(x, y, 200, 800));
        cell.draw(Layer::Via1, Rect::centered(x, y, 190, 190));
        cell.add_pin(pin, Direction::Output, PinUse::Signal, Layer::Metal2, Rect::new(x - 150, y - 2000, x + 150, y + 400));
    }
}

#[cfg(test)]
mod tests {
    use super::fixture::*;
    use super::*;
    use crate::geom::{Direction, PinUse};

    #[test]
    fn a_pin_on_one_gate_sees_its_area() {
        let mut cell = Cell::new("demo", 10000, 10000);
        let (gate, _) = device(&mut cell, 1000, 1000);
        gate_pin(&mut cell, &gate, "A");
        assert_eq!(net_areas(&cell, "A").unwrap(), NetAreas { gate: 130 * 1000, diffusion: 0 });
    }

    #[test]
    fn a_pin_on_two_gates_sees_their_sum() {
        let mut cell = Cell::new("demo", 10000, 10000);
        let (upper, _) = device(&mut cell, 4000, 1500);
        device(&mut cell, 1000, 1000);
        // the lower gate reaches the upper one through a poly strip
        cell.draw(Layer::GatPoly, Rect::new(1435, 1000, 1565, 4000));
        gate_pin(&mut cell, &upper, "A");
        assert_eq!(net_areas(&cell, "A").unwrap().gate, 130 * 1000 + 130 * 1500);
    }

    #[test]
    fn an_output_on_a_drain_sees_its_diffusion() {
        let mut cell = Cell::new("demo", 10000, 10000);
        let (_, drain) = device(&mut cell, 1000, 1000);
        drain_pin(&mut cell, &drain, "Y");
        assert_eq!(net_areas(&cell, "Y").unwrap(), NetAreas { gate: 0, diffusion: 435 * 1000 });
    }

    #[test]
    fn a_supply_band_away_from_devices_sees_nothing() {
        let mut cell = Cell::new("demo", 10000, 10000);
        device(&mut cell, 1000, 1000);
        cell.add_pin("VDD", Direction::Inout, PinUse::Power, Layer::Metal3, Rect::new(0, 9000, 10000, 10000));
        assert_eq!(net_areas(&cell, "VDD").unwrap(), NetAreas::default());
    }

    #[test]
    fn pieces_of_a_pin_must_be_joined() {
        let mut cell = Cell::new("demo", 10000, 10000);
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Metal2, Rect::new(0, 0, 500, 500));
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Metal2, Rect::new(5000, 0, 5500, 500));
        let error = net_areas(&cell, "A").unwrap_err().to_string();
        assert!(error.contains("not joined"), "{error}");
        assert!(net_areas(&cell, "B").is_err());
    }
}
