use anyhow::{bail, ensure, Result};
use sfgeom::geom::{Cell, Layer, Rect};

use crate::devices::{gate_bar, mos, strips_to_rail, strips_to_track, via1, via2, Kind, Mos};
use crate::frame::{self, Frame};
use crate::schematic::{Device, Schematic};

/// Clearance from a device to the vertical links and risers beside it.
const LINK_CLEARANCE: i64 = 500;
/// Gap between the A riser and the devices on either side of it.
const RISER_CLEARANCE: i64 = 1000;
/// Gap between two PMOS of the output whose fingers end on different gate bars.
const SPLIT_GAP: i64 = 1000;
/// Length of the Metal2 landing between a Via1 and a Via2, enough for the Metal2 area rule.
const LANDING: i64 = 700;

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

/// Nets of a drawn stage that the cell joins to its pins.
pub struct Drawn {
    /// x of the Metal2 link that carries Y to the core-side pin
    pub y_link: i64,
    /// top of that link
    pub y_link_top: i64,
}

fn sources(mos: &Mos) -> Vec<usize> {
    mos.sources().map(|(index, _)| index).collect()
}

fn drains(mos: &Mos) -> Vec<usize> {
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

/// Draws the stage in a cell of the frame: the output devices right of the A riser on the
/// axis, the pre-driver, the H inverter and the pull-up left of it. A reaches the stage on
/// a Metal1 trunk at bar_y, G on Metal2 and H on Metal3.
pub fn draw(cell: &mut Cell, frame: &Frame, stage: &OutputStage) -> Result<Drawn> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    let axis = frame.axis();
    let bar_height = tech.cont + 2 * tech.cont_in_poly;
    let bar_y = (frame::NMOS_GATE_EDGE + frame::PMOS_GATE_EDGE) / 2;
    let low_bar_y = tech.snap(frame::NMOS_GATE_EDGE + tech.gate_endcap + bar_height / 2 + tech.grid);
    let high_bar_y = tech.snap(frame::PMOS_GATE_EDGE - tech.gate_endcap - bar_height / 2 - tech.grid);
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;
    let inset = tech.cont_in_active - tech.m1_end + half;
    let topology = stage.topology;

    // OUTPUT DEVICES
    let output_x = axis + RISER_CLEARANCE;
    let pull_down = mos(cell, tech, &stage.pull_down, Kind::N, output_x, frame::NMOS_GATE_EDGE)?;
    let parallel_on_a = match &stage.parallel_on_a {
        Some(device) => Some(mos(cell, tech, device, Kind::P, output_x, frame::PMOS_GATE_EDGE)?),
        None => None,
    };
    let parallel_x = parallel_on_a.as_ref().map_or(output_x, |device| device.right() + SPLIT_GAP);
    let parallel = mos(cell, tech, &stage.parallel, Kind::P, parallel_x, frame::PMOS_GATE_EDGE)?;
    in_row(cell, &pull_down)?;
    in_row(cell, &parallel)?;

    let mut on_a: Vec<&Mos> = Vec::new();
    let mut on_h: Vec<&Mos> = Vec::new();
    if stage.pull_down.gate.eq_ignore_ascii_case("H") {
        on_h.push(&pull_down);
    } else {
        on_a.push(&pull_down);
    }
    if let Some(device) = &parallel_on_a {
        in_row(cell, device)?;
        on_a.push(device);
    }
    if stage.parallel.gate.eq_ignore_ascii_case("H") {
        on_h.push(&parallel);
    } else {
        on_a.push(&parallel);
    }
    let a_bar = if on_a.is_empty() { None } else { Some(gate_bar(cell, tech, &on_a, bar_y)?) };
    let h_bar = if on_h.is_empty() { None } else { Some(gate_bar(cell, tech, &on_h, high_bar_y)?) };
    strips_to_rail(cell, tech, &pull_down, &sources(&pull_down), ptap_rail);
    strips_to_rail(cell, tech, &parallel, &sources(&parallel), ntap_rail);
    if let Some(device) = &parallel_on_a {
        strips_to_rail(cell, tech, device, &sources(device), ntap_rail);
    }

    // LEFT OF THE AXIS, RIGHT TO LEFT
    let mut next_right = axis - RISER_CLEARANCE;
    let mut pre = None;
    let mut g_link = None;
    if let (Some(n), Some(p)) = (&stage.pre_n, &stage.pre_p) {
        let x = tech.snap(next_right - width_of(frame, n.fingers.max(p.fingers)));
        let pre_n = mos(cell, tech, n, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        let pre_p = mos(cell, tech, p, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &pre_n)?;
        in_row(cell, &pre_p)?;
        let link = x - LINK_CLEARANCE - half;
        g_link = Some(link);
        next_right = link - half - 2 * LINK_CLEARANCE;
        pre = Some((pre_n, pre_p));
    }
    let mut h_inverter = None;
    let mut h_link = None;
    if let (Some(n), Some(p)) = (&stage.h_n, &stage.h_p) {
        let link = next_right + LINK_CLEARANCE - half;
        let x = tech.snap(link - half - LINK_CLEARANCE - width_of(frame, n.fingers.max(p.fingers)));
        let h_n = mos(cell, tech, n, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        let h_p = mos(cell, tech, p, Kind::P, x, frame::PMOS_GATE_EDGE)?;
        in_row(cell, &h_n)?;
        in_row(cell, &h_p)?;
        h_link = Some(link);
        next_right = x - 2 * LINK_CLEARANCE;
        h_inverter = Some((h_n, h_p));
    }
    let mut pull_up = None;
    if let Some(device) = &stage.pull_up {
        let x = tech.snap(next_right - width_of(frame, device.fingers));
        let drawn = mos(cell, tech, device, Kind::N, x, frame::NMOS_GATE_EDGE)?;
        in_row(cell, &drawn)?;
        pull_up = Some(drawn);
    }

    // Y FROM THE DRAINS TO THE CORE-SIDE LINK
    let right = [Some(&pull_down), Some(&parallel), parallel_on_a.as_ref()]
        .into_iter()
        .flatten()
        .map(|device| device.right())
        .max()
        .unwrap_or(output_x);
    let y_link = frame.slot_at_or_right_of(right + LINK_CLEARANCE + half);
    let lowest = match &pull_up {
        Some(device) => pull_down.active.y0.max(device.active.y0),
        None => pull_down.active.y0,
    };
    let y_track = lowest + inset;
    let y_lower = strips_to_track(cell, tech, &pull_down, &drains(&pull_down), y_track, &[y_link])?;
    // with a second PMOS the track sits as low as the H landing allows, so that a narrow
    // XMPPA finger still holds its via
    let lowest_upper = high_bar_y + tech.track + tech.mn_space;
    let upper_y = if parallel_on_a.is_some() { lowest_upper } else { middle(&parallel).max(lowest_upper) };
    let mut y_upper = strips_to_track(cell, tech, &parallel, &drains(&parallel), upper_y, &[y_link])?;
    if let Some(device) = &parallel_on_a {
        let track = strips_to_track(cell, tech, device, &drains(device), upper_y, &[y_link])?;
        y_upper.y1 = y_upper.y1.max(track.y1);
    }
    let y_link_top = frame::PMOS_HIGHEST + 300;
    ensure!(y_upper.y1 <= y_link_top, "Y track above the link");
    cell.draw(Layer::Metal2, Rect::new(y_link - half, y_lower.y0, y_link + half, y_link_top));

    // A TRUNK OVER THE GATE BARS
    let mut trunk = (axis, axis);
    if let Some(bar) = a_bar {
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
    }

    // PRE-DRIVER ONTO G
    if let (Some((pre_n, pre_p)), Some(g_link)) = (&pre, g_link) {
        let bar = gate_bar(cell, tech, &[pre_n, pre_p], bar_y)?;
        trunk = (trunk.0.min(bar.x0), trunk.1.max(bar.x1));
        strips_to_rail(cell, tech, pre_n, &sources(pre_n), ptap_rail);
        strips_to_rail(cell, tech, pre_p, &sources(pre_p), ntap_rail);
        // G stays one Mn_b above the Y track, which passes under the pre-driver
        let low_y = middle(pre_n).max(y_lower.y1 + tech.mn_space + half);
        let g_low = strips_to_track(cell, tech, pre_n, &drains(pre_n), low_y, &[g_link])?;
        let g_high = strips_to_track(cell, tech, pre_p, &drains(pre_p), middle(pre_p), &[g_link])?;
        cell.draw(Layer::Metal2, Rect::new(g_link - half, g_low.y0, g_link + half, g_high.y1));
    }
    let trunk_half = tech.cont / 2 + tech.m1_end;
    cell.draw(Layer::Metal1, Rect::new(trunk.0, bar_y - trunk_half, trunk.1, bar_y + trunk_half));

    // H INVERTER FROM G, H OVER METAL3 TO THE H BAR
    if let (Some((h_n, h_p)), Some(h_link), Some(g_link), Some(h_bar)) = (&h_inverter, h_link, g_link, h_bar) {
        let bar = gate_bar(cell, tech, &[h_n, h_p], bar_y)?;
        ensure!(bar.x1 < trunk.0 - tech.m1_space, "H inverter gate runs into the A trunk");
        cell.draw(Layer::Metal1, Rect::new(bar.x1 - tech.cont, bar.y0, g_link + tech.via1, bar.y1));
        via1(cell, tech, g_link, bar_y);
        strips_to_rail(cell, tech, h_n, &sources(h_n), ptap_rail);
        strips_to_rail(cell, tech, h_p, &sources(h_p), ntap_rail);

        // the low track keeps Mn_b under the pull-up's G track and over the Y track
        let low_y = middle(h_n).min(low_bar_y - tech.track - tech.mn_space).max(y_lower.y1 + tech.mn_space + half);
        ensure!(low_y + half + tech.mn_space <= low_bar_y - half, "{}: no room for H between the Y and G tracks", cell.name);
        strips_to_track(cell, tech, h_n, &drains(h_n), low_y, &[h_link])?;
        strips_to_track(cell, tech, h_p, &drains(h_p), middle(h_p), &[h_link])?;
        via2(cell, tech, h_link, low_y);
        via2(cell, tech, h_link, middle(h_p));
        cell.draw(Layer::Metal3, Rect::new(h_link - half, low_y - half, h_link + half, middle(h_p) + half));

        let landing = h_bar.x0 - LANDING / 2 - tech.mn_space;
        cell.draw(Layer::Metal1, Rect::new(landing - tech.via1, h_bar.y0, h_bar.x0 + tech.cont, h_bar.y1));
        via_stack(cell, frame, landing, high_bar_y);
        cell.draw(Layer::Metal3, Rect::new(h_link - half, high_bar_y - half, landing + half, high_bar_y + half));
    } else if topology.has_h() {
        bail!("{}: the H inverter is not drawn", cell.name);
    }

    // PULL-UP GATE ON ITS OWN BAR, JOINED TO G ON METAL2
    if let (Some(pull_up), Some(g_link)) = (&pull_up, g_link) {
        let gate_metal = gate_bar(cell, tech, &[pull_up], low_bar_y)?;
        ensure!(
            gate_metal.y1 + tech.m1_space <= bar_y - tech.cont / 2 - tech.m1_end,
            "pull-up gate metal runs into the A trunk"
        );
        let g_via = pull_up.columns[pull_up.columns.len() - 1];
        cell.draw(Layer::Metal1, Rect::new(gate_metal.x1 - tech.cont, gate_metal.y0, g_via + tech.via1, gate_metal.y1));
        via1(cell, tech, g_via, low_bar_y);
        cell.draw(Layer::Metal2, Rect::new(g_via - half, low_bar_y - half, g_link + half, low_bar_y + half));

        // DRAIN TO VDD OVER METAL3
        let near_track = pull_up.active.y1 - inset;
        ensure!(
            y_track + tech.track + tech.mn_space <= near_track,
            "{}: pull-up fingers too short for two Metal2 tracks",
            cell.name
        );
        let supply = strips_to_track(cell, tech, pull_up, &drains(pull_up), near_track, &[])?;
        for (_, x) in pull_up.drains() {
            via2(cell, tech, x, near_track);
            cell.draw(Layer::Metal3, Rect::new(x - tech.strip, supply.y0, x + tech.strip, frame::VDD_BAND.0 + 500));
        }
        if let Some(h_link) = h_link {
            ensure!(g_via + tech.strip + tech.mn_space < h_link - half, "pull-up supply runs into the H link");
        }

        // SOURCE ONTO THE Y TRACK
        strips_to_track(cell, tech, pull_up, &sources(pull_up), y_track, &[pull_down.columns[1]])?;
    }

    Ok(Drawn { y_link, y_link_top })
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
