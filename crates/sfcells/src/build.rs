use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, ensure, Context, Result};
use sfgeom::geom::{Cell, Library};
use sfgeom::abut::AbutmentRule;
use sfgeom::{gds, lefout, Kit};

use crate::cells::{frame_cells, logic, register};
use crate::frame::Frame;
use crate::rows;
use crate::schematic::Schematic;

/// The cell list that sign-off reads too.
pub const CELL_LIST: &str = "signoff/cells.toml";

/// Library cells of the list, and the abutment row that each of them must have there.
pub fn cell_list(text: &str, origin: &str) -> Result<Vec<String>> {
    let value: toml::Value = text.parse().with_context(|| format!("cannot read {origin}"))?;
    let names = value
        .get("library")
        .and_then(|library| library.get("cells"))
        .and_then(|cells| cells.as_array())
        .ok_or_else(|| anyhow!("{origin} has no [library] cells"))?;
    let mut all = Vec::new();
    for name in names {
        let name = name.as_str().ok_or_else(|| anyhow!("{origin}: a cell name is not a string"))?;
        ensure!(!all.iter().any(|known: &String| known == name), "{origin} lists {name} twice");
        all.push(name.to_string());
    }
    let cells: Vec<String> = all.iter().filter(|name| !name.starts_with("sf_row_")).cloned().collect();
    for cell in &cells {
        ensure!(all.contains(&rows::row_name(cell)), "{origin} lists {cell} without {}", rows::row_name(cell));
    }
    for name in all.iter().filter(|name| name.starts_with("sf_row_")) {
        ensure!(cells.iter().any(|cell| &rows::row_name(cell) == name), "{origin} lists {name} without its cell");
    }
    ensure!(cells.iter().any(|cell| cell == "sf_fill"), "{origin} lacks sf_fill, which every row starts with");
    Ok(cells)
}

pub fn load_cell_list(root: &Path) -> Result<Vec<String>> {
    let path = root.join(CELL_LIST);
    let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    cell_list(&text, &path.display().to_string())
}

pub fn schematic_path(root: &Path, cell: &str) -> PathBuf {
    root.join("cells").join(cell).join(format!("{cell}.spice"))
}

fn generate(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    match schematic.name.as_str() {
        "sf_fill" => frame_cells::fill(frame),
        "sf_tap" => frame_cells::tap(frame),
        "sf_inv_4" | "sf_inv_4_cmos" | "sf_nand2_4" | "sf_nand2_4_cmos" => logic::logic(frame, schematic),
        "sf_dfrbp_4" | "sf_dfrbp_4_cmos" => register::register(frame, schematic),
        other => anyhow::bail!("no generator for {other}"),
    }
}

/// Builds every cell and abutment row, and writes GDS, LEF and row netlists under out.
pub fn build(kit: &Kit, root: &Path, out: &Path) -> Result<Library> {
    let frame = Frame::new(kit)?;
    let rule = frame.abutment_rule(kit)?;
    let mut library = Library::new("sfcells");
    let mut schematics = Vec::new();
    let cells = load_cell_list(root)?;

    // LIBRARY CELLS
    for name in &cells {
        let (schematic, cell) = draw_one(&frame, &rule, &schematic_path(root, name), name)?;
        library.add(cell)?;
        schematics.push(schematic);
    }

    // ABUTMENT ROWS
    let mut rows_built = Vec::new();
    for name in &cells {
        let row = rows::layout(&library, name)?;
        let text = rows::netlist(name, &schematics)?;
        let path = out.join("rows").join(format!("{}.spice", row.name));
        write(&path, &text)?;
        rows_built.push(row.name.clone());
        library.add(row)?;
    }

    // VIEWS
    for name in cells.iter().cloned().chain(rows_built) {
        gds::write(&library, &name, &kit.layers, &out.join("gds").join(format!("{name}.gds")))?;
    }
    for name in &cells {
        let cell = library.get(name).expect("built above");
        write(&out.join("lef").join(format!("{name}.lef")), &lefout::abstract_of(cell)?)?;
    }
    Ok(library)
}

fn draw_one(frame: &Frame, rule: &AbutmentRule, path: &Path, name: &str) -> Result<(Schematic, Cell)> {
    let schematic = Schematic::load(path)?;
    ensure!(schematic.name == name, "{} defines {}, not {name}", path.display(), schematic.name);
    let cell = generate(frame, &schematic).with_context(|| format!("cannot draw {name}"))?;
    for shape in &cell.shapes {
        ensure!(shape.rect.on_grid(frame.tech.grid), "{name}: {:?} is off the grid", shape.rect);
    }
    rule.check(name, cell.width, &cell.shapes)?;
    Ok((schematic, cell))
}

/// Draws single cells from schematics in root/cells/CELL/CELL.spice into out/gds, for a study
/// point that is not in the library.
pub fn draw(kit: &Kit, root: &Path, out: &Path, names: &[String]) -> Result<()> {
    let frame = Frame::new(kit)?;
    let rule = frame.abutment_rule(kit)?;
    for name in names {
        let (_, cell) = draw_one(&frame, &rule, &schematic_path(root, name), name)?;
        let mut library = Library::new("sfcells");
        library.add(cell)?;
        gds::write(&library, name, &kit.layers, &out.join("gds").join(format!("{name}.gds")))?;
    }
    Ok(())
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn list(cells: &str) -> Result<Vec<String>> {
        cell_list(&format!("[library]\ncells = [{cells}]\n"), "test")
    }

    #[test]
    fn reads_cells_and_checks_their_rows() {
        let cells = list(r#""sf_inv_4", "sf_fill", "sf_row_inv_4", "sf_row_fill""#).unwrap();
        assert_eq!(cells, ["sf_inv_4", "sf_fill"]);
    }

    #[test]
    fn refuses_a_broken_list() {
        assert!(list(r#""sf_inv_4", "sf_fill", "sf_row_fill""#).is_err());
        assert!(list(r#""sf_fill", "sf_row_fill", "sf_row_inv_4""#).is_err());
        assert!(list(r#""sf_fill", "sf_fill", "sf_row_fill""#).is_err());
        assert!(list(r#""sf_inv_4", "sf_row_inv_4""#).is_err());
        assert!(list("1, 2").is_err());
        assert!(cell_list("[library]\n", "test").is_err());
        assert!(cell_list("cells = [", "test").is_err());
    }
}
