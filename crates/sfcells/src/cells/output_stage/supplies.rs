use sfgeom::geom::{Cell, Layer, Rect};

use super::Placed;
use crate::devices::strips_to_rail;
use crate::frame::{self, Frame};

/// Rail columns run on Metal1 to their tap strips: the pull-down down to the ptap strip, XMPP
/// and XMPPA up to the ntap strip. XMPU's drains rise past the PMOS row to the ntap strip,
/// widened where its own Y strips have ended.
pub(super) fn draw(cell: &mut Cell, frame: &Frame, placed: &Placed) {
    let tech = &frame.tech;
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    strips_to_rail(cell, tech, &placed.pull_down.mos, &placed.pull_down.rail, ptap_rail);
    strips_to_rail(cell, tech, &placed.parallel.mos, &placed.parallel.rail, ntap_rail);
    if let Some(row) = &placed.parallel_on_a {
        strips_to_rail(cell, tech, &row.mos, &row.rail, ntap_rail);
    }
    if let Some(pull_up) = &placed.pull_up {
        let start = pull_up.mos.active.y1 + tech.m1_wide_space;
        let half = tech.finger_pitch / 2;
        for index in &pull_up.rail {
            let x = pull_up.mos.columns[*index];
            strips_to_rail(cell, tech, &pull_up.mos, &[*index], ntap_rail);
            cell.draw(Layer::Metal1, Rect::new(x - half, start, x + half, ntap_rail));
        }
    }
}
