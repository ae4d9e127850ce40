use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::kitlef;
use crate::layers::LayerTable;
use crate::rules::RuleTable;

const SUPPORTED_KIT: &str = "ihp-sg13g2";

const RULE_FILE: &str = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
const LAYER_FILE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const IO_LEF: &str = "libs.ref/sg13g2_io/lef/sg13g2_io.lef";
const TECH_LEF: &str = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
const INPUT_PAD: &str = "sg13g2_IOPadIn";

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf, // PDK_ROOT/ihp-sg13g2
    pub rules: RuleTable,
    pub layers: LayerTable,
    pub pad_pitch: i64,
    pub p2c_span: (i64, i64),
    pub io_lef: PathBuf,
    pub tech_lef: PathBuf,
}

impl Kit {
    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit> {
        if name != SUPPORTED_KIT {
            bail!("kit {name} is not supported; this library is drawn for {SUPPORTED_KIT}");
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            bail!("kit {name} is not installed under {}", pdk_root.display());
        }

        let rules = RuleTable::load(&root.join(RULE_FILE))?;
        let layers = LayerTable::load(&root.join(LAYER_FILE))?;

        // PAD GEOMETRY
        let io_lef = root.join(IO_LEF);
        let io_text = fs::read_to_string(&io_lef)
            .with_context(|| format!("cannot read IO LEF {}", io_lef.display()))?;
        let io_origin = io_lef.display().to_string();
        let pad_pitch = kitlef::pad_pitch_nm(&io_text, &io_origin)?;
        // our pad-side pin is Metal2 and meets the Metal2 part of p2c
        let p2c_span = kitlef::pin_layer_span_nm(&io_text, INPUT_PAD, "p2c", "Metal2")
            .with_context(|| format!("cannot read pin p2c of {INPUT_PAD} from {io_origin}"))?;

        let tech_lef = root.join(TECH_LEF);
        if !tech_lef.is_file() {
            bail!("tech LEF {} is missing", tech_lef.display());
        }

        Ok(Kit {
            name: name.to_string(),
            root,
            rules,
            layers,
            pad_pitch,
            p2c_span,
            io_lef,
            tech_lef,
        })
    }

    pub fn from_env(name: &str) -> Result<Kit> {
        let Some(pdk_root) = std::env::var_os("PDK_ROOT").filter(|value| !value.is_empty()) else {
            bail!("PDK_ROOT is not set, so kit {name} cannot be found");
        };
        Kit::open(Path::new(&pdk_root), name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pdk_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the installed PDK"))
    }

    #[test]
    fn other_kit_is_refused() {
        let message = Kit::open(Path::new("pdk"), "nokit")
            .unwrap_err()
            .to_string();
        assert!(message.contains("nokit"), "{message}");
    }

    #[test]
    fn installed_kit_opens() {
        let kit = Kit::open(&pdk_root(), "ihp-sg13g2").unwrap();
        assert_eq!(kit.name, "ihp-sg13g2");
        assert_eq!(kit.pad_pitch, 80000);
        assert!(kit.tech_lef.is_file());
        assert_eq!(kit.layers.get("Metal2", "pin").unwrap(), (10, 2));
    }

    #[test]
    fn environment_names_the_kit() {
        let kit = Kit::from_env("ihp-sg13g2").unwrap();
        assert_eq!(kit.root, pdk_root().join("ihp-sg13g2"));
    }
}
