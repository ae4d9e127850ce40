use anyhow::{bail, ensure, Result};

use super::{OutputStage, Topology};
use crate::schematic::{Device, Schematic};

fn expect(device: &Device, drain: &str, gate: &str, source: &str, model: &str) -> Result<()> {
    let same = |a: &str, b: &str| a.eq_ignore_ascii_case(b);
    ensure!(
        same(&device.drain, drain) && same(&device.gate, gate) && same(&device.source, source) && device.model == model,
        "{} must be {model} with drain {drain}, gate {gate} and source {source}, not {} {} {} {}",
        device.name,
        device.model,
        device.drain,
        device.gate,
        device.source
    );
    Ok(())
}

const NMOS: &str = "sg13_lv_nmos";
const PMOS: &str = "sg13_lv_pmos";

impl OutputStage {
    /// Reads the stage of a one-input or two-input cell. The topology follows from which
    /// devices are present and from the gate nets of the parallel PMOS and the pull-down.
    pub fn from_schematic(schematic: &Schematic) -> Result<OutputStage> {
        let inputs: Vec<String> = schematic
            .ports
            .iter()
            .filter(|port| !["Y", "VDD", "VSS"].iter().any(|other| port.eq_ignore_ascii_case(other)))
            .cloned()
            .collect();
        match inputs.len() {
            1 => OutputStage::one_input(schematic, inputs),
            2 => OutputStage::two_inputs(schematic, inputs),
            _ => bail!("{}: an output stage has one or two inputs, not {}", schematic.name, inputs.join(" ")),
        }
    }

