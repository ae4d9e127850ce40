use std::path::Path;

use sfcells::cells::register::{self, Core};
use sfcells::frame::{self, Frame};
use sfcells::schematic::Schematic;
use sfgeom::geom::{Layer, Rect};
use sfgeom::Kit;

// SET CORE: FORWARD NAND GATES WITH SET_B, CLOCKED INVERTERS AS KEEPERS
const SET_CORE: &str = "\
XCN_N cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCN_P cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XCP_N cp cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCP_P cp cn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XDI_N dn D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XDI_P dn D VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XTM_N m1 cn dn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTM_P m1 cp dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNM_NA m2 m1 nma VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNM_NB nma SET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNM_PA m2 m1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNM_PB m2 SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_NA m1 cp kmn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_NB kmn m2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKM_PA kmp m2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKM_PB m1 cn kmp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XTS_N sb cp m1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XTS_P sb cn m1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNS_NA sl sb nsa VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNS_NB nsa SET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XNS_PA sl sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XNS_PB sl SET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKS_NA sb cn ksn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_NB ksn sl VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XKS_PA ksp sl VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XKS_PB sb cp ksp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XSB_N sd sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XSB_P sd sb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XQN_N Q_N sd VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XQN_P Q_N sd VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XSS_N S sd VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XSS_P S sd VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XMPP Q S VDD VDD sg13_lv_pmos w=21.60u l=0.13u ng=5
XMPD Q S VSS VSS sg13_lv_nmos w=14.40u l=0.13u ng=4
";

fn kit_frame() -> (Kit, Frame) {
    let kit = Kit::from_env("ihp-sg13g2").expect("PDK_ROOT must point at the kit");
    let frame = Frame::new(&kit).unwrap();
    (kit, frame)
}

fn library_schematic(name: &str) -> Schematic {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../cells").join(name).join(format!("{name}.spice"));
    Schematic::load(&path).unwrap()
}

fn device_actives(cell: &sfgeom::geom::Cell) -> Vec<Rect> {
    cell.shapes_on(Layer::Activ)
        .filter(|rect| rect.y0 >= frame::NMOS_LOWEST && rect.y1 <= frame::PMOS_HIGHEST)
        .copied()
        .collect()
}

#[test]
fn reset_and_set_cores_draw() {
    let (kit, frame) = kit_frame();
    let rule = frame.abutment_rule(&kit).unwrap();
    let set = Schematic::parse(&format!(".subckt sf_dfsbp_4 CLK D SET_B Q Q_N VDD VSS\n{SET_CORE}.ends\n"), "set").unwrap();
    let cases = [
        (library_schematic("sf_dfrbp_4"), Core::Reset),
        (library_schematic("sf_dfrbp_4_cmos"), Core::Reset),
        (set, Core::Set),
    ];
    for (schematic, core) in cases {
        assert_eq!(Core::from_ports(&schematic).unwrap(), core);
        let cell = register::register(&frame, &schematic).unwrap_or_else(|error| panic!("{}: {error:#}", schematic.name));
        rule.check(&cell.name, cell.width, &cell.shapes).unwrap();
        assert_eq!(device_actives(&cell).len(), schematic.devices.len(), "{}: one active a device", schematic.name);
        for pin in ["CLK", "D", core.control(), "Q", "Q_N"] {
            assert!(cell.pin(pin).is_some(), "{}: no pin {pin}", schematic.name);
        }
    }
}

#[test]
fn an_unknown_core_is_refused() {
    let (_, frame) = kit_frame();
    let scan = Schematic::parse(
        &format!(".subckt sf_sdfrbp_4 CLK D SCD SCE RESET_B Q Q_N VDD VSS\n{SET_CORE}.ends\n"),
        "scan",
    )
    .unwrap();
    let error = register::register(&frame, &scan).unwrap_err();
    assert!(format!("{error:#}").contains("no register core"), "{error:#}");
}

#[test]
fn a_core_device_off_its_rails_is_refused() {
    let (_, frame) = kit_frame();
    let text = format!(
        ".subckt sf_dfrbp_4_cmos CLK D RESET_B Q Q_N VDD VSS\n{}XBAD_N dn D VDD VSS sg13_lv_nmos w=0.42u l=0.13u ng=1\n.ends\n",
        SET_CORE.replace("SET_B", "RESET_B")
    );
    let schematic = Schematic::parse(&text, "bad").unwrap();
    assert!(register::register(&frame, &schematic).is_err());
}
