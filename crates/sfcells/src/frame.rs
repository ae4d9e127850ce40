use anyhow::{ensure, Result};
use sfgeom::abut::{AbutmentRule, FixedRange};
use sfgeom::geom::{Cell, Direction, Layer, PinUse, Rect};
use sfgeom::Kit;

use crate::devices::{contact, cut_positions, via1, via2};
use crate::tech::Tech;

pub const HEIGHT: i64 = 22680;
pub const VSS_BAND: (i64, i64) = (1200, 4200);
pub const VDD_BAND: (i64, i64) = (18480, 21480);
/// Kept 1.38 um under the core edge, so that a core row whose NWell overhangs that edge
/// by 0.39 um (as the kit's cells do) still keeps NW_b to ours.
pub const NWELL: (i64, i64) = (11340, 21300);
pub const PTAP_ACTIVE: (i64, i64) = (1500, 3900);
pub const PTAP_PSD: (i64, i64) = (1200, 4200);
pub const NTAP_ACTIVE: (i64, i64) = (18780, 21060);
pub const PMOS_PSD: (i64, i64) = (11340, 18180);
pub const NMOS_GATE_EDGE: i64 = 9600;
pub const PMOS_GATE_EDGE: i64 = 12700;
pub const NMOS_LOWEST: i64 = 5200;
pub const PMOS_HIGHEST: i64 = 17700;
pub const PIN_WIDTH: i64 = 680;
pub const SLOT_PITCH: i64 = 4000;
/// Pin rectangles stop one wide-metal space short of the bands.
pub const PAD_PIN: (i64, i64) = (0, 900);
pub const CORE_PIN: (i64, i64) = (21720, 22680);
pub const PTAP_METAL: (i64, i64) = (1550, 3850);
pub const NTAP_METAL: (i64, i64) = (18830, 21010);
/// Space between a tap strip's Metal1 and a signal that crosses it on Metal1.
pub const CROSSING_SPACE: i64 = 455;

pub struct Frame {
    pub width: i64,
    /// Tap strips stop this far from each side, so that a lone cell or a row end keeps
    /// NW_e and pSD_c1 around them and two neighbours keep Act_b between them.
    pub tap_inset: i64,
    /// Least distance of Metal1 that does not cross a side, from the abutment rule.
    pub metal_keep_out: i64,
    pub pad_pin: Rect,
    pub tech: Tech,
}

impl Frame {
    pub fn new(kit: &Kit) -> Result<Frame> {
        let tech = Tech::new(&kit.rules)?;
        let width = kit.pad_pitch;
        let axis = width / 2;

        // PAD-SIDE PIN COVERS P2C IN N AND FN
        let (lo, hi) = kit.p2c_span;
        let (mirror_lo, mirror_hi) = (width - hi, width - lo);
        let reach = [axis - lo, hi - axis, axis - mirror_lo, mirror_hi - axis]
            .into_iter()
            .max()
            .unwrap_or(0);
        let half = tech.ceil((reach + tech.grid).max(PIN_WIDTH / 2));
        let pad_pin = Rect::new(axis - half, PAD_PIN.0, axis + half, PAD_PIN.1);
        ensure!(
            pad_pin.x0 <= lo.min(mirror_lo) && pad_pin.x1 >= hi.max(mirror_hi),
            "pad-side pin {pad_pin:?} does not cover p2c in both orientations"
        );
        let half_space = (tech.active_space + 1) / 2;
        let tap_inset = tech.ceil(kit.rules.nm("NW_e")?.max(kit.rules.nm("pSD_c1")?).max(half_space));
        let metal_keep_out = AbutmentRule::new(&kit.rules, Frame::fixed_ranges())?.keep_out(Layer::Metal1);
        Ok(Frame {
            width,
            tap_inset,
            metal_keep_out,
            pad_pin,
            tech,
        })
    }

    pub fn axis(&self) -> i64 {
        self.width / 2
    }

    pub fn fixed_ranges() -> Vec<FixedRange> {
        let mut ranges = Vec::new();
        for layer in [Layer::Metal2, Layer::Metal3] {
            for (y0, y1) in [VSS_BAND, VDD_BAND] {
                ranges.push(FixedRange { layer, y0, y1 });
            }
        }
        ranges.push(FixedRange { layer: Layer::NWell, y0: NWELL.0, y1: NWELL.1 });
        ranges.push(FixedRange { layer: Layer::PSd, y0: PTAP_PSD.0, y1: PTAP_PSD.1 });
        ranges.push(FixedRange { layer: Layer::PSd, y0: PMOS_PSD.0, y1: PMOS_PSD.1 });
        ranges
    }

    pub fn abutment_rule(&self, kit: &Kit) -> Result<AbutmentRule> {
        AbutmentRule::new(&kit.rules, Frame::fixed_ranges())
    }

    /// Centre of the first core-side slot at or right of x (slots every SLOT_PITCH).
    pub fn slot_at_or_right_of(&self, x: i64) -> i64 {
        (x + SLOT_PITCH - 1).div_euclid(SLOT_PITCH) * SLOT_PITCH
    }