    fn one_input(schematic: &Schematic, inputs: Vec<String>) -> Result<OutputStage> {
        ensure!(inputs[0] == "A", "{}: the input of a one-input stage is A", schematic.name);
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = schematic.device("XMPD")?.clone();
        let parallel = schematic.device("XMPP")?.clone();
        let parallel_on_a = find("XMPPA");
        let pull_up = find("XMPU");
        let pre_n = find("XNPRE");
        let pre_p = find("XMPRE");
        let h_n = find("XNH");
        let h_p = find("XMPH");

        let on_h = |device: &Device| device.gate.eq_ignore_ascii_case("H");
        let topology = match (pull_up.is_some(), on_h(&parallel), on_h(&pull_down), parallel_on_a.is_some()) {
            (false, false, false, false) if pre_n.is_none() && pre_p.is_none() => Topology::Cmos,
            (true, false, false, false) => Topology::First,
            (false, false, false, false) => Topology::FirstControl,
            (true, true, false, false) => Topology::Tail,
            (false, true, false, false) => Topology::Control,
            (true, true, false, true) => Topology::Split,
            (false, true, true, false) => Topology::Chain,
            _ => bail!("{}: no output-stage topology has this set of devices", schematic.name),
        };

        // NETS OF EVERY DEVICE
        let stage_gate = |on: bool| if on { "H" } else { "A" };
        expect(&pull_down, "Y", stage_gate(on_h(&pull_down)), "VSS", NMOS)?;
        expect(&parallel, "Y", stage_gate(on_h(&parallel)), "VDD", PMOS)?;
        if let Some(device) = &parallel_on_a {
            expect(device, "Y", "A", "VDD", PMOS)?;
        }
        match (&pre_n, &pre_p, topology.has_pre_driver()) {
            (Some(n), Some(p), true) => {
                expect(n, "G", "A", "VSS", NMOS)?;
                expect(p, "G", "A", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the pre-driver (XMPRE, XNPRE) does not fit the {} topology", schematic.name, topology.name()),
        }
        let known = ["XMPD", "XMPP", "XMPPA", "XMPU", "XNPRE", "XMPRE", "XNH", "XMPH"];
        let stage = OutputStage {
            topology,
            inputs,
            pull_down: vec![pull_down],
            parallel: vec![parallel],
            parallel_on_a,
            pull_up,
            pre_n: pre_n.into_iter().collect(),
            pre_p: pre_p.into_iter().collect(),
            h_n,
            h_p,
        };
        stage.check_common(schematic, &known)?;
        Ok(stage)
    }

    /// A NAND2: XMPDA (on A, at Y) over XMPDB (on B, at VSS), and either the twin's XMPPA and
    /// XMPPB or the tail stage's pre-driver NAND2, H inverter, XMPP on H and XMPU.
    fn two_inputs(schematic: &Schematic, inputs: Vec<String>) -> Result<OutputStage> {
        ensure!(inputs == ["A", "B"], "{}: the inputs of a two-input stage are A and B", schematic.name);
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = vec![schematic.device("XMPDA")?.clone(), schematic.device("XMPDB")?.clone()];
        expect(&pull_down[0], "Y", "A", "YN", NMOS)?;
        expect(&pull_down[1], "YN", "B", "VSS", NMOS)?;

        let pull_up = find("XMPU");
        let twin = (find("XMPPA"), find("XMPPB"));
        let (topology, parallel) = match (find("XMPP"), twin, pull_up.is_some()) {
            (None, (Some(a), Some(b)), false) => {
                expect(&a, "Y", "A", "VDD", PMOS)?;
                expect(&b, "Y", "B", "VDD", PMOS)?;
                (Topology::Cmos, vec![a, b])
            }
            (Some(parallel), (None, None), with_pull_up) => {
                expect(&parallel, "Y", "H", "VDD", PMOS)?;
                (if with_pull_up { Topology::Tail } else { Topology::Control }, vec![parallel])
            }
            _ => bail!("{}: a NAND2 stage is the twin (XMPPA, XMPPB) or the tail stage (XMPP on H)", schematic.name),
        };

        // PRE-DRIVER NAND2
        let names = ["XMPREA", "XMPREB", "XNPREA", "XNPREB"];
        let found: Vec<Option<Device>> = names.iter().map(|name| find(name)).collect();
        let (pre_n, pre_p) = match (topology.has_pre_driver(), found.iter().all(Option::is_some), found.iter().all(Option::is_none)) {
            (true, true, _) => {
                let device = |index: usize| found[index].clone().expect("all present");
                expect(&device(0), "G", "A", "VDD", PMOS)?;
                expect(&device(1), "G", "B", "VDD", PMOS)?;
                expect(&device(2), "G", "A", "GN", NMOS)?;
                expect(&device(3), "GN", "B", "VSS", NMOS)?;
                (vec![device(2), device(3)], vec![device(0), device(1)])
            }
            (false, _, true) => (Vec::new(), Vec::new()),
            _ => bail!("{}: the pre-driver ({}) does not fit the {} topology", schematic.name, names.join(", "), topology.name()),
        };

        let known = ["XMPDA", "XMPDB", "XMPP", "XMPPA", "XMPPB", "XMPU", "XMPREA", "XMPREB", "XNPREA", "XNPREB", "XNH", "XMPH"];
        let stage = OutputStage {
            topology,
            inputs,
            pull_down,
            parallel,
            parallel_on_a: None,
            pull_up,
            pre_n,
            pre_p,
            h_n: find("XNH"),
            h_p: find("XMPH"),
        };
        stage.check_common(schematic, &known)?;
        Ok(stage)
    }

    /// The output stage of a register on S: XMPP and XMPD, and XMPU on G in the lead-gate stage.
    /// The other devices of the schematic are the register's core, which draws G and S.
    pub fn register(schematic: &Schematic) -> Result<OutputStage> {
        let find = |name: &str| schematic.devices.iter().find(|device| device.name.eq_ignore_ascii_case(name)).cloned();
        let pull_down = schematic.device("XMPD")?.clone();
        let parallel = schematic.device("XMPP")?.clone();
        expect(&pull_down, "Q", "S", "VSS", NMOS)?;
        expect(&parallel, "Q", "S", "VDD", PMOS)?;
        let pull_up = find("XMPU");
        if let Some(device) = &pull_up {
            expect(device, "VDD", "G", "Q", NMOS)?;
            ensure!(device.body.eq_ignore_ascii_case("VSS"), "XMPU must sit in the substrate (body VSS)");
        }
        Ok(OutputStage {
            topology: if pull_up.is_some() { Topology::Lead } else { Topology::Cmos },
            inputs: vec!["S".to_string()],
            pull_down: vec![pull_down],
            parallel: vec![parallel],
            parallel_on_a: None,
            pull_up,
            pre_n: Vec::new(),
            pre_p: Vec::new(),
            h_n: None,
            h_p: None,
        })
    }

    /// The pull-up, the H inverter and the device names, alike for one and two inputs.
    fn check_common(&self, schematic: &Schematic, known: &[&str]) -> Result<()> {
        if let Some(device) = &self.pull_up {
            expect(device, "VDD", "G", "Y", NMOS)?;
            ensure!(device.body.eq_ignore_ascii_case("VSS"), "XMPU must sit in the substrate (body VSS)");
        }
        match (&self.h_n, &self.h_p, self.topology.has_h()) {
            (Some(n), Some(p), true) => {
                expect(n, "H", "G", "VSS", NMOS)?;
                expect(p, "H", "G", "VDD", PMOS)?;
            }
            (None, None, false) => {}
            _ => bail!("{}: the H inverter (XMPH, XNH) does not fit the {} topology", schematic.name, self.topology.name()),
        }
        for device in &schematic.devices {
            ensure!(
                known.iter().any(|name| device.name.eq_ignore_ascii_case(name)),
                "{}: {} is no device of an output stage",
                schematic.name,
                device.name
            );
        }
        Ok(())
    }
}
