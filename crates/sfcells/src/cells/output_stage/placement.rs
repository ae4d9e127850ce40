use anyhow::{ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use super::{in_row, row, Join, OutputStage, Placed, Row, LANDING, LINK_CLEARANCE, RISER_CLEARANCE};
use crate::devices::{contact, cut_positions, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::Device;
use crate::tech::Tech;

/// Gap between two PMOS of the output whose fingers end on different gate bars.
const SPLIT_GAP: i64 = 1000;
/// Gap from the output devices to the Y column, and from the column to the G landing.
const Y_CLEARANCE: i64 = 500;
/// Via1 cuts in the one row that joins the Y column to its pin.
const PIN_CUTS: i64 = 8;

pub(super) fn place(cell: &mut Cell, frame: &Frame, stage: &OutputStage, origin: i64, y_slot: Option<i64>) -> Result<Placed> {
    let tech = &frame.tech;

    // the PMOS strap starts at the first strip and keeps a wide space to the H landing,
    // whose Metal1 keeps M1_b to the A riser
    let landing_left = origin + tech.strip / 2 + tech.m1_space + tech.via1;
    let strap_left = landing_left + LANDING / 2 + tech.mn_wide_space;
    let first_strip = tech.cont_in_active + tech.cont / 2 - tech.via1 - tech.via1_line_space - tech.strip / 2;
    let x0 = tech.ceil((strap_left - first_strip).max(origin + RISER_CLEARANCE));
    let pull_down = output_row(cell, frame, &stage.pull_down, pull_down_join(&stage.pull_down), Kind::N, x0)?;
    let parallel = output_row(cell, frame, &stage.parallel, Join::Parallel { out_even: true }, Kind::P, x0)?;
    let parallel_on_a = match &stage.parallel_on_a {
        Some(device) => Some(output_device(cell, frame, device, Kind::P, parallel.mos.right() + SPLIT_GAP)?),
        None => None,
    };

    // Y column on a core-side slot, G landing and pull-up right of it
    let right = [Some(&pull_down), Some(&parallel), parallel_on_a.as_ref()]
        .into_iter()
        .flatten()
        .map(|row| row.mos.right())
        .max()
        .unwrap_or(x0);
    let width = y_column_width(tech);
    let nearest = frame.slot_at_or_right_of(right + Y_CLEARANCE + width / 2);
    let centre = match y_slot {
        Some(slot) => {
            ensure!(slot >= nearest, "{}: the output devices reach past the Y column's slot at x = {slot} nm", cell.name);
            slot
        }
        None => nearest,
    };
    let column = (centre - width / 2, centre + width / 2);
    let g_landing = tech.snap(column.1 + Y_CLEARANCE + LANDING / 2);
    let pull_up = match &stage.pull_up {
        Some(device) => Some(output_device(cell, frame, device, Kind::N, g_landing + LANDING / 2 + LINK_CLEARANCE)?),
        None => None,
    };
    Ok(Placed {
        pull_down,
        parallel,
        parallel_on_a,
        pull_up,
        column,
        g_landing,
        origin,
    })
}

/// Wide enough for PIN_CUTS Via1 cuts in one row under the pin.
fn y_column_width(tech: &Tech) -> i64 {
    tech.ceil(PIN_CUTS * tech.via1 + (PIN_CUTS - 1) * tech.via1_line_space + 2 * tech.via1_end)
}

/// Output devices drawn in one or two fingers, or in the fewest that their row allows where that
/// is more, each column holding at least two contacts, and each end column on Y widened.
fn output_row(cell: &mut Cell, frame: &Frame, devices: &[Device], join: Join, kind: Kind, x0: i64) -> Result<Row> {
    let tech = &frame.tech;
    let (edge, height) = match kind {
        Kind::N => (frame::NMOS_GATE_EDGE, frame::NMOS_GATE_EDGE - frame::NMOS_LOWEST),
        Kind::P => (frame::PMOS_GATE_EDGE, frame::PMOS_HIGHEST - frame::PMOS_GATE_EDGE),
    };
    let least = 2 * tech.cont + tech.cont_space + 2 * tech.cont_in_active;
    for device in devices {
        let fewest = ((device.width + height - 1) / height).max(1);
        let most = fewest.max(2);
        ensure!(
            (fewest..=most).contains(&(device.fingers as i64)),
            "{}: {} must have {} to {} fingers in a {} nm row, not {}",
            cell.name,
            device.name,
            fewest,
            most,
            height,
            device.fingers
        );
        ensure!(
            device.finger_width() >= least,
            "{}: {} fingers of {} nm hold fewer than two contacts",
            cell.name,
            device.name,
            device.finger_width()
        );
    }
    let mut row = row(cell, tech, devices, join, kind, x0, edge)?;
    let last = row.mos.columns.len() - 1;
    for end in [0, last] {
        if row.out.contains(&end) {
            widen_end(cell, tech, &mut row.mos, end);
        }
    }
    in_row(cell, &row.mos)?;
    Ok(row)
}

/// One device on its own active, as an output device.
fn output_device(cell: &mut Cell, frame: &Frame, device: &Device, kind: Kind, x0: i64) -> Result<Row> {
    output_row(cell, frame, std::slice::from_ref(device), Join::Parallel { out_even: true }, kind, x0)
}

fn pull_down_join(devices: &[Device]) -> Join {
    if devices.len() > 1 {
        Join::Series
    } else {
        Join::Parallel { out_even: true }
    }
}

/// Gives an end column of Y a second column of contacts outside the first, on active drawn
/// further out, and a strip wide enough for two columns of Via1. Contacts and Via1 cuts are
/// most of the Y path's resistance.
fn widen_end(cell: &mut Cell, tech: &Tech, mos: &mut Mos, index: usize) {
    let outward = if index == 0 { -1 } else { 1 };
    let x = mos.columns[index];
    let contact_x = x + outward * (tech.cont + tech.cont_space);
    let via_x = x + outward * (tech.via1 + tech.via1_line_space);
    let strip = mos.strips[index];
    let (low, high) = (mos.active.y0 + tech.cont_in_active, mos.active.y1 - tech.cont_in_active);
    for y in cut_positions(low, high, tech.cont, tech.cont + tech.cont_space) {
        contact(cell, tech, contact_x, y);
    }
    let edge = contact_x + outward * (tech.cont / 2 + tech.cont_in_active);
    let reach = via_x + outward * tech.strip / 2;
    let old = mos.active;
    let wide = if outward < 0 {
        mos.active.x0 = edge;
        Rect::new(reach, strip.y0, strip.x1, strip.y1)
    } else {
        mos.active.x1 = edge;
        Rect::new(strip.x0, strip.y0, reach, strip.y1)
    };
    cell.shapes.retain(|shape| !(shape.layer == Layer::Activ && shape.rect == old));
    cell.draw(Layer::Activ, mos.active);
    cell.draw(Layer::Metal1, wide);
    mos.strips[index] = wide;
}
