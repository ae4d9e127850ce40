use anyhow::Result;
use sfgeom::geom::{Cell, Direction};

use crate::devices::{cut_positions, via1};
use crate::frame::{self, Frame};
use crate::schematic::Device;

mod gates;
mod placement;
mod read;
mod row;
mod supplies;
mod y_path;

#[cfg(test)]
mod tests;

use row::{finger_count, in_row, row, two_via_length, Join, Row};

/// Clearance from a device to the vertical links and risers beside it.
const LINK_CLEARANCE: i64 = 500;
/// Gap between the A riser and the devices on either side of it.
const RISER_CLEARANCE: i64 = 1000;
/// Length of the Metal2 landing between a Via1 and a Via2, enough for the Metal2 area rule.
pub(crate) const LANDING: i64 = 700;

/// Where the output devices take their gates from, and which stages drive them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Topology {
    /// MPP and MPD on A, nothing else (the CMOS twin)
    Cmos,
    /// pre-driver on A drives the pull-up, MPP and MPD on A
    First,
    /// as First without the pull-up, so that the pre-driver loads A and drives nothing
    FirstControl,
    /// pre-driver drives the pull-up and an H inverter, MPP on H, MPD on A
    Tail,
    /// as Tail or Split without the pull-up
    Control,
    /// as Tail with a second, small MPP on A
    Split,
    /// three CMOS stages, A to G to H to Y, with MPP and MPD on H
    Chain,
    /// MPP and MPD on the stage input, the pull-up on a G that the cell drives from elsewhere
    /// (the lead-gate register stage)
    Lead,
}

impl Topology {
    pub fn name(self) -> &'static str {
        match self {
            Topology::Cmos => "cmos",
            Topology::First => "first",
            Topology::FirstControl => "first_control",
            Topology::Tail => "tail",
            Topology::Control => "control",
            Topology::Split => "split",
            Topology::Chain => "chain",
            Topology::Lead => "lead",
        }
    }

    fn has_h(self) -> bool {
        matches!(self, Topology::Tail | Topology::Control | Topology::Split | Topology::Chain)
    }

    /// Whether the stage draws G's driver itself.
    fn has_pre_driver(self) -> bool {
        !matches!(self, Topology::Cmos | Topology::Lead)
    }
}

/// The devices of one output stage, read from a schematic and checked against its topology.
/// A two-input stage (NAND2) holds two devices in each of the pull-down, the pre-driver and,
/// in the twin, the parallel PMOS.
#[derive(Clone, Debug)]
pub struct OutputStage {
    pub topology: Topology,
    /// inputs of the function, A first
    pub inputs: Vec<String>,
    /// NMOS in series from Y to VSS
    pub pull_down: Vec<Device>,
    /// PMOS in parallel from Y to VDD
    pub parallel: Vec<Device>,
    pub parallel_on_a: Option<Device>,
    pub pull_up: Option<Device>,
    /// NMOS in series from G to VSS
    pub pre_n: Vec<Device>,
    /// PMOS in parallel from G to VDD
    pub pre_p: Vec<Device>,
    pub h_n: Option<Device>,
    pub h_p: Option<Device>,
}

impl OutputStage {
    /// Names of the devices that the stage draws.
    pub fn device_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for device in self.pull_down.iter().chain(&self.parallel).chain(&self.pre_n).chain(&self.pre_p) {
            names.push(device.name.clone());
        }
        for device in [&self.parallel_on_a, &self.pull_up, &self.h_n, &self.h_p].into_iter().flatten() {
            names.push(device.name.clone());
        }
        names
    }

    /// The net that the output devices and the pre-driver take as the stage input.
    fn input(&self) -> &str {
        &self.inputs[0]
    }
}

/// Where the drawn stage leaves Y, and B where there is one, for the cell to take to its pins.
pub struct Drawn {
    /// x span of the Y column, whose Metal1 runs up to the core-side pin row
    pub y_column: (i64, i64),
    /// x of the B riser, whose Metal1 runs up to the core-side pin row
    pub b_riser: Option<i64>,
    /// Metal3 landing of the pull-up gate, where the cell brings G when the stage has no
    /// pre-driver of its own
    pub g_landing: Option<(i64, i64)>,
    /// height of the Metal1 trunk that takes the stage input from the origin to the devices
    pub trunk_y: i64,
}

impl Drawn {
    /// The output pin over a row of Via1 cuts on the Y column, where its Metal1 ends.
    pub fn output_pin(&self, cell: &mut Cell, frame: &Frame, name: &str) {
        let tech = &frame.tech;
        let (left, right) = self.y_column;
        for x in cut_positions(left + tech.via1_end, right - tech.via1_end, tech.via1, tech.via1 + tech.via1_line_space) {
            via1(cell, tech, x, frame::core_pin_y());
        }
        frame.wide_core_pin(cell, name, Direction::Output, self.y_column);
    }
}

/// Devices of the output stage and where they sit.
struct Placed {
    pull_down: Row,
    parallel: Row,
    parallel_on_a: Option<Row>,
    pull_up: Option<Row>,
    /// x span of the Y column
    column: (i64, i64),
    /// x of the contact that joins the pull-up's own gate bar to G
    g_landing: i64,
    /// x where the stage input arrives on Metal1 (the A riser of a logic cell)
    origin: i64,
}

/// Draws the stage in a cell of the frame. The output devices sit right of the A riser on
/// the axis: the pull-down below XMPP (and XMPPA right of XMPP), then the Y column, then XMPU.
/// The pre-driver and the H inverter sit left of the axis. A reaches the stage on a Metal1
/// trunk at bar_y, G on Metal2 and Metal3, H on Metal3, and B on Metal3 from a riser right
/// of XMPU.
pub fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Drawn> {
    draw_at(cell, frame, stage, frame.axis(), None)
}

/// Draws the stage with its input arriving at x = origin instead of the axis, and the Y column
/// on the slot given, where a cell and its twin must put their output pin at the same place.
pub fn draw_at(cell: &mut Cell, frame: &Frame, stage: &OutputStage, origin: i64, y_slot: Option<i64>) -> Result<Drawn> {
    let placed = placement::place(cell, frame, stage, origin, y_slot)?;
    y_path::draw(cell, frame, &placed);
    supplies::draw(cell, frame, &placed)?;
    let gates = gates::draw(cell, frame, stage, &placed)?;
    Ok(Drawn {
        y_column: placed.column,
        b_riser: gates.b_riser,
        g_landing: gates.g_landing,
        trunk_y: gates::trunk_y(),
    })
}
