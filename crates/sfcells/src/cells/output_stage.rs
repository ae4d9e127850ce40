use anyhow::{anyhow, bail, ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use crate::devices::{contact, cut_positions, finger_bar, gate_bar, mos, strips_to_rail, strips_to_track, via1, via2, Kind, Mos};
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
/// A two-input stage (NAND2) holds two devices in each of the pull-down, the pre-driver and,
/// in the twin, the parallel PMOS.
#[derive(Clone, Debug)]
pub struct OutputStage {
    pub topology: Topology,
    /// inputs of the function, A first
    pub inputs: Vec<String>,
    /// NMOS in series from Y to VSS
    pub pull_down: Vec<Device>,
    /// PMOS in parallel from Y to VDD
    pub parallel: Vec<Device>,
    pub parallel_on_a: Option<Device>,
    pub pull_up: Option<Device>,
    /// NMOS in series from G to VSS
    pub pre_n: Vec<Device>,
    /// PMOS in parallel from G to VDD
    pub pre_p: Vec<Device>,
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
    /// Reads the stage of a one-input or two-input cell. The topology follows from which
    /// devices are present and from the gate nets of the parallel PMOS and the pull-down.
    pub fn from_schematic(schematic: &Schematic) -> Result<OutputStage> {
        let inputs: Vec<String> = schematic
            .ports
            .iter()
            .filter(|port| !["Y", "VDD", "VSS"].iter().any(|other| port.eq_ignore_ascii_case(other)))
            .cloned()
            .collect();
        match inputs.len() {
            1 => OutputStage::one_input(schematic, inputs),
            2 => OutputStage::two_inputs(schematic, inputs),
            _ => bail!("{}: an output stage has one or two inputs, not {}", schematic.name, inputs.join(" ")),
        }
    }

    fn one_input(schematic: &Schematic, inputs: Vec<String>) -> Result<OutputStage> {
        ensure!(inputs[0] == "A", "{}: the input of a one-input stage is A", schematic.name);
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
        match (&pre_n, &pre_p, topology.has_pre_driver()) {
            (Some(n), Some(p), true) => {
                expect(n, "G", "A", "VSS", NMOS)?;
                expect(p, "G", "A", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the pre-driver (XMPRE, XNPRE) does not fit the {} topology", schematic.name, topology.name()),
        }
        let known = ["XMPD", "XMPP", "XMPPA", "XMPU", "XNPRE", "XMPRE", "XNH", "XMPH"];
        let stage = OutputStage {
            topology,
            inputs,
            pull_down: vec![pull_down],
            parallel: vec![parallel],
            parallel_on_a,
            pull_up,
            pre_n: pre_n.into_iter().collect(),
            pre_p: pre_p.into_iter().collect(),
            h_n,
            h_p,
        };
        stage.check_common(schematic, &known)?;
        Ok(stage)
    }

    /// A NAND2: XMPDA (on A, at Y) over XMPDB (on B, at VSS), and either the twin's XMPPA and
    /// XMPPB or the tail stage's pre-driver NAND2, H inverter, XMPP on H and XMPU.
    fn two_inputs(schematic: &Schematic, inputs: Vec<String>) -> Result<OutputStage> {
        ensure!(inputs == ["A", "B"], "{}: the inputs of a two-input stage are A and B", schematic.name);
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = vec![schematic.device("XMPDA")?.clone(), schematic.device("XMPDB")?.clone()];
        expect(&pull_down[0], "Y", "A", "YN", NMOS)?;
        expect(&pull_down[1], "YN", "B", "VSS", NMOS)?;

        let pull_up = find("XMPU");
        let twin = (find("XMPPA"), find("XMPPB"));
        let (topology, parallel) = match (find("XMPP"), twin, pull_up.is_some()) {
            (None, (Some(a), Some(b)), false) => {
                expect(&a, "Y", "A", "VDD", PMOS)?;
                expect(&b, "Y", "B", "VDD", PMOS)?;
                (Topology::Cmos, vec![a, b])
            }
            (Some(parallel), (None, None), with_pull_up) => {
                expect(&parallel, "Y", "H", "VDD", PMOS)?;
                (if with_pull_up { Topology::Tail } else { Topology::Control }, vec![parallel])
            }
            _ => bail!("{}: a NAND2 stage is the twin (XMPPA, XMPPB) or the tail stage (XMPP on H)", schematic.name),
        };

        // PRE-DRIVER NAND2
        let names = ["XMPREA", "XMPREB", "XNPREA", "XNPREB"];
        let found: Vec<Option<Device>> = names.iter().map(|name| find(name)).collect();
        let (pre_n, pre_p) = match (topology.has_pre_driver(), found.iter().all(Option::is_some), found.iter().all(Option::is_none)) {
            (true, true, _) => {
                let device = |index: usize| found[index].clone().expect("all present");
                expect(&device(0), "G", "A", "VDD", PMOS)?;
                expect(&device(1), "G", "B", "VDD", PMOS)?;
                expect(&device(2), "G", "A", "GN", NMOS)?;
                expect(&device(3), "GN", "B", "VSS", NMOS)?;
                (vec![device(2), device(3)], vec![device(0), device(1)])
            }
            (false, _, true) => (Vec::new(), Vec::new()),
            _ => bail!("{}: the pre-driver ({}) does not fit the {} topology", schematic.name, names.join(", "), topology.name()),
        };

        let known = ["XMPDA", "XMPDB", "XMPP", "XMPPA", "XMPPB", "XMPU", "XMPREA", "XMPREB", "XNPREA", "XNPREB", "XNH", "XMPH"];
        let stage = OutputStage {
            topology,
            inputs,
            pull_down,
            parallel,
            parallel_on_a: None,
            pull_up,
            pre_n,
            pre_p,
            h_n: find("XNH"),
            h_p: find("XMPH"),
        };
        stage.check_common(schematic, &known)?;
        Ok(stage)
    }

    /// The pull-up, the H inverter and the device names, alike for one and two inputs.
    fn check_common(&self, schematic: &Schematic, known: &[&str]) -> Result<()> {
        if let Some(device) = &self.pull_up {
            expect(device, "VDD", "G", "Y", NMOS)?;
            ensure!(device.body.eq_ignore_ascii_case("VSS"), "XMPU must sit in the substrate (body VSS)");
        }
        match (&self.h_n, &self.h_p, self.topology.has_h()) {
            (Some(n), Some(p), true) => {
                expect(n, "H", "G", "VSS", NMOS)?;
                expect(p, "H", "G", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the H inverter (XMPH, XNH) does not fit the {} topology", schematic.name, self.topology.name()),
        }
        for device in &schematic.devices {
            ensure!(
                known.iter().any(|name| device.name.eq_ignore_ascii_case(name)),
                "{}: {} is no device of an output stage",
                schematic.name,
                device.name
            );
        }
        Ok(())
    }
}

/// Where the drawn stage leaves Y, and B where there is one, for the cell to take to its pins.
pub struct Drawn {
    /// x span of the Y column, whose Metal1 runs up to the core-side pin row
    pub y_column: (i64, i64),
    /// x of the B riser, whose Metal1 runs up to the core-side pin row
    pub b_riser: Option<i64>,
}

/// How the devices on one active are joined.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Join {
    /// side by side, the output (Y or G) on the even columns when out_even, else on the odd ones
    Parallel { out_even: bool },
    /// one finger each, the first device at the output on the first column, the last at the rail
    Series,
}

/// Devices drawn on one active, with the columns on the output and on the rail and the gate
/// net of each finger.
struct Row {
    mos: Mos,
    out: Vec<usize>,
    rail: Vec<usize>,
    nets: Vec<String>,
}

impl Row {
    fn fingers_on(&self, net: &str) -> Vec<usize> {
        (0..self.nets.len()).filter(|index| self.nets[*index].eq_ignore_ascii_case(net)).collect()
    }
}

fn middle(mos: &Mos) -> i64 {
    (mos.active.y0 + mos.active.y1) / 2
}

fn width_of(frame: &Frame, fingers: usize) -> i64 {
    let tech = &frame.tech;
    fingers as i64 * tech.finger_pitch + 2 * (tech.cont_in_active + tech.cont / 2)
}

fn finger_count(devices: &[Device]) -> usize {
    devices.iter().map(|device| device.fingers).sum()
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

/// Draws the devices on one active, fingers in the order given, so that the gates of the
/// first device come first from the left.
fn row(cell: &mut Cell, tech: &Tech, devices: &[Device], join: Join, kind: Kind, x0: i64, edge: i64) -> Result<Row> {
    let first = &devices[0];
    for device in devices {
        ensure!(
            device.finger_width() == first.finger_width(),
            "{}: {} and {} share an active, so their fingers must be equally wide",
            cell.name,
            first.name,
            device.name
        );
        ensure!(
            join != Join::Series || device.fingers == 1,
            "{}: {} sits in a series stack, which is drawn with one finger a device",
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
    let nets = devices.iter().flat_map(|device| std::iter::repeat(device.gate.clone()).take(device.fingers)).collect();
    let columns = 0..=fingers;
    let (out, rail) = match join {
        Join::Parallel { out_even } => columns.partition(|index| (index % 2 == 0) == out_even),
        Join::Series => (vec![0], vec![fingers]),
    };
    Ok(Row { mos, out, rail, nets })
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

/// A column of Via1 cuts along each Y strip of a row, the strip grown away from the gate
/// where it is too short for two. Returns the lowest and highest cut edge.
fn y_cuts(cell: &mut Cell, tech: &Tech, row: &Row) -> (i64, i64) {
    let mos = &row.mos;
    let pitch = tech.via1 + tech.via1_line_space;
    let least = 2 * tech.via1 + tech.via1_line_space + 2 * tech.via1_end;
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

/// Devices of the output stage and where they sit.
struct Placed {
    pull_down: Row,
    parallel: Row,
    parallel_on_a: Option<Row>,
    pull_up: Option<Row>,
    /// x span of the Y column
    column: (i64, i64),
    /// x of the contact that joins the pull-up's own gate bar to G
    g_landing: i64,
}

/// Draws the stage in a cell of the frame. The output devices sit right of the A riser on
/// the axis: the pull-down below XMPP (and XMPPA right of XMPP), then the Y column, then XMPU.
/// The pre-driver and the H inverter sit left of the axis. A reaches the stage on a Metal1
/// trunk at bar_y, G on Metal2 and Metal3, H on Metal3, and B on Metal3 from a riser right
/// of XMPU.
pub fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Drawn> {
    let placed = place(cell, frame, stage)?;
    y_path(cell, frame, &placed);
    supplies(cell, frame, &placed);
    let b_riser = gates(cell, frame, stage, &placed)?;
    Ok(Drawn { y_column: placed.column, b_riser })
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

    let mut nmos: Vec<&Row> = vec![&placed.pull_down];
    nmos.extend(placed.pull_up.as_ref());
    let mut pmos: Vec<&Row> = vec![&placed.parallel];
    pmos.extend(placed.parallel_on_a.as_ref());
    let mut bottom = i64::MAX;
    for devices in [nmos, pmos] {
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

// SUPPLIES

/// Rail columns run on Metal1 to their tap strips: the pull-down down to the ptap strip, XMPP
/// and XMPPA up to the ntap strip. XMPU's drains rise past the PMOS row to the ntap strip,
/// widened where its own Y strips have ended.
fn supplies(cell: &mut Cell, frame: &Frame, placed: &Placed) {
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

// GATES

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

fn bar_on(cell: &mut Cell, tech: &Tech, rows: &[&Row], net: &str, y: i64) -> Result<Option<Rect>> {
    let fingers = on_net(rows, net);
    if fingers.is_empty() {
        return Ok(None);
    }
    Ok(Some(finger_bar(cell, tech, &fingers, y)?))
}

/// Height of the B wire on Metal3, and of the Metal2 landings that drop it to the gates. The
/// landings keep the wide-metal space to the NMOS Y strap below them.
fn b_track_y(frame: &Frame) -> i64 {
    let tech = &frame.tech;
    let strap_top = frame::NMOS_GATE_EDGE - tech.cont_in_active + tech.m1_end;
    tech.ceil(strap_top + tech.mn_wide_space + tech.track / 2)
}

fn gates(cell: &mut Cell, frame: &Frame, stage: &OutputStage, placed: &Placed) -> Result<Option<i64>> {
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
    let two_inputs = stage.inputs.len() == 2;

    // GATE BARS OF THE OUTPUT DEVICES
    let outputs: Vec<&Row> = [Some(&placed.pull_down), Some(&placed.parallel), placed.parallel_on_a.as_ref()]
        .into_iter()
        .flatten()
        .collect();
    let a_bar = bar_on(cell, tech, &outputs, "A", bar_y)?;
    let h_bar = bar_on(cell, tech, &outputs, "H", high_bar_y)?;
    let b_bar = if two_inputs { bar_on(cell, tech, &outputs, "B", low_bar_y)? } else { None };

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
        let pre_p = row(cell, tech, &stage.pre_p, Join::Parallel { out_even: false }, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &pre_n.mos)?;
        in_row(cell, &pre_p.mos)?;
        let link = x - LINK_CLEARANCE - half;
        let bar = bar_on(cell, tech, &[&pre_n, &pre_p], "A", bar_y)?
            .ok_or_else(|| anyhow!("{}: no pre-driver finger sits on A", cell.name))?;
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
        if two_inputs {
            bar_on(cell, tech, &[&pre_n, &pre_p], "B", low_bar_y)?;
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
    if let (Some(pull_up), Some(g_link)) = (&placed.pull_up, g_link) {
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
        via2(cell, tech, g_link, bar_y);
        cell.draw(Layer::Metal3, Rect::new(g_link - half, bar_y - half, x + LANDING / 2, bar_y + half));
    }

    // B FROM A RISER RIGHT OF THE STAGE, OVER METAL3 TO BOTH B BARS
    match b_bar {
        Some(_) => Ok(Some(b_wire(cell, frame, placed, pre_b, low_bar_y)?)),
        None if two_inputs => bail!("{}: no output device sits on B", cell.name),
        None => Ok(None),
    }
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
