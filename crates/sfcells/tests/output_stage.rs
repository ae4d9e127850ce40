use sfcells::cells::logic;
use sfcells::cells::output_stage::{OutputStage, Topology};
use sfcells::frame::{self, Frame};
use sfcells::schematic::Schematic;
use sfgeom::geom::{Cell, Layer, Rect};
use sfgeom::Kit;

const PRE: &str = "XMPRE G A VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=2\nXNPRE G A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1\n";
const H: &str = "XMPH H G VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=2\nXNH H G VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1\n";
const PULL_UP: &str = "XMPU VDD G Y VSS sg13_lv_nmos w=8.00u l=0.13u ng=2\n";
const MPD: &str = "XMPD Y A VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=1\n";
const MPP_H: &str = "XMPP Y H VDD VDD sg13_lv_pmos w=10.00u l=0.13u ng=2\n";

const NAND2_PRE: &str = "XMPREA G A VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1\nXMPREB G B VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1\n\
                         XNPREA G A GN VSS sg13_lv_nmos w=1.00u l=0.13u ng=1\nXNPREB GN B VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1\n";
const STACK: &str = "XMPDA Y A YN VSS sg13_lv_nmos w=4.00u l=0.13u ng=1\nXMPDB YN B VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1\n";
const TWIN_PAIR: &str = "XMPPA Y A VDD VDD sg13_lv_pmos w=3.40u l=0.13u ng=1\nXMPPB Y B VDD VDD sg13_lv_pmos w=3.40u l=0.13u ng=1\n";

fn schematic(body: &str) -> Schematic {
    Schematic::parse(&format!(".subckt sf_inv_4 A Y VDD VSS\n{body}.ends\n"), "test").unwrap()
}

fn nand2(body: &str) -> Schematic {
    Schematic::parse(&format!(".subckt sf_nand2_4 A B Y VDD VSS\n{body}.ends\n"), "test").unwrap()
}

const TWIN_PAIR_TWO: &str = "XMPPA Y A VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=2\nXMPPB Y B VDD VDD sg13_lv_pmos w=3.76u l=0.13u ng=2\n";

fn nand2_cases() -> Vec<(Topology, String)> {
    vec![
        (Topology::Cmos, format!("{STACK}{TWIN_PAIR}")),
        (Topology::Cmos, format!("{STACK}{TWIN_PAIR_TWO}")),
        (Topology::Tail, format!("{NAND2_PRE}{H}{PULL_UP}{STACK}{MPP_H}")),
        (Topology::Control, format!("{NAND2_PRE}{H}{STACK}{MPP_H}")),
    ]
}

fn cases() -> Vec<(Topology, String)> {
    vec![
        (Topology::Cmos, "XMPP Y A VDD VDD sg13_lv_pmos w=3.92u l=0.13u ng=1\nXMPD Y A VSS VSS sg13_lv_nmos w=3.42u l=0.13u ng=1\n".into()),
        (Topology::First, format!("{PRE}{PULL_UP}{MPD}XMPP Y A VDD VDD sg13_lv_pmos w=2.76u l=0.13u ng=1\n")),
        (Topology::FirstControl, format!("{PRE}{MPD}XMPP Y A VDD VDD sg13_lv_pmos w=2.76u l=0.13u ng=1\n")),
        (Topology::Tail, format!("{PRE}{H}{PULL_UP}{MPD}{MPP_H}")),
        (Topology::Control, format!("{PRE}{H}{MPD}{MPP_H}")),
        (Topology::Split, format!("{PRE}{H}{PULL_UP}{MPD}{MPP_H}XMPPA Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1\n")),
        (Topology::Chain, format!("{PRE}{H}{MPP_H}XMPD Y H VSS VSS sg13_lv_nmos w=6.00u l=0.13u ng=2\n")),
    ]
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Poly rectangles joined to the given one through touching poly.
fn poly_cluster(cell: &Cell, seed: &Rect) -> Vec<Rect> {
    let poly: Vec<Rect> = cell.shapes_on(Layer::GatPoly).copied().collect();
    let mut cluster = vec![*seed];
    let mut grown = true;
    while grown {
        grown = false;
        for rect in &poly {
            if !cluster.contains(rect) && cluster.iter().any(|member| touch(member, rect)) {
                cluster.push(*rect);
                grown = true;
            }
        }
    }
    cluster
}

fn device_actives(cell: &Cell) -> Vec<Rect> {
    cell.shapes_on(Layer::Activ)
        .filter(|rect| rect.y0 >= frame::NMOS_LOWEST && rect.y1 <= frame::PMOS_HIGHEST)
        .copied()
        .collect()
}

#[test]
fn every_topology_draws_within_the_abutment_rule() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let rule = frame.abutment_rule(&kit).unwrap();
    for (topology, body) in cases() {
        let schematic = schematic(&body);
        assert_eq!(OutputStage::from_schematic(&schematic).unwrap().topology, topology);
        let cell = logic::logic(&frame, &schematic).unwrap_or_else(|error| panic!("{topology:?}: {error:#}"));
        rule.check(&cell.name, cell.width, &cell.shapes).unwrap();
        assert_eq!(device_actives(&cell).len(), schematic.devices.len(), "{topology:?}: one active per device");
        assert!(cell.pin("A").is_some() && cell.pin("Y").is_some());
    }
}

