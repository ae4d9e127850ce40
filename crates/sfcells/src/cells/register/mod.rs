use anyhow::{bail, ensure, Result};
use sfgeom::geom::{Cell, Direction};

use crate::cells::output_stage::{self, OutputStage};
use crate::devices::via1;
use crate::frame::{self, Frame};
use crate::schematic::{Device, Schematic};

mod core;
mod route;

use self::core::Island;
pub use self::route::{row_y, Region};

/// Space from the core's last device to the stage's origin, where S arrives on Metal1.
const ORIGIN_CLEARANCE: i64 = 1200;
/// Leftmost first column of the core, right of the core-side pin slots.
const CORE_START: i64 = 9000;

/// The cores that the register generator draws, each known by its pins.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Core {
    /// active-low asynchronous reset (RESET_B), both keepers NAND gates with it
    Reset,
    /// active-low asynchronous set (SET_B)
    Set,
}

impl Core {
    pub fn from_ports(schematic: &Schematic) -> Result<Core> {
        let mut pins: Vec<String> = schematic
            .ports
            .iter()
            .filter(|port| !port.eq_ignore_ascii_case("VDD") && !port.eq_ignore_ascii_case("VSS"))
            .map(|port| port.to_ascii_uppercase())
            .collect();
        pins.sort();
        match pins.iter().map(String::as_str).collect::<Vec<_>>().as_slice() {
            ["CLK", "D", "Q", "Q_N", "RESET_B"] => Ok(Core::Reset),
            ["CLK", "D", "Q", "Q_N", "SET_B"] => Ok(Core::Set),
            _ => bail!("{}: no register core has the pins {}", schematic.name, pins.join(" ")),
        }
    }

    pub fn control(self) -> &'static str {
        match self {
            Core::Reset => "RESET_B",
            Core::Set => "SET_B",
        }
    }

    /// Core-side pin slots; D has the axis on both sides. RESET_B and CLK lie left of the core,
    /// CLK nearest it, because its first stage is the clock buffer. Q_N rises through the core
    /// near its inverter, so that its wire does not run along sb and S.
    pub fn slots(self) -> [(&'static str, i64); 3] {
        [(self.control(), 4000), ("CLK", 8000), ("Q_N", 36000)]
    }
}

/// Slot of the Q pin over the Y column, the same in a register and its twin, far enough right
/// for the twin's wider parallel PMOS.
pub const Q_SLOT: i64 = 52000;

/// A register: the core of the schematic's other devices left of the axis, in schematic order,
/// and the output stage (XMPP and XMPD on S, and XMPU on G where there is one) right of it.
pub fn register(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    let tech = &frame.tech;
    let axis = frame.axis();
    let option = Core::from_ports(schematic)?;
    let stage = OutputStage::register(schematic)?;
    let stage_devices = stage.device_names();
    let core_devices: Vec<Device> = schematic
        .devices
        .iter()
        .filter(|device| !stage_devices.iter().any(|name| name.eq_ignore_ascii_case(&device.name)))
        .cloned()
        .collect();
    ensure!(!core_devices.is_empty(), "{}: the register has no core", schematic.name);
    let lead = stage.pull_up.is_some();
    let drives = |net: &str| core_devices.iter().any(|device| device.drain.eq_ignore_ascii_case(net) || device.source.eq_ignore_ascii_case(net));
    ensure!(drives("S"), "{}: no core device drives S", schematic.name);
    ensure!(!lead || drives("G"), "{}: no core device drives the pull-up gate G", schematic.name);

    let mut cell = Cell::new(&schematic.name, frame.width, frame::HEIGHT);

    // CORE DEVICES BETWEEN THE PIN RISERS
    let mut risers: Vec<(String, i64)> = option.slots().iter().map(|(name, x)| (name.to_string(), *x)).collect();
    risers.push(("D".to_string(), axis));
    // The core ends just left of the D riser on the axis, so that S and the stage's inputs stay
    // short; a trial placement without risers gives its width.
    let reserved: Vec<i64> = risers.iter().map(|(_, x)| *x).collect();
    let last_column = axis - core::RISER_SPACE;
    let mut start = last_column.div_euclid(core::PITCH) * core::PITCH;
    loop {
        ensure!(start >= CORE_START, "{}: the core is too wide to fit between the pin slots and the axis", schematic.name);
        let mut trial = Cell::new("trial", frame.width, frame::HEIGHT);
        let placed = core::place(&mut trial, frame, &core_devices, &reserved, start)?;
        let right = placed.iter().map(|island| island.right_column()).max().unwrap_or(start);
        if right <= last_column {
            break;
        }
        start -= core::PITCH;
    }
    let islands: Vec<Island> = core::place(&mut cell, frame, &core_devices, &reserved, start)?;
    let core_right = islands.iter().map(|island| island.mos.active.x1).max().unwrap_or(start);
    ensure!(core_right < axis, "{}: the core crosses the axis", schematic.name);
    let origin = tech.snap(axis + ORIGIN_CLEARANCE);

    // OUTPUT STAGE
    let drawn = output_stage::draw_at(&mut cell, frame, &stage, origin, Some(Q_SLOT))?;
    let g_landing = match (lead, drawn.g_landing) {
        (true, Some(landing)) => Some(landing),
        (false, None) => None,
        _ => bail!("{}: the pull-up gate landing does not match the stage", schematic.name),
    };

    // CORE WIRING
    let outside = route::Outside {
        s_origin: (origin, drawn.trunk_y),
        g_landing,
    };
    route::route(&mut cell, frame, &islands, &risers, &outside)?;

    // PINS
    drawn.output_pin(&mut cell, frame, "Q");
    frame.pad_pin(&mut cell, "D", Direction::Input);
    let mut crossings = vec![drawn.y_column];
    for (name, x) in &risers {
        let direction = if name == "Q_N" { Direction::Output } else { Direction::Input };
        via1(&mut cell, tech, *x, frame::core_pin_y());
        frame.core_pin(&mut cell, name, direction, *x);
        crossings.push((x - tech.strip / 2, x + tech.strip / 2));
    }
    frame.riser(&mut cell, axis, frame::pad_pin_y(), frame::core_pin_y());

    frame.draw(&mut cell, &crossings);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn schematic(ports: &str) -> Schematic {
        Schematic::parse(&format!(".subckt demo {ports}\n.ends\n"), "demo").unwrap()
    }

    #[test]
    fn the_core_follows_the_pins() {
        assert_eq!(Core::from_ports(&schematic("CLK D RESET_B Q Q_N VDD VSS")).unwrap(), Core::Reset);
        assert_eq!(Core::from_ports(&schematic("Q Q_N CLK D SET_B VDD VSS")).unwrap(), Core::Set);
        assert!(Core::from_ports(&schematic("CLK D SCD SCE RESET_B Q Q_N VDD VSS")).is_err());
        assert!(Core::from_ports(&schematic("CLK D Q Q_N VDD VSS")).is_err());
    }
}
