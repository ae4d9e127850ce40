use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use sfgeom::geom::{Cell, Library};
use sfgeom::{gds, lefout, Kit};

use crate::cells::{frame_cells, inverter};
use crate::frame::Frame;
use crate::rows;
use crate::schematic::Schematic;

/// Library cells of this release, in build order.
pub const CELLS: [&str; 4] = ["sf_fill", "sf_tap", "sf_inv_4", "sf_inv_4_cmos"];

pub fn schematic_path(root: &Path, cell: &str) -> PathBuf {
    root.join("cells").join(cell).join(format!("{cell}.spice"))
}

fn generate(frame: &Frame, schematic: &Schematic) -> Result<Cell> {
    match schematic.name.as_str() {
        "sf_fill" => frame_cells::fill(frame),
        "sf_tap" => frame_cells::tap(frame),
        "sf_inv_4" | "sf_inv_4_cmos" => inverter::inverter(frame, schematic),
        other => anyhow::bail!("no generator for {other}"),
    }
}

/// Builds every cell and abutment row, and writes GDS, LEF and row netlists under out.
pub fn build(kit: &Kit, root: &Path, out: &Path) -> Result<Library> {
    let frame = Frame::new(kit)?;
    let rule = frame.abutment_rule(kit)?;
    let mut library = Library::new("sfcells");
    let mut schematics = Vec::new();

    // LIBRARY CELLS
    for name in CELLS {
        let schematic = Schematic::load(&schematic_path(root, name))?;
        anyhow::ensure!(schematic.name == name, "{} defines {}, not {name}", schematic_path(root, name).display(), schematic.name);
        let cell = generate(&frame, &schematic).with_context(|| format!("cannot draw {name}"))?;
        for shape in &cell.shapes {
            anyhow::ensure!(shape.rect.on_grid(frame.tech.grid), "{name}: {:?} is off the grid", shape.rect);
        }
        rule.check(name, cell.width, &cell.shapes)?;
        library.add(cell)?;
        schematics.push(schematic);
    }

    // ABUTMENT ROWS
    let mut rows_built = Vec::new();
    for name in CELLS {
        let row = rows::layout(&library, name)?;
        let text = rows::netlist(name, &schematics)?;
        let path = out.join("rows").join(format!("{}.spice", row.name));
        write(&path, &text)?;
        rows_built.push(row.name.clone());
        library.add(row)?;
    }

    // VIEWS
    for name in CELLS.iter().map(|name| name.to_string()).chain(rows_built) {
        gds::write(&library, &name, &kit.layers, &out.join("gds").join(format!("{name}.gds")))?;
    }
    for name in CELLS {
        let cell = library.get(name).expect("built above");
        write(&out.join("lef").join(format!("{name}.lef")), &lefout::abstract_of(cell))?;
    }
    Ok(library)
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}