/// The pull-up is the rightmost device of the NMOS row. Its gate poly must reach no other
/// device, and must hold a contact.
fn assert_pull_up_gate_alone(cell: &Cell, what: &str) {
    let actives = device_actives(cell);
    let pull_up = *actives
        .iter()
        .filter(|rect| rect.y1 <= frame::NMOS_GATE_EDGE)
        .max_by_key(|rect| rect.x1)
        .unwrap();
    let finger = cell.shapes_on(Layer::GatPoly).find(|rect| rect.overlaps(&pull_up)).copied().unwrap();
    let cluster = poly_cluster(cell, &finger);
    for active in actives.iter().filter(|active| **active != pull_up) {
        assert!(
            !cluster.iter().any(|rect| rect.overlaps(active)),
            "{what}: the pull-up's gate poly reaches the device at {active:?}"
        );
    }
    let contacts = cell.shapes_on(Layer::Cont).filter(|cut| cluster.iter().any(|rect| rect.contains(cut))).count();
    assert!(contacts > 0, "{what}: the pull-up's gate has no contact");
}

#[test]
fn pull_up_gate_touches_no_other_device() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    for (topology, body) in cases() {
        let schematic = schematic(&body);
        if schematic.device("XMPU").is_err() {
            continue;
        }
        let cell = logic::logic(&frame, &schematic).unwrap();
        assert_pull_up_gate_alone(&cell, &format!("{topology:?}"));
    }
}

#[test]
fn output_devices_take_one_or_two_fingers_with_two_contacts() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let refused = [
        // three fingers where one fits the 4.4 um row
        format!("{PRE}{H}{PULL_UP}{MPP_H}XMPD Y A VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=3\n"),
        // three fingers where two fit the 5.0 um row
        format!("{PRE}{H}{PULL_UP}{MPD}XMPP Y H VDD VDD sg13_lv_pmos w=9.00u l=0.13u ng=3\n"),
        // 4.6 um in one finger does not fit the row
        format!("{PRE}{H}{PULL_UP}{MPP_H}XMPD Y A VSS VSS sg13_lv_nmos w=4.60u l=0.13u ng=1\n"),
        // a 0.60 um finger holds one contact
        format!("{PRE}{H}{PULL_UP}{MPD}{MPP_H}XMPPA Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1\n"),
    ];
    for body in refused {
        assert!(logic::logic(&frame, &schematic(&body)).is_err(), "{body}");
    }
    let rule = frame.abutment_rule(&kit).unwrap();
    let fits = [
        format!("{PRE}{H}{PULL_UP}{MPD}{MPP_H}XMPPA Y A VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1\n"),
        format!("{PRE}{H}{MPP_H}XMPU VDD G Y VSS sg13_lv_nmos w=4.00u l=0.13u ng=2\nXMPD Y A VSS VSS sg13_lv_nmos w=3.60u l=0.13u ng=2\n"),
        "XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=2\nXMPD Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=2\n".to_string(),
        "XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=1\nXMPD Y A VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=2\n".to_string(),
    ];
    for body in fits {
        let cell = logic::logic(&frame, &schematic(&body)).unwrap_or_else(|error| panic!("{body}: {error:#}"));
        rule.check(&cell.name, cell.width, &cell.shapes).unwrap();
    }
}

