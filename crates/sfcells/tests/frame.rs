use sfcells::cells::frame_cells;
use sfcells::frame::{self, Frame};
use sfgeom::geom::{Cell, Layer, Orientation, Rect};
use sfgeom::Kit;

fn kit() -> Kit {
    Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit")
}

fn check(kit: &Kit, frame: &Frame, cell: &Cell) -> anyhow::Result<()> {
    frame.abutment_rule(kit)?.check(&cell.name, cell.width, &cell.shapes)
}

#[test]
fn frame_cells_pass_the_abutment_rule() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    check(&kit, &frame, &frame_cells::fill(&frame).unwrap()).unwrap();
    check(&kit, &frame, &frame_cells::tap(&frame).unwrap()).unwrap();
}

#[test]
fn band_off_pitch_is_refused() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    let mut cell = frame_cells::fill(&frame).unwrap();
    let band = Rect::new(0, frame::VSS_BAND.0, frame.width, frame::VSS_BAND.1);
    for shape in cell.shapes.iter_mut().filter(|shape| shape.rect == band) {
        shape.rect = Rect::new(100, band.y0, frame.width, band.y1);
    }
    let error = check(&kit, &frame, &cell).unwrap_err().to_string();
    assert!(error.contains("Metal2 is not drawn from side to side"), "{error}");
    assert!(error.contains("Metal3 is not drawn from side to side"), "{error}");
}

#[test]
fn psd_short_of_the_side_on_a_fixed_range_is_refused() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    let mut cell = frame_cells::fill(&frame).unwrap();
    let range = Rect::new(0, frame::PMOS_PSD.0, frame.width, frame::PMOS_PSD.1);
    for shape in cell.shapes.iter_mut().filter(|shape| shape.rect == range) {
        shape.rect = Rect::new(155, range.y0, frame.width - 155, range.y1);
    }
    let error = check(&kit, &frame, &cell).unwrap_err().to_string();
    assert!(error.contains("pSD is not drawn from side to side"), "{error}");
}

#[test]
fn half_spacing_is_the_limit() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    let rule = frame.abutment_rule(&kit).unwrap();
    for layer in [Layer::Metal1, Layer::Metal2, Layer::GatPoly, Layer::PSd, Layer::Activ] {
        let keep = rule.keep_out(layer);
        for (gap, accepted) in [(keep, true), (keep - 5, false)] {
            for left in [true, false] {
                let mut cell = frame_cells::fill(&frame).unwrap();
                let rect = if left {
                    Rect::new(gap, 7000, gap + 1000, 8000)
                } else {
                    Rect::new(frame.width - gap - 1000, 7000, frame.width - gap, 8000)
                };
                cell.draw(layer, rect);
                let result = check(&kit, &frame, &cell);
                assert_eq!(result.is_ok(), accepted, "{layer:?} at {gap} nm, left {left}: {result:?}");
            }
        }
    }
    assert_eq!(rule.keep_out(Layer::PSd), 155);
    assert_eq!(rule.keep_out(Layer::Metal1), 300, "half of M1_f, the widest Metal1 spacing");
}

#[test]
fn wide_metal_keeps_half_the_wide_spacing() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    let mut cell = frame_cells::fill(&frame).unwrap();
    cell.draw(Layer::Metal1, Rect::new(110, 7000, 2000, 9000));
    assert!(check(&kit, &frame, &cell).is_err());
}

#[test]
fn pad_pin_covers_p2c_in_both_orientations() {
    let kit = kit();
    let frame = Frame::new(&kit).unwrap();
    let (lo, hi) = (39830, 40120);
    assert_eq!(kit.p2c_span, (lo, hi));
    let pin = frame.pad_pin;
    for orientation in [Orientation::N, Orientation::FN] {
        let placed = pin.place(0, 0, orientation, frame.width);
        assert!(placed.x0 <= lo && placed.x1 >= hi, "{orientation:?}: {placed:?}");
        assert_eq!(placed.y0, 0, "the pad-side pin must reach the pad edge");
    }
    assert_eq!(pin.x0 + pin.x1, frame.width, "pin symmetric about the cell axis");
    assert!(pin.width() >= frame::PIN_WIDTH);
}

#[test]
fn frame_width_is_the_pad_pitch() {
    let kit = kit();
    assert_eq!(kit.pad_pitch, 80000);
    assert_eq!(Frame::new(&kit).unwrap().width, 80000);
}

#[test]
fn a_foreign_kit_is_refused() {
    let error = Kit::from_env("nokit").unwrap_err().to_string();
    assert!(error.contains("nokit"), "{error}");
}
