use std::collections::BTreeMap;

use anyhow::{anyhow, bail, ensure, Result};
use sfgeom::geom::{Cell, Label, Layer, Rect};

use super::core::{Island, N_EDGE, P_EDGE};
use crate::cells::output_stage::LANDING;
use crate::devices::{contact, strips_to_rail, via1, via2, Kind};
use crate::frame::{self, Frame};
use crate::tech::Tech;

/// Metal2 rows of the core, one track a net in each region that the net has pins in.
const FIRST_ROW: i64 = 4600;
const ROW_PITCH: i64 = 500;
/// Metal3 risers sit a quarter pitch off the device columns.
const RISER_OFFSET: i64 = 150;
const RISER_PITCH: i64 = 600;
/// Shortest Metal2 track, for the Metal2 area rule.
const SHORTEST: i64 = 700;
/// Half height of the G wire on Metal3 from its inverter to the pull-up.
const G_HALF: i64 = 300;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Region {
    /// under the NMOS, reached by their strips
    N,
    /// between the rows, reached by gate pads
    Channel,
    /// over the PMOS, reached by their strips
    P,
}

impl Region {
    fn rows(self) -> Vec<usize> {
        // NMOS strips reach down from their active, PMOS strips up from theirs. Every other row
        // is taken first, so that two tracks side by side couple only where the region is full.
        let spread = |rows: Vec<usize>| -> Vec<usize> {
            let (first, second): (Vec<(usize, usize)>, Vec<(usize, usize)>) =
                rows.into_iter().enumerate().partition(|(index, _)| index % 2 == 0);
            first.into_iter().chain(second).map(|(_, row)| row).collect()
        };
        match self {
            Region::N => spread((0..=8).rev().collect()),
            Region::Channel => spread((9..=16).collect()),
            Region::P => spread((17..=26).collect()),
        }
    }
}

pub fn row_y(row: usize) -> i64 {
    FIRST_ROW + row as i64 * ROW_PITCH
}

/// Where the core hands S and G to the output stage.
pub struct Outside {
    /// S arrives here on Metal1, at the height of the stage's input trunk
    pub s_origin: (i64, i64),
    /// the pull-up's Metal3 landing, where G ends
    pub g_landing: Option<(i64, i64)>,
}

