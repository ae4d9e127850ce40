use anyhow::Result;
use sfgeom::geom::{Cell, Layer, Rect};

use crate::devices::{contact, cut_positions};
use crate::frame::{self, Frame};

/// Side margin of the extra substrate tie in sf_tap.
const TIE_MARGIN: i64 = 2000;
const TIE_ACTIVE: (i64, i64) = (5000, 7000);
const TIE_STRAP_PITCH: i64 = 8000;

pub fn fill(frame: &Frame) -> Result<Cell> {
    let mut cell = Cell::new("sf_fill", frame.width, frame::HEIGHT);
    frame.draw(&mut cell, &[]);
    Ok(cell)
}

/// The frame with a second substrate tie, a contacted p+ field above the ptap strip,
/// strapped to it on Metal1.
pub fn tap(frame: &Frame) -> Result<Cell> {
    let tech = &frame.tech;
    let mut cell = Cell::new("sf_tap", frame.width, frame::HEIGHT);
    frame.draw(&mut cell, &[]);

    let (x0, x1) = (TIE_MARGIN, frame.width - TIE_MARGIN);
    let active = Rect::new(x0, TIE_ACTIVE.0, x1, TIE_ACTIVE.1);
    cell.draw(Layer::Activ, active);
    cell.draw(Layer::PSd, active.grow(2 * tech.cont));
    let pitch = 2 * (tech.cont + tech.cont_space);
    let rows = cut_positions(active.y0 + 2 * tech.cont, active.y1 - 2 * tech.cont, tech.cont, pitch);
    for y in &rows {
        for x in cut_positions(x0 + 2 * tech.cont, x1 - 2 * tech.cont, tech.cont, pitch) {
            contact(&mut cell, tech, x, *y);
        }
    }
    let metal = Rect::new(x0 + tech.cont, active.y0 + tech.cont, x1 - tech.cont, active.y1 - tech.cont);
    cell.draw(Layer::Metal1, metal);
    for x in cut_positions(x0 + tech.cont, x1 - tech.cont, 2 * tech.strip, TIE_STRAP_PITCH) {
        cell.draw(
            Layer::Metal1,
            Rect::new(x - tech.strip, frame::PTAP_METAL.1 - 100, x + tech.strip, metal.y0 + 100),
        );
    }
    Ok(cell)
}
