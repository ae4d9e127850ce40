use anyhow::{anyhow, bail, ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use super::{finger_count, in_row, row, Join, OutputStage, Placed, Row, Topology, LANDING, LINK_CLEARANCE, RISER_CLEARANCE};
use crate::devices::{contact, finger_bar, finger_pads, gate_bar, mos, strips_to_rail, strips_to_track, via1, via2, Kind, Mos};
use crate::frame::{self, Frame};
use crate::tech::Tech;

/// What the gate wiring leaves for the cell to join.
pub(super) struct Gates {
    pub b_riser: Option<i64>,
    pub g_landing: Option<(i64, i64)>,
}

/// Height of the stage input's Metal1 trunk and of the G wire on Metal3.
pub(super) fn trunk_y() -> i64 {
    (frame::NMOS_GATE_EDGE + frame::PMOS_GATE_EDGE) / 2
}

pub(super) fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage, placed: &Placed) -> Result<Gates> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let axis = placed.origin;
    let input = stage.input();
    let bar_height = tech.cont + 2 * tech.cont_in_poly;
    let bar_y = trunk_y();
    let low_bar_y = tech.snap(frame::NMOS_GATE_EDGE + tech.gate_endcap + bar_height / 2 + tech.grid);
    let high_bar_y = tech.snap(frame::PMOS_GATE_EDGE - tech.gate_endcap - bar_height / 2 - tech.grid);
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    let topology = stage.topology;
    let two_inputs = stage.inputs.len() == 2;

    // GATE BARS OF THE OUTPUT DEVICES
    let outputs: Vec<&Row> = [Some(&placed.pull_down), Some(&placed.parallel), placed.parallel_on_a.as_ref()]
        .into_iter()
        .flatten()
        .collect();
    let height_of = |net: &str| match net.to_ascii_uppercase().as_str() {
        "H" => high_bar_y,
        "B" => low_bar_y,
        _ => bar_y,
    };
    apart(cell, &outputs, &height_of)?;
    let a_bar = bar_on(cell, tech, &outputs, input, &height_of)?;
    let h_bar = bar_on(cell, tech, &outputs, "H", &height_of)?;
    let b_bar = if two_inputs { bar_on(cell, tech, &outputs, "B", &height_of)? } else { None };

    // PRE-DRIVER LEFT OF THE AXIS, G ON A METAL2 LINK
    let mut next_right = axis - RISER_CLEARANCE;
    let mut trunk = (axis, axis);
    if let Some(bar) = a_bar {
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
    }
    let mut g_link = None;
    let mut pre_b = None;
    if !stage.pre_n.is_empty() && !stage.pre_p.is_empty() {
        let fingers = finger_count(&stage.pre_n).max(finger_count(&stage.pre_p));
        let x = tech.snap(next_right - width_of(frame, fingers));
        let n_join = if stage.pre_n.len() > 1 { Join::Series } else { Join::Parallel { out_even: false } };
        let pre_n = row(cell, tech, &stage.pre_n, n_join, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        ensure!(pre_n.stack.is_empty(), "{}: the pre-driver's series NMOS is drawn in one finger a device", cell.name);
        let pre_p = row(cell, tech, &stage.pre_p, Join::Parallel { out_even: false }, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &pre_n.mos)?;
        in_row(cell, &pre_p.mos)?;
        let link = x - LINK_CLEARANCE - half;
        let bar = bar_on(cell, tech, &[&pre_n, &pre_p], input, &height_of)?
            .ok_or_else(|| anyhow!("{}: no pre-driver finger sits on A", cell.name))?;
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
        if two_inputs {
            bar_on(cell, tech, &[&pre_n, &pre_p], "B", &height_of)?;
            pre_b = Some(first_finger_on(cell, &pre_n, "B")?);
        }
        strips_to_rail(cell, tech, &pre_n.mos, &pre_n.rail, ptap_rail);
        strips_to_rail(cell, tech, &pre_p.mos, &pre_p.rail, ntap_rail);
        let g_low = strips_to_track(cell, tech, &pre_n.mos, &pre_n.out, middle(&pre_n.mos), &[link])?;
        let g_high = strips_to_track(cell, tech, &pre_p.mos, &pre_p.out, middle(&pre_p.mos), &[link])?;
        cell.draw(Layer::Metal2, Rect::new(link - half, g_low.y0, link + half, g_high.y1));
        g_link = Some(link);
        next_right = link - half - 2 * LINK_CLEARANCE;
    } else if topology.has_pre_driver() {
        bail!("{}: the pre-driver is not drawn", cell.name);
    }
    let trunk_half = tech.cont / 2 + tech.m1_end;
    cell.draw(Layer::Metal1, Rect::new(trunk.0, bar_y - trunk_half, trunk.1, bar_y + trunk_half));

    // H INVERTER FROM G, H OVER METAL3 TO A LANDING LEFT OF THE PMOS STRAP
    if let (Some(n), Some(p), Some(g_link), Some(h_bar)) = (&stage.h_n, &stage.h_p, g_link, h_bar) {
        let link = next_right + LINK_CLEARANCE - half;
        let x = tech.snap(link - half - LINK_CLEARANCE - width_of(frame, n.fingers.max(p.fingers)));
        let h_n = mos(cell, tech, n, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        let h_p = mos(cell, tech, p, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &h_n)?;
        in_row(cell, &h_p)?;
        let bar = gate_bar(cell, tech, &[&h_n, &h_p], bar_y)?;
        ensure!(bar.x1 < trunk.0 - tech.m1_space, "H inverter gate runs into the A trunk");
        cell.draw(Layer::Metal1, Rect::new(bar.x1 - tech.cont, bar.y0, g_link + tech.via1, bar.y1));
        via1(cell, tech, g_link, bar_y);
        let sources: Vec<usize> = h_n.sources().map(|(index, _)| index).collect();
        let drains: Vec<usize> = h_n.drains().map(|(index, _)| index).collect();
        strips_to_rail(cell, tech, &h_n, &sources, ptap_rail);
        strips_to_rail(cell, tech, &h_p, &h_p.sources().map(|(index, _)| index).collect::<Vec<_>>(), ntap_rail);
        strips_to_track(cell, tech, &h_n, &drains, middle(&h_n), &[link])?;
        strips_to_track(cell, tech, &h_p, &h_p.drains().map(|(index, _)| index).collect::<Vec<_>>(), middle(&h_p), &[link])?;
        via2(cell, tech, link, middle(&h_n));
        via2(cell, tech, link, middle(&h_p));
        cell.draw(Layer::Metal3, Rect::new(link - half, middle(&h_n) - half, link + half, middle(&h_p) + half));

        // the landing keeps a wide Metal2 space to the PMOS strap
        let strap = placed.parallel.mos.strips[0].x0;
        let landing = tech.snap((h_bar.x0 - LANDING / 2 - tech.mn_space).min(strap - tech.mn_wide_space - LANDING / 2));
        ensure!(
            landing - tech.via1 - tech.m1_space >= axis + tech.strip / 2,
            "{}: no room for the H landing beside the A riser",
            cell.name
        );
        cell.draw(Layer::Metal1, Rect::new(landing - tech.via1, h_bar.y0, h_bar.x0 + tech.cont, h_bar.y1));
        via_stack(cell, frame, landing, high_bar_y);
        cell.draw(Layer::Metal3, Rect::new(link - half, high_bar_y - half, landing + half, high_bar_y + half));
    } else if topology.has_h() {
        bail!("{}: the H inverter is not drawn", cell.name);
    }

    // PULL-UP GATE ON ITS OWN BAR, JOINED TO G OVER METAL3
    let mut g_landing = None;
    if let Some(pull_up) = &placed.pull_up {
        let pull_up = &pull_up.mos;
        let x = placed.g_landing;
        let pad = tech.cont / 2 + tech.cont_in_poly;
        for gate in &pull_up.gates {
            cell.draw(
                Layer::GatPoly,
                Rect::new(gate - pull_up.length / 2, pull_up.gate_edge(), gate + pull_up.length / 2, low_bar_y),
            );
        }
        let last = pull_up.gates[pull_up.gates.len() - 1];
        cell.draw(Layer::GatPoly, Rect::new(x - pad, low_bar_y - pad, last + pull_up.length / 2, low_bar_y + pad));
        contact(cell, tech, x, low_bar_y);
        cell.draw(Layer::Metal1, Rect::new(x - half, low_bar_y - tech.cont / 2 - tech.m1_end, x + half, bar_y + half));
        via_stack(cell, frame, x, bar_y);
        match g_link {
            Some(g_link) => {
                via2(cell, tech, g_link, bar_y);
                cell.draw(Layer::Metal3, Rect::new(g_link - half, bar_y - half, x + LANDING / 2, bar_y + half));
            }
            None if topology == Topology::Lead => g_landing = Some((x, bar_y)),
            None => bail!("{}: nothing drives the pull-up gate", cell.name),
        }
    }

    // B FROM A RISER RIGHT OF THE STAGE, OVER METAL3 TO BOTH B BARS
    let b_riser = match b_bar {
        Some(_) => Some(b_wire(cell, frame, placed, pre_b, low_bar_y)?),
        None if two_inputs => bail!("{}: no output device sits on B", cell.name),
        None => None,
    };
    Ok(Gates { b_riser, g_landing })
}

/// Drops B from its Metal3 wire to the first B finger of the pull-down and of the pre-driver,
/// and raises it to the core side on a Metal1 riser two slots right of the Y column, so that
/// the NAND2 and its twin put B at the same place.
fn b_wire(cell: &mut Cell, frame: &Frame, placed: &Placed, pre_b: Option<i64>, low_bar_y: i64) -> Result<i64> {
    let tech = &frame.tech;
    let y = b_track_y(frame);
    let half = tech.track / 2;
    let pull_down = &placed.pull_down;
    let out_b = first_finger_on(cell, pull_down, "B")?;
    let drops: Vec<i64> = [pre_b, Some(out_b)].into_iter().flatten().collect();
    for x in &drops {
        let bottom = low_bar_y - tech.cont / 2 - tech.m1_end;
        let top = (y + half).max(bottom + tech.ceil((tech.m1_area + tech.strip - 1) / tech.strip));
        cell.draw(Layer::Metal1, Rect::new(x - tech.strip / 2, bottom, x + tech.strip / 2, top));
        via_stack(cell, frame, *x, y);
    }

    let centre = (placed.column.0 + placed.column.1) / 2;
    let mut clear = placed.column.1 + tech.mn_wide_space + LANDING;
    if let Some(pull_up) = &placed.pull_up {
        clear = clear.max(pull_up.mos.right() + LINK_CLEARANCE + LANDING / 2);
    }
    let riser = frame.slot_at_or_right_of(clear.max(centre + 2 * frame::SLOT_PITCH));
    ensure!(
        riser + LANDING / 2 + frame.metal_keep_out <= frame.width,
        "{}: no room for the B riser right of the stage",
        cell.name
    );
    frame.riser(cell, riser, frame::core_pin_y(), y);
    via_stack(cell, frame, riser, y);
    cell.draw(Layer::Metal3, Rect::new(drops[0] - half, y - half, riser + half, y + half));
    Ok(riser)
}

/// The chosen fingers of each row that sit on net.
fn on_net<'a>(rows: &[&'a Row], net: &str) -> Vec<(&'a Mos, Vec<usize>)> {
    rows.iter()
        .map(|row| (&row.mos, row.fingers_on(net)))
        .filter(|(_, fingers)| !fingers.is_empty())
        .collect()
}

