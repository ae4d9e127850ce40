use anyhow::{bail, ensure, Result};
use sfgeom::geom::{Cell, Direction};

use crate::devices::{cut_positions, mos, via1, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::{Device, Schematic};
use crate::tech::Tech;

mod gates;
mod placement;
mod supplies;
mod y_path;

/// Clearance from a device to the vertical links and risers beside it.
const LINK_CLEARANCE: i64 = 500;
/// Gap between the A riser and the devices on either side of it.
const RISER_CLEARANCE: i64 = 1000;
/// Length of the Metal2 landing between a Via1 and a Via2, enough for the Metal2 area rule.
pub(crate) const LANDING: i64 = 700;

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
    /// MPP and MPD on the stage input, the pull-up on a G that the cell drives from elsewhere
    /// (the lead-gate register stage)
    Lead,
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
            Topology::Lead => "lead",
        }
    }

    fn has_h(self) -> bool {
        matches!(self, Topology::Tail | Topology::Control | Topology::Split | Topology::Chain)
    }

    /// Whether the stage draws G's driver itself.
    fn has_pre_driver(self) -> bool {
        !matches!(self, Topology::Cmos | Topology::Lead)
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

    /// The output stage of a register on S: XMPP and XMPD, and XMPU on G in the lead-gate stage.
    /// The other devices of the schematic are the register's core, which draws G and S.
    pub fn register(schematic: &Schematic) -> Result<OutputStage> {
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = schematic.device("XMPD")?.clone();
        let parallel = schematic.device("XMPP")?.clone();
        expect(&pull_down, "Q", "S", "VSS", NMOS)?;
        expect(&parallel, "Q", "S", "VDD", PMOS)?;
        let pull_up = find("XMPU");
        if let Some(device) = &pull_up {
            expect(device, "VDD", "G", "Q", NMOS)?;
            ensure!(device.body.eq_ignore_ascii_case("VSS"), "XMPU must sit in the substrate (body VSS)");
        }
        Ok(OutputStage {
            topology: if pull_up.is_some() { Topology::Lead } else { Topology::Cmos },
            inputs: vec!["S".to_string()],
            pull_down: vec![pull_down],
            parallel: vec![parallel],
            parallel_on_a: None,
            pull_up,
            pre_n: Vec::new(),
            pre_p: Vec::new(),
            h_n: None,
            h_p: None,
        })
    }

    /// Names of the devices that the stage draws.
    pub fn device_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for device in self.pull_down.iter().chain(&self.parallel).chain(&self.pre_n).chain(&self.pre_p) {
            names.push(device.name.clone());
        }
        for device in [&self.parallel_on_a, &self.pull_up, &self.h_n, &self.h_p].into_iter().flatten() {
            names.push(device.name.clone());
        }
        names
    }

    /// The net that the output devices and the pre-driver take as the stage input.
    fn input(&self) -> &str {
        &self.inputs[0]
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
    /// Metal3 landing of the pull-up gate, where the cell brings G when the stage has no
    /// pre-driver of its own
    pub g_landing: Option<(i64, i64)>,
    /// height of the Metal1 trunk that takes the stage input from the origin to the devices
    pub trunk_y: i64,
}

impl Drawn {
    /// The output pin over a row of Via1 cuts on the Y column, where its Metal1 ends.
    pub fn output_pin(&self, cell: &mut Cell, frame: &Frame, name: &str) {
        let tech = &frame.tech;
        let (left, right) = self.y_column;
        for x in cut_positions(left + tech.via1_end, right - tech.via1_end, tech.via1, tech.via1 + tech.via1_line_space) {
            via1(cell, tech, x, frame::core_pin_y());
        }
        frame.wide_core_pin(cell, name, Direction::Output, self.y_column);
    }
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
    /// x where the stage input arrives on Metal1 (the A riser of a logic cell)
    origin: i64,
}

/// Draws the stage in a cell of the frame. The output devices sit right of the A riser on
/// the axis: the pull-down below XMPP (and XMPPA right of XMPP), then the Y column, then XMPU.
/// The pre-driver and the H inverter sit left of the axis. A reaches the stage on a Metal1
/// trunk at bar_y, G on Metal2 and Metal3, H on Metal3, and B on Metal3 from a riser right
/// of XMPU.
pub fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Drawn> {
    draw_at(cell, frame, stage, frame.axis(), None)
}

/// Draws the stage with its input arriving at x = origin instead of the axis, and the Y column
/// on the slot given, where a cell and its twin must put their output pin at the same place.
pub fn draw_at(cell: &mut Cell, frame: &Frame, stage: &OutputStage, origin: i64, y_slot: Option<i64>) -> Result<Drawn> {
    let placed = placement::place(cell, frame, stage, origin, y_slot)?;
    y_path::draw(cell, frame, &placed);
    supplies::draw(cell, frame, &placed)?;
    let gates = gates::draw(cell, frame, stage, &placed)?;
    Ok(Drawn {
        y_column: placed.column,
        b_riser: gates.b_riser,
        g_landing: gates.g_landing,
        trunk_y: gates::trunk_y(),
    })
}

// ROWS

/// How the devices on one active are joined.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Join {
    /// side by side, the output (Y or G) on the even columns when out_even, else on the odd ones
    Parallel { out_even: bool },
    /// one finger each, the first device at the output on the first column, the last at the rail;
    /// two devices of two fingers each mirrored, the output at both ends and the rail between
    Series,
}

/// Devices drawn on one active, with the columns on the output, on the rail and between the
/// devices of a series stack in two fingers, and the gate net of each finger.
struct Row {
    mos: Mos,
    out: Vec<usize>,
    rail: Vec<usize>,
    stack: Vec<usize>,
    nets: Vec<String>,
}

impl Row {
    fn fingers_on(&self, net: &str) -> Vec<usize> {
        (0..self.nets.len()).filter(|index| self.nets[*index].eq_ignore_ascii_case(net)).collect()
    }
}

/// Least Metal1 strip length that holds two Via1 cuts in a column.
fn two_via_length(tech: &Tech) -> i64 {
    2 * tech.via1 + tech.via1_line_space + 2 * tech.via1_end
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

/// Draws the devices on one active, fingers in the order given, so that the gates of the
/// first device come first from the left. A series stack of two devices in two fingers each is
/// mirrored (A B B A), so that it has its output at both ends and the rail in the middle.
fn row(cell: &mut Cell, tech: &Tech, devices: &[Device], join: Join, kind: Kind, x0: i64, edge: i64) -> Result<Row> {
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
