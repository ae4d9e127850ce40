use std::path::Path;

use anyhow::{anyhow, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::geom::{Cell, Library, Orientation, Purpose};
use crate::layers::LayerTable;

fn coordinate(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| anyhow!("coordinate {value} nm does not fit a GDS record"))
}

fn to_struct(cell: &Cell, library: &Library, layers: &LayerTable) -> Result<GdsStruct> {
    let mut gds = GdsStruct::new(cell.name.clone());

    // SHAPES
    for shape in &cell.shapes {
        let (layer, datatype) = layers.get(shape.layer.kit_name(), shape.purpose.kit_name())?;
        let rect = shape.rect;
        let (x0, y0, x1, y1) = (
            coordinate(rect.x0)?,
            coordinate(rect.y0)?,
            coordinate(rect.x1)?,
            coordinate(rect.y1)?,
        );
        gds.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
    }

    // LABELS
    for label in &cell.labels {
        let (layer, texttype) = layers.get(label.layer.kit_name(), Purpose::Text.kit_name())?;
        gds.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
            ..Default::default()
        }));
    }

    // INSTANCES
    for instance in &cell.instances {
        let child = library
            .get(&instance.cell)
            .ok_or_else(|| anyhow!("cell {} places {}, which is not in the library", cell.name, instance.cell))?;
        let (x, strans) = match instance.orientation {
            Orientation::N => (instance.x, None),
            // Reflect about the x axis, then turn by 180 degrees: a mirror about the y axis.
            Orientation::FN => (
                instance.x + child.width,
                Some(GdsStrans {
                    reflected: true,
                    abs_mag: false,
                    abs_angle: false,
                    mag: None,
                    angle: Some(180.0),
                }),
            ),
        };
        gds.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy: GdsPoint::new(coordinate(x)?, coordinate(instance.y)?),
            strans,
            ..Default::default()
        }));
    }
    Ok(gds)
}

/// Writes a cell and every cell below it to one GDS file, in nanometre database units.
pub fn write(library: &Library, top: &str, layers: &LayerTable, path: &Path) -> Result<()> {
    let mut gds = GdsLibrary::new(top);
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for cell in library.closure(top)? {
        gds.structs.push(to_struct(cell, library, layers)?);
    }
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    }
    gds.save(path)
        .map_err(|error| anyhow!("cannot write {}: {error:?}", path.display()))
}
