use anyhow::Result;
use sfgeom::geom::{Cell, Direction};

use crate::cells::output_stage::{self, OutputStage};
use crate::devices::via1;
use crate::frame::{self, Frame};
use crate::schematic::Schematic;

/// sf_inv_4, sf_nand2_4 and their twins: one output stage, with A on both sides, B (where
/// there is one) and Y on the core side.
pub fn logic(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    let tech = &frame.tech;
    let axis = frame.axis();
    let mut cell = Cell::new(&schematic.name, frame.width, frame::HEIGHT);
    let stage = OutputStage::from_schematic(schematic)?;
    let drawn = output_stage::draw(&mut cell, frame, &stage)?;

    drawn.output_pin(&mut cell, frame, "Y");

    // A ON BOTH SIDES
    frame.pad_pin(&mut cell, "A", Direction::Input);
    frame.riser(&mut cell, axis, frame::pad_pin_y(), frame::core_pin_y());
    via1(&mut cell, tech, axis, frame::core_pin_y());
    frame.core_pin(&mut cell, "A", Direction::Input, axis);

    // B ON THE CORE SIDE
    let riser = (axis - tech.strip / 2, axis + tech.strip / 2);
    let mut crossings = vec![riser, drawn.y_column];
    if let Some(x) = drawn.b_riser {
        frame.core_pin(&mut cell, "B", Direction::Input, x);
        crossings.push((x - tech.strip / 2, x + tech.strip / 2));
    }

    frame.draw(&mut cell, &crossings);
    Ok(cell)
}
