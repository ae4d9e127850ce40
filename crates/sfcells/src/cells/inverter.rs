use anyhow::{ensure, Result};
use sfgeom::geom::{Cell, Direction, Layer, Rect};

use crate::devices::{gate_bar, mos, strips_to_rail, strips_to_track, via1, via2, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::Schematic;

/// Clearance from a device to the vertical links and risers beside it.
const LINK_CLEARANCE: i64 = 500;
/// Gap between the A riser and the devices on either side of it.
const RISER_CLEARANCE: i64 = 1000;

fn sources(mos: &Mos) -> Vec<usize> {
    mos.sources().map(|(index, _)| index).collect()
}

fn drains(mos: &Mos) -> Vec<usize> {
    mos.drains().map(|(index, _)| index).collect()
}

fn middle(mos: &Mos) -> i64 {
    (mos.active.y0 + mos.active.y1) / 2
}

fn check_row(schematic: &Schematic, mos: &Mos) -> Result<()> {
    ensure!(
        mos.active.y0 >= frame::NMOS_LOWEST && mos.active.y1 <= frame::PMOS_HIGHEST,
        "{}: a device is too wide for its row ({:?})",
        schematic.name,
        mos.active
    );
    Ok(())
}

/// The pre-driver and the NMOS pull-up of an NCMOS output.
struct PullUp {
    pre_n: Mos,
    pre_p: Mos,
    pull_up: Mos,
    /// x of the Metal2 link between the pre-driver drains (net G)
    g_link: i64,
}

fn width_of(frame: &Frame, fingers: usize) -> i64 {
    let tech = &frame.tech;
    fingers as i64 * tech.finger_pitch + 2 * (tech.cont_in_active + tech.cont / 2)
}

/// The pre-driver sits just left of the A riser and the pull-up left of it, so that
/// the A trunk and the G net stay a few micrometres long.
fn place_pull_up(cell: &mut Cell, frame: &Frame, schematic: &Schematic) -> Result<PullUp> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let pre_n_device = schematic.device("XNPRE")?;
    let pre_p_device = schematic.device("XMPRE")?;
    let pull_up_device = schematic.device("XMPU")?;

    let pre_width = width_of(frame, pre_n_device.fingers.max(pre_p_device.fingers));
    let pre_x = tech.snap(frame.axis() - RISER_CLEARANCE - pre_width);
    let g_link = pre_x - LINK_CLEARANCE - half;
    let pull_up_x = tech.snap(g_link - half - 2 * LINK_CLEARANCE - width_of(frame, pull_up_device.fingers));

    let pre_n = mos(cell, tech, pre_n_device, Kind::N, pre_x, frame::NMOS_GATE_EDGE)?;
    let pre_p = mos(cell, tech, pre_p_device, Kind::P, pre_x, frame::PMOS_GATE_EDGE)?;
    let pull_up = mos(cell, tech, pull_up_device, Kind::N, pull_up_x, frame::NMOS_GATE_EDGE)?;
    for device in [&pre_n, &pre_p, &pull_up] {
        check_row(schematic, device)?;
    }
    ensure!(pull_up.active.x0 >= LINK_CLEARANCE, "pull-up runs past the cell side");
    Ok(PullUp {
        pre_n,
        pre_p,
        pull_up,
        g_link,
    })
}

