use anyhow::{bail, ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use crate::devices::{contact, cut_positions, gate_bar, mos, strips_to_rail, strips_to_track, via1, via2, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::{Device, Schematic};
use crate::tech::Tech;

/// Clearance from a device to the vertical links and risers beside it.
const LINK_CLEARANCE: i64 = 500;
/// Gap between the A riser and the devices on either side of it.
const RISER_CLEARANCE: i64 = 1000;
/// Gap between two PMOS of the output whose fingers end on different gate bars.
const SPLIT_GAP: i64 = 1000;
/// Length of the Metal2 landing between a Via1 and a Via2, enough for the Metal2 area rule.
const LANDING: i64 = 700;
/// Gap from the output devices to the Y column, and from the column to the G landing.
const Y_CLEARANCE: i64 = 500;
/// Via1 cuts in the one row that joins the Y column to its pin.
const PIN_CUTS: i64 = 8;

/// Where the output devices take their gates from, and which stages drive them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Topology {
    /// MPP and MPD on A, nothing else (the CMOS twin)
    Cmos,
    /// pre-driver on A drives the pull-up, MPP and MPD on A
    First,
    /// as First without the pull-up, so that the pre-driver loads A and drives nothing
    FirstControl,
    /// pre-driver drives the pull-up and an H inverter, MPP on H, MPD on A
    Tail,
    /// as Tail or Split without the pull-up
    Control,
    /// as Tail with a second, small MPP on A
    Split,
    /// three CMOS stages, A to G to H to Y, with MPP and MPD on H
    Chain,
}

impl Topology {
    pub fn name(self) -> &'static str {
        match self {
            Topology::Cmos => "cmos",
            Topology::First => "first",
            Topology::FirstControl => "first_control",
            Topology::Tail => "tail",
            Topology::Control => "control",
            Topology::Split => "split",
            Topology::Chain => "chain",
        }
    }

    fn has_h(self) -> bool {
        matches!(self, Topology::Tail | Topology::Control | Topology::Split | Topology::Chain)
    }

    fn has_pre_driver(self) -> bool {
        self != Topology::Cmos
    }
}

/// The devices of one output stage, read from a schematic and checked against its topology.
#[derive(Clone, Debug)]
pub struct OutputStage {
    pub topology: Topology,
    pub pull_down: Device,
    pub parallel: Device,
    pub parallel_on_a: Option<Device>,
    pub pull_up: Option<Device>,
    pub pre_n: Option<Device>,
    pub pre_p: Option<Device>,
    pub h_n: Option<Device>,
    pub h_p: Option<Device>,
}

fn expect(device: &Device, drain: &str, gate: &str, source: &str, model: &str) -> Result<()> {
    let same = |a: &str, b: &str| a.eq_ignore_ascii_case(b);
    ensure!(
        same(&device.drain, drain) && same(&device.gate, gate) && same(&device.source, source) && device.model == model,
        "{} must be {model} with drain {drain}, gate {gate} and source {source}, not {} {} {} {}",
        device.name,
        device.model,
        device.drain,
        device.gate,
        device.source
    );
    Ok(())
}

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

