use anyhow::{bail, ensure, Result};
use sfgeom::geom::Cell;

use crate::devices::{mos, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::Device;

/// Gate edges of the core's devices, further apart than the output stage's, so that the channel
/// between them holds eight rows of gate pads.
pub const N_EDGE: i64 = 8600;
pub const P_EDGE: i64 = 13200;
/// Device columns sit on this grid, one free column between two devices, so that an NMOS and a
/// PMOS gate are either in line or a whole pitch apart.
const PITCH: i64 = 600;
/// Least distance from a device column to a pin riser.
const RISER_SPACE: i64 = 600;

/// One core device on its own active.
pub struct Island {
    pub device: Device,
    pub kind: Kind,
    pub mos: Mos,
}

impl Island {
    /// Net of each source and drain column, left to right.
    pub fn column_nets(&self) -> Vec<&str> {
        (0..self.mos.columns.len())
            .map(|index| if index % 2 == 0 { self.device.source.as_str() } else { self.device.drain.as_str() })
            .collect()
    }
}

fn kind_of(device: &Device) -> Result<Kind> {
    match device.model.as_str() {
        "sg13_lv_nmos" => Ok(Kind::N),
        "sg13_lv_pmos" => Ok(Kind::P),
        other => bail!("{}: the register core draws sg13_lv_nmos and sg13_lv_pmos, not {other}", device.name),
    }
}

/// The stage of a device is its name up to the first underscore (XCN_N and XCN_P make one
/// inverter). Each stage starts right of every device before it.
fn stage_of(device: &Device) -> &str {
    device.name.split('_').next().unwrap_or(&device.name)
}

fn clear_of(column: i64, fingers: usize, reserved: &[i64]) -> Option<i64> {
    let last = column + fingers as i64 * PITCH;
    reserved
        .iter()
        .filter(|x| **x > column - RISER_SPACE && **x < last + RISER_SPACE)
        .max()
        .map(|x| ((x + RISER_SPACE + PITCH - 1) / PITCH) * PITCH)
}

/// Places the core devices left to right in schematic order, NMOS on the NMOS row and PMOS on
/// the PMOS row, each on its own active and clear of the pin risers. A device whose gate would
/// fall in line with a gate of another net on the other row moves one pitch right.
pub fn place(cell: &mut Cell, frame: &Frame, devices: &[Device], reserved: &[i64], start: i64) -> Result<Vec<Island>> {
    let tech = &frame.tech;
    let end = tech.cont_in_active + tech.cont / 2;
    ensure!(2 * end + tech.active_space <= PITCH, "the core's column pitch leaves no active space");
    let first = ((start + PITCH - 1) / PITCH) * PITCH;
    let (mut n_next, mut p_next) = (first, first);
    let mut stage = String::new();
    let mut islands: Vec<Island> = Vec::new();
    for device in devices {
        let kind = kind_of(device)?;
        if stage_of(device) != stage {
            stage = stage_of(device).to_string();
            n_next = n_next.max(p_next);
            p_next = n_next;
        }
        let mut column = if kind == Kind::N { n_next } else { p_next };
        loop {
            if let Some(next) = clear_of(column, device.fingers, reserved) {
                column = next;
                continue;
            }
            let gates: Vec<i64> = (0..device.fingers).map(|index| column + PITCH / 2 + index as i64 * PITCH).collect();
            let crossed = islands.iter().filter(|island| island.kind != kind).any(|island| {
                    !island.device.gate.eq_ignore_ascii_case(&device.gate) && island.mos.gates.iter().any(|x| gates.contains(x))
                });
            if crossed {
                column += PITCH;
                continue;
            }
            break;
        }

        let edge = if kind == Kind::N { N_EDGE } else { P_EDGE };
        let mos = mos(cell, tech, device, kind, column - end, edge)?;
        ensure!(
            mos.active.y0 >= frame::NMOS_LOWEST && mos.active.y1 <= frame::PMOS_HIGHEST,
            "{}: {} is too wide for the core's rows",
            cell.name,
            device.name
        );
        let next = column + (device.fingers as i64 + 1) * PITCH;
        match kind {
            Kind::N => n_next = next,
            Kind::P => p_next = next,
        }
        islands.push(Island { device: device.clone(), kind, mos });
    }
    Ok(islands)
}