/// sf_inv_4 (NCMOS output) when the schematic has a pull-up, else its CMOS twin.
pub fn inverter(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let mut cell = Cell::new(&schematic.name, frame.width, frame::HEIGHT);
    let axis = frame.axis();
    let ncmos = schematic.devices.iter().any(|device| device.name.eq_ignore_ascii_case("XMPU"));
    let bar_y = (frame::NMOS_GATE_EDGE + frame::PMOS_GATE_EDGE) / 2;
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    let inset = tech.cont_in_active - tech.m1_end + half;

    // DEVICES
    let output_x = axis + RISER_CLEARANCE;
    let pull_down = mos(&mut cell, tech, schematic.device("XMPD")?, Kind::N, output_x, frame::NMOS_GATE_EDGE)?;
    let parallel = mos(&mut cell, tech, schematic.device("XMPP")?, Kind::P, output_x, frame::PMOS_GATE_EDGE)?;
    check_row(schematic, &pull_down)?;
    check_row(schematic, &parallel)?;
    let stage = if ncmos { Some(place_pull_up(&mut cell, frame, schematic)?) } else { None };

    // GATES AND RAILS
    let output_bar = gate_bar(&mut cell, tech, &[&pull_down, &parallel], bar_y)?;
    strips_to_rail(&mut cell, tech, &pull_down, &sources(&pull_down), ptap_rail);
    strips_to_rail(&mut cell, tech, &parallel, &sources(&parallel), ntap_rail);

    // Y FROM BOTH DRAINS TO THE CORE-SIDE PIN
    let y_link = frame.slot_at_or_right_of(pull_down.right().max(parallel.right()) + LINK_CLEARANCE + half);
    let lowest = match &stage {
        Some(stage) => pull_down.active.y0.max(stage.pull_up.active.y0),
        None => pull_down.active.y0,
    };
    let y_track = lowest + inset;
    let y_lower = strips_to_track(&mut cell, tech, &pull_down, &drains(&pull_down), y_track, &[y_link])?;
    let y_upper = strips_to_track(&mut cell, tech, &parallel, &drains(&parallel), middle(&parallel), &[y_link])?;
    let link_top = frame::PMOS_HIGHEST + 300;
    ensure!(y_upper.y1 <= link_top, "Y track above the link");
    cell.draw(Layer::Metal2, Rect::new(y_link - half, y_lower.y0, y_link + half, link_top));
    frame.riser(&mut cell, y_link, link_top - half, frame::core_pin_y());
    via1(&mut cell, tech, y_link, frame::core_pin_y());
    frame.core_pin(&mut cell, "Y", Direction::Output, y_link);

    // A ON BOTH SIDES
    frame.pad_pin(&mut cell, "A", Direction::Input);
    frame.riser(&mut cell, axis, frame::pad_pin_y(), frame::core_pin_y());
    via1(&mut cell, tech, axis, frame::core_pin_y());
    frame.core_pin(&mut cell, "A", Direction::Input, axis);
    let mut trunk_left = axis;

    if let Some(PullUp { pre_n, pre_p, pull_up, g_link }) = &stage {
        let g_link = *g_link;

        // PRE-DRIVER
        let pre_bar = gate_bar(&mut cell, tech, &[pre_n, pre_p], bar_y)?;
        trunk_left = pre_bar.x0;
        strips_to_rail(&mut cell, tech, pre_n, &sources(pre_n), ptap_rail);
        strips_to_rail(&mut cell, tech, pre_p, &sources(pre_p), ntap_rail);
        let g_low = strips_to_track(&mut cell, tech, pre_n, &drains(pre_n), middle(pre_n), &[g_link])?;
        let g_high = strips_to_track(&mut cell, tech, pre_p, &drains(pre_p), middle(pre_p), &[g_link])?;
        cell.draw(Layer::Metal2, Rect::new(g_link - half, g_low.y0, g_link + half, g_high.y1));

        // PULL-UP GATE ON G
        let gate_y = frame::NMOS_GATE_EDGE + tech.gate_endcap + (tech.cont + 2 * tech.cont_in_poly) / 2;
        let gate_y = tech.snap(gate_y + tech.grid);
        let gate_metal = gate_bar(&mut cell, tech, &[pull_up], gate_y)?;
        ensure!(
            gate_metal.y1 + tech.m1_space <= bar_y - tech.cont / 2 - tech.m1_end,
            "pull-up gate metal runs into the A trunk"
        );
        let g_via = pull_up.columns[pull_up.columns.len() - 1];
        cell.draw(Layer::Metal1, Rect::new(gate_metal.x1 - tech.cont, gate_metal.y0, g_via + tech.via1, gate_metal.y1));
        via1(&mut cell, tech, g_via, gate_y);
        cell.draw(Layer::Metal2, Rect::new(g_via - half, gate_y - half, g_link + half, gate_y + half));

        // PULL-UP DRAIN TO VDD OVER METAL3
        let near_track = pull_up.active.y1 - inset;
        ensure!(
            y_track + tech.track + tech.mn_space <= near_track,
            "{}: pull-up fingers too short for two Metal2 tracks",
            schematic.name
        );
        let supply = strips_to_track(&mut cell, tech, pull_up, &drains(pull_up), near_track, &[])?;
        for (_, x) in pull_up.drains() {
            via2(&mut cell, tech, x, near_track);
            cell.draw(Layer::Metal3, Rect::new(x - tech.strip, supply.y0, x + tech.strip, frame::VDD_BAND.0 + 500));
        }

        // PULL-UP SOURCE ONTO THE Y TRACK
        strips_to_track(&mut cell, tech, pull_up, &sources(pull_up), y_track, &[pull_down.columns[1]])?;
    }

    // A TRUNK OVER THE GATE BARS
    let trunk_half = tech.cont / 2 + tech.m1_end;
    cell.draw(Layer::Metal1, Rect::new(trunk_left, bar_y - trunk_half, output_bar.x1.max(axis), bar_y + trunk_half));

    frame.draw(&mut cell, &[axis, y_link]);
    Ok(cell)
}