#[derive(Clone, Copy, Debug)]
enum Pin {
    Column { island: usize, index: usize },
    Gate { island: usize },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Riser {
    None,
    /// a pin's Metal1 riser from the core-side pin row
    Pin(i64),
    Metal3(i64),
}

struct Net {
    name: String,
    pins: Vec<Pin>,
    riser: Riser,
    /// the x where the net leaves the core on its NMOS-region track (S to the stage)
    exit: Option<i64>,
    rows: BTreeMap<Region, usize>,
}

fn region_of(pin: &Pin, islands: &[Island]) -> Region {
    match pin {
        Pin::Gate { .. } => Region::Channel,
        Pin::Column { island, .. } => match islands[*island].kind {
            Kind::N => Region::N,
            Kind::P => Region::P,
        },
    }
}

/// Metal1 of a gate pad row over a device's fingers: a contact on each finger and one Via1.
fn gate_metal(tech: &Tech, island: &Island, y: i64) -> Rect {
    let gates = &island.mos.gates;
    let half = tech.via1 / 2 + tech.via1_end + 30;
    let height = tech.cont / 2 + 80;
    Rect::new(gates[0] - half, y - height, gates[gates.len() - 1] + half, y + height)
}

/// Routes every core net: Metal1 from the strips and gate pads to one Metal2 track in each
/// region that the net has pins in, the tracks joined by the net's pin riser or by a Metal3
/// riser. VSS and VDD strips run to their tap strips.
pub fn route(cell: &mut Cell, frame: &Frame, islands: &[Island], risers: &[(String, i64)], outside: &Outside) -> Result<()> {
    let tech = &frame.tech;
    let half = tech.track / 2;
    ensure!(N_EDGE < row_y(9) && P_EDGE > row_y(16), "the channel rows run into the core's devices");
    let ptap_rail = frame::PTAP_METAL.1 - 100;
    let ntap_rail = frame::NTAP_METAL.0 + 100;

    // NETS AND RAILS
    let mut nets: BTreeMap<String, Net> = BTreeMap::new();
    let add = |name: &str, pin: Pin, nets: &mut BTreeMap<String, Net>| {
        nets.entry(name.to_ascii_uppercase())
            .or_insert_with(|| Net { name: name.to_string(), pins: Vec::new(), riser: Riser::None, exit: None, rows: BTreeMap::new() })
            .pins
            .push(pin);
    };
    for (number, island) in islands.iter().enumerate() {
        let (rail, other, rail_y) = match island.kind {
            Kind::N => ("VSS", "VDD", ptap_rail),
            Kind::P => ("VDD", "VSS", ntap_rail),
        };
        let mut on_rail = Vec::new();
        for (index, net) in island.column_nets().into_iter().enumerate() {
            if net.eq_ignore_ascii_case(rail) {
                on_rail.push(index);
            } else if net.eq_ignore_ascii_case(other) {
                bail!("{}: {} has a terminal on {other}, which its row cannot reach", cell.name, island.device.name);
            } else {
                add(net, Pin::Column { island: number, index }, &mut nets);
            }
        }
        strips_to_rail(cell, tech, &island.mos, &on_rail, rail_y);
        let gate = &island.device.gate;
        ensure!(
            !gate.eq_ignore_ascii_case("VDD") && !gate.eq_ignore_ascii_case("VSS"),
            "{}: {} has its gate on a rail",
            cell.name,
            island.device.name
        );
        add(gate, Pin::Gate { island: number }, &mut nets);
    }
    for (name, x) in risers {
        let net = nets.get_mut(&name.to_ascii_uppercase()).ok_or_else(|| anyhow!("{}: pin {name} reaches no core device", cell.name))?;
        net.riser = Riser::Pin(*x);
    }
    let s = nets.get_mut("S").ok_or_else(|| anyhow!("{}: the core has no S", cell.name))?;
    s.exit = Some(outside.s_origin.0);
    ensure!(
        s.pins.iter().any(|pin| region_of(pin, islands) == Region::N),
        "{}: S has no NMOS drain to take it to the stage",
        cell.name
    );
    for net in nets.values() {
        ensure!(net.pins.len() > 1 || net.riser != Riser::None || net.exit.is_some(), "{}: net {} has one terminal", cell.name, net.name);
    }

    // METAL3 RISERS, G RIGHT OF EVERY OTHER
    let pin_x = |pin: &Pin| match pin {
        Pin::Column { island, index } => islands[*island].mos.columns[*index],
        Pin::Gate { island } => islands[*island].mos.gates[0],
    };
    let mut order: Vec<(i64, String)> = Vec::new();
    for (key, net) in &nets {
        let mut regions: Vec<Region> = net.pins.iter().map(|pin| region_of(pin, islands)).collect();
        regions.sort();
        regions.dedup();
        let needs = regions.len() > 1 || (key == "G" && outside.g_landing.is_some());
        if net.riser == Riser::None && needs {
            let mut xs: Vec<i64> = net.pins.iter().map(pin_x).collect();
            xs.sort();
            let median = xs[xs.len() / 2];
            order.push((if key == "G" { i64::MAX } else { median }, key.clone()));
        }
    }
    order.sort();
    let mut taken: Vec<i64> = Vec::new();
    for (median, key) in order {
        let slot = |x: i64| ((x - RISER_OFFSET + RISER_PITCH / 2).div_euclid(RISER_PITCH)) * RISER_PITCH + RISER_OFFSET;
        let x = if median == i64::MAX {
            let net = &nets[&key];
            let right = net.pins.iter().map(pin_x).max().unwrap_or(0);
            let last = taken.iter().max().copied().unwrap_or(i64::MIN);
            slot(right.max(last + RISER_PITCH))
        } else {
            let wanted = slot(median);
            (0..)
                .flat_map(|step: i64| [wanted + step * RISER_PITCH, wanted - step * RISER_PITCH])
                .find(|x| !taken.contains(x))
                .expect("an unbounded search finds a free slot")
        };
        taken.push(x);
        nets.get_mut(&key).expect("listed above").riser = Riser::Metal3(x);
    }

    // TRACKS
    let mut spans: Vec<(i64, i64, String, Region)> = Vec::new();
    for (key, net) in &nets {
        let mut regions: BTreeMap<Region, (i64, i64)> = BTreeMap::new();
        for pin in &net.pins {
            let region = region_of(pin, islands);
            let (lo, hi) = match pin {
                Pin::Gate { island } => {
                    let metal = gate_metal(tech, &islands[*island], 0);
                    (metal.x0, metal.x1)
                }
                _ => (pin_x(pin) - half, pin_x(pin) + half),
            };
            let span = regions.entry(region).or_insert((lo, hi));
            *span = (span.0.min(lo), span.1.max(hi));
        }
        if let Some(x) = net.exit {
            let span = regions.get_mut(&Region::N).expect("S has an NMOS pin");
            *span = (span.0.min(x - half), span.1.max(x + half));
        }
        let joined = match net.riser {
            Riser::Pin(x) | Riser::Metal3(x) => Some(x),
            Riser::None => None,
        };
        for (region, (lo, hi)) in regions {
            let (mut lo, mut hi) = match joined {
                Some(x) => (lo.min(x - half), hi.max(x + half)),
                None => (lo, hi),
            };
            if hi - lo < SHORTEST {
                let grow = tech.ceil((SHORTEST - (hi - lo) + 1) / 2);
                lo -= grow;
                hi += grow;
            }
            spans.push((lo, hi, key.clone(), region));
        }
    }
    spans.sort();
    let mut used: BTreeMap<usize, Vec<(i64, i64)>> = BTreeMap::new();
    let mut tracks: Vec<(Rect, String, Region)> = Vec::new();
    for (lo, hi, key, region) in spans {
        let row = region
            .rows()
            .into_iter()
            .find(|row| used.get(row).is_none_or(|taken| taken.iter().all(|(a, b)| hi + tech.mn_space <= *a || lo >= b + tech.mn_space)))
            .ok_or_else(|| anyhow!("{}: no free {region:?} track for net {}", cell.name, nets[&key].name))?;
        used.entry(row).or_default().push((lo, hi));
        nets.get_mut(&key).expect("listed").rows.insert(region, row);
        let y = row_y(row);
        tracks.push((Rect::new(lo, y - half, hi, y + half), key, region));
    }
    for (rect, _, _) in &tracks {
        cell.draw(Layer::Metal2, *rect);
    }

    // inner nets carry their names, so that a bench can probe them after a layout fault too
    for (key, net) in &nets {
        if matches!(net.riser, Riser::Pin(_)) {
            continue;
        }
        if let Some((rect, _, _)) = tracks.iter().find(|(_, name, _)| name == key) {
            let (x, y) = rect.center();
            cell.labels.push(Label { layer: Layer::Metal2, text: net.name.clone(), x: tech.snap(x), y });
        }
    }

    // DROPS FROM THE TRACKS
    for net in nets.values() {
        for pin in &net.pins {
            let region = region_of(pin, islands);
            let y = row_y(net.rows[&region]);
            match pin {
                Pin::Column { island, index } => {
                    let mos = &islands[*island].mos;
                    let (x, strip) = (mos.columns[*index], mos.strips[*index]);
                    cell.draw(Layer::Metal1, Rect::new(x - half, strip.y0.min(y - half), x + half, strip.y1.max(y + half)));
                    via1(cell, tech, x, y);
                }
                Pin::Gate { island } => gate_pad(cell, tech, &islands[*island], y),
            }
        }
        match net.riser {
            Riser::Pin(x) => {
                let low = net.rows.values().map(|row| row_y(*row)).min().expect("a net has a track");
                for row in net.rows.values() {
                    via1(cell, tech, x, row_y(*row));
                }
                if !net.name.eq_ignore_ascii_case("D") {
                    let top = frame::core_pin_y() + half;
                    cell.draw(Layer::Metal1, Rect::new(x - half, low - half, x + half, top));
                }
            }
            Riser::Metal3(x) => {
                let ys: Vec<i64> = net.rows.values().map(|row| row_y(*row)).collect();
                for y in &ys {
                    via2(cell, tech, x, *y);
                }
                let (low, high) = (ys.iter().min().copied().unwrap_or(0), ys.iter().max().copied().unwrap_or(0));
                cell.draw(Layer::Metal3, Rect::new(x - half, low - half, x + half, high.max(low + SHORTEST) + half));
            }
            Riser::None => {}
        }
    }

    // S TO THE STAGE'S TRUNK, G TO THE PULL-UP
    let s = &nets["S"];
    let (x, trunk_y) = outside.s_origin;
    let y = row_y(s.rows[&Region::N]);
    via1(cell, tech, x, y);
    cell.draw(Layer::Metal1, Rect::new(x - half, y - half, x + half, trunk_y + tech.cont / 2 + tech.m1_end));
    if let Some((landing, landing_y)) = outside.g_landing {
        let g = nets.get("G").ok_or_else(|| anyhow!("{}: the core has no G", cell.name))?;
        let Riser::Metal3(x) = g.riser else {
            bail!("{}: G has no Metal3 riser", cell.name);
        };
        let (low, high) = (row_y(g.rows[&Region::N]), row_y(g.rows[&Region::P]));
        ensure!(low + G_HALF < landing_y && high - G_HALF > landing_y, "{}: the G riser does not pass the G wire", cell.name);
        cell.draw(Layer::Metal3, Rect::new(x - half, landing_y - G_HALF, landing + LANDING / 2, landing_y + G_HALF));
    }
    Ok(())
}

/// A contacted poly pad row at y over the fingers of a device, its poly joined to every finger.
fn gate_pad(cell: &mut Cell, tech: &Tech, island: &Island, y: i64) {
    let mos = &island.mos;
    let pad = tech.cont / 2 + tech.cont_in_poly;
    let edge = mos.gate_edge();
    for x in &mos.gates {
        cell.draw(Layer::GatPoly, Rect::new(x - mos.length / 2, edge.min(y), x + mos.length / 2, edge.max(y)));
        contact(cell, tech, *x, y);
    }
    let (first, last) = (mos.gates[0], mos.gates[mos.gates.len() - 1]);
    cell.draw(Layer::GatPoly, Rect::new(first - pad, y - pad, last + pad, y + pad));
    cell.draw(Layer::Metal1, gate_metal(tech, island, y));
    via1(cell, tech, first, y);
}