impl OutputStage {
    /// Reads the stage of a one-input cell. The topology follows from which devices are
    /// present and from the gate nets of XMPP and XMPD.
    pub fn from_schematic(schematic: &Schematic) -> Result<OutputStage> {
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = schematic.device("XMPD")?.clone();
        let parallel = schematic.device("XMPP")?.clone();
        let parallel_on_a = find("XMPPA");
        let pull_up = find("XMPU");
        let pre_n = find("XNPRE");
        let pre_p = find("XMPRE");
        let h_n = find("XNH");
        let h_p = find("XMPH");

        let on_h = |device: &Device| device.gate.eq_ignore_ascii_case("H");
        let topology = match (pull_up.is_some(), on_h(&parallel), on_h(&pull_down), parallel_on_a.is_some()) {
            (false, false, false, false) if pre_n.is_none() && pre_p.is_none() => Topology::Cmos,
            (true, false, false, false) => Topology::First,
            (false, false, false, false) => Topology::FirstControl,
            (true, true, false, false) => Topology::Tail,
            (false, true, false, false) => Topology::Control,
            (true, true, false, true) => Topology::Split,
            (false, true, true, false) => Topology::Chain,
            _ => bail!("{}: no output-stage topology has this set of devices", schematic.name),
        };

        // NETS OF EVERY DEVICE
        let stage_gate = |on: bool| if on { "H" } else { "A" };
        expect(&pull_down, "Y", stage_gate(on_h(&pull_down)), "VSS", NMOS)?;
        expect(&parallel, "Y", stage_gate(on_h(&parallel)), "VDD", PMOS)?;
        if let Some(device) = &parallel_on_a {
            expect(device, "Y", "A", "VDD", PMOS)?;
        }
        if let Some(device) = &pull_up {
            expect(device, "VDD", "G", "Y", NMOS)?;
            ensure!(device.body.eq_ignore_ascii_case("VSS"), "XMPU must sit in the substrate (body VSS)");
        }
        match (&pre_n, &pre_p, topology.has_pre_driver()) {
            (Some(n), Some(p), true) => {
                expect(n, "G", "A", "VSS", NMOS)?;
                expect(p, "G", "A", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the pre-driver (XMPRE, XNPRE) does not fit the {} topology", schematic.name, topology.name()),
        }
        match (&h_n, &h_p, topology.has_h()) {
            (Some(n), Some(p), true) => {
                expect(n, "H", "G", "VSS", NMOS)?;
                expect(p, "H", "G", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the H inverter (XMPH, XNH) does not fit the {} topology", schematic.name, topology.name()),
        }
        let known = ["XMPD", "XMPP", "XMPPA", "XMPU", "XNPRE", "XMPRE", "XNH", "XMPH"];
        for device in &schematic.devices {
            ensure!(
                known.iter().any(|name| device.name.eq_ignore_ascii_case(name)),
                "{}: {} is no device of an output stage",
                schematic.name,
                device.name
            );
        }

        Ok(OutputStage {
            topology,
            pull_down,
            parallel,
            parallel_on_a,
            pull_up,
            pre_n,
            pre_p,
            h_n,
            h_p,
        })
    }
}

/// Where the drawn stage leaves Y for the cell to take to its pin.
pub struct Drawn {
    /// x span of the Y column, whose Metal1 runs up to the core-side pin row
    pub y_column: (i64, i64),
}

fn even(mos: &Mos) -> Vec<usize> {
    mos.sources().map(|(index, _)| index).collect()
}

fn odd(mos: &Mos) -> Vec<usize> {
    mos.drains().map(|(index, _)| index).collect()
}

fn middle(mos: &Mos) -> i64 {
    (mos.active.y0 + mos.active.y1) / 2
}

fn width_of(frame: &Frame, fingers: usize) -> i64 {
    let tech = &frame.tech;
    fingers as i64 * tech.finger_pitch + 2 * (tech.cont_in_active + tech.cont / 2)
}

fn in_row(cell: &Cell, mos: &Mos) -> Result<()> {
    ensure!(
        mos.active.y0 >= frame::NMOS_LOWEST && mos.active.y1 <= frame::PMOS_HIGHEST,
        "{}: a device is too wide for its row ({:?})",
        cell.name,
        mos.active
    );
    ensure!(mos.active.x0 >= LINK_CLEARANCE, "{}: devices run past the left side", cell.name);
    Ok(())
}

/// Via1, a Metal2 landing and Via2, stacked at (x, y).
fn via_stack(cell: &mut Cell, frame: &Frame, x: i64, y: i64) {
    let tech = &frame.tech;
    let half = tech.track / 2;
    via1(cell, tech, x, y);
    cell.draw(Layer::Metal2, Rect::new(x - LANDING / 2, y - half, x + LANDING / 2, y + half));
    via2(cell, tech, x, y);
}

/// An output device drawn with the fewest fingers that its row allows, each column
/// holding at least two contacts.
fn output_device(cell: &mut Cell, frame: &Frame, device: &Device, kind: Kind, x0: i64) -> Result<Mos> {
    let tech = &frame.tech;
    let (edge, height) = match kind {
        Kind::N => (frame::NMOS_GATE_EDGE, frame::NMOS_GATE_EDGE - frame::NMOS_LOWEST),
        Kind::P => (frame::PMOS_GATE_EDGE, frame::PMOS_HIGHEST - frame::PMOS_GATE_EDGE),
    };
    let fewest = (device.width + height - 1) / height;
    ensure!(
        device.fingers as i64 == fewest.max(1),
        "{}: {} must have {} finger(s), the fewest that a {} nm row allows, not {}",
        cell.name,
        device.name,
        fewest.max(1),
        height,
        device.fingers
    );
    let least = 2 * tech.cont + tech.cont_space + 2 * tech.cont_in_active;
    ensure!(
        device.finger_width() >= least,
        "{}: {} fingers of {} nm hold fewer than two contacts",
        cell.name,
        device.name,
        device.finger_width()
    );
    let mut mos = mos(cell, tech, device, kind, x0, edge)?;
    widen_end(cell, tech, &mut mos, 0);
    let last = mos.columns.len() - 1;
    if last % 2 == 0 {
        widen_end(cell, tech, &mut mos, last);
    }
    in_row(cell, &mos)?;
    Ok(mos)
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

/// A column of Via1 cuts along each Y strip of a device, the strip grown away from the gate
/// where it is too short for two. Returns the lowest and highest cut edge.
fn y_cuts(cell: &mut Cell, tech: &Tech, mos: &Mos) -> (i64, i64) {
    let pitch = tech.via1 + tech.via1_line_space;
    let least = 2 * tech.via1 + tech.via1_line_space + 2 * tech.via1_end;
    let (mut low, mut high) = (i64::MAX, i64::MIN);
    for index in even(mos) {
        let mut strip = mos.strips[index];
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

/// Devices of the output stage and where they sit.
struct Placed {
    pull_down: Mos,
    parallel: Mos,
    parallel_on_a: Option<Mos>,
    pull_up: Option<Mos>,
    /// x span of the Y column
    column: (i64, i64),
    /// x of the contact that joins the pull-up's own gate bar to G
    g_landing: i64,
}

/// Draws the stage in a cell of the frame. The output devices sit right of the A riser on
/// the axis: XMPD below XMPP (and XMPPA right of XMPP), then the Y column, then XMPU. The
/// pre-driver and the H inverter sit left of the axis. A reaches the stage on a Metal1 trunk
/// at bar_y, G on Metal2 and Metal3, and H on Metal3.
pub fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Drawn> {
    let placed = place(cell, frame, stage)?;
    y_path(cell, frame, &placed);
    supplies(cell, frame, &placed);
    gates(cell, frame, stage, &placed)?;
    Ok(Drawn { y_column: placed.column })
}

// PLACEMENT AND DEVICES

fn place(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Placed> {
    let tech = &frame.tech;

    // the PMOS strap starts at the first strip and keeps a wide space to the H landing,
    // whose Metal1 keeps M1_b to the A riser
    let landing_left = frame.axis() + tech.strip / 2 + tech.m1_space + tech.via1;
    let strap_left = landing_left + LANDING / 2 + tech.mn_wide_space;
    let first_strip = tech.cont_in_active + tech.cont / 2 - tech.via1 - tech.via1_line_space - tech.strip / 2;
    let x0 = tech.ceil((strap_left - first_strip).max(frame.axis() + RISER_CLEARANCE));
    let pull_down = output_device(cell, frame, &stage.pull_down, Kind::N, x0)?;
    let parallel = output_device(cell, frame, &stage.parallel, Kind::P, x0)?;
    let parallel_on_a = match &stage.parallel_on_a {
        Some(device) => Some(output_device(cell, frame, device, Kind::P, parallel.right() + SPLIT_GAP)?),
        None => None,
    };

    // Y column on a core-side slot, G landing and pull-up right of it
    let right = [Some(&pull_down), Some(&parallel), parallel_on_a.as_ref()]
        .into_iter()
        .flatten()
        .map(|device| device.right())
        .max()
        .unwrap_or(x0);
    let width = y_column_width(tech);
    let centre = frame.slot_at_or_right_of(right + Y_CLEARANCE + width / 2);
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
    })
}

/// Wide enough for PIN_CUTS Via1 cuts in one row under the pin.
fn y_column_width(tech: &Tech) -> i64 {
    tech.ceil(PIN_CUTS * tech.via1 + (PIN_CUTS - 1) * tech.via1_line_space + 2 * tech.via1_end)
}

// Y PATH

/// Y strips of each row join a Metal2 strap over the row, both straps join the Metal2 of the Y
/// column, and the column's Metal1 takes Y across the VDD band to the pin.
fn y_path(cell: &mut Cell, frame: &Frame, placed: &Placed) {
    let tech = &frame.tech;
    let (left, right) = placed.column;

    let mut nmos: Vec<&Mos> = vec![&placed.pull_down];
    nmos.extend(placed.pull_up.as_ref());
    let mut pmos: Vec<&Mos> = vec![&placed.parallel];
    pmos.extend(placed.parallel_on_a.as_ref());
    let mut bottom = i64::MAX;
    for row in [nmos, pmos] {
        let (mut low, mut high) = (i64::MAX, i64::MIN);
        let mut start = left;
        let mut end = right;
        for device in &row {
            let (cut_low, cut_high) = y_cuts(cell, tech, device);
            low = low.min(cut_low);
            high = high.max(cut_high);
            for index in even(device) {
                start = start.min(device.strips[index].x0);
                end = end.max(device.strips[index].x1);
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

// SUPPLIES

/// Rail columns run on Metal1 to their tap strips: XMPD down to the ptap strip, XMPP and
/// XMPPA up to the ntap strip. XMPU's drains rise past the PMOS row to the ntap strip, widened
/// where its own Y strips have ended.
fn supplies(cell: &mut Cell, frame: &Frame, placed: &Placed) {
    let tech = &frame.tech;
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    strips_to_rail(cell, tech, &placed.pull_down, &odd(&placed.pull_down), ptap_rail);
    strips_to_rail(cell, tech, &placed.parallel, &odd(&placed.parallel), ntap_rail);
    if let Some(device) = &placed.parallel_on_a {
        strips_to_rail(cell, tech, device, &odd(device), ntap_rail);
    }
    if let Some(pull_up) = &placed.pull_up {
        let start = pull_up.active.y1 + tech.m1_wide_space;
        let half = tech.finger_pitch / 2;
        for index in odd(pull_up) {
            let x = pull_up.columns[index];
            strips_to_rail(cell, tech, pull_up, &[index], ntap_rail);
            cell.draw(Layer::Metal1, Rect::new(x - half, start, x + half, ntap_rail));
        }
    }
}

// G AND H

fn gates(cell: &mut Cell, frame: &Frame, stage: &OutputStage, placed: &Placed) -> Result<()> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let axis = frame.axis();
    let bar_height = tech.cont + 2 * tech.cont_in_poly;
    let bar_y = (frame::NMOS_GATE_EDGE + frame::PMOS_GATE_EDGE) / 2;
    let low_bar_y = tech.snap(frame::NMOS_GATE_EDGE + tech.gate_endcap + bar_height / 2 + tech.grid);
    let high_bar_y = tech.snap(frame::PMOS_GATE_EDGE - tech.gate_endcap - bar_height / 2 - tech.grid);
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    let topology = stage.topology;

    // GATE BARS OF THE OUTPUT DEVICES
    let mut on_a: Vec<&Mos> = Vec::new();
    let mut on_h: Vec<&Mos> = Vec::new();
    if stage.pull_down.gate.eq_ignore_ascii_case("H") {
        on_h.push(&placed.pull_down);
    } else {
        on_a.push(&placed.pull_down);
    }
    if stage.parallel.gate.eq_ignore_ascii_case("H") {
        on_h.push(&placed.parallel);
    } else {
        on_a.push(&placed.parallel);
    }
    on_a.extend(placed.parallel_on_a.as_ref());
    let a_bar = if on_a.is_empty() { None } else { Some(gate_bar(cell, tech, &on_a, bar_y)?) };
    let h_bar = if on_h.is_empty() { None } else { Some(gate_bar(cell, tech, &on_h, high_bar_y)?) };

    // PRE-DRIVER LEFT OF THE AXIS, G ON A METAL2 LINK
    let mut next_right = axis - RISER_CLEARANCE;
    let mut trunk = (axis, axis);
    if let Some(bar) = a_bar {
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
    }
    let mut g_link = None;
    if let (Some(n), Some(p)) = (&stage.pre_n, &stage.pre_p) {
        let x = tech.snap(next_right - width_of(frame, n.fingers.max(p.fingers)));
        let pre_n = mos(cell, tech, n, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        let pre_p = mos(cell, tech, p, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &pre_n)?;
        in_row(cell, &pre_p)?;
        let link = x - LINK_CLEARANCE - half;
        let bar = gate_bar(cell, tech, &[&pre_n, &pre_p], bar_y)?;
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
        strips_to_rail(cell, tech, &pre_n, &even(&pre_n), ptap_rail);
        strips_to_rail(cell, tech, &pre_p, &even(&pre_p), ntap_rail);
        let g_low = strips_to_track(cell, tech, &pre_n, &odd(&pre_n), middle(&pre_n), &[link])?;
        let g_high = strips_to_track(cell, tech, &pre_p, &odd(&pre_p), middle(&pre_p), &[link])?;
        cell.draw(Layer::Metal2, Rect::new(link - half, g_low.y0, link + half, g_high.y1));
        g_link = Some(link);
        next_right = link - half - 2 * LINK_CLEARANCE;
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
        strips_to_rail(cell, tech, &h_n, &even(&h_n), ptap_rail);
        strips_to_rail(cell, tech, &h_p, &even(&h_p), ntap_rail);
        strips_to_track(cell, tech, &h_n, &odd(&h_n), middle(&h_n), &[link])?;
        strips_to_track(cell, tech, &h_p, &odd(&h_p), middle(&h_p), &[link])?;
        via2(cell, tech, link, middle(&h_n));
        via2(cell, tech, link, middle(&h_p));
        cell.draw(Layer::Metal3, Rect::new(link - half, middle(&h_n) - half, link + half, middle(&h_p) + half));

        // the landing keeps a wide Metal2 space to the PMOS strap
        let strap = placed.parallel.strips[0].x0;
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
    if let (Some(pull_up), Some(g_link)) = (&placed.pull_up, g_link) {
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
        via2(cell, tech, g_link, bar_y);
        cell.draw(Layer::Metal3, Rect::new(g_link - half, bar_y - half, x + LANDING / 2, bar_y + half));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn schematic(body: &str) -> Result<Schematic> {
        Schematic::parse(&format!(".subckt demo A Y VDD VSS\n{body}.ends\n"), "demo")
    }

    const TWIN: &str = "XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4\n\
                        XMPD Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=3\n";
    const PRE: &str = "XMPRE G A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1\n\
                       XNPRE G A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1\n";
    const H: &str = "XMPH H G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2\n\
                     XNH H G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n";
    const PULL_UP: &str = "XMPU VDD G Y VSS sg13_lv_nmos w=16u l=0.13u ng=16\n";
    const TAIL_OUT: &str = "XMPP Y H VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4\n\
                            XMPD Y A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3\n";

    #[test]
    fn topology_follows_the_devices() {
        let cases = [
            (TWIN.to_string(), Topology::Cmos),
            (format!("{TWIN}{PRE}{PULL_UP}"), Topology::First),
            (format!("{TWIN}{PRE}"), Topology::FirstControl),
            (format!("{TAIL_OUT}{PRE}{H}{PULL_UP}"), Topology::Tail),
            (format!("{TAIL_OUT}{PRE}{H}"), Topology::Control),
            (
                format!("{TAIL_OUT}{PRE}{H}{PULL_UP}XMPPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n"),
                Topology::Split,
            ),
            (
                format!("{PRE}{H}XMPP Y H VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4\nXMPD Y H VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4\n"),
                Topology::Chain,
            ),
        ];
        for (body, topology) in cases {
            let stage = OutputStage::from_schematic(&schematic(&body).unwrap()).unwrap();
            assert_eq!(stage.topology, topology, "{body}");
        }
    }

    #[test]
    fn broken_stages_are_refused() {
        // H inverter missing, pull-up gate on A, pre-driver missing, MPD on G, a stray device
        let cases = [
            format!("{TAIL_OUT}{PRE}{PULL_UP}"),
            format!("{TWIN}{PRE}XMPU VDD A Y VSS sg13_lv_nmos w=16u l=0.13u ng=16\n"),
            format!("{TWIN}{PULL_UP}"),
            format!("{PRE}{PULL_UP}XMPP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4\nXMPD Y G VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3\n"),
            format!("{TWIN}{PRE}{PULL_UP}XSPARE Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"),
            format!("{TWIN}{PRE}XMPU VDD G Y Y sg13_lv_nmos w=16u l=0.13u ng=16\n"),
        ];
        for body in cases {
            assert!(OutputStage::from_schematic(&schematic(&body).unwrap()).is_err(), "{body}");
        }
    }
}