    /// Bands, wells, implants and tap strips. Metal1 over the taps leaves a gap around each
    /// x span in crossings, where a signal passes the band on Metal1.
    pub fn draw(&self, cell: &mut Cell, crossings: &[(i64, i64)]) {
        let tech = &self.tech;
        let width = self.width;
        let keep = self.metal_keep_out;

        cell.draw_boundary();

        // WELLS AND IMPLANTS
        cell.draw(Layer::NWell, Rect::new(0, NWELL.0, width, NWELL.1));
        cell.draw(Layer::PSd, Rect::new(0, PTAP_PSD.0, width, PTAP_PSD.1));
        cell.draw(Layer::PSd, Rect::new(0, PMOS_PSD.0, width, PMOS_PSD.1));
        let inset = self.tap_inset;
        cell.draw(Layer::Activ, Rect::new(inset, PTAP_ACTIVE.0, width - inset, PTAP_ACTIVE.1));
        cell.draw(Layer::Activ, Rect::new(inset, NTAP_ACTIVE.0, width - inset, NTAP_ACTIVE.1));

        // SUPPLY BANDS
        for (band, name, usage) in [(VSS_BAND, "VSS", PinUse::Ground), (VDD_BAND, "VDD", PinUse::Power)] {
            cell.draw(Layer::Metal2, Rect::new(0, band.0, width, band.1));
            cell.add_pin(name, Direction::Inout, usage, Layer::Metal3, Rect::new(0, band.0, width, band.1));
            let margin = 2 * tech.via2;
            let pitch = tech.via2 + tech.via2_space;
            for y in cut_positions(band.0 + margin, band.1 - margin, tech.via2, 2 * pitch) {
                for x in cut_positions(2 * tech.via2, width - 2 * tech.via2, tech.via2, 2 * pitch) {
                    via2(cell, tech, x, y);
                }
            }
        }

        // TAP STRIPS
        let mut gaps: Vec<(i64, i64)> = crossings.iter().map(|(x0, x1)| (x0 - CROSSING_SPACE, x1 + CROSSING_SPACE)).collect();
        gaps.sort();
        let mut islands = Vec::new();
        let mut start = keep;
        for (lo, hi) in gaps {
            if lo > start {
                islands.push((start, lo));
            }
            start = start.max(hi);
        }
        if width - keep > start {
            islands.push((start, width - keep));
        }
        for (metal, active) in [(PTAP_METAL, PTAP_ACTIVE), (NTAP_METAL, NTAP_ACTIVE)] {
            for (x0, x1) in &islands {
                cell.draw(Layer::Metal1, Rect::new(*x0, metal.0, *x1, metal.1));
                let cont_pitch = 2 * (tech.cont + tech.cont_space);
                for y in cut_positions(active.0 + 2 * tech.cont, active.1 - 2 * tech.cont, tech.cont, 5 * tech.cont) {
                    for x in cut_positions(x0 + tech.cont, x1 - tech.cont, tech.cont, cont_pitch) {
                        contact(cell, tech, x, y);
                    }
                }
                let via_pitch = 2 * (tech.via1 + tech.via1_space);
                for y in cut_positions(metal.0 + 3 * tech.via1, metal.1 - 3 * tech.via1, tech.via1, 4 * tech.via1) {
                    for x in cut_positions(x0 + tech.via1, x1 - tech.via1, tech.via1, via_pitch) {
                        via1(cell, tech, x, y);
                    }
                }
            }
        }
    }

    /// A signal pin of Metal2 in the core-side strip, centred on x.
    pub fn core_pin(&self, cell: &mut Cell, name: &str, direction: Direction, x: i64) -> Rect {
        self.wide_core_pin(cell, name, direction, (x - PIN_WIDTH / 2, x + PIN_WIDTH / 2))
    }

    /// A core-side pin over the x span given, for an output that takes more cuts than a
    /// narrow pin holds.
    pub fn wide_core_pin(&self, cell: &mut Cell, name: &str, direction: Direction, span: (i64, i64)) -> Rect {
        let rect = Rect::new(span.0, CORE_PIN.0, span.1, CORE_PIN.1);
        cell.add_pin(name, direction, PinUse::Signal, Layer::Metal2, rect);
        rect
    }

    pub fn pad_pin(&self, cell: &mut Cell, name: &str, direction: Direction) -> Rect {
        cell.add_pin(name, direction, PinUse::Signal, Layer::Metal2, self.pad_pin);
        self.pad_pin
    }

    /// Metal1 from a pin's Via1 at y_pin to y_to on the vertical line x.
    pub fn riser(&self, cell: &mut Cell, x: i64, y_pin: i64, y_to: i64) {
        let tech = &self.tech;
        via1(cell, tech, x, y_pin);
        let half = tech.strip / 2;
        cell.draw(Layer::Metal1, Rect::new(x - half, y_pin.min(y_to) - half, x + half, y_pin.max(y_to) + half));
    }
}

pub fn pad_pin_y() -> i64 {
    (PAD_PIN.0 + PAD_PIN.1) / 2
}

/// The Via1 under a core-side pin sits low in the pin, so that its Metal1 stays 0.64 um
/// under the core edge. A core row's VDD rail reaches 0.22 um across that edge, and
/// M1.b must hold to it.
pub fn core_pin_y() -> i64 {
    CORE_PIN.0 + 180
}
