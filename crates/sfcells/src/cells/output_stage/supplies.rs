use anyhow::{ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use super::{two_via_length, Placed, Row};
use crate::devices::{cut_positions, strips_to_rail, via1};
use crate::frame::{self, Frame};

/// Rail columns run on Metal1 to their tap strips: the pull-down down to the ptap strip, XMPP
/// and XMPPA up to the ntap strip. XMPU's drains rise past the PMOS row to the ntap strip,
/// widened where its own Y strips have ended.
pub(super) fn draw(cell: &mut Cell, frame: &Frame, placed: &Placed) -> Result<()> {
    let tech = &frame.tech;
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    strips_to_rail(cell, tech, &placed.pull_down.mos, &placed.pull_down.rail, ptap_rail);
    if !placed.pull_down.stack.is_empty() {
        stack_link(cell, frame, &placed.pull_down)?;
    }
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
    Ok(())
}

/// Joins the two stack columns of a pull-down in two fingers (Y, YN, VSS, YN, Y) under the
/// row. Each column runs down on Metal1 to two Via1 cuts on a Metal2 link, which passes over
/// the VSS column on its way to the ptap strip and keeps a wide space to the Y strap.
fn stack_link(cell: &mut Cell, frame: &Frame, row: &Row) -> Result<()> {
    let tech = &frame.tech;
    let mos = &row.mos;
    let strap_low = row.out.iter().map(|index| mos.strips[*index].y0).min().unwrap_or(mos.active.y0);
    let top = strap_low.min(mos.active.y1 - two_via_length(tech)) - tech.mn_wide_space;
    let height = 2 * tech.via1 + tech.via1_space + 2 * tech.via1_end;
    let link_y0 = tech.snap(top - height);
    ensure!(
        link_y0 >= frame::VSS_BAND.1 + tech.mn_wide_space,
        "{}: no room under the series stack for the link of its two middle columns",
        cell.name
    );
    let xs: Vec<i64> = row.stack.iter().map(|index| mos.columns[*index]).collect();
    let (left, right) = (xs.iter().min().copied().unwrap_or(0), xs.iter().max().copied().unwrap_or(0));
    let half = tech.strip / 2;
    let link = Rect::new(left - half, link_y0, right + half, link_y0 + height);
    cell.draw(Layer::Metal2, link);
    for (index, x) in row.stack.iter().zip(&xs) {
        let strip = mos.strips[*index];
        cell.draw(Layer::Metal1, Rect::new(x - half, link.y0, x + half, strip.y1));
        for y in cut_positions(link.y0 + tech.via1_end, link.y1 - tech.via1_end, tech.via1, tech.via1 + tech.via1_space) {
            via1(cell, tech, *x, y);
        }
    }
    Ok(())
}
