use std::fmt::Write;

use anyhow::{anyhow, Result};
use sfgeom::geom::{Cell, Direction, Layer, Library, Orientation, PinUse, Rect};

use crate::frame;
use crate::schematic::Schematic;

/// Instances of an abutment row for cell X, left to right.
pub fn sequence(cell: &str) -> Vec<(String, Orientation)> {
    vec![
        ("sf_fill".to_string(), Orientation::N),
        (cell.to_string(), Orientation::N),
        (cell.to_string(), Orientation::N),
        (cell.to_string(), Orientation::FN),
        (cell.to_string(), Orientation::N),
        ("sf_fill".to_string(), Orientation::FN),
    ]
}

pub fn row_name(cell: &str) -> String {
    format!("sf_row_{}", cell.trim_start_matches("sf_"))
}

fn is_supply(name: &str) -> bool {
    name == "VDD" || name == "VSS"
}

/// The row's port of a cell pin: supplies are shared, signal pins are numbered by position.
fn row_port(pin: &str, position: usize) -> String {
    if is_supply(pin) {
        pin.to_string()
    } else {
        format!("{pin}_{position}")
    }
}

/// Places the row and labels every port in its top cell.
pub fn layout(library: &Library, cell: &str) -> Result<Cell> {
    let slots = sequence(cell);
    let mut width = 0;
    let mut row = Cell::new(&row_name(cell), 0, frame::HEIGHT);
    for (position, (name, orientation)) in slots.iter().enumerate() {
        let child = library
            .get(name)
            .ok_or_else(|| anyhow!("row of {cell} needs {name}, which is not built"))?;
        row.place(name, width, 0, *orientation);
        if name == cell {
            for pin in child.pins.iter().filter(|pin| !is_supply(&pin.name)) {
                let rect = pin.rects[0].place(width, 0, *orientation, child.width);
                row.add_pin(&row_port(&pin.name, position), pin.direction, pin.usage, pin.layer, rect);
            }
        }
        width += child.width;
    }
    row.width = width;
    row.draw_boundary();
    row.add_pin("VSS", Direction::Inout, PinUse::Ground, Layer::Metal3, Rect::new(0, frame::VSS_BAND.0, width, frame::VSS_BAND.1));
    row.add_pin("VDD", Direction::Inout, PinUse::Power, Layer::Metal3, Rect::new(0, frame::VDD_BAND.0, width, frame::VDD_BAND.1));
    Ok(row)
}

/// The row's netlist, composed from the cell schematics in the order of the layout.
pub fn netlist(cell: &str, schematics: &[Schematic]) -> Result<String> {
    let find = |name: &str| {
        schematics
            .iter()
            .find(|schematic| schematic.name == name)
            .ok_or_else(|| anyhow!("no schematic of {name}"))
    };
    let name = row_name(cell);
    let mut ports: Vec<String> = Vec::new();
    let mut body = String::new();
    for (position, (child, _)) in sequence(cell).iter().enumerate() {
        let schematic = find(child)?;
        let nodes: Vec<String> = schematic.ports.iter().map(|pin| row_port(pin, position)).collect();
        for node in &nodes {
            if !is_supply(node) && !ports.contains(node) {
                ports.push(node.clone());
            }
        }
        let _ = writeln!(body, "x{position} {} {child}", nodes.join(" "));
    }
    ports.push("VDD".to_string());
    ports.push("VSS".to_string());
    let mut text = String::new();
    let _ = writeln!(text, "* {name}: written by `sfcells build` (crates/sfcells/src/rows.rs) from the cell schematics");
    let _ = writeln!(text, ".subckt {name} {}", ports.join(" "));
    text.push_str(&body);
    text.push_str(".ends\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn row_netlist_numbers_signal_ports() {
        let inverter = Schematic::parse(".subckt sf_inv_4 A Y VDD VSS\n.ends\n", "inv").unwrap();
        let fill = Schematic::parse(".subckt sf_fill VDD VSS\n.ends\n", "fill").unwrap();
        let text = netlist("sf_inv_4", &[inverter, fill]).unwrap();
        assert!(text.contains(".subckt sf_row_inv_4 A_1 Y_1 A_2 Y_2 A_3 Y_3 A_4 Y_4 VDD VSS\n"), "{text}");
        assert!(text.contains("x0 VDD VSS sf_fill\n"));
        assert!(text.contains("x3 A_3 Y_3 VDD VSS sf_inv_4\n"));
    }

    #[test]
    fn row_of_a_missing_cell_fails() {
        let fill = Schematic::parse(".subckt sf_fill VDD VSS\n.ends\n", "fill").unwrap();
        assert!(netlist("sf_inv_4", &[fill]).is_err());
    }
}
