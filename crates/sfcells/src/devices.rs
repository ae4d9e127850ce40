use anyhow::{ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use crate::schematic::Device;
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

/// A drawn MOS with vertical poly fingers. The gate side of the active faces the
/// middle of the cell (up for N, down for P), and the rail side faces the tap strip.
#[derive(Clone, Debug)]
pub struct Mos {
    pub kind: Kind,
    pub active: Rect,
    /// Source and drain columns, left to right; even columns are sources.
    pub columns: Vec<i64>,
    pub gates: Vec<i64>,
    pub strips: Vec<Rect>,
    pub length: i64,
}

impl Mos {
    pub fn gate_edge(&self) -> i64 {
        match self.kind {
            Kind::N => self.active.y1,
            Kind::P => self.active.y0,
        }
    }

    pub fn sources(&self) -> impl Iterator<Item = (usize, i64)> + '_ {
        self.columns.iter().copied().enumerate().filter(|(index, _)| index % 2 == 0)
    }

    pub fn drains(&self) -> impl Iterator<Item = (usize, i64)> + '_ {
        self.columns.iter().copied().enumerate().filter(|(index, _)| index % 2 == 1)
    }

    pub fn right(&self) -> i64 {
        self.active.x1
    }
}

pub fn contact(cell: &mut Cell, tech: &Tech, x: i64, y: i64) {
    cell.draw(Layer::Cont, Rect::centered(x, y, tech.cont, tech.cont));
}

pub fn via1(cell: &mut Cell, tech: &Tech, x: i64, y: i64) {
    cell.draw(Layer::Via1, Rect::centered(x, y, tech.via1, tech.via1));
}

pub fn via2(cell: &mut Cell, tech: &Tech, x: i64, y: i64) {
    cell.draw(Layer::Via2, Rect::centered(x, y, tech.via2, tech.via2));
}

/// Positions of as many cuts as fit between lo and hi at the given pitch, centred to within
/// 5 nm so that a cut on the 5 nm grid stays on it.
pub fn cut_positions(lo: i64, hi: i64, cut: i64, pitch: i64) -> Vec<i64> {
    if hi - lo < cut {
        return Vec::new();
    }
    let count = (hi - lo - cut) / pitch + 1;
    let used = (count - 1) * pitch + cut;
    let start = lo + (hi - lo - used) / 10 * 5 + cut / 2;
    (0..count).map(|index| start + index * pitch).collect()
}

/// Draws the active, poly fingers, source and drain contacts and their Metal1 strips.
pub fn mos(cell: &mut Cell, tech: &Tech, device: &Device, kind: Kind, x0: i64, gate_edge: i64) -> Result<Mos> {
    draw_mos(cell, tech, device, kind, x0, gate_edge, false)
}

/// A MOS whose first column is the last column of the device drawn just left of it, on the same
/// active. That column keeps the contacts and strip of the device before, which may be narrower,
/// so that contact rows of two widths never meet in one column.
pub fn mos_after(cell: &mut Cell, tech: &Tech, device: &Device, kind: Kind, x0: i64, gate_edge: i64) -> Result<Mos> {
    draw_mos(cell, tech, device, kind, x0, gate_edge, true)
}

fn draw_mos(cell: &mut Cell, tech: &Tech, device: &Device, kind: Kind, x0: i64, gate_edge: i64, shared: bool) -> Result<Mos> {
    let fingers = device.fingers;
    let finger_width = device.finger_width();
    ensure!(
        finger_width >= tech.cont + 2 * tech.cont_in_active,
        "{}: finger width {finger_width} nm holds no contact",
        device.name
    );
    ensure!(finger_width % tech.grid == 0, "{}: finger width {finger_width} nm is off the grid", device.name);

    let end = tech.cont_in_active + tech.cont / 2;
    let columns: Vec<i64> = (0..=fingers).map(|index| x0 + end + index as i64 * tech.finger_pitch).collect();
    let gates: Vec<i64> = columns[..fingers].iter().map(|x| x + tech.finger_pitch / 2).collect();
    let (y0, y1) = match kind {
        Kind::N => (gate_edge - finger_width, gate_edge),
        Kind::P => (gate_edge, gate_edge + finger_width),
    };
    let active = Rect::new(x0, y0, columns[fingers] + end, y1);
    cell.draw(Layer::Activ, active);

    // POLY FINGERS
    for x in &gates {
        cell.draw(
            Layer::GatPoly,
            Rect::new(x - device.length / 2, y0 - tech.gate_endcap, x + device.length / 2, y1 + tech.gate_endcap),
        );
    }

    // SOURCE AND DRAIN STRIPS
    let rows = cut_positions(y0 + tech.cont_in_active, y1 - tech.cont_in_active, tech.cont, tech.cont + tech.cont_space);
    let mut strips = Vec::new();
    for (index, x) in columns.iter().enumerate() {
        let drawn = !(shared && index == 0);
        if drawn {
            for y in &rows {
                contact(cell, tech, *x, *y);
            }
        }
        let mut strip = Rect::new(
            x - tech.strip / 2,
            y0 + tech.cont_in_active - tech.m1_end,
            x + tech.strip / 2,
            y1 - tech.cont_in_active + tech.m1_end,
        );

        // a strip on a narrow finger grows towards the rail until it holds M1_d
        let least = tech.ceil((tech.m1_area + tech.strip - 1) / tech.strip);
        if strip.height() < least {
            match kind {
                Kind::N => strip.y0 = strip.y1 - least,
                Kind::P => strip.y1 = strip.y0 + least,
            }
        }
        if drawn {
            cell.draw(Layer::Metal1, strip);
        }
        strips.push(strip);
    }

    Ok(Mos {
        kind,
        active,
        columns,
        gates,
        strips,
        length: device.length,
    })
}