/// x of the first finger of a row on net.
fn first_finger_on(cell: &Cell, row: &Row, net: &str) -> Result<i64> {
    let fingers = row.fingers_on(net);
    let first = fingers.first().ok_or_else(|| anyhow!("{}: no finger of the row at x = {} nm sits on {net}", cell.name, row.mos.active.x0))?;
    Ok(row.mos.gates[*first])
}

/// Whether the poly of a finger, which runs from its active to the bar of its net, reaches y.
fn reaches(row: &Row, index: usize, y: i64, bar_y: &dyn Fn(&str) -> i64) -> bool {
    match row.mos.kind {
        Kind::N => bar_y(&row.nets[index]) >= y,
        Kind::P => bar_y(&row.nets[index]) <= y,
    }
}

/// Refuses an NMOS and a PMOS finger of different nets in line whose gate bars would make their
/// poly meet (an NMOS finger on A rising past a PMOS finger on B coming down).
fn apart(cell: &Cell, rows: &[&Row], bar_y: &dyn Fn(&str) -> i64) -> Result<()> {
    for nmos in rows.iter().filter(|row| row.mos.kind == Kind::N) {
        for pmos in rows.iter().filter(|row| row.mos.kind == Kind::P) {
            for (n, x) in nmos.mos.gates.iter().enumerate() {
                for (p, other) in pmos.mos.gates.iter().enumerate() {
                    let (low, high) = (&nmos.nets[n], &pmos.nets[p]);
                    ensure!(
                        (x - other).abs() >= nmos.mos.length || low.eq_ignore_ascii_case(high) || !reaches(nmos, n, bar_y(high), bar_y),
                        "{}: the {low} finger of the NMOS row and the {high} finger of the PMOS row at x = {x} nm would share poly",
                        cell.name
                    );
                }
            }
        }
    }
    Ok(())
}