#[test]
fn y_column_holds_the_pin_row_and_crosses_the_band_on_metal1() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    for (topology, body) in cases() {
        let cell = logic::logic(&frame, &schematic(&body)).unwrap();
        let pin = cell.pin("Y").unwrap().rects[0];
        let cuts = cell.shapes_on(Layer::Via1).filter(|cut| pin.contains(cut)).count();
        assert!(cuts >= 4, "{topology:?}: {cuts} Via1 cuts under the Y pin");
        assert!(pin.width() >= 1000, "{topology:?}: Y pin {} nm wide", pin.width());
        let crossing = cell
            .shapes_on(Layer::Metal1)
            .find(|rect| rect.x0 == pin.x0 && rect.x1 == pin.x1 && rect.y1 >= pin.y0 && rect.y0 < frame::VDD_BAND.0)
            .unwrap_or_else(|| panic!("{topology:?}: no Metal1 column under the Y pin"));
        assert!(crossing.width() >= 1000);
    }
}

// NAND2

#[test]
fn nand2_draws_within_the_abutment_rule_with_b_on_the_core_side() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let rule = frame.abutment_rule(&kit).unwrap();
    let mut b_slots = Vec::new();
    for (topology, body) in nand2_cases() {
        let schematic = nand2(&body);
        assert_eq!(OutputStage::from_schematic(&schematic).unwrap().topology, topology);
        let cell = logic::logic(&frame, &schematic).unwrap_or_else(|error| panic!("{topology:?}: {error:#}"));
        rule.check(&cell.name, cell.width, &cell.shapes).unwrap();

        // one active per row of devices: the stacks and the pre-driver pair share theirs
        let rows = if topology == Topology::Cmos { 2 } else { schematic.devices.len() - 3 };
        assert_eq!(device_actives(&cell).len(), rows, "{topology:?}");

        let b = cell.pin("B").unwrap_or_else(|| panic!("{topology:?}: no B pin"));
        assert_eq!(b.rects.len(), 1, "{topology:?}: B is on the core side only");
        let pin = b.rects[0];
        assert!(pin.y1 == frame::HEIGHT && pin.width() >= frame::PIN_WIDTH);
        assert_eq!(((pin.x0 + pin.x1) / 2) % frame::SLOT_PITCH, 0, "{topology:?}: B is off its slot");
        let riser = cell
            .shapes_on(Layer::Metal1)
            .find(|rect| rect.x0 > pin.x0 && rect.x1 < pin.x1 && rect.y1 >= pin.y0 && rect.y0 < frame::VDD_BAND.0)
            .unwrap_or_else(|| panic!("{topology:?}: B does not cross the VDD band on Metal1"));
        assert!(riser.y0 < frame::PMOS_GATE_EDGE);
        b_slots.push(pin.x0);
    }
    assert!(b_slots.iter().all(|x| *x == b_slots[0]), "B moves between the NAND2 and its twin: {b_slots:?}");
}

#[test]
fn nand2_pull_up_gate_touches_no_other_device() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let cell = logic::logic(&frame, &nand2(&format!("{NAND2_PRE}{H}{PULL_UP}{STACK}{MPP_H}"))).unwrap();
    assert_pull_up_gate_alone(&cell, "NAND2");
}

#[test]
fn nand2_a_and_b_gates_are_apart() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    for (topology, body) in nand2_cases() {
        let cell = logic::logic(&frame, &nand2(&body)).unwrap();

        // the first finger of the stack is on A, the second on B
        let stack = *device_actives(&cell)
            .iter()
            .filter(|rect| rect.y1 <= frame::NMOS_GATE_EDGE && rect.x0 > frame.axis())
            .min_by_key(|rect| rect.x0)
            .unwrap();
        let mut fingers: Vec<Rect> = cell.shapes_on(Layer::GatPoly).filter(|rect| rect.overlaps(&stack)).copied().collect();
        fingers.sort_by_key(|rect| rect.x0);
        assert_eq!(fingers.len(), 2, "{topology:?}");
        let on_a = poly_cluster(&cell, &fingers[0]);
        assert!(!on_a.contains(&fingers[1]), "{topology:?}: A and B share poly");
    }
}

