use anyhow::{bail, ensure, Result};
use sfgeom::geom::Cell;

use crate::devices::{mos, mos_after, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::Device;

/// Gate edges of the core's devices, further apart than the output stage's, so that the channel
/// between them holds eight rows of gate pads.
pub const N_EDGE: i64 = 8600;
pub const P_EDGE: i64 = 13200;
/// Device columns sit on this grid, the finger pitch, so that an NMOS and a PMOS gate are either
/// in line or a whole pitch apart. Two devices on one active share a column; two actives are a
/// pitch apart.
pub const PITCH: i64 = 600;
/// Least distance from a device column to a pin riser.
pub const RISER_SPACE: i64 = 600;

/// One core device, alone on its active or sharing a column with the device before it.
pub struct Island {
    pub device: Device,
    pub kind: Kind,
    pub mos: Mos,
}

impl Island {
    /// The last source or drain column.
    pub fn right_column(&self) -> i64 {
        self.mos.columns[self.mos.columns.len() - 1]
    }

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

/// The device with source and drain exchanged, which draws the same transistor mirrored.
fn flipped(device: &Device) -> Device {
    let mut other = device.clone();
    std::mem::swap(&mut other.source, &mut other.drain);
    other
}

/// Nets of the first and last column of a device as drawn.
fn ends(device: &Device) -> (&str, &str) {
    let last = if device.fingers % 2 == 1 { &device.drain } else { &device.source };
    (device.source.as_str(), last.as_str())
}

/// Where a row stands: the next column that keeps a gap, the last drawn column with its net, and
/// whether the next device may share it.
struct Row {
    next: i64,
    last: Option<(i64, String)>,
    shareable: bool,
}

/// Places the core devices left to right in schematic order, NMOS on the NMOS row and PMOS on
/// the PMOS row, clear of the pin risers. A device whose source or drain is the net of the last
/// column on its row takes that column, on the same active, turned so that the shared net faces
/// left; otherwise it starts one column further on its own active, turned so that its right end
/// carries a net of the next device on its row. A device whose gate would fall in line with a
/// gate of another net on the other row moves one pitch right. Each stage (the device name up to
/// its first underscore) starts in line on both rows, and only the longer row keeps its last
/// column for the stage's first device.
pub fn place(cell: &mut Cell, frame: &Frame, devices: &[Device], reserved: &[i64], start: i64) -> Result<Vec<Island>> {
    let tech = &frame.tech;
    let end = tech.cont_in_active + tech.cont / 2;
    ensure!(2 * end + tech.active_space <= PITCH, "the core's column pitch leaves no active space");
    ensure!(tech.finger_pitch == PITCH, "the core's column pitch differs from the finger pitch");
    let first = ((start + PITCH - 1) / PITCH) * PITCH;
    let mut rows = [
        Row { next: first, last: None, shareable: false },
        Row { next: first, last: None, shareable: false },
    ];
    let mut stage = String::new();
    let mut islands: Vec<Island> = Vec::new();
    for (number, device) in devices.iter().enumerate() {
        let kind = kind_of(device)?;
        let here = if kind == Kind::N { 0 } else { 1 };
        if stage_of(device) != stage {
            stage = stage_of(device).to_string();
            let aligned = rows[0].next.max(rows[1].next);
            for row in rows.iter_mut() {
                row.shareable = row.next == aligned;
                row.next = aligned;
            }
        }

        // TURN AND COLUMN
        let following = devices[number + 1..].iter().find(|other| kind_of(other).ok() == Some(kind));
        let turns = [device.clone(), flipped(device)];
        let shared = match (&rows[here].last, rows[here].shareable) {
            (Some((column, net)), true) => turns
                .iter()
                .find(|turn| ends(turn).0.eq_ignore_ascii_case(net))
                .map(|turn| (turn.clone(), *column)),
            _ => None,
        };
        let leads = |turn: &Device| {
            following.is_some_and(|next| {
                let right = ends(turn).1;
                right.eq_ignore_ascii_case(&next.source) || right.eq_ignore_ascii_case(&next.drain)
            })
        };
        let own = turns.iter().find(|turn| leads(turn)).unwrap_or(&turns[0]).clone();

        let gates_at = |column: i64| -> Vec<i64> { (0..device.fingers).map(|index| column + PITCH / 2 + index as i64 * PITCH).collect() };
        let crossed = |column: i64| {
            let gates = gates_at(column);
            islands.iter().filter(|island| island.kind != kind).any(|island| {
                !island.device.gate.eq_ignore_ascii_case(&device.gate) && island.mos.gates.iter().any(|x| gates.contains(x))
            })
        };
        let placed = match shared {
            Some((turn, column)) if clear_of(column, device.fingers, reserved).is_none() && !crossed(column) => Some((turn, column)),
            _ => None,
        };
        let (drawn, column, joined) = match placed {
            Some((turn, column)) => (turn, column, true),
            None => {
                let mut column = rows[here].next;
                loop {
                    if let Some(next) = clear_of(column, device.fingers, reserved) {
                        column = next;
                        continue;
                    }
                    if crossed(column) {
                        column += PITCH;
                        continue;
                    }
                    break;
                }
                (own, column, false)
            }
        };

        let edge = if kind == Kind::N { N_EDGE } else { P_EDGE };
        let mos = if joined {
            mos_after(cell, tech, &drawn, kind, column - end, edge)?
        } else {
            mos(cell, tech, &drawn, kind, column - end, edge)?
        };
        ensure!(
            mos.active.y0 >= frame::NMOS_LOWEST && mos.active.y1 <= frame::PMOS_HIGHEST,
            "{}: {} is too wide for the core's rows",
            cell.name,
            device.name
        );
        let right = column + device.fingers as i64 * PITCH;
        rows[here] = Row {
            next: right + PITCH,
            last: Some((right, ends(&drawn).1.to_string())),
            shareable: true,
        };
        islands.push(Island { device: drawn, kind, mos });
    }
    Ok(islands)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::schematic::Schematic;
    use sfgeom::Kit;

    fn placed(body: &str) -> Vec<Island> {
        let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
        let frame = Frame::new(&kit).unwrap();
        let schematic = Schematic::parse(&format!(".subckt demo A Y VDD VSS\n{body}.ends\n"), "demo").unwrap();
        let mut cell = Cell::new("demo", frame.width, frame::HEIGHT);
        place(&mut cell, &frame, &schematic.devices, &[], 0).unwrap()
    }

    fn first_column(island: &Island) -> i64 {
        island.mos.columns[0]
    }

    #[test]
    fn two_buffers_share_their_rail_column() {
        let islands = placed(
            "XA_N b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n\
             XA_P b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n\
             XB_N Y b VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n\
             XB_P Y b VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n",
        );
        // the first inverter turns its rail to the right, where the second one starts
        assert_eq!(islands[0].column_nets(), vec!["b", "VSS"]);
        assert_eq!(islands[2].column_nets(), vec!["VSS", "Y"]);
        assert_eq!(first_column(&islands[2]), islands[0].right_column());
        assert_eq!(first_column(&islands[3]), islands[1].right_column());
    }

    #[test]
    fn a_device_of_other_nets_keeps_a_gap() {
        let islands = placed(
            "XA_N b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n\
             XA_NB Y A c VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n",
        );
        assert_eq!(first_column(&islands[1]), islands[0].right_column() + PITCH);
    }

    #[test]
    fn a_shared_column_gives_way_to_a_gate_of_another_net_in_line() {
        // the NMOS chain would put gate B in line with the PMOS gate on A
        let islands = placed(
            "XA_N b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n\
             XA_P b A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n\
             XA_PB d A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1\n\
             XA_NB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n",
        );
        let shared = islands[0].right_column();
        assert!(islands[2].mos.gates.contains(&(shared + PITCH / 2)));
        assert_ne!(first_column(&islands[3]), shared);
        assert!(islands[3].mos.gates.iter().all(|x| !islands[2].mos.gates.contains(x)));
    }

    #[test]
    fn an_even_finger_device_turns_its_drain_outwards_to_share_it() {
        let islands = placed(
            "XA_N b A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n\
             XA_NB Y b b VSS sg13_lv_nmos w=1.48u l=0.13u ng=2\n",
        );
        assert_eq!(islands[0].column_nets(), vec!["VSS", "b"]);
        assert_eq!(islands[1].column_nets(), vec!["b", "Y", "b"]);
        assert_eq!(first_column(&islands[1]), islands[0].right_column());
    }
}
