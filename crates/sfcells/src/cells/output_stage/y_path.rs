use sfgeom::geom::{Cell, Layer, Rect};

use super::{two_via_length, Placed, Row};
use crate::devices::{cut_positions, via1, Kind};
use crate::frame::{self, Frame};
use crate::tech::Tech;

/// Y strips of each row join a Metal2 strap over the row, the straps join the Metal2 of the Y
/// column, and the column's Metal1 takes Y across the VDD band to the pin. A series stack in two
/// fingers keeps a strap of its own, so that the link of its middle columns can pass under it.
pub(super) fn draw(cell: &mut Cell, frame: &Frame, placed: &Placed) {
    let tech = &frame.tech;
    let (left, right) = placed.column;

    let mut groups: Vec<Vec<&Row>> = vec![vec![&placed.pull_down]];
    if placed.pull_down.stack.is_empty() {
        groups[0].extend(placed.pull_up.as_ref());
    } else if let Some(pull_up) = &placed.pull_up {
        groups.push(vec![pull_up]);
    }
    let mut pmos: Vec<&Row> = vec![&placed.parallel];
    pmos.extend(placed.parallel_on_a.as_ref());
    groups.push(pmos);
    let mut bottom = i64::MAX;
    for devices in groups {
        let (mut low, mut high) = (i64::MAX, i64::MIN);
        let mut start = left;
        let mut end = right;
        for device in &devices {
            let (cut_low, cut_high) = y_cuts(cell, tech, device);
            low = low.min(cut_low);
            high = high.max(cut_high);
            for index in &device.out {
                start = start.min(device.mos.strips[*index].x0);
                end = end.max(device.mos.strips[*index].x1);
            }
        }
        let strap = Rect::new(start, low - tech.via1_end, end, high + tech.via1_end);
        cell.draw(Layer::Metal2, strap);
        bottom = bottom.min(strap.y0);
    }

    // column: Metal1 to the pin row, Metal2 up to one wide space under the band
    let pin_metal = frame::core_pin_y() + tech.via1 / 2 + tech.via1_end;
    let metal2_top = frame::VDD_BAND.0 - tech.mn_wide_space;
    cell.draw(Layer::Metal1, Rect::new(left, bottom, right, pin_metal));
    cell.draw(Layer::Metal2, Rect::new(left, bottom, right, metal2_top));
    let pitch = tech.via1 + tech.via1_space;
    let margin = tech.via1_end;
    for y in cut_positions(bottom + margin, metal2_top - margin, tech.via1, pitch) {
        for x in cut_positions(left + margin, right - margin, tech.via1, pitch) {
            via1(cell, tech, x, y);
        }
    }
}

/// A column of Via1 cuts along each Y strip of a row, the strip grown away from the gate
/// where it is too short for two. Returns the lowest and highest cut edge.
fn y_cuts(cell: &mut Cell, tech: &Tech, row: &Row) -> (i64, i64) {
    let mos = &row.mos;
    let pitch = tech.via1 + tech.via1_line_space;
    let least = two_via_length(tech);
    let (mut low, mut high) = (i64::MAX, i64::MIN);
    for index in &row.out {
        let mut strip = mos.strips[*index];
        if strip.height() < least {
            match mos.kind {
                Kind::N => strip.y0 = strip.y1 - least,
                Kind::P => strip.y1 = strip.y0 + least,
            }
            cell.draw(Layer::Metal1, strip);
        }
        let inner = strip.grow_xy(-tech.via1_end, -tech.via1_end);
        for y in cut_positions(inner.y0, inner.y1, tech.via1, pitch) {
            for x in cut_positions(inner.x0, inner.x1, tech.via1, pitch) {
                via1(cell, tech, x, y);
            }
            low = low.min(y - tech.via1 / 2);
            high = high.max(y + tech.via1 / 2);
        }
    }
    (low, high)
}