#[test]
fn nand2_stacks_are_refused_when_they_cannot_be_drawn() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let refused = [
        // a series stack with two fingers on one device and one on the other
        format!("{TWIN_PAIR}XMPDA Y A YN VSS sg13_lv_nmos w=4.00u l=0.13u ng=2\nXMPDB YN B VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1\n"),
        // a pair in two fingers over a stack in two fingers would put a B finger in line with an A finger
        format!("{TWIN_PAIR_TWO}{STACK_TWO}"),
        // two fingers of 4.4 um leave no room under the stack for the link of its middle columns
        format!("{TWIN_PAIR}XMPDA Y A YN VSS sg13_lv_nmos w=8.80u l=0.13u ng=2\nXMPDB YN B VSS VSS sg13_lv_nmos w=8.80u l=0.13u ng=2\n"),
        // unequal fingers in one stack
        format!("{TWIN_PAIR}XMPDA Y A YN VSS sg13_lv_nmos w=4.00u l=0.13u ng=1\nXMPDB YN B VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1\n"),
        // B at the output and A at VSS
        format!("{TWIN_PAIR}XMPDA Y B YN VSS sg13_lv_nmos w=4.00u l=0.13u ng=1\nXMPDB YN A VSS VSS sg13_lv_nmos w=4.00u l=0.13u ng=1\n"),
        // the twin's pair beside an MPP on H
        format!("{NAND2_PRE}{H}{PULL_UP}{STACK}{MPP_H}{TWIN_PAIR}"),
        // half a pre-driver
        format!("{H}{PULL_UP}{STACK}{MPP_H}XMPREA G A VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1\n"),
    ];
    for body in refused {
        assert!(logic::logic(&frame, &nand2(&body)).is_err(), "{body}");
    }
    let three = Schematic::parse(&format!(".subckt sf_nand3 A B C Y VDD VSS\n{STACK}{TWIN_PAIR}.ends\n"), "test").unwrap();
    assert!(OutputStage::from_schematic(&three).is_err());
}

const STACK_TWO: &str = "XMPDA Y A YN VSS sg13_lv_nmos w=4.40u l=0.13u ng=2\nXMPDB YN B VSS VSS sg13_lv_nmos w=4.40u l=0.13u ng=2\n";
const NAND2_PRE_TWO: &str = "XMPREA G A VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2\nXMPREB G B VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2\n\
                             XNPREA G A GN VSS sg13_lv_nmos w=0.80u l=0.13u ng=1\nXNPREB GN B VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1\n";

#[test]
fn nand2_rows_in_two_fingers_keep_a_and_b_apart() {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    let rule = frame.abutment_rule(&kit).unwrap();
    let cases = [
        format!("{STACK_TWO}{TWIN_PAIR}"),
        format!("{STACK}{TWIN_PAIR_TWO}"),
        format!("{NAND2_PRE_TWO}{H}{PULL_UP}{STACK_TWO}{MPP_H}"),
    ];
    for body in cases {
        let cell = logic::logic(&frame, &nand2(&body)).unwrap_or_else(|error| panic!("{body}: {error:#}"));
        rule.check(&cell.name, cell.width, &cell.shapes).unwrap();

        // every output active: the fingers on A and those on B never share poly
        for active in device_actives(&cell).iter().filter(|rect| rect.x0 > frame.axis()) {
            let mut fingers: Vec<Rect> = cell.shapes_on(Layer::GatPoly).filter(|rect| rect.overlaps(active)).copied().collect();
            fingers.sort_by_key(|rect| rect.x0);
            if fingers.len() != 4 {
                continue;
            }
            // two fingers a net, so a poly cluster over three of them joins A and B
            for finger in &fingers {
                let cluster = poly_cluster(&cell, finger);
                let joined = fingers.iter().filter(|other| cluster.contains(other)).count();
                assert!(joined <= 2, "{body}: {joined} of the four fingers share poly");
            }
        }

        // a stack in two fingers has a Metal2 link under its active
        if body.contains(STACK_TWO) {
            let stack = *device_actives(&cell)
                .iter()
                .filter(|rect| rect.y1 <= frame::NMOS_GATE_EDGE && rect.x0 > frame.axis())
                .min_by_key(|rect| rect.x0)
                .unwrap();
            let link = cell
                .shapes_on(Layer::Metal2)
                .find(|rect| rect.y1 < stack.y0 && rect.x0 > stack.x0 && rect.x1 < stack.x1)
                .unwrap_or_else(|| panic!("{body}: no link under the stack"));
            let cuts = cell.shapes_on(Layer::Via1).filter(|cut| link.contains(cut)).count();
            assert!(cuts >= 4, "{body}: {cuts} Via1 cuts on the stack link");
        }
    }
}
