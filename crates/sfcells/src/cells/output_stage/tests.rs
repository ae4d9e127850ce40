use anyhow::Result;

use super::{OutputStage, Topology};
use crate::schematic::Schematic;

fn schematic(body: &str) -> Result<Schematic> {
    Schematic::parse(&format!(".subckt demo A Y VDD VSS\n{body}.ends\n"), "demo")
}

const TWIN: &str = "XMPP Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4\n\
                    XMPD Y A VSS VSS sg13_lv_nmos w=2.88u l=0.13u ng=3\n";
const PRE: &str = "XMPRE G A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1\n\
                   XNPRE G A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1\n";
const H: &str = "XMPH H G VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2\n\
                 XNH H G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n";
const PULL_UP: &str = "XMPU VDD G Y VSS sg13_lv_nmos w=16u l=0.13u ng=16\n";
const TAIL_OUT: &str = "XMPP Y H VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4\n\
                        XMPD Y A VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3\n";

#[test]
fn topology_follows_the_devices() {
    let cases = [
        (TWIN.to_string(), Topology::Cmos),
        (format!("{TWIN}{PRE}{PULL_UP}"), Topology::First),
        (format!("{TWIN}{PRE}"), Topology::FirstControl),
        (format!("{TAIL_OUT}{PRE}{H}{PULL_UP}"), Topology::Tail),
        (format!("{TAIL_OUT}{PRE}{H}"), Topology::Control),
        (
            format!("{TAIL_OUT}{PRE}{H}{PULL_UP}XMPPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1\n"),
            Topology::Split,
        ),
        (
            format!("{PRE}{H}XMPP Y H VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4\nXMPD Y H VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4\n"),
            Topology::Chain,
        ),
    ];
    for (body, topology) in cases {
        let stage = OutputStage::from_schematic(&schematic(&body).unwrap()).unwrap();
        assert_eq!(stage.topology, topology, "{body}");
    }
}

#[test]
fn broken_stages_are_refused() {
    // H inverter missing, pull-up gate on A, pre-driver missing, MPD on G, a stray device
    let cases = [
        format!("{TAIL_OUT}{PRE}{PULL_UP}"),
        format!("{TWIN}{PRE}XMPU VDD A Y VSS sg13_lv_nmos w=16u l=0.13u ng=16\n"),
        format!("{TWIN}{PULL_UP}"),
        format!("{PRE}{PULL_UP}XMPP Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4\nXMPD Y G VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3\n"),
        format!("{TWIN}{PRE}{PULL_UP}XSPARE Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"),
        format!("{TWIN}{PRE}XMPU VDD G Y Y sg13_lv_nmos w=16u l=0.13u ng=16\n"),
    ];
    for body in cases {
        assert!(OutputStage::from_schematic(&schematic(&body).unwrap()).is_err(), "{body}");
    }
}