/// Runs the chosen strips of a MOS to a rail at y (a tap strip's Metal1).
pub fn strips_to_rail(cell: &mut Cell, tech: &Tech, mos: &Mos, columns: &[usize], rail_y: i64) {
    for index in columns {
        let strip = mos.strips[*index];
        let x = mos.columns[*index];
        cell.draw(Layer::Metal1, Rect::new(x - tech.strip / 2, strip.y0.min(rail_y), x + tech.strip / 2, strip.y1.max(rail_y)));
    }
}

/// A Via1 on each chosen strip at y, joined by a Metal2 track that also reaches out to the x values given.
pub fn strips_to_track(cell: &mut Cell, tech: &Tech, mos: &Mos, columns: &[usize], y: i64, reach: &[i64]) -> Result<Rect> {
    let mut x_min = i64::MAX;
    let mut x_max = i64::MIN;
    for index in columns {
        let strip = mos.strips[*index];
        ensure!(
            strip.y0 <= y - tech.via1 / 2 - tech.via1_end && strip.y1 >= y + tech.via1 / 2 + tech.via1_end,
            "track at y = {y} nm misses a strip of the MOS at x = {}",
            mos.columns[*index]
        );
        let x = mos.columns[*index];
        via1(cell, tech, x, y);
        x_min = x_min.min(x);
        x_max = x_max.max(x);
    }
    for x in reach {
        x_min = x_min.min(*x);
        x_max = x_max.max(*x);
    }
    let half = tech.via1 / 2 + tech.via1_end;
    let track = Rect::new(x_min - half, y - tech.track / 2, x_max + half, y + tech.track / 2);
    cell.draw(Layer::Metal2, track);
    Ok(track)
}

/// A poly bar with contacts and Metal1 at bar_y, joining the gate fingers of every MOS given.
pub fn gate_bar(cell: &mut Cell, tech: &Tech, transistors: &[&Mos], bar_y: i64) -> Result<Rect> {
    let every: Vec<(&Mos, Vec<usize>)> = transistors.iter().map(|mos| (*mos, (0..mos.gates.len()).collect())).collect();
    finger_bar(cell, tech, &every, bar_y)
}

/// A poly bar with contacts and Metal1 at bar_y, joining the chosen fingers of each MOS.
pub fn finger_bar(cell: &mut Cell, tech: &Tech, fingers: &[(&Mos, Vec<usize>)], bar_y: i64) -> Result<Rect> {
    join_fingers(cell, tech, fingers, bar_y, true)
}

/// A contacted poly pad on each chosen finger at bar_y, the pads joined on Metal1 alone, for
/// fingers with fingers of another net between them.
pub fn finger_pads(cell: &mut Cell, tech: &Tech, fingers: &[(&Mos, Vec<usize>)], bar_y: i64) -> Result<Rect> {
    join_fingers(cell, tech, fingers, bar_y, false)
}

fn join_fingers(cell: &mut Cell, tech: &Tech, fingers: &[(&Mos, Vec<usize>)], bar_y: i64, bar: bool) -> Result<Rect> {
    let height = tech.cont + 2 * tech.cont_in_poly;
    let mut xs: Vec<i64> = Vec::new();
    for (mos, chosen) in fingers {
        let edge = mos.gate_edge();
        let clearance = (bar_y - edge).abs() - tech.cont / 2;
        ensure!(
            clearance >= tech.poly_cont_to_active && (bar_y - edge).abs() - height / 2 >= tech.gate_endcap,
            "gate bar at y = {bar_y} nm is too close to an active"
        );
        for index in chosen {
            let x = mos.gates[*index];
            cell.draw(
                Layer::GatPoly,
                Rect::new(x - mos.length / 2, edge.min(bar_y), x + mos.length / 2, edge.max(bar_y)),
            );
            xs.push(x);
        }
    }
    ensure!(!xs.is_empty(), "gate bar at y = {bar_y} nm joins no finger");
    xs.sort();
    xs.dedup();
    let half = tech.cont / 2 + tech.cont_in_poly;
    if bar {
        cell.draw(Layer::GatPoly, Rect::new(xs[0] - half, bar_y - height / 2, xs[xs.len() - 1] + half, bar_y + height / 2));
    }
    for x in &xs {
        if !bar {
            cell.draw(Layer::GatPoly, Rect::new(x - half, bar_y - height / 2, x + half, bar_y + height / 2));
        }
        contact(cell, tech, *x, bar_y);
    }
    let metal = Rect::new(
        xs[0] - tech.cont / 2 - tech.m1_end,
        bar_y - tech.cont / 2 - tech.m1_end,
        xs[xs.len() - 1] + tech.cont / 2 + tech.m1_end,
        bar_y + tech.cont / 2 + tech.m1_end,
    );
    cell.draw(Layer::Metal1, metal);
    Ok(metal)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_are_centred() {
        assert_eq!(cut_positions(0, 160, 160, 360), vec![80]);
        assert_eq!(cut_positions(0, 520, 160, 360), vec![80, 440]);
        assert_eq!(cut_positions(0, 600, 160, 360), vec![120, 480]);
        assert!(cut_positions(0, 100, 160, 360).is_empty());
    }
}
