use std::fmt::Write;

use crate::geom::{Cell, Direction, Layer, PinUse, Purpose, Rect};

fn um(value: i64) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let value = value.abs();
    format!("{sign}{}.{:03}", value / 1000, value % 1000)
}

fn rect_line(out: &mut String, indent: &str, rect: &Rect) {
    let _ = writeln!(
        out,
        "{indent}RECT {} {} {} {} ;",
        um(rect.x0),
        um(rect.y0),
        um(rect.x1),
        um(rect.y1)
    );
}

/// LEF abstract of a block: size, pins on their metal, and every other metal shape as an obstruction.
pub fn abstract_of(cell: &Cell) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# {}: written by `sfcells build` (crates/sfgeom/src/lefout.rs)", cell.name);
    out.push_str("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n");
    let _ = writeln!(out, "MACRO {}", cell.name);
    out.push_str("  CLASS BLOCK ;\n");
    out.push_str("  ORIGIN 0.000 0.000 ;\n");
    let _ = writeln!(out, "  FOREIGN {} 0.000 0.000 ;", cell.name);
    let _ = writeln!(out, "  SIZE {} BY {} ;", um(cell.width), um(cell.height));
    // FN only: the pad side must keep facing the pads
    out.push_str("  SYMMETRY Y ;\n");

    // PINS
    for pin in &cell.pins {
        let _ = writeln!(out, "  PIN {}", pin.name);
        let direction = match pin.direction {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        };
        let usage = match pin.usage {
            PinUse::Signal => "SIGNAL",
            PinUse::Power => "POWER",
            PinUse::Ground => "GROUND",
        };
        let _ = writeln!(out, "    DIRECTION {direction} ;");
        let _ = writeln!(out, "    USE {usage} ;");
        if pin.usage != PinUse::Signal {
            out.push_str("    SHAPE ABUTMENT ;\n");
        }
        out.push_str("    PORT\n");
        let _ = writeln!(out, "      LAYER {} ;", pin.layer.kit_name());
        for rect in &pin.rects {
            rect_line(&mut out, "        ", rect);
        }
        out.push_str("    END\n");
        let _ = writeln!(out, "  END {}", pin.name);
    }

    // OBSTRUCTIONS
    let pin_shapes: Vec<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|shape| shape.purpose == Purpose::Pin)
        .map(|shape| (shape.layer, shape.rect))
        .collect();
    let mut obstruction = String::new();
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let mut rects: Vec<Rect> = cell
            .shapes_on(layer)
            .filter(|rect| !pin_shapes.contains(&(layer, **rect)))
            .copied()
            .collect();
        rects.sort();
        rects.dedup();
        if rects.is_empty() {
            continue;
        }
        let _ = writeln!(obstruction, "    LAYER {} ;", layer.kit_name());
        for rect in &rects {
            rect_line(&mut obstruction, "      ", rect);
        }
    }
    if !obstruction.is_empty() {
        out.push_str("  OBS\n");
        out.push_str(&obstruction);
        out.push_str("  END\n");
    }
    let _ = writeln!(out, "END {}\n\nEND LIBRARY", cell.name);
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pins_and_obstructions_are_written() {
        let mut cell = Cell::new("demo", 80000, 22680);
        cell.add_pin("A", Direction::Input, PinUse::Signal, Layer::Metal2, Rect::new(39660, 0, 40340, 900));
        cell.draw(Layer::Metal1, Rect::new(1000, 1000, 2000, 2000));
        let text = abstract_of(&cell);
        assert!(text.contains("SIZE 80.000 BY 22.680 ;"));
        assert!(text.contains("RECT 39.660 0.000 40.340 0.900 ;"));
        assert!(text.contains("OBS\n    LAYER Metal1 ;\n      RECT 1.000 1.000 2.000 2.000 ;"));
        assert!(!text.contains("LAYER Metal2 ;\n      RECT 39.660"), "a pin shape must not be an obstruction");
    }

    #[test]
    fn micrometres_keep_three_decimals() {
        assert_eq!(um(22680), "22.680");
        assert_eq!(um(5), "0.005");
        assert_eq!(um(-1200), "-1.200");
    }
}
