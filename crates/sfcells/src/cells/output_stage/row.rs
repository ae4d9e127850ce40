use anyhow::{ensure, Result};
use sfgeom::geom::Cell;

use super::LINK_CLEARANCE;
use crate::devices::{mos, Kind, Mos};
use crate::frame;
use crate::schematic::Device;
use crate::tech::Tech;

/// How the devices on one active are joined.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) enum Join {
    /// side by side, the output (Y or G) on the even columns when out_even, else on the odd ones
    Parallel { out_even: bool },
    /// one finger each, the first device at the output on the first column, the last at the rail;
    /// two devices of two fingers each mirrored, the output at both ends and the rail between
    Series,
}

/// Devices drawn on one active, with the columns on the output, on the rail and between the
/// devices of a series stack in two fingers, and the gate net of each finger.
pub(super) struct Row {
    pub(super) mos: Mos,
    pub(super) out: Vec<usize>,
    pub(super) rail: Vec<usize>,
    pub(super) stack: Vec<usize>,
    pub(super) nets: Vec<String>,
}

impl Row {
    pub(super) fn fingers_on(&self, net: &str) -> Vec<usize> {
        (0..self.nets.len()).filter(|index| self.nets[*index].eq_ignore_ascii_case(net)).collect()
    }
}

/// Least Metal1 strip length that holds two Via1 cuts in a column.
pub(super) fn two_via_length(tech: &Tech) -> i64 {
    2 * tech.via1 + tech.via1_line_space + 2 * tech.via1_end
}

pub(super) fn finger_count(devices: &[Device]) -> usize {
    devices.iter().map(|device| device.fingers).sum()
}

pub(super) fn in_row(cell: &Cell, mos: &Mos) -> Result<()> {
    ensure!(
        mos.active.y0 >= frame::NMOS_LOWEST && mos.active.y1 <= frame::PMOS_HIGHEST,
        "{}: a device is too wide for its row ({:?})",
        cell.name,
        mos.active
    );
    ensure!(mos.active.x0 >= LINK_CLEARANCE, "{}: devices run past the left side", cell.name);
    Ok(())
}

/// Draws the devices on one active, fingers in the order given, so that the gates of the
/// first device come first from the left. A series stack of two devices in two fingers each is
/// mirrored (A B B A), so that it has its output at both ends and the rail in the middle.
pub(super) fn row(cell: &mut Cell, tech: &Tech, devices: &[Device], join: Join, kind: Kind, x0: i64, edge: i64) -> Result<Row> {
    let first = &devices[0];
    let mirrored = join == Join::Series && devices.len() == 2 && devices.iter().all(|device| device.fingers == 2);
    for device in devices {
        ensure!(
            device.finger_width() == first.finger_width(),
            "{}: {} and {} share an active, so their fingers must be equally wide",
            cell.name,
            first.name,
            device.name
        );
        ensure!(
            join != Join::Series || device.fingers == 1 || mirrored,
            "{}: {} sits in a series stack, which is drawn with one finger a device or two devices of two",
            cell.name,
            device.name
        );
    }
    let fingers = finger_count(devices);
    let merged = Device {
        name: devices.iter().map(|device| device.name.as_str()).collect::<Vec<_>>().join("+"),
        width: first.finger_width() * fingers as i64,
        fingers,
        ..first.clone()
    };
    let mos = mos(cell, tech, &merged, kind, x0, edge)?;
    let nets = if mirrored {
        [0, 1, 1, 0].iter().map(|index: &usize| devices[*index].gate.clone()).collect()
    } else {
        devices.iter().flat_map(|device| std::iter::repeat_n(device.gate.clone(), device.fingers)).collect()
    };
    let columns = 0..=fingers;
    let (out, rail, stack) = match join {
        Join::Parallel { out_even } => {
            let (out, rail) = columns.partition(|index| (index % 2 == 0) == out_even);
            (out, rail, Vec::new())
        }
        Join::Series if mirrored => (vec![0, fingers], vec![fingers / 2], vec![1, fingers - 1]),
        Join::Series => (vec![0], vec![fingers], Vec::new()),
    };
    Ok(Row { mos, out, rail, stack, nets })
}
