use anyhow::Result;
use sfgeom::geom::{Cell, Direction};

use crate::cells::output_stage::{self, OutputStage};
use crate::devices::via1;
use crate::frame::{self, Frame};
use crate::schematic::Schematic;

/// sf_inv_4 and its twin: one output stage, with A on both sides and Y on the core side.
pub fn inverter(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let axis = frame.axis();
    let mut cell = Cell::new(&schematic.name, frame.width, frame::HEIGHT);
    let stage = OutputStage::from_schematic(schematic)?;
    let drawn = output_stage::draw(&mut cell, frame, &stage)?;

    // Y TO THE CORE-SIDE PIN
    frame.riser(&mut cell, drawn.y_link, drawn.y_link_top - half, frame::core_pin_y());
    via1(&mut cell, tech, drawn.y_link, frame::core_pin_y());
    frame.core_pin(&mut cell, "Y", Direction::Output, drawn.y_link);

    // A ON BOTH SIDES
    frame.pad_pin(&mut cell, "A", Direction::Input);
    frame.riser(&mut cell, axis, frame::pad_pin_y(), frame::core_pin_y());
    via1(&mut cell, tech, axis, frame::core_pin_y());
    frame.core_pin(&mut cell, "A", Direction::Input, axis);

    frame.draw(&mut cell, &[axis, drawn.y_link]);
    Ok(cell)
}
