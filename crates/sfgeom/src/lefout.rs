use std::fmt::Write;

use anyhow::{bail, Result};

use crate::antenna::net_areas;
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

/// The separate pieces of a pin, each in the order its rectangles were drawn.
fn pieces(rects: &[Rect]) -> Vec<Vec<&Rect>> {
    let mut piece_of: Vec<usize> = (0..rects.len()).collect();
    for i in 0..rects.len() {
        for j in 0..i {
            if rects[i].touches(&rects[j]) && piece_of[i] != piece_of[j] {
                let (from, to) = (piece_of[i].max(piece_of[j]), piece_of[i].min(piece_of[j]));
                for piece in piece_of.iter_mut().filter(|piece| **piece == from) {
                    *piece = to;
                }
            }
        }
    }
    let mut firsts: Vec<usize> = piece_of.clone();
    firsts.sort();
    firsts.dedup();
    firsts
        .iter()
        .map(|first| rects.iter().zip(&piece_of).filter(|(_, piece)| *piece == first).map(|(rect, _)| rect).collect())
        .collect()
}

fn square_um(value: i64) -> String {
    format!("{:.4}", value as f64 * 1e-6)
}

/// LEF abstract of a block: size, pins on their metal with their antenna areas, and every other
/// metal shape as an obstruction.
pub fn abstract_of(cell: &Cell) -> Result<String> {
    let mut out = String::new();
    let _ = writeln!(out, "# {}: written by `sfcells build` (crates/sfgeom/src/lefout.rs)", cell.name);
    out.push_str("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n");
    let _ = writeln!(out, "MACRO {}", cell.name);
    out.push_str("  CLASS BLOCK ;\n");
    out.push_str("  ORIGIN 0.000 0.000 ;\n");
    let _ = writeln!(out, "  FOREIGN {} 0.000 0.000 ;", cell.name);
    let _ = writeln!(out, "  SIZE {} BY {} ;", um(cell.width), um(cell.height));
    // the pad side must face the pads, so each side of the die takes two of the eight (doc/frame.md)
    out.push_str("  SYMMETRY X Y R90 ;\n");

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
        } else {
            let areas = net_areas(cell, &pin.name)?;
            if pin.direction == Direction::Input && areas.gate == 0 {
                bail!("{}: input {} reaches no gate", cell.name, pin.name);
            }
            if pin.direction == Direction::Output && areas.diffusion == 0 {
                bail!("{}: output {} reaches no diffusion", cell.name, pin.name);
            }
            // every gate and diffusion is reached through Metal1, as in the kit's LEF
            let layer = Layer::Metal1.kit_name();
            if areas.gate > 0 {
                out.push_str("    ANTENNAMODEL OXIDE1 ;\n");
                let _ = writeln!(out, "    ANTENNAGATEAREA {} LAYER {layer} ;", square_um(areas.gate));
            }
            if areas.diffusion > 0 {
                let _ = writeln!(out, "    ANTENNADIFFAREA {} LAYER {layer} ;", square_um(areas.diffusion));
            }
        }
        for piece in pieces(&pin.rects) {
            out.push_str("    PORT\n");
            let _ = writeln!(out, "      LAYER {} ;", pin.layer.kit_name());
            for rect in piece {
                rect_line(&mut out, "        ", rect);
            }
            out.push_str("    END\n");
        }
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
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::antenna::fixture::{device, drain_pin, gate_pin};

    #[test]
    fn pins_and_obstructions_are_written() {
        let mut cell = Cell::new("demo", 80000, 22680);
        cell.add_pin("A", Direction::Inout, PinUse::Signal, Layer::Metal2, Rect::new(39660, 0, 40340, 900));
        cell.draw(Layer::Metal1, Rect::new(1000, 1000, 2000, 2000));
        let text = abstract_of(&cell).unwrap();
        assert!(text.contains("SIZE 80.000 BY 22.680 ;"));
        assert!(text.contains("RECT 39.660 0.000 40.340 0.900 ;"));
        assert!(text.contains("OBS\n    LAYER Metal1 ;\n      RECT 1.000 1.000 2.000 2.000 ;"));
        assert!(!text.contains("LAYER Metal2 ;\n      RECT 39.660"), "a pin shape must not be an obstruction");
    }

    fn ports_of(text: &str, pin: &str) -> Vec<String> {
        let body = text.split(&format!("  PIN {pin}\n")).nth(1).unwrap();
        let body = body.split(&format!("  END {pin}\n")).next().unwrap();
        body.split("    PORT\n").skip(1).map(|port| port.split("    END\n").next().unwrap().to_string()).collect()
    }

    /// Ports are split the same way on every pin, so a supply pin, which is not traced, stands in.
    fn demo_with_pin(rects: &[Rect]) -> String {
        let mut cell = Cell::new("demo", 80000, 22680);
        for rect in rects {
            cell.add_pin("A", Direction::Inout, PinUse::Power, Layer::Metal2, *rect);
        }
        abstract_of(&cell).unwrap()
    }

    fn antenna_lines(text: &str, pin: &str) -> Vec<String> {
        let body = text.split(&format!("  PIN {pin}\n")).nth(1).unwrap();
        let body = body.split("    PORT\n").next().unwrap();
        body.lines().filter(|line| line.contains("ANTENNA")).map(str::to_string).collect()
    }

    #[test]
    fn antenna_areas_follow_the_kit_form() {
        let mut cell = Cell::new("demo", 10000, 10000);
        let (gate, drain) = device(&mut cell, 1000, 2000);
        gate_pin(&mut cell, &gate, "A");
        drain_pin(&mut cell, &drain, "Y");
        cell.add_pin("VDD", Direction::Inout, PinUse::Power, Layer::Metal3, Rect::new(0, 9000, 10000, 10000));
        let text = abstract_of(&cell).unwrap();
        assert_eq!(
            antenna_lines(&text, "A"),
            ["    ANTENNAMODEL OXIDE1 ;", "    ANTENNAGATEAREA 0.2600 LAYER Metal1 ;"]
        );
        assert_eq!(antenna_lines(&text, "Y"), ["    ANTENNADIFFAREA 0.8700 LAYER Metal1 ;"]);
        assert!(antenna_lines(&text, "VDD").is_empty());
    }

    #[test]
    fn pins_that_reach_no_device_are_refused() {
        let mut input = Cell::new("demo", 10000, 10000);
        input.add_pin("A", Direction::Input, PinUse::Signal, Layer::Metal2, Rect::new(0, 0, 500, 500));
        assert!(abstract_of(&input).unwrap_err().to_string().contains("input A reaches no gate"));

        let mut output = Cell::new("demo", 10000, 10000);
        let (gate, _) = device(&mut output, 1000, 1000);
        gate_pin(&mut output, &gate, "A");
        output.add_pin("Y", Direction::Output, PinUse::Signal, Layer::Metal2, Rect::new(5000, 0, 5500, 500));
        assert!(abstract_of(&output).unwrap_err().to_string().contains("output Y reaches no diffusion"));
    }

    #[test]
    fn separate_pieces_are_separate_ports() {
        let text = demo_with_pin(&[Rect::new(39660, 0, 40340, 900), Rect::new(39660, 21720, 40340, 22680)]);
        let ports = ports_of(&text, "A");
        assert_eq!(ports.len(), 2);
        assert!(ports[0].contains("RECT 39.660 0.000 40.340 0.900 ;"));
        assert!(ports[1].contains("RECT 39.660 21.720 40.340 22.680 ;"));
        assert!(ports.iter().all(|port| port.matches("LAYER Metal2 ;").count() == 1));
    }

    #[test]
    fn touching_rectangles_stay_one_port() {
        let edge = demo_with_pin(&[Rect::new(0, 0, 1000, 500), Rect::new(1000, 0, 2000, 500)]);
        assert_eq!(ports_of(&edge, "A").len(), 1);
        let overlap = demo_with_pin(&[Rect::new(0, 0, 1000, 500), Rect::new(500, 200, 700, 3000)]);
        assert_eq!(ports_of(&overlap, "A").len(), 1);
    }

    #[test]
    fn corners_alone_do_not_join() {
        let text = demo_with_pin(&[Rect::new(0, 0, 1000, 500), Rect::new(1000, 500, 2000, 1000)]);
        assert_eq!(ports_of(&text, "A").len(), 2);
    }

    #[test]
    fn a_bridge_joins_pieces_in_any_order() {
        let left = Rect::new(0, 0, 1000, 500);
        let right = Rect::new(3000, 0, 4000, 500);
        let bridge = Rect::new(900, 100, 3100, 400);
        let far = Rect::new(9000, 0, 9500, 500);
        for order in [[left, right, bridge, far], [bridge, far, right, left], [far, left, bridge, right]] {
            let ports = ports_of(&demo_with_pin(&order), "A");
            assert_eq!(ports.len(), 2, "order {order:?}");
            let joined = ports.iter().find(|port| port.contains("RECT 0.900 0.100 3.100 0.400 ;")).unwrap();
            assert_eq!(joined.matches("RECT").count(), 3);
        }
    }

    #[test]
    fn symmetry_allows_every_side_of_the_die() {
        let text = demo_with_pin(&[Rect::new(39660, 0, 40340, 900)]);
        assert!(text.contains("  SYMMETRY X Y R90 ;\n"));
    }

    #[test]
    fn micrometres_keep_three_decimals() {
        assert_eq!(um(22680), "22.680");
        assert_eq!(um(5), "0.005");
        assert_eq!(um(-1200), "-1.200");
    }
}
