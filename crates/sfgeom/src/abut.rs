use std::collections::BTreeMap;

use anyhow::{bail, Result};

use crate::geom::{Layer, Purpose, Rect, Shape};
use crate::rules::RuleTable;

/// A y range on which every cell draws its layer from side to side.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct FixedRange {
    pub layer: Layer,
    pub y0: i64,
    pub y1: i64,
}

/// Kit spacing rules that bound a layer across a cell side. A metal keeps half of its
/// largest spacing, wide-metal rules included, because a neighbour's shape may be wide.
fn spacing_rules(layer: Layer) -> &'static [&'static str] {
    match layer {
        Layer::Activ => &["Act_b"],
        Layer::GatPoly => &["Gat_b"],
        Layer::Cont => &["Cnt_b"],
        Layer::PSd => &["pSD_b"],
        Layer::NWell => &["NW_b"],
        Layer::Metal1 => &["M1_b", "M1_e", "M1_f"],
        Layer::Via1 => &["V1_b"],
        Layer::Metal2 | Layer::Metal3 => &["Mn_b", "Mn_e", "Mn_f"],
        Layer::Via2 => &["Vn_b"],
        Layer::PrBoundary => &[],
    }
}

pub struct AbutmentRule {
    spacing: BTreeMap<Layer, i64>,
    grid: i64,
    pub fixed: Vec<FixedRange>,
}

impl AbutmentRule {
    pub fn new(rules: &RuleTable, fixed: Vec<FixedRange>) -> Result<AbutmentRule> {
        let grid = rules.grid_nm()?;
        let mut spacing = BTreeMap::new();
        for layer in Layer::ALL {
            let mut largest = 0;
            for name in spacing_rules(layer) {
                largest = largest.max(rules.nm(name)?);
            }
            spacing.insert(layer, largest);
        }
        Ok(AbutmentRule { spacing, grid, fixed })
    }

    pub fn spacing(&self, layer: Layer) -> i64 {
        self.spacing[&layer]
    }

    /// Half the spacing, rounded up to the grid.
    pub fn keep_out(&self, layer: Layer) -> i64 {
        let half = (self.spacing(layer) + 1) / 2;
        (half + self.grid - 1) / self.grid * self.grid
    }

    fn inside_fixed(&self, layer: Layer, rect: &Rect) -> bool {
        self.fixed
            .iter()
            .any(|range| range.layer == layer && rect.y0 >= range.y0 && rect.y1 <= range.y1)
    }

    /// Refuses a cell whose shapes could break a spacing rule against any neighbour.
    pub fn check(&self, name: &str, width: i64, shapes: &[Shape]) -> Result<()> {
        let mut faults = Vec::new();
        let drawn: Vec<&Shape> = shapes.iter().filter(|shape| shape.purpose == Purpose::Drawing).collect();

        // FIXED RANGES CROSS BOTH SIDES
        for range in &self.fixed {
            let full = Rect::new(0, range.y0, width, range.y1);
            let crossing = drawn
                .iter()
                .any(|shape| shape.layer == range.layer && shape.rect.contains(&full));
            if !crossing {
                faults.push(format!(
                    "{} is not drawn from side to side on y = {} to {} nm",
                    range.layer.kit_name(),
                    range.y0,
                    range.y1
                ));
            }
        }

        // EVERY OTHER SHAPE NEAR A SIDE
        for shape in &drawn {
            let rect = shape.rect;
            let layer = shape.layer;
            if rect.x0 < 0 || rect.x1 > width {
                faults.push(format!("{} shape {:?} reaches past the cell", layer.kit_name(), rect));
                continue;
            }
            let touches = rect.x0 == 0 || rect.x1 == width;
            if self.inside_fixed(layer, &rect) {
                continue;
            }
            if touches {
                faults.push(format!(
                    "{} shape {:?} reaches a side off the frame's fixed ranges",
                    layer.kit_name(),
                    rect
                ));
                continue;
            }
            let gap = rect.x0.min(width - rect.x1);
            if gap < self.keep_out(layer) {
                faults.push(format!(
                    "{} shape {:?} is {} nm from a side, under the {} nm half spacing",
                    layer.kit_name(),
                    rect,
                    gap,
                    self.keep_out(layer)
                ));
            }
        }

        if !faults.is_empty() {
            let shown = faults.len().min(12);
            bail!(
                "cell {name} breaks the abutment rule in {} places:\n  {}",
                faults.len(),
                faults[..shown].join("\n  ")
            );
        }
        Ok(())
    }
}