/// Joins the fingers of the rows on net at the height that bar_y gives it, on a poly bar where no
/// finger of another net runs through that height between them, and on contacted pads joined in
/// Metal1 where one does (a PMOS finger on B passes the A bar on its way down).
fn bar_on(cell: &mut Cell, tech: &Tech, rows: &[&Row], net: &str, bar_y: &dyn Fn(&str) -> i64) -> Result<Option<Rect>> {
    let fingers = on_net(rows, net);
    if fingers.is_empty() {
        return Ok(None);
    }
    let y = bar_y(net);
    let chosen: Vec<i64> = fingers.iter().flat_map(|(mos, indices)| indices.iter().map(|index| mos.gates[*index])).collect();
    let (low, high) = (chosen.iter().min().copied().unwrap_or(0), chosen.iter().max().copied().unwrap_or(0));
    let crossed = rows.iter().any(|row| {
        (0..row.nets.len()).any(|index| {
            !row.nets[index].eq_ignore_ascii_case(net)
                && reaches(row, index, y, bar_y)
                && (low..=high).contains(&row.mos.gates[index])
        })
    });
    Ok(Some(if crossed { finger_pads(cell, tech, &fingers, y)? } else { finger_bar(cell, tech, &fingers, y)? }))
}

/// Height of the B wire on Metal3, and of the Metal2 landings that drop it to the gates. The
/// landings keep the wide-metal space to the NMOS Y strap below them.
fn b_track_y(frame: &Frame) -> i64 {
    let tech = &frame.tech;
    let strap_top = frame::NMOS_GATE_EDGE - tech.cont_in_active + tech.m1_end;
    tech.ceil(strap_top + tech.mn_wide_space + tech.track / 2)
}

fn middle(mos: &Mos) -> i64 {
    (mos.active.y0 + mos.active.y1) / 2
}

fn width_of(frame: &Frame, fingers: usize) -> i64 {
    let tech = &frame.tech;
    fingers as i64 * tech.finger_pitch + 2 * (tech.cont_in_active + tech.cont / 2)
}

/// Via1, a Metal2 landing and Via2, stacked at (x, y).
fn via_stack(cell: &mut Cell, frame: &Frame, x: i64, y: i64) {
    let tech = &frame.tech;
    let half = tech.track / 2;
    via1(cell, tech, x, y);
    cell.draw(Layer::Metal2, Rect::new(x - LANDING / 2, y - half, x + LANDING / 2, y + half));
    via2(cell, tech, x, y);
}
